Control loop
============

The OTA compares VOUT with VREF and sinks or sources current into vctrl, which
sets the current of the VCO's starving devices. A lower vctrl gives a higher
switching frequency and a lower output resistance. The OTA tail is itrack, a
copy of the VCO current (about 0.2 pA per hertz of the switching frequency),
plus a floor copied from the bias reference. The zero resistor is a PMOS at
zero drain-source voltage biased from a quarter of itrack, so the
proportional gain and the zero follow the switching frequency at every load.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - integrating capacitor (vctrl to zero)
     - 10 pF
   * - ripple capacitor (vctrl to vctl)
     - 1 pF, a pole near half of f_sw with the zero resistor
   * - proportional gain gm R_z
     - about 1.2
   * - itrack
     - about 0.2 pA/Hz; at most 10 uA (slow transistors, 85 C) to 17 uA
       (fast) with vctrl at 0.1 V, set by the VCO's enable device
   * - load mirror
     - 10/2 um PMOS, carries the largest itrack with the input devices in
       saturation
   * - tail floor
     - 0.03 nA (typical) to 0.5 nA (fast), under itrack at 1 uA

Large signals
-------------

The tracking loop is slow exactly where a load step starts. At 10 uA the
clock period is 3.7 us (typical) to 4.3 us (fast), the OTA tail is about
50 nA and the zero resistor saturates at about 0.44 itrack, so a saturated
OTA moves vctrl by about 50 mV/us on the 1 pF ripple capacitor. A 10 to
100 uA step with a 1 us edge takes VOUT down by about 107 mV by the end of
the edge if no clock edge comes, and one decade of frequency is 75 mV
(typical) to 90 mV (fast) of vctrl. Because the tail is itrack, the OTA
answers such a step late and then regeneratively: in the converter vctrl
did not move for 0.8 us, then ran from 1.10 to 0.89 V in 0.4 us, the clock
burst near 70 MHz, VOUT overshot to 0.75 V, the clock stopped for 0.8 us and
VOUT dipped a second time (step droop 183.5 mV at fast in the low range).

A window comparator beside the OTA gives the loop a large-signal path whose
speed does not depend on the switching frequency. It has its own tail of
about 180 nA (typical) from the bias reference and two halves. In each half
one input device's current is mirrored at three times against the other's,
so the droop output falls once VOUT is n U_T ln 3 below VREF and the rise
output once VOUT is as far above it.

On a droop three currents flow while the output is asserted. An NMOS sinks
about 1 uA from vctrl, so vctrl slews at about 1 V/us on the ripple
capacitor whatever the frequency that it is commanding, and the ring gives
its next edge within a few hundred nanoseconds. A PMOS feeds about 0.3 uA
into the zero node, so part of that move is kept on the integrating
capacitor, and another feeds about 1.5 uA into the OTA's itrack input, so
the tail and the zero bias follow the burst of edges rather than the vctrl
that the step started from. Once VOUT is back above the threshold all three
stop and the tracking loop takes over. On a rise only about 0.3 uA is fed
into vctrl, which shortens the slow tail after a step down. While the loop
is held at its start point (``ready`` low) both outputs are held off.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow
     - fast
   * - droop threshold below VREF
     - 38 mV
     - 33 mV
     - 45 mV
   * - rise threshold above VREF
     - 41 mV
     - 33 mV
     - 53 mV
   * - current out of vctrl, VOUT 100 mV low
     - 3.1 uA
     - 2.7 uA
     - 3.5 uA
   * - current into vctrl, VOUT 100 mV high
     - 0.35 uA
     - 0.29 uA
     - 0.41 uA
   * - comparator tail
     - 176 nA
     - 98 nA
     - 528 nA

The figures come from a DC sweep of VOUT on the OTA and bias blocks with
vctrl held at 0.9 V and 54 nA into itrack. The thresholds are where the
inverter output crosses half of vctl; where droop_b itself crosses half of
vctl they are several millivolts wider (55.3 mV at fast), and they grow with
temperature. The current out of vctrl includes
the OTA's own tail, which the track source has raised. Each threshold must
stay beyond half the output ripple (about 23 mV at the fast corner) plus the
comparator's offset, so that the ripple never trips it in steady switching,
and well inside the droop allowance, so that it answers a load step in time.
With VOUT at VREF both outputs are off and draw no current from vctrl, so the
window sets no offset at 1 uA, where the OTA's own transconductance is below
0.1 uS.

Each node of the comparator carries 10 fF, because the converter's
transient stopped on the NaN at those nanoampere nodes at the fast corner
without them (see the design notes, converter shorted while en is low). The
capacitors slow the comparator by several tens of nanoseconds, which cost
about 10 mV of droop at the fast corner.

The rise current is small on purpose. A rise half that sourced 0.8 uA
into vctrl drove the droop half into a limit cycle after the load step (see
the design notes, load step droop).

Start
-----

Until the driver's soft start is done (``soft_done`` low, and always while
en is low) the loop is held at a start point. A PMOS switch joins vctrl to
the gate of a diode-connected copy of four starving devices, which a mirror
of the bias reference feeds with about 1.7 uA at typical, so the VCO runs
near 7 MHz. A second PMOS switch holds the zero node at vctl, so the
integrating capacitor is charged to the same start point. An NMOS switch
takes itrack away from the OTA's tail, so that only the floor pulls on the
held vctrl. The mirror must move the integrating capacitor by about 0.35 V
while its zero-node plate follows vctl up the supply ramp, which is why it
copies four starvers. The soft-start capacitor in the driver is 2 pF, so
``soft_done`` rises about 8 us after en at typical. VOUT fills at the start
point in the 2:1 configuration, and when ``soft_done`` rises the three
switches open, the mirror is cut off and the range pin takes effect. The
loop then starts from a frequency near what a full load needs instead of
from wherever the supply ramp left vctrl.

The start point is a fixed current, so it does not follow the load. A start
at 1 uA pumps VOUT towards its no-load level (about 0.63 V at the fast
corner) during the hold, the ring then stops, and VOUT comes back to the
setpoint only through the load; this comes from block runs and hand
calculation of the design review, where it is an open case.

In the high range the release meets the error between the 2:1 level and
0.70 V, so the OTA starts saturated, pulls vctrl down with its whole tail,
and the clock runs towards the top of its range, where itrack is largest.
The load mirror keeps the input devices in saturation up to the largest
itrack, so the OTA's output current follows the sign of the error at every
vctrl and the loop comes back. A DC sweep of vctrl on the bias, OTA and VCO
blocks with VOUT 5 to 46 mV high shows the OTA raising vctrl everywhere
from 0.1 V to at least 0.97 V, at the three locked corners, at slow
transistors and 1.14 V at 85 C and at fast transistors and 1.14 V at
-20 C. The ``enable`` bench starts the converter this way at slow
transistors, 1.14 V and 85 C (see the README).
