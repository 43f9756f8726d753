Design notes
============

Each note records a failure met while building the converter, its cause and
the fix that the circuit now carries, or the state in which it was left.

Converter transient stops with "timestep too small"
---------------------------------------------------

The first runs of the whole converter stopped with "timestep too small" within
0.1 to 40 us at every corner. The stop is a NaN, not a step-size limit.
ngspice 45 evaluates the OSDI PSP103 devices at the raw Newton iterate with no
voltage limiting. When a step of a few nanoseconds lands on a VCO edge, Newton
carries the edge through about fifteen gates in one solve and throws a
high-impedance node past 100 V. PSP103 returns NaN near 1e6 V, every retry at
a smaller step starts from that NaN, and the step falls to its floor. The node
named in the error is only the first in node order. In the first driver the
nodes thrown first were the midpoints between a vdrv-gated cascode and a
pulse device and the floating latch nodes.

The driver was rebuilt without cascodes, pulse chains or replicas (316 to 117
MOS, see the gate driver document), which halves the cost of a time point.
The stop remains at a lower rate. Runs of ``convert`` with the new driver and
the first VCO completed at typical with step bounds of 1, 2, 3 and 5 ns (1 or
2 fF on every net for the last two), and agreed within 1.5 mV in period-average
VOUT. At the fast corner the same deck stopped at 42 ns with a 1 ns bound and
1 fF, and at 2.4 us with 2 ns and 2 fF. A slow-corner high-range run stopped
at 0.72 us with 2 ns and 1 fF and completed with 1 ns. The bound that the
benches use is given in the README with the run that chose it.

Most of the points of a converter run are spent at the clock edges, about
1,000 a period, whatever the bound. A bound of 2 ns therefore costs little at
full load, and the cost of a run grows with the number of periods it needs.

Runs that followed the NaN into the driver with over-voltage probes found
that the nodes thrown first are the stack midpoints of the NAND and AOI gates
whose static input (lr, hr, en) is off, and the coupled latches with the
large gate drivers behind them. The midpoints now carry 10 fF each, and the
latch devices were made 0.5 um long (the refresh latches and the S3A latch
are 0.13 um long since the switch order was set, see domain latch
overstress). With the reduced VCO (see below) and these changes, every ``convert`` run at the three corners completed with a 1 ns
bound, which the benches use. The same six runs with a 2 ns bound, on a
version with 1 um latch devices, stopped twice. The stop is rarer but not
gone. With the start preset in the OTA, the sign-off run with 1 fF on every
net stopped in 8 of 85 converter runs (start-up at the slow corner and at
fast in the high range, the step at fast and slow and ``reg`` at 10 uA at
fast in the low range, and stability at 100 uA at typical and slow in the low
range).
Four of them were rerun with 2 fF on every net: three completed and the
fourth stopped later (start-up at fast in the high range, at 30.6 us instead
of 25.2 us). A whole sign-off run with 2 fF then stopped in 11 of its first 55
converter runs, among them ``convert`` at the slow corner in the low range,
which completes with 1 fF. The stops move with the per-net capacitance
rather than going away, so the benches keep 1 fF, and a run that stops is
recorded with its cost.

With the switch order of the present driver (see domain latch overstress)
``convert`` at typical in the low range stopped at 2.7 us and the 100 uA runs
of ``reg`` and ``ripple`` at typical and fast in the low range stopped within
the first 1.6 us, all with the 1 ns bound. With a 0.5 ns bound all of them
finished, at about a third more CPU time, since a run at 50 uA and above is
mostly clock edges. The benches that start settled at 50 uA and above
(``convert``, ``efficiency``, ``ripple``, and ``reg`` and ``stability`` at
100 uA) therefore take 0.5 ns, and the longer benches keep 1 ns, where the
bound would cost up to twice the time.

