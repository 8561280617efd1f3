# PFD reset overlap too short

With two inverters of minimum size in the reset path, up and dn were high together for only 39 ps at tt, below the 50 to 80 ps that the pump switches need. Two more inverters raised it to 48 ps.

The four delay inverters now use 40 nm channels, which are about a fifth weaker in this model card and carry more gate capacitance. The overlap is 61 ps at tt, 83 ps at ss and 47 ps at ff, and the device count stays at 50.
