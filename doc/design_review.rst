Design review
=============

The plan was reviewed once before circuit work by reviewers who had no part in it, and a second set of cases was
read from the plan and the specification later. Each finding below names the case that fails, how bad it is, what
was done about it, and the test or run that covers it now. Where the run is still to come, the finding stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 0.1 mA the pass gate's Cgd is multiplied by 1 + gmP Rout, so the gate pole falls below a 1 to 3 MHz
       loop crossing when the mirror ratio is large.
     - blocker
     - Gate capacitance budgeted with the Miller factor; light-load mirror ratio 1:5 (M2 is a fifth of the pass).
     - ``loop`` at 100u with 0 and 100p at every corner (in CI).
   * - R2
     - A plain FVF mirror cannot meet both ends: a small ratio puts the FVF loop's crossing above gm(M1)/C_S at
       10 mA, a large one breaks R1.
     - blocker
     - Source resistor R2 (rppd, 320 Ohm) on M2, so the mirror is expansive and the FVF crossing is capped at
       heavy load.
     - ``buffer_loop`` at 100u and 10m at every corner; ``regulation`` prints ground current at 10 mA (in CI).
   * - R3
     - The gate's only pull-up was I_TOP, far too slow for start-up and for the 10 to 0.1 mA release.
     - blocker
     - Class-AB pull-up: MD senses node S rising when M1 cuts off and turns MPU on; it idles at rest.
     - ``startup`` at 100u and 10m with 0 and 100p; ``load_step`` prints the worse settling of both edges (in CI).
   * - R4
     - An ideal load sink has no valid state with VIN at 0 V, and a final value taken at the check time compares
       the output with itself.
     - major
     - Load sinks with compliance (tanh below 0.2 V); the settled value is the mean over 200 to 220 us of the same
       run.
     - ``startup`` prints VOUT at t = 0 and the settled value (in CI).
   * - R5
     - Five minimum switches in the tap tree are 10 to 30 kOhm each at slow_cold, which pulls the fb pole down to
       the loop crossing.
     - major
     - Switches 10 um wide; the tree is under 10 kOhm at slow_cold (7.5 kOhm worst code).
     - ``benches/divider_codes.sp`` at the three corners, run outside CI; ``loop`` at slow_cold and fast_hot.
   * - R6
     - At slow_cold the pass is near triode while M2 stays saturated, so M2 carries more than its share and S
       must stay below 0.40 V to keep M1 saturated.
     - minor
     - Transconductor sized for the slow_cold current; bias places S near 0.25 V.
     - ``regulation`` at slow_cold prints gate, S and ground current at 10 mA (in CI).
   * - R7
     - The kit's standard cells stop at 1.65 V, so a trim state machine cannot run from VIN.
     - minor
     - The state machine will run from VOUT, reset held until VOUT regulates, with an hv level shifter to the
       trim pins.
     - ``onchip_trim`` at slow_cold and fast_hot (not built yet).
   * - R8
     - The trim range is not symmetric about code 16.
     - minor
     - Range stated as about -47 / +48 mV with code 16 nominal.
     - ``trim`` prints the chosen code and the untrimmed offset (in CI).
   * - R9
     - The locked rows imply about 115 simulations plus fault replays, which can overrun 30 minutes.
     - minor
     - Benches kept short; the fault is aimed at the DC regulation bench.
     - Run times in the sign-off log of each CI run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A regulator whose bias never starts rests at a constant output, so comparing VOUT with its own later value
       and the bias current with its own later value passes a dead circuit.
     - major
     - The startup bench reports the error against 1.20 V when the settled output is more than 40 mV off, and the
       bias ratio against the design value when the settled bias is outside half to twice that value.
     - ``startup`` (in CI).
   * - S2
     - A loop crossing of 1 to 3 MHz gives at most about 10 dB of loop gain at 1 MHz, too little for -20 dB PSR,
       and too slow for the 80 mV undershoot.
     - major
     - The revised loop (L1 to L5) meets PSR at 1 MHz by the injection, not by loop gain. The load step is
       carried by the boosters, which leave an undershoot of about 150 to 190 mV at the locked corners. Open
       for the undershoot.
     - ``psr`` and ``load_step`` at every corner (in CI); the undershoot is listed as unmet.
   * - S3
     - An on-chip trim comparator that compares fb with VREF sees the same answer at every code, because the loop
       holds fb at VREF.
     - major
     - The trim search will compare a fixed code-16 tap of the divider with VREF, with comparator offset
       budgeted inside the 10 mV.
     - ``onchip_trim`` (not built yet).
   * - S4
     - Phase margin taken at the first unity crossing passes a loop that crosses unity again near a complex pole
       pair.
     - major
     - Phase margin is the smallest margin over every unity crossing up to 1 GHz, from the unwrapped phase.
     - ``tests/loop_margin.test`` holds a loop with a second crossing (in CI).
   * - S5
     - Slow and hot at 1.5 V the pass device has 0.3 V across it with the largest overdrive, so its gds is a large
       share of gm and no sign-off corner visits that point.
     - major
     - Pass widened from 3 mm to 4 mm, and in the revised loop the M2 cascode cancels most of the pass
       device's gds term. PSR at 1 kHz is now met at ss and ff, 105 C, 1.5 V; the worst PSR to 1 MHz is met at
       ss and still missed at ff there. Open for that row.
     - ``signoff/crossings.toml`` at ss and ff, 105 C, 1.5 V (in CI); listed as unmet.

