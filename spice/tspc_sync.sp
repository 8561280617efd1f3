* TSPC reset release stage
.subckt tspc_sync ck rst qb vdd vss

* precharged stage, held low by rst
nm_pre y ck vdd vdd pmos_lvt l=20n nfin=1 $ weaker than the reset pull-down
nm_rst y rst vss vss nmos_lvt l=20n nfin=2 $ overpowers the precharge device

* output stage
nm_out_p qb y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
nm_out_n qb y out_mid vss nmos_lvt l=20n nfin=1 $ minimum
nm_out_ck out_mid ck vss vss nmos_lvt l=20n nfin=1 $ minimum

* wire load
cw_y y vss {0.15f*wire}
cw_out_mid out_mid vss {0.15f*wire}
.ends tspc_sync
