# Divider load lost in bit 1

The first divider loaded 8 instead of 10 at N = 10 at tt. Bit 1 missed its load, while bit 3, which uses the same flip-flop, took it.

The clock PMOS of the flip-flop input stage sat at the supply end of the three-high pull-up stack. While ck was high, the inputs of the stack changed after the load edge, and the charge on its internal nodes spilled into the input node `x`. That lifted `x` far enough to start discharging the precharged node, so the sampled bit flipped after the edge.

The clock PMOS now sits next to `x` in every TSPC cell, so the stack is cut off from `x` for the whole evaluate phase. Every ratio from 10 to 16 then counted correctly at every corner.
