* leyrelock analog top
.subckt pll ref clk_out fb bias_en icp0 icp1 icp2 icp3 icp4 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4
+ band0 band1 band2 band3 band4 osc_en band_fast pump_en preset pfd_rst div_rst vdd vdd_osc vss

xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd vss bias

xpfd ref fb pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd vss cp
xlf vcp vcn vss lf

xvco vcp vcn band0 band1 band2 band3 band4 osc_en band_fast ib_osc ckp ckn vdd_osc vss vco
xbuf_out ckp ckn clk_out vdd vss cml2cmos
xbuf_div ckp ckn ck_div vdd vss cml2cmos
xdiv ck_div ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 div_rst fb vdd vss div

* wire between blocks
cw_ref ref vss {1f*wire}
cw_fb fb vss {1f*wire}
cw_up up vss {1f*wire}
cw_upb upb vss {1f*wire}
cw_dn dn vss {1f*wire}
cw_dnb dnb vss {1f*wire}
cw_vcp vcp vss {1f*wire}
cw_vcn vcn vss {1f*wire}
cw_vref vref vss {1f*wire}
cw_ib_cp ib_cp vss {1f*wire}
cw_ib_osc ib_osc vss {1f*wire}
cw_ib_amp ib_amp vss {1f*wire}
cw_ckp ckp vss {1f*wire}
cw_ckn ckn vss {1f*wire}
cw_clk_out clk_out vss {1f*wire}
cw_ck_div ck_div vss {1f*wire}
cw_bias_en bias_en vss {1f*wire}
cw_icp0 icp0 vss {1f*wire}
cw_icp1 icp1 vss {1f*wire}
cw_icp2 icp2 vss {1f*wire}
cw_icp3 icp3 vss {1f*wire}
cw_icp4 icp4 vss {1f*wire}
cw_ndiv0 ndiv0 vss {1f*wire}
cw_ndiv1 ndiv1 vss {1f*wire}
cw_ndiv2 ndiv2 vss {1f*wire}
cw_ndiv3 ndiv3 vss {1f*wire}
cw_ndiv4 ndiv4 vss {1f*wire}
cw_band0 band0 vss {1f*wire}
cw_band1 band1 vss {1f*wire}
cw_band2 band2 vss {1f*wire}
cw_band3 band3 vss {1f*wire}
cw_band4 band4 vss {1f*wire}
cw_osc_en osc_en vss {1f*wire}
cw_band_fast band_fast vss {1f*wire}
cw_pump_en pump_en vss {1f*wire}
cw_preset preset vss {1f*wire}
cw_pfd_rst pfd_rst vss {1f*wire}
cw_div_rst div_rst vss {1f*wire}
.ends pll
