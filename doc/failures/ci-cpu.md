# CI over its CPU budget

The sign-off run of commit 51ad441 (`.ci/run` on a clean clone) printed 247.6 minutes of CPU, against the 150 minutes that keep CI inside 120 minutes on a 2-core machine. It took 51 minutes on 8 cores, so CI passes on that machine.

## Cause

Three changes added about 25 minutes to what the same machine would have spent on the earlier design, which the run time of each bench puts near the 230 minutes printed once before:

| Change | CPU added |
|---|---|
| `flow` bench | 5.4 min |
| `ref_period_in_ns`, which reruns the flow | 5.9 min |
| Servo amplifier of four sections, 103 pump devices against 67 | about 11 min in the `pump` bench's six runs, and a few minutes in `loop` |

Most of the rest is fixed by the configuration. The `osc` bench runs ten times (47.4 min), because its rows sit at both temperature ends and two own rows add the passive spread, and `pump` runs six times because `cmfb_gain` asks for 0.665 V and −40 °C at every corner. Two faults rerun long benches: `v2i_degeneration_low` reruns `model` at three corners (43.1 min), and `lock_detector_clears` reruns `logic` (12.2 min).

The detailed router of the flow spent about 600 s of CPU on eight threads against about 370 s on one to four, for the same routed block and the same slack. The `flow` bench therefore routes on two threads at most.

## Fix

These changes cut the CPU without easing a row or dropping a corner:

| Change | Effect |
|---|---|
| The lock detector fault is aimed at `rtl_failures` of a new `logic_rtl` bench, nine self-checking cases of the RTL around an ideal loop in Icarus | 12.2 minutes of `logic` rerun become about a second |
| The `model` bench runs one logic transient for the cold start from a discharged filter and the relock, and holds standby for 2 µs with the filter's standby leakage scaled by 50, which leaves the charge of 100 µs | about 190 s of CPU a run, at each of the three corners and again under the V2I fault |
| The `model` bench drops its two bench-sequence runs and reads the band DAC's code-step settling from a 100 ns run instead of the osc bench's 600 ns one | about 65 s a run |
| Band runs after the first start from the buffer bias of the band before and wait 2 ns instead of 6 ns, and each control value's segment is sized for its own frequency (note on the buffer's start-up) | 20 to 30% of a band run |
| The passive-spread rows run on an `osc_window` bench that sweeps the bands and reruns them at the other temperature end, without the band settling and supply steps | about 70 s at each of four runs |
| At a crossing (0.665 V and −40 °C), where only the CMFB gain is judged, the `pump` bench leaves out its lock pulses and 20 seeds | about 320 s at each of three runs |
| The osc bench's two code-step windows are 50 ns each instead of 100 ns | about 10 s at each of six runs |

The V2I fault still reruns `model` at three corners, because the specification asks that one circuit fault move a row of the model. A `v2i` transfer bench was built with an own row on the gain spread across the window. Under the fault it read 304, 50 and 2196 at tt, ss and ff in development runs on a copy with the patch applied (against at most 2), so a fault aimed there would cost seconds. The fault was left on `bandwidth_high` for the specification's sake.

Two attempts failed and were taken back. A 20 ps step limit in the pump's held-current sweeps read the same currents to six digits, but ngspice gave up as the hold opened in three of seven seeds at tt, so the 5 ps limit stays. A coarser step limit in the band DAC's settling run failed at the bias enable in the same way.

The sign-off run of commit ec23d69 printed 223.5 minutes (spec 1417 s and faults 899 s of wall time, 39 minutes in all). The machine was slower than at commit 51ad441: `loop`, `supply`, `logic` and `flow`, which did not change, took 22 to 36% more CPU.

## Second round

Most of what was left went on time steps finer than the circuit needed between its events:

