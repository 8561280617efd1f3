# Supply bench out of reach at the slow corner

With the ring of commit 274a7be, `python3 bench/supply.py --dev ss` stopped after tuning, because band 31 needed +0.344 V of differential control to reach 4.0 GHz at ss and 125 °C. The bench exits non-zero when no band reaches the target, so `supply_jitter` had no figure at ss. The cause is the band span of the ring, described in the note on the band range over the corners.

Held at band 31 and +0.3 V instead (`--band 31 --vd 0.3`), the ring ran at 3.954 GHz and gave 6.70 ps peak-to-peak at `clk_out` for the 5 mV ripple on `vdd_osc`, with a supply sensitivity of 1.66 GHz/V. The row had margin there but no figure.

The widened band span of the ring fixes it. `signoff sim signoff/leyrelock.toml supply --corner ss` then tunes to band 27 at −0.080 V and reads 5.04 ps.
