Primitive library
=================

The library draws each primitive as Magic Tcl written by Python. Transistors
are single kit devices placed with Magic's own sky130 generator
(``magic::gencell``); wiring, taps, straps and port labels are drawn by
KHORIL. Each family has an xschem symbol and a parameterised schematic, and
the LVS reference netlist of every cell is written by xschem from that
schematic. Every cell of the sweep is signed off stand-alone by
``signoff run signoff/primitives.toml``.

Logic families
--------------

The inverter, gate-stage and delay-stage families share one two-row
arrangement (``khoril/primitives/stack.py``). NMOS devices sit above a VSS
rail with a p-tap strip under it, and PMOS devices sit below a VDD rail with
an n-tap strip, inside one n-well. Devices stand in columns, so a gate shared
by an NMOS and a PMOS device is joined across the channel between the rows.

Every device is drawn with its gate contacts on local interconnect only. For
``l`` below 0.26 um the generator alternates gate contacts between the top
and bottom of the fingers, so both rows of gate pads are joined on li and
linked at the left end of the device. This keeps metal 1 free on the rail
side, and the supply stripes run straight into their rail. Every other source
and drain net runs on a metal 2 bar at one of two heights inside the
diffusion, one near the channel and one near the rail, with a via on each of
its stripes. Series nets of a stack alternate between the two heights. The
output is joined between the rows on metal 2 at the left edge. Gate inputs
are labelled on a metal 1 pad in the channel, the output on the metal 2
joiner, and the supplies on the metal 1 rails.

The generator refuses a stack whose metal 2 bars would overlap on one
height, a net with no height, and a port list that differs from the
schematic's, with a ``LayoutError`` that names the cell.

Matched families
----------------

The current mirror and the differential pair draw all fingers of a row as a
single device from the generator, with gate contacts on top only
(``khoril/primitives/matched.py``). KHORIL assigns the net of every source or
drain stripe and every gate. A unit is two fingers that share a drain stripe,
with source stripes between the units. The dummy fingers at each end have
gate, source and drain on the source net, tied together on metal 1, so the
sign-off LVS drops them as shorted devices. Drains run on two metal 2 bars
inside the diffusion height, one near the gates and one near the sources.
Gates are taken up from every pad on a metal 1 column to a metal 2 bar
above the row, one bar per gate net. Source stripes run down on metal 1.

.. list-table::
   :header-rows: 1

   * - family
     - unit order
     - sources
   * - mirror
     - output units split evenly on both sides of the reference units
       (for 1:8, O O O O R O O O O); the reference is diode-connected on
       metal 2 at its own drain stripe
     - straight into the guard ring, which is the VSS (NMOS) or VDD (PMOS)
       rail
   * - pair
     - ABBA, repeated for every two units of each device
     - a metal 1 source bar S between the row and the ring; the ring is VSS

The guard ring (``khoril/primitives/ring.py``) is a p-tap or n-tap ring
closed on all four sides, with li and metal 1 over its whole width. Its
contacts stop short of the corners. An n-tap ring lies in an n-well that
covers the ring and everything inside it. Every family that has a ring
draws it with this routine, and the ring family signs it off alone.

Parameters
----------

Sizes are frozen dataclasses in ``khoril/params.py``, checked when they are
made. A value off the 5 nm grid, outside its range or of the wrong type
raises ``ParameterError`` with the field, the value and the allowed range,
and nothing is written to ``build/``.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range
     - used by
   * - wn, wp
     - um
     - 0.42 to 20, finger width of the NMOS and PMOS devices
     - inv, nand2, nand3, dly
   * - l
     - um
     - 0.15 to 20
     - inv, nand2, nand3, dly
   * - fingers
     - count
     - 1 to 64
     - inv, nand2, nand3, dly
   * - starve_l
     - um
     - 0.15 to 20, length of the two starving devices
     - dly
   * - w
     - um
     - 1.0 to 20, finger width (two drain bars must fit in it)
     - mirror, pair
   * - l
     - um
     - 0.5 to 20
     - mirror, pair
   * - kind
     - n or p
     - NMOS in a p-tap ring, or PMOS in an n-tap ring
     - mirror, ring
   * - ref_units, ratio
     - count
     - 1 to 8 and 1 to 16, and ref_units x ratio even
     - mirror
   * - units
     - count
     - 2 to 32 per device, even
     - pair
   * - dummies
     - count
     - 1 to 4 dummy fingers at each end
     - mirror, pair
   * - ring_width
     - um
     - 0.29 to 5
     - mirror, pair, ring
   * - width, height
     - um
     - 1 to 200, clear area inside the ring
     - ring

