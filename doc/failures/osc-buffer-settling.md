# Frequency read during the buffer's start-up

The osc bench read every frequency at `clk_out` from 1.5 ns after the start. With the output buffers biased from replicas of the ring loads, their bias node settles over several nanoseconds, and the load that the buffers put on the ring settles with it. A 32 ns development run of band 0 at ff and 125 °C with −0.3 V of control read 2.249 GHz from 0.3 to 3 ns, 2.277 GHz from 3 to 5.5 ns and 2.295 GHz from 5.5 to 8 ns. In band 28 at ss and 125 °C the same start moved the frequency by 0.3%, and a later step of the control settled within 0.03% in 0.3 ns. The first sign-off runs of the widened DAC read band 0 of ff at 125 °C as 2.272 GHz at −0.3 V where the settled ring runs near 2.33 GHz, and their drift figures mixed a settled and an unsettled reading of the same band.

In the same run `clk_out` stopped switching. Its peak fell from 0.73 V to 0.21 V between 6 and 16 ns, while the ring kept running. The buffer's tail follows the ring's load current, which is smallest in band 0 at −0.3 V.

## Fix

The bench now waits 6 ns before it counts, runs zero control first in every band so that the reruns at the other temperature and at the stepped supply see the same start, and reads the ring differentially at `ckp` and `ckn` with both buffers still in place as its load. It counted 6 periods a control value, and now counts 4, an even number that cancels the odd-even alternation of about 0.2 ps left by the time step. The collapse of `clk_out` at the lowest ring current belongs to the buffer and is left to it.

## Warm start

Waiting 6 ns in every run cost about a third of the bench's CPU, because every band and every rerun at the other temperature starts from the operating point, where the buffers' bias sits about 50 mV from its running value (0.320 V against 0.372 V in band 5 at tt and −40 °C). A run now ends by reading both buffers' bias node, and the next band's run starts them there with `.ic` and waits 2 ns. Neighbouring bands differ in that node by a few millivolts. The first band of a sweep still starts cold and waits 6 ns. In development runs at tt and −40 °C, bands 0 to 9 read within 0.7 MHz of the cold-started sign-off run of commit 51ad441 with a 3 ns wait, and the reruns of bands 2 to 10 at 125 °C within 0.15 MHz, which is the spread that the start phase alone gives. At ff and 125 °C, where the bias settles slowest, bands 1 to 3 started warm read within 0.2 MHz of cold runs after 3 ns and within 0.42 MHz after 2 ns.

In the first sign-off run with the warm start, ngspice gave up at the first time point of two warm runs out of about 550 (band 13 at ff and −40 °C, and the rerun of band 25 at 125 °C on ss), with a time step too small on a band input. Both benches failed on it. A warm run that fails now runs again from the operating point with the full 6 ns wait, and the bench says so in its log.

The warm wait is now 1 ns. Development runs of the osc bench (`signoff sim`, schematic) at ss and ff and 125 °C showed the ring itself within 0.1 MHz of its running frequency after about 1 ns from a warm bias. Against the 2 ns wait, the bands in use moved by 0.21 to 0.55 MHz rms and at most 1.49 MHz, with no bias in their mean (−0.05 to +0.07 MHz), which is the spread that a 30 ps shift of the start phase alone gives (0.47 MHz rms, 1.46 MHz at most). The window margin moved by at most 0.7 MHz and the range and overlap figures by under 1 MHz and 0.1 point.
