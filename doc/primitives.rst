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
its stripes. Series nets of a stack alternate between the two heights. Two
bars of 0.32 um with the 0.14 um metal 2 spacing need a finger width of
0.78 um, so in a narrower row the rail-side bar is moved out of the diffusion
toward the rail, on a metal 1 extension of each of its stripes. The
output is joined between the rows on metal 2 at the left edge. Gate inputs
are labelled on a metal 1 pad in the channel, the output on the metal 2
joiner, and the supplies on the metal 1 rails.

The generator refuses a stack whose metal 2 bars would overlap on one
height, a net with no height, and a port list that differs from the
schematic's, with a ``LayoutError`` that names the cell.

The split-gate inverter (``split`` set) is the pulse-combining stage of the
transmitter. It is one column of the stack like the plain inverter, but the
PMOS gate AP and the NMOS gate AN are kept apart, in the same way as the
starving column of dly. Each gate is labelled on a metal 1 pad on its own
side of the channel. The gate stages have one gate per input, so nand2 and
nand3 refuse ``split`` with a ``ParameterError``.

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

A pair with ``gate_ends`` = 2 has the generator draw gate pads at the bottom
of the fingers as well (``botc 1``), and every real finger is contacted at
both ends. The bottom pads of each gate net are taken down on metal 1
columns to a metal 2 bar of their own below the row, INA nearer the row and
INB below it, with the source bar S below both. The columns are 0.23 um wide
with 0.06 um of metal 1 above the contact, so that at l = 0.5 um they keep
0.165 um (0.15 um at the vias to the bars) from the source stripes that run
past them to S, against the 0.14 um metal 1 spacing. At each end of the
row the bars of one net are strapped together outside the dummy fingers:
INA on a metal 1 strap with a via to each bar, crossed by the INB bars, and
INB on a metal 2 strap beyond it. The gate bars therefore form one net with
a path at both ends of the row. The dummies' bottom pads stay on their own
poly, which the top pads tie to S as before. Ports, port order, drain bars
and dummies are as with ``gate_ends`` = 1, which draws the row as before the
parameter existed.

.. list-table::
   :header-rows: 1

   * - family
     - unit order
     - sources
   * - mirror
     - output units split evenly on both sides of the reference units
       (for 1:8, O O O O R O O O O), an odd one on the right (for 1:3,
       O R O O); the reference is diode-connected on metal 2 at its own
       drain stripe
     - straight into the guard ring, which is the VSS (NMOS) or VDD (PMOS)
       rail
   * - pair
     - ABBA, repeated for every two units of each device
     - a metal 1 source bar S between the row and the ring, which is the
       VSS (NMOS) or VDD (PMOS) rail

Both families take ``kind``. A kind p mirror or pair is drawn with PMOS
fingers in the n-well of an n-tap ring on VDD, with the same unit order,
bars and dummies as kind n. The p pair is used where an amplifier output
drives the gates of two matched PMOS devices with their common source near
VDD, as in a bias reference.

A kind n mirror can carry an enable switch in series with its output
(``switch_w`` set), which is the tail of a transmitter driver leg. The
switch is a second row of ``switch_fingers`` NMOS fingers of ``switch_w``
each above the mirror row, inside the same guard ring; by default one switch
finger per output finger. The switch row
is centred over the mirror row and uses the generator's default gate
contacts, so at short ``switch_l`` its gate pads alternate between the top
and the bottom of the fingers. Both rows of pads are joined on metal 1 and
linked at both ends of the row, and EN is labelled on the upper bar. Each
output drain stripe of the mirror rises on metal 1 between its two gate
columns, past the IN gate bar, to a metal 2 plate that also takes every
switch source. The switch drains are joined on a metal 2 bar inside the
diffusion, which is OUT. The output drains of the mirror row are no longer a
port, and the reference and its dummies are drawn as in the plain mirror.

Each source and drain stripe of the switch reaches its metal 2 through a
column of via1 cuts at the diffusion's lower (sources) or upper (drains)
edge. An inner stripe carries two switch fingers, that is 2 x (2 x
ref_units x ratio / switch_fingers) output fingers, and takes one cut for
every two of them, rounded up, which is what a drain pad of the mirror row
carries on its single cut. The column is 0.26 um wide and n x 0.15 + (n - 1)
x 0.17 + 2 x 0.085 um tall for n cuts (0.32 um for one, as before), so that
Magic's cut rule (``CUTS`` in ``khoril/blocks/floor.py``) puts exactly n
cuts in it with the kit's 0.085 um of metal past the end cuts. Both columns
and the metal 2 spacing must fit in the finger, so ``switch_w`` must be at
least twice the column height plus 0.14 um, which ``MirrorParams`` checks.
With the driver's 4 mA through one leg, a tail of ratio 43 and 12 switch
fingers of 14.33 um has 8 cuts a stripe: 0.083 mA a cut on an inner stripe
and 0.042 mA on an end source stripe, against 0.093 mA on each drain pad of
its mirror row and 0.29 mA in ``CUTS``.

