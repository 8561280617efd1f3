* fully differential charge pump
.subckt cp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd vss

* bias diodes
* The pump current is copied from this diode to both sources in weak inversion, where one
* device's 15 mV moves a copy by about 30%. Sixteen diode instances and eight for each source,
* all over the same 1.5 kOhm (about 75 mV at icp 16), hold the pump's own share to about 5% per
* sigma. The devices are slvt to give back to the bias DAC the headroom that the resistor takes,
* which at ss, 0.665 V and -40 C would otherwise leave the DAC 6 mV from its compliance.
nm_diode_cp_a ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6 $ 96 fins in all, 1:1 with each source
nm_diode_cp_b ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_c ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_d ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_e ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_f ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_g ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_h ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_i ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_j ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_k ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_l ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_m ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_n ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_o ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
nm_diode_cp_p ib_cp ib_cp diode_cp vdd pmos_slvt l=40n nfin=6
r_diode_cp vdd diode_cp {1.5k*rscale} $ the same I*R as each source, held over the spread by the bias DAC
nm_diode_amp ib_amp ib_amp vss vss nmos_lvt l=40n nfin=4 $ 10 uA sets the amplifier tails
nm_mirror_amp amp_bias ib_amp vss vss nmos_lvt l=40n nfin=1 $ 2.5 uA into the PMOS diode
nm_diode_bias amp_bias amp_bias vdd vdd pmos_lvt l=40n nfin=5 $ 0.5 uA a fin for the PMOS tails

* enable inverter
* An NMOS with a resistive pull-up is enough for a static control.
nm_enable pump_en_b pump_en vss vss nmos_lvt l=20n nfin=1 $ minimum, static
r_enable vdd pump_en_b {1Meg*rscale} $ 0.7 uA while enabled

* gate the steering signals
* Transmission gates pass the PFD outputs while pump_en is high. Low, the park devices
* hold every output switch off and every idle switch on, and the pump keeps running into
* its idle nodes.
nm_pass_up_n up_gated pump_en up vss nmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_up_p up_gated pump_en_b up vdd pmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_upb_n upb_gated pump_en upb vss nmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_upb_p upb_gated pump_en_b upb vdd pmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_dn_n dn_gated pump_en dn vss nmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_dn_p dn_gated pump_en_b dn vdd pmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_dnb_n dnb_gated pump_en dnb vss nmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates
nm_pass_dnb_p dnb_gated pump_en_b dnb vdd pmos_lvt l=20n nfin=2 $ about 10 ps into the switch gates

* vcp side
* low fin density keeps source and sink in weak inversion, for a knee near 0.1 V
* While one device of a side drives its output, the other pulls on the idle node, which its
* hold capacitor keeps near the output. The PMOS switches are rvt because their lvt leakage
* differs by 80 nA across the window at ff and 125 C.
nm_source_p_a top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12 $ 96 fins in all, 1:1 with the diode
nm_source_p_b top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
nm_source_p_c top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
nm_source_p_d top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
nm_source_p_e top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
nm_source_p_f top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
nm_source_p_g top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
nm_source_p_h top_p ib_cp source_p vdd pmos_slvt l=40n nfin=12
r_source_p vdd source_p {1.5k*rscale} $ leaves about 90 mV across the source at the top of the window on the slow corner
nm_up_out_p vcp upb_gated top_p vdd pmos_rvt l=20n nfin=44 $ 15 to 22 mV at 50 uA at the top of the window, as 32 lvt fins
nm_up_idle_p idle_p up_gated top_p vdd pmos_rvt l=20n nfin=44 $ 15 to 22 mV at 50 uA at the top of the window, as 32 lvt fins
nm_dn_out_p vcp dn_gated bottom_p vss nmos_lvt l=20n nfin=32 $ 10 to 20 mV at 50 uA
nm_dn_idle_p idle_p dnb_gated bottom_p vss nmos_lvt l=20n nfin=32 $ 10 to 20 mV at 50 uA
nm_sink_p_a bottom_p sink_gate_p vss vss nmos_slvt l=40n nfin=24 $ slvt keeps the gate within the servo's reach, four instances narrow its spread
nm_sink_p_b bottom_p sink_gate_p vss vss nmos_slvt l=40n nfin=24
nm_sink_p_c bottom_p sink_gate_p vss vss nmos_slvt l=40n nfin=24
nm_sink_p_d bottom_p sink_gate_p vss vss nmos_slvt l=40n nfin=24

