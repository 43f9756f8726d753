Gate driver
===========

The driver turns the two non-overlapping phases of the VCO into the ten gate
signals of the tile. Seven gates swing between vss and vdrv and are driven by
plain CMOS gates. The three NMOS switches whose source floats (S2A, S2B, S3A,
with S3B sharing the gate of S2A) are driven from two bootstrapped domains
that ride on the bottom plates, domain A on cb_a and domain B on cb_b.

Decode
------

The static pins are buffered once (``hr``, ``lr``, ``enb``). The range pin
passes a NAND with the soft-start flag, so the converter always starts in the
2:1 configuration and takes the 3:2 one once the soft start is over. The VCO holds
both phases low while en is low, so the phase decode does not repeat en. The
bottom-plate switches are the one exception: they are closed while en is low,
so that both bottom plates sit at vss and both domains stay refreshed while
the converter idles. With every other switch open no path joins vin, vout and
vss, and the output is released as before.

.. list-table::
   :header-rows: 1

   * - Gate
     - Conducts when
     - Gate
   * - g1a (S1A, PMOS)
     - phi1
     - inverter chain, soft-start pull-down
   * - g1b (S1B, PMOS)
     - lr·phi2 + hr·phi1
     - AOI22 and two inverters, soft-start pull-down
   * - g2ap (S2A PMOS half)
     - hr·phi1
     - NAND2 and two inverters
   * - g3ap (S3A PMOS half)
     - hr·phi2
     - NAND2 and two inverters
   * - g4a
     - lr·phi2 + enb
     - AOI21 and inverter
   * - g4b
     - lr·phi1 + hr·phi2 + enb
     - AOI221 and inverter
   * - g5
     - hr·phi2
     - NAND2 and inverter
   * - g2a (S2A and S3B, domain A)
     - lr·phi1
     - coupled latch in domain A, input from a NAND2 and inverter
   * - g2b (S2B, domain B)
     - lr·phi2 + hr·phi1
     - coupled latch in domain B, input shared with g1b
   * - g3a (S3A, domain B)
     - lr·phi2
     - coupled latch in domain B, input from a NAND2 and inverter

Floating domains
----------------

Each domain has a 2 pF bootstrap capacitor (cap_cmim) from cb_x to boot_x. A
PMOS refresh switch (well at boot_x) joins boot_x to vdrv while the bottom
plate is at vss, so boot_x rides at cb_x plus about vdrv.

Every signal enters a domain through a capacitively coupled latch: a
cross-coupled inverter pair between cb_x and boot_x, with a 40 fF cap_cmim
from each latch node to one of a complementary pair of vdrv-domain signals.
An input edge kicks the two nodes apart by about 0.75 of vdrv, which flips
the latch regardless of the common-mode position of the domain. When cb_x
moves, both coupling capacitors pull both nodes alike, so the difference that
holds the state is kept. The latch has no pulse chain and no replica, and
it draws no static current. Each latch output drives its gate through one
inverter inside the domain.

The refresh switch of each domain has its own coupled latch, fed from the
decode of that module's bottom-plate switch (g4a and its complement for
domain A, g4b for domain B). The refresh switch therefore closes with S4x
and opens with it, and never joins vdrv to a boot node that rides on a raised
plate. In the high range g4a is low while en is high, so domain A is not
refreshed and holds S2A and S3B off.

Idle state
----------

A coupling capacitor passes edges only, and while en is low no edge
arrives. Left to itself, a latch keeps whatever state it powered up in, and
an operating point can leave it at mid-rail. A switch latch that comes up on
with en low shorts VOUT to vss through its switch and the closed S4x. Each
latch is therefore held in its idle state, by a device that conducts while
its input sits at the idle level:

