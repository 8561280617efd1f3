* phase frequency detector
.subckt pfd ref fb pfd_rst up upb dn dnb vdd vss

* up flop, data tied high
nm_up_cut up_top clear vdd vdd pmos_lvt l=20n nfin=2 $ doubled for the two-high stack
nm_up_pre up_y ref up_top vdd pmos_lvt l=20n nfin=2 $ doubled for the two-high stack
nm_up_clr up_y clear vss vss nmos_lvt l=20n nfin=2 $ fast clear sets the reset overlap
nm_up_out_p up_q up_y vdd vdd pmos_lvt l=20n nfin=2 $ fast clear sets the reset overlap
nm_up_out_n up_q up_y up_mid vss nmos_lvt l=20n nfin=2 $ doubled for the two-high stack
nm_up_out_ck up_mid ref vss vss nmos_lvt l=20n nfin=2 $ doubled for the two-high stack

* down flop, data tied high
nm_dn_cut dn_top clear vdd vdd pmos_lvt l=20n nfin=2 $ matches the up flop
nm_dn_pre dn_y fb dn_top vdd pmos_lvt l=20n nfin=2 $ matches the up flop
nm_dn_clr dn_y clear vss vss nmos_lvt l=20n nfin=2 $ matches the up flop
nm_dn_out_p dn_q dn_y vdd vdd pmos_lvt l=20n nfin=2 $ matches the up flop
nm_dn_out_n dn_q dn_y dn_mid vss nmos_lvt l=20n nfin=2 $ matches the up flop
nm_dn_out_ck dn_mid fb vss vss nmos_lvt l=20n nfin=2 $ matches the up flop

* up drivers
nm_up_a_n up_a up_q vss vss nmos_lvt l=20n nfin=2 $ light load on the flop
nm_up_a_p up_a up_q vdd vdd pmos_lvt l=20n nfin=2 $ light load on the flop
nm_up_b_n up_b up_a vss vss nmos_lvt l=20n nfin=2 $ taper to the output stage
nm_up_b_p up_b up_a vdd vdd pmos_lvt l=20n nfin=2 $ taper to the output stage
nm_up_n up up_b vss vss nmos_lvt l=20n nfin=4 $ 8 switch fins and 1 fF in about 10 ps
nm_up_p up up_b vdd vdd pmos_lvt l=20n nfin=4 $ 8 switch fins and 1 fF in about 10 ps

* The complement takes one inverter fewer, and the pass gate stands in for it
* so that upb crosses within a few ps of up.
nm_upb_n upb_c up_a vss vss nmos_lvt l=20n nfin=4 $ drives the load through the pass gate
nm_upb_p upb_c up_a vdd vdd pmos_lvt l=20n nfin=4 $ drives the load through the pass gate
nm_upb_tn upb vdd upb_c vss nmos_lvt l=20n nfin=4 $ delay matched to an inverter
nm_upb_tp upb vss upb_c vdd pmos_lvt l=20n nfin=4 $ delay matched to an inverter

* down drivers
nm_dn_a_n dn_a dn_q vss vss nmos_lvt l=20n nfin=2 $ matches the up drivers
nm_dn_a_p dn_a dn_q vdd vdd pmos_lvt l=20n nfin=2 $ matches the up drivers
nm_dn_b_n dn_b dn_a vss vss nmos_lvt l=20n nfin=2 $ matches the up drivers
nm_dn_b_p dn_b dn_a vdd vdd pmos_lvt l=20n nfin=2 $ matches the up drivers
nm_dn_n dn dn_b vss vss nmos_lvt l=20n nfin=4 $ matches the up drivers
nm_dn_p dn dn_b vdd vdd pmos_lvt l=20n nfin=4 $ matches the up drivers
nm_dnb_n dnb_c dn_a vss vss nmos_lvt l=20n nfin=4 $ matches the up drivers
nm_dnb_p dnb_c dn_a vdd vdd pmos_lvt l=20n nfin=4 $ matches the up drivers
nm_dnb_tn dnb vdd dnb_c vss nmos_lvt l=20n nfin=4 $ matches the up drivers
nm_dnb_tp dnb vss dnb_c vdd pmos_lvt l=20n nfin=4 $ matches the up drivers

* both high
nm_both_p1 both_b up_a vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_both_p2 both_b dn_a vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_both_n1 both_b up_a both_mid vss nmos_lvt l=20n nfin=1 $ minimum
nm_both_n2 both_mid dn_a vss vss nmos_lvt l=20n nfin=1 $ minimum

* Four slow inverters give an overlap of about 60 ps at tt, so both pump
* switches are fully on before the reset and no dead zone is left.
nm_delay1_n delay1 both_b vss vss nmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay1_p delay1 both_b vdd vdd pmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay2_n delay2 delay1 vss vss nmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay2_p delay2 delay1 vdd vdd pmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay3_n delay3 delay2 vss vss nmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay3_p delay3 delay2 vdd vdd pmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay4_n delay4 delay3 vss vss nmos_lvt l=40n nfin=1 $ long and narrow for delay
nm_delay4_p delay4 delay3 vdd vdd pmos_lvt l=40n nfin=1 $ long and narrow for delay

* clear on the delayed overlap or on pfd_rst
nm_hold_n hold_b pfd_rst vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_hold_p hold_b pfd_rst vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_clear_p1 clear delay4 vdd vdd pmos_lvt l=20n nfin=2 $ drives both flops
nm_clear_p2 clear hold_b vdd vdd pmos_lvt l=20n nfin=2 $ drives both flops
nm_clear_n1 clear delay4 clear_mid vss nmos_lvt l=20n nfin=2 $ drives both flops
nm_clear_n2 clear_mid hold_b vss vss nmos_lvt l=20n nfin=2 $ drives both flops

* wire load
cw_up_top up_top vss {0.15f*wire}
cw_up_y up_y vss {0.15f*wire}
cw_up_q up_q vss {0.15f*wire}
cw_up_mid up_mid vss {0.15f*wire}
cw_dn_top dn_top vss {0.15f*wire}
cw_dn_y dn_y vss {0.15f*wire}
cw_dn_q dn_q vss {0.15f*wire}
cw_dn_mid dn_mid vss {0.15f*wire}
cw_up_a up_a vss {0.15f*wire}
cw_up_b up_b vss {0.15f*wire}
cw_upb_c upb_c vss {0.15f*wire}
cw_dn_a dn_a vss {0.15f*wire}
cw_dn_b dn_b vss {0.15f*wire}
cw_dnb_c dnb_c vss {0.15f*wire}
cw_both_b both_b vss {0.15f*wire}
cw_both_mid both_mid vss {0.15f*wire}
cw_delay1 delay1 vss {0.15f*wire}
cw_delay2 delay2 vss {0.15f*wire}
cw_delay3 delay3 vss {0.15f*wire}
cw_delay4 delay4 vss {0.15f*wire}
cw_hold_b hold_b vss {0.15f*wire}
cw_clear clear vss {0.15f*wire}
cw_clear_mid clear_mid vss {0.15f*wire}
.ends pfd