* vcn side
nm_source_n_a top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12 $ 96 fins in all, 1:1 with the diode
nm_source_n_b top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
nm_source_n_c top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
nm_source_n_d top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
nm_source_n_e top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
nm_source_n_f top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
nm_source_n_g top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
nm_source_n_h top_n ib_cp source_n vdd pmos_slvt l=40n nfin=12
r_source_n vdd source_n {1.5k*rscale} $ leaves about 90 mV across the source at the top of the window on the slow corner
nm_dn_out_n vcn dnb_gated top_n vdd pmos_rvt l=20n nfin=44 $ 15 to 22 mV at 50 uA at the top of the window, as 32 lvt fins
nm_dn_idle_n idle_n dn_gated top_n vdd pmos_rvt l=20n nfin=44 $ 15 to 22 mV at 50 uA at the top of the window, as 32 lvt fins
nm_up_out_n vcn up_gated bottom_n vss nmos_lvt l=20n nfin=32 $ 10 to 20 mV at 50 uA
nm_up_idle_n idle_n upb_gated bottom_n vss nmos_lvt l=20n nfin=32 $ 10 to 20 mV at 50 uA
nm_sink_n_a bottom_n sink_gate_n vss vss nmos_slvt l=40n nfin=24 $ slvt keeps the gate within the servo's reach, four instances narrow its spread
nm_sink_n_b bottom_n sink_gate_n vss vss nmos_slvt l=40n nfin=24
nm_sink_n_c bottom_n sink_gate_n vss vss nmos_slvt l=40n nfin=24
nm_sink_n_d bottom_n sink_gate_n vss vss nmos_slvt l=40n nfin=24

* idle-node hold
* In the one-sided part of a pulse the device left on the idle node works against this
* capacitor, not against the output. 50 uA moves 35 fF by about 15 mV in 10 ps, where the
* 2 fF of bare drain went to a rail, and source and sink restore it within 1 to 2.5 ns.
c_idle_p idle_p vss {35f*cscale} $ 17 times the 2 fF of switched drain, which leaves about 6% of the gain lost
c_idle_n idle_n vss {35f*cscale} $ 17 times the 2 fF of switched drain, which leaves about 6% of the gain lost

* servo amplifiers
xservo_p idle_p vcp drive_p amp_bias vdd vss cp_servo
xservo_n idle_n vcn drive_n amp_bias vdd vss cp_servo

* track and hold
* The servo only sees a balanced idle node while neither UP nor DN is asserted, so each
* sink gate is held on its capacitors for as long as either one is.
* The idle node's pole falls with the pump current, and the degenerated sources raise its
* resistance toward the top of the window, so at ff the pole sits below the servo's crossover.
* The resistor puts a zero under the 15 pF, which leads the loop at crossover, and the 3 pF at
* the gate end the lead near 210 MHz. A servo tail that follows the pump code would give the
* margin as well, but at icp 10 the holds would then slew from preset for longer than the
* 2.05 us wait.
nm_track_up_p drive_p upb_gated track_p vss nmos_lvt l=20n nfin=1 $ minimum, lvt for little charge and leakage into the hold capacitor
nm_track_dn_p track_p dnb_gated sink_gate_p vss nmos_lvt l=20n nfin=1 $ minimum, lvt for little charge and leakage into the hold capacitor
c_gate_p sink_gate_p vss {3p*cscale} $ takes the drive node's charge and the sink's Miller kicks
r_zero_p sink_gate_p hold_p {300*rscale} $ zero at 35 MHz with the 15 pF, at most 46 deg of lead
c_hold_p hold_p vss {15p*cscale} $ 18 pF in all, which the servo slews from preset within 1.3 us
nm_track_up_n drive_n upb_gated track_n vss nmos_lvt l=20n nfin=1 $ minimum, lvt for little charge and leakage into the hold capacitor
nm_track_dn_n track_n dnb_gated sink_gate_n vss nmos_lvt l=20n nfin=1 $ minimum, lvt for little charge and leakage into the hold capacitor
c_gate_n sink_gate_n vss {3p*cscale} $ takes the drive node's charge and the sink's Miller kicks
r_zero_n sink_gate_n hold_n {300*rscale} $ zero at 35 MHz with the 15 pF, at most 46 deg of lead
c_hold_n hold_n vss {15p*cscale} $ 18 pF in all, which the servo slews from preset within 1.3 us