``reference=False`` draws the reference units of a switched mirror as
dummies: their drain stripes run down to the rail as the sources do, and
their gates are tied to the stripes beside them on metal 1 as at the ends of
the row. The cell has no diode, and IN reaches only the output gates; it is
for an output that shares the reference of another cell. An unswitched
mirror refuses it, because only the switched mirror has a schematic without
its reference (``mirror_nsw_noref``).

The guard ring (``khoril/primitives/ring.py``) is a p-tap or n-tap ring
closed on all four sides, with li and metal 1 over its whole width. Each
side carries single licon cuts with an mcon stacked on each, one near each
end of the side and the rest spread evenly between them, at most 4 um
apart. The cuts stop short of the corners. The ring was once contacted
along its whole length, but Magic's resistance extraction gives every cut
its own nodes, and the extracted uwb_driver held 116,051 resistors against
18,776 with the spaced cuts (``signoff run --only pex`` on the driver of
commit 9635c38 and of the commit that spaced the cuts). An n-tap ring lies
in an n-well that covers the ring and everything inside it. Every family
that has a ring draws it with this routine, and the ring family signs it
off alone.

Passive and bipolar families
----------------------------

The MiM array (``khoril/primitives/capcc.py``) places one generated
``sky130_fd_pr__cap_mim_m3_1`` unit per instance in a grid whose every row
and column holds as many A as B units, so both centroids sit at the array
centre. The core is the most nearly square grid with an even number of
rows and columns (AB / BA, ABBA / BAAB, and a 4 x 4 of balanced rows), and
``dummy_rings`` rings of dummy units surround it. Each dummy has its top
plate bridged to its bottom plate and all dummy bottom plates form one met3
ring on VSS. Top plates are wired on met4 and bottom plates on met5, with a
line for each device above and below every core row, and the A and B lines
are of equal length. Met3 carries no signal, so nothing runs under a plate.
The bottom-plate line of a device is kept on the far side of its own
top-plate line, because every fF of coupling between a device's own plates
adds to that device's capacitance. Units are spaced 1.2 um across and 2.2 um
up (capm.11 asks for 1.14 um between plates).

The poly resistor array (``khoril/primitives/resarr.py``) places the units
of ``sky130_fd_pr__res_high_po_0p35`` side by side at the generator's
0.83 um pitch, in ABBA BAAB order for four or more units per group and ABBA
otherwise, with dummy units at both ends and a p-tap guard ring on VSS.
Each group has a met2 track over the top and one over the bottom end pads,
and every unit end takes exactly one via, so both groups carry the same
number of vias. The two ends of every dummy are strapped into the ring.
Series units are linked alternately at top and bottom; parallel units hang
between their group's two tracks, which are the ports.

The PNP array (``khoril/primitives/pnparr.py``) places the kit's fixed
``sky130_fd_pr__pnp_05v5_W3p40L3p40`` once per unit through the generator,
which references the kit's device cell. Units abut at the generator's
6.44 um step, where neighbours share their collector rings. Unit 1 is the
centre unit and its emitter stays on its own met2 pad. The N group's
emitters go up to met3 lines that close into a loop around the array,
symmetric about unit 1. The bases are strapped on met1 and bridged to every
neighbour, and the outer collector band is strapped to a p-tap guard ring
on C. A kit cell placed by reference is made read-only in Magic before the
cell is saved, so a build never writes the kit's own files.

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
   * - split
     - True or False
     - separate gates AP and AN, False by default
     - inv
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
     - NMOS in a p-tap ring, or PMOS in an n-tap ring (n by default in
       pair)
     - mirror, pair, ring
   * - ref_units, ratio
     - count
     - 1 to 8 and 1 to 128, with ref_units x ratio at most 128
     - mirror
   * - switch_w
     - um
     - 1.0 to 20, finger width of the enable switch, or None for no
       switch (kind n only)
     - mirror
   * - switch_l
     - um
     - 0.15 to 20, 0.15 by default; the switch is not a matched device,
       so the kit minimum is allowed
     - mirror
   * - switch_fingers
     - count
     - 2 to 2 x ref_units x ratio, even; None (the default) gives one
       switch finger per output finger and is stored as that number;
       switched mirror only, and switch_w must hold its via1 columns
     - mirror
   * - reference
     - True or False
     - False draws the reference units as dummies (switched mirror only)
     - mirror
   * - units
     - count
     - 2 to 32 per device, even
     - pair
   * - dummies
     - count
     - 1 to 4 dummy fingers at each end
     - mirror, pair
   * - gate_ends
     - count
     - 1 (gates contacted at the top of the row, the default) or 2 (at the
       top and the bottom)
     - pair
   * - ring_width
     - um
     - 0.29 to 5
     - mirror, pair, ring
   * - width, height
     - um
     - 1 to 200, clear area inside the ring
     - ring
   * - unit_w, unit_l
     - um
     - 2 to 30 and 4 to 30 (two met5 lines must fit over a row)
     - capcc
   * - units
     - count
     - 2 to 32 per device, even
     - capcc, resarr
   * - dummy_rings
     - count
     - 1 or 2 rings of dummy units
     - capcc
   * - l
     - um
     - 0.51 to 50 on a 10 nm step (the generator draws that step, and
       0.5 um breaks P+poly.1a)
     - resarr
   * - connection
     - series or parallel
     - how the units of a group are joined
     - resarr
   * - rows, columns
     - count
     - 1 to 7, odd, at least three units
     - pnparr

