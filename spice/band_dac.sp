* band current DAC
.subckt band_dac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc vss

* take the reference
* 40 single fins, 2.5 uA a fin from the 100 uA reference. Each fin carries its own offset,
* and the reference still holds the largest share of the ring current's spread at ss.
nm_reference_0 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_1 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_2 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_3 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_4 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_5 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_6 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_7 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_8 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_9 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_10 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_11 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_12 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_13 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_14 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_15 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_16 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_17 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_18 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_19 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_20 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_21 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_22 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_23 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_24 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_25 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_26 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_27 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_28 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_29 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_30 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_31 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_32 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_33 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_34 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_35 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_36 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_37 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_38 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1
nm_reference_39 ib_osc ib_osc vss vss nmos_lvt l=40n nfin=1

* filter the mirror gate
* The corner is 53 kHz at tt and 83 kHz with the passives at -20%. band_fast shorts the
* resistor so that the gate recovers from a code change inside one search window.
r_filter ib_osc vbn_filtered {1.2meg*rscale}
c_filter vbn_filtered vss {2.5p*cscale}
nm_fast ib_osc band_fast vbn_filtered vss nmos_slvt l=20n nfin=4 $ a few kOhm against the filter capacitor

* sink the band current
* The ring speeds up with temperature at a low current density and slows down at a high one,
* so the base is slvt, whose share of the lvt reference falls by about 17% from -40 to 125 C,
* and every unit adds rvt fins, whose share rises, to the lvt fins that set its size.
* The base and units are split into instances of one to three fins to average their offsets.
* Against the 42 fins that this ratio had, the 40-fin reference raises every unit by 5% to
* lift the top band for slow dies. The base keeps 11 fins, because fewer of them gave band 7
* 117 MHz of drift from -40 to 125 C at ff and used up the control window.
* Units 1 to 4 carry 1, 1, 2 and 4 single fins of each flavour beyond their LSB count, which
* lifts the ring current of band 31 by 5% at ss and -40 C and leaves band 0 as it was. Every
* band step keeps its size except where unit1 switches on, a third of an LSB larger.
* Over the ring_top seeds the ring current at band 31 spreads by 6.64 and 5.01% at ss (-40 and
* 125 C) against 6.64 and 4.97% before (sign-off runs of commits c40e2d3 and e6e63d3, schematic).
nm_base_0 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_1 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_2 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_3 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_4 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_5 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_6 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_7 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_8 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_9 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_base_10 vbp vbn_filtered vss vss nmos_slvt l=40n nfin=1
nm_unit0 drain0 vbn_filtered vss vss nmos_lvt l=40n nfin=3 $ one LSB with its rvt part
nm_rise0 drain0 vbn_filtered vss vss nmos_rvt l=40n nfin=3 $ about a sixth of the LSB at 25 C
nm_unit1_0 drain1 vbn_filtered vss vss nmos_lvt l=40n nfin=3 $ two LSB and a fin
nm_unit1_1 drain1 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit1_2 drain1 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_rise1_0 drain1 vbn_filtered vss vss nmos_rvt l=40n nfin=3 $ two LSB and a fin
nm_rise1_1 drain1 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise1_2 drain1 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_unit2_0 drain2 vbn_filtered vss vss nmos_lvt l=40n nfin=3 $ four LSB and a fin
nm_unit2_1 drain2 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit2_2 drain2 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit2_3 drain2 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit2_4 drain2 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_rise2_0 drain2 vbn_filtered vss vss nmos_rvt l=40n nfin=3 $ four LSB and a fin
nm_rise2_1 drain2 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise2_2 drain2 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise2_3 drain2 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise2_4 drain2 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_unit3_0 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3 $ eight LSB and two fins less the band3 V2I slice
nm_unit3_1 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit3_2 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit3_3 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit3_4 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit3_5 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit3_6 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit3_7 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_unit3_8 drain3 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_rise3_0 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3 $ eight LSB and two fins less the band3 V2I slice
nm_rise3_1 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise3_2 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise3_3 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise3_4 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise3_5 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise3_6 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise3_7 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_rise3_8 drain3 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_unit4_0 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3 $ sixteen LSB and four fins less the band4 V2I slice
nm_unit4_1 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_2 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_3 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_4 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_5 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_6 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_7 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_8 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_9 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_10 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_11 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_12 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_13 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_14 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=3
nm_unit4_15 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_unit4_16 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_unit4_17 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_unit4_18 drain4 vbn_filtered vss vss nmos_lvt l=40n nfin=1
nm_rise4_0 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3 $ sixteen LSB and four fins less the band4 V2I slice
nm_rise4_1 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_2 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_3 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_4 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_5 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_6 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_7 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_8 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_9 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_10 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_11 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_12 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_13 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_14 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=3
nm_rise4_15 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_rise4_16 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_rise4_17 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_rise4_18 drain4 vbn_filtered vss vss nmos_rvt l=40n nfin=1
nm_switch0 vbp band0 drain0 vss nmos_lvt l=20n nfin=4 $ scaled with its unit
nm_switch1 vbp band1 drain1 vss nmos_lvt l=20n nfin=8 $ scaled with its unit
nm_switch2 vbp band2 drain2 vss nmos_lvt l=20n nfin=16 $ scaled with its unit
nm_switch3 vbp band3 drain3 vss nmos_lvt l=20n nfin=32 $ scaled with its unit
nm_switch4 vbp band4 drain4 vss nmos_lvt l=20n nfin=64 $ scaled with its unit

* bias the ring tails
* 400 fins, a little over two thirds of a tail, which offsets the fixed buffer and wire load.
* The diode runs in weak inversion at band 0, where one 400-fin device moved the ring current
* by 28% at ss, so it is split into 80 instances of 5 fins.
nm_sum_0 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_1 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_2 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_3 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_4 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_5 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_6 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_7 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_8 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_9 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_10 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_11 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_12 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_13 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_14 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_15 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_16 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_17 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_18 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_19 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_20 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_21 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_22 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_23 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_24 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_25 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_26 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_27 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_28 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_29 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_30 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_31 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_32 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_33 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_34 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_35 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_36 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_37 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_38 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_39 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_40 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_41 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_42 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_43 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_44 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_45 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_46 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_47 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_48 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_49 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_50 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_51 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_52 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_53 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_54 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_55 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_56 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_57 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_58 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_59 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_60 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_61 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_62 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_63 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_64 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_65 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_66 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_67 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_68 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_69 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_70 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_71 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_72 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_73 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_74 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_75 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_76 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_77 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_78 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5
nm_sum_79 vbp vbp vdd_osc vdd_osc pmos_lvt l=40n nfin=5

* invert the enable
nm_enable_n enable_b osc_en vss vss nmos_lvt l=20n nfin=2 $ static gate, small
nm_enable_p enable_b osc_en vdd_osc vdd_osc pmos_lvt l=20n nfin=2 $ static gate, small

* add wire load
cw_drain0 drain0 vss {0.15f*wire}
cw_drain1 drain1 vss {0.15f*wire}
cw_drain2 drain2 vss {0.15f*wire}
cw_drain3 drain3 vss {0.15f*wire}
cw_drain4 drain4 vss {0.15f*wire}
.ends band_dac
