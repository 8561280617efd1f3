"""Deck pieces shared by the benches"""


def bits(name, value, width=5):
    """One static level a bit of a bus, least significant first."""
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def code_sources(codes):
    """Static codes from the bench, each through 1 kOhm."""
    lines = []
    for pin, level in codes.items():
        lines.append(f"v_{pin} {pin}_src 0 {{{level}*vdd}}")
        lines.append(f"r_{pin} {pin}_src {pin} 1k")
    return "\n".join(lines)


BIAS = """xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd 0 bias
* pump inputs that the bias drives
np_cp ib_cp ib_cp vdd vdd pmos_lvt l=20n nfin=4
nn_amp ib_amp ib_amp 0 0 nmos_lvt l=20n nfin=2
cw_ib_osc ib_osc 0 {1f*wire}
"""

OSCILLATOR = """xvco vcp vcn band0 band1 band2 band3 band4 osc_en band_fast ib_osc ckp ckn vdd_osc 0 vco
xbuf_out ckp ckn clk_out vdd 0 cml2cmos
xbuf_div ckp ckn ck_div vdd 0 cml2cmos
cl_out clk_out 0 5f
cl_div ck_div 0 2f
* wire between blocks, as in the top level
cw_ckp ckp 0 {1f*wire}
cw_ckn ckn 0 {1f*wire}
cw_clk_out clk_out 0 {1f*wire}
cw_ck_div ck_div 0 {1f*wire}
cw_vcp vcp 0 {1f*wire}
cw_vcn vcn 0 {1f*wire}
"""


def oscillator(band, vd, icp, extra=""):
    """Bias, oscillator and both buffers at a band, control held by the bench."""
    codes = {**bits("icp", icp), **bits("band", band), "bias_en": 1, "osc_en": 1, "band_fast": 0}
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{code_sources(codes)}
{BIAS}
vcp vcp 0 {{vdd/2+{vd / 2}}}
vcn vcn 0 {{vdd/2-{vd / 2}}}
{OSCILLATOR}
{extra}
"""


def wires(nets):
    """Wire load of nets that run between blocks, as in the top level."""
    return "\n".join(f"cw_{net} {net} 0 {{1f*wire}}" for net in nets)
