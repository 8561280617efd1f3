# Bias current matching

The bias core copied its currents through single devices. One 15 mV offset moved `ib_cp` by 11% (`nmc1`), 3.5% (`nmc2`) and 7% (each of `nmc3` and `nmc4`), one DAC bit device by 8%, and the ring current `ib_osc` by 18% (`nmc3`) and 14% (`nmo1`). Over 20 seeds at ss `ib_cp` spread by about 14% σ/mean and `ib_osc` by 31.5% (lowest seed 0.44 of the seed-free current).

## Fix

- The core cannot be degenerated without moving its threshold step, so `nmc1` is 24 single fins and `nmc2` eight instances, at the same fin density as before and 50 µA a branch, four times the earlier current.
- The core mirror `nmc3` and `nmc4` is eight slvt instances a side over 2 kΩ, which takes one offset from 7% to 0.5% of `ib_cp`.
- Each DAC bit is made of single-fin units over the bit's shared resistor, and the resistors are 6% below the replica of the core resistor, which makes up for what the pump's degenerated input costs the DAC.
- `ib_osc` comes from four degenerated instances and `ib_amp` from one degenerated device.

Over 20 seeds at ss, `ib_cp` now spreads by 3.7% at icp 10 and 3.0% at icp 16, and `ib_osc` by 6.8% (lowest seed 0.81, highest 1.09), from operating points of the seeded bias at commit f9aa6fc (development runs of the seeded bias with the pump's input as its load). Seed-free, `ib_osc` moved by at most 0.8% at tt, ss, ff, ss at −40 °C and ff at 125 °C (`python3 bench/bias.py --dev` at each, schematic), so the ring's bands and range are unchanged to that figure. The ring's own current chain after `ib_osc` is still built from single devices.

The core's extra 75 µA raises the bias block from 97 to 148 µW at tt (bias bench), which the loop's power row reads at 1.78 mW against 1.73 mW before.
