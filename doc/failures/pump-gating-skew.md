# Pump gating without an inverted enable

To save the enable inverter, each gated PFD signal was passed by an NMOS gated by `pump_en` and a PMOS gated by the opposite gated signal. With lock-like pulses (UP and DN together for 60 ps every 4 ns) the pump then put 54 to 84 nA of common-mode current into the outputs at ss, against 4 to 16 nA before. The cross-coupled passes make every rising edge slower than the falling one, so each PMOS output switch stays on longer than the NMOS switch of the same pulse.

The transmission gates are gated again by `pump_en` and its inverse, which now comes from one NMOS and a 1 MΩ pull-up, and resistors of 200 kΩ park the gated signals in standby in place of the clamp devices. The common-mode current with lock-like pulses is back to 4 to 15 nA.

The park resistors were later replaced by park devices, because their load on the transmission gates left each output switch weaker than its idle switch (see Systematic mismatch at the hot low-supply crossing).
