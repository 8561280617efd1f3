# Output buffer tail

## Grounded gate

The first CML-to-CMOS buffer took its tail current from a PMOS with its gate tied to ground. With the whole supply on its gate the device sat in triode, with 0.15 V across it and a gds/Id near 5 /V at tt, so it behaved as a resistor from `vdd`. Its current followed the corner by a factor of 2.5, and it kept flowing when the ring was stopped.

Ripple on `vdd` was not the problem. With the grounded gate and the ring of commit 274a7be, `python3 bench/supply.py --dev tt|ff` and `--dev ss --band 31 --vd 0.3` (schematic) read 0.82 ps (tt), 1.22 ps (ss) and 0.54 ps (ff) of peak-to-peak jitter at `clk_out` for 5 mV at 100 MHz on `vdd`, against 6.3 to 6.7 ps for the same ripple on `vdd_osc`.

The tail is now mirrored from a PMOS diode whose current comes from two small NMOS replicas of the ring's diode loads, gated by `inp` and `inn`. The tail follows the current that the ring needs at the corner and band, stays in saturation, and stops with the ring. Its gate is held to `vdd` by the diode and a capacitor, so ripple on `vdd` hardly moves its current. The ports are unchanged, and the replicas lower the ring frequency by about 0.3%.

## Collapse at the lowest ring current

The first replica bias (1:32, 50 fF, equal inverter fins) stopped `clk_out` in band 0 at −0.3 V at ff and 125 °C, which the osc bench showed first. Its peak fell to 0.15 V within 20 ns while the ring kept running at 2.31 GHz. The amplifier can swing no higher than the tail node, which sits one pair gate-source drop above the low level of the ring. At 36 µA that left the amplifier peak at 0.358 V, just under the 0.355 V threshold of the first inverter. The 50 fF on the bias node also took more than 10 ns to settle at that current.

The mirror is now 1:40, the first inverter has twice the NMOS fins of its PMOS (threshold 0.317 V at ff and 125 °C), and the bias capacitor is 15 fF. Development transients of the bench's oscillator deck over 30 ns (schematic, ring of the widened band span) then gave:

| Case | Ring | Amplifier swing | First inverter threshold |
|---|---|---|---|
| ff, 125 °C, band 0 at −0.3 V | 2.31 GHz | 0.080 to 0.372 V | 0.317 V |
| ss, 125 °C, band 0 at −0.3 V | 1.54 GHz | 0.068 to 0.374 V | 0.295 V |
| tt, band 0 at −0.3 V | 1.65 GHz | 0.011 to 0.447 V | 0.312 V |
| ff, −40 °C, band 0 at −0.3 V | 1.96 GHz | 0.001 to 0.494 V | 0.327 V |

The clock at `clk_out` and `ck_div` matched the ring from 5 ns on in every case. With the ring stopped the tail carries under 1 µA and `clk_out` rests low.

With this buffer and the ring scaled for phase noise, `signoff sim signoff/leyrelock.toml supply` (schematic) reads the following peak-to-peak jitter at `clk_out` for 5 mV at 100 MHz.

| Corner | Ripple on `vdd_osc` | Ripple on `vdd` |
|---|---|---|
| tt | 5.18 ps | 0.52 ps |
| ss | 5.04 ps | 1.12 ps |
| ff | 5.77 ps | 0.28 ps |
| ss at −40 °C | 7.87 ps | 0.91 ps |
