* CML to CMOS buffer
.subckt cml2cmos inp inn out vdd vss

* input pair with mirror load
nm_tail tail vss vdd vdd pmos_lvt l=40n nfin=6 $ gate at ground, about 150 uA
nm_inp mirror inp tail vdd pmos_slvt l=20n nfin=8 $ low threshold for the low input common mode
nm_inn amp inn tail vdd pmos_slvt l=20n nfin=8 $ low threshold for the low input common mode
nm_mirror mirror mirror vss vss nmos_lvt l=20n nfin=4 $ sized for a diode level near the inverter threshold
nm_mirror_out amp mirror vss vss nmos_lvt l=20n nfin=4 $ matched to the diode

* output inverters
nm_first_n first amp vss vss nmos_lvt l=20n nfin=2 $ small load on the amplifier
nm_first_p first amp vdd vdd pmos_lvt l=20n nfin=2 $ small load on the amplifier
nm_last_n out first vss vss nmos_lvt l=20n nfin=4 $ drives 5 fF
nm_last_p out first vdd vdd pmos_lvt l=20n nfin=4 $ drives 5 fF

* wire load
cw_tail tail vss {0.15f*wire}
cw_mirror mirror vss {0.15f*wire}
cw_amp amp vss {0.15f*wire}
cw_first first vss {0.15f*wire}
.ends cml2cmos