Review of the revised loop
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A droop sense whose source sits on VIN reads supply ripple above its coupling corner as a droop, and a
       live booster turns the offset its coupling node keeps after an edge into settling error.
     - blocker
     - Both boosters sense fb against VREF with a PMOS pair, so nothing reads VOUT from VIN and no offset is
       stored. Threshold sinks from ncas set dead bands of about 15 and 29 mV at fb, and the boosters are off
       at rest.
     - ``boost_rest`` prints the rest gains from VIN and from VOUT into voe and z, held to 1.5 and 5 uS by
       rows of ``signoff/isora.toml``; ``psr`` at every corner with the boosters in; ``load_step`` settling
       after both edges (in CI).
   * - L2
     - Widening the transconductor to bring it out of triode at ss, 105 C, 1.5 V raises the flat gain above
       the zero and takes slow_cold under 45 degrees.
     - major
     - Node S is raised through the bias (wider MNV, longer RV, every pbias copy a 32/4 um unit, M1 40 um
       wide), and the input pair is 1.5 um long.
     - ``regulation`` prints S and the transconductor's drain-source margin at every corner and at the
       crossings, with rows for the margin (50 mV) and for S at slow_cold (0.40 V) (in CI).
   * - L3
     - More flat loop gain cannot buy the missing PSR at 1 MHz without breaking the margin.
     - major
     - M2's drain follows the pass device's through a cascode whose gate sits one VSG below VOUT, and the tap
       tree's drivers run from a filtered rail. The injection terms are budgeted by a split run.
     - ``psr_split`` at slow_cold and at ss, 105 C, 1.5 V, recorded in the design notes; ``psr`` in both
       configurations (in CI).
   * - L4
     - A current buffer for CC and the booster senses take the quiescent current over 100 uA.
     - major
     - CC goes to node S and costs no current; the booster tail is three bias units.
     - ``iq`` at tt and ``core_iq`` on the extracted core (in CI).
   * - L5
     - CC through the error amplifier's mirror costs margin, a zero just above the fast_hot crossing leaves
       no room for extraction, and 70 pF in one MIM device breaks MIM.g.
     - minor
     - CC into node S; RZ 2.6 kOhm with CZ 70 pF puts the zero near 0.9 MHz; CZ is ten 7 pF devices, in the
       schematic and in the layout.
     - ``loop`` with and without CC at every corner, recorded in the design notes; DRC of the core in
       ``signoff/core.toml`` (in CI).

