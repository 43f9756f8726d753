Design review
=============

The plan of the converter was reviewed before design work began, and a
second review of the plan followed. Each entry below is a failing case that
was worked through on the plan, its severity, the fix that the circuit
carries, and the run that covers it. Every sign-off run of the converter now
completes at the three locked corners except the start-up at the fast corner
in the low range and the 1 uA points, which CI stops early (see the design
notes and the README), and ``signoff/pending`` lists every case still to be
shown.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 10 to 100 uA load step with a 1 us edge in the low range. The
       weak-inversion OTA saturates after about 2 n U_T of error, so with a
       proportional gain of 0.63 vctrl moves at most 50 mV and the
       frequency rises only about 3.5 times. An averaged, sampled model
       drooped 150 to 250 mV.
     - high
     - Proportional gain gm R_z raised to about 1.2, with the zero still
       following f_sw. A gain of 1.5 overshot 32 % at 1 uA and a separate
       droop path limit-cycled, so neither was taken.
     - ``step`` (step_droop, step_recovery), ``stability`` at 1 and
       100 uA, both ranges, every corner
   * - 2
     - A fixed 0.2 uA OTA tail either grows with f_sw and costs about
       10 uA at 50 uA load, or leaves the zero above f_sw at 1 uA, where the
       loop oscillates.
     - high
     - The tail is itrack alone (about 0.2 pA for each hertz) plus a
       floor of a few nA. The zero resistor is a MOS biased from a copy of
       the same current, so gm R_z stays constant and the zero follows
       f_sw.
     - ``stability`` at 1 uA, ``efficiency``, ``quiescent``
   * - 3
     - A weak-inversion starving device wide enough for 20 MHz at the slow
       corner leaks enough at ff and 85 C that the VCO cannot run below
       60 kHz, so VOUT sits 74 to 119 mV high at 1 uA.
     - medium
     - A narrow PMOS starving device from vctl, in strong inversion at the
       top of the range. Its floor with vctrl at the rail is below 15 kHz
       at the fast corner.
     - ``reg`` at 1 uA, fast; ``stability`` at 100 uA, high range, slow
   * - 4
     - High range, slow corner, 100 uA. Module A's bottom plate never
       reaches vss, so its bootstrap holds only about 0.68 V, its level
       shifter outlasts the dead time and S2A overlaps S3A.
     - medium
     - Module A's floating domain works in the low range only. In the
       high range S2A and S3A conduct through PMOS halves, and module B
       carries matching halves held off.
     - ``reg`` and ``ripple`` at 100 uA, high range, slow;
       function_corners
   * - 5
     - Low range, phi1, cb_a at 0.50 V and boot_a at 1.70 V. A cascoded
       pull-down takes a latch node of the floating shifter to vss, so the
       PMOS gated by it sees 1.70 to 1.96 V, above the 1.65 V the devices
       allow.
     - high
     - The floating latch is a full cross-coupled inverter pair inside
       the domain, so each low node is clamped to cb_x, and the pull-downs
       are cascoded and current-limited.
     - ``stress`` (the project's own row), both ranges, fast corner
   * - 6
     - CI time. About 90 converter transients, started from power-up,
       need 3.5 to 5 minutes each at 20 MHz, against 240 core-minutes.
     - medium
     - Benches start near the settled state (.ic on vout, the plates, the
       boot nodes and vctrl) and simulate only the periods they measure.
     - CPU time of each bench and wall time of CI, in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - Enable into an empty output at the fast corner, low range. If S1A
       closes before the level-shifted S2A edge, the empty C_A lifts cb_a
       and boot_a rises above 2 V on the gates of S2A and S3B, whose
       sources sit at VOUT near 0 V. A bench that starts settled reports
       only about 1.26 V.
     - high
     - The first and second drivers relied on the level shifter being
       fast, which block runs later showed false (S1A led S2A by 0.14 ns at
       the fast corner, case 11). The top-plate and stitch switches now
       turn on behind a delayed copy of their input, so S2x closes first
       (see the gate driver document, section Timing). The stress bench
       ramps the supply with en low and enables into an empty converter.
     - ``stress``, both ranges, fast corner
   * - 8
     - Benches that start at the answer and measure at once under-report
       the error. At 1 uA the proportional path moves VOUT only 3.6/4.6 of
       a 30 mV offset at first, and the integral takes several 35 us
       periods. At no load a half period exceeds 33 us, and the current
       drawn from C_OUT in the window is missed.
     - medium
     - Every converter figure is taken over whole clock periods at the end
       of the run, and the measurement refuses the run unless successive
       period averages of VOUT agree within 1 mV and vctrl has moved less
       than 1 mV across the window. At no load the ring stalls, so the
       quiescent current is taken as DC over a window with no clock edge
       whose halves agree within 2 %, with the VOUT drift printed beside it;
       a running ring is averaged over whole clock periods that start and
       end at the same VOUT within 1 mV.
     - ``scripts/post.tcl`` and its tests; ``reg``, ``quiescent``
   * - 9
     - The clamped level shifter draws static current from VOUT. With a
       pull-down held on while the latch clamps its node to cb_x, current
       flows from VOUT through S2x, the latch NMOS and the pull-down for
       the whole half period, about 3 uA at the input at no load.
     - high
     - The pull-downs are driven by short pulses at the phase edges, made
       on the vss side. Each latch gets a defined off state while en is
       low, and module A's latch is pulsed off at every edge in the high
       range.
     - ``quiescent``, both ranges

Driver review
-------------

The leaner driver (see the gate driver document) was reviewed as a plan,
before it was built, by a reader who had only the requirements, the
architecture, the tile netlist and the driver plan. The reader worked cases at
the slow and fast corners by hand and with block runs of the tile and a driver
built to the plan. Runs of the tile with the domain inverters and refresh
switches confirmed that the dead time covers the latch path (S2B off 0.1 to
0.3 ns after phi1 falls, S4B on 0.12 to 0.17 ns after phi2 rises), that no
coupled latch flipped when cb_x moved by 0.84 V in 0.3 ns, that every latch
powers up in its defined state with en low, and that no terminal pair passes
1.6 V in steady switching. The faults found are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - High range, fast corner, start from empty at 50 uA with 0.5 us
       phases (the VCO starts at its floor). A slew-limited S1 gate limits
       the charge moved only while the phase is shorter than the slew, so
       both flying capacitors charge to the full supply, the series phase
       pulls cb_b to -0.88 V and S4B, the S2B PMOS dummy and the refresh
       switch see 2.13 V. With 40 ns phases the limit works only in a narrow
       band of the ramp.
     - high
     - The converter starts in the 2:1 configuration in either range and
       takes 3:2 once the ramp is up, and S4A and S4B are widened from 8 to
       32 um. A hold of vctrl at vss while en is low, so that the VCO would
       restart at the top of its range, was tried and removed (see the
       design notes).
     - ``stress`` at fast, both ranges, supply ramp and en edge from empty;
       ``startup`` at every corner
   * - 11
     - cb_b pulled from 0.5 V to -0.89 V in 0.3 ns at start-up. The
       junction clamps cut the latch difference to 0.45 V (slow), and a
       refresh during the undershoot leaves 1.96 V across domain B (fast).
     - medium
     - The cause was wider than start-up. At every phase start a top-plate
       switch closed ahead of the bottom-plate switch and threw the
       floating plate and its domain by up to 0.8 V in 0.15 ns, and a held
       latch node fell 0.5 V behind to its junction clamp (1.71 V low range,
       1.78 V high range, fast corner). The switch order is now set in the
       driver and the held latches have 0.13 um devices (see the design
       notes, domain latch overstress, and the switch order review below).
     - block runs of the tile and driver at every corner; ``stress`` at fast,
       both ranges, whose runs stopped on the NaN on this revision
   * - 12
     - Bootstrap droop. At the end of a conduction phase the domain holds
       0.97 V (slow) and 1.05 V (fast) with 1 pF and the gates of S2A and
       S3B, about 15 % less gate drive than the plan assumed.
     - medium
     - Bootstrap capacitors of 2 pF.
     - ``ripple`` and ``reg`` at 100 uA, slow
   * - 13
     - Refresh charge of 0.20 pC per domain and cycle, about 0.8 uW at
       1.6 MHz for both domains, against 1.0 uW planned for all gate drive.
     - low
     - The loss budget is taken from the efficiency bench's gate-drive
       figure.
     - ``efficiency`` (gate_drive_uw)
   * - 14
     - Charge injection in the dead time lifts a floating top plate 0.14 to
       0.2 V above vin at no load (fast), so S3A sees 1.47 V drain-bulk.
     - low
     - None needed; within 1.6 V.
     - ``stress`` at fast, steady switching

Loop start review
-----------------

The start preset (see the control loop document, section Start) was reviewed
in its first cut, a copy of one starver with a 4 pF soft-start capacitor,
by a reader who had no part in building it and had the requirements, the
architecture, the control loop document and the netlists. The reader used
block runs of the bias, OTA and VCO with the driver's soft-start group, and
read the converter's ``startup`` run at typical.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Cold start at typical and slow. The mirror moves the 10 pF
       integrating capacitor at 12 to 20 mV/us, so at soft_done vctrl is at
       0.98 V against a point of 0.87 V (typical) and 1.11 V against 0.75 V
       (slow). The ring gives no edge during the hold, and after the release
       it runs away to 65 MHz as before.
     - high
     - The preset copies four starvers and its mirror carries four times the
       current (about 1 uA at typical), and the soft-start capacitor is 2 pF.
       In converter runs of this cut (with the 3 nA trial floor of the design
       notes and 1 um switches) vctrl followed the preset from 10.4 us and
       the release came at 13 us at typical, and vctrl was held at 0.70 V
       from 11.3 us at the slow corner.
     - ``startup`` at every corner
   * - 16
     - Release into a saturated error. In the high range the hold runs 2:1,
       so VOUT is 70 to 130 mV under 0.70 V at the release. A saturated OTA
       sinks its whole tail while the zero device passes only about
       0.44 itrack, so vctrl slews on the 0.2 pF ripple capacitor and the
       clock ran to 64.5 MHz within 170 ns in a block run at typical.
     - high
     - The slew stays, since the step relies on it (see the control loop
       document, large signals). A stack of three zero devices, linear up
       to the whole tail, ran the settled ``convert`` at typical in bursts,
       so it was not kept. The 10/2 um load mirror keeps the OTA's sign up
       to the largest itrack, so the loop leaves the top of the range.
     - ``startup`` and ``step``, both ranges; ``enable`` at slow
       transistors and 85 C (vout_error_after_enable)
   * - 17
     - The preset point does not follow the load. It is 1.44 MHz (slow),
       2.34 MHz (typical) and 7.1 MHz (fast), while 1 uA at the fast corner
       needs 23 kHz. A start at 1 uA pumps VOUT to about 0.63 V, the ring
       then stops, and VOUT comes down only through the load (about 44 us)
       before the loop restarts from the floor current.
     - medium
     - Open. The start row is specified at 50 uA; a start at light load
       overshoots by up to 130 mV for tens of microseconds. Releasing the
       hold when VOUT comes within about 50 mV of VREF is the candidate fix.
     - not run (no bench starts at 1 uA)
   * - 18
     - en toggled low and high in the high range with VOUT still at 0.70 V
       (fast). The range is forced to 2:1 until soft_done, so the tile runs
       2:1 at the preset for about 5 us and pulls VOUT to about 0.63 V.
     - medium
     - Open. The 2:1 start is what keeps a start from empty within 1.6 V
       (see the design notes, high-range start-up overstress). Keeping the
       clock stopped until soft_done over a charged VOUT is the candidate
       fix.
     - not run (no bench toggles en over a charged VOUT)

Switch order review
-------------------

The switch order and the shorter latch devices (design notes, domain latch
overstress) were reviewed in their first cut, which had 0.13 um devices in
every domain latch, by a reader who had no part in the change. The reader
used block runs of the tile and driver with ideal phases, with the driver's
own soft start, and with en, soft_done and the first phase moved against each
other. Dead time with 1.0 and 1.8 ns gaps, the order after the soft start,
the new series devices and delay nodes (1.40 V at most), the domain droop
over a 40 us period and the unrefreshed domain A in the high range were
found sound. The faults found are below. The runs named under the fix were
made on the converter's present driver.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The range change at soft_done arrives as a slow edge (56 ns on
       soft_done, 4.1 ns on lr) inside phi1 at the fast corner. A latch with
       0.13 um devices was kicked only part of the way and fell back, so
       S2A and S3B stayed closed in the 3:2 configuration, VOUT rose to
       1.0 V and S3B saw 1.86 V. Slow edges inside phi2 left S2B and S4B
       closed together for 22.6 ns.
     - high
     - The soft-start ramp enters through a Schmitt trigger, so lr and hr
       change with a sharp edge, and the S2A and S2B latches keep 0.5 um
       devices.
     - block run of an empty start with the driver's own soft start, fast
       corner: S2A off after the change, at most 1.57 V (high range) and
       1.52 V (low range)
   * - 20
     - When the first phi1 came 1.5 ns or more after en (fast corner), the
       domain B refresh latch was left at mid-rail by the slow edge that en
       gives the g4b decode, and the phi1 kick then drove it past its rails
       (1.69 to 1.82 V). The VCO gives phi1 0.3 ns after en.
     - medium
     - en enters through a Schmitt trigger, and the pull-up stacks of the
       g4a and g4b decode are twice as wide.
     - block runs with phi1 2, 3 and 5 ns after en, fast corner: 1.42 V
   * - 21
     - During the empty start at the fast corner S3A closed before S4A at
       8 of 100 phi2 edges (worst by 19 ps). No terminal pair passed 1.6 V.
     - low
     - The low-range path of the g4a decode is wide, as for g4b.
     - block runs in steady switching: S4A leads S3A by 0.26 ns (fast) and
       0.57 ns (slow)
   * - 22
     - A range change in the middle of phi2 closes S4B before S2B opens
       (0.15 ns, 2 mA, 0.21 pC at the fast corner). The earlier driver had
       the same path.
     - low
     - None. The range changes once, at the end of the soft start, and
       the charge is small.
     - review block run only

