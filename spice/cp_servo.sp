* charge pump servo amplifier
.subckt cp_servo plus minus out bias vdd vss

* tail
nm_tail tail bias vdd vdd pmos_lvt l=40n nfin=8 $ 4 uA, the same 0.13 uA a fin in the pair as one amplifier of 1 uA

* input pair
* slvt in weak inversion keeps the pair alive with its gates at 0.18 V.
* Each side is eight devices in parallel, four times the area of two, which halves the
* pair's share of the servo offset and with it the pump's seeded UP/DN mismatch.
nm_plus_a mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_b mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_c mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_d mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_e mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_f mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_g mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_h mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_a out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_b out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_c out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_d out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_e out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_f out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_g out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_h out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion

* mirror load
* slvt so the diode stays below the pair's source at the lowest input.
* Four diodes and four loads halve the mirror's offset in the same way.
nm_diode_a mirror mirror degenerate_plus vss nmos_slvt l=40n nfin=2 $ weak inversion, low diode voltage
nm_diode_b mirror mirror degenerate_plus vss nmos_slvt l=40n nfin=2 $ weak inversion, low diode voltage
nm_diode_c mirror mirror degenerate_plus vss nmos_slvt l=40n nfin=2 $ weak inversion, low diode voltage
nm_diode_d mirror mirror degenerate_plus vss nmos_slvt l=40n nfin=2 $ weak inversion, low diode voltage
nm_load_a out mirror degenerate_minus vss nmos_slvt l=40n nfin=2 $ matches the diodes
nm_load_b out mirror degenerate_minus vss nmos_slvt l=40n nfin=2 $ matches the diodes
nm_load_c out mirror degenerate_minus vss nmos_slvt l=40n nfin=2 $ matches the diodes
nm_load_d out mirror degenerate_minus vss nmos_slvt l=40n nfin=2 $ matches the diodes
* The resistors cut the mirror's share of the offset by a third. More would lift the diodes
* into the pair's headroom at 0.18 V input on the slow corner.
r_plus degenerate_plus vss {15k*rscale} $ 30 mV at 2 uA, as 60k under a single diode
r_minus degenerate_minus vss {15k*rscale} $ 30 mV at 2 uA, as 60k under a single load

* wire load
cw_tail tail vss {0.15f*wire}
cw_mirror mirror vss {0.15f*wire}
cw_degenerate_plus degenerate_plus vss {0.15f*wire}
cw_degenerate_minus degenerate_minus vss {0.15f*wire}
.ends cp_servo
