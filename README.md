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
10 to 100 uA in both ranges at the typical, slow and fast corners, in the
high range after a start by en at slow transistors, 1.14 V and 85 C, and at
1 uA in the runs that `make light` made on an earlier circuit. The driver
has 153 MOS, the OTA 38 and the converter 282. Every floating latch of the
driver is held in its idle state while its input is idle, so with en low
only the two bottom-plate switches conduct, whatever the latches powered up
in (see the design notes, converter shorted while en is low). A window
comparator beside the OTA gives the loop a large-signal path whose speed
does not depend on the switching frequency (see the control loop document).
The OTA's 10/2 um load mirror carries the largest itrack with its input
devices in saturation, so the loop cannot stay at the top of the VCO range
(design notes, OTA and VCO locked at the top of the range). The load-step
droop still misses the 100 mV limit at typical and fast in the low range
and at fast in the high range after four recorded attempts (design notes,
load step droop), and the step down-recovery at fast in the low range
misses 10 us, so both rows stay pending until the rest of the specification
is built. The converter benches that start settled and see no load edge
(`convert`, `efficiency`, `reg`, `ripple`, `stability`) and `restart` take a
0.5 ns step bound, `step`, `startup`, `stress` and `enable` 0.3 ns and
`quiescent` 1 ns. A larger bound stops on the OSDI NaN in the VCO's
squarer, and a heavier wire estimate keeps the S3A latch from closing. CI
took 41 to 43 minutes on this machine (see simulation cost).
Everything unmet stands in `signoff/pending` with its reason. Nothing is
drawn, and the real-number model is not built.

## Results

The figures below come from `signoff run signoff/labile_tile.toml`, run by
`.ci/run` with an empty HOME in a clean clone of commit 72304cf with a copy
of `shared/` beside it and nothing else running, on the schematic with
estimated wire loads (1 fF on every net plus the wire loads in
`spice/labile_tile.sp`). That run ended SIGNOFF FAIL on one item alone,
step_down_recovery, whose pending row had been removed and is now back; the
`.ci/run` of commit 33963da, the same circuit and benches with that row
back, ran the same 4,449,751 points to the same figures and ended SIGNOFF
OPEN with exit 0 in 2,485 s: every failed item is in `signoff/pending`. No
layout is extracted and the model is not built. Each cell gives the low
range, then the high range, where the row has both. The margin is the worst
figure's distance to the limit.

Every converter bench draws its load current from VOUT by a current sink
with 20 pF beside it (`c_load` in `benches/fixture.sp`), so every figure
below is taken with 20 pF on VOUT besides the macro's own 400 pF, and the
ripple figures hold for a load of that capacitance. Less capacitance on VOUT
gives more ripple; no bench here runs with less or with more.

