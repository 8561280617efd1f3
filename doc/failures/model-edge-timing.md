# Feedback edges in the behavioural loop

The first behavioural loop ran its transient with a fixed maximum step. The PFD's input bridge sees an fb crossing only at the first time point after it, so each fb edge reached the PFD up to one step late. With a 20 ps step the response to a 200 ps phase step undershot to −34 ps, with 2 ps to −28.7 ps, and the cycle-to-cycle error carried 1 to 2 ps of step noise. A 2 ps step everywhere made a 10 µs cold start cost about 80 s of CPU, and the 100 µs standby of the relock run far more.

The oscillator module now bounds its own step. Within 3% of a divided cycle from an fb edge it asks for 1 ps steps, and elsewhere for half the time left to that zone, so the transient takes long steps between edges and while the ring is stopped. The reference is a source with set edges, whose corners are breakpoints. With a 200 ps maximum step the same phase step undershoots to −28.0 ps, against −28.5 ps for an ideal sampled loop stepped in 0.25 ps (the unit test of the behavioural loop), and a 250 ns run takes about 0.3 s of CPU.

The model also started wrongly from `uic`. The band filter's state began from the band code of the first instant, with every band net at 0 V, so the oscillator ran at band 0 for microseconds. The phase node now holds at zero for the operating point (a running phase has no DC solution) and the transient starts from a computed operating point, in which the band states settle at the table values.
