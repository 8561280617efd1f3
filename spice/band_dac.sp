* band current DAC
.subckt band_dac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc vss

* take the reference
nm_reference ib_osc ib_osc vss vss nmos_lvt l=40n nfin=21 $ 2.4 uA a fin from the 50 uA reference

* filter the mirror gate
* The corner is 53 kHz at tt and 83 kHz with the passives at -20%. band_fast shorts the
* resistor so that the gate recovers from a code change inside one search window.
r_filter ib_osc vbn_filtered {1.2meg*rscale}
c_filter vbn_filtered vss {2.5p*cscale}
nm_fast ib_osc band_fast vbn_filtered vss nmos_slvt l=20n nfin=4 $ a few kOhm against the filter capacitor

* sink the band current
* The ring speeds up with temperature at a low current density and slows down at a high one,
* so the base is slvt, whose share of the lvt reference falls by about 17% from -40 to 125 C,
* and every unit adds rvt fins, whose share rises, to the lvt fins that set its size.
nm_base vbp vbn_filtered vss vss nmos_slvt l=40n nfin=11 $ band 0 at -0.3 V stays below 2.43 GHz at ff and 125 C
nm_unit0 drain0 vbn_filtered vss vss nmos_lvt l=40n nfin=3 $ one LSB with its rvt part
nm_rise0 drain0 vbn_filtered vss vss nmos_rvt l=40n nfin=3 $ about a sixth of the LSB at 25 C
nm_unit1 drain1 vbn_filtered vss vss nmos_lvt l=40n nfin=6 $ two LSB
nm_rise1 drain1 vbn_filtered vss vss nmos_rvt l=40n nfin=6 $ two LSB
nm_unit2 drain2 vbn_filtered vss vss nmos_lvt l=40n nfin=12 $ four LSB
nm_rise2 drain2 vbn_filtered vss vss nmos_rvt l=40n nfin=12 $ four LSB
nm_unit3 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=21 $ eight LSB less the band3 V2I slice
nm_rise3 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=21 $ eight LSB less the band3 V2I slice
nm_unit4 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=45 $ sixteen LSB less the band4 V2I slice
nm_rise4 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=45 $ sixteen LSB less the band4 V2I slice
nm_switch0 vbp band0 drain0 vss nmos_lvt l=20n nfin=4 $ scaled with its unit
nm_switch1 vbp band1 drain1 vss nmos_lvt l=20n nfin=8 $ scaled with its unit
nm_switch2 vbp band2 drain2 vss nmos_lvt l=20n nfin=16 $ scaled with its unit
nm_switch3 vbp band3 drain3 vss nmos_lvt l=20n nfin=32 $ scaled with its unit
nm_switch4 vbp band4 drain4 vss nmos_lvt l=20n nfin=64 $ scaled with its unit

* bias the ring tails
nm_sum vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=400 $ a little over two thirds of a tail, which offsets the fixed buffer and wire load

* invert the enable
nm_enable_n enable_b osc_en vss vss nmos_lvt l=20n nfin=2 $ static gate, small
nm_enable_p enable_b osc_en vdd_osc vdd_osc pmos_lvt l=20n nfin=2 $ static gate, small

* add wire load
cw_drain0 drain0 vss {0.15f*wire}
cw_drain1 drain1 vss {0.15f*wire}
cw_drain2 drain2 vss {0.15f*wire}
cw_drain3 drain3 vss {0.15f*wire}
cw_drain4 drain4 vss {0.15f*wire}
.ends band_dac
