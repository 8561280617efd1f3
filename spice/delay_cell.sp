* ring delay cell
.subckt delay_cell inp inn outp outn vbp enable_b vdd_osc vss

* source the tail
* 576 fins at double length for low gds, four times the current for low phase noise. The
* tail has no headroom for degeneration at ss and -40 C, so it is split into 36 instances of
* 16 fins to average their offsets.
nm_tail_0 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_1 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_2 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_3 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_4 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_5 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_6 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_7 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_8 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_9 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_10 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_11 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_12 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_13 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_14 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_15 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_16 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_17 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_18 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_19 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_20 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_21 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_22 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_23 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_24 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_25 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_26 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_27 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_28 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_29 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_30 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_31 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_32 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_33 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_34 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_tail_35 tail vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=16
nm_enable source enable_b tail vdd_osc pmos_slvt l=20n nfin=384 $ wide to keep its drop small

* steer the tail
* The low threshold holds the shared source 30 to 60 mV lower at the slow corner, which
* keeps the tail further from triode at the crossings and lowers its supply sensitivity.
* 384 fins a side at double length for flicker, scaled with the tail, each in 4 instances
nm_inp_0 outn inp source vdd_osc pmos_slvt l=40n nfin=96
nm_inp_1 outn inp source vdd_osc pmos_slvt l=40n nfin=96
nm_inp_2 outn inp source vdd_osc pmos_slvt l=40n nfin=96
nm_inp_3 outn inp source vdd_osc pmos_slvt l=40n nfin=96
nm_inn_0 outp inn source vdd_osc pmos_slvt l=40n nfin=96
nm_inn_1 outp inn source vdd_osc pmos_slvt l=40n nfin=96
nm_inn_2 outp inn source vdd_osc pmos_slvt l=40n nfin=96
nm_inn_3 outp inn source vdd_osc pmos_slvt l=40n nfin=96

* load the outputs
* The loads are wide so that the cell reaches 4 GHz at a low current density, where the
* frequency at a fixed band moves least with temperature. On one seeded die the offsets of
* the whole-width diode loads alone slowed the ring by 6.4%, so each load is split into 8
* instances.
* 576 fins of diode set a high level near 0.3 V
nm_diode_n_0 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_1 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_2 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_3 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_4 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_5 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_6 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_n_7 outn outn vss vss nmos_lvt l=40n nfin=72
nm_diode_p_0 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_1 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_2 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_3 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_4 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_5 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_6 outp outp vss vss nmos_lvt l=40n nfin=72
nm_diode_p_7 outp outp vss vss nmos_lvt l=40n nfin=72
* 336 fins of cross pair, weaker than the diode to avoid latching
nm_cross_n_0 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_1 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_2 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_3 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_4 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_5 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_6 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_n_7 outn outp vss vss nmos_lvt l=40n nfin=42
nm_cross_p_0 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_1 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_2 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_3 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_4 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_5 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_6 outp outn vss vss nmos_lvt l=40n nfin=42
nm_cross_p_7 outp outn vss vss nmos_lvt l=40n nfin=42

* add wire load
cw_tail tail vss {0.15f*wire}
cw_source source vss {0.15f*wire}
.ends delay_cell