Review of revision 3
--------------------

Revision 3 adds power-up and protection. Its plan was reviewed in the same way before the supervisor and the clamp
were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A PMOS pair at the 0.50 V reference needs about 0.75 V of VSG at ss, -40 C, so its tail source needs VIN
       above about 1.40 V, about 40 mV under the falling threshold. Below about 1.0 V the comparator has no
       bias and its output is undefined.
     - blocker
     - A weak leak (MLK, about 4 % of the tail) into the pair's output and a long pull-down (MPD) on the
       decision node leave the output in lockout whenever the pair is starved or unbiased. The pair is 80/4 um
       in weak inversion with bulk on source.
     - ``lockout`` prints the tail's margin at the falling threshold and the pass gate and VOUT from a VIN ramp
       from 0 V, held by the rows lockout_tail_margin, lockout_gate_hold and lockout_output_held at every
       corner (in CI).
   * - N2
     - In lockout fb sits at 0 V, the error amplifier winds voe and CZ up to full drive, and at release the
       pass device turns fully on. At slow_cold the 10 us ramp reaches 1.47 V only at 9.8 us.
     - blocker
     - Lockout grounds voe in the core (MHOLD) and holds the core's reference at ground. At release the
       reference climbs to VREF through RS and CS, so fb and the reference rise together and settle in about
       15 us.
     - ``startup_ramp`` for ramps of 1 us to 1 ms at 0.1 and 10 mA and at 0.1 mA with 0 pF at every corner,
       and the locked startup row at slow_cold (in CI). A copy without the hold gave the same overshoot at tt,
       because the soft reference alone prevents the wind-up, so no planted fault covers the hold (design
       notes, "VIN lockout and soft start").
   * - N3
     - The regulated VOUT moves by -48 to +45 mV with the trim code and by up to 30 mV with the error
       amplifier's offset, so a detector with its own reference trips at rest for some codes and samples.
     - major
     - The detector compares fb with the core's reference, so its threshold follows the code. A 3:2 pair
       sets the threshold above the regulated VOUT. The pair's gate capacitance at fb is in every loop run.
     - ``clamp`` prints the threshold at codes 0, 16 and 31 at every corner and over 12 mismatch samples
       (rows clamp_threshold and clamp_threshold_spread); ``clamp_rest`` the rest current and gains;
       ``loop`` and ``psr`` with the clamp in; planted fault ``clamp_offset_sign`` (in CI).
   * - N4
     - A 100 to 200 um shunt needs about 14 uA to rise 0.7 V in 50 ns, seven times a 2 uA budget, so a
       class-A detector acts after about 350 ns.
     - major
     - Class AB: below the threshold the pair's output sits at ground and every later stage is off. CM from
       VOUT lifts that node on the edge, and a x5 and a x50 mirror drive the 200 um shunt. MZ takes 3/200
       of the shunt current out of CZ, so the loop recovers while the clamp holds.
     - ``clamp`` prints the delay to 1 mA of shunt current (clamp_delay); ``load_step`` the release overshoot
       on the extracted core at 0 and 100 pF at every corner (release_overshoot); ``iq`` at tt (in CI).
   * - N5
     - At 10 mA no fixed cap on the transconductor gives a 15 to 40 mA short-circuit current at every corner
       without acting below 10 mA.
     - major
     - A replica of the pass device senses its current against a bias current and pulls the gate up.
     - Not built yet; listed in ``signoff/pending`` as current_limit.
   * - N6
     - Start-up into 1.5 to 2 mA with 100 pF, -40 C, 1.5 V ends in a limit cycle.
     - blocker
     - MPU 3 um, not 10 um; schematics carry the layout's wire loads.
     - ``startup`` at 1 to 3 mA, four corners (in CI).
