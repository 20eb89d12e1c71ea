# Design notes

Failures met while building ISORA, each with its cause and what was done, newest first. Figures name the run that
gave them. "Sign-off sim" is `signoff sim CONFIG BENCH --corner C` at the commit named, on the extracted core unless
it says schematic. "Exploration" is the same benches on a scratch copy of the netlists with the one change described;
those copies are not kept. The first cut's notes are at the end.

## VIN lockout and soft start
The supervisor compares a tap of an rppd divider of VIN (about 1.1 uA at 1.65 V) with VREF in a PMOS pair in weak
inversion. In lockout it holds the pass gate at VIN, grounds voe (and CZ through RZ) in the core, and keeps the core's
reference at ground. On release the reference climbs to VREF through RS and CS, so fb and the reference rise
together and the loop never sees a large error. MH shorts part of the divider once released, which sets the
hysteresis. A weak leak into the pair's output leaves it in lockout while the pair is starved or the bias is not up.

Lockout bench on the schematic, 12 mismatch samples at each corner (commit 4953ee5):

| Corner | Rising threshold | Falling threshold | Hysteresis | Tail margin at the fall, no mismatch |
|---|---|---|---|---|
| tt | 1.4576 to 1.4636 V | 1.4249 to 1.4307 V | 32.6 to 32.9 mV | 139 mV |
| slow_cold | 1.4563 to 1.4622 V | 1.4228 to 1.4283 V | 33.5 to 33.9 mV | 48 mV |
| fast_hot | 1.4597 to 1.4658 V | 1.4283 to 1.4341 V | 31.4 to 31.8 mV | 243 mV |

Before the release the pass gate stays within 60 to 122 mV of VIN and VOUT below 0.33 mV. Start-up overshoot for VIN
ramps of 1 us to 1 ms is 0.3 mV at tt, 0.4 mV at slow_cold and 1.9 mV at fast_hot (sign-off sim of the startup_ramp
bench on the schematic, commit 4687dba), against 128 to 138 mV without the supervisor.

- A copy with the core's drive hold tied to ground gave the same start-up overshoot at tt (0.27 mV at 0.1 mA and 0 pF,
  startup_ramp bench on the schematic, commit 4953ee5), because the soft reference keeps the error amplifier's two
  inputs together while VOUT is held, so voe never winds up. The hold stays as the drive's defined state in lockout,
  but no run here shows a case that needs it, and it has no planted fault.
- In lockout the FVF's inner nodes hang on leakage, and at some corners Newton could not climb from there to the
  regulating state: gmin and source stepping both failed. The benches give ngspice a transient operating point
  (optran) long enough for the soft start to finish.
- With RA at 61 um the rising threshold at fast_hot reached 1.4706 V at 3 sigma (lockout bench, 12 samples,
  schematic). RA is 58 um now, which lowers the rising threshold by 1.5 mV and the hysteresis by 1.7 mV.
- At tt with 10 mA, sample 1 began to ring at VIN near 1.430 V, above its own falling threshold, and ngspice stopped
  with a timestep too small (lockout bench at commit 4687dba). The thresholds are now taken at 0.1 mA, where the loop
  is stable at every VIN, and the 10 mA case has a row of its own (next section).

## Lockout window, three attempts
The falling threshold must lie above the highest VIN at which the loop is unstable. With no mismatch the loop at
10 mA is unstable up to 1.40 V at tt, 1.41 V at slow_cold and 1.39 V at fast_hot, and keeps 51, 63 and 55 degrees at
1.42 V (loop bench swept in 10 mV steps on the schematic, commit 93980ec; 0 and 100 pF alike). The margin moves fast
with VIN (at tt, -97 degrees at 1.40 V and +14 degrees at 1.41 V), and in 12 mismatch samples at tt the margin at
1.42 V spreads from -35 to 103 degrees (43 degrees and above at 1.43 V). In the lockout bench at 10 mA, with VIN falling from a 1.50 V
plateau, one of 12 samples at tt and one at slow_cold rang or stopped before their lockout engaged (commit 4953ee5).
With the plateau at the corner's supply and the window from 1.444 V, every sample at every corner stays within
0.14 mV (CI run of commit 1522d5d), so the lockout_window row is met, but the small-signal margin at 1.42 V shows how
narrow the window is, and the attempts below stand as the record of it.

The cause is the gds cancellation itself. M2 and the pass device are both in triode at these supplies (M2's VSD is
75 mV at 1.40 V and 10 mA, tt), and M2's drain follows VOUT through its cascode, so M2 feeds back VOUT's own change
with a gain that grows as the headroom falls, until the output conductance seen by the loop changes sign.

1. A longer cascode gate diode, so that M2's drain sits lower (earlier session, see "Start-up on slow input ramps"):
   stable from 1.30 V, but PSR to 1 MHz at slow_cold -15.2 dB. A later variant of the same kind, MCD at 2.6/0.9 um
   (four times the area, also against its mismatch), kept 80 to 116 degrees at 1.40 V in 12 samples at tt, with PSR
   at slow_cold -18.8 dB and at the two crossings -14.2 and -12.3 dB (exploration of commit 93980ec, schematic).
