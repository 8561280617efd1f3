# CMFB pairs of twice the width

The first cut of the folded CMFB output stage also doubled the input pairs, to 8 fins for each reference device and 4 for each sense device, so that the pairs would run nearer weak inversion and unbalance further for 30 mV of error. In schematic runs (`python3 bench/pump.py --dev CORNER`) this gave the following.

| Figure | tt | ss | ff |
|---|---|---|---|
| `cmfb_range_na` | 172.1 | 126.5 | 234.0 |
| `sys_mismatch_pct` | 0.352 | 0.256 | 0.522 |
| `sys_mismatch_pct` of the earlier amplifier | 0.349 | 0.258 | 0.510 |

The range gained only 3 nA at ss over the original pairs, while the systematic mismatch at the −0.3 V edge rose at tt and ff. The bench holds both outputs, so the amplifier's output sits wherever its offset puts it in that sweep. With the wider pairs it sat at 0.38 V at ff, against 0.30 V before, and the common-mode current that it pushed through the NMOS switch of the higher output turned partly into differential current. With both connect switches replaced by 1 Ω in a copy of the deck, the wider pairs still read 0.003 points higher than the earlier amplifier at ff, so part of the rise does not come through the switches. The larger sense gates are the likely path.

The pairs are back to 4 and 2 fins. The folded stage keeps its 24-fin loads and 12-fin fold mirrors (see Pump common-mode load in lock).
