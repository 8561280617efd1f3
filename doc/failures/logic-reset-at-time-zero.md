# fb counter unknown after reset

The first cold start with the logic in `d_cosim` around the behavioural loop at N = 16 (a development run of `leyrelock/model.py` with a trial band table, not the corner's parameters) searched up to band 31 and then locked there with the control at the rail. Every search window had compared an unknown count with 64.

The script host held `rst_n` low from time zero. A flop with asynchronous reset only sees the falling edge, and there was none at time zero. The reference domain was still reset, because its clock ran while `rst_n` was low, but the `fb` domain had no clock until the divider was released, so the Gray counter and its synchroniser stayed unknown.

The host now starts with `rst_n` high and pulls it low 1 ps later, as a power-on reset would. The reset test drives both clocks during reset and also starts from the RTL's unknown state, so an unreset flop in either domain shows up as an unknown output.
