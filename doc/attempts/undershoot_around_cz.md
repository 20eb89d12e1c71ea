# Undershoot: paths around CZ

## What was changed
The first two records push charge into CZ faster. This one tries to take CZ out of the edge's path, so that the
loop can respond without moving 15 pC into it. Four mechanisms were each run on a scratch copy of commit cd6f6a7,
with the boosters in, and recorded in the loop studies note ("Loop studies of the first cut", section "The load
edge on revision 2", studies I to L):

1. An ideal current sink into node S driven by the fb error (30 and 100 mS, with 5 and 20 ns of delay), as a bound
   on what a direct path to the FVF could give (study I).
2. Current-buffer Miller compensation in place of CZ: a capacitor CCI (0.5 to 4 pF, with or without 6.5 kOhm in
   series) from VOUT to the error amplifier's diode-side cascode source, with CZ cut to two to five devices (14 to
   35 pF), the tail raised to 224 um and the load mirror shortened to 4/1 um (study J).
3. A larger Miller capacitor CC at node S (3, 6 and 10 pF) with CZ cut to 42, 28 or 14 pF (study K).
4. A load-adaptive tail for the error amplifier: a PMOS on the pass gate, 1/2000 to 1/100 of the pass device, adding
   current to the tail as the load rises (study L).

## Runs and figures
The load_step and loop benches ran on the schematic with `signoff sim --schematic`.

| Mechanism | Corner | Undershoot 0 / 100 pF | Worst phase margin | What broke |
|---|---|---|---|---|
| revision 2 as it was | tt | 165.5 / 163.5 mV | 60.9 deg | |
| 1, ideal sink into S | tt | | | regulation lost after the edge |
| 2, CCI 0.5 pF, CZ 35 pF, RZ 650 Ohm (best variant) | tt | VOUT collapses to about 0 V | 25 deg | margin; the charge CCI moves is capped by the tail |
| 3, CC 6 pF, CZ 28 pF | tt | 109.8 / 137.2 mV | 51.0 deg | |
| 3, CC 6 pF, CZ 28 pF | slow_cold | 93.7 / 118.2 mV | 44.8 deg | margin under 45 deg |
| 3, CC 6 pF, CZ 28 pF | fast_hot | 122.0 / 154.0 mV | 41.6 deg | margin under 45 deg |
| 3, CC 10 pF, CZ 28 pF | tt | 109.5 / 125.3 mV | 27.4 deg | margin |
| 4 with CC 6 pF and CZ 42 pF (best variant) | tt, slow_cold, fast_hot | 107.6 / 135.3, 97.7 / 114.2, 126.4 / 156.3 mV | most points unmeasurable | positive loop; VOUT latched at 1.31 V at fast_hot |

## Result
Node S is held at low impedance by the FVF, so CC there never forms the dominant pole, and the paths that bypass CZ
either lose margin (CC of 6 pF or more, current-buffer Miller), lose regulation (a direct sink into S) or form a
positive loop (the adaptive tail). The best schematic figures, 94 to 154 mV over the corners with the margin already
under 45 deg, still miss 80 mV before the 30 to 90 mV that extraction adds. The row stays unmet.
