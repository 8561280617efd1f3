# Ring tail out of headroom

The first ring prototype had 20 nm input pairs and narrow diode loads of 40 to 100 nm. Its frequency hardly followed the tail current (8.3 to 13.3 GHz for an eightfold current), and above about 50 uA per tail the supply current stopped rising with the bias.

The narrow loads needed a large gate voltage to carry the current, so the high output level sat near 0.5 V. The input pair then needed most of what was left of the supply, and the tail source went into triode with less than 60 mV across it.

The loads and the input pair were made wide (144 fins each) so that the high level stays near 0.3 V at the operating current. The tail keeps at least 0.13 V at tt in the bands in use.