* common-mode feedback
xcmfb vcp vcn vref cmfb_out amp_bias ib_amp vdd vss cmfb_amp
* The 3.3 MOhm pair lets the amplifier supply the common-mode load of a seeded pump in lock.
* Its differential load (vd over 6.6 MOhm) flows whether UP, DN or neither is asserted, so it
* reads as UP/DN mismatch at the window edges, about 0.35% at icp 10 with the resistors 20% low.
* It also takes back part of the charge that each pulse moves into the differential.
r_cm_p cmfb_out cm_p {3.3Meg*rscale}
r_cm_n cmfb_out cm_n {3.3Meg*rscale}
* lvt keeps their standby leakage far below the droop budget
nm_connect_p cm_p pump_en vcp vss nmos_lvt l=20n nfin=1 $ carries nanoamperes only
nm_connect_n cm_n pump_en vcn vss nmos_lvt l=20n nfin=1 $ carries nanoamperes only

* preset buffer
* preset bypasses both resistors, so the amplifier follows vref with the filter as its load
nm_preset_p cmfb_out preset vcp vss nmos_rvt l=20n nfin=4 $ rvt for low standby leakage
nm_preset_n cmfb_out preset vcn vss nmos_rvt l=20n nfin=4 $ rvt for low standby leakage

* standby park
* Devices, not resistors, park the gated signals. A resistor loads the transmission gate and
* leaves each output switch a little weaker than its idle switch.
nm_park_up up_gated pump_en_b vss vss nmos_rvt l=20n nfin=1 $ minimum, rvt for little leakage while enabled
nm_park_upb upb_gated pump_en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, rvt for little leakage while enabled
nm_park_dn dn_gated pump_en_b vss vss nmos_rvt l=20n nfin=1 $ minimum, rvt for little leakage while enabled
nm_park_dnb dnb_gated pump_en vdd vdd pmos_rvt l=20n nfin=1 $ minimum, rvt for little leakage while enabled

* wire load
cw_amp_bias amp_bias vss {0.15f*wire}
cw_diode_cp diode_cp vss {0.15f*wire}
cw_source_p source_p vss {0.15f*wire}
cw_source_n source_n vss {0.15f*wire}
cw_pump_en_b pump_en_b vss {0.15f*wire}
cw_up_gated up_gated vss {0.15f*wire}
cw_upb_gated upb_gated vss {0.15f*wire}
cw_dn_gated dn_gated vss {0.15f*wire}
cw_dnb_gated dnb_gated vss {0.15f*wire}
cw_top_p top_p vss {0.15f*wire}
cw_bottom_p bottom_p vss {0.15f*wire}
cw_idle_p idle_p vss {0.15f*wire}
cw_sink_gate_p sink_gate_p vss {0.15f*wire}
cw_drive_p drive_p vss {0.15f*wire}
cw_track_p track_p vss {0.15f*wire}
cw_hold_p hold_p vss {0.15f*wire}
cw_top_n top_n vss {0.15f*wire}
cw_bottom_n bottom_n vss {0.15f*wire}
cw_idle_n idle_n vss {0.15f*wire}
cw_sink_gate_n sink_gate_n vss {0.15f*wire}
cw_drive_n drive_n vss {0.15f*wire}
cw_track_n track_n vss {0.15f*wire}
cw_hold_n hold_n vss {0.15f*wire}
cw_cmfb_out cmfb_out vss {0.15f*wire}
cw_cm_p cm_p vss {0.15f*wire}
cw_cm_n cm_n vss {0.15f*wire}
.ends cp