Later every converter bench took 0.3 ns, which finished 13 of the 14 step,
start-up and stress runs that had stopped at 0.5 or 1 ns (README, simulation
cost). That made CI take 107 minutes (the CI run of a596929). On the revision
with the idle holds on every latch and the 10 fF stack midpoints of the VCO,
the benches that start settled and see no load edge were run again at 0.5 ns
at every corner outside CI (``signoff sim`` of ``convert``, ``reg`` and
``stability``; the decks of ``efficiency`` and ``ripple`` are those of
``convert`` and of ``reg`` at 100 uA under another title, and were not run):
all 36 runs at 10 to 100 uA finished, and so did the 12 high-range runs at 50
and 100 uA again at 20 periods (see loop settling below). Every figure
equalled the 0.3 ns sign-off run of 82675be within 0.001 mV or 0.005 % (the
refused mismatch sample was refused again), and a 10 uA run cost about a third
less (816 against 1,205 CPU s at typical in the low range, side by side on a
loaded machine). They take 0.5 ns now. ``step`` at 0.5 ns stopped on the NaN
in two of its six runs, each soon after the load edge (slow, low range, 2.2 us
after it; typical, high range, 1.1 us after it; the other four were then ended
by hand), so it keeps 0.3 ns, as do ``startup``, ``restart``, ``stress`` and
``quiescent``. Measured beside it on ``convert`` at typical (one thread each):
reltol 1e-3 instead of 1e-4 halves the points (23,707 against 50,932) but not
the time (553 against 541 s), since each point then took twice the time; over
1.5 us of the same run KLU spent 69 s against 74 s for the default solver, and
90 % of either is the load of the PSP103 devices (about 3.4 ms a Newton
iteration for the converter's 282 transistors and its other devices). The
benches keep the default solver and reltol 1e-4.

VCO started from its symmetric point
------------------------------------

While en was low the ring pull-downs were starved off and every ring node
drifted high, so the ring restarted from its symmetric point and hung there.
A small NMOS now holds ring1 low while en is low, so the ring restarts from a
defined edge.

Refresh switch on while the converter is disabled
-------------------------------------------------

The refresh latch of each bootstrap domain was set while en was low. After a
restart with charged plates, the first S2 phase lifted cb_x to VOUT while the
refresh switch still tied boot_x to vdrv, and the domain collapsed to about
0.7 V for that half period. In the rebuilt driver the refresh latch follows
the decode of S4x, and S4x is closed while en is low, so the refresh switch is
closed only while its bottom plate is held at vss.

OTA zero resistor orientation
-----------------------------

With the OTA driving the VCO, the run stopped within 4 us while the zero
device had its drain on the integrating capacitor. Swapping its drain and
source (the device is symmetric and sits at zero drain-source voltage) let the
OTA and VCO run 10 us together.

Control voltage kicked by the VCO
---------------------------------

At high frequency vctrl saw only the OTA output, the zero resistor and a few
femtofarads of wire, while the gates of seven starving devices couple every
ring edge into it. A 0.2 pF ripple capacitor from vctrl to vctl now holds the
node; with the zero resistor it adds a pole that tracks f_sw at about twice
its value, above the loop crossover. It is now 1 pF (see loop settling below).

Package inductance without decoupling
-------------------------------------

With the supplies fed through 1 ohm and 1 nH and only device capacitance on
the pins, each switching edge rang the supply nodes at tens of gigahertz. The
converter now carries MIM decoupling of 20 pF on vin and 10 pF on vdrv and
vctl. A VCO run with a plain 10 pF capacitor on vctl ran 30 us where it had
stopped without one. With the MIM unit in its place the VCO alone still
stopped at some control voltages, so this is not the whole cause of the stop
above.

OTA floor current at the fast corner
------------------------------------

The floor device of the OTA tail was first one ``w=1u l=2u`` NMOS copying the
bias diode. At ff and 85 C that device leaks 6 nA with its gate at vss, and
with nbias applied it carried 14.6 nA, against a floor of at most 5 nA. Long
channels leak more than short ones in this kit, and narrowing the long device
to 0.3 um still left 7.5 nA. The floor device is now ``w=0.3u l=0.13u``. A hand
run of the bias block with candidate floor devices at 0.4 V drain gave
0.03 nA (typ), 0.9 pA (slow) and 0.58 nA (fast); the run is not kept in the
repository.

High-range start-up overstress
------------------------------

In a block run of the tile and the first driver at the fast corner, enabling
the high range with VOUT and both flying capacitors empty pulled cb_b to
-0.73 V through the series string in the first phi2 cycles, and S4B, the S2B
PMOS half, the refresh switch and the domain B cascodes saw up to 2.0 V for
three periods. The low range peaked at 1.58 V in the same run. A review of the
new driver's plan showed that a slew-limited S1 gate alone does not bound the
charge moved in a long phase (cb_b at -0.88 V and 2.13 V on S4B with 0.5 us
phases). The converter now limits the S1 turn-on with a 10 us ramp, starts
in the 2:1 configuration in either range until the ramp is up, and has 32 um
S4A and S4B. The stress row now checks all six terminal pairs of every device, bulk
included, against the kit's 1.6 V. In the sign-off run of this revision the
low range at the fast corner still reached 1.71 V, on the drain-source pair
of a PMOS in domain A's refresh latch, which points to the domain swing
growing while its plate is pulled below vss and the refresh switch is closed
(case 11 of the driver review). The high-range run did not finish within its
30-minute bound. The overstress is open.

Slow-corner operating point
---------------------------

At ss and -20 C the operating point of the converter failed (gmin and source
stepping, then the transient operating point), with the first and the new
driver alike. The same deck failed at tt and -20 C and at ss and 27 C, and
passed at tt and 27 C with 1.14 V. The cause is a set of VCO nodes that, with
en low, are joined to the circuit only through transistors that are off (the
starved tails, their stack midpoints and the ring nodes behind them). At the
slow corner their leakage conductance is far below 1e-15 S and the matrix is
nearly singular. 1 Tohm from every node of the VCO to vss was enough for the
operating point to converge. The sign-off settings now add 1 Tohm on every
net (rshunt=1e12), a current of at most about a picoampere per net, and the
slow corner runs.

VCO reduced and its squaring edge
---------------------------------

The first VCO had stacked NMOS tails in every ring stage, a starved squaring
inverter whose output took 140 to 225 ns to cross at 32 kHz, and four-stage
delay chains for the dead time (83 MOS). In the converter at the fast corner
its squaring edge was where the transient stopped (42 ns with a 1 ns bound,
4.5 us with 2 ns). The ring keeps its five starved stages and now has single
tail devices, starvers of l=0.5 um, a squaring stage with hysteresis whose
output snaps in about 1 ns whatever the slope of the ring, three-input NAND
gates for the non-overlap and one slow inverter for each dead time (60 MOS,
with the itrack limit below).
The same converter deck then ran 6.5 us at both bounds, and the two runs
agreed within 0.01 mV. Block runs gave dead times of 1.7 to 2.4 ns over the
corners, a top of 64 MHz at the slow corner with vctrl at 0.1 V, and 2 nA of
supply current with en low at typical (604 nA before). A relaxation
oscillator of 44 MOS was also built but not adopted, because the
specification names a starved ring.

At the fast corner the ring stalls with vctrl within about 15 mV of vctl, as
the first VCO did, with one phase left high; it still runs at 9.5 kHz with
vctrl at 1.245 V. The floor of under 15 kHz is met by stopping, which is not
a clean floor. This is open; a deliberate small floor current is the
candidate fix.

Control loop locked at the top of the VCO range
-----------------------------------------------

A hold that took vctrl to vss while en was low was added so that the
converter would restart with short phases. In a settled high-range run at
typical, the 1 ns en pulse at the start of the bench pulled vctrl down by
90 mV (for a nanosecond vctrl sees only the 0.2 pF ripple capacitor, since
the 10 pF integrating capacitor rides on the zero node), the VCO sped up,
itrack and with it the OTA tail grew past what the OTA's 4/5 um PMOS load
mirror can source, and the tail then held vctrl low. The VCO ran at about
70 MHz and VOUT climbed to 0.77 V with the loop locked. The same lock can
follow any cold start, where vctrl begins near vss. The hold is removed, and
the enable switch of the itrack copy is now a 0.5/1 um device, meant to hold
itrack below what the load mirror can source. It does not (see OTA and VCO
locked at the top of the range).

Start-up runaway and stall
--------------------------

A run of ``startup`` at typical in the low range showed the converter fill
and then lose its clock for good. The supply ramp
left vctrl near vctl, and the zero node of the PI network followed vctrl up
the ramp. The OTA, seeing VOUT far below VREF, pulled vctrl down with its
whole tail; since the tail is itrack, the pull grew with the frequency, and
vctrl ran from 0.96 V to 0.2 V in about 0.4 us (65 MHz). VOUT overshot to
0.55 V within a few periods, and the OTA then drove vctrl back to vctl within
50 ns, where the ring stops. With the ring stopped, itrack is zero and the
tail is only its floor, which is 0.03 nA at typical (the floor must stay under
itrack at 1 uA at the fast corner, see OTA floor current at the fast corner),
so vctrl stayed at vctl for the remaining 25 us while VOUT fell to 0 V under
the 50 uA load. In a trial with a 3 nA floor (``w=1u l=2u``, 12.7 nA at the
fast corner, so not kept) the floor brought vctrl back and the same cycle
repeated every 9 to 15 us.

Both slews happen on the 0.2 pF ripple capacitor and not on the 10 pF
integrating capacitor. The zero resistor is a PMOS in weak inversion at zero
drain-source voltage, whose current saturates at about 0.44 itrack once the
voltage across it passes a few U_T, while the OTA can deliver the whole
itrack, so the rest charges the ripple capacitor at about 0.56 V per clock
period. The load step relies on the same slew for its quick response, so the
ripple capacitor was not enlarged then. It was enlarged later to 1 pF for the
settling of the loop at 100 uA (see loop settling, droop and mismatch).

The start is now held at a preset (see the control loop document, section
Start). Until the soft start is done, vctrl is held at the gate of a copy of
four starving devices fed from the bias reference, the zero node is held at
vctl and itrack is taken away from the tail, so the loop starts near 7 MHz at
typical with its integrator charged to the same point. A first cut with a
copy of one starver and a 1 pF soft-start capacitor never took hold (vctrl
followed the supply ramp). With 4 pF it reached only 0.98 V of its 0.87 V
point at typical and 1.11 V of 0.75 V at the slow corner before the release.
At typical the clock then ran away once more, and at the slow corner the ring
never started. With the copy of four starvers
and 2 pF (runs with the 3 nA trial floor), vctrl followed the preset from
10.4 us at typical and was held at 0.70 V from 11.3 us at the slow corner. The figures of ``startup`` are in the
README.

Loop settling, droop and mismatch
---------------------------------

With the 0.2 pF ripple capacitor, several 100 uA runs never settled: at the
slow corner in the low range vctrl still moved 5.3 mV over the last eight of
sixteen periods, and nine of the twelve 100 uA mismatch samples had period
averages stepping by up to 13 mV. Their clock periods showed the cause. At
typical in the low range the nominal run settled to a steady 365 ns period,
while sample 6 ran 249 to 435 ns in no fixed pattern and the slow-corner run
194 to 267 ns. The pole of the ripple capacitor and the zero resistor sat
near three times f_sw, so the proportional path passed the output ripple of
each period to vctrl (about 40 mV of ripple, a gain near 1.2 and 32 mV of
vctrl for each factor e of frequency) and the clock steered itself within
each period. With 1 pF the pole sits near half of f_sw at every load. In
scratch runs of the same benches the slow-corner run settled (0.57 mV error,
period 221 ns) and five of the six low-range samples settled (0.41 to
1.85 mV); the sixth still rang at half the switching frequency, decaying. With
2 pF all the samples that completed settled, but the load step drooped
212.8 mV at typical in the low range, against 137.6 mV with 1 pF and 130.1 mV
with 0.2 pF, so the converter carries 1 pF. In the sign-off run of the present
revision (the switch order of the driver and a 0.5 ns bound for these runs)
the 100 uA runs settled at every corner, and 9 of the 12 mismatch samples
settled (0.13 to 4.12 mV); sample 1 in the low range was still stepping by
1.23 mV, and sample 5 stopped on the NaN in both ranges.

In the sign-off run of 82675be (0.3 ns, sixteen periods at 100 uA) sample 3
in the high range was refused: its period averages of VOUT agreed within
1 mV, but vctrl still moved 1.34 mV over the last eight periods. Each
high-range run at 100 uA opens with VOUT lifted by 13 to 27 mV in the
second and third periods, since the settled start may set only the plate
voltages that en low leaves, and the loop then rings for about ten periods;
sample 3 rang most. Run for 20 periods, the same sample settled (2.25 mV,
vctrl within 0.4 mV over the window), so the steady bench now takes 20
periods at 50 and 100 uA in the high range and keeps 16 in the low range.

The droop stays above the 100 mV limit. At 10 uA the half period is about
1.85 us, longer than the 1 us load edge, so the droop is set by how soon the
proportional path brings the next edge. In the 0.2 pF run the next edge came
1.4 us after the last one, VOUT lost 0.25 V/us in the meantime, and the
loop then ran in bursts for several microseconds (edges 0.9 us apart instead
of the 0.37 us that 100 uA needs) while the 10 pF integrator moved vctrl
down by one decade of frequency. The large-signal path of the control loop
document now answers such a step (see load step droop below).

Domain latch overstress
-----------------------

The stress row reached 1.71 V (low range) and 1.78 V (high range) at the
fast corner, on the drain-source pair of the PMOS of the refresh latch of
domain A and of domain B. A trace of the stress bench showed that the peak
comes in steady switching at 100 uA, at every phase start, and not from the
start-up. Block runs of the tile and driver with ideal phases reproduced it
(1.71 and 1.78 V, and 1.71 V at typical in the high range) and listed the
switch turn-on times. At phi1 in the low range S1A closed 0.14 ns ahead of
S2A, lifted the floating bottom plate cb_a by 0.7 V in 0.15 ns (0.19 V above
VOUT), and the held low node of the refresh latch, coupled to the static g4a
and held only by a 0.5 um latch device, fell 0.5 V behind cb_a to the
junction clamp. boot_a minus that node then stood across the off PMOS and
the gate-source pair of the other PMOS. Every phase start had the same
order: S3B ahead of S4B, S1B ahead of S2B, and in the high range S1A and S1B
ahead of S2A and S2B, and the PMOS half of S3A and S5 ahead of S4B, so both
domains were thrown up and down at every edge.

A capacitive latch cannot both follow a fast bottom-plate move and be
flipped by an input edge of the same speed, since both act through the same
capacitive divider and device current. The fix sets the order and shortens
only the latches that hold a state while their plate moves. Attempts, in
block runs at the fast corner:

1. Top-plate and stitch switches behind a delayed turn-on, with every domain
   latch at 0.5 um: 1.54 V (low range) and 1.67 V (high range), the S2B
   move of 0.7 V still too fast for the refresh latch of domain B.
2. The same with a weaker pull-up in the domain inverters of S2A and S2B,
   to slow their turn-on: 1.62 V, and 1.69 to 1.78 V when weakened further,
   because S2B then closed after S1B again.
3. The delayed turn-on with every domain latch at 0.13 um: 1.45 to 1.56 V at
   every corner. The review of this cut (design review, switch order review)
   found latches that missed slow range and en edges, and in a converter
   sign-off run of it five of the six ``step`` runs stopped on the NaN (the
   sixth had not finished when the run was stopped).

The converter carries the third attempt with the S2A and S2B latches back at
0.5 um, since they flip at every edge of their own phase, and with sharp
edges into the short latches: Schmitt triggers on en and on the soft-start
ramp, and pull-up stacks of twice the width in the g4a and g4b decode. The
low-range path of g4a is wide so that S4A leads S3A. Block runs gave at most
1.47 V (low range) and 1.54 V (high range) at every corner, and 1.57 V in an
empty start with the driver's own soft start at the fast corner. The stack
nodes of the four new series devices carry 10 fF like the other stack
nodes; without them ``convert`` at typical in the high range stopped on the
NaN at 0.43 us. The driver has 145 MOS.

Load step droop
---------------

At the fast corner in the low range the 10 to 100 uA step drooped 183.5 mV
(``step`` at the 0.3 ns bound, step 47 % into a clock period). The step
landed 0.55 us before a phi1 edge, and the phase after it lasted 1.15 us
while vctrl moved by only 60 mV, because the OTA's tail was the 50 nA of
itrack at 10 uA. VOUT fell to 0.334 V before the next edge, then vctrl
snapped down and the clock burst. The fix is the large-signal path of the
control loop document. Attempts, each a scratch run of the converter at the
fast corner in the low range with the step placed 5 to 12 % into a clock
period (three estimated periods of lead-in) unless it says otherwise:

1. A window comparator with 1:4 mirrors (thresholds 45 to 60 mV) sinking
   1 uA from vctrl on a droop and sourcing 0.8 uA on a rise: 142.3 mV
   (``step`` with 11 periods of lead-in). The comparator took about 0.3 us
   to switch, and after the first burst of edges VOUT swung between
   0.36 and 0.57 V for several microseconds, because each boost moved only
   the ripple capacitor and vctrl sprang back to the integrator's old value.
2. The same with the zero node held at vctl while either boost acts and
   boosts of 7 and 5 uA, so that every move is kept on the integrating
   capacitor: 144.0 mV, and the two halves drove each other in a limit
   cycle of 1.6 us.
3. A faster comparator (1:3 mirrors on 1 by 1 um devices and a 180 nA
   tail), the droop half alone, and a 0.3 uA source into the zero node:
   92.6 mV, and 101.9 mV with the step 5 % into the period (``step``,
   8 periods of lead-in). The same with a rise half sourcing 0.8 uA gave
   116.4 mV and a limit cycle. With the droop half alone the step down from
   100 to 10 uA stayed 50 to 80 mV high for the 12 us of the run, because the
   OTA slows as the frequency falls.
4. The third attempt with 1.5 uA fed into the OTA's itrack input while the
   droop output is asserted, so that the tail and the zero bias follow the
   burst: 89.4 mV, and VOUT settled about 1 us sooner. In the high range at
   the fast corner 91.2 mV, recovery 2.4 us, and back within 25 mV 7.7 us
   after the step down; at typical in the low range 91.5 mV, and the step
   down still did not settle within 12 us.

The converter carries the fourth attempt with a rise half that sources only
0.3 uA into vctrl. In a scratch run from 100 uA at the fast corner in the low
range it brought VOUT within about 25 mV of setpoint in about 6 us after the
step down, and on the step up it gave 92.4 mV with the same settling as the
fourth attempt. After the step up, VOUT still swings by about 70 mV for 2 to
4 us while the integrator catches up, and the droop leaves less than 10 mV
of margin at the fast corner when the step lands just after an edge.

In the sign-off run of this revision the droop is 100.6 to 108.9 mV at
typical, slow and fast in the low range and at fast in the high range, so
the row stays unmet after the four attempts above; the comparator's node
capacitors, added against the NaN stops, cost about 10 mV of it. Recovery
after the step up is 1.3 to 3.4 us at every corner. After the step down VOUT
is back within 25 mV in 3.3 to 8.3 us, except at the fast corner in the low
range, where it was still more than 25 mV high after 12 us. The next
candidates are a comparator that reaches its threshold sooner without the
capacitors (a larger tail instead), and a larger output capacitor, which
would shrink both the ripple and the droop rate.

VCO dead-time node kicked above vctl
------------------------------------

The stress row gave 1.631 V at the fast corner in both ranges on the
drain-source pair of the dead-time inverter of the VCO. A block run of the
VCO, loaded by the driver's inputs, reproduced it and showed that the kick
comes at the end of phi2: phib2 rises and couples into lateb1 through the
NAND gates that lateb1 drives, and the 0.15/3 um pull-up cannot hold the
node. The fall of phi1 also pulled lateb1 0.28 V below vss and put 1.54 V on
the gate and source of a NAND device. A stronger split pull-up changed
almost nothing (1.586 V). Each dead-time node now carries 10 fF to vss, and
each pull-up is 1 um long to keep the dead time. In the block runs the
largest pair fell to 1.386 V, the dead times are 1.8 to 2.7 ns at every
corner, and the frequency is unchanged at every vctrl.

Quiescent current at no load
----------------------------

The quiescent bench waited for two clock periods, but at no load the loop
drives vctrl to vctl and the ring stalls at every corner, so no run in CI
gave a figure. The bench now starts at the setpoint with vctrl at vctl and
runs 8 us, and the measurement takes the DC input current over the second
half of the run, refused unless the two halves of that window agree within
2 % and the clock has no edge there, and prints the VOUT drift. A 1 ns pulse
on en, as in the settled start, took 60 mV from the driver's soft-start
capacitor, whose recharge still showed in the vdrv current after 8 us, so
en rises at once in this bench. Before the window comparator of the control
loop the current was 0.093 uA at typical in either range and 0.63 uA at the
fast corner, where VOUT drifted up by 0.34 mV/us, so at the fast corner a
converter with no load at all cannot hold the setpoint.

Start point at crossed corners
------------------------------

The settled benches took their corner from the supply alone. At ss with
1.26 V and -20 C (a crossing run outside CI) the low-range ``convert`` run
was taken for the fast corner and started vctrl at 1.061 V, the clock stopped
after one edge and VOUT fell to 0 V, which the measurement refused. At ff with
1.14 V and 85 C in the high range the run was taken for the slow corner and
started at 0.707 V, and the loop settled at vctrl 0.414 V, a 71.8 MHz clock
and VOUT 0.746 V. The settling check accepted this as an error of 46.06 mV.
The benches now read the process from the kit's PMOS oxide factor and scale
the clock estimate with the supply headroom and the MIM density, which leaves
every estimate at the locked corners unchanged. Every crossed corner then
started within 5.4 mV of its settled vctrl and met the 25 mV limit. Only
temperature is out of reach of a ``.param``, so an ss corner at 85 C or an ff
corner at -20 C would start about 90 mV off.

OTA and VCO locked at the top of the range
------------------------------------------

The run above that settled at 71.8 MHz is a second equilibrium of the loop.
Block runs of the bias, OTA and VCO with VOUT held at 0.746 V against
0.70 V and vctrl started at 0.41 V held vctrl at 0.37 to 0.48 V at every
corner, with the clock at 52 to 85 MHz and itrack at 12 to 16 uA, against
the few microamperes that the VCO's itrack limit was meant to allow. Both
input devices of the OTA were in triode, so the 46 mV of error no longer
moved vctrl. The low range escapes it.

An ordinary start enters it at slow transistors, 1.14 V and 85 C in the
high range. The soft start holds VOUT at 0.515 V (100 uA) and 0.541 V
(50 uA), and the release meets an error of 0.16 to 0.19 V. The OTA pulls
vctrl down with its whole tail, the ring speeds up and the tail, which is
itrack, grows with it. ``enable`` (en rising over an empty output with the
supply up, row vout_error_after_enable) gave 43.59 mV at 50 uA and 32.48 mV
at 100 uA against 25 mV, with vctrl at 0.387 V and the clock at 44 MHz. The
converter benches ran at the locked corners only, where ss is at -20 C,
and the settled ones never pass through the release.

Cause: the 4/5 um PMOS load carries half the tail, and at a few
microamperes its source-gate voltage drops the mirror node below what keeps
the input devices in saturation. The tail node, the mirror and vctrl then
sit together near 0.38 V (block run at slow transistors and 85 C: 0.370,
0.382 and 0.388 V), and the OTA's output current changes sign with vctrl
instead of with the error. A DC sweep of vctrl on the bias, OTA and VCO
blocks with VOUT 20 mV high found the OTA pulling vctrl down for every
vctrl from 0.39 to 0.72 V at slow transistors and 85 C, where itrack is
4 to 9.6 uA, and a stable zero of its output current at vctrl 0.36 to
0.48 V at each corner swept (the three locked ones, slow transistors at
1.14 V and 85 C, fast at 1.14 V and -20 C) for VOUT 5, 20 and 46 mV high.
The same sweep put itrack at vctrl 0.1 V at 10 uA (slow transistors, 85 C)
to 17 uA (fast), not the 6 to 9 uA of the hand calculation above, so the
enable device is no limit that the old load could carry.

Fix: the load mirror is 10/2 um, a W/L of 5 against 0.8 in the same area,
so its source-gate voltage at the largest itrack leaves the input devices
in saturation. The same sweep finds no zero below 0.97 V at any of those
corners and errors (the first zero is the OTA's balance with VOUT held
high, at the slow end of the range), and transient block runs started at
vctrl 0.1 and 0.41 V with VOUT 10, 46 and 100 mV high rose to 0.82 V or
above at each of those corners. With vctrl held at 0.8 V the input offset
that the load gives fell from +4.7 mV (slow transistors, 85 C) and +5.1 mV
(typical) to +0.03 and -0.05 mV; at 0.6 V, where the old load gave no
balance within 30 mV, it is -2.3 and -3.7 mV. The transconductance is
within 4 % of the old (9.0 and 36 uS at 0.8 V). ``enable`` then gave
0.26 mV (50 uA) and 0.02 mV (100 uA), with vctrl settled at 0.785 and
0.742 V 4 to 6 us after the release. A lower itrack limit was not taken: the old load already
turned the OTA's sign at the 4 uA that vctrl 0.72 V gives at slow
transistors and 85 C, and the 100 uA point there settles at 0.742 V, where
the sweep gives 2.1 uA.


VOUT high at 1 uA at the fast corner
------------------------------------

``reg`` at 1 uA at the fast corner in the low range (``make light``, 1 ns
bound) settled 16.5 mV above setpoint, with vctrl at 1.2115 V, 48.5 mV
below vctl. vctrl did not move over the last eight periods although the
error was 16.5 mV, so the OTA's output was at the top of its swing, and the
starved ring at ff and 85 C still ran fast enough there to give more than
1 uA. VOUT rose until the tile's output resistance at that clock matched
the load. In the ``stability`` run of the same point the
+10 mV reference step moved vctrl down by only 4 mV and VOUT by 9 mV, which
is the same saturation. The row is met with 8.5 mV of margin. Open: a ring
that stops further below vctl at ff (a longer starving device, or a second
device in series with it) or an OTA output that reaches vctl would take the
error back to a few millivolts.


Converter shorted while en is low
---------------------------------

A deck that started from the natural operating point with en low and VOUT
charged to 0.50 V (typical, low range, no ``.ic`` on any latch, plate or boot
node) showed VOUT falling to 1 mV within 0.2 us. At that operating point S2B
and S3A were closed and several domain latches sat at mid-rail, so VOUT was
shorted to vss through them and the bottom-plate switches that en holds
closed. In the high range four latches sat at mid-rail (g2a at 1.15 V, g2b at
1.05 V) and VOUT fell to 0 V as well. The coupled latches take their state
only from input edges, and with en low no edge arrives. The settled benches
hid it, because their ``.ic`` lines set every latch to the state that en low
is meant to leave.

A reset of the switch latches driven from the refresh latch, as first
planned, was still on when the first phi1 came 0.3 ns after en (g4a falls
about 1 ns after en), ate that edge and left the S2A latch at mid-rail for
about 1.5 ns. In the high range a missed S2B edge followed by an off edge on
a latch already off put 2.02 V on the sw_b devices. A reset weak enough to
let an edge through could not flip a latch that powered up wrong, because
the latch pull-ups carry up to 155 uA at the fast corner.

Each latch is now held in its idle state by a device that conducts only
while the latch's own input is at its idle level (see the gate driver
document, idle state), so the hold never opposes a kick and draws no static
current. In block runs with en low, VOUT given by ``.ic`` only, every switch
but S4A and S4B was open at every corner in both ranges, and VOUT fell by at
most 0.1 mV in 2 us (off-switch leakage at the fast corner). Latches started
in the opposite state had every switch gate off within 3.3 ns. The
``restart`` bench now starts from the natural operating point with en low
and VOUT charged, and its rows are in the README. The driver has 153 MOS.

