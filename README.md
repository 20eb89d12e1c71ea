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

Two blocks bound VOUT outside regulation. The supervisor holds the pass gate at VIN, grounds voe and keeps the core's
reference at 0 V until VIN passes about 1.46 V, and then lets the reference climb to VREF in about 15 us, so VOUT
comes up without overshoot for any VIN ramp. It engages again about 32 mV lower. The overvoltage clamp compares fb
with the same reference and, about 45 mV above the regulated VOUT, turns on a 200 um shunt from VOUT to ground and
a small sink on CZ, which holds the release edge of the load step near 115 mV.

```
 VIN ─┬───────────────┬──────────────────────────┬───────────────────┐
      │               │                          │                   │
  ┌───┴──┐ pbias  ┌───┴────────┐   voe    ┌──────┴───────────┐       │
  │ bias ├───────▶│ error_amp  ├────┬────▶│ buffer           │ gate ┌┴─────────┐
  │ beta │ ncas   │ PMOS pair, │    │     │ RZ-CZ at voe, gm │─────▶│ pass     │
  │ mult.├───────▶│ cascoded   │    │     │ stage, FVF mirror│      │ device   ├─┬──▶ VOUT
  └───┬──┘ vb1    │ NMOS load  │    │     │ M2 = pass / 5,   │      └────▲─────┘ │
      └──────────▶│            │    │     │ M2 cascode, pull-│           │       │
                  │            │    │     │ up, node S ◀─CC──┼───────────┼───────┤
                  │ inp   inn  │    │     └───────▲──────────┘           │       │
                  └──▲─────▲───┘    │             │ z                    │       │
       vref_soft     │     │ fb     │     ┌───────┴──────────┐           │       │
  ┌──────────────────┴┐    │        │     │ clamp: fb above  │◀── fb     │       │
  │ supervisor        │    │        │     │ threshold, shunt ├───────────┼──────▶┤
  │ VIN divider vs    │    │        │     │ VOUT to ground   │           │       │
  │ VREF, hysteresis, ├────┼────────┘hold └──────────────────┘           │       │
  │ soft reference    ├────┼───────────────── gate held at VIN ──────────┘       │
  └────────▲──────────┘    │        ┌──────────────────┐                         │
 VREF ─ 10k┘               │        │ boost: push on   │◀── fb, vref_soft        │
                           │        │ droop, pull on   ├──▶ voe, z               │
                           │        │ overshoot        │                         │
                           │        └──────────────────┘                         │
                           │ CF, CFF  ┌─────────────┐                            │
                           └──────────┤ divider     │◀───────────────────────────┘
                                      │ rppd, 2.4,  │◀── trim4..trim0 (VIN domain,
                                      │ tap tree    │    drivers on a filtered rail)
                                      └─────────────┘
```

