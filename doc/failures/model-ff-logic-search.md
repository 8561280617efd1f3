# Cold start with the logic does not settle at ff

In `signoff sim signoff/leyrelock.toml model --corner ff` the model's cold start and relock with the logic in d_cosim never reached lock, so `relock_ns` was not printed and the relock row has no figure at ff. The same runs with the controls from bench sources lock at ff (cold start 2200 ns, relock 44 ns), and both logic runs lock at tt and ss.

A rerun of the cold start with the band nets saved (the ff parameters of that run, N = 16, discharged filter) shows the search choosing band 12 by 6 µs. The loop then locks with vd = −50 mV and fb at exactly 250 MHz from about 6.5 µs, but at about 8 µs the logic raises preset and band_fast again and starts a new search, which ends on band 12 once more and repeats. The host's last read of STATUS gave 0x28 (busy and ref_lost). The reference never stops in this run, so the sticky ref_lost bit and the new search point at the logic's lock detector or reference watchdog rather than at the loop. The model's analog part is not changed for this. The logic's own bench with the ff parameters is the place to find which rule fires.
