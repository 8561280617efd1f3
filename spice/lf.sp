* differential loop filter
.subckt lf vcp vcn vss

* vcp side
r_p vcp zero_p {10k*rscale}
c1_p zero_p vss {9.1p*cscale}
c2_p vcp vss {0.30p*cscale}

* vcn side
r_n vcn zero_n {10k*rscale}
c1_n zero_n vss {9.1p*cscale}
c2_n vcn vss {0.30p*cscale}

* wire load
cw_zero_p zero_p vss {0.15f*wire}
cw_zero_n zero_n vss {0.15f*wire}
.ends lf
