* programmable feedback divider
.subckt div ck ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 div_rst fb vdd vss

* ndiv4 is left open. The count runs down from N to 1 and reloads, and N = 16
* loads 0000 and wraps through 15.

* reset synchroniser
xsync1 ck div_rst rst_meta vdd vss tspc_sync
xsync2 ck rst_meta rst vdd vss tspc_sync

* Reset holds the count in state 1, so the first edge after release loads N
* and fb first rises N edges after div_rst is sampled low, as in later cycles.
xbit0 qb0 load_b0 ck rst qb0 vdd vss tspc_and
xbit1 dec1 load ndiv1 ck rst qb1 vdd vss tspc_dff
xbit2 dec2 load ndiv2 ck rst qb2 vdd vss tspc_dff
xbit3 dec3 load ndiv3 ck rst qb3 vdd vss tspc_dff

* state buffers, qb0 is s0 and qb1 to qb3 are inverted
nm_s0_n s0b qb0 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_s0_p s0b qb0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_s1_n s1 qb1 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_s1_p s1 qb1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_s2_n s2 qb2 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_s2_p s2 qb2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_s3_n s3 qb3 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_s3_p s3 qb3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* borrow into bit 2
nm_b2_p1 b2_mid s1 vdd vdd pmos_lvt l=20n nfin=2 $ doubled for the two-high stack
nm_b2_p2 b2 qb0 b2_mid vdd pmos_lvt l=20n nfin=2 $ doubled for the two-high stack
nm_b2_n1 b2 s1 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_b2_n2 b2 qb0 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_b2b_n b2b b2 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_b2b_p b2b b2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* load in states 1 and 0
nm_load_p1 load_m1 s3 vdd vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack
nm_load_p2 load_m2 s2 load_m1 vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack
nm_load_p3 load s1 load_m2 vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack
nm_load_n1 load s3 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_load_n2 load s2 vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_load_n3 load s1 vss vss nmos_lvt l=20n nfin=1 $ minimum

* load gate of bit 0
nm_lb0_p1 load_b0 load vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_lb0_p2 load_b0 ndiv0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_lb0_n1 load_b0 load lb0_mid vss nmos_lvt l=20n nfin=1 $ static input, speed not needed
nm_lb0_n2 lb0_mid ndiv0 vss vss nmos_lvt l=20n nfin=1 $ static input, speed not needed

* next bit 1
nm_d1_a s1 qb0 dec1 vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d1_b s1 s0b dec1 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d1_c qb1 s0b dec1 vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d1_d qb1 qb0 dec1 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop input

* next bit 2
nm_d2_a qb2 b2 dec2 vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d2_b qb2 b2b dec2 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d2_c s2 b2b dec2 vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d2_d s2 b2 dec2 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop input

* next bit 3, toggled when bit 2 is low and b2 is high
nm_d3_a qb3 b2 mux3 vss nmos_lvt l=20n nfin=1 $ minimum, drives one gate
nm_d3_b qb3 b2b mux3 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one gate
nm_d3_c s3 b2b mux3 vss nmos_lvt l=20n nfin=1 $ minimum, drives one gate
nm_d3_d s3 b2 mux3 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one gate
nm_d3_e s3 s2 dec3 vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d3_f s3 qb2 dec3 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d3_g mux3 qb2 dec3 vss nmos_lvt l=20n nfin=1 $ minimum, drives one flop input
nm_d3_h mux3 s2 dec3 vdd pmos_lvt l=20n nfin=1 $ minimum, drives one flop input

* output flop, high in the states after 3 and 2
xout qb3 qb2 s1 ck rst out_b vdd vss tspc_and3
nm_fb_n fb out_b vss vss nmos_lvt l=20n nfin=2 $ drives the PFD, the logic and 1 fF
nm_fb_p fb out_b vdd vdd pmos_lvt l=20n nfin=2 $ drives the PFD, the logic and 1 fF

* wire load
cw_rst_meta rst_meta vss {0.15f*wire}
cw_rst rst vss {0.15f*wire}
cw_qb0 qb0 vss {0.15f*wire}
cw_qb1 qb1 vss {0.15f*wire}
cw_qb2 qb2 vss {0.15f*wire}
cw_qb3 qb3 vss {0.15f*wire}
cw_s0b s0b vss {0.15f*wire}
cw_s1 s1 vss {0.15f*wire}
cw_s2 s2 vss {0.15f*wire}
cw_s3 s3 vss {0.15f*wire}
cw_b2_mid b2_mid vss {0.15f*wire}
cw_b2 b2 vss {0.15f*wire}
cw_b2b b2b vss {0.15f*wire}
cw_load_m1 load_m1 vss {0.15f*wire}
cw_load_m2 load_m2 vss {0.15f*wire}
cw_load load vss {0.15f*wire}
cw_load_b0 load_b0 vss {0.15f*wire}
cw_lb0_mid lb0_mid vss {0.15f*wire}
cw_dec1 dec1 vss {0.15f*wire}
cw_dec2 dec2 vss {0.15f*wire}
cw_mux3 mux3 vss {0.15f*wire}
cw_dec3 dec3 vss {0.15f*wire}
cw_out_b out_b vss {0.15f*wire}
.ends div
