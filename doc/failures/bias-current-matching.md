# Bias current matching

The bias core copied its currents through single devices. One 15 mV offset moved `ib_cp` by 11% (`nmc1`), 3.5% (`nmc2`) and 7% (each of `nmc3` and `nmc4`), one DAC bit device by 8%, and the ring current `ib_osc` by 18% (`nmc3`) and 14% (`nmo1`). Over 20 seeds at ss `ib_cp` spread by about 14% σ/mean and `ib_osc` by 31.5% (lowest seed 0.44 of the seed-free current).

## Fix

The core cannot be degenerated without moving its threshold step, so each copy is split into instances that average their offsets, and the mirrors and outputs are degenerated where the headroom allows. The built core holds these devices:

| Device | Use | Instances | Degeneration |
|---|---|---|---|
| `nmc1` | rvt diode of the core | 24 single fins | none |
| `nmc2` | slvt side of the core, 50 µA a branch | 16 single fins | `rc`, which sets the step |
| `nmc3`, `nmc4` | core mirror | 16 single slvt fins a side | 2 kΩ a side, about 0.1 V |
| `nmb0` to `nmb4` | pump current DAC | 1 to 16 single fins a bit | the bit's shared resistor |
| `nmo1` | `ib_osc`, 100 µA, twice the core current | 40 single fins | 1.1 kΩ |
| `nmo2` | `ib_amp`, 0.2 times the core current | one device of 4 fins | 11 kΩ |

The DAC's resistors are 6% below the replica of the core resistor, which makes up for what the pump's degenerated input costs the DAC.

## Figures

The first split, at commit f9aa6fc, had `nmc2` and each side of `nmc3` and `nmc4` in eight instances of two fins, and `ib_osc` at 50 µA from four instances of five fins. Over 20 seeds at ss, `ib_cp` then spread by 3.7% at icp 10 and 3.0% at icp 16, and `ib_osc` by 6.8% (lowest seed 0.81, highest 1.09), from operating points of the seeded bias at commit f9aa6fc (development runs of the seeded bias with the pump's input as its load). Seed-free, `ib_osc` moved by at most 0.8% at tt, ss, ff, ss at −40 °C and ff at 125 °C (`python3 bench/bias.py --dev` at each, schematic). The core's extra 75 µA raised the bias block from 97 to 148 µW at tt (bias bench), and the loop's power row from 1.73 to 1.78 mW.

Commit aaee609 split `nmc2`, `nmc3`, `nmc4` and `nmo1` into single fins and doubled `ib_osc` to 100 µA, so that the band DAC's reference averages twice the offsets, and built the ring's own current chain for matching as well (see Tuning range on seeded dies). The seeded spreads of `ib_cp` and `ib_osc` were not rerun on the bias alone after that change. The benches judge the chains whole instead. In the sign-off run of commit e6e63d3 (schematic), the ring current spread by 6.64 and 4.97% at ss (−40 and 125 °C, `ring_top`) and the pump current by 6.55% at ss (`pump`). With `ib_osc` at 100 µA the bias block draws 183 µW at tt (`python3 bench/bias.py --dev tt`, schematic, development run at commit 25d8ffd), and the loop's power row reads 1.82 mW in the sign-off run of commit e6e63d3.