2. A longer R2, which degenerates M2 and so the part of its current that follows its drain: 14, 16 and 20 um moved
   the edge down by about 10, 20 and 30 mV, but PSR to 1 MHz at slow_cold fell from -23.9 to -21.8, -20.7 and
   -19.9 dB, and with 14 um the crossings fell to -18.6 dB (ss, 105 C, 1.5 V) and -16.7 dB (ff, 105 C, 1.5 V)
   (exploration of commit 93980ec, schematic). A shorter R2 (8 um) was unstable at every point from 1.39 to 1.42 V.
3. A headroom sense that lowers the cascode gate only below a knee: a PMOS from VOUT with its gate on the pass gate,
   a current comparator against one bias unit, and a mirror into the cascode gate's sink. With the sense at 16 um
   the knee lay at 1.44 to 1.48 V over five corners and the cascode gate dropped by 55 to 110 mV at 1.42 V, but the
   sense's own conductance on VOUT changed the sign of the loop's return ratio at 1 Hz at 1.50 V and 10 mA (-5,700
   against +3,200), so no margin could be measured anywhere at tt and slow_cold. A bare 16 um PMOS from VOUT to
   ground, gate on the pass gate, did the same, which shows how close to zero the net output conductance is
   (exploration of commit 93980ec, schematic).

Every route found so far trades the low-VIN edge against PSR at 1.5 V through the same cancellation. A fix needs a
cancellation whose gain does not rise as the pass device enters triode.
## Overvoltage clamp
On the 10 to 0.1 mA release edge the pass gate cannot be pulled up fast enough, and VOUT overshot by 296 to 386 mV.
The clamp (`xschem/clamp.sch`, in the core) now holds it near 1.26 V while the loop recovers.

- A PMOS pair compares fb with the core's reference on a 2.6 uA tail from pbias. The fb side is 18 um against 13 um
  on the reference side, so the pair balances with fb about 19 mV above it. Because it senses fb, the threshold
  follows the trim code, and because the reference is the soft one, it follows the soft start too.
- Below the threshold the pair's output y sits at ground and every stage after it is off. Past it, MI turns on, a
  PMOS mirror (x5) feeds the diode MD, the 200 um shunt MS mirrors MD (x50) and MZ takes 3/200 of the shunt current
  out of z, the node between RZ and CZ.
- CM (0.1 pF) from VOUT into y sets the clamp loop's crossing, and VOUT's own rise lifts y on the edge.
- The clamp has a z port that the plan did not list. It acts on CZ and leaves the pass gate alone.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Release overshoot, 0 / 100 pF | 105.3 / 106.4 mV | 94.8 / 96.6 mV | 102.7 / 104.8 mV |
| Settling, worse edge, 0 / 100 pF | 1.4 / 4.7 mV | 2.8 / 2.0 mV | 0.2 / 6.8 mV |
| Threshold, codes 0 / 16 / 31 | 54.3 / 56.5 / 58.7 mV | 42.9 / 44.6 / 46.4 mV | 66.0 / 68.6 / 71.4 mV |
| Delay, 12 mA with a 100 ns edge, 0 pF | 8.0 ns | 19.3 ns | 5.1 ns |
| Rest current | 36 pA | 22 pA | 7.1 nA |
| Rest gain from VOUT / VIN | 4.7 / 0.10 uS | 4.5 / 0.12 uS | 4.8 / 0.09 uS |
| Worst phase margin | 60.6 deg | 67.6 deg | 51.8 deg |
| Worst PSR to 1 MHz, 10 mA | -23.3 dB | -23.8 dB | -24.7 dB |

The figures are from sign-off sim on the schematic at commit 5655cdd (load_step, clamp, loop, psr and iq, and
clamp_rest), with the first sizes (a 3:2 pair and MD at 2 um); the drawn clamp follows in "The clamp in the layout".
Iq at tt is 96.5 uA, 2.7 uA above the figure without the clamp, which is the detector's tail. Over 12
mismatch samples at tt (sign-off sim of the clamp bench, same commit) the threshold spans 49.8 to 75.1 mV (sigma 8.3 mV, mean less and plus 3 sigma 35.6 to 85.6 mV), and the regulated VOUT
moves with sigma 4.8 mV. The threshold rises with temperature because the pair's offset is n kT/q times the log of its width ratio. The
worst margins were 60.9 / 67.9 / 52.1 deg and the worst PSR -23.3 / -23.9 / -24.7 dB without the clamp (sections
below), so the clamp moves neither.

The delay figure is mostly coupling through CM and the shunt's own gate-drain capacitance, because a 12 mA step
takes VOUT up by hundreds of millivolts within nanoseconds at 0 pF. On the release edge VOUT rises at about
0.6 mV/ns, and it peaks 70 ns after it passes the threshold (tt, 0 pF) while y climbs about 0.6 V on the pair's
2.6 uA. That lag is the remaining overshoot above the threshold. Most of the excess current then goes into CZ
through MZ, and the shunt carries at most 1.0 mA (tt, 0 pF) to 1.6 mA (fast_hot, 100 pF).

### The clamp in the layout
`layout/core.tcl` draws the clamp as the K devices. On the extracted core the release edge gives these figures
(sign-off sim of load_step at commit 6caa9bc):