Ports and devices
-----------------

The port order is the symbol's and the ``.subckt`` line's. A family with a
kind or a switch has a symbol for each variant, chosen from the cell's
parameters. The symbol of the kind p pair is ``pair_pfet``, because
pair_p is a sweep cell and a cell may not share its name with a symbol.

.. list-table::
   :header-rows: 1

   * - family
     - ports
     - devices
   * - inv
     - A Y VDD VSS
     - XN from Y to VSS and XP from Y to VDD, both gated by A
   * - inv (split)
     - AP AN Y VDD VSS
     - XN from Y to VSS gated by AN, XP from Y to VDD gated by AP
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
   * - mirror (kind n, switched)
     - IN OUT EN VSS
     - XR as above, XO from the internal node mid to VSS, and XS from OUT
       to mid, gated by EN, with nf = switch_fingers and W = switch_fingers
       x switch_w
   * - mirror (kind n, switched, reference False)
     - IN OUT EN VSS
     - XO and XS as above and no XR (symbol ``mirror_nsw_noref``)
   * - mirror (kind p)
     - IN OUT VDD
     - XR and XO as above, to VDD
   * - pair (kind n)
     - INA INB DA DB S VSS
     - XA from DA to S gated by INA, XB from DB to S gated by INB, body at
       VSS
   * - pair (kind p)
     - INA INB DA DB S VDD
     - XA and XB as above, PMOS, body at VDD
   * - capcc
     - TOPA BOTA TOPB BOTB VSS
     - XCA from TOPA (top plate) to BOTA and XCB from TOPB to BOTB, each
       ``units`` units of unit_w x unit_l; dummies on VSS
   * - resarr
     - A1 A2 B1 B2 VSS
     - group A from A1 to A2 and group B from B1 to B2, ``units`` units in
       series or parallel, bodies on VSS
   * - pnparr
     - E1 EN B C
     - XQ1 with emitter E1 and the N group with emitters joined at EN,
       common base B and collector C (the substrate and the guard ring)

Every MOS of a family schematic carries the areas and perimeters of its
drain and source (ad, as, pd, ps) as the kit's xschem symbols compute them
from W and nf: a drain of int((nf + 1) / 2) strips and a source of
int((nf + 2) / 2) strips, each 0.29 um long, with diffusion shared by two
fingers counted once. Each device's ``lvs_format`` writes them, the
netlister refuses a MOS whose values differ, and netgen ignores them in
LVS. The device's drain is the terminal that the layout draws on the inner
strips, so the inverter devices of dly have Y as their source.

The junctions of one sweep cell of each MOS family were compared with
Magic's extraction of its layout, summed on each net (tests/test_junctions.py,
which fails past 15 %). The schematic values are 0.857 to 1.0 times the
extracted ones, and lowest on the outputs of the logic cells, whose inner
strips are 0.33 um long, and on the rail that takes the dummies. mirror_swo
is a listed miss of that test: its schematic has no reference device, and
the reference fingers drawn as dummies give the extracted VSS twice the
schematic's area (4.64 against 2.32 um2) and perimeter (36.64 against
18.32 um); each of those junctions has VSS on both sides.

