* TSPC flip-flop with AND input
.subckt tspc_and a b ck rst qb vdd vss

* input stage, x = not (a and b)
nm_in_pa x_top a vdd vdd pmos_lvt l=20n nfin=2 $ in series with the clock device
nm_in_pb x_top b vdd vdd pmos_lvt l=20n nfin=2 $ in series with the clock device
nm_in_p1 x ck x_top vdd pmos_lvt l=20n nfin=2 $ next to x against charge sharing
nm_in_na x a x_mid vss nmos_lvt l=20n nfin=2 $ doubled for the two-high stack
nm_in_nb x_mid b vss vss nmos_lvt l=20n nfin=2 $ doubled for the two-high stack

* precharged stage
nm_pre y ck vdd vdd pmos_lvt l=20n nfin=1 $ weaker than the reset pull-down
nm_eval_x y x y_mid vss nmos_lvt l=20n nfin=2 $ fast fall of y keeps the qb glitch short
nm_eval_ck y_mid ck vss vss nmos_lvt l=20n nfin=2 $ fast fall of y keeps the qb glitch short
nm_rst y rst vss vss nmos_lvt l=20n nfin=2 $ overpowers the precharge device

* output stage
nm_out_p qb y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_out_n qb y out_mid vss nmos_lvt l=20n nfin=1 $ minimum
nm_out_ck out_mid ck vss vss nmos_lvt l=20n nfin=1 $ minimum

* wire load
cw_x_top x_top vss {0.15f*wire}
cw_x x vss {0.15f*wire}
cw_x_mid x_mid vss {0.15f*wire}
cw_y y vss {0.15f*wire}
cw_y_mid y_mid vss {0.15f*wire}
cw_out_mid out_mid vss {0.15f*wire}
.ends tspc_and
