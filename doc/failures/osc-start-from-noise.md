# Ring that did not start

A development run of band 0 at ff and 125 °C with −0.3 V of control and a 7.7 ps step showed no edge at `clk_out` in 11 ns, while the same deck with a 3.9 ps step oscillated at 2.33 GHz. A balanced differential ring in a noiseless transient sits at its operating point until numerical error tips it, so its start time depends on the step. The old bench spent its first 1.5 ns of every run on that start.

Every bench run now starts the ring with `.ic v(ckp)=0.3 v(ckn)=0`, which releases at time zero and holds no node afterwards. The first counted edge comes 1.5 ns into the run, and no band has failed to start since.
