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
     - about 0.2 pA/Hz, limited to a few uA by the VCO's enable device
   * - tail floor
     - 0.03 nA (typical) to 0.5 nA (fast), under itrack at 1 uA

Large signals
-------------

The zero device is in weak inversion, so its current saturates at about
0.44 itrack once a few U_T stand across it. A saturated OTA delivers the
whole itrack, and the rest charges the ripple capacitor, which by hand
calculation moves vctrl by about 0.1 V in one clock period (0.5 V with the
0.2 pF of the previous revision). The load step needs a quick slew, since the
frequency must rise tenfold within about a microsecond. A fast slew
lets a large error run the VCO away to the top of its range, and a large
overshoot then drives vctrl to vctl, where the ring stops and the tail falls
to its floor. A stack of three zero devices, which stays linear up to the
whole tail, was tried and not kept: the zero resistor still opens when itrack
falls, and the settled ``convert`` run at typical in the low range ran in
bursts.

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
setpoint only through the load. In the high range the release meets the
error between the 2:1 level and 0.70 V, so the OTA starts saturated. Both
come from block runs and hand calculation of the design review, where they
are open cases.