.. list-table::
   :header-rows: 1

   * - cell
     - nets
     - schematic over extracted
   * - inv_m
     - 3
     - 0.879 (Y area) to 0.994 (VDD perimeter)
   * - nand2_m
     - 4
     - 0.879 (Y area) to 0.990 (VDD perimeter)
   * - nand3_m
     - 5
     - 0.879 (Y area) to 0.994 (VDD perimeter)
   * - dly_m
     - 5
     - 0.935 (n1 area) to 1.000 (VDD area)
   * - mirror_m
     - 3
     - 0.875 (VDD area, which takes the dummies) to 1.000 (OUT perimeter)
   * - mirror_sw
     - 4
     - 0.879 (OUT area) to 1.000 (IN area)
   * - mirror_swf
     - 4
     - 0.857 (VSS area, which takes the dummies) to 1.000 (IN perimeter)
   * - pair_m
     - 3
     - 0.909 (S area, which takes the dummies) to 1.000 (DA perimeter)
   * - pair_p
     - 3
     - 0.909 (S area, which takes the dummies) to 1.000 (DA perimeter)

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
     - NMOS, w 1.0, 2.0 and 2.0 um, l 0.5 um, 4, 4 and 8 units per device
   * - pair_p
     - PMOS, w 2.0 um, l 1.0 um, 4 units per device
   * - pair_ge
     - NMOS, w 4.0 um, l 0.5 um, 4 units per device, gates contacted at
       both ends
   * - pair_gs
     - NMOS, w 4.0 um, l 0.4 um (short), 4 units per device, gates
       contacted at both ends

Every mirror and pair has one dummy finger at each end and a 0.29 um
p-tap or n-tap ring.

.. list-table::
   :header-rows: 1

   * - cell
     - sizes
   * - capcc_s, capcc_m, capcc_l
     - units of 4 x 4, 4 x 4 and 6 x 6 um, 2, 4 and 8 per device, one ring
       of dummy units
   * - resarr_s, resarr_m, resarr_l
     - units 2, 4 and 1 um long, 2, 4 and 8 per group, series, series and
       parallel (the low value), one dummy at each end
   * - pnparr_s, pnparr_m, pnparr_l
     - 1 x 3 (1:2), 3 x 3 (1:8) and 3 x 5 (1:14) units

Two sweep cells carry the typed parameters of the pulse generator.

.. list-table::
   :header-rows: 1

   * - cell
     - sizes
   * - inv_sg
     - inv_s with split gates (wn 1.0 um, wp 2.8 um, one finger)
   * - mirror_sw
     - NMOS, w 1.0 um, l 0.5 um, 2 reference units, ratio 2, switch
       w 1.0 um and l 0.15 um per finger (8 switch fingers)
   * - mirror_swf
     - NMOS, w 2.0 um, l 0.5 um, 1 reference unit, ratio 3 (O R O O),
       2 switch fingers of 2.06 um and l 0.15 um, 3 via1 cuts a stripe;
       2.06 um is the least switch_w that holds them
   * - mirror_swo
     - mirror_swf with reference=False

A tail-sized mirror (w 4 um, l 0.5 um, one reference unit, ratio 80, switch
w 4 um and l 0.15 um) was built once outside the sweep. It has 164 fingers
in the mirror row and 160 in the switch row, measures 131.7 x 12.5 um, and
passes drc and lvs (``signoff run`` with only that cell, ``--only drc,lvs``).

Two tails of w 12 um, l 0.5 um, one reference unit, ratio 43 and 12 switch
fingers of 14.33 um (l 0.15 um), one with reference=False, were built once
outside the sweep. Each measures 73.02 x 30.60 um and has 90 fingers in the
mirror row (2 reference, 86 output, 2 dummies) and 12 in the switch row;
Magic extracts 102 devices from each. Both pass the layout rule script and
lvs (``signoff run --only drc,lvs`` on a scratch configuration of the two),
but both fail drc on LU.2 of Magic's rules: 13 points along the lower edge
of the switch diffusion lie 15 um or more from the nearest p-tap, the ring
above the 14.33 um fingers and the ring below the mirror row. The same tail
with 14 switch fingers of 12.285 um (73.02 x 28.56 um) or 16 of 10.75 um
(73.02 x 27.02 um) passes drc and lvs.

A cell with other sizes is built with, for example,
``python3 -m khoril.build --family inv --cell my_inv wn=1.0 wp=2.8 fingers=2``.

