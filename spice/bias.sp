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
* Each instance carries its own threshold offset whatever its fins, and the core's devices
* cannot be degenerated, so they are split into single instances that average the offsets.
* 24 single fins, because one rvt offset moves ib_cp by 11% against the step
nmc1_0 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_1 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_2 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_3 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_4 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_5 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_6 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_7 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_8 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_9 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_10 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_11 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_12 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_13 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_14 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_15 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_16 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_17 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_18 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_19 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_20 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_21 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_22 ngate ngate vss vss nmos_rvt l=40n nfin=1
nmc1_23 ngate ngate vss vss nmos_rvt l=40n nfin=1
* 16 single fins, because one of them alone moves the ring current by 0.5% at ss
nmc2_0 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_1 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_2 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_3 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_4 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_5 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_6 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_7 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_8 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_9 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_10 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_11 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_12 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_13 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_14 pgate ngate deg vss nmos_slvt l=40n nfin=1
nmc2_15 pgate ngate deg vss nmos_slvt l=40n nfin=1
* 50 uA a branch, so that the single fins keep the earlier density
rc deg vss {2.1675k*rscale}
* The mirror ratio sets the density step of nmc1 against nmc2, so its error reaches ib_cp at
* about 0.4 times. 0.1 V of degeneration and 16 single fins a side leave each fin 0.44% of
* the ring current at ss. The slvt devices give back the headroom of the resistor to the drain
* of nmc2.
nmc3_0 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_1 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_2 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_3 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_4 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_5 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_6 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_7 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_8 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_9 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_10 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_11 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_12 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_13 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_14 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc3_15 pgate pgate deg_diode vdd pmos_slvt l=40n nfin=1
nmc4_0 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_1 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_2 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_3 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_4 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_5 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_6 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_7 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_8 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_9 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_10 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_11 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_12 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_13 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_14 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
nmc4_15 ngate pgate deg_copy vdd pmos_slvt l=40n nfin=1
rdeg_diode vdd deg_diode {2k*rscale}
rdeg_copy vdd deg_copy {2k*rscale}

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
* Degenerated like the diode, 2x and 0.2x of the core current. The copies run at 0.8 times
* the diode's fin density with 10% more resistance at their own current. Their lower gate
* voltage adds a PTAT part that keeps ib_osc and ib_amp within 1% of the undegenerated copies
* at every corner, whose output conductance raised them when hot.
* 100 uA in 40 single fins, twice the core current, so that both this copy and the band DAC's
* reference average twice the offsets. Neither has the headroom for more degeneration.
nmo1_0 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_1 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_2 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_3 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_4 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_5 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_6 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_7 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_8 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_9 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_10 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_11 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_12 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_13 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_14 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_15 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_16 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_17 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_18 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_19 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_20 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_21 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_22 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_23 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_24 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_25 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_26 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_27 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_28 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_29 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_30 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_31 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_32 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_33 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_34 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_35 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_36 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_37 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_38 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
nmo1_39 ib_osc pgate deg_osc vdd pmos_slvt l=40n nfin=1
rdeg_osc vdd deg_osc {1.1k*rscale}
nmo2 ib_amp pgate deg_amp vdd pmos_slvt l=40n nfin=4
rdeg_amp vdd deg_amp {11k*rscale}

* pump current DAC
* Each bit repeats the core's resistor branch at the same fin density instead of mirroring
* the diode. Its drain moves with vdd like that of nmc2, and the source resistor raises the
* output resistance, so the code current tracks the step over the resistor.
* Single-fin units share the bit's resistor, because one offset moves its bit by 8% against
* the step.
nmb0_0 tap0 ngate src0 vss nmos_slvt l=40n nfin=1
nmb1_0 tap1 ngate src1 vss nmos_slvt l=40n nfin=1
nmb1_1 tap1 ngate src1 vss nmos_slvt l=40n nfin=1
nmb2_0 tap2 ngate src2 vss nmos_slvt l=40n nfin=1
nmb2_1 tap2 ngate src2 vss nmos_slvt l=40n nfin=1
nmb2_2 tap2 ngate src2 vss nmos_slvt l=40n nfin=1
nmb2_3 tap2 ngate src2 vss nmos_slvt l=40n nfin=1
nmb3_0 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_1 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_2 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_3 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_4 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_5 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_6 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb3_7 tap3 ngate src3 vss nmos_slvt l=40n nfin=1
nmb4_0 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_1 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_2 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_3 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_4 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_5 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_6 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_7 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_8 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_9 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_10 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_11 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_12 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_13 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_14 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
nmb4_15 tap4 ngate src4 vss nmos_slvt l=40n nfin=1
* 6% below the replica of rc, which makes up for what the pump's degenerated input costs
* the DAC
rd0 src0 vss {32.60k*rscale}
rd1 src1 vss {16.30k*rscale}
rd2 src2 vss {8.150k*rscale}
rd3 src3 vss {4.075k*rscale}
rd4 src4 vss {2.037k*rscale}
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
cw_deg_diode deg_diode vss {0.15f*wire}
cw_deg_copy deg_copy vss {0.15f*wire}
cw_deg_osc deg_osc vss {0.15f*wire}
cw_deg_amp deg_amp vss {0.15f*wire}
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