| Corner | Release overshoot, 0 / 100 pF | Settling, 0 / 100 pF |
|---|---|---|
| tt | 112.8 / 114.2 mV | 1.8 / 4.7 mV |
| slow_cold | 115.4 / 116.7 mV | 2.9 / 1.6 mV |
| fast_hot | 106.8 / 109.2 mV | 0.3 / 8.9 mV |

Three failures came first.

- With the K devices at the right-hand ends of the existing rows, each clamp net ran the full width of the core to
  the spines, and at tt with 100 pF the clamp and the loop relaxed between 1.0 and 1.39 V with a period near 3.5 us
  after the release edge (settling 210 to 320 mV, commit e63f6a2). Deleting the wiring capacitance of the clamp's
  nets in a copy of the extracted netlist ended it, and deleting only the 42 fF between kw and kg also did; y had
  60 fF to node S where its track ran beside fvf_b. Moving tracks within the channels was not enough, so the clamp
  now has the top row and its own channel, where its tracks are short (y 42 fF in all, against 174 fF).
- With short tracks the overshoot at tt was 120.7 / 122.2 mV. A 0.08 pF CM brought tt under 120 mV but rang at
  fast_hot with 100 pF, and 0.15 pF gave 122 / 125 mV at tt. The pair at 18:13 instead of 3:2 lowers the threshold
  by about 11 mV and gives the table above.
- While it held a pushed current at fast_hot with code 0, the clamp oscillated between 1.0 and 1.4 V at about
  7 MHz (clamp bench on the schematic, commit 89df2ad), and each such run took minutes. MD at 4 um halves the
  mirror's gain into the shunt and ends it; the release edge is unchanged to within 0.5 mV.
- The clamp bench read the shunt's own drain current, which the extracted core does not have under one name. It
  now takes the regulator's terminal currents (the current into VOUT plus the pass device's) less their rest value,
  so on a 100 ns step the delay also counts the charge into the regulator's own capacitance on VOUT.

### Open after the first CI run with the clamp and the supervisor
The CI run of commit ab18b6d met every new row of the clamp and the start-up at the locked corners, and showed three
regressions, which stand in `signoff/pending` until they are mended.

- At ss, 105 C, 1.5 V the release edge settles to 26.5 mV (0 pF) and 39.4 mV (100 pF) 2 us after the edge,
  against 7.5 mV before the clamp. The locked corners settle within 8.9 mV.
- The trim bench stopped in ngspice's transient operating point in 23 of 36 mismatch runs, so trimmed_output was not
  measured.
- The characteriser sweeps the reference against a held VOUT. The sweep now crosses the clamp's threshold, whose
  sink on CZ adds to the boosters' current, and the lockout, so it finds no point of the error amplifier's current
  limit inside the dead band and the model rows were not measured.

### Relaxation oscillation with nothing at y
The first cut had no capacitor at y. Once tripped it oscillated with a period near 100 ns between 0.75 and 1.55 V,
and the overshoot was 417 mV (tt, 0 pF, sign-off sim of load_step on the uncommitted first cut). y is a high-gain
node, and the drive chain after it turned the shunt fully on before VOUT could answer. CM of 0.1 pF from VOUT into y ends it. With
0.2 pF the detector is slower (116 mV) and with 0.05 pF the clamp rings at 100 pF (182 mV, tt). These figures
are from exploration runs.

### Threshold of 115 mV with a 2:1 pair
With the fb side twice the VREF side, the clamp held VOUT at 1.315 V (tt, exploration). The 2.6 uA tail in 6 um by
1 um fingers puts the pair in moderate inversion, so its offset is larger than n kT/q ln 2. A 3:2 ratio gives the
57 mV above.

### VOUT held at the threshold for 10 us
With the shunt alone, the clamp held fb 24 mV above VREF, the error amplifier discharged CZ with a few microamperes
and the overshoot booster stayed inside its dead band. VOUT stayed clamped for about 10 us and settling after the
release edge was 27 to 31 mV (tt, 0 pF, exploration). A pull-up on the pass gate driven from the clamp (4 and 10 um
PMOS mirrors of the drive) left it at 29 and 27 mV, because the FVF pulls the gate back down for as long as voe stays
high. MZ now takes part of the shunt current out of z, which discharges CZ directly. With 1 um settling was 50 mV,
with 4 um the clamp rang at fast_hot with 100 pF (161 mV overshoot), and 3 um gives the table above.

### False trips on fast start-up ramps, fixed by the soft start
On a VIN ramp of 1 or 10 us at 0.1 mA, VOUT rises by about 1 V within 100 ns once the loop wakes, and CFF carries
nearly all of that edge to fb. The detector sees fb above its threshold while VOUT is still near 0.9 V, the clamp
trips and chatters for about 1 us, and VOUT then overshoots its settled value. The startup_ramp bench gave these
figures with the clamp (sign-off sim on the schematic at commit 821f6aa) and without it (exploration, clamp
subcircuit emptied):

| Point | With the clamp | Without |
|---|---|---|
| tt, 0.1 mA, 1 / 10 us ramp | 63.2 / 68.3 mV | 0.0 / 16.7 mV |
| fast_hot, 0.1 mA, 1 / 10 us ramp | 97.7 / 96.6 mV | 0.0 / 0.0 mV |
| slow_cold, 0.1 mA, 1 / 10 us ramp | 17.0 / 17.6 mV | not run |
| tt, 10 mA, 1 ms ramp | 101.5 mV | 128.2 mV |
| fast_hot, 10 mA, 1 ms ramp | 87.0 mV | 129.2 mV |

