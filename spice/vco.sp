* banded ring oscillator
.subckt vco vcp vcn band0 band1 band2 band3 band4 osc_en band_fast ib_osc ckp ckn vdd_osc vss

* bias the tails
xdac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc vss band_dac
xv2i vcp vcn band3 band4 vbn_filtered vbp vdd_osc vss v2i

* close the ring with a crossing
xcell1 ckp ckn stage1_p stage1_n vbp enable_b vdd_osc vss delay_cell
xcell2 stage1_p stage1_n stage2_p stage2_n vbp enable_b vdd_osc vss delay_cell
xcell3 stage2_p stage2_n stage3_p stage3_n vbp enable_b vdd_osc vss delay_cell
xcell4 stage3_p stage3_n ckn ckp vbp enable_b vdd_osc vss delay_cell

* add wire load
cw_vbn_filtered vbn_filtered vss {0.15f*wire}
cw_vbp vbp vss {0.15f*wire}
cw_enable_b enable_b vss {0.15f*wire}
cw_stage1_p stage1_p vss {0.15f*wire}
cw_stage1_n stage1_n vss {0.15f*wire}
cw_stage2_p stage2_p vss {0.15f*wire}
cw_stage2_n stage2_n vss {0.15f*wire}
cw_stage3_p stage3_p vss {0.15f*wire}
cw_stage3_n stage3_n vss {0.15f*wire}
.ends vco
