* TSPC flip-flop with load term
.subckt tspc_dff d load bit ck rst qb vdd vss

* input stage, x = not (d or load and bit)
nm_in_p1 x_mid d vdd vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack
nm_in_p2 x_top load x_mid vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack
nm_in_p3 x_top bit x_mid vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack
nm_in_n1 x d vss vss nmos_lvt l=20n nfin=1 $ minimum
nm_in_n2 x load x_load vss nmos_lvt l=20n nfin=1 $ minimum
nm_in_n3 x_load bit vss vss nmos_lvt l=20n nfin=1 $ minimum

* Keep the clock device next to x. At the supply end the charge on x_mid and
* x_top spills into x while ck is high and corrupts the sample.
nm_in_p4 x ck x_top vdd pmos_lvt l=20n nfin=2 $ doubled for the three-high stack

* precharged stage
nm_pre y ck vdd vdd pmos_lvt l=20n nfin=1 $ weaker than the reset pull-down
nm_eval_x y x y_mid vss nmos_lvt l=20n nfin=2 $ fast fall of y keeps the qb glitch short
nm_eval_ck y_mid ck vss vss nmos_lvt l=20n nfin=2 $ fast fall of y keeps the qb glitch short

* Pull y low to hold qb high while rst is asserted. qb then leaves reset on
* the first rise of ck after rst falls, whichever phase rst falls in.
nm_rst y rst vss vss nmos_lvt l=20n nfin=2 $ overpowers the precharge device

* output stage
nm_out_p qb y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_out_n qb y out_mid vss nmos_lvt l=20n nfin=1 $ minimum
nm_out_ck out_mid ck vss vss nmos_lvt l=20n nfin=1 $ minimum

* wire load
cw_x_top x_top vss {0.15f*wire}
cw_x_mid x_mid vss {0.15f*wire}
cw_x x vss {0.15f*wire}
cw_x_load x_load vss {0.15f*wire}
cw_y y vss {0.15f*wire}
cw_y_mid y_mid vss {0.15f*wire}
cw_out_mid out_mid vss {0.15f*wire}
.ends tspc_dff
