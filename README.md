# ISORA

ISORA is a capacitor-less LDO for the CDR and SerDes supply of an optical-link transceiver on IHP SG13G2. It takes
a 1.5 to 1.8 V buck rail and delivers 1.20 V at 0.1 to 10 mA into 0 to 100 pF from -40 to 105 C, from a 0.50 V
reference that arrives through 10 kOhm. It uses sg13_hv MOS, rppd resistors and cap_cmim capacitors only.

The pass gate is driven by a flipped voltage follower used as a current mirror. Its shunt device M2 is a fifth-width
replica of the pass device, so the gate sits at VIN less the replica's VSG and moves with supply ripple. A cascode
whose gate sits one VSG below VOUT holds M2's drain at the pass device's, so M2's ripple cancels most of the pass
device's own gds term. The dominant pole is a series RZ-CZ at the buffer's input (voe), whose zero near 0.9 MHz
keeps loop gain at 1 MHz, and a Miller capacitor CC from VOUT into the FVF's node S steadies the loop at heavy load.
Two boosters, which compare fb with VREF and are off at rest, push current into voe and CZ on a droop and pull it out
on an overshoot. The tap tree's switch drivers run from a filtered copy of VIN.

```
 VIN ─┬──────────────┬──────────────────────────┬───────────────────┐
      │              │                          │                   │
  ┌───┴──┐   pbias ┌─┴──────────┐   voe   ┌─────┴────────────┐      │
  │ bias ├────────▶│ error_amp  ├────┬───▶│ buffer           │ gate┌┴─────────┐
  │ beta │ ncas    │ PMOS pair, │    │    │ RZ-CZ at voe, gm │────▶│ pass     │
  │ mult.├────────▶│ cascoded   │    │    │ stage, FVF mirror│     │ device   ├─┬─▶ VOUT
  └───┬──┘ vb1     │ NMOS load  │    │    │ M2 = pass / 5,   │     └──────────┘ │
      └───────────▶│            │    │    │ M2 cascode, pull-│                  │
                   │            │    │    │ up, node S ◀─CC──┼──────────────────┤
 VREF ─ 10k ──────▶│ inp   inn  │    │    └──────────────────┘                  │
                   └──────▲─────┘    │    ┌──────────────────┐                  │
                          │          └────┤ boost: push on   │◀── fb, VREF      │
                          │               │ droop, pull on   │                  │
                          │               │ overshoot        │                  │
                          │               └──────────────────┘                  │
                       fb │ CF, CFF       ┌─────────────┐                       │
                          └───────────────┤ divider     │◀──────────────────────┘
                                          │ rppd, 2.4,  │◀── trim4..trim0 (VIN domain,
                                          │ tap tree    │    drivers on a filtered rail)
                                          └─────────────┘
```

The core (error_amp, buffer, boost, CC, CF and CFF) is drawn in Magic by `layout/core.tcl` and simulated from its
extracted netlist in every sign-off run; bias, pass device and divider are simulated from their schematics. The core
is 474 by 280 um, of which 50,200 um2 is MIM (CZ as ten 7 pF devices, CFF, CC, CF).

![Core layout](doc/core_layout.png)

## Results

Worst figure of each locked row at each corner, from `signoff run signoff/isora.toml` in CI at commit 3980465, with the
core extracted (Ext) and the other blocks from their schematics, under the locked rows' conditions: load 0.1, 1 and
10 mA and 0, 10 and 100 pF where a row sweeps them, and 12 mismatch samples for the trim rows. The Sch column is the
worst over the three corners with every block from its schematic (`signoff sim ... --schematic`, same circuit).

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Sch, worst | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed output error, mid code (mV) | 15 at tt, 40 | 0.83 | 0.46 | 4.60 | Ext | 4.60 | met |
| Output error after trim, 12 samples (mV) | 10 | 2.04 | 1.74 | 9.01 | Ext |  | met |
| Untrimmed offset, 3 sigma, 12 samples (mV) | reported | -9.2 / +9.8 | -9.4 / +9.6 | -9.0 / +10.0 | Ext |  | stretch |
| PSR, worst to 1 MHz, 10 mA, 100 pF (dB) | -20 | -22.6 | -23.1 | -24.0 | Ext | -23.3 | met |
| PSR at 1 MHz, 10 mA, 100 pF (dB) | -26 (stretch) | -22.6 | -23.1 | -24.0 | Ext | -23.3 | stretch, unmet |
| PSR at 1 kHz, 10 mA, 0 and 100 pF (dB) | -40 | -75.6 | -74.5 | -55.0 | Ext | -55.0 | met |
| Loop phase margin, 27 points (deg) | 45 | 59.4 | 66.3 | 51.2 | Ext | 52.1 | met |
| FVF loop phase margin (deg) | 45 | 64.7 | 67.4 | 56.1 | Ext | 56.9 | met |
| Undershoot, 0.1 to 10 mA, 1 us edge (mV) | 80 | 256 | 246 | 246 | Ext | 187 | unmet |
| Settling error from 2 us after each edge (mV) | 12 | 0.39 | 0.90 | 1.47 | Ext | 1.40 | met |
| Start-up error 20 us after the ramp (mV) | 12 | 0.03 | 0.11 | 0.00 | Ext | 0.07 | met |
| Bias current 20 us after the ramp, ratio | 0.95 | 1.00 | 1.00 | 1.00 | Ext | 1.00 | met |
| Quiescent current at 0.1 mA (uA) | 100 | 93.8 |  |  | Ext | 93.8 | met |
| Output noise, 10 Hz to 100 kHz (uVrms) | 60 (stretch) | 40.8 |  |  | Ext | 40.9 | stretch, met |
| Start-up overshoot, VIN ramps 1 us to 1 ms (mV), own row | 60 | 138 | not measured (1 of 8 runs stops) | 132 | Ext | 129 | unmet |
| Transconductor drain margin (mV), own row | 50 | 96.1 | 53.9 | 149.7 | Ext | 53.9 | met |
| Node S at 10 mA, slow_cold (V), own row | 0.40 |  | 0.275 |  | Ext | 0.275 | met |
| Booster gain at rest from VIN (uS), own row | 1.5 | 0.28 | 0.29 | 0.43 | Sch (boost leaf) | 0.43 | met |
| Booster gain at rest from VOUT (uS), own row | 5 | 0.30 | 0.31 | 2.14 | Sch (boost leaf) | 2.14 | met |

