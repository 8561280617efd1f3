# Model relock three times faster than the transistor exit

The standby exit on transistors (`make standby-exit`, `bench/standby_exit.py`, schematic) relocked 124, 172 and 116 ns after `osc_en` rose at tt, ss and ff, where the `model` bench's relock with the logic in d_cosim read 44, 52 and 40 ns at the same corners. Both are far inside the 1.5 us of `relock`, but they differ by more than the 20% that `model_agreement` allows, and the model bench prints both (`relock_ns`, `relock_transistor_ns`, `relock_agreement_pct`).

## Cause

The first feedback edge after the release differs. The transistor exit at tt was run again at commit 12fe727 (`python3 bench/standby_exit.py --dev tt`, schematic) and read 124.0 ns and a first error of 178.44 ps, as recorded. In that run `div_rst` falls 31 ps after the reference edge and the first divider clock edge comes 131 ps after the release. `fb` rises 16 clock periods after that edge, 18.8 ps after the clock edge that drives it. The counter's reset synchroniser samples the release on the ring's clock, so the count starts on the ring's first edge after the release, anywhere within one ring period. The behavioural divider restarted its phase at the release as if a ring edge fell on it, so its first error was only the logic's line delay (16 ps) and the divider's delay (20 ps). It read 35.9 ps at tt, 42.8 ps at ss and 31.2 ps at ff in the relock runs of the model bench.

The ring's restart does not give the wait. The ring's first clock edge comes 0.963 ns after `osc_en` at tt, but its first periods are short (207, 236, 244 and 247 ps before it settles at 250 ps). By the release it runs 72 ps ahead of a ring that started at that edge at its final frequency, and a divider that counted from such a ring would wait 213 ps at tt instead of 131 ps.

Both benches read the relock in the same way, with the model's `lock_time`. It is the time from `osc_en` to the first reference edge from which the phase error stays under 25 ps for at least 20 edges.

## Fix

With the ring running through `div_rst`, the behavioural divider now waits `ring_wait` after the release before it counts. In `model/vco_band.va` the reset pulls the divided phase to `ring_wait` before zero instead of to zero. With the ring stopped through the reset, as at a cold start, the count starts on the ring's first edge as before.

The wait is taken from the recorded exit at the corner. It is the first error less the divider delay that the model bench measures and less the model's own line delay of 16 ps from the reference edge to `div_rst`, which a unit test measures through the logic's bridges. The model's first error after an exit is then the transistors'. The wait is 142.7 ps at tt, 198.6 ps at ss and 175.7 ps at ff.

The model bench takes the wait that the recorded exit gave its own model (`ring_wait_ps`, read with `model.recorded_ring_wait`), after it reads the ring restart from the same record, and prints it as `ring_wait_ps`.

## Result

Every model figure comes from `signoff sim signoff/leyrelock.toml model --corner C` (model), and every transistor figure from the recorded `make standby-exit` at commit 1e529f2 (schematic). Before is the model of commit 12fe727, whose equations are those of the fix with the wait at zero.

| Corner | Transistor relock | Transistor first error | Model first error before | Model relock before | Agreement before | Model first error after | Model relock after | Agreement after |
|---|---|---|---|---|---|---|---|---|
| tt | 124 ns | 178.4 ps | 35.9 ps | 44 ns | 64.5% | 178.0 ps | 60 ns | 51.6% |
| ss | 172 ns | 241.2 ps | 42.8 ps | 52 ns | 69.8% | 240.8 ps | 152 ns | 11.6% |
| ff | 116 ns | 206.9 ps | 31.2 ps | 40 ns | 65.5% | 205.1 ps | 116 ns | 0.0% |

The model's first errors are read from the bench's relock run. Every other figure that the bench prints came out exactly as before at each corner, among them the cold start (5872, 5716 and 5820 ns), the divider and PFD figures, the pump currents and in-lock gains, the margin and bandwidth sweeps and the random jitter (3.16, 3.60 and 2.81 ps). The wait acts only on a release with the ring running, which the cold start does not have. The CPU printed rose from 330, 324 and 360 s to 381, 353 and 463 s, within the spread of this machine under load.

## Comparison at the exit's own band