The core (error_amp, buffer, boost, clamp, CC, CF and CFF) is drawn in Magic by `layout/core.tcl` and simulated from its
extracted netlist in every sign-off run; bias, supervisor, pass device and divider are simulated from their
schematics. The core's schematics carry the wire loads of its layout, and `signoff/schematic.toml` runs the start-up
with every block from its schematic. The core is 488 by 318 um, of which 50,300 um2 is MIM (CZ as ten 7 pF devices, CFF, CC, CF and the
clamp's CM).

![Core layout](doc/core_layout.png)

## Results

Headline figures, worst over tt, slow_cold and fast_hot with the core extracted, from the CI run of commit 1e6fe14
(`signoff run signoff/isora.toml`). The lockout and trimmed figures are the worst of their mismatch samples.

| Figure | Limit | Result | Status |
|---|---|---|---|
| VOUT, untrimmed, every corner | 40 mV | 4.6 mV | met |
| VOUT after the on-chip trim, under mismatch | 10 mV | 6.8 mV | met |
| PSR to 1 MHz, 10 mA, 100 pF | -20 dB | -21.5 dB at these three corners; fails at 105 C with VIN from the bottom to the middle of its range, at the typical, slow and fast processes | unmet, pending |
| Phase margin, main loop | 45 deg | 50.6 deg | met |
| Undershoot, 0.1 to 10 mA in 1 us | 80 mV | 248 mV | out of reach, pending |
| Release overshoot, 10 to 0.1 mA in 1 us | 120 mV | 117 mV | met |
| Settling, from 2 us after the end of either edge | 12 mV | 8.9 mV | met |
| Start-up overshoot, VIN ramps of 1 us to 1 ms | 60 mV | 1.9 mV | met |
| Quiescent current, tt | 100 uA | 99.3 uA | met |
| Lockout release, rising VIN | 1.47 V | 1.466 V | met |
| Lockout hysteresis | 30 mV | 31.4 mV | met |

The datasheet (doc/datasheet.md) holds the ports, the operating conditions, every row at every corner from the CI
run, the untrimmed error split, the on-chip trim's budget, the model's agreement and the main curves.
`signoff/pending` lists every row that is still unmet, with its reason.

## Use

    make          # netlists and the core's layout, then the main benches at the typical corner
    make test     # unit tests, kit rules on the core, signoff run on every configuration in signoff/, pending list
    make plot     # doc/core_layout.png from the core's GDS
    make plots    # the datasheet's curves (doc/*.png) from signoff sim runs, with gnuplot
    make records  # the model's long records in doc/records/ (PSR to 100 MHz, load-step sweep, all trim codes)

`make test` is what CI runs (`.ci/run`). Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off;
`SIGNOFF OPEN` means that everything failing is on the pending list.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`) | device models, xschem symbols, Magic device generators |
| xschem 3.4 | leaf schematics, netlisted by `make` |
| Magic 8.3 | the core's layout, from `layout/core.tcl` |
| ngspice 45 with the kit's OSDI models | every bench |
| signoff | needed, installed on the machine and not in this tree: the project's sign-off (corners, mismatch, rows, DRC, LVS, extraction, planted faults) |
| Python 3 with pytest and the klayout module | trim routine, trim bench, kit rule script and their tests |
| KLayout 0.30 | the layout picture (`layout/plot.py`) |
| Tcl 8.6 | loop-margin measurement, the model's characteriser, the trim logic's bench and flow scripts, the datasheet scripts, their tests, the divider's generator, the layout script |
| OpenVAF | compiles the Verilog-A model |
| Icarus Verilog 13 | the trim logic's bench, and the logic inside ngspice through d_cosim |
| OpenROAD-flow-scripts in `$FLOW_HOME` (ihp-sg13g2) and OpenSTA | the trim logic's stock flow and its timing at the slow and fast corners |
| gnuplot | the datasheet's curves (not used in CI) |

The kit rule script is Python because it needs a layout geometry library, which Tcl does not have here.

## Tree

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bias, supervisor, error_amp, buffer, boost, clamp, pass_device, comparator, level_shifter (drawn as sheets), divider and its generator `draw_divider.tcl` |
| `spice/` | hand-written levels: `core.spice` (error amplifier, buffer, boosters, clamp, drive hold, CC, CF, CFF, and the layout's wire loads), `isora.spice` (`isora_loop` with the supervisor, `isora`, `isora_trim`) |
| `layout/` | `core.tcl`, the core's Magic layout; `kit_rules.py`, LU.b and wide-metal spacing; `plot.py`, the layout picture |
| `benches/` | one ngspice deck per bench, the trim bench command and the loop-margin script |
| `trim/` | the trim routine |
| `tests/` | unit tests; `tests/cases/` inputs written here, `tests/faults/` planted faults |
| `signoff/` | `isora.toml` (whole regulator, locked `isora.limits.toml`, own rows); `core.toml` (drawn core, locked `core.limits.toml`); `crossings.toml`, two supply and temperature crossings; `schematic.toml`, start-up at 1 to 3 mA with every block from its schematic; `isora_benches.toml`, the benches and options they share; `pending` |
| `rtl/` | `trim_search.sv`, the trim search state machine |
| `flow/` | `trim_flow.tcl`, `config.mk` and `constraint.sdc` for the stock flow |
| `model/` | `isora.va`, the Verilog-A model; `characterise.tcl` and `extract.tcl`, the characteriser; `records.tcl`, the long records |
| `doc/` | datasheet with its curves and scripts (`results.tcl`, `plots.tcl`), model records, design review table, design notes, `attempts/` (records of the undershoot's three attempts) |