With the holds and the window comparator of the control loop, converter
runs at the fast corner stopped on the OSDI NaN at the 0.3 ns bound far more
often than before: ``ripple`` in the low range at 2.45 us, ``step`` in the
low range at 40.9 us, ``restart`` in the high range at 2.31 us, and ``convert``
at the crossed corner with fast devices and opposite passives in the high
range at 7.18 us. ngdebug named only vin_line, the first node in order.
Attempts:

1. 10 fF on the comparator's nodes, which carry tens of nanoamperes (tail,
   both mirror diodes and both outputs): ``ripple`` finished (46.5 mV), the
   ``restart`` stop moved from 2.31 to 6.51 us, and two of four step runs
   of the sweep at the fast corner still stopped. The capacitors also
   slowed the comparator, and the droop at the fast corner rose from about
   92 to about 105 mV.
2. The smallest MIM unit (2 fF) on the three hold nodes between a cascode
   and its hold device, the kind of node where the first driver stopped:
   ``convert`` at the crossed fast corner in the high range finished
   (3.53 mV), and ``convert`` at typical stayed at 1.16 and 2.63 mV, so S3A
   still closes in every phase.
3. ``convert`` at the fast corner in the high range, which stopped at
   3.04 us in the sign-off run of commit 98c34bf, was repeated with every
   node saved from 2.95 us. Nothing was outside the rails at the last
   accepted points, and only the VCO's squarer was switching there (sqb
   rising, sq and the midpoint of the phase-1 NAND falling). With 10 fF on
   the three weakly held stack midpoints of the squarer and the phase NANDs
   (sq_dn, nand1_a, nand2_a) the same run finished, and ``convert`` at the
   fast corner gave 1.99 mV (unchanged) and 3.53 mV in the high range.
   In the sign-off run of commit 82675be every converter run finished
   except the start-up at the fast corner in the low range, which stopped
   at 15.78 us during its settling. In ``make light`` the ``reg`` run at
   1 uA at typical in the low range, which had stopped at 107.5 us before
   these capacitors, finished.