Large-signal loop review
------------------------

The large-signal path of the control loop was reviewed in its first cut (the
droop half of the window comparator, its 1 uA boost and the 0.3 uA memory
source, without the rise current, the tail feed or the node capacitors) by a
reader who had no part in it and had the requirements, the architecture, the
control loop document and the netlists. The reader made four converter runs
(step at fast and typical in the low range and at fast in the high range,
start-up at fast in the high range) and used a surrogate converter of the
real bias, OTA and VCO around ideal switches and the same capacitors, which
came within 2.5 mV of the converter's droop, for the 1 uA cases and for
phase sweeps. Found sound: the ripple at 100 uA does not trip the comparator
(9 to 12 mV of margin at three sigma, and more than 100 ns of overdrive is
needed), the release at the end of the soft start in the high range (the
boost never fired; VOUT overshot 85 mV and settled in 13.9 us from the
supply ramp at fast), a start at 1 uA (no worse than case 17), the boost
current at the top of the range, stress on the new devices (under 1.3 V) and
floating nodes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Step down from 100 to 10 uA at fast and typical in the low range:
       VOUT rises 82 and 63 mV and is still 36 and 31 mV high 12 us later,
       with or without the path, because the integrator slews on itrack,
       which falls as soon as vctrl rises.
     - high
     - A rise half that feeds 0.3 uA into vctrl once VOUT is n U_T ln 3
       above VREF. A larger rise current drove the droop half into a limit
       cycle (design notes, load step droop). In the sign-off run the step
       down settles in 3.3 to 8.3 us, except at fast in the low range,
       which is still open.
     - ``step`` (step_down_recovery), every corner, both ranges
   * - 24
     - Droop over 100 mV at the fast corner: 102.6 mV (low range, step 89 %
       into the period) and 99.5 mV (high range). The threshold is
       proportional to temperature (48.7 mV at fast, 33.6 mV at slow), the
       comparator takes 91 to 239 ns to respond at the step's slope, and a
       +10 mV comparator offset adds about 9 mV of droop.
     - high
     - Open. The tail feed took about 3 mV off; the node capacitors that the
       NaN stops needed put about 10 mV back. A faster comparator, a
       threshold that does not grow with temperature, or a larger output
       capacitor are the candidates.
     - ``step`` (step_droop) and the phase sweep in the README
   * - 25
     - 1 uA with a +10 mV reference step: the ripple trough sits 28.5 mV
       (typical) and 22.3 mV (slow) below the new VREF against thresholds of
       39.1 and 33.6 mV, about 2.8 sigma of the comparator's offset
       (sigma 3.84 mV from 40 seeds). With a -12 mV offset at typical the
       boost fired and the overshoot was 168 %. At ff, -20 C and 1.26 V
       (inside the specified ranges, not a locked corner) the threshold is
       30.6 mV and the boost fired every period for 445 us.
     - medium
     - Open. Gating the boost off below about 5 uA of load (from itrack)
       would remove this case and allow a lower threshold for case 24.
     - ``stability`` at 1 uA (make light: 0.19 % at typical in the high
       range with the boost off; the low-range runs stopped, see the README)
   * - 26
     - The memory source on the zero node lengthened the cycling after the
       step (surrogate: recovery 3.9 us with it, 1.85 us without, droop
       92.4 and 90.0 mV).
     - low
     - Not changed in this revision. The converter now also feeds the tail
       and zero bias during a droop, which shortened the cycling by about
       1 us in a converter run; the memory source should be tried without.
     - ``step`` (step_recovery)
   * - 27
     - The control loop document cited a design note that did not exist,
       claimed that the OTA is fast after a step down, and gave thresholds
       from a different crossing of the comparator output.
     - low
     - The design notes now hold the load step droop, the claim is
       replaced by the rise half, and the document says which crossing its
       thresholds come from.
     - this document