.. list-table::
   :header-rows: 1

   * - Latch
     - Held
     - While
     - Hold
   * - sw_a (S2A, S3B)
     - off
     - p1b high (phi1 low)
     - NMOS pair, 0.6/0.13 um
   * - sw_b (S2B)
     - off
     - g1b_pre high
     - NMOS pair, 0.6/0.13 um
   * - sw_c (S3A)
     - off
     - p2b high (phi2 low)
     - NMOS pair, 1.2/0.13 um
   * - ref_a
     - on
     - g4a_pre low
     - PMOS, 1.2/0.13 um
   * - ref_b
     - on
     - g4b_pre low
     - PMOS, 1.2/0.13 um

A switch latch is held by two NMOS in series from sw_x_t to cb_x, inside
the domain. The lower device takes the vdrv-domain signal at its gate, and
the upper one is a cascode with its gate at vdrv. A refresh latch is held
by a PMOS in the vdrv domain that pulls ref_x_t to vdrv.

Every hold lets go on the edge that kicks its latch out of the idle state
and takes hold again on the edge that kicks it back, so it never opposes a
kick, and it draws no static current. With en low the VCO holds both phases
low and the decode holds g4a and g4b high, so every switch latch is held
off and both refresh latches on, and S4A and S4B are the only switches that
conduct, whatever state the latches powered up in. At mid-rail each hold
carries at least 1.8 times the current of the latch device that it
overpowers, at every corner, and latches released in the opposite state
have every switch gate off within 3.5 ns. The settled benches set the same
state with .ic.

The S2A and S3A latches take the phase complements (p1b, p2b) rather than
their NAND outputs, because a_pre and c_pre fall slowly under their
coupling capacitors and a late release takes part of the kick. In the high
range these two latches are released during one phase each, which is
harmless because their inputs do not move. A hold driven from the refresh
latch of the same domain would not do, because at en the first phi1
arrives before g4a falls and that hold would swallow the first S2A edge.

Device bodies and stress
------------------------

The kit's model cards limit every terminal pair of an sg13_lv device,
bulk included, to 1.6 V. boot_x reaches cb_x plus vdrv, 1.7 V at typical and
2.1 V at 1.26 V in the high range at no load, so no domain device may have its
body at vss.

- Domain NMOS devices sit in an isolated p-well on nBuLay with the body at
  cb_x. The nBuLay and its n-well ring are tied to vdrv, so the p-well
  junction stays reverse-biased by at least 0.4 V and the nBuLay-to-substrate
  junction sees no more than vdrv. Domain PMOS wells are at boot_x. Every
  terminal pair of a domain device then stays within the domain swing.
- S2A and S3B have their bodies at cb_a, and S2B and S3A at cb_b. The bottom
  plate is the lowest potential that each of these switches sees in either
  range, so no junction is forward-biased, and the gate-bulk voltage is the
  domain swing, at most vdrv.
- The refresh PMOS is the one device joining vdrv and a boot node. Open, it
  sees boot_x minus vdrv, at most 0.84 V.
- The cascode of a switch-latch hold keeps the node between the two devices
  below vdrv less a threshold, so the lower device, whose gate swings
  between vss and vdrv, sees no more than about 0.9 V at its drain while the
  latch node rides at boot_x. The node carries only the smallest MIM unit
  (2 fF), because it charges from the latch node through the cascode at
  every kick and 10 fF took enough of the kick that S3A stayed open. Without
  it, converter runs at the fast corner stopped on the NaN (see the design
  notes, converter shorted while en is low).
- The refresh hold PMOS sits in the vdrv well. Its drain, ref_x_t, is high
  only while the plate is grounded, and block runs put it at most 0.16 V
  above vdrv, too little for the drain junction to conduct.
- Coupling and bootstrap capacitors are MIM and carry up to 2.1 V.

Soft start
----------

Into an empty converter the first phases drive a large current through S1x
and S2x, and the drop across S2x adds to the bootstrap voltage on its
gate-source pair. In the low range the charged flying capacitor then pulls
its bottom plate below vss when S4x closes, and in the high range the series
phase puts twice the charged flying-capacitor voltage across vout, S5 and S4B
(a first-cut block run saw cb_b at -0.73 V and 2.0 V on S4B). A slew limit on
S1 alone does not bound the charge moved in a long phase, so the start is
shaped in four ways.