The undershoot and the start-up on slow ramps are unmet after three recorded attempts each, and the on-chip trim, the
model and the trim logic are not built yet; `signoff/pending` lists them with their reasons. The design notes give
the attempts and the analysis.

Two crossings that no locked corner visits are judged in CI by `signoff/crossings.toml` (extracted core):

| Row | Limit | ss, 105 C, 1.5 V | ff, 105 C, 1.5 V | Status |
|---|---|---|---|---|
| Untrimmed output error (mV) | 40 | 2.10 | 4.14 | met |
| PSR at 1 kHz, 10 mA (dB) | -40 | -65.9 | -54.3 | met |
| PSR, worst to 1 MHz, 10 mA, 100 pF (dB) | -20 | -20.8 | -18.5 | unmet at ff |
| Loop phase margin, 27 points (deg) | 45 | 60.9 | 53.1 | met |
| FVF loop phase margin (deg) | 45 | 65.8 at 0.1 mA, not measured at 10 mA | 58.3 | open at ss |
| Undershoot (mV) | 80 | 283 | 246 | unmet |
| Settling error (mV) | 12 | 7.5 | 1.5 | met |
| Transconductor drain margin (mV) | 50 | 111.0 | 135.8 | met |

`signoff run signoff/core.toml` holds the drawn core to DRC, LVS and the quiescent current with the core extracted
(93.8 uA at tt), and ends SIGNOFF PASS. `layout/kit_rules.py` measures LU.b and the wide-metal spacing rules on the
core's GDS in CI (no violation, worst N+ area 11.6 um from a substrate tie).

## Use

    make          # netlists and the core's layout, then the main benches at the typical corner
    make test     # unit tests, kit rules on the core, signoff run on every configuration in signoff/, pending list
    make plot     # doc/core_layout.png from the core's GDS

`make test` is what CI runs (`.ci/run`). Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off;
`SIGNOFF OPEN` means that everything failing is on the pending list.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`) | device models, xschem symbols, Magic device generators |
| xschem 3.4 | leaf schematics, netlisted by `make` |
| Magic 8.3 | the core's layout, from `layout/core.tcl` |
| ngspice 45 with the kit's OSDI models | every bench |
| signoff | the project's sign-off: corners, mismatch, rows, DRC, LVS, extraction, planted faults |
| Python 3 with pytest and the klayout module | trim routine, trim bench, kit rule script and their tests |
| KLayout 0.30 | the layout picture (`layout/plot.py`) |
| Tcl 8.6 | loop-margin measurement and its tests, the divider's generator, the layout script |

The kit rule script is Python because it needs a layout geometry library, which Tcl does not have here.

## Tree

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bias, error_amp, buffer, boost, pass_device (drawn as sheets), divider and its generator `draw_divider.tcl` |
| `spice/` | hand-written levels: `core.spice` (error amplifier, buffer, boosters, CC, CF, CFF), `isora.spice` (`isora_loop`, `isora`) |
| `layout/` | `core.tcl`, the core's Magic layout; `kit_rules.py`, LU.b and wide-metal spacing; `plot.py`, the layout picture |
| `benches/` | one ngspice deck per bench, the trim bench command and the loop-margin script |
| `trim/` | the trim routine |
| `tests/` | unit tests; `tests/cases/` inputs written here, `tests/faults/` planted faults |
| `signoff/` | `isora.toml` (whole regulator, locked `isora.limits.toml`, own rows); `core.toml` (drawn core, locked `core.limits.toml`); `crossings.toml`, two supply and temperature crossings; `isora_benches.toml`, the benches and options they share; `pending` |
| `doc/` | design review table, design notes, layout picture |
