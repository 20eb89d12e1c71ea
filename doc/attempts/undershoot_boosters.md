# Undershoot: current-mode boosters into voe and z

## What was changed
Two boosters were added beside the loop, as a leaf of the core (`xschem/boost.sch`). A PMOS pair compares fb with
VREF, so both senses are referred to ground and no offset is stored after an edge. Each side feeds a diode only past
a threshold sink from ncas (0.6 of the tail for the droop side, about 15 mV at fb, and 0.7 for the overshoot side,
about 29 mV). The droop side was mirrored 12 times into voe, which gives the fast step across RZ, and 20 times into
z, which charges CZ. The overshoot side was mirrored 10 times out of voe. The mechanism is a large-signal path that
moves charge into CZ only while fb is below VREF by more than the dead band, so the small-signal loop is left as it
was at rest.

This was the first form of the boosters in the project, at commit a79142c (revised loop), before any change to
their gains.

## Runs and figures
| Run | Netlist | Corner | Undershoot 0 pF | Undershoot 100 pF |
|---|---|---|---|---|
| load_step bench, exploration of commit a79142c with the gains above | schematic | tt | 236 mV | 144 mV |
| study A of the loop studies (RZ with CD at voe, no boosters), scratch copy of commit 41c6255 | schematic | tt | 1.19 V (VOUT collapses) | 1.19 V |

At 0 pF VOUT rang between 0.97 and 1.21 V with a 60 to 90 ns period through the whole 1 us ramp. The booster acts
as a relay with a dead band around the path voe, transconductor, node S, M1, gate and pass device, whose gain at
0 pF reaches into the GHz range, so it limit-cycles. At 100 pF the ring is damped and the undershoot fell sixfold
against the loop without boosters.

## Result
The boosters fix settling (under 2 mV on both edges) and cut the undershoot from 1.19 V to 144 mV at 100 pF,
but the 0 pF edge limit-cycles and stays at 236 mV against 80 mV. The row stays unmet.