| Row | Limit | typ | slow | fast | Worst margin | State |
|---|---|---|---|---|---|---|
| function_typ (VOUT error at 50 uA) | 25 mV | 0.52 / 0.14 mV | | | 24.5 mV | met |
| function_corners | 25 mV | 0.52 / 0.14 mV | 0.62 / 0.14 mV | 0.17 / 0.20 mV | 24.4 mV | met |
| vout_error, 10 uA | 25 mV | 0.72 / 0.13 mV | 0.50 / 0.32 mV | 0.37 / 0.64 mV | 24.3 mV | met (own row vout_error_loaded) |
| vout_error, 100 uA | 25 mV | 0.54 / 0.12 mV | 0.53 / 0.16 mV | 0.27 / 0.16 mV | 24.5 mV | met (own row vout_error_loaded) |
| vout_error, 1 uA (make light, 1 ns bound, circuit of 82675be) | 25 mV | 1.15 / 1.86 mV | not run | 16.5 mV / not run | 8.5 mV | pending (tool) |
| vout_error_after_enable (own row; slow transistors, 1.14 V, 85 C, high range, 50 / 100 uA) | 25 mV | | 0.26 / 0.02 mV | | 24.7 mV | met |
| vout_error_mismatch, 100 uA, 6 samples | 25 mV | 0.32 to 2.51 mV / 0.31 to 1.81 mV | | | 22.5 mV | met (own row vout_error_mismatch_full_load) |
| vout_error_mismatch, 1 uA, 6 samples | 25 mV | stopped after 0.5 us | | | | pending (tool) |
| efficiency (low range, 50 uA) | at least 55 % | 72.2 % | 73.4 % | 65.7 % | 10.7 % | met |
| efficiency_stretch | at least 70 % | 72.2 % | | | 2.2 % | met (stretch) |
| loss split at 50 uA: conduction, bottom plate, gate drive, quiescent | recorded | 5.23, 0.39, 1.94, 2.06 uW | 3.87, 0.57, 2.62, 2.01 uW | 6.92, 0.36, 2.24, 3.53 uW | | recorded |
| quiescent | 3 uA | 0.272 / 0.294 uA | | | 2.71 uA | met |
| quiescent_stretch | 1 uA | 0.272 / 0.294 uA | | | 0.71 uA | met (stretch) |
| ripple (100 uA) | 50 mV | 34.4 / 23.1 mV | 21.6 / 11.7 mV | 48.1 / 34.4 mV | 1.9 mV | met |
| step_droop | 100 mV | 121.8 / 97.9 mV | 94.9 / 47.9 mV | 104.3 / 100.3 mV | -21.8 mV | pending |
| step_recovery | 10 us | 1.35 / 1.96 us | 2.02 / 0.85 us | 3.35 / 1.88 us | 6.6 us | met |
| step_down_recovery (own row) | 10 us | 7.01 / 4.66 us | 4.63 / 2.94 us | not back within 25 mV by the end of the run (11.99 us) / 5.96 us | | pending |
| where the step landed (phase_pct) | | 2 / 28 % | 5 / 51 % | 87 / 14 % | | recorded |
| startup | 50 us | 15.4 / 14.4 us | 14.1 / 14.2 us | 15.4 / 13.6 us | 34.6 us | met |
| stability, 100 uA | 25 % | 1.10 / 1.02 % | 1.60 / 2.21 % | 0.66 / 0.45 % | 22.8 % | met (own row stability_full_load) |
| stability, 1 uA (make light, 1 ns bound, circuit of 82675be) | 25 % | stopped by hand / 0.19 % | not run | NaN stop at 744 us / not run | | pending (tool) |
| bias_start | 10 us | 1.13 us | 2.87 us | 0.62 us | 7.1 us | met |
| restart_leak (own row) | -1 to 1 pC | -0.006 / -0.005 pC | 0.20 / 0.20 pC | 0.22 / 0.24 pC | 0.76 pC | met |
| restart_settle (own row) | 50 us | 7.78 / 7.23 us | 6.44 / 6.34 us | 8.39 / 6.51 us | 41.6 us | met |
| stress (own row, fast only) | 1.6 V | | | 1.563 / 1.563 V | 0.037 V | met |
| model_agreement | 10 mV | no model | | | | pending |

The quiescent figure is the DC input current of the stalled ring (the bench
says so for every run), with VOUT drifting by 0.002 and 0.001 mV/us. It
holds only while the ring stays still: a stalled ring can creep until it
completes an edge, which raises the average no-load current for a while,
and that average is not measured. All 12
mismatch samples at 100 uA settled; sample 3 in the high range, refused at
16 periods in the sign-off run of 82675be, settled at the 20 periods that the
high range now takes (design notes, loop settling, droop and mismatch).
The stress row comes from a run that starts at full supply with en low (see
simulation cost). The 1 uA figures come from `make light` on the circuit of
commit 82675be, before the OTA's 10/2 um load mirror and the squarer
capacitors, and were not run again (see light loads). The planted fault
(`tests/faults/narrow_input.patch`, the OTA's vout-side input device drawn at
half width) was caught in both runs; in that of 33963da function_typ gave
36.5 and 39.7 mV on the patched copy against 25 mV.

## Device count

