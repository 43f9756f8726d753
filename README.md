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
                  ▲   (PI, zero    │ itrack             (decode, coupled       ▲ C_A, C_B 40 pF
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
| en | input | static enable; low stops the VCO, opens every switch but the two bottom-plate switches (which keep the bootstrap domains refreshed) and turns the bias off; after it rises, a soft start of about 8 us runs 2:1 with the loop held at a start point |
| high_range | input | static range select, low for 2:1, high for 3:2; changed only while en is low |

## Status

All five blocks are at their second cut, and the whole converter regulates at
50 uA in both ranges at the typical, slow and fast corners. The driver has 117
MOS and the converter 229, so a run needs a 1 ns step bound and a settled run
at 50 to 100 uA costs two to four CPU minutes. A cold start now holds the loop
at a start point until the soft start is done (see the control loop document).
Before that the clock stalled after the cold starts at typical and slow; now
the three start-up runs that finished (typical in both ranges, fast in the low
range) settled within 15 us, and the other three stopped on the NaN. The
loop's large-signal behaviour (a saturated OTA slews vctrl on the 0.2 pF
ripple capacitor) still leaves the load step's droop above 100 mV, a slow
integral tail at the slow corner and in the mismatch samples, and open
start-up cases at light load and over a charged VOUT. About one converter run
in ten stops on the OSDI NaN at the 1 ns bound. The light-load points (1 uA
and no load) need hours and run outside CI through `make light`. Everything
unmet stands in `signoff/pending` with its reason. Nothing is drawn.

## Results

The figures below come from `signoff run signoff/labile_tile.toml`, run by
`.ci/run` with an empty HOME in a clean clone of commit ec6613f with nothing
beside it (so the lock check was not applicable there), on the schematic with
estimated wire loads (1 fF on every net plus the wire loads in
`spice/labile_tile.sp`). This README and `signoff/pending` were written after
that run; no circuit, bench or script changed after it. A second `.ci/run`,
of commit 3febb83 (the same circuits, benches and configuration, with only
documents changed), gave the same outcome in every one of its 88 runs. No
layout is
extracted and the model is not built. Each cell gives the low range, then the
high range, where the row has both. The margin is the worst figure's distance
to the limit.

| Row | Limit | typ | slow | fast | Worst margin | State |
|---|---|---|---|---|---|---|
| function_typ (VOUT error at 50 uA) | 25 mV | 0.13 / 1.69 mV | | | 23.3 mV | met |
| function_corners | 25 mV | 0.13 / 1.69 mV | 0.06 / 1.91 mV | 1.17 / 2.95 mV | 22.0 mV | met |
| vout_error, 100 uA | 25 mV | 0.27 / 1.74 mV | not settled / 2.15 mV | 1.46 / 3.13 mV | 21.9 mV | pending |
| vout_error, 10 uA | 25 mV | 0.89 / 1.54 mV | 0.35 / 1.19 mV | NaN stop / 3.04 mV | 22.0 mV | pending |
| vout_error, 1 uA | 25 mV | stopped after 10 us | stopped after 10 us | stopped after 10 us | | pending (tool) |
| vout_error_mismatch, 100 uA, 6 samples | 25 mV | 1 of 6 settled (0.03 mV) / 2 of 6 (2.35, 2.90 mV) | | | | pending |
| vout_error_mismatch, 1 uA, 6 samples | 25 mV | stopped after 10 us | | | | pending (tool) |
| efficiency (low range, 50 uA) | at least 55 % | 74.0 % | 74.6 % | 69.4 % | 14.4 % | met |
| efficiency_stretch | at least 70 % | 74.0 % | | | 4.0 % | met (stretch) |
| loss split at 50 uA: conduction, bottom plate, gate drive, quiescent | recorded | 5.17, 0.43, 1.67, 1.50 uW | 3.89, 0.63, 2.30, 1.70 uW | 6.81, 0.40, 1.91, 1.94 uW | | recorded |
| quiescent | 3 uA | stopped after 10 us | | | | pending (tool) |
| ripple (100 uA) | 50 mV | 38.9 / 23.6 mV | not settled / 11.2 mV | 49.8 / 34.3 mV | 0.2 mV | pending |
| step_droop | 100 mV | 130.1 / 94.6 mV | NaN stop / 48.6 mV | NaN stop / 97.1 mV | -30.1 mV | pending |
| step_recovery | 10 us | 3.7 / 1.4 us | NaN stop / 1.0 us | NaN stop / 1.6 us | 6.3 us | pending (tool) |
| startup | 50 us | 14.6 / 13.3 us | NaN stop / NaN stop | 14.9 us / NaN stop | 35.1 us | pending (tool) |
| stability, 100 uA | 25 % | NaN stop / 0.23 % | NaN stop / 0.48 % | 0.08 / 0.06 % | 24.5 % | pending (tool) |
| stability, 1 uA | 25 % | stopped after 10 us | stopped after 10 us | stopped after 10 us | | pending (tool) |
| bias_start | 10 us | 1.13 us | 2.87 us | 0.62 us | 7.1 us | met |
| stress (own row, fast only) | 1.6 V | | | 1.71 / 1.78 V | -0.18 V | pending |
| model_agreement | 10 mV | no model | | | | pending |

"NaN stop" is a run that ngspice ended with "timestep too small" on the OSDI
NaN (see the design notes): 8 of the 85 converter runs of this sign-off run.
"Not settled" is a run that the measurement refused because VOUT or vctrl
was still moving over its last eight periods. The step droop depends on
where in the clock period the load step lands; a scratch run of the same
bench with a 16-period lead-in, on a variant with a 3 nA OTA floor, gave
111.9 mV at typical in the low range. The planted fault
(`tests/faults/narrow_input.patch`, the OTA's vout-side input device drawn at
half width) is caught by function_typ: 42.1 and 46.5 mV against 25 mV in the
same run.

## Device count

| Block | MOS before | MOS now | Notes |
|---|---|---|---|
| tile | 13 | 13 | S4A and S4B widened from 8 to 32 um |
| driver | 316 | 145 | coupled latches, soft start, 2:1 start in either range, turn-on order, Schmitt inputs |
| vco | 82 | 60 | single tails, hysteretic squaring, one-stage dead time, itrack limit |
| ota | 13 | 21 | start preset: three switches, a replica of four starvers, its mirror and enable, an inverter |
| bias | 18 | 18 | |
| converter | 442 | 257 | |

## Simulation cost

Every converter run uses a 1 ns step bound, 1 fF and 1 Tohm on every net, gear
integration and reltol 1e-4 (`signoff/labile_tile.toml`, `benches/fixture.sp`).
A time point of the 229-MOS converter costs 5 to 10 ms, and each clock edge
costs about 250 points whatever the bound, so a period costs about 1,000
points plus one point a nanosecond between the edges. The table gives one
run at typical in the low range from the same sign-off run (CPU seconds and
accepted points as ngspice reports them, converter time from the deck),
except where a row says otherwise.

| Bench | Converter time | Points | CPU s |
|---|---|---|---|
| convert (50 uA) | 11.8 us (16 periods) | 23,029 | 221 |
| efficiency (50 uA) | 11.8 us | 23,029 | 213 |
| ripple, reg (100 uA) | 5.9 us | 17,591 | 163 to 169 |
| reg (10 uA) | 59 us | 70,205 | 464 |
| reg (1 uA), stopped | 10 us | 10,532 | 61 |
| quiescent, stopped | 10 us | 10,209 | 55 |
| step (11 periods at 10 uA, then 12 us) | 52.6 us | 81,447 | 601 |
| startup (from the supply ramp) | 32 us | 70,188 | 604 |
| stability (100 uA, high range) | 7.8 us (42 periods) | 42,269 | 358 |
| stability (1 uA), stopped | 10 us | 10,532 | 69 |
| bias_start (bias block alone) | 40 us | 2,148 | 3.5 |
| stress (fast, low range, from empty) | 30 us | 95,425 | 912 |
| stress (fast, high range, from empty) | 30 us | 118,321 | 1,122 |

The second `.ci/run`, with nothing else running on the machine, took 3,114 s
(52 minutes) of wall time on 8 cores; the spec group took 2,880 s and the
planted fault 231 s. The first took 3,717 s; for its last 15 minutes six
`make light` runs shared the machine at the lowest priority on cores that the
sign-off run had left idle. The runs
are started in the order of the rows, so the two stress runs (15 and 19 CPU
minutes) start last and set the end, and the start-up runs at the fast corner
(16 and 31 CPU minutes) are the longest.

## Light loads

The 1 uA points of vout_error, vout_error_mismatch and stability, and the
quiescent current at no load, need 0.5 to 3 ms of converter time, which at
about 1,000 points a microsecond and 5.5 ms a point is one to five CPU hours a
run. CI stops each of them after 10 us of converter time (`span_us` in
`benches/fixture.sp`), so they fail there and stand in `signoff/pending` with
a `tool:` reason. `make light` runs exactly those points through `signoff
sim` with `span_us` raised and every time-out forty times longer
(`signoff/light/labile_tile.toml`).

`make light` was started once, on the revision before the start preset (the
circuit of commit 2495fb6), beside that revision's sign-off run and at low
priority with one job (`make light LIGHT="signoff sim
signoff/light/labile_tile.toml -j 1"`). Its first point, `reg` at 1 uA at
typical in the low range, finished: 601,616 points and 5,680 CPU s for 590 us
of converter time, and a VOUT error of 1.95 mV (settled over its last eight
periods), read by `scripts/post.tcl` from the run's wave file. The start
preset is off in the settled benches, but that figure was not made on this
revision. On this revision the six `reg` points at 1 uA were started at the
lowest priority during the last minutes of the sign-off run; the slow
low-range point stopped on the OSDI NaN at 65.6 us of converter time
(834 CPU s), and the other five were stopped with no figure to free the
machine for other runs (two after about 18 and three after about 34
minutes). The other light-load points have no figure
yet: the rest of `vout_error` and `vout_error_mismatch` at 1 uA (5 and 12
runs of about 95 CPU minutes each), `stability` at 1 uA (6 runs of about 2.5
hours) and `quiescent` (2 runs; the bench starts with vctrl at vctl, where
block runs of the VCO found the ring stalled at typical, so it may not reach
the two periods it needs).

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is listed in `signoff/pending`.
- ngspice 45 with OSDI support, and the IHP SG13G2 kit under `$PDK_ROOT`
  (`ihp-sg13g2/libs.tech/ngspice`).
- tclsh 8.6 and GNU make (installed by `.ci/run` when missing).

The specification has no logic block: the static pins are decoded by
transistor gates inside the driver, so there is no RTL and no digital flow.

## Use

On a fresh machine, from a clone:

```
make typ     # the converter at typical in both ranges: VOUT error, ripple and efficiency
make test    # measurement tests, signoff run on every configuration, and the pending list
```

`make typ` runs the `convert` and `ripple` benches at the typical corner in
both ranges and `efficiency` in the low range through `signoff sim`, and
prints their figures. `make light` runs the light-load points that CI stops
early (see below); it takes many CPU hours.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `labile_tile.sp`, the converter with estimated wire loads and supply decoupling |
| `benches/` | plain ngspice decks, one per sign-off bench, and the shared fixture and settled start |
| `scripts/` | Tcl measurements: `post.tcl` (period averages, settling, overshoot, losses), `stress.tcl` (largest voltage on any terminal pair) |
| `tests/` | tests of the measurements on waveforms with known answers (inputs in `tests/cases/`), and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configuration, the pending list, and `light/`, the same configuration with longer time-outs for `make light` |
| `doc/` | gate driver, control loop, design review table and design notes |
