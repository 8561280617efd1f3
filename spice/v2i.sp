* control voltage to current converter
.subckt v2i vcp vcn band3 band4 vbn_filtered vbp vdd_osc vss

* convert the control
* 128 fins a side, short and wide for a low gate-source drop, in 8 instances that average
* their offsets, since the vcp side's current adds to band 0
nm_vcp_0 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_1 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_2 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_3 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_4 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_5 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_6 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcp_7 vbp vcp source_p vss nmos_slvt l=20n nfin=16
nm_vcn_0 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_1 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_2 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_3 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_4 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_5 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_6 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
nm_vcn_7 vdd_osc vcn source_n vss nmos_slvt l=20n nfin=16
r_degeneration source_p source_n {15.5k*rscale}
* The vcn tail is 15 fins, 38 uA, above the swing at 0.3 V. The sources leave no headroom for
* degeneration at -0.3 V, so each tail is 5 instances. They sit on the band DAC's gate, whose
* reference is 5% denser than before, so they drop a fin a side. With 16 fins, a 10% denser
* reference raised the gain at -0.3 V by 13 to 14% and the bandwidth at ff by 7%.
* The vcp tail is 13 fins, because its current adds to every band. Two fins less lower band 0
* at -0.3 V by 2.3 to 2.7% at ff, so that the fastest seeded dies stay below 2.5 GHz, and cost
* band 31 at +0.3 V 0.7% at ss (seed-free rings of ring_bottom and ring_top at commit d95f96f,
* schematic). The vcn side keeps its fins for the reach at +0.3 V.
* Over seeds 101 to 120 band 0's ring current at ff spreads by 8.33 and 6.18% (-40 and 125 C)
* against 7.95 and 5.86% with 15 fins (development runs at commits d95f96f and 62d15f7, schematic).
nm_tail_p_0 source_p vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_p_1 source_p vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_p_2 source_p vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_p_3 source_p vbn_filtered vss vss nmos_lvt l=40n nfin=2
nm_tail_p_4 source_p vbn_filtered vss vss nmos_lvt l=40n nfin=2
nm_tail_n_0 source_n vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_n_1 source_n vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_n_2 source_n vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_n_3 source_n vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_tail_n_4 source_n vbn_filtered vss vss nmos_lvt l=40n nfin=3

* add gain in the upper bands
* The ring gains less per microampere as the band rises, so band3 and band4 each switch in
* a slice that adds about a quarter and a half of the main transconductance.
nm_slice3_vcp slice3_drain vcp slice3_p vss nmos_slvt l=20n nfin=32 $ quarter of the main pair
nm_slice3_vcn vdd_osc vcn slice3_n vss nmos_slvt l=20n nfin=32 $ quarter of the main pair
r_slice3_p slice3_p slice3_tail {30k*rscale}
r_slice3_n slice3_n slice3_tail {30k*rscale}
nm_slice3_tail slice3_tail vbn_filtered vss vss nmos_lvt l=40n nfin=8 $ half of it makes up the fins taken from unit3
nm_slice3_switch vbp band3 slice3_drain vss nmos_lvt l=20n nfin=8 $ small drop at 20 uA
nm_slice4_vcp slice4_drain vcp slice4_p vss nmos_slvt l=20n nfin=32 $ quarter of the main pair
nm_slice4_vcn vdd_osc vcn slice4_n vss nmos_slvt l=20n nfin=32 $ quarter of the main pair
r_slice4_p slice4_p slice4_tail {12.5k*rscale}
r_slice4_n slice4_n slice4_tail {12.5k*rscale}
nm_slice4_tail slice4_tail vbn_filtered vss vss nmos_lvt l=40n nfin=8 $ half of it makes up the fins taken from unit4
nm_slice4_switch vbp band4 slice4_drain vss nmos_lvt l=20n nfin=8 $ small drop at 20 uA

* add wire load
cw_source_p source_p vss {0.15f*wire}
cw_source_n source_n vss {0.15f*wire}
cw_slice3_p slice3_p vss {0.15f*wire}
cw_slice3_n slice3_n vss {0.15f*wire}
cw_slice3_tail slice3_tail vss {0.15f*wire}
cw_slice3_drain slice3_drain vss {0.15f*wire}
cw_slice4_p slice4_p vss {0.15f*wire}
cw_slice4_n slice4_n vss {0.15f*wire}
cw_slice4_tail slice4_tail vss {0.15f*wire}
cw_slice4_drain slice4_drain vss {0.15f*wire}
.ends v2i