Runs at their time-outs
-----------------------

The ``.ci/run`` of commit 1d43cd1, on 8 cores with nothing else running, ended
SIGNOFF FAIL: the high-range ``stress`` run had not finished when its
40-minute time-out struck, and the slowest ``step`` run (slow corner, high
range) took 44 minutes against 45. The same decks had taken 32 and 37 minutes
in the sign-off run of 82675be; this time the step and stress runs took 14 to
20 % more CPU time for the same points, so the machine was slower. The
time-outs had been set near the runs' lengths on a fast day. Fix: every
converter bench's time-out is now at least about twice its longest run in that
CI run. A shorter stress deck was tried as well (supply ramp of 2 us instead
of 10 us with en low, 21.5 us instead of 30 us, the same 18 us after en): its
high-range run stopped on the OSDI NaN at 17.44 us, during the start-up after
en, at the 0.3 ns bound after 1,700 s. The 30 us deck, which finished in both
ranges in the sign-off run of 82675be, stays, with a 60-minute time-out.

Wire estimate and step bound
----------------------------

The landings up to commit c082233 took 6,080 to 6,425 s of CI against the
7,200 s landing limit, and nearly every time point of a converter run sits at
the step bound between clock edges. A heavier per-net wire estimate with a
larger bound was tried first on the hardest runs, with ``signoff sim`` and
scratch copies of the configuration:

