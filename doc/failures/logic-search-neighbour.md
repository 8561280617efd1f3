# Search kept the band one step off

Around the ideal loop of the unit tests (bands 70 MHz apart, 2.3 GHz at band 0, target 4.0 GHz), the search ended on band 25 (4.05 GHz) although band 24 (3.98 GHz) was nearer. Band 24 counted 64 in its 64-cycle window and kept its bit, band 25 also counted 64, and the neighbour comparison then looked only at band 26.

A 64-cycle window resolves 1.6%, so the binary steps can end on either side of the target. The neighbour is now taken on the side that the 256-cycle count of the chosen band points to (one band down when it counts above 256), and the nearer of the two is kept. The same case then ends on band 24.
