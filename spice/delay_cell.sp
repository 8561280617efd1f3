* ring delay cell
.subckt delay_cell inp inn outp outn vbp enable_b vdd_osc vss

* source the tail
nm_tail tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=576 $ double length for low gds, four times the current for low phase noise
nm_enable source enable_b tail vdd_osc pmos_slvt l=20n nfin=384 $ wide to keep its drop small

* steer the tail
* The low threshold holds the shared source 30 to 60 mV lower at the slow corner, which
* keeps the tail further from triode at the crossings and lowers its supply sensitivity.
nm_inp outn inp source vdd_osc pmos_slvt l=40n nfin=384 $ double length for flicker, scaled with the tail
nm_inn outp inn source vdd_osc pmos_slvt l=40n nfin=384 $ double length for flicker, scaled with the tail

* load the outputs
* The loads are wide so that the cell reaches 4 GHz at a low current density, where the
* frequency at a fixed band moves least with temperature.
nm_diode_n outn outn vss vss nmos_lvt l=40n nfin=576 $ sets a high level near 0.3 V
nm_diode_p outp outp vss vss nmos_lvt l=40n nfin=576 $ sets a high level near 0.3 V
nm_cross_n outn outp vss vss nmos_lvt l=40n nfin=336 $ weaker than the diode to avoid latching
nm_cross_p outp outn vss vss nmos_lvt l=40n nfin=336 $ weaker than the diode to avoid latching

* add wire load
cw_tail tail vss {0.15f*wire}
cw_source source vss {0.15f*wire}
.ends delay_cell
