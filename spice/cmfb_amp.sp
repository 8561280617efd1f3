* common-mode feedback amplifier
.subckt cmfb_amp sense_p sense_n ref out bias_p bias_n vdd vss

* Each pair's sense current is folded through a second mirror, so out is driven only by the
* two load devices and swings to within about 60 mV of either rail. A sense pair on out
* would stop it at the pair's source, about 0.17 V in from each rail.

* NMOS half
nm_tail_n source_n bias_n vss vss nmos_lvt l=40n nfin=4 $ 10 uA
nm_ref_n mirror_n ref source_n vss nmos_slvt l=40n nfin=4 $ as wide as both sense devices
nm_sense_np fold_n sense_p source_n vss nmos_slvt l=40n nfin=2 $ half of the reference, so the pair senses the mean
nm_sense_nn fold_n sense_n source_n vss nmos_slvt l=40n nfin=2 $ half of the reference, so the pair senses the mean
nm_fold_diode_n fold_n fold_n vdd vdd pmos_slvt l=40n nfin=12 $ low density keeps the diode above the pair at the highest input
nm_fold_n mirror_p fold_n vdd vdd pmos_slvt l=40n nfin=12 $ matches its diode
nm_diode_n mirror_n mirror_n vdd vdd pmos_slvt l=40n nfin=24 $ reference and folded current at low density, for a small knee on the load
nm_load_n out mirror_n vdd vdd pmos_slvt l=40n nfin=24 $ matches the diode

* PMOS half
nm_tail_p source_p bias_p vdd vdd pmos_lvt l=40n nfin=20 $ 10 uA
nm_ref_p mirror_p ref source_p vdd pmos_slvt l=40n nfin=4 $ as wide as both sense devices
nm_sense_pp fold_p sense_p source_p vdd pmos_slvt l=40n nfin=2 $ half of the reference, so the pair senses the mean
nm_sense_pn fold_p sense_n source_p vdd pmos_slvt l=40n nfin=2 $ half of the reference, so the pair senses the mean
nm_fold_diode_p fold_p fold_p vss vss nmos_slvt l=40n nfin=12 $ low diode voltage at the lowest input
nm_fold_p mirror_n fold_p vss vss nmos_slvt l=40n nfin=12 $ matches its diode
nm_diode_p mirror_p mirror_p vss vss nmos_slvt l=40n nfin=24 $ reference and folded current at low density, for a small knee on the load
nm_load_p out mirror_p vss vss nmos_slvt l=40n nfin=24 $ matches the diode

* wire load
cw_source_n source_n vss {0.15f*wire}
cw_mirror_n mirror_n vss {0.15f*wire}
cw_fold_n fold_n vss {0.15f*wire}
cw_source_p source_p vss {0.15f*wire}
cw_mirror_p mirror_p vss {0.15f*wire}
cw_fold_p fold_p vss {0.15f*wire}
.ends cmfb_amp