Size probe of the logic families
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic families were probed over a grid of sizes outside the sweep. Every
combination of wn (0.42, 0.55, 0.77, 1.0, 1.5, 2.2 and 3.0 um), wp (0.42,
0.77, 1.5, 2.5, 3.72 and 4.0 um) and 1 to 4 fingers was built for inv, nand2,
nand3 and dly, with ``l`` = 0.15 um and the default ``starve_l`` of 0.5 um,
672 cells in all. ``scripts/drc_grid.py`` builds the grid into a scratch
folder and writes its configuration, and ``signoff run --only drc,lvs`` was run
on it on 2026-12-20.

With the generator as released, 84 of the 504 nand2, nand3 and dly cells
failed met2.2 and 153 failed lvs. Two faults were found.

* A row with two metal 2 bar levels needs a finger width of 0.78 um. At
  0.77 um the bars were 0.13 um apart (met2.2), and below about 0.64 um they
  overlapped and shorted the two nets. The rail-side bar now moves out of a
  narrow diffusion, as described under Logic families.
* The gate input contact is centred in the channel. For some widths (wn =
  0.55 um among them) the centre fell between two grid points, and snapping
  both edges left a 0.165 um contact, for which Magic writes no cut to GDS.
  The input label was then isolated from the gates. The centre is now
  snapped first, so the contact keeps its 0.17 um size.

After both repairs every cell of the grid passes drc and lvs, so no region of
these parameters is refused. The size of the first report (wn 0.77 um, wp
3.72 um, four fingers) is kept in the sweep as dly_r, and it passes drc, lvs
and pex in ``signoff run signoff/primitives.toml``. The probe did not cover
other gate lengths, more than four fingers or the upper half of the width
ranges.

Testbench
---------

``benches/inv.sp`` measures the FO4 skew of the ten inverter and gate-stage
cells. Each device under test is driven by a copy of its own cell, from a
source with 50 ps edges, and loaded by four more copies. On nand2 and nand3
input A switches, with the other inputs at VDD. Every copy of inv_sg has AP
and AN tied to one input. tpLH and tpHL are taken at half the supply, and
the deck prints the largest ``abs(tpLH - tpHL) / mean`` of the ten cells as
``skew_pct``. A measure that
finds no crossing prints no figure, so the row fails.

``tests/test_inv_bench.py`` checks that the deck measures both edges of every
cell and ties the gates of every inv_sg copy. It also runs the deck's own
``let`` lines in ngspice on given delays and compares the figures with
constants written into the test from ``200 |tpLH - tpHL| / (tpLH + tpHL)``.
The cases include the schematic delays of the ten cells, pairs just past and just inside 25 % in both orders, and the
worst cell placed first and last in the deck. A missing delay, a text value, a
zero pair and a pair of opposite signs must leave ``skew_pct`` unprinted. Two
cases remain misses, because ngspice reads a number with trailing text (7x1.7e-11)
as its leading digits and takes a negative pair of equal delays as 0 % skew.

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

Delay stage
-----------

The delay stage is an inverter whose pull-down and pull-up currents are
limited by the starving devices XNS and XPS, with their gates on VBN and
VBP from the bias mirrors. The stage delay is set by the starved current
and the charge of the output node, so it follows the bias current much more
than the process corner.

``benches/dly.sp`` measures each size at the bias current planned for the
launch delay. A 50 uA source feeds the reference of mirror_s, which sets
VBN, and the 1:1 output of mirror_s draws its copy through the reference of
mirror_m, which sets VBP. Both references are 4 um wide at l = 0.5 um, the
length of the starving devices, so each starving device carries its own
width divided by 4 um times the current of its reference. The copy reads
47.3 uA at tt and 46.2 to 48.7 uA over the corners, because the output of
mirror_s sits at VBP (0.43 V at tt) while its reference sits at VBN
(0.86 V).

.. list-table:: starved currents at tt
   :header-rows: 1

   * - cell
     - XNS width (um)
     - XNS current (uA)
     - XPS width (um)
     - XPS current (uA)
   * - dly_s
     - 1
     - 12.5
     - 2.8
     - 33
   * - dly_m
     - 2
     - 25
     - 5.6
     - 66
   * - dly_l
     - 4
     - 50
     - 11.2
     - 132

Each size has its own chain of a driver and four stages of the same cell,
driven from a source with 50 ps edges. The second stage is measured, so it
is driven by a starved stage and loaded by one more. tpHL and tpLH are
taken at half the supply on the rising and the falling input. All three
chains share VBN and VBP, which are not decoupled and move by about 20 mV
while the chains switch. With a separate bias chain for each size the
delays read about 2 % longer at tt (a separate run). The source stays at
50 uA at every corner, so the figures give the cell at a fixed current and
leave out the change of the PTAT reference over the corners. A measure that
finds no crossing leaves its size without figures, and the run fails.