The slow ramps at 10 mA gain from the clamp and the fast ramps at 0.1 mA lose. A capacitor of 0.2 or 0.4 pF from y
to ground took the tt points to 56 / 71 and 0 / 34 mV but the release overshoot to 130 to 150 mV (exploration), and
removing MZ or CM made the fast_hot point worse (184 and 328 mV). The locked start-up row (10 us ramp, 20 us later)
stays met at every corner (0.08 mV at worst). With the supervisor in, the reference and VOUT rise softly after the
release, and the startup_ramp bench gives at most 0.3 mV at tt and 1.8 mV at fast_hot over every ramp and load
(sign-off sim on the schematic at commit cf1a04e).

### Clamp bench
Removing the pushed 12 mA within 0.1 us while the shunt still sank it took VOUT to 0 V, and a 2 us ramp down at
slow_cold, code 31 stopped with a timestep too small. The bench ramps the current down over 10 us after the
threshold search, and holds the delay step to the end of the run.

## Trim search
The on-chip search compares a fixed code-16 tap of the divider with VREF, carries the code through five level
shifters, and runs a successive-approximation state machine in the VOUT domain (d_cosim with Icarus in ngspice).

- The first level shifter had equal PMOS in its latch and no capacitor. With VOUT still at 0 V both pull-downs are
  off, and at slow_cold with a 1 ms VIN ramp the output came up at 0.36 V, neither state. MP1 is now four times MP2
  and a PMOS gate capacitor ties node a to VIN, so the output comes up low at all three corners with 1 us and 1 ms
  ramps and in all 30 samples at tt (sign-off sim of the level_shifter bench on the schematic).
- While the comparator was disabled its first stage floated up to VIN and the pair's channels were strongly inverted.
  At enable that charge kicked the shared VREF pin by 200 to 460 mV for about 0.12 us (comparator bench), and VOUT
  dipped by 49 to 58 mV as the search started (onchip_trim, tt, four samples). The tail is now parked at ground by
  a VIN-domain enable from a sixth level shifter and ramped at enable by a 5.4 pF capacitor, the switch sits at MT's
  drain so pbias does not step, and the pair is 2 um long to halve its gate charge. The VREF kick is 2.4 to 4.7 mV
  and the VOUT dip 6 to 10 mV (tt and slow_cold). The rest is the pair's gate charge that follows the tail ramp into
  tap16. The comparator's output then stays high for up to 5.8 us at slow_cold, so the search waits 96 clocks
  (9.6 us) for each decision instead of 64.
- A tail parked at ground and ramped by MT alone (about 0.85 V/us) still kicked VREF by 15 mV, because the pair's
  gate-to-tail capacitance stays near 1.1 pF a side from 0 to 1.1 V. A source-side tail switch let MT's channel form
  at enable and stepped pbias by 2.7 mV, so the regulator dipped 12 mV. Both were replaced as above.
- The model's amplifier supply term, fitted at 1 kHz alone, left 0.76 dB of disagreement at 100 kHz at fast_hot,
  where the real part of the supply current into voe falls by about 10 % by 100 kHz. It is a lead-lag fitted at both
  1 kHz and 100 kHz now (0.05 dB).
- An ngspice note on stderr ("Starting dynamic gmin stepping") landed inside a printed divider ratio, and the
  characteriser's garbled-value check stopped the run. Its stderr goes to a file of its own now.
- ngspice's meas keeps seven digits of an absolute time, so a delay taken as the difference of two absolute times
  after a 1 ms ramp read 1 or 2 ns flat. The level-shifter bench measures each delay as one trig and targ interval.
- Icarus 13 returned 1 from $isunknown on a concatenation of known bits, so the first reset test counted 6,083
  unknowns on a correct design. The bench compares a reduction XOR with 1'bx instead.
- The detailed router writes an empty report after a clean route, so an empty file can't tell a clean route from a
  lost one. The flow script counts the report's entries and requires them to equal the router's last logged count.
- Hold slack at the fast corner was 0.09 ns with the flow's hold margin at 0.1 ns. At 0.2 ns it is 0.20 ns and setup
  moved by 15 ps.
- A d_cosim model whose compiled file is missing prints "Unable to open input file", runs the analog part with the
  logic absent, and ngspice exits 0. The onchip_trim bench therefore prints its figure only when the state machine
  has raised done and dropped the comparator's enable, so a run without logic has no figure and fails.
- The first error-split netlists put mm_ok=0 on subcircuit calls as well as on devices, and ngspice stopped on the
  extra parameter. Only the kit's devices get it now.

## The revised loop
The loop now follows revision 2 of the ISORA architecture note (section "Revision 2: the loop after the first cut"). RZ (2.6 kOhm of rppd) and CZ (70 pF as ten 7 pF MIM devices) sit at voe,
CC (1 pF) runs from VOUT into node S, CF is 0.15 pF and CFF 4.2 pF. Node S is raised through the bias, M2's drain
follows the pass device's through a cascode, the tap tree's drivers run from a filtered rail, and two boosters act
on the load step. Every built locked row but the undershoot is met at every corner on the extracted core (CI at commit
7a854aa, tables in the README).

