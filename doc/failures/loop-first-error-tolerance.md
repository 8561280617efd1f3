# Loop run refused at ff for a first error 1.5 ps short of its step

In the sign-off run of commit 4acd40d the transistor loop at ff settled (drift +0.067 ps a cycle at 240 ns) and was then refused by its own placement check: the first phase error read 198.50 ps where the bench had placed the reference 200 ps ahead of the first feedback edge, and the check allowed 1 ps. The bench printed no figure at ff, so `lock`, `static_phase_error`, `reference_spur` and `model_agreement` had no value there.

## Cause

The reference is placed from the divider clock while the PFD is still in reset. Once the PFD is released, the reference edge opens an UP pulse 200 ps before the first feedback edge, and the pump charges the filter's 0.3 pF output capacitors through it, so the ring runs faster for those 200 ps and the feedback edge comes early. At ff (64 uA into the output capacitance, 1.07 GHz/V) that is about 1.5 ps; the run at 2x wire loads at commit 51ad441 read 199.25 ps with the earlier pump, whose gain for small errors was lower. The placement was right; the check was tighter than the physics of the first cycle.

## Fix

The check now allows 3 ps. It is there to catch a reference misplaced by a ring cycle (250 ps) or a reference period, which it still does by a wide margin. The model comparison steps the behavioural loop by the same 200 ps, and its pump acts in the same first cycle.