.. list-table:: printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``ibias_ua``
     - reference current into mirror_s, as sensed (uA)
   * - ``ibias_p_ua``
     - its copy through the reference of mirror_m (uA)
   * - ``dly_s_tphl_ps``, ``dly_m_tphl_ps``, ``dly_l_tphl_ps``
     - stage delay on a rising input (ps)
   * - ``dly_s_tplh_ps``, ``dly_m_tplh_ps``, ``dly_l_tplh_ps``
     - stage delay on a falling input (ps)
   * - ``dly_s_stage_ps``, ``dly_m_stage_ps``, ``dly_l_stage_ps``
     - mean of the two (ps)

No row of the specification covers the delay stage, and ``signoff run``
does not run a bench that no row uses, so the figures below are not in its
report. They come from ``signoff sim signoff/primitives.toml dly`` on the
extracted layouts, run on 2026-12-19 at the seven corners of the
specification.

.. list-table:: stage delays (ps)
   :header-rows: 1

   * - corner
     - dly_s tpHL / tpLH
     - dly_s stage
     - dly_m tpHL / tpLH
     - dly_m stage
     - dly_l tpHL / tpLH
     - dly_l stage
   * - tt
     - 695 / 350
     - 523
     - 653 / 319
     - 486
     - 575 / 284
     - 430
   * - tt_cold
     - 667 / 422
     - 544
     - 624 / 383
     - 503
     - 546 / 342
     - 444
   * - tt_hot
     - 758 / 258
     - 508
     - 710 / 238
     - 474
     - 630 / 212
     - 421
   * - ss_cold
     - 676 / 490
     - 583
     - 633 / 443
     - 538
     - 551 / 396
     - 473
   * - ss_hot
     - 744 / 309
     - 526
     - 700 / 284
     - 492
     - 618 / 252
     - 435
   * - ff_cold
     - 667 / 354
     - 511
     - 622 / 321
     - 472
     - 549 / 287
     - 418
   * - ff_hot
     - 779 / 204
     - 492
     - 723 / 192
     - 457
     - 645 / 172
     - 409

The stage delay of each size stays within 12 % of its value at tt, but
tpLH ranges over more than two to one, and the slow starved input edge
causes most of that. A separate run drove dly_m from a 50 ps edge, loaded
by two more stages, and gave a tpLH of 259, 245 and 236 ps at tt_cold, tt
and tt_hot. dly_l is about 18 % faster than dly_s at the same starved
current per um of width, so its output node carries less charge per um.
How that charge divides between drains and wiring was not measured.

At the planned 50 uA one dly_m stage takes 486 ps at tt, about twice the
250 ps of starved launch delay in the budget of "KHORIL architecture"
(section "Pulse generator (uwb_tx)"). Two stages, which keep the edge
polarity, take about 970 ps. At this current the starved part of the
launch delay cannot be made of whole dly stages.

The dly_m delays at tt were compared once with an estimate
t = C x 0.9 V / I. C is the charge that moves the output from the rail to
half the supply, divided by 0.9 V, taken from a separate quasi-static
ngspice run on the extracted cells. In that run the starving devices of
the driving stage were off, its input held the switching device on, and
the output of the next stage was held at its starting rail. I is the
starved current of the stage with its output held at 0.9 V.

.. list-table:: dly_m at tt, bench against estimate
   :header-rows: 1

   * - edge
     - C (fF)
     - I (uA)
     - estimate (ps)
     - bench (ps)
     - bench / estimate
   * - tpHL
     - 18.2
     - 25.3
     - 648
     - 653
     - 1.01
   * - tpLH
     - 21.7
     - 61.8
     - 316
     - 319
     - 1.01
   * - mean
     -
     -
     - 482
     - 486
     - 1.01

The same estimate stays within 6 % of tpHL at the other temperatures
(628 ps against 624 ps at tt_cold, 671 ps against 710 ps at tt_hot) but
misses tpLH (290 ps against 383 ps and 337 ps against 238 ps), because it
leaves out the input edge.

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
of the four mirrors as ``ratio_error_pct``. EN of mirror_sw is at VDD. The
reference currents give about 0.2 V of overdrive at tt (40, 15, 25 and
40 uA). ``benches/pair.sp`` sets
10 uA per um of device width (5 uA per um in pair_s) with equal load
resistors, sweeps the differential input in 10 uV steps and prints the
largest input at which the drains balance as ``offset_mv``. pair_p sees the
same differential input through two equal level shifts, at a common mode of
0.3 V that keeps its source below VDD at ss_cold, with a tail of 2 uA per um
from VDD and its loads to ground. Both rows use
``parasitics = "rc"``, so the wiring and contact resistance of the layout is
in the figure. Planted asymmetries in hand-made netlists moved both figures
by the amount a hand calculation gives (3.00 % for a 3 % larger output
multiplier; 2.18 mV against 2.20 mV from (dW/W) x Id / gm for a 2 % wider
pair device).