## CC at node S
The loop bench was run with and without CC on the schematic (exploration of commit dc1f896, whose loop differs from
the final one only in a gate of the droop push that is off at rest). CC adds 11 to 28 degrees where the margin is
lowest, and without it every corner misses 45 degrees.

| Corner | Worst margin with CC | Worst margin without CC |
|---|---|---|
| tt | 60.9 deg (100 pF, 0.1 mA) | 44.0 deg (10 pF, 10 mA) |
| slow_cold | 67.9 deg (100 pF, 0.1 mA) | 40.0 deg (0 pF, 1 mA) |
| fast_hot | 52.1 deg (100 pF, 0.1 mA) | 43.7 deg (10 pF, 10 mA) |

## RZ and the supply rejection
With RZ shorted, the worst PSR to 1 MHz at 10 mA and 100 pF goes from -23.3 / -23.9 / -24.7 dB to -18.5 / -18.3 /
-21.5 dB at tt / slow_cold / fast_hot (schematic, exploration of commit dc1f896). The zero near 0.9 MHz is what keeps
the loop's gain at 1 MHz.

## Injection split at 1 MHz
`benches/psr_split.sp` holds VOUT still with a large bench capacitor at 10 mA and 100 pF and gives each block its own
copy of the rail, then reads the current each path injects into VOUT per volt of ripple. The pass device's term holds
its gds and the ripple its gate capacitance couples into the gate; the gate error is what the FVF and the bias leave
on the gate; the tap tree is the ripple reaching fb through the switch gates. The bias and the core ripple together,
because pbias tracks VIN by design. The sum agrees with the measured current within 2 %. |1+T| is from the loop
bench at the same point (sign-off sim of psr_split and loop, extracted core, circuit of commit 81d6606).

| Point | Pass device | Gate error | Tap tree | Sum | Measured | \|1+T\| at 1 MHz |
|---|---|---|---|---|---|---|
| tt | 4.41 mA/V, -33 deg | 4.05, 134 deg | 0.13, 92 deg | 1.07, 36 deg | 1.05 | 8.5 |
| slow_cold | 6.85, -26 deg | 6.65, 144 deg | 0.11, 87 deg | 1.25, 52 deg | 1.23 | 4.8 |
| fast_hot | 3.44, -35 deg | 3.08, 135 deg | 0.14, 92 deg | 0.70, 27 deg | 0.69 | 9.5 |
| ss, 105 C, 1.5 V | 7.08, -20 deg | 7.31, 153 deg | 0.07, 86 deg | 1.01, 81 deg | 1.02 | 2.2 |
| ff, 105 C, 1.5 V | 6.98, -17 deg | 5.96, 155 deg | 0.13, 89 deg | 1.43, 26 deg | 1.40 | 2.5 |

The cascode turns the gate error round so that it cancels most of the pass device's term, and the filtered rail
leaves the tap tree at a tenth of the rest. What is left is the imperfect cancellation, which of these points is worst at
ff, 105 C, 1.5 V, where the worst PSR to 1 MHz is -18.6 dB.

The pass device's length moves the cancellation. With the pass device at 0.6 um instead of 0.45 um, the model bench
at tt gave a worst transistor PSR to 1 MHz of -25.0 dB, and with 0.4 um -22.4 dB (sign-off sim of the model bench on
a copy of commit 2de8fae with the one length changed, extracted core). Neither was run at ff, 105 C, 1.5 V, nor
against the margin, headroom and undershoot rows, so the length stays at 0.45 um for now.

## Undershoot, out of reach
The undershoot row (80 mV for the 0.1 to 10 mA step with 1 us edges) is out of reach in this architecture, and it
stays printed as unmet with its best figure: 192 to 256 mV on the extracted core at the locked corners (CI at
commit cd6f6a7). Three records of attempts under `doc/attempts/` give what was changed, the runs and the figures.

- `undershoot_boosters.md`: current-mode boosters that push charge into voe and CZ past a dead band on fb.
- `undershoot_boosters_scaled.md`: the boosters' gains and sense tail scaled both ways, and their nodes shortened
  in the layout.
- `undershoot_around_cz.md`: paths that take CZ out of the edge (a direct sink into node S, current-buffer Miller in
  place of CZ, a larger CC at S with a smaller CZ, a load-adaptive tail).

