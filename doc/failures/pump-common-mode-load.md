# Pump common-mode load in lock

The CMFB first drove the outputs through two 10 MΩ resistors. In lock the pump puts common-mode charge into both outputs during the UP and DN overlap, because the servo offset leaves each side's source and sink a little apart, and the switch edges add a few nanoamperes of their own. With lock-like pulses and the 85 ps overlap of the PFD at ss, the 20 seeds asked for up to 91 nA of common-mode current, while the amplifier could push only 16 nA through 10 MΩ (12 MΩ at ss) with its output at a rail. The common mode would then have walked away over tens of microseconds, which a short loop run does not show.

The resistors are now 2 MΩ, and the amplifier can supply 78 nA at ss. Their differential load (75 nA at vd = 0.3 V) takes back most of the charge that the switches move into the differential on every pulse, so the pump's own static offset fell from about 8 to 12 ps to under 5 ps at the window edges. Seeds 5 and 17 still ask for 73 and 91 nA at ss, so the fix is not complete. Their load comes from the same large servo offsets that set the seeded mismatch (see pump-seeded-mismatch).