The layout rule script (``make rules``, ``khoril/rules.py``) reads the
generated GDS of each cell and checks what extraction cannot see: that every gate of a
ring, mirror or pair cell lies inside a closed tap ring whose tap, li and
metal 1 are each at least ring_width wide with contacts on all four sides,
and that each end of a mirror or pair row holds its dummy fingers, found by
connectivity. For capcc it checks that the outer ring of units are dummies
with both plates on the VSS net and that no core unit is one; for resarr,
the guard ring around every resistor body and both ends of each end dummy
on the ring's net; for pnparr, the outermost tap ring around every emitter
and the emitter count. The planted faults ring_removed and dummy_removed
(``tests/faults/``) remove the ring of every pair and the left dummy of
pair_m, and the script fails on each. For a switched mirror the script takes
the lowest row of gates as the mirror row and checks its dummies, and checks
that a row of switch_fingers gates lies above it, inside the same closed
ring. For a mirror drawn with reference=False it also takes the reference
fingers, counted from the left end of the row, as dummies, and fails one
that is not tied or that sits on another net than the end dummies.

For a pair with ``gate_ends`` = 2 the script also checks each real gate of
the row: there must be a licon on the gate's own poly finger beyond the
diffusion at the top and at the bottom, and the two contacts must be joined
through li, metal 1 and metal 2 with the poly left out of the connectivity,
since the poly joins them anyway. A gate with no bottom contact, or whose
bottom contact reaches no metal that meets its top contact, fails; the
dummies are not checked for bottom contacts.

The script takes a cell's family and sizes from the record that the build
writes beside the GDS, ``build/cells/CELL.json``, so it checks any cell that
``python3 -m khoril.build`` has built, in the sweep or not. For example::

    python3 -m khoril.build --family pair --cell my_pair w=2.5 units=6
    python3 -m khoril.rules my_pair

With no cell named, ``python3 -m khoril.rules`` checks every sweep cell and
then every block that has a layout, whose rules are described in Pulse
generator, section Driver layout. A cell fails when its record is missing,
cannot be read, is for another cell, names an unknown family or holds sizes
that the family's parameter checks refuse. A record is removed before each
build and written only with the GDS, so a failed build leaves none.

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

Results of the p pair
---------------------

From ``signoff run signoff/primitives.toml`` with pair_p in the sweep.
pair_p passes drc, lvs and pex (150.7 um2, 47.4 fF of wiring), and every
row that passed before still passes. The pair_p figure is ``vos_pair_p``
from the log of each corner's run of the pair bench. pair_s remains the
worst pair at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - pair_p offset (mV)
     - pair_offset (mV, limit 1)
   * - tt
     - 0.020
     - 0.043
   * - tt_cold
     - 0.020
     - 0.043
   * - tt_hot
     - 0.020
     - 0.043
   * - ss_cold
     - 0.020
     - 0.043
   * - ss_hot
     - 0.020
     - 0.043
   * - ff_cold
     - 0.019
     - 0.043
   * - ff_hot
     - 0.020
     - 0.042

Results of the pair with gates contacted at both ends
-----------------------------------------------------

From ``signoff run signoff/primitives.toml --only drc,lvs`` with pair_ge,
mirror_swf and mirror_swo in the sweep: pair_ge passes drc and lvs (2
devices and 6 ports match, 164.29 um2), drc passes for all 37 cells, and lvs
fails only the three ring cells, which stand in ``signoff/pending`` as
before. ``python3 -m khoril.rules`` passes all 38 cells (the sweep and
uwb_driver), pair_ge with 16 gates contacted at both ends. pex and the pair
bench have not been run on pair_ge. The GDS of pair_s, pair_m, pair_l and
pair_p, compared layer by layer with a build from before the parameter, is
unchanged; their build records gain ``"gate_ends": 1``.

Results of the pulse-generator cells
------------------------------------

From ``signoff run signoff/primitives.toml`` on 2026-12-19, with inv_sg and
mirror_sw in the sweep. Both cells pass drc, lvs and pex (26.0 um2 and
86.3 um2), and every row that passed before still passes. The figures of
each cell were printed by running the sign-off's own decks of that run again
with the cell's vectors added to the print line.