| Block | MOS before | MOS now | Notes |
|---|---|---|---|
| tile | 13 | 13 | |
| driver | 145 | 153 | idle holds on every floating latch |
| vco | 60 | 60 | 10 fF on each dead-time node and on three stack midpoints, 20 fF on each squarer node |
| ota | 21 | 38 | window comparator, droop and rise currents; 10/2 um load mirror |
| bias | 18 | 18 | |
| converter | 257 | 282 | |

## Simulation cost

Every converter run uses 1 fF and 1 Tohm on every net, gear integration and
reltol 1e-4 (`signoff/labile_tile.toml`). The step bound is 0.5 ns for the
benches that start settled and see no load edge (`convert`, `efficiency`,
`reg`, `ripple`, `stability`) and for `restart`, 0.3 ns for `step`,
`startup`, `stress` and `enable`, and 1 ns for `quiescent`, whose ring is
stalled (`benches/fixture.sp` and the decks; the design notes give the runs
that chose each). Between clock edges the bound alone sets the points, so
the runs at 10 uA, where edges are far apart, cost the most. About 90 % of
the time is the load of the PSP103 devices.

The table comes from the `.ci/run` of commit 72304cf in a clean clone with an
empty HOME, on 8 cores with nothing else running. Points and CPU seconds are
ngspice's own figures, summed over the bench's runs. No run stopped.

| Bench | Bound | Converter time, one run | Runs | Points, all runs | CPU s, all runs |
|---|---|---|---|---|---|
| step (8 periods at 10 uA, 12 us at 100 uA, 12 us at 10 uA) | 0.3 ns | 53.5 us (typical, low range) | 6 | 1,204,580 | 4,358 |
| reg (10 and 100 uA, 1 uA stopped after 0.5 us, 24 mismatch runs) | 0.5 ns | 44 us (10 uA, typical, low range, 12 periods) | 42 | 858,808 | 3,051 |
| startup (from the supply ramp) | 0.3 ns | 22 us | 6 | 731,592 | 2,961 |
| restart (2 us with en low, then 10 us) | 0.5 ns | 12 us | 6 | 414,363 | 1,878 |
| stress (en low 1 us at full supply, then 18 us at 100 uA) | 0.3 ns | 19 us | 2 | 290,222 | 1,361 |
| enable (en over an empty output, through the soft start, at 50 and 100 uA) | 0.3 ns | 16 us | 2 | 270,251 | 1,252 |
| stability (100 uA; 1 uA stopped after 0.5 us) | 0.5 ns | 10.3 us (typical, low range, 28 periods) | 12 | 230,530 | 1,026 |
| convert (50 uA) | 0.5 ns | 11.8 us (typical, low range, 16 periods; 20 in the high range) | 6 | 188,618 | 787 |
| ripple (100 uA) | 0.5 ns | 5.9 us (typical, low range, 16 periods; 20 in the high range) | 6 | 135,967 | 656 |
| efficiency (50 uA) | 0.5 ns | 11.8 us | 3 | 101,932 | 463 |
| quiescent (no load) | 1 ns | 8 us | 2 | 16,470 | 48 |
| bias_start (bias block alone) | | 40 us | 3 | 6,418 | 4 |
| all runs of the spec group | | | 96 | 4,449,751 | 17,846 |

The spec group took 2,390 s, the planted fault 195 s (two `convert` runs),
and the whole `.ci/run` 2,586 s (43 minutes). A point cost 4.0 ms of CPU,
against about 10.4 ms in the CI run of 1d43cd1 (46,800 CPU s); at that cost
the same runs would take about 112 minutes. The new `enable` bench costs
about 270,000 points, and the `step` bench's return to 0.3 ns about 200,000
more than at 0.4 ns.

No bench can be made much cheaper without a change to the circuit or a loss
of coverage:

- every bound above the present ones stopped at least one run on the OSDI
  NaN (step at 0.4 and 0.5 ns, start-up at 0.4 and 0.5 ns, stress at 0.4
  and 0.5 ns, restart at 0.7 ns), and every stop that was followed ended in
  the VCO's squarer in its regenerative flip (design notes, wire estimate
  and step bound; squarer capacitors);
