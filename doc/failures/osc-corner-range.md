# Band range over the corners

The sign-off run of commit 3f4bc1a (`.ci/run` on a clean clone, schematic, stopped once the block benches had run) swept every band at each corner at −40 and 125 °C. At tt the bands cover 1.95 to 4.88 GHz (−40 °C) and 2.22 to 4.70 GHz (125 °C) with at least 80% overlap. The slow and fast corners miss the output range at opposite ends:

| Corner | Band 0 at −0.3 V | Band 31 at +0.3 V |
|---|---|---|
| ss, 125 °C | 1.82 GHz | 3.95 GHz |
| ss, −40 °C | 1.61 GHz | 4.05 GHz |
| ff, 125 °C | 2.71 GHz | 5.57 GHz |
| ff, −40 °C | 2.42 GHz | not reached (the run stopped at band 24, see operating-point-ff-cold) |

The band DAC spans a frequency ratio of about 2.1 from band 0 to band 31, while the slow and fast corners move the ring by about 1.5 at a fixed code, because the tail current follows 1/rscale and the devices add their own spread. Covering 2.5 to 4.0 GHz at both ends needs a span of about 2.4. This is not fixed yet. The span can be widened by a smaller base current and larger units, which also raises the band step, so the step must be checked against the calibration window at the same time.
