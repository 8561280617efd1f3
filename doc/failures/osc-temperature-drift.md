# Band drift over temperature

With 80 nm loads the ring reached 4 GHz only at a high current density. At a fixed band its frequency moved by +3.6% at -40 C and -4.9% at 125 C against 25 C (about 200 MHz at 4 GHz), which is more than the band step budget leaves for drift.

At that density the delay is set by carrier mobility, which falls with temperature. At a lower density the smaller swing at high temperature cancels most of the mobility loss.

The loads were shortened to 40 nm and kept wide, so the cell reaches 4 GHz at a lower density. The prototype then moved by about 1% over the full temperature range at 4 GHz.
