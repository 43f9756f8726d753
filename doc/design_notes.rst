Design notes
============

Each note records a failure met while building the converter, its cause and
the fix that the circuit now carries, or the state in which it was left.

Converter transient stops with "timestep too small"
---------------------------------------------------

The first runs of the whole converter stopped with "timestep too small"
within 0.1 to 40 us at every corner, always at a slow edge inside the VCO (a
ring node or the squaring stage crossing its threshold) after a few steps of
5 to 13 ns. The error names the node of the supply feed, but the same stop
occurred with an ideal supply. With the VCO, OTA, bias and driver together,
the stop came at 0.5 us with reltol 1e-4, while reltol 1e-5 ran the full
10 us. Looser tolerances, trapezoidal integration, maxord 1, trtol, rshunt,
gmin, itl4 and KLU did not help, nor did rebuilding the squaring stage or the
non-overlap generator. The step control lets the simulator cross the slow
ring edges in steps of several nanoseconds, and the next fast edge then
cannot be resolved from the point it reached.

The benches therefore bound the transient step at 0.3 ns (with reltol 1e-4).
With that bound the converter ran at the typical corner: in the low range at
50 uA the period average of VOUT settled at 0.5015 V with f_sw of 1.37 MHz
within four periods (a 5 us hand run of ``convert``), and the high-range
``convert`` hand run gave an error of 1.7 mV. The bound costs about one CPU
minute per 1.6 us of converter time, so benches at 1 and 10 uA, the load
step, the start-up and the reference step, which need 50 us to several
milliseconds, do not finish within their time bounds and stay pending.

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

Control voltage kicked by the VCO
---------------------------------

At high frequency vctrl saw only the OTA output, the zero resistor and a few
femtofarads of wire, while the gates of seven starving devices couple every
ring edge into it. A 0.2 pF ripple capacitor from vctrl to vctl now holds the
node; with the zero resistor it adds a pole that tracks f_sw at about twice
its value, above the loop crossover.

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