The charge sets the limit. Through the 1 us edge voe must climb from about 0.72 to 0.94 V, and node z follows it
within 10 to 50 mV, so about 70 pF x 0.22 V = 15 pC goes into CZ within the edge, an average of 15 uA. The error
amplifier gives about 6 uA of it, so the boosters must carry the rest, and they do so only while fb sits 35 to 80 mV
below VREF, which is 85 to 190 mV at VOUT. Output capacitance does not help, since it only delays the same charge
deficit. CZ cannot shrink, because the 21 to 1 spread of Gm2 from 0.1 to 10 mA sets both the zero (light load with
100 pF) and the flat gain above it (heavy load against the FVF's pole near 10 MHz). The paths around CZ lose margin,
regulation or sign, as the third record shows. An 80 mV undershoot at 0 pF needs the pass current to start rising
within about 9 ns of the edge, while the booster's sense, mirrors and the FVF take 30 to 50 ns.

The extracted core adds 30 to 90 mV to the schematic's figure. Removing the extracted wire capacitance net by net in
a scratch copy showed the booster's own sense and mirror nodes (yd, 62 fF, and pd, 67 fF) as the main cost, because
they carry a few microamperes (a scratch copy of the extracted netlist at commit 81d6606, in which fast_hot at 0 pF went from 310 to 161 mV without it).
The layout now places the booster devices at the row ends beside the spines, which takes yd to 38 fF and pd to
32 fF (commit 7a854aa).

## Limit cycle after start-up, slow and cold
After the lockout releases at slow_cold, VOUT can fall into a limit cycle that never ends. Each time VOUT rises, CC
lifts node S, MD pulls pu down and the class-AB pull-up MPU lifts the pass gate within nanoseconds. The pass device
turns off, VOUT falls and takes S with it, M1 pulls the gate back down and VOUT overshoots again.

- With MPU at 40 um, VOUT swung between 0 and 1.43 V with a 140 ns period at 10 mA and 100 pF (sign-off sim of the
  startup bench, circuit of commit a79142c). 20 um still cycled, and 10 um ended the cycle at 10 mA.
- With 10 um the cycle came back at the loads between the locked row's 0.1 and 10 mA, which no bench ran. At slow_cold
  with 2 mA and 100 pF VOUT swung between 0.77 and 1.42 V at about 15 MHz, and at the typical process at 1.5 V, -40 C
  between 0.78 and 1.45 V (exploration, schematic). In `signoff run signoff/schematic.toml` at commit 6250edb the runs
  at 1.5, 2 and 3 mA at slow_cold and at 1.5 mA at the typical process at 1.5 V, -40 C went on until each reached its
  30 minute limit, while 1 mA read 5.4 mV at slow_cold. The extracted core settled in the same cases.
- The schematic had no wire loads then. In exploration at slow_cold and 2 mA, the layout's 62 fF on pu alone left VOUT
  stuck near 0.1 V, while all of the layout's wire loads together let it settle, so the margin was small.
- MPU is 3 um now (70 to 160 uA over the corners with the gate at 0.6 V). In exploration with those 62 fF on pu, 7 um
  still cycled at 1 and 1.5 mA, while 5 um settled at 1, 1.5 and 2 mA and 4 and 3 um at 1, 1.5 and 3 mA. The release
  edge is the same within 0.05 mV with MPU at 3, 5 or 10 um (load_step on the schematic at the three corners), since
  the clamp now carries that edge.

The core's leaf schematics and `spice/core.spice` carry the layout's wire loads now: each net's total wiring
capacitance from the core's extraction, the share to VIN where it passes 10 fF. LVS compares the layout with the same
netlist less the loads (`build/netlist/core_drawn.spice`). The leaf benches see them too: at fast_hot the boosters'
rest gain from VIN is 1.03 uS against 0.43 uS without them, and the clamp's rest gain from VOUT is at most 5.4 uS
against 4.2 uS (CI runs of commits 1e6fe14 and ab18b6d). `signoff/schematic.toml` runs the start-up at 1, 1.5, 2 and 3
mA with 100 pF with every block from its schematic, at the three corners and at the typical process at 1.5 V, -40 C,
and meets 12 mV at each with 9.96 mV at worst (slow_cold, 3 mA; sign-off run of commit fc58f87). A VIN rising at 1
mV/us from 1.40 to 1.55 V into 1 and 2 mA at slow_cold settles too (exploration, schematic).

The start-up at slow_cold is slow rather than unstable. The lockout releases about 13 us after VIN has reached 1.50 V,
so VOUT is still rising at the 30 us check. At 1 mA the schematic reads 9.9 mV with the wire loads against 5.4 mV
without them. In 12 mismatch samples at slow_cold with 1 and 2 mA (exploration, schematic) none cycled, but 5 of 12
read 13.0 to 26.5 mV, because VOUT came up as late as 26 us. The locked row and the rows above run without mismatch.

## Start-up on slow input ramps, three attempts
VOUT must not overshoot its settled value by more than 60 mV for VIN ramps of 1 us to 1 ms. At tt it overshoots by
128 mV (100 us ramp) and 138 mV (1 ms ramp) at 10 mA, and at fast_hot by
127 and 132 mV, while the 1 ms run at slow_cold and 10 mA stops with a timestep too small (CI at commit 7a854aa).
There are two causes. The bias and the error amplifier wake at VIN near 1.3 V, where the droop booster sees fb at 0 V and pushes voe and z hard, so VOUT overshoots to VIN. Between
wake-up and VIN near 1.40 V the loop is also unstable at 10 mA (margin -80 to -133 deg at 1.30 to 1.38 V, tt): M2
under its cascode leaves saturation and the FVF's gain turns over, and a slow ramp spends up to 100 us there.

1. An NMOS in series with the droop mirror, gated by VOUT: the 100 us ramp went to 0.5 mV, the 1 ms ramp was
   unchanged, the undershoot grew to 370 mV (extracted, tt, 12 mismatch samples at commit ccd14d0), and the
   operating point of the loop bench at fast_hot fell back to a transient one that ended in a wrong state, because
   the node between the two devices was undefined.
2. The same NMOS as a footer under the mirror: the 100 us ramp stays fixed and every node is defined, but with the
   push off until VOUT passes 0.5 V, voe climbs on the error amplifier's 7.8 uA alone, and at slow_cold VOUT came up
   at 31 us, after the startup row's check at 30 us (1209 mV, sign-off sim at commit dc1f896). Removed.
3. A longer cascode gate diode, so that M2's drain sits below VOUT: the loop is stable from 1.30 to 1.42 V (96 to
   128 deg), but PSR to 1 MHz at slow_cold falls from -23.9 to -15.2 dB, because M2's ripple no longer matches the
   pass device's. Rejected.

