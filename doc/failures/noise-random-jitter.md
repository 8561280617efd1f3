# Random jitter above 5 ps

The noise budget (`leyrelock/noise.py`, schematic) puts the random jitter at 4.0 GHz, integrated from 10 kHz to 100 MHz, above the 5 ps of the specification at every development corner. The runs used the netlists in the work tree on top of commit 274a7be, the band and control from the loop bench's `tune` at each corner, and the nominal loop of the plan (50 µA per side over rscale, 10 kΩ, 9.1 pF and 0.30 pF with the corner's spread, N = 16, 2.45 ns of latency). Each run called `noise.run` directly at the development corner, outside the model bench.

| Corner | Band, vd | fc | Ring | V2I | Band DAC | Pump | Filter R | PFD, divider | Total |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19, −0.030 V | 8.4 MHz | 3.82 | 1.09 | 4.22 | 0.15 | 0.29 | 0.04 | 5.80 ps |
| ss | 29, −0.085 V | 6.4 MHz | 5.20 | 0.99 | 4.19 | 0.16 | 0.32 | 0.06 | 6.76 ps |
| ff | 12, −0.058 V | 9.8 MHz | 3.21 | 1.14 | 4.15 | 0.13 | 0.25 | 0.03 | 5.38 ps |

Two sources are far above their lines in the plan's budget (1.2 ps for the band DAC, 2.0 ps for the ring and V2I).

## Band DAC after its filter

The 53 kHz filter of DR-8 sits on the gate of the DAC's NMOS sinks, so it removes the noise of the reference branch and of the bias generator. The sinks themselves (`nm_base` and the units) and the PMOS diode `nm_sum` that mirrors the band current into the ring tails are not filtered. At 10 MHz they give 2.6 to 4.6 nV/√Hz on `vbp`, about half of it from `nm_sum`, which is a relative tail-current noise of 1.8e-15 to 2.7e-15 /Hz. Above an 8 MHz loop that alone is about 4.2 ps at every corner. The filter resistor adds under a tenth of the `vbp` noise at 10 MHz.

A fix needs the band current filtered after its last mirror. For example, the band DAC can drive its own PMOS diode whose gate reaches a separate band tail in each cell through the RC, while the V2I keeps its own diode and a small tail of its own that stay fast for the loop. Only the V2I's share of the tail current (about 6%) would then carry unfiltered mirror noise. Longer or fewer-fin sinks lower gm/I by a few dB at most, because the sinks have little headroom at 0.665 V.

## Ring

The ring's own white noise is the larger source at ss (5.2 ps, −75.8 dBc/Hz at 1 MHz free-running). The flicker corner of its phase noise is below 6 kHz at every corner, so longer devices would not help. The cross-coupled loads, the input pair and the tails share the noise about equally. With the band DAC at its 1.2 ps line, ss would still reach 5.4 ps, so the ring's noise power must also fall by about 20% at ss (for example, about a quarter more tail current with the cells scaled to keep 4.0 GHz, within the 12 mW power limit).

## Method checks

The impulse sensitivity came from 20 charge kicks at each of three nodes. Kicks of 0.25, 0.5 and 1.0 fC gave a ring line of 3.82, 3.82 and 3.75 ps at tt, so the kicks are in the linear range. The mean sensitivity at a cell's tail predicts the frequency shift of the 2 µA step on `vbp` within 13%.

## After the oscillator was scaled

The ring, V2I and band DAC now run at four times the current, with every device scaled to keep its current density (see the note on oscillator noise above the random-jitter limit). The same script at the development corners (schematic) gives 3.20 ps at tt, 3.66 ps at ss and 2.62 ps at ff. The band DAC path is still about 2.0 to 2.5 ps, above its 1.2 ps line, and the ring is 1.6 to 2.6 ps.