Simulation cost
---------------

These cases were found while the cost of CI was measured against the landing
limit. They were worked through on runs of the converter and were not put to
an independent reader.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - CI time against the landing limit. The landings up to commit
       c082233 took 6,080 to 6,425 s against 7,200 s, with the wake bench,
       the drawn core and the model bench still to come. Nearly every time
       point sits at the step bound, and every larger bound that was tried
       stopped on the OSDI NaN in the VCO's squarer.
     - high
     - Partly. Stress starts at full supply with en low, restart takes
       0.5 ns and quiescent 1 ns (design notes, stress from the natural
       operating point, step bounds of the other benches). The bound of the
       step, start-up and stress benches is held by the squarer's
       regenerative flip, which no wire estimate removed; its 20 fF
       capacitors (design notes, squarer capacitors) were not tried at
       larger bounds. The room left is in the README (simulation cost).
     - the ``.ci/run`` of commit 72304cf (43 minutes on that machine,
       about 112 at the cost of a point in earlier CI runs; README,
       simulation cost)
   * - 29
     - A wire load of 3 fF on every net: the S3A latch falls into its off
       state as module B's bottom plate lifts, S3A never closes in the low
       range, the clock runs 2.3 times faster and the efficiency at 50 uA
       falls from 73.4 to 62.1 % at typical.
     - high
     - Open. The schematic carries 1 fF on every net; the drawn driver's
       extracted nets decide whether the latch needs a stronger kick or a
       weaker hold.
     - ``efficiency`` and ``convert`` on the extracted driver (not drawn
       yet); scratch ``reg`` runs at 50 uA (design notes, wire estimate and
       step bound)
