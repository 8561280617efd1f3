# Bias core temperature drift

With equal fins on `nmc1` and `nmc2`, code 10 read 5.1% above nominal at tt and 125 °C. The threshold step between the rvt and slvt devices keeps a small PTAT part, and the pin voltage of the pump diode rises with temperature, which adds through the output conductance of the DAC.

`nmc1` now has 6 fins against 4 on `nmc2`. Its lower current density subtracts a PTAT term from the step, which falls from about 129 mV to about 107 mV, and `rc` is now 8.67 kΩ. The bias bench then reads within 1.9% of nominal over rscale at tt, ss, ff, both crossings, and tt at −40 and 125 °C.
