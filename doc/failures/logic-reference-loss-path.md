# Reference stops counted as failed retries

A stopped reference was treated in the tracking state exactly like a loss of lock. Each return of the reference used up the single retry on the kept band unless lock had been regained since, the next one started a new search, and a third one ended in `cal_err` with the band that had been locking. The spurious watchdog flag at ff (see the note on the watchdog and a locked `fb`) went down this path to repeated searches, and a reference that drops out a few times in a row would do the same.

A second fault was seen on the same path. When the reference returned after a stop in lock, the watchdog cleared its flag 2 to 3 `fb` cycles after the first reference edge, while the detector still held lock until the sequencer had seen the synchronised flag. The `locked` output then rose for one reference cycle (9.008 to 9.012 us in the ideal-loop test with the reference stopped from 8 to 9 us).

A stop of the reference now sends the loop back to the blanking interval on the kept band without counting towards the retry and the new search, and the interval restarts for as long as the reference domain still sees the flag. `locked` is also held low by the synchronised flag. In `tests/test_logic.py`, `test_reference_stopping_three_times_keeps_the_band` (stops from 8.0, 10.2 and 11.8 us, the last two before lock returns) and `test_locked_stays_low_when_the_reference_returns` failed on the old logic and pass now. In the logic bench the `ref_stop` case now checks that no search follows the return and that `locked` stays low for 1 us after it.