| Change | Effect |
|---|---|
| The behavioural oscillator steps at its fine step only within 0.004 of a divided cycle of each fb edge (16 ps at 250 MHz, the edge's 12 to 88% swing), instead of 0.03, and halves its way towards that zone outside it | a locked model run takes 100 points a cycle instead of 300. A cold start at tt ran in 16 s of CPU against 53 s, with the control within 0.1 mV and the static error within 0.01 ps. `logic` fell from 984 to 509 s |
| The lock-pulse runs step at 2 ps from 20 ps before each pulse until 400 ps after it and at 20 ps between, through a bench-only Verilog-A element (`bench/step_window.va`) that bounds the time step and touches no block | about a quarter of the CPU of those runs in `pump` and `model`. Every pulse charge lies within 0.0005 fC of the run at 2 ps throughout and the common-mode current within 0.6 nA, where 5 ps throughout moves the charge by 0.02 fC |
| The charge-curve runs step at 5 ps from 250 ps before each clock edge until 1 ns after a rising one (0.5 ns after a falling one) and around the release of `pfd_rst`, and at 20 ps between | about 30% of those runs. The charges at tt and ff lie within 0.001 fC of the runs at 5 ps throughout |
| Each seeded pump run starts its operating point from the seed-free one (`.nodeset`), since the seeded copies keep every node name | gmin stepping took about 7 of the 12 s of every seed run. The seeded mismatch of seeds 1 to 4 at tt reads the same to three decimals |
| The supply bench reads its ripple over 5 cycles of 100 MHz instead of 10 | about 40% of `supply`. At tt it read 5.25 against 5.19 ps and 0.54 against 0.52 ps |
| Band runs average 4 periods at each control instead of 6 | about 25% of each band run. At tt the osc figures moved by under 1 MHz (least window margin 129.4 against 130.4 MHz at 125 °C) |

The first sign-off run with the windowed charge runs failed. At ff, ngspice gave up on a time step in the PFD's reset chain in every one of the three settings tried, in the loop and in the model bench. Other development runs at ff showed no pattern: the same run passed or stopped at one of two instants with fine steps throughout, with windows, or with an idle element in the deck, and a failing run at 5 ps passed at 3.5 ps. A time step of 20 ps across the release of `pfd_rst` also stopped runs that the windows left coarse there. The windows now cover that release, and a run that stops is repeated first with finer windowed steps and then with the unwindowed settings that the earlier sign-off runs used. In the next sign-off run one charge run at ff needed the second setting.

The sign-off run of commit 75dffa5 printed 156.3 minutes (spec 1042 s and faults 554 s of wall time, 27 minutes in all), with every binding row met and the four faults caught. That is under the 180 minutes of the flow and datasheet work but still above the 150 minutes of the plan, so the item stays in the pending list. The largest items are now the transistor loop (32.3 minutes, about 10 minutes a corner), the model bench and its rerun under the V2I fault (22.0 and 21.9 minutes) and the ten band sweeps of `osc` and `osc_window` (32.1 minutes).

The sign-off run of commit bd952b2, which adds the pump's in-lock gain to `pump_dc` and `model` (about 50 s a run of each), printed 147.5 minutes (spec 934 s and faults 584 s of wall time). The host ran faster that day: the loop printed 24.6 minutes against 32.3 with little change to it. So the figure lies under 150 minutes on such a day only, and a run on a day like that of commit 75dffa5 would print about 170. The item stays in the pending list until the margin holds. The next whole run, of commit a2a7c9d, which changes no circuit and no bench figure, printed 175.9 minutes: every bench took 15 to 20% more CPU than in the run of commit bd952b2 (loop 29.5, model 26.1 and its V2I rerun 25.7 minutes), and every row and fault came out the same.

## Third round

The common-mode step added to the `pump` bench (note on the common-mode step read over the amplifier's slew) costs 47 to 131 s of CPU a corner, so this round had to find that much again before it could gain anything. The cuts were measured in development runs by `signoff sim` on the schematic, each against the same bench before the change on the same day, because the same deck took up to 30% more CPU from one run to the next on this host:

| Change | Effect |
|---|---|
| The `model` bench counts every divide ratio from 10 to 16 in one divider run, which steps through the ratios in turn, instead of seven runs | each ratio is still shown to count and the clock-to-`fb` delay is still read (19.77 ps at tt, as before) |
| The ISF transient of the noise budget steps at 2.5 ps (100 steps a cycle at 4 GHz) instead of 1.25 ps; each kick's corners are breakpoints of its source, so its whole charge is delivered | `rj_ps` at tt 3.159 against 3.166 ps, each source within about 1% |
| The `model` bench takes the DC current at 0 V of each in-lock gain from its own pump-current reads instead of repeating them, runs each lock-pulse pump alone, and stops the logic run soon after its last check; standby starts at 10 µs instead of 12 µs, which still leaves room for one lock retry | the `model` bench at tt printed 380 s against 457 s, with every row figure unchanged but `rj_ps` |
| The `loop` bench places its reference from the settling run's own first cycles instead of a separate 22 ns alignment run, takes the oscillator gain from the band row that the model needs, and interpolates its band search once the target is bracketed | about 50 s a corner; at ff `spe_ps` 0.434 against 0.438 ps and `step_error_pct` 2.15 against 2.14 |
| The band DAC settling run of `osc` steps at 100 ps between the bias start-up and the first code step | about 30 s in each of six `osc` runs, settling figures within 0.1% |
| A band run warmed from the band before waits 1 ns instead of 2 ns (note on the buffer's start-up) | 10 to 15% of every band run in `osc`, `osc_window` and the `model` bench's band table |

The supply bench shares the loop bench's band search, so it gains from its interpolation as well (tt 192 s against 224 s, the same figures).

One cut was taken back. Reading the in-lock gain at icp 16 and 0 V from the opening cycles of the charge-curve run, which repeat the warm-up and errors of a gain read, gave the same gain at tt but 0.975 against 1.015 at ff, so that gain has its own run again.

The sign-off run of commit 09ef126 printed 156.7 minutes (spec 1091 s and faults 536 s of wall time, 31 minutes in all), with every binding row met and the four faults caught. The host ran slowly that day: the unchanged `logic` and `pump_dc` benches took 37% and 18% more CPU than in the run of commit bd952b2. The common-mode step added about 8 minutes over the three `pump` runs. So the item stays in the pending list. What is left is mostly the loop (28.1 minutes), the model bench and its rerun under the V2I fault (20.8 and 18.2 minutes) and the pump bench (18.2 minutes).

## Fourth round

The run of commit 09ef126 showed that a slow day still takes the total over 150 minutes, so this round looked for cuts of about 20 minutes. Each was measured in development runs on the schematic at tt on one day, under the load of other runs, so the CPU figures below compare runs of the same day only:

| Change | Effect |
|---|---|
| Every band run averages two periods at each control value instead of four; the supply sensitivity of `osc`, a difference over 20 mV, still reads four | the `model` bench's band table took 135 s of CPU against 204 s at tt (`bench/osc.py` band runs through `blocks.band_table`); its 32 bands at five controls moved by at most 433 ppm (mean −33 ppm) and each segment's gain by at most 2.3%. `osc` at tt took 144 and 131 s against 188 and 163 s at its two temperature ends, with the least window margin 129.02 against 129.94 MHz and the overlap 75.59 against 75.69%. The `model` rows at ss and ff moved by under 1% (ff `bw_low_mhz` 8.998 against 9.085, `bw_high_mhz` 15.251 against 15.254; ss `rj_ps` 3.597 against 3.603) |
| The supply bench's ripple runs step at 2.5 ps (100 steps a cycle at 4 GHz) instead of 1.25 ps | the bench took 162 s against 244 s at tt and 157 s against 231 s at ss; `jitter_pp_ps` 5.198 against 5.250 at tt and 5.026 against 5.089 at ss, `jitter_vdd_pp_ps` 0.545 against 0.542 and 1.163 against 1.169 |
| The logic bench's standby case holds standby for 20 µs instead of 100 µs, over four times the logic's longest counter (1024 cycles), with the filter's leak scaled by five so that it loses the charge of 100 µs, as the `model` bench does | that case took 58 s of CPU against 132 s; the control at exit reads −18.707 mV against −18.707 mV, and every check gives the same result |

The supply bench also tunes at the step of its ripple runs (2.5 ps) instead of 2 ps, which keeps the tuned frequency consistent with the run that uses it (ss: 3.9958 GHz against 3.9951 GHz, `jitter_pp_ps` 5.084 against 5.026 ps, 137 s against 157 s of CPU in development runs), and the loop bench checks its drift every 20 ns instead of every 40 ns, so that a run ends on average 10 ns sooner after it has settled.

The sign-off run of commit 4acd40d, which holds the first three cuts, printed 145.8 minutes of CPU (spec 981 s and faults 470 s of wall time), but failed: the transistor loop at ff settled and was then refused by its placement check (note on the loop's first error), so it printed no figure there. Its CPU was spent all the same. By bench: `loop` 29 (ff not printed, estimated from its run), `model` 19.8 and 16.3 under the V2I fault, `pump` 17.3, `osc` 13.5, `pump_dc` 11.3 and 3.5 under the servo fault, `supply` 8.2, `flow` 6.7 and 7.0 under the layout fault, `logic` 6.7 and `osc_window` 6.0 minutes. The unchanged `pump_dc` took 11.3 against 11.6 minutes in the run of commit 09ef126, so the host ran about as fast as that day.

The sign-off run of commit 866e8dc, with every cut of this round, the two new logic cases and the settled static phase error, printed 125.7 minutes of CPU (spec 784 s and faults 462 s of wall time) and ended SIGNOFF PASS with every binding row met and the four faults caught. By bench: `loop` 23.0, `model` 15.4 and 15.7 under the V2I fault, `pump` 14.8, `osc` 11.1, `pump_dc` 10.1 and 3.6 under the servo fault, `logic` 6.8, `flow` 5.4 and 6.5 under the layout fault, `osc_window` 6.3 and `supply` 6.0 minutes. The unchanged `pump_dc` took 10.1 minutes against 11.3 in the run of commit 4acd40d an hour before, so the host ran about 10% faster; on a day like that of commit 09ef126 the same commit would print about 145 minutes. The item is closed, and the margin to 150 minutes is about that of one slow day.

The sign-off run of commit 995007e, which adds the model's ring restart delay from the recorded standby exit, printed 126.5 minutes (spec 777 s and faults 481 s of wall time) and ended SIGNOFF PASS.

The sign-off run of commit a72483a, which only shares code between the benches, printed 134.1 minutes (spec 843 s and faults 479 s of wall time) with every figure as in the run of commit 995007e, and ended SIGNOFF PASS.

Two cuts were tried and left out. KLU in place of the default sparse solver gave 9% less CPU on a 40 ns segment of the transistor loop and 15 to 25% less on seeded pump and band runs, but 9% more on a charge-curve run and 15% more on the ISF and supply ripple runs, so it is not used. A step limit of 8 ps in the transistor loop (it runs at 5 ps) stopped with a time step too small at 9.95 ns, under trap and again under gear. The flow at 30% core utilisation instead of 40% took 375 s against 373 s, and on one core 352 s, so neither was kept.

## Fifth round

The model bench read the pump's in-lock gain at icp 10 and 16 and at −0.3, 0 and +0.3 V, the same six points that `pump_dc` reads, and took the gain at every other code and control from a linear fit through them. It also read all 32 bands at five control values, although only the bands that reach 2.5 to 4.0 GHz inside the control window enter its sweep. It now reads as follows:

| Change | Effect |
|---|---|
| The sweep first runs with one gain at every operating point and reads the in-lock gain at the points of the lowest margin and of the lowest and highest crossover, at each of the three pump current scales, and at the noise budget's point. A point not yet read is read next if some gain between the least and greatest read so far, each widened by 2.5%, would let it set a figure, until no such point is left | every loop row and the noise budget use a gain measured at their own code and control. The bench read six points at tt and ss and seven at ff, so the gain reads cost as much as the six points did, or one read more |
| The middle band runs first, and two chains run outwards from it. Past the first band that lies wholly above or below 2.5 to 4.0 GHz, each band runs at −0.3, 0 and +0.3 V only, which is all that the logic's band search and the divider's top band use, and the model fills such a row in linearly. A short row that reaches the range after all is run again at five controls | 8 bands at tt (0, 1 and 26 to 31), 6 at ss and 15 at ff run at three controls. The table took 104 s of CPU against 119 s at tt and 122 s against 137 s at ff, and it no longer depends on the number of workers |

Each loop figure depends on an operating point only through its loop gain, the pump current times the oscillator gain over N. The crossover rises with it and the margin has one peak. A point can therefore set a figure only if its in-lock gain lies far enough beyond the gains read. The margin of 2.5% covers how far the six points read before lay beyond the range of the first three reads: 1.1% below it at tt (icp 10 at −0.3 V), 1.9% below at ss (icp 16 at +0.3 V) and 2.2% above at ff (icp 10 at 0 V). With a margin of 1% the bench read three to five points, but at ff a point passed over could then have moved a bandwidth by about 1%.

The figures below come from the model, with every block measured on the schematic at the corner. Before at tt is `signoff sim signoff/leyrelock.toml model --corner tt` of commit 12fe727, and before at ss and ff is the sign-off run of commit a72483a, whose model bench is the same. After is the same command at each corner on this change.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `pm_deg` | 61.748 | 61.713 | 63.661 | 63.598 | 58.581 | 58.684 |
| `bw_low_mhz` | 6.8706 | 6.9275 | 5.3095 | 5.3311 | 8.9980 | 9.1012 |
| `bw_high_mhz` | 10.7581 | 10.7961 | 7.9178 | 7.9741 | 15.2512 | 15.1084 |
| `pm_icp_spread_deg` | 60.774 | 60.732 | 62.784 | 62.706 | 57.463 | 57.591 |
| `bw_icp_spread_high_mhz` | 11.7662 | 11.8076 | 8.6581 | 8.7194 | 16.6831 | 16.5269 |
| `rj_ps` | 3.1647 | 3.1615 | 3.5969 | 3.6131 | 2.8115 | 2.7887 |
| `relock_ns` | 44.0 | 44.0 | 52.0 | 52.0 | 40.0 | 40.0 |
| `cold_start_ns` | 5872 | 5920 | 5716 | 5976 | 5820 | 5808 |
| in-lock gain reads | 6 | 6 | 6 | 6 | 6 | 7 |
| `cpu_s` | 300 | 366 | 307 | 390 | 370 | 449 |

The loop rows moved by up to 1.1%, mostly because the gain is now read where each row is judged. At tt the lowest bandwidth lies at icp 11 and +0.109 V, where the gain reads 0.985 against 0.979 from the fit, and at ff the highest bandwidth lies at icp 10 and −0.117 V, where it reads 1.028 against 1.040. The band readings moved by up to 0.13%, because each band now starts from its neighbour's run and steps at a rate sized from that neighbour, and the middle band starts cold at a finer step. Two readings 100 MHz apart then give a segment gain up to about 2% apart: at ff the segment of band 12 that holds the noise budget's lock point read 1.071 GHz/V against 1.052 GHz/V, which took its crossover from 10.80 to 10.98 MHz and `rj_ps` from 2.81 to 2.79 ps. `lock_gain_min` and `lock_gain_max` now cover the points read, so they no longer include the ends of the window (0.9667 and 0.9851 at tt, against 0.9621 and 0.9897).

The CPU that the bench prints moves by 20 to 50% with the load of the host: the serial block measurements at the start, which did not change, took 33 s of wall time in the run before at tt and 45 s in the run after. The cut was therefore measured in development runs of `python3 bench/model.py --dev C --workers 1`, with the bench of commit 12fe727 beside the changed one so that both saw the same load. At tt such a pair printed 364 s before against 348 s after, with the band table at 119 s against 104 s and the gain reads at 56 s for six against 54 s for five (that pair used a margin of 1%, and the margin of 2.5% reads a sixth point at tt, about 10 s more). At ff a pair printed 419 s against 416 s, with the band table at 137 s against 122 s and the gain reads at 69 s for six against 81 s for seven. So the model bench saves about 3 to 10 s a run, 1 to 3%, and the band table alone saves about 15 s. Each in-lock gain read took 9 to 11 s of CPU here, with its DC current read away from 0 V, and the gain spreads by 3 to 4.5% over the window at each corner while the operating points that could set a figure lie within 2 to 3% of one another in loop gain, so reading fewer points would leave a figure that a point not read could pass.

Between worker settings of the same bench, `rj_ps` at ff read 2.77 and 2.81 ps before the change, and 2.80 and 2.79 ps after it, so the noise budget moves by about 1% from run to run. The V2I fault's rerun of the model bench and a whole `.ci/run` were not run on this change.

## Sixth round

The sign-off run of commit c476ea4 printed 178.6 minutes, over the 150 minutes. The seed-free and seeded pump sweeps now hold each phase for 2.5 ns instead of 1.5 ns, because the shorter hold read the DN current while the idle nodes still swung across the supply (see Systematic mismatch with the passives 20% high). That took `pump` from 16.2 to 26.6 minutes, `pump_dc` from 10.7 to 18.7 minutes and the `servo_inputs_swapped` fault from 3.7 to 5.4 minutes against the sign-off run of commit a72483a. The unchanged `osc` and `osc_window` benches printed 14.5 and 9.7 minutes against 10.4 and 6.6 in that run, so the host was also slower. The hold is the place to cut next: the UP phase, which starts from the balanced idle node, settles in about 0.8 ns, and the seeded sweep at icp 16 swings faster than the seed-free one at icp 10.

The sweeps now step by up to 20 ps through their held phases, where they stepped by up to 5 ps. At tt the seed-free sweep read 0.2655% against 0.2653% and the in-lock gain 0.9603 in both (`signoff sim signoff/leyrelock.toml pump_dc --corner tt`, schematic), with 87.9 s of CPU against 115.3 s. The sign-off run of commit 66014fb printed 156.4 minutes, with `pump` at 16.9 and `pump_dc` at 12.5 minutes.

The seeded pump runs at icp 10 as well as 16, fed from each seed's bias block, and the 3 ns sweep phases took the `pump` bench from 16.9 to 37.6 minutes and `.ci/run` to 159.9 minutes at commit ca257f5, with the `loop` bench at 25.6 minutes against 32.3. The seeds' sweeps are the next place to cut, for example by running the seeded sweeps at ss only, where the `pump_mismatch` row is judged, once the common-mode headroom rows at tt and ff read their seeded load another way.

## Seventh round

Most of the seeded pump's CPU went on operating points. Each seeded sweep started from the seed-free operating point at the ideal feed (code × 3.125 µA and 10 µA), but it is fed with what its seed's bias block gives, and at ff the seed-free bias block alone gives 41.2 µA at icp 10. From that start ngspice fell back to dynamic gmin stepping in almost every seeded sweep, which took about 10 of the 16 s of a sweep at tt, and each seed's bias and pump chain took about 10 s of gmin stepping from no start at all.

Two changes take that out, with no change to what is measured:

| Change | Effect |
|---|---|
| The seed-free start of the seeded sweeps is solved at the seed-free bias block's currents, and the seeded chains start from the seed-free chain | for seeds 3 and 9 at ff the start lay within 55 mV of the seeded solution at every node but the CMFB amplifier's output |
| The CMFB amplifier's output is left out of both starts | the held outputs pin the common mode, so that amplifier runs open loop and its output sits at whichever rail its seed's offset picks (0.01 V for seed 3 at ff, 0.72 V for seed 9). Held at the seed-free value of about 0.3 V, it alone sent seed 3 at ff into gmin stepping; left free, that sweep converged in 12 iterations |

In development runs of `signoff sim signoff/leyrelock.toml pump --corner C` on the schematic, none of the first eight seeds at tt fell back to gmin stepping (the logs of the later ones were not kept), and at ff, where all 20 were checked, only seeds 9 and 16 did, whose amplifier sits at the upper rail. The bench took 7.4 minutes of CPU at tt against 12.6 minutes on the same day before the change, 7.5 minutes at ss and 6.4 minutes at ff. Every figure at tt came out the same to the last printed digit as before the change (`mismatch_pct` 1.3091, `cm_seed_na` 11.96, `icp_sigma_pct` 7.156), and the rows at ss and ff read as in the sign-off run of commit ca257f5 (`pump_mismatch` 2.7921% at ss, `cm_headroom` 53.72 and 128.08 nA at ss and ff).

Two other ways were tried and left out. Source stepping in place of gmin stepping (`.option gminsteps=0`) solved a seeded sweep's operating point in about 300 iterations against 1700, with every held current within 0.01% (`pump_mismatch` 2.7878% at ss), but at ff it failed on seed 1, and ngspice's transient start failed after it. A step limit of 40 or 60 ps instead of 20 ps in the seeded sweeps saved little, and at 60 ps two of six seeds at ff stopped with a time step too small.

The sign-off run of commit 689fd39 printed 146.9 minutes of CPU (spec 929 s and faults 486 s of wall time, 24 minutes in all) and ended SIGNOFF PASS, with every figure as in the run of commit ca257f5. By bench: `loop` 25.1, `pump` 19.9, `model` 16.9 and 17.8 under the V2I fault, `osc` 15.3, `osc_window` 8.2, `pump_dc` 8.2 and 2.7 under the servo fault, `logic` 8.1, `supply` 8.0, and `flow` 7.0 and 8.0 under the layout fault. The item is closed with about 3 minutes of margin, which a slow day on this host would take away.

## Eighth round

The ring's current chain was built for matching (commit aaee609) with two seeded ring benches, `ring_top` at ss and `ring_bottom` at ff, each at −40 and 125 °C. Run as one transient for each of 20 seeds, with 539 oscillator and 160 bias instances that seeded decks keep apart, they took 2.3 to 3.4 minutes a run in development runs, about 11 minutes in all. The sign-off run of commit aaee609 printed 139.5 minutes but left out the V2I fault, whose patch no longer applied, and stopped one ring run early.

The benches now read every seed's ring current at an operating point solved from the seed-free one and run only the four seeds of most extreme current as transients. In development runs of all four conditions, a transient of every seed found the same worst seed and frequency, and the benches took 0.6 to 1.2 minutes a run. Seed-free decks merge the new instances, so no other bench simulates more devices.

The sign-off run of commit e6e63d3 then printed 170.3 minutes and ended SIGNOFF PASS. By bench: `loop` 30.1, `pump` 24.2, `model` 21.1 and 19.0 under the V2I fault, `osc` 15.5, `supply` 9.6, `logic` 9.0, `osc_window` 9.0, `pump_dc` 8.4 and 3.4 under the servo fault, `flow` 7.4 and 8.6 under the layout fault, and the ring benches 3.2. A second run on a clean clone of commit 4ad0301, which changes only documents, printed 160.7 minutes: `loop` 29.5, `pump` 23.0, `model` 17.8 and 15.3 under the V2I fault, `osc` 16.2, `osc_window` 7.9, `pump_dc` 9.3 and 2.9, `logic` 9.0, `supply` 8.7, `flow` 7.8 and 7.2, and the ring benches 4.2. The `model` bench moved by 3.3 minutes between the two runs, which is the host. Against the run of commit 689fd39, the ring benches add 3 to 4 minutes. A third run, on a clean clone of commit 6d1f3a0 with the same circuits, printed 138.7 minutes and ended SIGNOFF PASS, with `loop` at 24.8, `pump` at 19.3 and the ring benches at 3.3 minutes, so the rise of `loop` and `pump` in the first two runs was the host. With 138.7 to 170.3 minutes for one design, the item stays open until the design sits well under the budget. The largest single item left is the V2I fault, which reruns the whole `model` bench at every corner for one row of the model.

## Ninth round

A clean clone of commit 25d8ffd printed 147.6 minutes of CPU in `.ci/run`, and three additions planned for the model and a quadrature output will cost about 20 minutes more, so this round looked for about 20 minutes by measuring less. Every bench still starts from its sources and shares nothing with another. Each change was run with `signoff sim signoff/leyrelock.toml BENCH --corner C` on a clone of commit 25d8ffd (before) and on this branch (after, commit c97d6f9, or for the model bench and its fault rerun an earlier commit of this branch with the same model bench), side by side or back to back on the same day under the load of other simulations, since the same deck takes up to 30% more CPU from one hour to the next on this host.

### Cuts

| Change | Bench |
|---|---|
| The band table's two chains stop at the first band wholly outside 2.5 to 4.0 GHz. Past it a band is run only if the logic's band search at N = 16 can count it, at −0.3, 0 and +0.3 V. The search is followed on the bands' readings at zero control, both ways wherever a band lies within 5% of 4.0 GHz, so that a count of 64 ± 1 cannot take it to a band that was not read. The divider's top band is read at +0.3 V alone, and every other row stays empty. The logic bench's parameter file (`--write-case`) still reads every band | `model`, and the `v2i_degeneration_low` fault that reruns it |
| Both code-step windows of the band DAC settling runs are 25 ns instead of 50 ns. In the runs of commit 25d8ffd (osc at tt and 125 °C, ss and −40 °C, ff and −40 °C, model at tt) the band current 25 ns after a code step lies within 0.05% of its value at 50 ns, against the 1% of `band_settle_code`, and the fine steps of those windows were most of each run | `model` (`code_settle`), `osc` (`dac_settle`) |
| The window bench sweeps upwards from band 0 as before and stops at the first band wholly above 4.0 GHz, which the window margin needs as the neighbour of the top band in use. It prints only the figures of the window margin | `osc_window` |
| The two vdd_osc steps of the supply sensitivity start from the buffer bias at the end of that band's sweep run and wait 1 ns, as the reruns at the other temperature end do, instead of 6 ns from a cold start | `osc` |

The logic run of the model bench reads the band code 1 ns after every reference edge and fails if the logic set a band that the table left out, since the Verilog-A oscillator would run such a band at its module defaults. With it, `signoff sim signoff/leyrelock.toml model --corner C` at tt, ss and ff, and at ff with the V2I fault applied to a copy, printed the figures of the sign-off run of commit c40e2d3 unchanged, with the logic setting bands 16, 18, 19, 20 and 24 at tt, 16, 24, 26, 27 and 28 at ss, and 8, 10, 11, 12 and 16 at ff, also under the fault (model, schematic blocks).

In the model bench the bands left out were 0, 1 and 25 to 30 at tt (band 24 is counted by the search), 0 to 4 at ss, and 17 to 30 at ff, where band 16 already lies wholly above 4.0 GHz. Every band that the sweep, the noise budget and the logic runs use is read in the same chain and order as before, so their rows are the same to the last digit. A band past the first one wholly outside the window is taken to lie farther out, as the band DAC counts up monotonically.

### Figures and CPU

The model bench, before and after, at each corner (model, with every block measured on the schematic, 2 workers, each pair run back to back):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `pm_deg` | 61.192 | 61.192 | 63.205 | 63.205 | 58.539 | 58.539 |
| `bw_low_mhz` | 6.8472 | 6.8472 | 5.4352 | 5.4352 | 9.2170 | 9.2170 |
| `bw_high_mhz` | 11.3494 | 11.3494 | 8.3147 | 8.3147 | 15.3079 | 15.3079 |
| `pm_icp_spread_deg` | 60.091 | 60.091 | 62.222 | 62.222 | 57.411 | 57.411 |
| `bw_icp_spread_high_mhz` | 12.4108 | 12.4108 | 9.0902 | 9.0902 | 16.7450 | 16.7450 |
| `rj_ps` | 3.0691 | 3.0691 | 3.5412 | 3.5412 | 2.7143 | 2.7143 |
| `relock_ns` | 60.0 | 60.0 | 152.0 | 152.0 | 112.0 | 112.0 |
| `cold_start_ns` | 5856 | 5856 | 5988 | 5988 | 5784 | 5784 |
| `div_count_ok` | 1 | 1 | 1 | 1 | 1 | 1 |
| `div_delay_ps` | 19.74 | 19.73 | 26.61 | 26.61 | 15.14 | 15.14 |
| `cpu_s` | 288 | 263 | 325 | 269 | 311 | 247 |

Every other figure that the bench prints is also the same, but the divider's clock-to-`fb` delay at tt, which moved by 0.01 ps because band 31 at +0.3 V now starts from the buffer bias of band 24 instead of band 30 and reads 5.1989 against 5.1984 GHz. The band table ran 8, 5 and 14 bands fewer at tt, ss and ff, and the settling run took about 5 s of wall time less at every corner.

The V2I fault, applied to a copy of each tree as `tests/faults/v2i_degeneration_low.patch` and run as the `model` bench (model, each pair within 15 minutes):

| Corner | `bw_high_mhz` before | after | `cpu_s` before | after |
|---|---|---|---|---|
| tt | 31.4196 | 31.4196 | 274 | 258 |
| ss | 21.4877 | 21.4877 | 325 | 271 |
| ff | 46.7059 | 46.7059 | 306 | 273 |

It still fails `bandwidth_high` (at most 16 MHz) at every corner by as wide a margin as before. Under the fault every other figure is the same but `cold_start_ns` at ff, 5760 against 5764 ns, one reference cycle, since band 31 there reads 6.5183 against 6.5165 GHz for the same reason as at tt above.

The window bench, before and after, at each of its four conditions (schematic, each pair within 10 minutes):

| Condition | `window_margin_mhz` before | after | `cpu_s` before | after |
|---|---|---|---|---|
| ff, R and C +20%, −40 °C | 74.3155 | 74.3155 | 107.5 | 88.8 |
| ff, R and C +20%, 125 °C | 54.4394 | 54.4394 | 117.3 | 87.8 |
| ss, R and C −20%, −40 °C | 219.4478 | 219.4478 | 108.8 | 79.1 |
| ss, R and C −20%, 125 °C | 23.5510 | 23.5510 | 94.2 | 66.9 |

The band, drift, bound, least gain and largest drift that it prints beside the margin are the same to the last digit. The figures of the full table (coverage, overlap, largest gain and step) are no longer printed by this bench, since none of its rows reads them, and the `osc` bench prints them as before.

The osc bench, before and after (schematic):

| Condition | `vdd_osc_sens_ghz_v` before | after | `cpu_s` before | after |
|---|---|---|---|---|
| tt, −40 °C | 1.4920 | 1.4775 | 117.0 | 125.0 |
| tt, 125 °C | 0.9002 | 0.9132 | 109.9 | 100.7 |
| ss, −40 °C | 1.8993 | 1.8824 | 120.9 | 111.6 |
| ss, 125 °C | 1.2158 | 1.2127 | 109.0 | 108.1 |
| ff, −40 °C | 1.3825 | 1.3971 | 120.0 | 109.5 |
| ff, 125 °C | 0.8521 | 0.8615 | 106.3 | 103.3 |

Every row figure (`cover_low_ghz`, `cover_high_ghz`, `overlap_pct`, `window_margin_mhz`, `band_settle_enable_ns`, `band_settle_code_ns`) and every other figure that it prints is the same to the last digit. The supply sensitivity, which no row reads, moved by up to 1.5%, since both steps now start from the warm buffer bias, and at ss and −40 °C it stays above the 1.5 GHz/V budget of the design review, as before. The pairs at tt and 125 °C, ss and −40 °C and ff and −40 °C ran side by side, and the other three 10 to 15 minutes apart, where the load moved the CPU by more than the cut. The cut is clearer in the time points: at tt and 125 °C a run took 58599 against 70775, the settling run 16412 against 26412 and each supply step 594 against 1682, with the band runs unchanged.

In all, these pairs took 378 s (6.3 minutes) of CPU less: `model` 145 s over its three corners, its rerun under the V2I fault 103 s, `osc_window` 105 s over its four runs and `osc` 25 s over its six. That is well short of the 20 minutes sought, and the item stays open.

### Tried and taken back

A phase step of 100 ps instead of 200 ps in the transistor loop does not shorten it. At tt the run with 100 ps (a development change, `signoff sim signoff/leyrelock.toml loop --corner tt`, schematic) passed the drift test at 180 ns, against 260 ns with 200 ps, and then stopped, since the static phase error's tail fit found a time constant beyond 260 cycles. The fit window is 1.5 slowest time constants of the linear loop (26 cycles, 104 ns at tt) and must start after the lowest point of the undershoot, near 85 ns at tt, whose time does not scale with the step. Cut at 200, 220, 240 and 260 ns, the errors of the 200 ps run in the sign-off run of commit 25d8ffd at tt fit time constants of 34, 25.7, 20.6 and 17.4 cycles (the linear loop's is 16.9), and the fitted static phase error reads +0.713 ps at 240 ns against −0.611 ps at 260 ns. At ss the same holds until about 320 ns, where cut at 260, 280, 300 and 320 ns the errors fit 58, 42, 35 and 30 cycles against the linear loop's 26. With the smaller step the drift test therefore passes while the fit window still holds the undershoot, and a run long enough for a clean window is as long as the run with 200 ps. The step stays 200 ps.

KLU in the transistor loop, together with a band search that bisects on short runs of the osc bench's kind and reads only the band found and the one below it with full runs, took 444 s of CPU at ff against 447 s for the unchanged bench run beside it. KLU had taken 30.5 s against 33.4 s on a lone 20 ns segment of the loop deck, but not over a whole run, and it moved the static phase error at tt from 0.611 to 0.637 ps. The short runs cost about as much as the full runs that they replaced (23 s of wall time for the search in both runs at ff). Both were taken back.

A time step of 5 ps instead of 2.5 ps in the ISF transient of the noise budget (development run of the noise budget at tt with the parameters of the sign-off run of commit 25d8ffd, band 19 at +0.004 V and an in-lock gain of 0.9916) took 28 s of CPU against 41 s, but read `rj_ps` 3.238 against 3.069 ps, with the ring's share 2.209 against 1.872 ps, so it was not kept.

The window bench first ran outwards from the middle band, which skipped bands 0 and 1 as well. It read band 16 0.13% high, since that cold run stepped for 5.6 GHz where the full sweep steps for 1.05 times band 15, and the bands below it up to 0.05% apart, since each started from the band above. The window margin at ff and −40 °C with the passives at +20% read 72.87 against 74.32 MHz, so the sweep runs upwards as the full sweep does.

### What is left

The transistor loop is the largest item (27.2 minutes in the run of commit 25d8ffd), and its length is set by the slowest pole and the tail fit, not by the step, the solver or the band search. Each band run of `osc`, `osc_window` and the model's table spends about 0.35 s of CPU on its start-up and operating point and 1 ns of simulated time on the buffers' bias before it counts, about a quarter of a three-control band run. Running a whole chain of bands in one transient, with `band_fast` raised around each code step, could save about 5 minutes over the three benches and the V2I fault, but every band would then be read after a code step in a running ring instead of from an operating point, so every band figure would move and need checking at every corner. It was not tried.

### Sign-off runs

The sign-off run of commit c40e2d3, which holds these cuts together with the wider band span, the lighter V2I tail and the servo's new hold network, printed 152.8 minutes of CPU (spec 976 s and faults 524 s of wall time) and ended SIGNOFF PASS. A clean clone of commit 0932073 an hour before, with the same circuits and benches, stopped at the V2I fault, whose patch no longer applied after the V2I's comment moved, and its spec benches printed 98.3 minutes against 122.1 in the run of commit c40e2d3 and 118.1 in the run of commit 25d8ffd. Each bench took 22 to 37% more CPU in the second of the two runs of the same design, so the host, not the design, set most of the difference between the totals. The sign-off run of commit 3904393, which adds only the band check of the logic run above, printed 132.4 minutes (spec 871 s and faults 405 s) with the same figures and ended SIGNOFF PASS. Scaled by the benches that no change touched (`loop`, `flow`, `logic`, `supply` and the flow's fault, 7% faster than in the run of commit 25d8ffd), it is about 6 minutes under that run. The item stays open.