.. list-table::
   :header-rows: 1

   * - Estimate and bound
     - Run
     - Result
   * - 5 fF, 1.5 ns
     - ``reg`` 10 uA, typical, low range
     - stopped at 14.83 us
   * - 3 fF, 1 ns
     - ``reg`` 10 uA, fast, both ranges; ``convert``, ``restart``, fast,
       high range; ``step``, ``startup``, fast, low range
     - ``reg`` high range stopped at 2.67 us, ``step`` at 43.34 us and
       ``startup`` at 21.59 us; the other three finished
   * - 3 fF, 0.7 ns; 5 fF, 0.7 and 1 ns
     - ``reg`` 10 uA, fast, high range
     - finished (2.62, 3.36 and 3.36 mV against 3.09 mV at 1 fF)
   * - 3 fF, 0.5 ns
     - ``step`` typical high range, ``startup`` fast low range
     - finished

Three of the stops were followed (``reg`` at 14.83 and 2.67 us and ``step``
at 43.34 us, each rerun with every node saved from a little before the
stop), and each ended in the same place: the VCO's squarer in its regenerative flip, sq falling and sqb
rising (or the reverse) between ring edges, with the rest of the converter
quiet. ngdebug named only vin_line. A scratch run with 10 fF on sq and sqb
and 1 fF on every other net still stopped at 1 ns, in the squarer again
(``step`` fast, low range, at 40.23 us; ``startup`` fast, low range, at
9.94 us, with steps of 0.2 to 0.5 ns just before the stop), so a larger
capacitance on that pair alone does not free the bound either.

