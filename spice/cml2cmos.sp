* CML to CMOS buffer
.subckt cml2cmos inp inn out vdd vss

* bias the tail from the ring loads
* The replicas copy the current density of the ring's diode loads, so the tail follows the
* current that the ring needs at the corner and band, and falls to zero when the ring stops.
nm_replica_p pbias inp vss vss nmos_lvt l=40n nfin=4 $ ring load length, small input load
nm_replica_n pbias inn vss vss nmos_lvt l=40n nfin=4 $ ring load length, small input load
nm_bias pbias pbias vdd vdd pmos_lvt l=40n nfin=1 $ diode, 1:40 to the tail
c_bias pbias vdd {15f*cscale} $ to vdd, so the tail gate rides on supply ripple; small, so it settles in 5 ns
nm_tail tail pbias vdd vdd pmos_lvt l=40n nfin=40 $ about 80 uA at 4 GHz, 46 uA in band 0 at ff and 125 C

* input pair with mirror load
nm_inp mirror inp tail vdd pmos_slvt l=20n nfin=8 $ low threshold for the low input common mode
nm_inn amp inn tail vdd pmos_slvt l=20n nfin=8 $ low threshold for the low input common mode
nm_mirror mirror mirror vss vss nmos_lvt l=20n nfin=4 $ sized for a diode level near the inverter threshold
nm_mirror_out amp mirror vss vss nmos_lvt l=20n nfin=4 $ matched to the diode

* output inverters
nm_first_n first amp vss vss nmos_lvt l=20n nfin=4 $ twice the PMOS, for a threshold below the low-current amplifier peak
nm_first_p first amp vdd vdd pmos_lvt l=20n nfin=2 $ small load on the amplifier
nm_last_n out first vss vss nmos_lvt l=20n nfin=4 $ drives 5 fF
nm_last_p out first vdd vdd pmos_lvt l=20n nfin=4 $ drives 5 fF

* wire load
cw_pbias pbias vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_mirror mirror vss {0.15f*wire}
cw_amp amp vss {0.15f*wire}
cw_first first vss {0.15f*wire}
.ends cml2cmos
