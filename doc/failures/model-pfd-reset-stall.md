# Behavioural PFD stalled in reset after the standby exit

After the band DAC was changed for the passive crossings, the `model` bench at ff gave no relock figure (`signoff sim signoff/leyrelock.toml model --corner ff`), so the row `relock`, met before, missed. The transistor blocks were not at fault: after the standby exit the behavioural PFD gave no UP or DN pulse at all, and the loop never moved.

## Cause

The PFD of the behavioural loop is built from XSPICE digital models. Its AND gate, which clears both flops once UP and DN are high, rose after the measured reset overlap (45 ps at ff) but fell after 1 ps. When UP and DN meet for less than the overlap, the gate posts its fall before its pending rise, the rise lands last, and the output stays high with both inputs low; the clear then holds both flops until the end of the run. This mechanism was read from the models' delays and fits the fix below; the event order inside the simulator was not traced. Why only this run met so short a meeting was not traced either; the new DAC changes the band and control from which ff restarts.

## Fix

The AND gate falls after the same delay as it rises, so a pulse shorter than the overlap leaves the output low (leyrelock/model.py). A copy of the ff relock deck with only that change gave UP and DN pulses after the restart, where the original gave none. The `model` bench then gave a relock time of 44 ns at ff, 48 ns at tt and 60 ns at ss (schematic block measurements, dev runs of `signoff sim … model`).
