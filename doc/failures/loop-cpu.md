# Loop run too long for CI

The first transistor loop at tt took 2247 s of CPU. It ran with a 2 ps step limit (125 steps a cycle of the 4 GHz ring), and its length came from six time constants of the linear loop's slowest pole plus 40 ns. At ss, where that pole is about 100 ns, the run would have taken about an hour, and at ff the same rule ended the run before the loop had settled (see the note on the ff loop).

## Fix

The loop bench now runs with a 5 ps step limit, 50 steps a ring cycle. It finds the band and the control for 4.0 GHz with the same step limit, because the ring runs about 8 MHz (0.2%) slower at 5 ps than at 2 ps, and a loop started at a control found with the finer step begins with that frequency error as well as its phase step. The transient runs in 40 ns segments through an ngspice pipe, and the bench ends it once the phase error has settled (see the note on the ff loop) or after 150 reference cycles.

Both step limits were run once at tt on the same design (`python3 bench/loop.py --dev tt` with `--max-step-ps 2` and with the default), on the schematic:

| Figure | 2 ps | 5 ps |
|---|---|---|
| Settled after | 360 ns | 360 ns |
| Static phase error | 0.18 ps | 0.10 ps |
| Reference spur | −93.5 dBc | −84.2 dBc |
| Power | 0.686 mW | 0.687 mW |
| Worst difference from the linear loop with the measured charge | 2.5% | 2.9% |
| Settled control | −29.3 mV | −19.7 mV |
| CPU | 723 s | 346 s |

Every figure that a row holds moves by far less than its margin, so the 5 ps step is kept.

The sign-off runs of the loop bench (`signoff sim signoff/leyrelock.toml loop --corner C`, schematic, every analog block on transistors) then took:

| Corner | Settled after | CPU |
|---|---|---|
| tt | 360 ns | 326 s |
| ss | 440 ns | 359 s |
| ff | 280 ns | 303 s |

## Split runs

With these changes the all-transistor run takes 5 to 6 minutes of CPU at each corner on this machine, well inside the 30 minutes a corner beyond which the specification allows split runs. The loop bench therefore runs every analog block on transistors at tt, ss and ff. The split runs remain available with `--run split`: a settling run with the Verilog-A oscillator and divider (module `vco_band`, fitted to the locked band's target control and gain and to the divider delay that the bench measures), then ten reference cycles on transistors alone from the settled voltages with 50 ps of phase error, which must show ten feedback edges, one to each reference edge, and a correction of the right sign. The settling run uses `vco_band`, whose phase node is held at zero at the operating point, so a deck with transistors around it starts cleanly.

The split runs were run once at ff (`python3 bench/loop.py --dev ff --run split`, schematic, with the Verilog-A oscillator in the settling run) and took 224 s of CPU:

| Figure | Value | Run |
|---|---|---|
| Settled after | 280 ns | settling |
| Static phase error | 0.06 ps | settling |
| Reference spur | −93.9 dBc | settling |
| Worst difference from the linear loop with the measured charge | 2.4% of the step | settling |
| Feedback edges in ten reference cycles | 10 | ten cycles on transistors |
| Phase error, first and tenth cycle | +50.8 ps, +8.4 ps | ten cycles on transistors |
| Worst difference from the linear loop with the measured charge | 13.3% of the step | ten cycles on transistors |