- a heavier wire estimate stopped too, and with 3 fF on every net the S3A
  latch stayed off in the low range (design review, case 29);
- the settled start is within 0.3 to 5 mV of the settled vctrl, so what the
  steady and stability benches simulate beyond it is their eight-period
  windows and the ringing of the first high-range periods, and the step
  bench needs its lead-in for the four periods before the step and its 12 us
  at 100 uA so that the step down starts from a wound-up integrator (design
  notes, lead-ins and the clock-locked step);
- start-up needs 22 us for a settling of up to 15.4 us, and restart 10 us
  after en for up to 8.4 us.

Room under the 120-minute landing limit, at the utilisation of this run
(93 % of 8 cores): about 8.6 million more points at this run's 4.0 ms a
point, and about 1.9 million under 60 minutes; on a machine at the cost of
the 1d43cd1 run the same CI would take about 112 minutes and leave almost
no room.

The time-outs are at least about twice the longest run of each bench in the
CI run of 1d43cd1 (step 75, startup and stress 60, restart 45, quiescent
10 minutes; `signoff/labile_tile.toml`).

## Where the load step lands

The droop depends on where in the clock period the load step lands. The
`step` bench starts its step 8 estimated periods after a settled start and
prints where it landed (`phase_pct`, the share of the phi1 period since the
last phi1 edge). Outside CI, the step was swept over four points of the
10 uA period at the fast corner in both ranges, with scratch copies of the
`step` deck of an earlier revision (before the 2 fF hold-node capacitors
of the driver and the 10 fF stack-midpoint capacitors of the VCO) that start the step after 3 to 3.75 estimated periods and stop 6 us
after it. The droop is taken from the mean of VOUT over the last two periods
before the step to the lowest VOUT after it.

| Range | Phase of the step | Droop | Note |
|---|---|---|---|
| low | 10 % | 104.4 mV or more | stopped on the NaN 2.1 us after the step; lowest VOUT up to the stop |
| low | 35 % | 106.3 mV | |
| low | 59 % | 104.8 mV | |
| low | 84 % | 76.1 mV | stopped on the NaN 4.3 us after the step |
| high | 15 % | 103.8 mV | |
| high | 40 % | 100.8 mV | |
| high | 64 % | 92.5 mV | |
| high | 88 % | 101.9 mV | |

The worst is at least 106.3 mV in the low range and 103.8 mV in the high range, and
the spread is 30.2 and 11.3 mV. The sign-off run's steps landed where the
results table says.

## Light loads

The 1 uA points of vout_error, vout_error_mismatch and stability need 0.3 to
1.2 ms of converter time, about 300,000 to 1,200,000 points at the 1 ns
bound that `make light` keeps and twice as many at the 0.5 ns bound of the
sign-off benches. CI stops each of these points after 0.5 us of
converter time (`span_us` in `benches/fixture.sp`), so they fail there and
stand in `signoff/pending` with a `tool:` reason. The 10 and 100 uA points of
the same rows are rows of the project's own, which gate CI. `make -j4 light`
runs the 1 uA points through `signoff sim` with `span_us` raised, the 1 ns
bound and every time-out forty times longer (`signoff/light/labile_tile.toml`).

It was run on the circuit of commit 82675be, before the OTA's load mirror
became 10/2 um, and has not been run on this circuit; the figures below are
that circuit's. `reg` was still at 16 periods
(the 10 uA and lighter runs of `steady.sp` were cut to 12 periods after it),
and six runs ran side by side on the 8 cores. CPU seconds are ngspice's own figure
for a finished run.

