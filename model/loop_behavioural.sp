* leyrelock behavioural loop
.param vdd=0.7 icp=50u r=10k c1=9.1p c2=0.30p
.param f0=4e9 kvco=0.8e9 n=16 reset_delay=60p ref_delay=1.2n

* reference
vref refin 0 pulse(0 {vdd} {ref_delay} 20p 20p 1.98n 4n)

* phase-frequency detector
aref [refin fb] [refd fbd] sample
.model sample adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
vone one 0 {vdd}
aone [one] [oned] sample
aup oned refd NULL rstd upd NULL flop
adn oned fbd NULL rstd dnd NULL flop
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
aand [upd dnd] rst0 both
.model both d_and(rise_delay=5p fall_delay=5p)
adelay rst0 rstd delay
.model delay d_buffer(rise_delay={reset_delay} fall_delay={reset_delay})
aout [upd dnd] [up dn] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* differential pump
bup 0 vcp i = {icp}*(v(up)-v(dn))
bdn vcn 0 i = {icp}*(v(up)-v(dn))

* filter, one side each
r1p vcp np {r}
c1p np 0 {c1}
c2p vcp 0 {c2}
r1n vcn nn {r}
c1n nn 0 {c1}
c2n vcn 0 {c2}

* oscillator and divider
nvco vcp vcn fb oscillator
.model oscillator vco_div fnom={n*250e6} f0={f0} kvco={kvco} n={n} vdd={vdd}

.ic v(vcp)={vdd/2} v(vcn)={vdd/2} v(np)={vdd/2} v(nn)={vdd/2}
.control
pre_osdi build/model/vco_div.osdi
set num_threads=1
tran 5p 800n uic
let reached_ns = time[length(time)-1]*1e9
print reached_ns
wrdata build/model/loop_behavioural.dat v(refin) v(fb) v(vcp) v(vcn)
.endc
.end
