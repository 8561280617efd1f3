* bias generator
.subckt bias icp0 icp1 icp2 icp3 icp4 en ib_cp ib_osc ib_amp vref vdd vss

* enable inverter
* minimum size, static control
nmi1 en_b en vss vss nmos_lvt l=20n nfin=1
nmi2 en_b en vdd vdd pmos_lvt l=20n nfin=1

* threshold-difference core
* The rvt and slvt models differ mainly in gate work function, which does not move with
* process or temperature, and that step is placed across rc. nmc1 has 1.5 times the fins of
* nmc2 to take a small PTAT part off the step, which leaves about 107 mV and the flattest
* current from -40 to 125 C.
* 40 nm for low DIBL
nmc1 ngate ngate vss vss nmos_rvt l=40n nfin=6
nmc2 pgate ngate deg vss nmos_slvt l=40n nfin=4
* 12.5 uA a branch
rc deg vss {8.67k*rscale}
* 2.5 uA a fin, the unit of the sourced outputs
nmc3 pgate pgate vdd vdd pmos_lvt l=40n nfin=5
nmc4 ngate pgate vdd vdd pmos_lvt l=40n nfin=5

* start-up
* weak rvt stack, 0.5 to 1.6 uA once the core runs
nms1 start en_b stack vdd pmos_rvt l=40n nfin=1
nms2 stack ngate vdd vdd pmos_rvt l=40n nfin=1
* slvt sense releases the kick well below the working ngate
nms3 start ngate vss vss nmos_slvt l=20n nfin=2
nms4 start en_b vss vss nmos_lvt l=20n nfin=1
nms5 pgate start ngate vss nmos_slvt l=20n nfin=2

* disable clamps
* minimum size
nmk1 ngate en_b vss vss nmos_lvt l=20n nfin=1
nmk2 pgate en vdd vdd pmos_lvt l=20n nfin=1

* sourced outputs
* 20 and 4 fins of the 2.5 uA unit
nmo1 ib_osc pgate vdd vdd pmos_lvt l=40n nfin=20
nmo2 ib_amp pgate vdd vdd pmos_lvt l=40n nfin=4

* pump current DAC
* Each bit repeats the core's resistor branch at the same fin density instead of mirroring
* the diode. Its drain moves with vdd like that of nmc2, and the source resistor raises the
* output resistance, so the code current tracks the step over the resistor.
nmb0 tap0 ngate src0 vss nmos_slvt l=40n nfin=1
nmb1 tap1 ngate src1 vss nmos_slvt l=40n nfin=2
nmb2 tap2 ngate src2 vss nmos_slvt l=40n nfin=4
nmb3 tap3 ngate src3 vss nmos_slvt l=40n nfin=8
nmb4 tap4 ngate src4 vss nmos_slvt l=40n nfin=16
rd0 src0 vss {34.68k*rscale}
rd1 src1 vss {17.34k*rscale}
rd2 src2 vss {8.67k*rscale}
rd3 src3 vss {4.335k*rscale}
rd4 src4 vss {2.1675k*rscale}
* wide, 20 to 35 mV of drop at full bit current
nmw0 ib_cp icp0 tap0 vss nmos_slvt l=20n nfin=2
nmw1 ib_cp icp1 tap1 vss nmos_slvt l=20n nfin=4
nmw2 ib_cp icp2 tap2 vss nmos_slvt l=20n nfin=8
nmw3 ib_cp icp3 tap3 vss nmos_slvt l=20n nfin=16
nmw4 ib_cp icp4 tap4 vss nmos_slvt l=20n nfin=32

* reference divider and filter
* 6 and 4 fins balance the on-resistance, which holds vref within 0.4 mV of vdd/2
nmv1 top en_b vdd vdd pmos_lvt l=20n nfin=6
nmv2 bottom en vss vss nmos_lvt l=20n nfin=4
rv1 top mid {100k*rscale}
rv2 mid bottom {100k*rscale}
cv mid vss {1p*cscale}
rf mid vref {100k*rscale}
cf vref vss {1p*cscale}

* wire load
cw_en_b en_b vss {0.15f*wire}
cw_ngate ngate vss {0.15f*wire}
cw_pgate pgate vss {0.15f*wire}
cw_deg deg vss {0.15f*wire}
cw_start start vss {0.15f*wire}
cw_stack stack vss {0.15f*wire}
cw_tap0 tap0 vss {0.15f*wire}
cw_tap1 tap1 vss {0.15f*wire}
cw_tap2 tap2 vss {0.15f*wire}
cw_tap3 tap3 vss {0.15f*wire}
cw_tap4 tap4 vss {0.15f*wire}
cw_src0 src0 vss {0.15f*wire}
cw_src1 src1 vss {0.15f*wire}
cw_src2 src2 vss {0.15f*wire}
cw_src3 src3 vss {0.15f*wire}
cw_src4 src4 vss {0.15f*wire}
cw_top top vss {0.15f*wire}
cw_mid mid vss {0.15f*wire}
cw_bottom bottom vss {0.15f*wire}
.ends bias