- The pull-downs of g1a and g1b share a source node that reaches vss through
  one NMOS whose gate is a ramp node. A 2 pF cap_cmim on the ramp node is held
  at vss while en is low and charged from vdrv through a long PMOS once en is
  high, over about 20 us. While the ramp is low the S1 gates fall slowly, and
  S1 conducts for only part of each phase while the phases are short. The
  flag at mid-supply (``soft_done``) also releases the control loop from its
  start point (see the control loop document).
- The converter runs as two 2:1 modules until the ramp passes mid-supply,
  in either range. VOUT and both flying capacitors then hold about half the
  supply, and the first 3:2 series phase meets an excess of about 0.7 V
  instead of twice the supply.
- S4A and S4B are 32 um wide, so a plate pushed below vss is held within a
  few hundred millivolts.

Timing
------

The VCO's non-overlap (1 to 3 ns) separates every pair of switches that must
not conduct together, and no turn-off edge is delayed. At each phase start
the bottom-plate switches close first and the top-plate and stitch switches
follow, so that a top plate never throws a floating bottom plate, and the
domain that rides on it, faster than the domain latches can follow. S1A, S1B,
the PMOS half of S3A and S5 turn on only when a delayed copy of their own
input has also risen: the output stage of each driver pulls through a series
device gated by two inverters, the first 1 um long (0.7 um for the PMOS half
of S3A, 0.13 um for S5) and loaded by 20 fF. The low-range path of the g4b
decode is wide, so that S4B closes ahead of g2a, which also closes S3B, and the
low-range path of g4a is wide, so that S4A closes ahead of S3A. The
turn-on times below come from block runs of the tile and driver with ideal
phases at the 100 uA frequencies (time after the phase starts to rise).

.. list-table::
   :header-rows: 1

   * - Phase
     - fast corner (ns)
     - slow corner (ns)
   * - low range, phi1
     - S4B 0.32, S2A 0.42, S3B 0.53, S1A 0.80
     - S4B 0.47, S2A 0.81, S3B 1.02, S1A 1.13
   * - low range, phi2
     - S4A 0.26, S2B 0.59, S3A 0.63, S1B 1.07
     - S4A 0.38, S2B 1.05, S3A 1.14, S1B 1.57
   * - high range, phi1
     - S2A (PMOS half) 0.30, S2B 0.42, S1A 0.79, S1B 0.98
     - S2A (PMOS half) 0.43, S2B 0.82, S1A 1.10, S1B 1.42
   * - high range, phi2
     - S4B 0.48, S5 0.69, S3A (PMOS half) 0.72
     - S4B 0.79, S3A (PMOS half) 1.04, S5 1.22

The first phase after en is the one exception to this order. The VCO gives
phi1 about 0.3 ns after en crosses mid-supply, while g4a falls about 1 ns
after it, behind the en Schmitt trigger and the AOI. In the low range S2A
and S3B therefore close up to 0.4 ns before S4A opens at the first phi1,
and about 2 mA flows from VOUT to vss for that time.

The refresh latches and the latch of S3A hold their state while their bottom
plate moves (the S3A latch through the whole high range), so their devices
are 0.13 um long and a held node follows a move of up to 0.8 V. The latches
of S2A and S2B flip at every edge of their own phase and keep 0.5 um
devices. A short latch flips only on a sharp input edge, so every edge that
reaches its coupling capacitors is made sharp: en and the soft-start ramp
enter through Schmitt triggers, which makes the range change at
``soft_done`` a fast edge on lr and hr, and the pull-up stacks of the g4a and
g4b decode are twice the width of the other gates, so the edge that en gives
the refresh latches is as fast as a phase edge.

Device count
------------

119 MOS in the vdrv domain (buffers and Schmitt inputs, decode, plain
drivers, four turn-on delays, soft start, two refresh holds) and 34 in the
two domains (five latches of four, three output inverters, two refresh
switches, three hold pairs), 153 in all against 316 in the first cut, with
ten 40 fF coupling capacitors, two bootstrap capacitors, the ramp capacitor
and four 20 fF delay capacitors.
