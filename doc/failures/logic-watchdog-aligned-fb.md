# Reference watchdog fired on a locked loop

In `signoff sim signoff/leyrelock.toml model --corner ff` the cold start with the logic in `d_cosim` locked on band 12 and was then sent back to a new search about 2 us later, over and over, and STATUS read 0x28 (busy and `ref_lost`) although the reference never stopped. At tt the same bench read 0x21, with `ref_lost` set in lock.

The cold start of the logic bench was rerun by hand with the ff parameters of that run and a trace of the watchdog flag (behavioural loop, N = 16). From 6.37 us, as the loop pulled in, `ref_missing` rose every 200 to 300 ns. The host's phase lines showed the `fb` edge as seen by the logic alternating between 0 and 1 ps after the reference edge. The watchdog sampled a toggle that changed on every reference edge, so each `fb` edge sampled it on its transition, and with that alternation it read the same value on every edge until the limit of 15 was reached. The flag then cleared the lock and was counted as a loss in the tracking state, and the second such loss started a new search. An Icarus testbench of the watchdog showed the same with a steady offset pattern of 0 and +1 ps, and also with `fb` free-running near 122 MHz, which the slowest band can reach at ss.

The toggle now changes on every second reference edge, so in lock every other `fb` edge samples it away from its transition, and a free-running `fb` keeps it moving for every frequency above 65 MHz. The `ref_watchdog` case of the logic bench (`tests/cases/logic/watchdog_tb.sv`) checks the flag stays low with `fb` locked at 250 MHz under eight offset patterns at N = 10 to 16, and with `fb` free-running from 70 to 700 MHz, with the high time of the divider. Before the change it reported 4 rises in lock and 22 free-running. After it, none, and the flag still rises 67 ns after a stop in lock and 212 ns after a stop at 70 MHz.

The new `cold_start_ff` case runs the cold start with the ff parameters (`tests/cases/logic/params_ff.json`). With the old toggle it failed `locked`, `lock_held`, `settled` and `no_new_search` (band_fast rose again at 8.09 us). With the new one it locks on band 12 with vd = −50 mV and holds lock with `ref_lost` clear to 10 us. The `ref_stop.no_ref_lost_before` check reads `ref_lost` in lock at tt before the reference is stopped.