A heavier estimate also broke the converter. With 3 fF on every net the S3A
latch (sw_c_t and sw_c_c, which sit in module B's bottom-plate domain) fell
into its off state as that domain lifted, so g3a followed cb_b and S3A never
closed in the low range. Module A's top plate then no longer discharged into
VOUT (ct_a stayed above 0.62 V, against 0.39 V with 1 fF), the loop ran the
clock 2.3 times faster for the same load (323 against 731 ns at 50 uA, typical), vctrl sat
36 mV lower and the efficiency at 50 uA fell from 73.4 to 62.1 % (scratch
``reg`` runs at 50 uA, typical, low range, with the input currents of the
three supply pins). The high range, which does not use that latch, kept its
clock. The drawn driver must show that this latch flips with its extracted
nets (see the design review, simulation cost).

So the estimate stays at 1 fF on every net. The bound that each bench could
take on it is in the notes below (step bounds of the other benches).

Stress from the natural operating point
---------------------------------------

The stress bench ramped the supply over 10 us with en low before en rose,
11 of its 30 us with nothing switching at the 0.3 ns bound. It now starts from
the natural operating point at full supply with en low, raises en after
1 us and runs 18 us after it, as before. At the fast corner the low-range run
took 137,268 points against 173,572 and gave 1.5634 V, and the high-range run
1.5632 V (both 1.563 V before). No stress run ramps the supply with en low
any more, and the start-up bench, which ramps it with en following, does not
measure stress. At a 0.5 ns bound the high-range stress run stopped on the NaN at 1.49 us,
and at 0.4 ns the low-range run at 3.02 us, so the bench keeps 0.3 ns.

Lead-ins and the clock-locked step
----------------------------------

The settled start is already close to the settled state. Scratch ``reg``
runs at 10, 50 and 100 uA in both ranges at typical and slow, with the
zero node saved, started vctrl within 0.3 to 5 mV and the zero node within
0.7 mV of their settled values, and the period averages of VOUT stepped by
less than 1 mV from the third to the fifth period on. What the steady and
stability benches simulate beyond that is the eight-period window and, in the
high range, the ringing after the first periods, so none of their lead-ins
was cut.

The step bench was tried with its load step locked to the clock (latches in
the bench catch two phi1 edges after an arming time and start the step at a
set share of the measured period, the share where each run's step landed in
the sign-off run of 1d43cd1), five estimated periods of lead-in instead of
eight, and 8 us at 100 uA instead of 12. The five runs that were measured
landed at 15, 48, 20, 99 and 32 % as intended, and the droop and recovery
stayed within 0.6 mV and 0.01 us except at slow in the low range (2.99
against 2.14 us). The
high-range run at slow was refused because vctrl still moved 2.50 mV over
the four periods before the step, and the shorter time at 100 uA moved
every step-down recovery by 0.6 to 2.5 us (typical, low range: 5.80 against
8.32 us; fast, low range: back within 25 mV after 6.81 us, where it had
not been back after 12 us), because the integrator had not yet wound up to
100 uA when the load fell. The row would have changed state through the
bench, so the step bench keeps its lead-in, its 12 us at 100 uA and its
fixed step time.

Step bounds of the other benches
--------------------------------

All six ``step`` runs finished at a 0.4 ns bound, with the figures of the
0.3 ns runs to 0.1 mV and 0.01 us and the step landing within 0.5 % of the
same place in the period (typical, low range: 166,818 points in the CI run
of d1127dc against 210,567), so the step bench took 0.4 ns; at 0.5 ns two of the six had
stopped. All six ``restart`` runs finished at a 0.5 ns bound, within 0.05 us
and 0.01 pC of the 0.3 ns runs (typical, low range: 58,138 points against
72,804), so restart takes the 0.5 ns bound of the settled benches; at 0.7 ns
its high-range run at slow stopped on the NaN at 4.62 us. The quiescent
bench's ring is stalled after the bias starts, so it takes 1 ns:
8,217 points against 26,873 and 0.27174 and 0.29432 uA, unchanged. At
0.5 ns ``startup`` stopped on the NaN at slow in the low range at 13.95 us,
and at 0.4 ns at fast in the high range at 12.61 us, two runs that finish at
0.3 ns, so start-up keeps 0.3 ns.

Once the OTA's load mirror was 10/2 um (see OTA and VCO locked at the top of
the range), the step run at slow in the low range stopped on the NaN at
13.3 us at 0.4 ns, before the load edge, and finished at 0.3 ns (droop
94.6 mV, down-recovery 4.76 us), so the step bench is back at 0.3 ns.


