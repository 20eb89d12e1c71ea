# Undershoot: booster gains and sense tail scaled

## What was changed
Starting from the boosters of the first record (commit a79142c), their gains and their sense current were scaled
to trade the limit cycle at 0 pF against the push at 100 pF. Three variants were run, each a change to
`xschem/boost.sch` on a scratch copy of that commit:

1. The droop side's kick into voe cut from x12 to x8, with the overshoot side also pulling z (x20 out of z).
2. The kick into voe cut further to x4.
3. Twice the sense tail, with both threshold sinks scaled with it, so the dead bands stay near 15 and 29 mV while
   the current past them doubles.

Variant 1 was kept and is the boosters as they are now. The extracted core then added the booster's own sense and
mirror nodes (yd and pd) as the main cost, so the layout was changed to put the booster devices at the row ends
beside the spines (commit 7a854aa), which took yd from 62 to 38 fF and pd from 67 to 32 fF.

## Runs and figures
| Run | Netlist | Corner | Undershoot 0 pF | Undershoot 100 pF |
|---|---|---|---|---|
| variant 1, load_step, exploration of a79142c | schematic | tt | 167 mV | 164 mV |
| variant 2, load_step, exploration of a79142c | schematic | tt | 177 mV | 230 mV |
| variant 3, load_step, exploration of a79142c | schematic | tt | 187 mV | 214 mV |
| variant 1, sign-off sim at commit 81d6606 | core extracted | tt | 325 mV | 244 mV |
| variant 1 with the booster devices at the row ends, CI run at commit 7a854aa | core extracted | tt, slow_cold, fast_hot | 256, 246, 246 mV worst of 0 and 100 pF | |

Variant 1 also cut the release overshoot from 432 to 350 mV at tt. A kick of x20 or x32 into voe set up a 20 ns
limit cycle through voe, the transconductor, S, M1, the gate and the pass device, whose gm turns 5 mV at the gate
into 80 to 100 mV at VOUT.

## Result
No scaling reaches 80 mV. Less gain stops the ring at 0 pF and loses the push at 100 pF, and more gain rings. The
best figures on the extracted core are 192 to 256 mV at the locked corners. The row stays unmet.