The relock figures above come from runs on different bands. The transistor exit takes the band of the loop bench's tune (band 21 at −51 mV at tt, band 13 at −65 mV at ff), while the logic's search locks the model on band 20 at +36 mV at tt and on band 12 at +38 mV at ff. At ss both use band 30. The relock time is also a threshold crossing that falls on the undershoot, so an undershoot a few picoseconds shallower moves it by tens of nanoseconds. A run of the standby-exit bench forced onto band 20 at tt (schematic, outside the make target) read a first error of 196.0 ps, an undershoot of −25.6 ps and a relock of 112 ns. The model with the wait from that first error followed it within 1.7 ps over 40 reference edges, but undershot only to −24.6 ps and so read 64 ns, 43% short.

The standby-exit bench therefore compares the two exits edge by edge, as `model_agreement` compares the responses to a phase step. The model makes the same exit as the transistors at the same band, control (the exit's `vd` after the droop), N = 16 and sequencer timing. Its parameters come from the block benches at that corner, its ring restart and divider wait from the same transistor run, and its line delays are its own. The transistor run goes on past its relock until it covers the comparison. `agreement_pct` is the largest difference of the two phase errors, taken at each reference edge from the first after the release, as a share of the transistors' first error. It is taken over the first 40 edges, or until both errors have held 25 ps for 20 edges where that is longer. The bench records it with `model_relock_ns` and `ring_wait_ps`, and writes both error trajectories beside the results.

Every figure below comes from `make standby-exit` at commit 85c3222, with the transistors on the schematic and the behavioural model in the same run. Each corner took 382, 464 and 452 s of CPU for the transistor run at tt, ss and ff and 253, 229 and 311 s for the block measurements, one simulation at a time. The transistors ran to 220, 280 and 220 ns, where ss went 20 ns past its former stop to cover the model's 56 edges.

| Corner | Band | Control | Transistor first error | Model first error | Largest difference | At edge | Edges compared | Agreement | Transistor relock | Model relock |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 21 | −51.2 mV | 178.4 ps | 176.2 ps | 5.97 ps | 2 | 43 | 3.34% | 124 ns | 128 ns |
| ss | 30 | −21.5 mV | 241.2 ps | 239.4 ps | 6.83 ps | 4 | 56 | 2.83% | 172 ns | 180 ns |
| ff | 13 | −63.8 mV | 206.9 ps | 202.7 ps | 9.95 ps | 2 | 41 | 4.81% | 116 ns | 120 ns |

The model agrees within 20% at every corner. The largest difference falls in the first five edges, where the error is largest and the model's falls a few picoseconds faster per edge. Between 1.8 and 4.2 ps of it is there at the first edge. The wait is the first error less the model's delays on the assumption that 16 ring periods make one reference period, but the model's band table, measured by the block benches, puts the band 2.3 to 3.2 MHz above 4 GHz at the exit's control (band 21 at 4.0026 GHz at −51.2 mV at tt), so 16 periods end 2.3 to 3.2 ps early. The undershoot is deeper in the model (−30.8 ps against −28.7 ps at tt, −37.4 ps against −34.0 ps at ss, −39.6 ps against −34.3 ps at ff), and the relock times now differ by 3.2%, 4.7% and 3.4% at tt, ss and ff.

The model bench no longer compares its own relock time with the transistors', since the two run on different bands. It prints `relock_transistor_ns` beside its `relock_ns` and the recorded edge-by-edge figure as `exit_agreement_pct` (`model.recorded_exit_agreement`), and the row `review_dr5_relock_agreement` is closed.

`make -j3 standby-exit` was run again at commit 57541eb, after the servo's zero resistor went into the pump, and the records now come from that run (schematic and model):

| Corner | Transistor first error | Agreement | Transistor relock | Model relock | CPU of the exits | CPU of the block measurements |
|---|---|---|---|---|---|---|
| tt | 178.5 ps | 3.16% | 124 ns | 128 ns | 431 s | 213 s |
| ss | 241.2 ps | 2.71% | 172 ns | 180 ns | 529 s | 200 s |
| ff | 206.9 ps | 4.97% | 116 ns | 120 ns | 502 s | 251 s |