The lockout now holds the pass gate at VIN until VIN passes about 1.46 V, and the soft start brings the overshoot
under 2 mV at every corner (section "VIN lockout and soft start").

## Mismatch
Twelve mismatch samples at fast_hot, the loop's weakest corner, and at tt for the load step (sign-off sim with a scratch
configuration of 12 samples, extracted core, circuit of commit 7a854aa):

| Point | Nominal | Mean | Least to greatest |
|---|---|---|---|
| Phase margin, fast_hot, 100 pF, 0.1 mA | 51.2 deg | 50.7 deg | 46.1 to 53.2 deg |
| Phase margin, fast_hot, other 8 points | | | 64.4 deg and above |
| Undershoot, tt, 0 / 100 pF | 256 / 202 mV | 261 / 200 mV | 239 to 285 / 151 to 235 mV |
| Undershoot, fast_hot, 0 / 100 pF | 246 / 212 mV | 260 / 210 mV | 236 to 293 / 167 to 243 mV |
| Settling, tt and fast_hot | | | 2.4 mV at most |

Every sample keeps 45 degrees, but the light-load point with 100 pF spreads by 7 degrees, against 2 degrees in the
same run on commit ccd14d0, whose droop mirror had a series gate. The boosters' dead bands are the likely cause: at
fast_hot the overshoot side already conducts a little at rest (2.1 uS from VOUT), and the pair's offset moves that
from sample to sample.

## Crossings
Regulation, psr, loop, buffer_loop and load_step were rerun once at six crossings that no locked corner visits (sign-off
sim with a scratch configuration of these corners, extracted core, circuit of commit 7a854aa).

| Crossing | Worst PSR to 1 MHz | Worst margin | Undershoot | Settling | Fails there |
|---|---|---|---|---|---|
| ss, 105 C, 1.5 V, wcs | -20.8 dB | 60.9 deg | 239 to 283 mV | 7.5 mV | undershoot; buffer_loop measures no margin at 10 mA |
| ff, 105 C, 1.5 V, bcs | -18.5 dB | 53.1 deg | 216 to 246 mV | 1.5 mV | worst PSR, undershoot |
| ss, -40 C, 1.5 V, bcs | -21.2 dB | 61.0 deg | 186 to 236 mV | 0.2 mV | undershoot |
| ff, 105 C, 1.8 V, wcs | -24.0 dB | 57.7 deg | 215 to 252 mV | 2.1 mV | undershoot |
| ff, -40 C, 1.8 V, bcs | -26.1 dB | 51.8 deg | 169 to 220 mV | 0.2 mV | undershoot |
| ss, 105 C, 1.8 V, wcs | -23.1 dB | 58.6 deg | 236 to 287 mV | 3.5 mV | undershoot |

At ss, 105 C, 1.5 V and 10 mA the FVF's return ratio is about -77 dB at low frequency with the wrong sign, so the
margin script refuses it; the transconductor and M2 are near the edge of saturation there. The first two crossings
are corners of `signoff/crossings.toml`, with a row for each bench. Node S is above 0.40 V at the four hot crossings
(0.41 to 0.44 V), where M1 still has room because the pass gate sits higher, and the transconductor's margin is 67 mV
at the least (ss, -40 C, 1.5 V, bcs).

## Operating points found by source stepping
At ff, -40 C, 1.8 V with bcs passives, ngspice's gmin stepping failed in 5 of the 30 runs of the crossing set above
and source stepping found the operating point; no run fell back to a transient operating point. In the same runs on
commit ccd14d0, whose droop mirror had a series gate with an undefined node between the two devices, 11 runs needed
the transient fallback, and on the schematic at fast_hot that fallback settled in a wrong state (the loop's return
ratio was -13 at 1 Hz). The remaining cases are listed until their cause is known.

# First cut

### Loop compensation, three attempts
The phase_margin, buffer_phase_margin, psr_1meg, undershoot and settling rows are unmet after three attempts.

1. CC alone (0.94 pF into the diode-side cascode source), as planned. The loop broken at vdrive and vout crossed
   unity at 23 to 56 MHz with the phase already past -180 degrees, at 0.1 and 10 mA and 0 and 100 pF (exploration,
   tt). Breaking at the output opens the Miller loop too, whose crossing sits near Gm2 CC / (C1 Cout), with Gm2 the
   transconductance from voe to the pass current. Gm2 is 4.8 mS at 0.1 mA and 114 mS at 10 mA, flat to about
   10 MHz where the FVF rolls it off (exploration, AC from voe with the pass drain held at 1.2 V). No single CC
   keeps that crossing below 10 MHz over the 800-to-1 spread of Gm2 / Cout.