.. list-table::
   :header-rows: 1

   * - corner
     - inv_sg skew (%)
     - inv_skew (%, limit 25)
     - mirror_sw error (%)
     - mirror_ratio (%, limit 2)
   * - tt
     - 1.44
     - 1.47
     - 0.39
     - 0.45
   * - tt_cold
     - 11.07
     - 16.05
     - 0.54
     - 0.54
   * - tt_hot
     - 19.04
     - 19.78
     - 0.35
     - 0.38
   * - ss_cold
     - 13.34
     - 19.45
     - 1.10
     - 1.10
   * - ss_hot
     - 19.15
     - 19.48
     - 0.56
     - 0.56
   * - ff_cold
     - 11.99
     - 18.61
     - 0.21
     - 0.54
   * - ff_hot
     - 14.00
     - 17.48
     - 0.21
     - 0.39

inv_sg reads within 0.03 points of inv_s at every corner, as its schematic
with the gates tied is that of inv_s. mirror_sw sets mirror_ratio at
tt_cold, ss_cold and ss_hot. The switch drops 55 mV at tt and 120 mV at
ss_cold at 80 uA, so the output device sees that much less drain voltage
than the reference. The driver tail switch must be sized for this drop at
its own current.

Results of the passive and bipolar families
-------------------------------------------

``benches/capcc.sp`` steps the top plate of each device by 1 V with its
bottom plate held at 0 V, takes the charge into the bottom plate in a
transient with a 1 ps maximum step, and prints the largest
``abs(CA / CB - 1)`` of the three arrays as ``mismatch_pct``.
``benches/resarr.sp`` forces 0.1 V across each group and prints the largest
``abs(RA / RB - 1)`` as ``mismatch_pct``, and the unit resistance of
resarr_s as ``unit_ohm`` at every corner. ``benches/pnparr.sp`` forces 1 uA
into E1 and 1 uA into EN with base and collector at 0 V, reads kT/q from the
simulation temperature, and prints the largest
``abs(dVBE / (kT/q ln N) - 1)`` as ``dvbe_error_pct``. At 1 uA unit 1 runs at
0.26 % of the model's high-injection knee, and the error is near its least.
The resistor arrays are extracted with ``parasitics = "rc"``, the MiM and
PNP arrays with ``"c"``.

From ``signoff run signoff/primitives.toml`` on 2026-12-19; all nine cells
pass drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - corner
     - cap_mismatch (%, limit 1)
     - res_mismatch (%, limit 1)
     - unit_ohm of resarr_s (ohm)
     - pnp_dvbe (%, limit 5)
   * - tt
     - 0.0020
     - 0.0109
     - 2996
     - 1.21
   * - tt_cold
     - 0.0020
     - 0.0111
     - 2932
     - 1.19
   * - tt_hot
     - 0.0020
     - 0.0104
     - 3133
     - 1.37
   * - ss_cold
     - 0.0017
     - 0.0101
     - 3224
     - 1.26
   * - ss_hot
     - 0.0017
     - 0.0095
     - 3445
     - 1.40
   * - ff_cold
     - 0.0023
     - 0.0126
     - 2601
     - 1.12
   * - ff_hot
     - 0.0023
     - 0.0118
     - 2778
     - 1.35

Each kind of figure was compared once with a hand calculation or a second
simulation. CA of capcc_s at tt is 74.64 fF, which is the model's
2.00 fF/um2 x (w + 0.15)(l + 0.15) for two units (68.89 fF) plus the
5.75 fF of top-to-bottom coupling in the extracted netlist. A bare kit
resistor of 2 um in a separate ngspice run gave 2953.2 ohm at tt, equal to
the unit extracted with ``"c"``, and the plan's 960 ohm + 1 kohm per um gives
2960 ohm; with ``"rc"`` the unit reads about 43 ohm more, from the wiring at
its end pads. dVBE of pnparr_m at tt is 54.42 mV against kT/q ln 8 =
53.79 mV. Switching model terms off one at a time in a copy of the model
put 0.72 % of the 1.19 % on the reverse Early voltage, 0.32 % on base
recombination and 0.10 % on high injection, and with all of them off the
error was 0.000 %.

Two results matter for the blocks. The extracted MiM arrays read 7 to 8 %
above the model, because Magic's edge capacitance repeats what the model's
width offset already holds and met5 couples to the plates; the
differentiator time constant of uwb_tx will be that much longer. At the
50 uA planned for the bias reference, the 1:8 dVBE reads about 6 % above
kT/q ln 8 at tt and up to 7.4 % at ff_hot (schematic netlists), so the PTAT
current will be that much high unless the reference runs at a lower
current.
