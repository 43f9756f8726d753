# labile-tile

labile-tile is a switched-capacitor step-down converter macro for IHP SG13G2
(sg13_lv devices only). It turns a 1.14 to 1.26 V supply into a regulated
0.50 V rail (two 2:1 modules in antiphase) or 0.70 V rail (the same two
flying capacitors stitched into one 3:2 module) for loads of 1 to 100 uA,
from -20 to 85 C. Regulation is by switching frequency: an OTA compares VOUT
with VREF and sets the current of a starved ring VCO, whose two
non-overlapping phases clock the tile through bootstrapped floating drivers.

```
            VREF ─┐                       HIGH_RANGE, EN
                  ▼                              │
 VOUT ─────────▶ OTA ── vctrl ──▶ VCO ── phi1, phi2 ──▶ driver ── 10 gates ──▶ tile ──▶ VOUT
                  ▲   (PI, zero    │ itrack             (decode, pulsed        ▲ C_A, C_B 40 pF
 bias ── nbias ───┴─── tracks f) ◀─┘                     floating latches)     │ C_OUT 400 pF
```

| Pin | Direction | Description |
|---|---|---|
| vin | supply | power path of the tile, 1.14 to 1.26 V |
| vdrv | supply | gate drivers and bootstrap refresh, tied to vin outside the macro |
| vctl | supply | bias, OTA and VCO, tied to vin outside the macro |
| vss | ground | common ground |
| vout | output | regulated rail, 0.50 V or 0.70 V |
| vref | input | 0.500 V (low range) or 0.700 V (high range) from the system |
| en | input | static enable; low stops the VCO, opens every switch and turns the bias off |
| high_range | input | static range select, low for 2:1, high for 3:2; changed only while en is low |

## Status

This is the first cut of all five blocks, and the whole converter regulates at
the typical and fast corners in both ranges. The transient runs need a step
bound of 0.3 ns to get past the slow edges of the VCO (see the design notes),
which makes every run slow: the benches that need more than about 10 us of
converter time (light loads, the load step, start-up, the reference step, no
load and the stress run) exceed their time bounds and are not measured yet. At
the slow corner the operating point fails. The model, the planted fault and
the layout are not built. Everything unmet stands in `signoff/pending` with
its reason. Nothing is drawn.

The figures below come from `signoff run signoff/labile_tile.toml` in a clean
clone (the CI run before the last pending, document and bench-parameter edits), on the schematic with estimated wire
loads; no layout is extracted.

| Row | Limit | Result | Corners |
|---|---|---|---|
| function_typ (VOUT error at 50 uA) | 25 mV | met: 1.04 mV (0.50 V), 1.68 mV (0.70 V) | typ |
| function_corners | 25 mV | 1.62 mV and 2.71 mV at fast; slow not measured (operating point fails) | all |
| vout_error | 25 mV | 1.53 mV (typ, 0.70 V, 100 uA), 3.03 mV (fast, 0.70 V, 100 uA); the other runs are not measured | all |
| vout_error_mismatch | 25 mV | 0.05 to 2.8 mV on the 100 uA samples that settled; 1 uA not measured | typ, 6 samples |
| efficiency (0.50 V, 50 uA) | at least 55 % | 74.2 % (typ), 68.9 % (fast); slow not measured | all |
| efficiency_stretch | at least 70 % | 74.2 % | typ |
| loss split at 50 uA (typ / fast) | recorded | conduction 4.94 / 6.64 uW, bottom plate 0.54 / 0.53 uW, gate drive 1.81 / 2.22 uW, quiescent 1.39 / 1.94 uW | typ, fast |
| ripple (100 uA) | 50 mV | 31.6 / 23.4 mV (typ), 46.0 / 33.4 mV (fast), for 0.50 / 0.70 V | all |
| bias_start | 10 us | met: 3.01 us worst (slow), 0.61 us best (fast) | all |
| quiescent, step_droop, step_recovery, startup, stability | see the specification | not measured, the runs exceed their time bounds | all |
| stress (own row) | 1.65 V | not measured, the run exceeds its time bound | fast |
| model_agreement | 10 mV | no model yet | all |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is listed in `signoff/pending`.
- ngspice 45 with OSDI support, and the IHP SG13G2 kit under `$PDK_ROOT`
  (`ihp-sg13g2/libs.tech/ngspice`).
- tclsh 8.6 and GNU make (installed by `.ci/run` when missing).

## Use

On a fresh machine, from a clone:

```
make typ     # the converter at typical in both ranges: VOUT error, ripple and efficiency
make test    # measurement tests, signoff run on every configuration, and the pending list
```

`make typ` runs the `convert`, `ripple` and `efficiency` benches at the typical
corner in both ranges through `signoff sim` and prints their figures (VOUT
error, ripple, efficiency and its losses). It takes about ten minutes on
four cores.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `labile_tile.sp`, the converter with estimated wire loads and supply decoupling |
| `benches/` | plain ngspice decks, one per sign-off bench, and the shared fixture and settled start |
| `scripts/` | Tcl measurements: `post.tcl` (period averages, settling, overshoot, losses), `stress.tcl` (largest terminal voltage) |
| `tests/` | tests of the measurements on waveforms with known answers; inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and design notes |

## CPU time

Each converter run takes several CPU minutes, because the step is bounded at
0.3 ns. In the CI run of this revision, with eight runs sharing eight cores,
the `convert` runs at typ took 514 s (0.50 V) and 378 s (0.70 V), `efficiency`
at typ 561 s, `ripple` at typ 408 s and 308 s, and `reg` at 100 uA about 300 s.
Every run is over the three-minute ceiling of the plan. The longer benches
were stopped by their time bounds (6 minutes for `reg`, 3 minutes for the
others), and `bias_start` took 2 s. The whole CI run took 2713 s of wall time.
