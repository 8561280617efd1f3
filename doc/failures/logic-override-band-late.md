# Set band loaded as the pump started

With `override` set, the sequencer loaded the band from BAND on the same edge that dropped `band_fast` and started the pump. In a development run of the behavioural loop with the logic in `d_cosim` (trial band table, N = 16, band 24), the band DAC then moved from band 16 to band 24 through its slow gate filter. The loop railed the control to +0.7 V and was still 40 ps from lock 2 us later, when the detector, which counts cycles, had already reported lock.

The band from BAND is now loaded throughout the 512-cycle wait, while `band_fast` is high. The search likewise waits 8 cycles after its final band choice before it hands over to the pump.
