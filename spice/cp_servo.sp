* charge pump servo amplifier
.subckt cp_servo plus minus out bias vdd vss

* tail
nm_tail tail bias vdd vdd pmos_lvt l=40n nfin=2 $ 1 uA

* input pair
* slvt in weak inversion keeps the pair alive with its gates at 0.18 V.
* Each side is two devices, which halves the variance of the pair's offset.
nm_plus_a mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_plus_b mirror plus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_a out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion
nm_minus_b out minus tail vdd pmos_slvt l=40n nfin=2 $ 0.13 uA a fin, weak inversion

* mirror load
* slvt so the diode stays below the pair's source at the lowest input
nm_diode mirror mirror degenerate_plus vss nmos_slvt l=40n nfin=2 $ weak inversion, low diode voltage
nm_load out mirror degenerate_minus vss nmos_slvt l=40n nfin=2 $ matches the diode
* The resistors cut the mirror's share of the offset by a third. More would lift the diode
* into the pair's headroom at 0.18 V input on the slow corner.
r_plus degenerate_plus vss {60k*rscale}
r_minus degenerate_minus vss {60k*rscale}

* wire load
cw_tail tail vss {0.15f*wire}
cw_mirror mirror vss {0.15f*wire}
cw_degenerate_plus degenerate_plus vss {0.15f*wire}
cw_degenerate_minus degenerate_minus vss {0.15f*wire}
.ends cp_servo