Ports and devices
-----------------

The port order is the symbol's and the ``.subckt`` line's.

.. list-table::
   :header-rows: 1

   * - family
     - ports
     - devices
   * - inv
     - A Y VDD VSS
     - XN from Y to VSS and XP from Y to VDD, both gated by A
   * - nand2
     - A B Y VDD VSS
     - XNA and XNB in series from Y to VSS (A at the top of the stack),
       XPA and XPB in parallel from Y to VDD
   * - nand3
     - A B C Y VDD VSS
     - XNA, XNB and XNC in series from Y to VSS, three PMOS in parallel
   * - dly
     - A Y VBP VBN VDD VSS
     - XPS (gate VBP) and XP in series from VDD to Y, XN and XNS (gate
       VBN) in series from Y to VSS; VBP and VBN come from the bias mirrors
   * - ring
     - B
     - none
   * - mirror (kind n)
     - IN OUT VSS
     - XR from IN to VSS, diode-connected, and XO from OUT to VSS, gated by
       IN
   * - mirror (kind p)
     - IN OUT VDD
     - XR and XO as above, to VDD
   * - pair
     - INA INB DA DB S VSS
     - XA from DA to S gated by INA, XB from DB to S gated by INB, body at
       VSS

Sweep
-----

The sweep sizes are defined once, in ``khoril/primitives/sweep.py``. All
devices use ``l`` = 0.15 um, and the starving devices of dly use 0.5 um. The
P/N width ratio of each family was chosen from FO4 simulations at the seven
corners, because the skew is set mainly by the temperature. From -40 C to
125 C the NMOS on-current falls by about 19 % while the PMOS current rises by
about 10 %, so a single ratio can only centre the swing, and the worst corner
stays near 20 %.

.. list-table::
   :header-rows: 1

   * - family
     - wn (um)
     - wp (um)
     - fingers of _s, _m, _l
   * - inv
     - 1.0
     - 2.8
     - 1, 2, 4
   * - nand2
     - 1.0
     - 1.7
     - 1, 2, 4
   * - nand3
     - 2.0
     - 2.85
     - 1, 2, 4
   * - dly
     - 1.0
     - 2.8
     - 1, 2, 4

.. list-table::
   :header-rows: 1

   * - cell
     - sizes
   * - ring_s, ring_m, ring_l
     - p-tap 2 x 2 um inside, ring 0.29 um; n-tap 4 x 3 um, ring 0.5 um;
       p-tap 8 x 6 um, ring 1.0 um
   * - mirror_s
     - NMOS, w 1.0 um, l 0.5 um, 2 reference units, ratio 1 (O R R O)
   * - mirror_m
     - PMOS, w 2.0 um, l 0.5 um, 1 reference unit, ratio 4
   * - mirror_l
     - NMOS, w 2.0 um, l 1.0 um, 1 reference unit, ratio 8
   * - pair_s, pair_m, pair_l
     - w 1.0, 2.0 and 2.0 um, l 0.5 um, 4, 4 and 8 units per device

Every mirror and pair has one dummy finger at each end and a 0.29 um
p-tap or n-tap ring.

A cell with other sizes is built with, for example,
``python3 -m khoril.build --family inv --cell my_inv wn=1.0 wp=2.8 fingers=2``.

Testbench
---------

``benches/inv.sp`` measures the FO4 skew of the nine inverter and gate-stage
cells. Each device under test is driven by a copy of its own cell, from a
source with 50 ps edges, and loaded by four more copies. On nand2 and nand3
input A switches, with the other inputs at VDD. tpLH and tpHL are taken at
half the supply, and the deck prints the largest
``abs(tpLH - tpHL) / mean`` of the nine cells as ``skew_pct``. A measure that
finds no crossing prints no figure, so the row fails. ``khoril/skew.py`` holds
the same arithmetic with its tests, which also run the deck's own ``let``
lines in ngspice against it.

The delays were compared once with a second estimate for inv_s, from the
on-currents and the load charge simulated separately (t = C x 0.9 V / I). The
bench gave 1.27 times the estimate at tt, tt_cold and tt_hot, which the finite
input edge accounts for, and the ratio tpHL / tpLH agreed within 0.02 at each
of the three corners.

