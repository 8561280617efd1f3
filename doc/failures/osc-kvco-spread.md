# Oscillator gain below 0.5 GHz/V in the upper bands

With a single V2I pair the gain over the control window fell steadily with the band, from 0.64 GHz/V in band 0 to 0.49 GHz/V in band 15 at ss and 125 C. At ff and -40 C the lower bands reached 1.0 GHz/V, so the whole spread was wider than the 0.5 to 1.0 GHz/V that the loop allows.

The ring frequency grows less than linearly with the tail current, so a fixed transconductance is worth less in every band above the last. The V2I gain also rises at low temperature and with the -20% resistor spread of the fast corner.

Two switched V2I slices were added, enabled by band3 and band4, which raise the transconductance by roughly 13% and 28% in the upper half of each group of bands. The fin each slice adds to the band current at zero control is taken from unit3 and unit4 of the DAC.
