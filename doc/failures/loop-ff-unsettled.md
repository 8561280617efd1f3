# Loop at ff still drifting at the end of its run

In the sign-off run of commit d8ab1b2 the transistor loop at ff (0.735 V, −40 °C, R and C at −20%) started from band 13 with the control preset 200 ps from lock. The linear model gives a slowest closed-loop pole of 32.3 ns there, so the run lasted 247 ns. The mean phase error still drifted 0.28 ps a reference cycle over the last ten cycles, above the 0.2 ps that the bench requires, so the bench printed `locked = 0` and read no other figure.

The cause has not been analysed yet. Candidates are a slow mode that the linear model leaves out, such as the pump's servo loops with their 1 pF hold capacitors or the common-mode loop, and a Kvco of 0.94 GHz/V at that band, near the top of the range the loop was sized for. The next step is to run the ff loop longer and read the control and the servo nodes.