Squarer capacitors
------------------

The CI run of commit 75c4a0f, the first with the 10/2 um load mirror,
stopped six converter runs on the NaN: the settled start at slow in the low
range at 100 uA, shared by ``reg``, ``ripple`` and ``stability`` (2.39 us,
0.5 ns bound), ``restart`` at fast in the low and high ranges (4.54 and
6.38 us, 0.5 ns) and ``step`` at fast in the high range (13.6 us, 0.3 ns).
The first, rerun with every node saved from 2.36 us, ended in the squarer's
regenerative flip again: sq falling from 1.14 to 0.50 V and sqb rising to
0.45 V over the last 14 ns, with the steps shrinking from 0.5 to 0.35 ns.
Copies of the four stopped decks with an ideal capacitor on sq and sqb:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - ``reg`` slow, low, 100 uA
     - ``restart`` fast, low
     - ``restart`` fast, high
   * - 10 fF
     - finished (0.56 mV, ripple 22.0 mV)
     - stopped at 10.4 us
     - finished
   * - 20 fF
     - finished (0.53 mV, ripple 21.6 mV)
     - finished
     - finished

The ``step`` copies were ended unfinished to free the machine for CI. The
VCO now carries a 20 fF MIM capacitor on each of sq and sqb; ``convert`` at
typical gave 0.52 and 0.14 mV with them. The CI run of commit 72304cf with
them finished all 96 runs of the spec group at the same bounds, with no NaN
stop. In that run the quiescent share of the loss at 50 uA rose from 1.79 to
2.06 uW at typical and from 2.70 to 3.53 uW at fast against the CI run of
75c4a0f, and the efficiency at fast fell from 67.1 to 65.7 %, which fits a
longer crowbar current in the inverter that sq drives, though that current
was not measured. The step down-recovery at fast in the low range, 6.77 us
in a ``signoff sim`` at 0.4 ns without the capacitors, did not come back
within 25 mV by the end of the run (11.99 us, counted to the end).
