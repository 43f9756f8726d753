Design notes
============

Each note records a failure met while building the converter, its cause and
the fix that the circuit now carries, or the state in which it was left.

Converter transient stops with "timestep too small"
---------------------------------------------------

The whole converter does not yet finish a transient run. At every corner
ngspice stops with "timestep too small" within 0.1 to 40 us, at a transition
inside the VCO: in the runs that were dumped, the squaring stage or a ring node
was crossing its threshold after a few steps of 5 to 13 ns. At the slow corner
the operating point itself fails. The error names the node of the supply
feed, but the same stop occurs with an ideal supply.

The following was tried on hand runs of the ``convert`` deck and of the VCO on
its own, and none removed the stop: reltol 1e-3 and 1e-4, trapezoidal and gear
integration, maxord 1 and 2, trtol 1 and 20, rshunt, gmin, itl4, KLU, a
largest step of 0.5 to 2 ns, plain capacitors in place of the MIM units, a
plain inverter as squaring stage, and the non-overlap generator rebuilt
without feedback. A VCO alone ran 30 us at some control voltages and stopped
at others. A simple starved ring with the same stage devices, on an ideal
supply, ran 30 us at 0.75 to 0.95 V; the same ring with the NMOS starvers
stacked as two devices in series stopped within 4 us. The driver and the tile
clocked from pulse sources, with the OTA and bias, ran without a stop.

With the VCO, OTA, bias and driver together (no tile), the stop came at
0.5 us with reltol 1e-4 and at 0.08 us with trapezoidal integration, while
reltol 1e-5 ran the full 10 us, in 18 minutes of CPU time for 79,000 points.
The stop therefore looks like an accuracy problem of the step control around
the slow ring edges, made worse by the driver's high-impedance nodes, rather
than a circuit fault. A tolerance that tight is far too slow for the
converter benches, so the cause must be found in the circuit or the models.

Circuit faults found on the way were fixed (the notes below). The cause of the
stop itself is open, and every converter row stays pending until it is found.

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
0.7 V for that half period. The refresh latch is now cleared while en is low
and set only after S4x closes.

OTA zero resistor orientation
-----------------------------

With the OTA driving the VCO, the run stopped within 4 us while the zero
device had its drain on the integrating capacitor. Swapping its drain and
source (the device is symmetric and sits at zero drain-source voltage) let the
OTA and VCO run 10 us together.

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

In a block run of the tile and driver at the fast corner, enabling the high
range with VOUT and both flying capacitors empty pulled cb_b to -0.73 V through
the series string in the first phi2 cycles, and S4B, the S2B PMOS half, the
refresh switch and the domain B cascodes saw up to 2.0 V for three periods,
against 1.65 V. The low range peaked at 1.58 V in the same run. This is open;
a stronger S4B or a soft start through a current-limited path are the
candidates.