| Run | Converter time | Points | CPU s | Result |
|---|---|---|---|---|
| reg, typical, low range | 590 us (16 periods) | 602,736 | 4,732 | 1.15 mV, ripple 40.4 mV |
| reg, typical, high range | 302 us (16 periods) | 308,955 | 2,299 | 1.86 mV, ripple 27.1 mV |
| reg, fast, low range | 690 us (16 periods) | 701,100 | 5,542 | 16.5 mV, ripple 48.6 mV (see the design notes, VOUT high at 1 uA at the fast corner) |
| stability, typical, low range | stopped by hand | | | no figure; paused for the CI run of the results and ended with the session |
| stability, typical, high range | 500 us (12 + 16 periods) | 541,977 | 4,328 | 0.19 % |
| stability, fast, low range | 744 us of about 1,300 us | 756,825 | 5,834 (wall) | stopped on the OSDI NaN 250 us after the reference step; VOUT rose 9 mV for the 10 mV step |

At 1 uA the converter runs in bursts. In the low range each phase edge
lifts VOUT by about 35 mV and the load then pulls it down for about 20 us,
so the ripple at 1 uA is larger than at 100 uA. At typical the ripple trough
sits 19.4 mV below VREF in the low range and 13.5 mV in the high range,
against the window comparator's droop threshold of 38 mV there (33 mV at
slow); review case 25 of the design review covers this margin under
offset. In the high range at typical the period average rose by 10 mV after
the reference step with 0.19 % overshoot and vctrl moved by 4 mV, so the
comparator's boost did not act and the loop did not limit-cycle.

## Crossed corners

`make crossed` runs `convert` in both ranges and `bias_start` at four
corners that cross the locked ones. It was run once outside CI, with the
same commands at `-j 6`, on the circuit of commit c57d897: the 10/2 um load
mirror without the squarer capacitors, which came after it and were not
run at these corners.

| Corner | Process, supply, temperature, res, cap | convert, low / high range | bias_start |
|---|---|---|---|
| slow_high_supply | ss, 1.26 V, -20 C, wcs, bcs | 0.95 / 0.44 mV | 2.70 us |
| fast_low_supply | ff, 1.14 V, 85 C, bcs, bcs | 0.11 / 0.39 mV | 0.62 us |
| slow_passives_opposite | ss, 1.14 V, -20 C, bcs, wcs | 0.66 / 0.14 mV | 1.91 us |
| fast_passives_opposite | ff, 1.26 V, 85 C, wcs, wcs | 0.19 / 0.22 mV | 0.76 us |

Every figure meets its row (25 mV and 10 us), and no run stopped. On an
earlier revision the start point taken from the supply had failed at two
crossings (see the design notes, start point at crossed corners); the start
point now reads the process from the kit. The settled benches do not run
the temperature crossings (ss at 85 C, ff at -20 C), because no `.param`
can see the temperature and the settled start assumes the temperature of
each process's locked corner. One of them, ss at 1.14 V and 85 C, is the
own row vout_error_after_enable in the high range, which starts from en
with the supply up and needs no start point (see results); ff at -20 C is
not run on the converter.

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
both ranges and `efficiency` in the low range through `signoff sim`, five
runs side by side with their logs under `build/typ/`, and prints their
figures. `make -j4 light` runs the light-load points that CI
stops early (see below) at typical in both ranges and at the fast corner in
the low range; each takes CPU hours, and `make light-all` runs every corner
and the mismatch samples. `make crossed` runs the shortest
bench of each block (`convert` in both ranges for the converter's blocks,
`bias_start` for the bias) at the corners that cross the locked ones (see
crossed corners below); it takes about an hour of CPU.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `labile_tile.sp`, the converter with estimated wire loads and supply decoupling |
| `benches/` | plain ngspice decks, one per sign-off bench, and the shared fixture and settled start |
| `scripts/` | Tcl measurements: `post.tcl` (period averages, settling, overshoot, losses), `stress.tcl` (largest voltage on any terminal pair) |
| `tests/` | tests of the measurements on waveforms with known answers (inputs in `tests/cases/`), and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configuration, the pending list, `light/`, the same configuration with longer time-outs for `make light`, and `crossed/`, the same configuration with four crossed corners for `make crossed` |
| `doc/` | gate driver, control loop, design review table and design notes |