2. CD, 34 pF from voe to ground, makes voe the dominant node. Margins were -7.0 deg at tt, -5.1 at slow_cold and
   -10.4 at fast_hot (0.1 mA, 10 and 100 pF), PSR at 1 MHz -13.7 / -9.6 / -13.5 dB, and VOUT collapsed to near
   0 V on the load step (sign-off run, commit 5465fca).
3. CD 49 pF and CFF, 2.4 pF across the divider's upper leg, which adds about 20 degrees of lead between 1 and
   3 MHz where light load with 100 pF crosses unity. Every point is now stable, with 11.8 deg worst (fast_hot,
   0.1 mA, 100 pF), and start-up meets its row at every corner. PSR at 1 MHz is -14.8 / -8.1 / -15.3 dB and the
   undershoot is still 1.19 V (sign-off run, commit 9a6f6c4). A random search of 24 points over CC, CD, CFF, I_TOP,
   R2 and the tail current found none above 20 deg (exploration, tt).

The conflict behind all three is arithmetic. To hold the undershoot near 80 mV the loop must build pass current at
about S / 80 mV, where S is the 9.9 mA/us load ramp. The integrator through voe builds it at gm1 Gm2 / (2.4 Cvoe)
per volt, which at 0.1 mA (Gm2 4.8 mS) needs Cvoe under 2 pF. With Cvoe that small, the loop crosses unity well
above the 10 MHz FVF pole at 10 mA, so it is unstable. The first cut therefore trades the transient rows for
stability. The second review reached the same figure (S2). The next attempt has to raise the FVF pole and the
cascode-node pole well above 10 MHz at both load extremes, or add a transient path around voe.

### VOUT collapses on the 10 mA edge
At tt with 100 pF, VOUT fell to 10 mV within 150 ns of the start of the edge, while the load had reached only
1.7 mA, and it stayed there until the gate reached 0.78 V at 6.4 us (exploration, the load_step bench with the gate,
voe and S saved). voe rose at 0.16 V/us over the whole edge, which is the 7.8 uA tail current into CD. The current that CC draws
from the cascode node can turn the load mirror off, but nothing pulls voe up harder than the tail. The gate itself followed voe with no lag and S stayed at 0.28 V, so the FVF and the pass device
are not what limits the edge.

### PSR at 1 MHz
The supply reaches VOUT through the pass device's gds and through M2's. The FVF holds M2's current, so M2's gds
becomes a gate error of gds2 / gm2 times the ripple, which the mirror multiplies by the pass-to-M2 ratio. At 1 MHz
the loop has little gain left, and CD removes the Miller loop's gain at 10 mA, which had held the output impedance
low there. Without CD PSR at 1 MHz was near -33 dB, on loops that were unstable (exploration, tt).

### RZ-CZ at node S does nothing measurable
RZ (31 kOhm) with CZ (5.4 pF) from S to ground moved the margins by under 3 degrees and PSR at 1 MHz by under
0.3 dB against a token 2 um RZ-CZ (exploration, tt and slow_cold). Node S is held at low impedance by the FVF loop,
so little signal current reaches the network. A zero that acts on the supply path needs a node of higher impedance,
such as voe, where a series resistor with CD would make the zero of the thesis's condition 37b. It is left at S
until that attempt.

### Pass device 3 mm gives gm/gds 7.7 slow and hot at 1.5 V
At ss, 105 C and 1.495 V with VOUT at 1.20 V, a 3 mm by 0.45 um pass carries 10 mA with gm/gds of 7.7, and 14.3 at
slow_cold (exploration, DC sweep of the pass device alone). At 4 mm the figures are 11.4 and 21.2, so the pass is now
4 mm (400 fingers of 10 um) and M2 is 0.8 mm. It is still not enough at ss, 105 C, 1.5 V, where PSR at 1 kHz is
-24.2 dB and the worst PSR to 1 MHz +3.1 dB, and at ff, 105 C, 1.5 V PSR at 1 kHz is -34.8 dB
(`signoff run signoff/crossings.toml`, which now runs in CI). The same benches at ss, -40 C, 1.5 V with bcs passives
and at ff, 105 C, 1.8 V with wcs passives gave PSR at 1 MHz of -8.7 and -13.3 dB, margins down to 17.6 and 15.6 deg
and undershoots of 1191 and 1196 mV, close to the worst of the locked corners (exploration).

### Cascode reference too high
With the cascode reference diode at 1 um by 10 um, ncas sat at 1.36 V and the load mirror had 0.49 V across it, which
cost voe swing. At 3 um long ncas is 1.0 V and the mirror drain 0.21 V (exploration, DC at tt).

### Operating point lost in one mismatch sample
The trim bench's DC sweep found no operating point at tt for sample 9 and fell through to a transient operating point
that failed (sign-off run before commit 9a6f6c4). The tap tree leaves nodes with no DC path when their switches are
off. `rshunt=1e12` in the sign-off options gives every node 1 TOhm to ground, which is 1.2 pA at the output, and the
sample converges.
