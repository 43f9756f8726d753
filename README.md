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

This is the first cut of all five blocks. Each block was simulated on its own
bench, loaded by its next stage. The whole converter does not yet complete a
transient run: ngspice stops with "timestep too small" within 0.1 to 40 us,
at a slow edge inside the VCO, and at the slow corner the operating point
fails (see the design notes). No converter figure has been measured yet, so
every converter row of the specification stands in `signoff/pending` with that
reason, as do the model, the planted fault and the layout. Nothing is drawn.

The figures below come from `signoff run signoff/labile_tile.toml` on the
schematic (no extracted layout).

| Row | Limit | Result | Corner |
|---|---|---|---|
| function_typ (VOUT error at 50 uA) | 25 mV | not measured, the run stops | typ |
| function_corners, vout_error, vout_error_mismatch | 25 mV | not measured, the runs stop | all |
| efficiency | at least 55 % | not measured, the run stops | all |
| quiescent | 3 uA | not measured, the run stops | typ |
| ripple | 50 mV | not measured, the run stops | all |
| step_droop, step_recovery | 100 mV, 10 us | not measured, the runs stop | all |
| startup | 50 us | not measured, the run stops | all |
| stability | 25 % | not measured, the runs stop | all |
| bias_start | 10 us | met: 3.01 us worst (slow), 0.62 us best | all |
| stress (own row) | 1.65 V | not measured, the run exceeds its 6 minute bound | fast |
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
corner through `signoff sim` and prints their figures. While the converter run
stops early, it prints the ngspice error in place of the figures.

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

Every converter bench stops early, so its CPU time says nothing yet about the
budget of two minutes a run. In hand runs of `convert` at typ the stop came
after 10 to 30 s of CPU time. Block runs of the driver with the tile took 40
to 66 s for six periods at 1.6 to 20 MHz with reltol 1e-3, and 2.7 times as
long with 1e-4. The VCO, OTA, bias and driver together ran 10 us only with
reltol 1e-5, in 18 minutes. The wall time of a whole CI run is printed on the
last line of `.ci/run`; the last run here took 476 s.