Sign-off results
----------------

The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted layouts, in the run made for the first release of these four
families on 2026-12-19.

All twelve cells pass drc (the kit's KLayout deck and Magic's full rules),
lvs and pex. The dly cells have no electrical row.

.. list-table:: inv_skew, largest of the nine cells (limit 25 %)
   :header-rows: 1

   * - corner
     - skew (%)
   * - tt
     - 1.5
   * - tt_cold
     - 16.0
   * - tt_hot
     - 19.8
   * - ss_cold
     - 19.4
   * - ss_hot
     - 19.5
   * - ff_cold
     - 18.6
   * - ff_hot
     - 17.5

.. list-table:: cell areas of the logic families from lvs (um2)
   :header-rows: 1

   * - family
     - _s
     - _m
     - _l
   * - inv
     - 26.0
     - 30.3
     - 38.1
   * - nand2
     - 34.8
     - 42.1
     - 55.7
   * - nand3
     - 61.3
     - 75.7
     - 102.3
   * - dly
     - 43.0
     - 53.7
     - 74.5

Matching
--------

The end stripes of a row carry a special hazard. A source stripe inside the
row feeds two fingers, but the outer source stripe of each end finger feeds
only one, because its other neighbour is a dummy. Through the contact
resistance of that stripe the end fingers see less source degeneration, and
a device that owns both ends of the row is the stronger one. In the first
pair layouts (ABBA, A at both ends) this gave 0.26 to 0.49 mV of systematic
offset in the extracted pairs. The pair is therefore drawn as ABBA BAAB
whenever the units per device are a multiple of four, so each device owns
one end. The mirrors keep their output units at both ends, which makes the
output slightly strong (0.45 % in mirror_s at tt).

``benches/mirror.sp`` forces the reference current into IN and holds OUT at
the voltage of IN, and prints the largest ``abs(Iout / (ratio x Iin) - 1)``
of the three mirrors as ``ratio_error_pct``. The reference currents give
about 0.2 V of overdrive at tt (40, 15 and 25 uA). ``benches/pair.sp`` sets
10 uA per um of device width (5 uA per um in pair_s) with equal load
resistors, sweeps the differential input in 10 uV steps and prints the
largest input at which the drains balance as ``offset_mv``. Both rows use
``parasitics = "rc"``, so the wiring and contact resistance of the layout is
in the figure. Planted asymmetries in hand-made netlists moved both figures
by the amount a hand calculation gives (3.00 % for a 3 % larger output
multiplier; 2.18 mV against 2.20 mV from (dW/W) x Id / gm for a 2 % wider
pair device).

The layout rule script (``make rules``, ``khoril/rules.py``) reads every
generated GDS and checks what extraction cannot see: that every gate of a
ring, mirror or pair cell lies inside a closed tap ring whose tap, li and
metal 1 are each at least ring_width wide with contacts on all four sides,
and that each end of a mirror or pair row holds its dummy fingers, found by
connectivity. The planted faults ring_removed and dummy_removed
(``tests/faults/``) remove the ring and the left dummy of pair_m, and the
script fails on each.

Results of the matched families
-------------------------------

From ``signoff run signoff/primitives.toml`` on 2026-12-19, with the sweep
above. All nine cells pass drc and pex, and the six mirror and pair cells
pass lvs. The three ring cells have no device, and signoff's lvs refuses a
cell whose schematic holds none, so their lvs items stand in
``signoff/pending`` as a tool row, with the layout rule script in their
place.

.. list-table::
   :header-rows: 1

   * - corner
     - mirror_ratio (%, limit 2)
     - pair_offset (mV, limit 1)
   * - tt
     - 0.45
     - 0.043
   * - tt_cold
     - 0.52
     - 0.043
   * - tt_hot
     - 0.38
     - 0.043
   * - ss_cold
     - 0.51
     - 0.043
   * - ss_hot
     - 0.37
     - 0.043
   * - ff_cold
     - 0.54
     - 0.043
   * - ff_hot
     - 0.39
     - 0.042

The worst mirror is mirror_s at every corner (0.45 % at tt, against 0.20 %
for mirror_m and 0.07 % for mirror_l), and the worst pair is pair_s.

The capcc, resarr and pnparr families are not drawn yet, and their rows are
listed in ``signoff/pending``.
