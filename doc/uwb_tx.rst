Pulse generator
===============

The pulse generator sends a differential Gaussian monocycle on every rising
edge of CLK. In BPSK mode every edge sends a pulse and DATA sets its
polarity, a 1 giving a positive first lobe on OUTP - OUTN. In OOK mode a
pulse is sent only when DATA is 1. The outputs are open drains, each loaded
by 100 ohm to VDD. The generator is built only from cells of the primitive
library and is drawn as four blocks, uwb_ctrl, uwb_front, uwb_driver and
uwb_bias, which the top cell uwb_tx places. This page describes them at
schematic level, and the layout of uwb_driver, the only block drawn so far,
in its own section.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - CLK
     - input
     - pulse clock, 250 MHz, high for at least 1.86 ns and low for at
       least 1.95 ns; each rising edge may send a pulse
   * - DATA
     - input
     - bit to send; it must change only while CLK is low
   * - MODE
     - input
     - 0 for OOK, 1 for BPSK
   * - OUTP, OUTN
     - output
     - open-drain outputs, each into 100 ohm returned to VDD
   * - VDD, VSS
     - supply
     - 1.8 V and ground

uwb_ctrl buffers CLK, delays it into CLKD for the front end and opens the
tail window WIN around the pulse. FIRE (DATA or MODE) lets the front end
fire, and the enables EN_A (the window and DATA) and EN_B (the window, not
DATA and MODE) switch on the tail of one driver leg. uwb_front turns the rising edge
of CLKD into the monocycles YP and YN around VB. uwb_driver has two NMOS
pairs that share the outputs with crossed drains, so the leg that is enabled
sets the polarity. uwb_bias holds a PTAT reference that sets the tail
current through IBIAS and the starving biases VBP and VBN of the delay
stages, and divides VB from VDD. In an OOK '0' slot FIRE is low, so the
launch and window chains stand still and neither the impulse, the window
nor a tail fires. The slot spends the static bias and the clock buffer.

.. list-table::
   :header-rows: 1

   * - net
     - from
     - to
   * - CLKD, FIRE
     - uwb_ctrl
     - uwb_front
   * - EN_A, EN_B, EN_AN, EN_BN
     - uwb_ctrl
     - uwb_driver
   * - WIN
     - uwb_ctrl
     - none; a net of the top cell that the bpsk bench probes
   * - YP, YN
     - uwb_front
     - uwb_driver
   * - IBIAS
     - uwb_bias
     - uwb_driver
   * - VBP, VBN
     - uwb_bias
     - uwb_ctrl
   * - VB
     - uwb_bias
     - uwb_front

Each block is a table of primitive cells and instances in
``khoril/blocks/``, and the top is a table of the four blocks
(``khoril/blocks/uwb_tx.py``). ``make`` writes each table as an xschem
schematic (``build/xschem/BLOCK.sch``), in which every instance pin is
joined to its net by a label, writes a symbol for each block, and netlists
the schematics to ``build/spice/``. The netlister checks that each netlist
opens with the cell's ports and that every instance carries the devices and
sizes of its family; for the top it checks each block's devices under the
block's instance name. Every MOS carries the areas and perimeters of its
drain and source as the kit's xschem symbols compute them from W and nf, so
a schematic simulation sees the junction capacitance of every device.

Control (uwb_ctrl)
------------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - CLK
     - input
     - 250 MHz clock; each rising edge sends a pulse
   * - DATA
     - input
     - bit of the slot, changes at the falling edge of CLK
   * - MODE
     - input
     - 0 for OOK, 1 for BPSK
   * - VBP, VBN
     - input
     - bias of the starving devices from uwb_bias
   * - CLKD
     - output
     - launched clock to uwb_front
   * - FIRE
     - output
     - DATA or MODE, to uwb_front
   * - WIN
     - output
     - tail window, the timing reference of the bench margins
   * - EN_A, EN_B
     - output
     - enables of the tails of leg A (window and DATA) and leg B (window,
       not DATA and MODE)
   * - EN_AN, EN_BN
     - output
     - complements of EN_A and EN_B, to the charge-cancel devices of
       uwb_driver
   * - VDD, VSS
     - supply
     - 1.8 V and ground

CLK is buffered by two inverters to CLKB. A NAND2 of CLKB and FIRED, a copy
of FIRE two inverters late, gives CLKG, so the launch and window chains stay
still in a slot that sends no pulse. One inverter takes CLKG to LPLAIN, and
a starved stage gives CLKL. A starved stage is a dly cell, whose starving
devices are gated by VBP and VBN, followed by an inverter that restores the
edge and keeps the sense. The launch stage (ct_ldly) has starving devices
of l = 0.3 um, so it is faster than the window's. A two-inverter driver
takes CLKL to CLKD. The window's delayed clock continues from CLKL through
nine plain inverters and a starved stage (ct_dly into ct_inv2) to CLKDN,
which is the gated clock delayed and inverted. Two inverters take LPLAIN to
LWIN, which opens the window.

The window and the two enables are three one-shots of the same form. WINN
is a NAND3 of LWIN, CLKDN and FIRED, and an inverter gives WIN. ENAI is a
NAND3 of LWIN, CLKDN and DATA, and ENBI a NAND3 of LWIN, CLKDN and DATB,
where DATB is the inverted DATA and MODE (a NAND2 and an inverter). An
inverter (ct_enb) drives each enable, and a further inverter (ct_enn) takes
it to its complement. Each one-shot opens as LWIN rises and closes as
CLKDN falls, two gates later in every case, so WIN, EN_A and EN_B open and
close together. WIN has no load in the top and is kept as the timing
reference of the benches.

The complements follow the enables rather than lead them. When a leg turns
off, its switch opens first, and only then does the cancel channel leave
and give its charge back to IBIAS. With the former order, in which EN_AN
came from the NAND3 and rose before EN_A fell, the tail drew a surge of up
to 6 mA for 140 ps at ss_hot as it turned off. ct_enn is balanced: with
weak pull-ups (wp = 0.6 um) the cancel charge returned over about 1.5 ns
after each pulse, IBIAS sat up to 3.5 mV high before the next one, and the
OOK pulses varied with the bit before them by up to 3.9 % at ss_cold
(design review, P31).

The gate NAND2 and the window one-shot take FIRED rather than FIRE because
DATA changes at the falling edge of CLK, when CLKB is still high. FIRE moves
two gates after CLK, as CLKB does, and a FIRE that rose before CLKB fell
would pass a short clock pulse into the launch chain. FIRED moves 124 to
131 ps after CLKB falls at ff_hot and 144 to 159 ps at ss_cold, so CLKG
only moves with CLKB. The enables' one-shots take DATA directly, because
CLKDN is low from the end of the window until the chain delay after the
falling edge, so they hold while DATA moves. The window must close before
DATA changes (data_margin_ps), which it does with 222 ps to spare at
ss_cold, the slowest corner. EN_A and EN_B fall 88 ps after WIN there, so
DATB could move under an open leg B one-shot if CLK were high for less
than about 1.86 ns of its 4 ns period (design review, V9). The window and
enable one-shots close as CLKDN falls, and CLKDN comes back only a chain
delay after CLK falls, so the one-shots need a low phase of CLK to be ready
for the next edge. The benches run CLK low for 1.95 ns between its 50 ps
edges, which the pin table gives as the least low time; no shorter low
time has been run.

.. list-table::
   :header-rows: 1

   * - corner
     - FIRED after CLKB falls
     - WIN pulses, width
     - EN_A pulses, width
     - highest WIN, EN_A or EN_B in a '0' slot
   * - ss_cold
     - 144 to 159 ps
     - 16, 1297 to 1362 ps
     - 16, 1265 to 1329 ps
     - 0.8 mV
   * - ff_hot
     - 124 to 131 ps
     - 16, 805 to 811 ps
     - 16, 773 to 779 ps
     - 1.2 mV

The table is from the ook bench's pattern (16 ones in 24 judged slots after
4 zeros) at ss_cold and ff_hot, run in a study deck that writes the control
nets (2026-12-21, not in the repository). Every '1' slot opens one window
and one EN_A pulse of the full width, and no '0' slot opens either.
EN_B stays low throughout because MODE is 0. spread_ook, which includes
the first '1' after the idle of the operating point, is at most
0.93 % (ss_hot), so no first lobe is clipped.

.. list-table::
   :header-rows: 1

   * - cell
     - family
     - sizes
     - use
   * - ct_inv1
     - inv
     - wn 0.5, wp 1.4, 1 finger
     - plain delay, clock input, first LWIN and CLKD inverters, DATA, MODE
       and FIRE inverters
   * - ct_inv2
     - inv
     - wn 1.0, wp 2.8, 2 fingers
     - CLKB, LPLAIN, LWIN, CLKD and CLKDN
   * - ct_gate
     - nand2
     - wn 1.0, wp 1.4, 1 finger
     - CLKG
   * - ct_ldly
     - dly
     - wn 1.0, wp 2.8, 4 fingers, starve_l 0.3
     - launch starved stage
   * - ct_dly
     - dly
     - wn 1.0, wp 2.8, 4 fingers, starve_l 0.5
     - window starved stage
   * - ct_dbuf
     - inv
     - wn 0.42, wp 1.2, 1 finger
     - inverter after the launch dly cell
   * - ct_shot
     - nand3
     - wn 2.0, wp 2.85, 2 fingers
     - window one-shot
   * - ct_win
     - inv
     - wn 2.0, wp 5.6, 2 fingers
     - WIN
   * - ct_fire
     - nand2
     - wn 1.0, wp 1.7, 1 finger
     - FIRE and DATBN
   * - ct_en
     - nand3
     - wn 2.0, wp 3.0, 2 fingers
     - enable one-shots
   * - ct_enb
     - inv
     - wn 4.0, wp 6.0, 4 fingers
     - EN_A and EN_B, into 172 um of tail switch each
   * - ct_enn
     - inv
     - wn 4.0, wp 4.0, 4 fingers
     - EN_AN and EN_BN, into the cancel devices

The edges below are at VDD/2, in ps from the rising edge of CLK, averaged
over the 16 judged slots of the bpsk pattern in a study deck that writes
the control nets (2026-12-21, not in the repository). CLKG, CLKDN and the
complements fall at the first time and rise at the second.

.. list-table::
   :header-rows: 1

   * - net
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - CLKB rises
     - 82
     - 79
     - 85
     - 94
     - 102
     - 66
     - 72
   * - LPLAIN rises
     - 174
     - 165
     - 186
     - 194
     - 221
     - 141
     - 160
   * - LWIN rises
     - 304
     - 289
     - 324
     - 341
     - 383
     - 248
     - 280
   * - CLKL rises
     - 490
     - 583
     - 432
     - 690
     - 504
     - 489
     - 373
   * - CLKD rises
     - 610
     - 706
     - 552
     - 836
     - 648
     - 592
     - 474
   * - CLKDN falls
     - 1265
     - 1405
     - 1214
     - 1633
     - 1387
     - 1202
     - 1065
   * - WIN rises
     - 370
     - 350
     - 395
     - 413
     - 466
     - 300
     - 342
   * - EN_A rises
     - 485
     - 458
     - 520
     - 534
     - 606
     - 396
     - 454
   * - EN_AN falls
     - 542
     - 512
     - 581
     - 600
     - 678
     - 436
     - 504
   * - WIN falls
     - 1380
     - 1528
     - 1316
     - 1777
     - 1508
     - 1304
     - 1153
   * - EN_A falls
     - 1464
     - 1608
     - 1405
     - 1865
     - 1606
     - 1375
     - 1234
   * - EN_AN rises
     - 1604
     - 1745
     - 1551
     - 2029
     - 1775
     - 1488
     - 1360

EN_A rises 96 to 140 ps after WIN and falls 71 to 98 ps after it, because
ct_enb drives 172 um of switch gate and ct_win drives nothing. The margins
below are taken on WIN, as the plan defines them, so the tail's own lead on
the first lobe is shorter by the rise offset: 171 ps at ff_hot, where the
lead margin is 33 ps. The tail current 50 ps ahead of the first lobe is
given in the Energy section.

The starved launch stage moves the most between corners (LPLAIN to CLKL,
213 ps at ff_hot and 496 ps at ss_cold), and the window opens before it, so
the lead margin is least at ff_hot. The pulse ends a fixed plain path after
CLKL (the CLKD driver and uwb_front), and the window ends a chain after the
same node, so the lag margin does not depend on the launch delay. It is
least at ff_hot too, where the nine plain inverters are fastest.

The margins and figures of each corner come from the bpsk and ook benches
of ``signoff run signoff/uwb_tx.toml`` on the schematics (2026-12-21).

.. list-table::
   :header-rows: 1

   * - corner
     - lead_margin_ps
     - lag_margin_ps
     - data_margin_ps
     - ook lead ps
     - ook lag ps
     - vpp_min_mv
     - energy_bpsk pJ
     - energy_ook pJ
     - spread_bpsk %
     - spread_ook %
   * - tt
     - 152
     - 109
     - 620
     - 142
     - 113
     - 447
     - 13.29
     - 13.96
     - 2.39
     - 0.22
   * - tt_cold
     - 256
     - 180
     - 471
     - 229
     - 183
     - 447
     - 12.48
     - 12.99
     - 2.41
     - 0.27
   * - tt_hot
     - 80
     - 73
     - 683
     - 76
     - 77
     - 420
     - 14.59
     - 15.44
     - 2.35
     - 0.40
   * - ss_cold
     - 347
     - 224
     - 222
     - 296
     - 226
     - 439
     - 12.86
     - 13.25
     - 2.33
     - 0.53
   * - ss_hot
     - 132
     - 92
     - 491
     - 122
     - 96
     - 421
     - 14.71
     - 15.46
     - 2.21
     - 0.93
   * - ff_cold
     - 174
     - 130
     - 695
     - 163
     - 133
     - 447
     - 12.27
     - 12.89
     - 2.48
     - 0.29
   * - ff_hot
     - 33
     - 51
     - 847
     - 33
     - 55
     - 407
     - 14.81
     - 15.84
     - 2.39
     - 0.14

Front end (uwb_front)
---------------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - CLKD
     - input
     - launched clock from uwb_ctrl; its rising edge starts the pulse
   * - FIRE
     - input
     - DATA or MODE; a low FIRE holds the impulse off
   * - VB
     - input
     - bias of the Y nodes, about 1.2 V from uwb_bias
   * - YP, YN
     - output
     - monocycles of opposite sign around VB, to the gates of both driver
       legs
   * - VDD, VSS
     - supply
     - 1.8 V and ground

A NAND3 (A = CLKD, B = CLKD through seven inverters, C = FIRE) gives the
negative impulse IMPN, whose width is the delay of the seven inverters. Two
inverters take IMPN to GPP, the gate of the upper combining stage's PMOS, and
one lightly sized inverter takes it to GNN, the gate of the lower stage's
NMOS. The single inverter is sized so that both paths have the same delay,
because XN's first edge would otherwise lag XP's by one inverter. Three
inverters from each of these nodes give the delayed gates GNP and GPN of the
second device of each stage, so XP rises and falls again while XN falls and
rises again.

Each combining stage is a split-gate inverter (``split=True`` on the
inverter family). Between pulses both of its devices are off, and a keeper
holds the node: an inverter of l = 1 um with its input on VDD holds XP at
VSS, and one with its input on VSS holds XN at VDD. Each X node drives one
half of a MiM array into one group of a poly resistor array returned to VB.

.. list-table::
   :header-rows: 1

   * - cell
     - family
     - sizes
     - use
   * - fr_inv1
     - inv
     - wn 1.0, wp 2.8, 1 finger
     - impulse width chain, GNN driver
   * - fr_inv2
     - inv
     - wn 1.0, wp 2.8, 2 fingers
     - first GPP driver, delay chains
   * - fr_inv4
     - inv
     - wn 1.0, wp 2.8, 4 fingers
     - GPP and GPN drivers
   * - fr_nand
     - nand3
     - wn 2.0, wp 2.85, 1 finger
     - impulse
   * - fr_comb
     - inv, split
     - wn 2.0, wp 5.6, 4 fingers
     - combining stages
   * - fr_keep
     - inv
     - wn 0.42, wp 0.42, l 1.0
     - keepers
   * - fr_cap
     - capcc
     - 8 units of 2 x 4 um per side (142.8 fF at tt)
     - differentiator capacitors, bottom plate on X
   * - fr_res
     - resarr, parallel
     - 32 units of 0.51 um per side (46 ohm at tt)
     - differentiator resistors

The capacitor has eight of the smallest units so that a quarter of it is a
whole number of units. The resistor uses the most units a group can hold,
which sets R near 46 ohm, so R C is 6.6 ps and R (C + Cg) about 36 ps at tt.

Driver (uwb_driver)
-------------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - YP, YN
     - input
     - gates of both legs
   * - EN_A, EN_B
     - input
     - enable of the tail of leg A and of leg B
   * - EN_AN, EN_BN
     - input
     - complements of EN_A and EN_B, on the charge-cancel devices
   * - IBIAS
     - input
     - reference current into tail A's diode-connected reference, which
       sets both tails
   * - OUTP, OUTN
     - output
     - open drains, each into 100 ohm to VDD
   * - VSS
     - supply
     - ground

Leg A has gates (YP, YN) and drains (OUTN, OUTP), and leg B has the same
gates with crossed drains. Each pair is the pair family at w 9.38 um, 8
units and l 0.4 um (150 um per device), with its gates contacted at both
ends of the row (gate_ends 2). The length is below the family's matched
default of 0.5 um (short True) because the pair's gate load and gain set
both the front end's time constant and the steer floor, while the legs'
offset has a wide margin (design review P40). Each tail is a switched mirror (mirror
family, kind n, w 12 um, l 0.5 um, one reference unit, ratio 43, a switch
of 14 fingers of 12.29 um at l 0.15 um), so its output has 86 fingers of
12 um in series with a switch gated by its enable. Tail A's reference (two
fingers of 12 um) takes the whole IBIAS, and tail B is drawn with dummies
in place of its reference (reference False) and mirrors the same gate
voltage. Each tail is 43 times the reference's width and carries 43 times
IBIAS, at the current density of the earlier design, which had a
reference of half that width in each tail. The ratio is 43 rather than 40
because the output device runs at about 0.28 V of drain voltage against
0.73 V on the diode. The wide fingers keep the extracted netlist at 296
devices (Driver layout).

Driver layout
~~~~~~~~~~~~~

The layout cell uwb_driver places the cells of the driver's table as
subcells and draws all wiring and every port label in its own cell.
``python3 -m khoril.build --block uwb_driver`` builds drv_pair, drv_tail,
drv_tailb and drv_cancel with the code of the primitive library, writes
``build/gds/uwb_driver.gds`` and prints the block's size, the number of
devices in Magic's flat extraction, the wiring capacitance on each output
and the current load of every strap and via level. The placement and wiring are in
``khoril/blocks/uwb_driver.py``, and the helpers for placing a subcell,
finding its port labels and drawing vias, which the other blocks can share,
are in ``khoril/blocks/floor.py``. Each primitive cell records the layer and
box of its port labels in ``build/cells/CELL.json``.

Leg A's pair sits left of the vertical axis of the block, and leg B's pair is
the same cell mirrored about that axis. Leg B's pair takes its two halves
exchanged (YN on INA and OUTN on DA), so both pairs carry OUTN on their
upper drain bar and OUTP on their lower one, and the gate nets cross
between the pairs instead. Below the pairs follow tail A, tail B and the
two cancel cells, each of leg B mirrored; tail B is drv_tailb, the same
mirror with dummies in place of the reference. Every cell keeps its own guard
ring, and one p-tap ring closes around the whole block and is tied to each
of them on metal 1.

.. list-table::
   :header-rows: 1

   * - net
     - route
   * - OUTP, OUTN
     - via stacks from each drain bar straight up to a metal 4 bus over that
       bar, OUTN over the upper bars and OUTP over the lower ones; both run
       to the right edge, where they are labelled, with a VSS shield of
       metal 4 between them
   * - TAILA, TAILB
     - metal 3 stubs from the pair's source bar into a collector under the
       pair, and drops from it onto the switch drains of the leg's own
       tail; leg B's drops cross tail A
   * - VSS
     - via stacks from the lower ring side of each tail into a metal 4 strap
       over it, the two straps joined at both ends of the block and
       labelled on the lower one; the left join rises to the shield between
       the outputs
   * - IBIAS
     - a metal 3 spine on the axis from tail A's reference gate bar through
       tail B to the joined gate bars of the cancel cells, labelled at the
       lower edge
   * - YP, YN
     - the gate bars of both pairs, joined across the axis: YP leaves leg A's
       lower bar on metal 3 over both bars to leg B's upper bar, and YN runs
       on metal 2 down the axis and on metal 3 over leg B's end strap to
       leg B's lower bar; each is labelled at leg A's bar
   * - EN_A, EN_B
     - the switch gate bar of each tail (metal 1)
   * - EN_AN, EN_BN
     - source and both drains of each cancel cell joined, labelled on a
       metal 3 stripe

Vias sit on tracks half a pitch from the axis and a pitch apart, so the
tracks of leg B are the mirror images of leg A's. The upper drain bar takes
a stack on every track, and the lower bar and the tail stubs under it take
alternate tracks. The
choices of the layout are the typed parameters of ``Floor``.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - range
     - use
   * - out_width
     - 0.8 um
     - 0.6 to 4 um
     - width of the OUTP and OUTN buses
   * - shield_space
     - 1.5 um
     - 0.5 to 4 um
     - space from each output bus to the VSS shield
   * - vss_width
     - 4 um
     - 4 to 10 um
     - width of the VSS straps
   * - pitch
     - 1.6 um
     - 1.2 to 2.4 um, on a 10 nm step
     - spacing of the via tracks
   * - gap
     - 2 um
     - 2 to 10 um, on a 10 nm step
     - spacing between cells and to the outer ring
   * - ring_width
     - 0.29 um
     - 0.29 to 5 um
     - width of the outer ring

With the defaults the block is 77.60 um by 105.35 um (8175 um2). Magic's
flat extraction holds 296 devices (880 in the first layout), and the wiring
capacitance is 57.8 fF on OUTP and 59.0 fF on OUTN (121.8 and 121.4 fF), as
printed by ``python3 -m khoril.build`` (2026-12-21). More than half of it is
the coupling of each pair's drain stripes and bars to its source stripes
(TAILA and TAILB, 17 fF each), and only 1.8 fF is left between the two
outputs (46 fF before). Over the earlier layout, each pair has half the fingers at twice
the width with its gates contacted at both ends, one reference serves both
tails, the switch has 14 fingers instead of 172, and the cancel devices
have 4 units instead of 12.

The build also writes ``build/cells/uwb_driver.json``, which lists every
subcell with its instance name, cell, placed extent and flip, and the
members that share the outer ring. From this record the layout rule script
(``python3 -m khoril.rules uwb_driver``) checks the flattened block. Each
pair or mirror member is cut out of the block at its placed extent and must
pass the ring and dummy checks of its family, with the sizes of its own
record, so its gates lie inside its own closed ring and its rows keep their
dummies. The gates of all members of the group must lie in one hole of one
closed p-tap ring of at least ring_width, and no gate may lie outside every
member. A missing or malformed record of the block or of a member fails the
block. The planted faults driver_ring_removed (no outer ring) and
driver_dummy_removed (drv_pair without its left dummy finger) each make the
script fail on uwb_driver. The reference dummies of the mirrored tail B are
checked at their mirrored positions.

The straps and vias are sized for the 4 mA tail of one leg, which every
path is assumed to carry whole, as if one output took all of it. The limits
are the average currents of the SKY130 PDK's technology LEF for the
sky130_fd_sc_hd library (the DCCURRENTDENSITY of each routing and cut layer,
given at a junction temperature of 90 C). The build refuses a layout in which
any load is over its limit. The table gives the loads that
``python3 -m khoril.build --block uwb_driver`` printed for the default
parameters, per leg, where both legs are alike.

.. list-table::
   :header-rows: 1

   * - path
     - layer
     - width or cuts
     - density
     - limit
   * - VSS strap over each tail, and the joins between them
     - met4
     - 4 um
     - 1.00 mA/um
     - 6.8 mA/um
   * - VSS stacks under tail A and under tail B
     - via1, via2, via3
     - 82 and 84 cuts each
     - 0.05 mA per cut
     - 0.29 (via1), 0.48 mA per cut
   * - lower ring side of tail A between stacks
     - met1
     - 0.29 um
     - 0.60 mA/um
     - 2.8 mA/um
   * - OUTP bus, OUTN bus
     - met4
     - 0.8 um
     - 5.00 mA/um
     - 6.8 mA/um
   * - upper drain bar (OUTN) of one pair between stacks
     - met2
     - 0.32 um
     - 1.22 mA/um
     - 2.8 mA/um
   * - lower drain bar (OUTP) of one pair between stacks
     - met2
     - 0.32 um
     - 2.23 mA/um
     - 2.8 mA/um
   * - stacks on the upper and on the lower drain bar
     - via2, via3
     - 22 and 10 cuts each
     - 0.18 and 0.40 mA per cut
     - 0.48 mA per cut
   * - pair source bar between stubs
     - met1
     - 0.4 um
     - 1.29 mA/um
     - 2.8 mA/um
   * - tail stubs from the source bar
     - met3
     - 7 stubs of 0.8 um
     - 0.71 mA/um
     - 6.8 mA/um
   * - the same stubs on the source bar
     - via1, via2
     - 14 cuts each
     - 0.29 mA per cut
     - 0.29 (via1), 0.48 mA per cut
   * - tail collector
     - met3
     - 1 um
     - 4.00 mA/um
     - 6.8 mA/um
   * - tail drop onto the switch drains
     - met3
     - 1 drop of 0.8 um
     - 5.00 mA/um
     - 6.8 mA/um
   * - the same drop on the switch's drain bar
     - via2
     - 10 cuts
     - 0.40 mA per cut
     - 0.48 mA per cut

The collector is counted with the whole 4 mA, although it carries only the
current of the stubs outside the span of the switch drains. The tail
conducts for about 1.2 ns of each 4 ns slot, so the average currents are
about a third of the figures above. The technology LEF gives no limit at the
125 C of the hot corners.

The build also writes ``build/parasitics/uwb_driver_merged.spice``, Magic's
C-extracted netlist of the flattened block, in which parallel fingers with
equal terminals, sizes and junctions are merged into one instance with m (25
instances). ``signoff/uwb_tx.toml`` lists uwb_driver with its layout and
this netlist, so ``signoff run`` checks drc, lvs and pex on the driver and
runs the front, steer and startup benches, which instantiate the driver, on
it. The labels TAILA and TAILB on the tail collectors keep the schematic's
names of the tail nodes, which the steer bench probes. On it the steer floor
is 48.1 to 61.4 mV over the seven corners (ss_hot the highest), against 66
mV at most, in the run of the Results section, with the bench's resarr_s on
its schematic (design review P41). The "c" netlist reads about 8 % high
against "rc" (65.83 mV at ss_hot on "rc"), so the own row steer_floor_rc
holds it to 61.1 mV, which ss_hot misses. The planted fault tail_open_lvs
(tests/faults/tail_open.patch) cuts leg A's drop to its tail in the layout
only, and lvs fails on it.

Bias (uwb_bias)
---------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - IBIAS
     - output
     - current from VDD into the driver's two tail reference diodes, 84.6 uA
       at tt and 27 C, proportional to absolute temperature
   * - VBP
     - output
     - gate of the p starving devices of the delay stages
   * - VBN
     - output
     - gate of the n starving devices of the delay stages
   * - VB
     - output
     - about 1.19 V for the differentiator resistors of uwb_front
   * - VDD, VSS
     - supply
     - 1.8 V and ground

The reference is a PTAT loop around the 1:8 PNP array. A p pair (bias_core)
feeds equal currents into the unit emitter EMIT1 and into RTOP, the top of
the PTAT resistor, whose lower end sits on the 8-unit emitter EMIT8. An n
pair (bias_amp) with a p mirror load compares RTOP with EMIT1, and its
output drives PBIAS, the gates of every p pair of the block. When the
current rises above the operating point, RTOP rises above EMIT1 and the
amplifier raises PBIAS, so the loop is negative. It settles with both inputs
equal, where I = (kT/q) ln(8) / R. Every current of the block is a copy of
PBIAS in a p pair of the same finger width and length, so IBIAS is one
mirror away from the branches. No diode sits on PBIAS.

Each emitter node holds only its branch device, its emitter or resistor and
one gate of the amplifier. Both PNP bases sit on BASE, a tap of the VB
divider near 0.26 V that carries no branch current, which lifts both
emitters to about 1.0 V at tt (1.1 V at -40 C, 0.83 V at 125 C). There the n
pair and its tail have room at every corner. The load mirror has the same
width per current as the branch devices, so the amplifier's drains sit at
the voltage of PBIAS and the loop settles within 0.05 mV of balance at every
corner.

A base lift made of a resistor fed by a copy of PBIAS was tried first. It
gave a second operating point in which PBIAS is low, the emitters reach VDD
and the amplifier is held in triode, because the lift grows with the
current. The divider tap does not grow with the current, and an operating
point search from five starting states found only the intended one at tt,
ss_cold, ff_cold and ff_hot.

The starving biases come from a small p pair (bias_aux) into NBIAS, which
feeds the amplifier's tail (bias_nfeed, eight times) and the VBP diode
(bias_vfeed, four times). The VBP diode (2.8 um, 1.4 um fingers) copies
twice its current into the VBN diode (2 um, 1 um fingers), both at
l = 0.5 um and at the current density of the delay stages, so VBP carries
11.6 uA and VBN 22.8 uA at tt. Before the energy work both diodes had twice
the width and twice the current. The delay stages follow the density, not
the current, and the 34 uA less is 0.25 pJ per slot at tt.

The start-up node START is pulled up by an inverter of l = 4 um with its
input on VSS and pulled down by the output of the VBN mirror. While the
reference is off, START is high and the n device of a split-gate inverter
(AP on VDD) pulls PBIAS down. Once VBN carries current, START falls and the
n device is off. With that device held off (fault entry startup_held_off)
the block stays without current after the supply ramp.

VB is a divider of three series resistor arrays from VDD to VSS: four units
of 5.04 um per group above VB (bias_divtop), four of 5.64 um per group below
it (bias_divmid) and two of 7.95 um per group at the bottom (bias_divbase),
whose middle node is BASE. It draws 14 uA. A leg that turns on draws its
channel charge from VB through the differentiator resistors, about 0.2 pC,
so VB is held by a pair cell used as a MOS capacitor (960 um2 of gate at
l = 4 um, about 10 pF) beside a MiM array of 1.6 pF (design review, G1).

.. list-table::
   :header-rows: 1

   * - cell
     - family
     - sizes
     - use
   * - bias_pnp
     - pnparr
     - 3 x 3, unit 1 in the centre
     - 1:8 PNP array, bases on BASE, collectors on VSS
   * - bias_res
     - resarr, parallel
     - 8 units of 20.0 um per group, A and B in series
     - PTAT resistor, about 5.2 kohm at tt
   * - bias_core
     - pair, p
     - w 20, l 2, 2 units (80 um per device)
     - branch sources of EMIT1 and RTOP
   * - bias_out
     - pair, p
     - w 20, l 2, 8 units (320 um per device), both drains on IBIAS
     - IBIAS, eight times a branch
   * - bias_aux
     - pair, p
     - w 4.4, l 2, 2 units, both drains on NBIAS
     - feed of the amplifier's tail and the starving biases
   * - bias_amp
     - pair, n
     - w 12, l 4, 2 units (48 um per device)
     - error amplifier
   * - bias_load
     - mirror, p
     - w 20, l 2, 2 reference units, ratio 1
     - amplifier load, diode on the RTOP side, output on PBIAS
   * - bias_nfeed
     - mirror, n
     - w 1, l 2, ratio 8
     - amplifier tail (xtail)
   * - bias_vfeed
     - mirror, n
     - w 1, l 2, ratio 4
     - VBP diode current (xvbpfeed)
   * - bias_vbp
     - mirror, p
     - w 1.4, l 0.5, ratio 2
     - VBP diode, VBN diode current
   * - bias_vbn
     - mirror, n
     - w 1, l 0.5, 1 reference unit, ratio 2
     - VBN diode, start-up sense
   * - bias_pull
     - inv
     - wn 0.42, wp 0.42, l 4.0
     - start-up pull-up
   * - bias_kick
     - inv, split
     - wn 1.0, wp 0.42
     - start-up pull-down of PBIAS
   * - bias_divtop, bias_divmid, bias_divbase
     - resarr, series
     - 4 units of 5.04 um, 4 of 5.64 um and 2 of 7.95 um per group
     - VB divider and base tap
   * - bias_vbcap
     - pair
     - w 6.0, l 4.0, 10 units, gates on VB, the rest on VSS
     - VB decoupling, about 10 pF
   * - bias_dec
     - capcc
     - 4 units of 10 x 10 um per side
     - VB decoupling, 1.6 pF

The startup bench gives the following at each corner, from
``signoff sim signoff/uwb_tx.toml startup --schematic`` (2026-12-21). The
block's current is from the same bench in ``signoff run
signoff/uwb_tx.toml --only spec`` after the starving biases were halved
(energy work, 2026-12-21), which moved no other column. The
amplifier's gain is the change of PBIAS over the change of its input
difference when an offset of +-0.5 mV is put in series with its EMIT1 input.
It comes from a study run of a flat copy of the block's devices with the
same models, which is not kept in the repository, and it agrees with the
bench in IBIAS within 0.2 %.

.. list-table::
   :header-rows: 1

   * - corner
     - IBIAS (uA)
     - block (uA)
     - amplifier pair VDS (V)
     - amplifier tail VDS (V)
     - amplifier gain (dB)
   * - tt
     - 84.6
     - 185.8
     - 0.385
     - 0.323
     - 80.9
   * - tt_cold
     - 67.5
     - 154.8
     - 0.225
     - 0.386
     - 68.4
   * - tt_hot
     - 106.4
     - 224.2
     - 0.633
     - 0.219
     - 70.5
   * - ss_cold
     - 61.3
     - 141.6
     - 0.230
     - 0.374
     - 69.4
   * - ss_hot
     - 96.6
     - 204.0
     - 0.639
     - 0.210
     - 69.9
   * - ff_cold
     - 76.5
     - 174.1
     - 0.219
     - 0.398
     - 67.8
   * - ff_hot
     - 120.8
     - 253.2
     - 0.627
     - 0.226
     - 70.4

The own rows bias_amp_pair (at least 0.2 V) and bias_amp_tail (at least
0.15 V) hold this headroom. In the sizing study the p devices had l = 4 um
at first, which left 0.15 to 0.18 V across the pair at the cold corners and
35 to 41 dB of gain there. At l = 2 um with twice the width the p devices
need about 0.1 V less gate voltage at -40 C.

IBIAS follows the resistor corner, since I R is fixed by the PNP array. At
-40 C it is 61.3 uA at ss_cold and 76.5 uA at ff_cold, while the reference
before this one gave 66.8 and 67.1 uA there because its own offset changed
with the process corner (1.6 mV at ss_cold, 7.9 mV at ff_cold). The PTAT
resistor is 4 % longer than the value for 88 uA at tt, so that IBIAS at
ff_hot stays at the former 120 uA and the energy rows at the hot corners do
not rise.

Mismatch
~~~~~~~~

The combined SKY130 models that signoff runs vary only the threshold of
nfet_01v8 and pfet_01v8 with mismatch. The term is added to ``delvto`` in
``libs.tech/combined/continuous/models_fet.spice`` as A / sqrt(W L mult)
times a unit normal number, with W the total width and L in um. A is
``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` = 3.356 mV um and
``sw_mm_vth0_sky130_fd_pr__pfet_01v8`` = 5.856 mV um, both in
``continuous/models_global.spice``. For the nfet the term is multiplied by a
geometry factor, (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)
(0.001 x 56/(W L) + 0.999), which is 0.98 for the amplifier's devices. The
difference of two equal devices has sqrt(2) times the sigma of one, and a
mirror output has a current error of gm/ID times that difference. The
oxide and mobility terms are commented out in the model file. The high
resistance poly of ``sky130_fd_pr__res_high_po_0p35`` has a body term of
2.06 % / sqrt(w l mult) (``sw_mm_sky130_fd_pr__res_high_po``) and a head
term of 6.3 % / sqrt(w mult) on its 718 ohm head
(``sw_mm_sky130_fd_pr__res_generic_po_head``), with w = 0.35 um. The PNP has
terms on bf and is that give about 0.1 mV between two emitters at 10 uA. An
instance multiplier m shares one draw among its copies, so the 8-unit PNP
group counts as one unit here. These values were checked against ngspice
runs of 100 seeds (device pairs, mirrors and resistor pairs) in a study run
of 2026-12-21, which agreed within the sampling error.

An offset V at the amplifier's input moves IBIAS by V / ((kT/q) ln 8), which
is 1.86 % per mV at 27 C (1.84 % per mV measured). A ratio error d between
the two branch devices moves it by d / ln 8. The hand estimate at tt uses
gm/ID of 15.2 per volt for the p devices at 10.5 uA and 18.1 per volt for
the amplifier's n devices at 11.3 uA, from an operating point of the study
run.

.. list-table::
   :header-rows: 1

   * - contributor
     - devices
     - sigma
     - sigma of IBIAS
   * - amplifier pair
     - 48 x 4 um each
     - 0.335 mV
     - 0.62 %
   * - amplifier load, referred to the input by 15.1 / 18.1
     - 80 x 2 um each
     - 0.655 mV, 0.545 mV at the input
     - 1.01 %
   * - branch devices, divided by ln 8
     - 80 x 2 um each
     - 0.655 mV, 1.00 % of current
     - 0.48 %
   * - IBIAS against the 8-unit branch
     - 640 x 2 um against 80 x 2 um
     - 0.491 mV
     - 0.75 %
   * - PTAT resistor
     - 16 units of 20 um
     - 0.84 % per unit
     - 0.21 %
   * - PNP array
     - 1 and 8 units
     - 0.10 mV
     - 0.19 %
   * - all, root sum of squares
     -
     -
     - 1.51 %

The startup bench on its 40 mismatch samples at tt gives IBIAS from 82.7 to
86.9 uA with a sigma of 1.14 uA, 1.35 % of its mean (row bias_spread, at
most 2.5 %), in the run of the table above. The hand estimate is 1.12 times
the simulated figure. The reference before this one gave 16.9 %, because a
level shift that carried branch current sat between each emitter and the
amplifier (design review, G3).

The starving biases vary more than IBIAS. The startup bench reads the n and
p starving density of a dly_m stage with a sigma of 8.4 % and 5.1 % over the
same samples, the stage's own devices included (``signoff sim
signoff/uwb_tx.toml startup --schematic --samples 40`` after the energy
work, 2026-12-21). With diodes of twice the width and current before the
energy work they gave 7.1 % and 4.2 %. VBP is two copies after
PBIAS and VBN three, one more than the fewest, because the VBP cell's output
has at least twice the units of its one-unit diode and would otherwise need
a load of its own. The spread is set by the two diodes and the stage's
devices at l = 0.5 um, whose area per current the density of the delay
stages fixes. A trial with both feed copies (bias_aux and xvbpfeed) at
four times their area and l = 4 um, which also lowered the starving current
by a quarter, gave an n spread of 7.7 % (startup bench, 40 samples,
2026-12-21), so they stay at their present size. The window
margins over mismatch are held by the rows lead_margin_mc and
lag_margin_mc.

Energy
------

The energy rows divide the supply energy over the judged slots by the
pulses sent, so an OOK '0' slot pays the static bias and the clock buffer
and every '1' slot pays the rest. On the schematic both rows stay at or
below 16 pJ at every corner, which leaves room under the 20 pJ limit for
three sigma of energy_mc_spread, the rise of IBIAS after extraction and the
wiring.

Where the energy goes is measured by the energy bench
(``benches/energy.sp``), which runs the bpsk pattern on the four blocks of
the top with a supply for each and a zero-volt source in series with each
enable input of the driver. ``python3 -m khoril.energy bpsk`` integrates,
over the 16 judged slots and per pulse, the supply energy, the part drawn
while WIN is above VDD/2, the rest, the charge that flows into the
driver's enable inputs times VDD, the share of each block and the energy
that OUTP - OUTN delivers into the 2 x 100 ohm load. No row uses the
bench, so ``signoff run`` leaves it out. The table is from ``signoff sim
signoff/uwb_tx.toml energy --schematic`` at the seven corners
(2026-12-21).

.. list-table::
   :header-rows: 1

   * - corner
     - total pJ
     - in the window
     - outside
     - enable inputs
     - uwb_ctrl
     - uwb_front
     - uwb_bias
     - tail (loads)
     - delivered
   * - tt
     - 13.29
     - 9.16
     - 4.13
     - 1.49
     - 2.97
     - 2.55
     - 1.34
     - 6.43
     - 0.035
   * - tt_cold
     - 12.48
     - 8.87
     - 3.61
     - 1.45
     - 2.85
     - 2.55
     - 1.12
     - 5.97
     - 0.034
   * - tt_hot
     - 14.59
     - 9.75
     - 4.84
     - 1.57
     - 3.23
     - 2.57
     - 1.61
     - 7.18
     - 0.033
   * - ss_cold
     - 12.86
     - 9.34
     - 3.51
     - 1.48
     - 2.86
     - 2.69
     - 1.02
     - 6.28
     - 0.038
   * - ss_hot
     - 14.71
     - 10.06
     - 4.65
     - 1.60
     - 3.18
     - 2.68
     - 1.47
     - 7.38
     - 0.038
   * - ff_cold
     - 12.27
     - 8.51
     - 3.75
     - 1.42
     - 2.84
     - 2.45
     - 1.25
     - 5.72
     - 0.029
   * - ff_hot
     - 14.81
     - 9.62
     - 5.19
     - 1.55
     - 3.36
     - 2.52
     - 1.82
     - 7.10
     - 0.027

The tail (the current through the loads) takes about half of every pulse.
It flows for 0.90 ns (ff_hot) to 1.49 ns (ss_cold), from EN_A rising to
about 150 ps after EN_A falls, around a monocycle whose lobes span about
0.35 ns. uwb_ctrl's share is
mostly the enable gates and the charge of the enable inputs, the rest is
the clock buffer and the launch and window chains. uwb_front spends its
share inside the window on the impulse, the gate drives, the combining
stages and the differentiators. The bias block draws 185.8 uA at tt and
253.2 uA at ff_hot (startup bench), which is 1.34 pJ and 1.82 pJ per slot.

The current through the loads overshoots as a tail switch closes, while
the pair's source node falls, and takes about 250 ps to come within 5 % of
its value after the pulse. EN_A rises 96 to 140 ps after WIN, so the first
lobe starts in that transient at the hot corners. The table gives the sum
of the load currents 50 ps ahead of each first lobe's 10 % point against
its mean between the end of the pulse and the fall of WIN, and the time
the sum is above a tenth of that value, over the 16 pulses of the same
runs. Before the energy work the same figure was +1.4 % at tt, +3.7 % at
ss_hot and +2.6 % at ff_hot (the energy bench on the design of the bias
issue, study run). The tail device's own current settles sooner: at
ff_hot it is within 2 % of its final value 19 ps before the first lobe,
and within 0.8 % at the lobe (design review, V1). Opening the window at
LPLAIN, two gates earlier, brings the load figure within 5.0 % at tt,
ss_hot, ff_hot and ff_cold, for 0.5 to 0.9 pJ more per pulse (energy_ook
16.42 pJ at ss_hot and 16.71 pJ at ff_hot), and moves the least
peak-to-peak at ff_hot by less than 1 % (design review, P33).

.. list-table::
   :header-rows: 1

   * - corner
     - load current after the pulse, mA
     - load current 50 ps ahead of the first lobe
     - load current above 10 %
   * - tt
     - 3.27
     - +6.2 to +6.4 %
     - 1112 to 1115 ps
   * - tt_cold
     - 2.56
     - +0.3 to +0.4 %
     - 1295 to 1297 ps
   * - tt_hot
     - 4.11
     - +18.6 to +20.3 %
     - 1014 to 1018 ps
   * - ss_cold
     - 2.34
     - +0.9 to +0.9 %
     - 1486 to 1489 ps
   * - ss_hot
     - 3.74
     - +19.0 to +20.2 %
     - 1139 to 1144 ps
   * - ff_cold
     - 2.89
     - -0.4 to -0.4 %
     - 1109 to 1111 ps
   * - ff_hot
     - 4.63
     - +15.0 to +17.6 %
     - 897 to 900 ps


The enable figure was compared with C VDD^2 of EN_A at tt. The gate
capacitance of the tail switch XS (W = 172 um, L = 0.15 um, nf = 172) was
taken from two operating points of one drv_tail with IN at 0.72 V, OUT at
0.3 V and EN at 0 V and 1.8 V. The BSIM4 cgg of this model leaves out the
overlap, so cgso + cgdo (2 x 42.4 fF with the fringe) was added to the
mean of 66.1 fF (off) and 173.7 fF (on), which gives 204.6 fF and
0.663 pJ. The energy bench at tt, with the EN_A current written out,
gives 355 to 369 fC per EN_A rise through vsensea, 0.638 to 0.665 pJ, so
0.96 to 1.00 times the hand figure. One EN_A cycle (370 fC) and one EN_AN
cycle (460 fC) per pulse give 1.493 pJ, the enable_pj that the module
prints. These runs are study decks outside the repository (2026-12-21). The enable figure counts only the charge that enters the
driver. The enable gates' own capacitance and crowbar current fall under
uwb_ctrl, and with them the enable path took 2.02 pJ per pulse at tt in a
study run that summed the drain currents of the gates' pull-ups.

Three more figures of the split agree with figures from elsewhere. The
four block shares add up to the total (2.97 + 2.55 + 1.34 + 6.43 =
13.29 pJ at tt), which equals energy_bpsk from the bpsk bench's own run of
the whole top. The
bias block's 1.34 pJ at tt is its supply current on the startup bench
over one slot, 185.8 uA x 1.8 V x 4 ns = 1.34 pJ. The delivered energy of
a monocycle of peak A and width tau is A^2 e sqrt(pi) tau / (4 pi) over
200 ohm, 0.040 pJ for the least peak-to-peak of 447 mV and tau of 422 ps
at tt, against 0.035 pJ from the waveform (0.87 times), since the
simulated pulse is not an exact monocycle.

The efficiency is the energy that OUTP - OUTN delivers into the load,
the integral of its square over 200 ohm, over the supply energy. At tt it
is 0.035 pJ of 13.29 pJ per pulse (0.26 %) and at ff_hot 0.027 pJ of
14.81 pJ (0.18 %). The tail takes about half the supply energy, and most
of that is the common-mode current of the pair and the loads, which
carries no signal.

Each lever was budgeted from the block split of the first schematic before
it was built, and its saving was measured afterwards by taking it out of
the final design alone (study runs of the bpsk and ook patterns,
2026-12-21, not in the repository).

.. list-table::
   :header-rows: 1

   * - lever
     - budget at ss_hot and ff_hot
     - measured, bpsk ss_hot / ff_hot
     - measured, ook ss_hot / ff_hot
   * - launch and window chains gated by FIRE
     - 0.3 pJ in ook only, 8 '0' slots of the chains over 16 pulses
     - 0 / 0 pJ
     - 0.57 / 0.56 pJ
   * - enable gates sized for their load (ct_en 2 fingers of wn 2.0 and
       wp 3.0, ct_enb 4 fingers of wn 4.0 and wp 6.0, against 6 fingers of
       3.0 and 6.0 and of 6.0 and 6.0)
     - 1.9 / 2.0 pJ with the switch, from 2.9 and 3.0 pJ of enable path
     - 1.75 / 1.66 pJ
     - 1.67 / 1.59 pJ
   * - tail switch of 1.0 um per finger (172 um) against 1.5 um
     - part of the line above
     - 0.46 / 0.48 pJ
     - 0.46 / 0.48 pJ
   * - shorter window (opened from LWIN, nine plain window inverters,
       the faster launch stage) against opening at LPLAIN with thirteen
     - 1.2 / 0.85 pJ for 150 and 100 ps
     - 2.00 / 1.77 pJ
     - 1.99 / 1.77 pJ
   * - starving bias at half its current (VBP and VBN diodes of half the
       width)
     - 0.35 pJ per slot, 34 uA at 1.35 times its tt value
     - 0.08 / 0.09 pJ
     - 0.26 / 0.27 pJ

Of the other static currents, half the amplifier's tail current took
0.1 pJ per slot but left the amplifier's pair below the 0.2 V of
bias_amp_pair at ff_cold, so it was not kept (design review, P35). The VB
divider keeps its 14 uA (0.10 pJ per slot at tt). A smaller divider was
not tried in this work, and it could save at most 0.05 pJ per slot.

The larger enable gates also load LWIN, which opens the window and the
enables about 130 ps later, so the lead margin falls below zero at ss_hot
and ff_hot with them and their measured cost is net of a shorter tail.
The measured savings come to about the difference from the design before
the energy work, 4.2 pJ of energy_bpsk and 4.9 pJ of energy_ook at
ss_hot. The enables' new order, which took out the tail's surge at
turn-off (design review, P30), is in the design with every line of the
table taken out, so its saving is not in the table.

The energy work also aimed at 12 pJ at every corner, a goal of its own
beside the 16 pJ. The worst figure is energy_ook at ff_hot, 3.8 pJ above
that goal, and energy_bpsk at ff_hot is 2.8 pJ above it. The next steps, in the order of their size:

- The tail runs for 0.90 to 1.49 ns around a 0.35 ns monocycle. The
  250 ps and 150 ps that the rows lead_margin and lag_margin keep between
  WIN and the lobes, the enable delay and the decay after the switch opens (the pair charging its own source node
  by about 0.3 V) make up the rest. A tail that opens closer to the lobe
  needs a faster settle than the present mirror gives, and a pull-up on
  the tail node at turn-off would shorten the decay.
- IBIAS (120.8 uA at ff_hot) feeds two reference diodes, one in each
  tail mirror, although one leg is on at a time. One reference shared by
  both outputs would halve it and save about 0.4 pJ per slot at ff_hot,
  0.65 pJ per OOK pulse. The mirror family has no cell without its own
  reference, so it would need a typed parameter for that.
- The front takes 2.5 pJ per pulse inside the window. Its gate drives and
  combining stages were sized for the skew and Y-peak rows, not for
  energy.
- The enable inputs take 1.5 pJ per pulse, the switch gates 0.66 pJ of
  it. A switch below 1.0 um per finger needs the mirror family's switch
  width extended below its present floor.

Benches
-------

The benches are plain ngspice decks in ``benches/`` and run in
``signoff run signoff/uwb_tx.toml``.

The bpsk, ook and mismatch benches drive uwb_tx from ideal sources: CLK at
250 MHz with 50 ps edges and its first rising edge at 1 ns, DATA changing at
the falling edge of CLK, MODE held, and 100 ohm from each output to VDD.
CLK is low through the operating point. The transient runs at a 5 ps
maximum step, and ``python3 -m khoril.pulse`` (``doc/pulse.rst``) reads the
waveforms and prints the figures of the locked rows.

.. list-table::
   :header-rows: 1

   * - bench
     - MODE
     - pattern
     - figures
   * - bpsk
     - 1
     - 4 settling bits 1010, then 16 judged bits 1001110100011010
     - vpp_min_mv, tau_max_ps, tau_disagree_pct, energy_pj, spread_pct,
       mismatch_pct, fpeak_ghz, lead_margin_ps, lag_margin_ps,
       data_margin_ps
   * - ook
     - 0
     - 4 settling bits 0000, then 24 judged bits 110110111010110110101101
       (16 ones)
     - vpp_min_mv, tau_max_ps, tau_disagree_pct, energy_pj, spread_pct,
       residual_pct, lead_margin_ps, lag_margin_ps, data_margin_ps
   * - energy
     - 1
     - as bpsk, with a supply for each block and the driver's enable
       inputs sensed
     - energy_pj, window_pj, outside_pj, enable_pj, load_pj,
       efficiency_pct, ctrl_pj, front_pj, bias_pj, tail_pj
   * - mismatch
     - 1
     - 2 settling bits 10, then 1010, on 40 mismatch samples at tt
     - vpp_min_mv, mismatch_pct, energy_pj, lead_margin_ps, lag_margin_ps,
       data_margin_ps

In OOK a '0' fires nothing, so the first judged slot of the ook bench is a
'1' that follows the operating point with the front end and the tails as
they were at time zero. Its pulse is judged with the others, so a lopsided
first pulse after a long idle fails vpp_ook or spread_ook. The bpsk, ook and
mismatch benches also write WIN, from which the analysis takes the lead, lag
and data margins of every pulse. In the ook pattern they include each
first '1' after '0' slots, whose launch and window chains start from rest
(rows lead_margin_ook and lag_margin_ook). The energy bench wires the four
blocks as the top does, which ``tests/test_pattern_benches.py`` checks
against the top's table, and ``python3 -m khoril.energy`` reads it
(section Energy). The mismatch bench computes its figures as the bpsk bench
does, so each of the 40 samples gives its least peak-to-peak, its energy per
pulse over the four judged slots and its window margins, and a record
without the supply current or WIN is an error.
``tests/test_pattern_benches.py`` reads each deck's DATA source back and
checks the bits at every rising edge, that DATA moves only at the falling
edges, and the level of MODE.

The front bench drives uwb_front from an ideal clock with 50 ps edges, FIRE
high and VB at 1.2 V, and loads the Y nodes with uwb_driver, leg A enabled
and leg B off, with 100 ohm loads. The clock is low through the operating
point, so the first pulse follows an idle of any length. The post-processing
``python3 -m khoril.frontend`` reads the waveforms and prints the figures
below. It takes tau, the peak-to-peak and the first-pulse figure from the
pulse analysis (``doc/pulse.rst``) applied to YP - YN.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - y_peak_mv
     - a quarter of the peak-to-peak of YP - YN, smallest slot
   * - x_swing_mv
     - smaller peak-to-peak of XP and XN, smallest slot
   * - xp_xn_skew_ps
     - time between XP rising and XN falling through VDD/2, largest slot
   * - w_ps
     - time IMPN spends below VDD/2, largest slot
   * - rc_ps
     - tau of the least-squares fit of y + tau y' = k x' over each slot,
       with x an X node and y its Y node less VB; largest of both sides and
       every slot
   * - first_pulse_pct
     - abs(peak-to-peak of the first pulse / that of the second - 1)
   * - tau_max_ps, tau_disagree_pct
     - monocycle fit and FFT tau of YP - YN

The steer bench drives uwb_driver with an ideal monocycle (tau 420 ps) of
40 to 100 mV peak on each Y node, a reference current that follows the
absolute temperature and the corner's poly resistance, and 100 ohm loads. It
prints the DC steering curve and the settled tail (itail_ma, vtail_v), the
output peak-to-peak and the steering at the lobe peak for each Y peak
(vpp_NN, steer_NN), the Y peak that gives 360 mV (y_floor_mv), and the tail
current at the first lobe when the enable rises 1 ns ahead of it, against the
settled current (tail_kick_pct).

The startup bench ramps VDD from 0 to 1.8 V in 1 us and reads uwb_bias 2 us
after the ramp. IBIAS feeds the real uwb_driver with both tails off. The
starving biases drive dly_m cells, with A high for the n path and A low for
the p path, and the output of each held either at mid supply or at its own
gate voltage. VB is unloaded.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ibias_ua
     - current out of IBIAS
   * - iref_ua
     - voltage across the PTAT resistor over the resistance of a replica
   * - idd_ua
     - supply current of uwb_bias, IBIAS included
   * - emit_diff_mv
     - EMIT1 - RTOP
   * - vb_v
     - VB
   * - vbn_density, vbp_density
     - starving current per um of n width, the p device counted as 2.8 um
       per um, with the drain at the gate voltage
   * - vbn_density_mid, vbp_density_mid
     - the same with the drain at 0.9 V

The project's own rows hold the front, the bias, the generator's spread over
mismatch and its window to the plan's design targets, and the driver's
"c" netlist to limits moved by its measured ratio to "rc".

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - front_rc
     - front.rc_ps
     - at most 50 ps
   * - front_y_peak
     - front.y_peak_mv
     - at least 66 mV, the bound of steer_floor
   * - front_skew
     - front.xp_xn_skew_ps
     - at most 15 ps
   * - front_first_pulse
     - front.first_pulse_pct
     - at most 2 %
   * - steer_floor
     - steer.y_floor_mv
     - at most 66 mV
   * - steer_floor_rc
     - steer.y_floor_mv
     - at most 61.1 mV, 66 mV over the worst "c" to "rc" ratio of 1.08
   * - vpp_bpsk_rc, vpp_ook_rc
     - bpsk.vpp_min_mv, ook.vpp_min_mv
     - at least 324 mV, 300 mV times 1.08
   * - bias_startup
     - startup.ibias_ua
     - at least 40 uA, against at least 61.3 uA started and about 0 stuck
   * - bias_spread
     - startup.ibias_ua
     - sigma / mean at most 0.025 over 40 samples
   * - bias_amp_pair, bias_amp_tail
     - startup.amp_pair_vds_v, startup.amp_tail_vds_v
     - at least 0.2 V and 0.15 V at the seven corners
   * - vpp_mc_spread
     - mismatch.vpp_min_mv
     - sigma / mean at most 0.05 over 40 samples
   * - energy_mc_spread
     - mismatch.energy_pj
     - sigma / mean at most 0.025 over 40 samples
   * - lead_margin, lag_margin
     - bpsk.lead_margin_ps, bpsk.lag_margin_ps
     - at least 0 ps at the seven corners
   * - lead_margin_mc, lag_margin_mc
     - mismatch.lead_margin_ps, mismatch.lag_margin_ps
     - at least 0 ps on each of 40 samples

The locked mismatch row judges only the polarity ratio, which a common error
of IBIAS leaves unchanged, so the spread rows hold the amplitude and the
energy over mismatch. A die at three sigma must still fit between the worst
corner and the specification's limit. Three sigma of the peak-to-peak row
(15 %) takes the 353 mV budgeted at the worst corner after extraction to
300 mV, and three sigma of the energy row (7.5 %) keeps the 16 pJ that the
schematic is held to at its worst corner under 20 pJ, with room left for
extraction. The window margins move with IBIAS through the starved delays,
so they are held at the corners and on every sample.

``signoff run signoff/uwb_tx.toml --only spec`` on the schematics
(2026-12-21, with the bias reference of the Bias section) gave the figures
below, and every row is met. With the former reference the two spread rows
were unmet, at 0.105 (320.6 to 572.9 mV) and 0.069 (13.53 to 19.56 pJ),
because its IBIAS varied by 16.9 % over the samples.

.. list-table::
   :header-rows: 1

   * - row
     - on the schematic
   * - vpp_mc_spread
     - 0.0109
   * - energy_mc_spread
     - 0.0168
   * - lead_margin
     - 287.5 ps at ff_hot
   * - lag_margin
     - 100.4 ps at ff_cold
   * - lead_margin_mc
     - 371.9 ps, sample 6
   * - lag_margin_mc
     - 84.6 ps, sample 7

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/uwb_tx.toml`` of
2026-12-21 after the driver was redrawn, on the schematics, which carry the
drain and source junctions of every device and the bias reference of the
Bias section. The front, steer and startup benches run the driver's
extracted netlist, and the pattern benches the schematic of uwb_tx with the
driver's schematic in it. Every binding row of the specification but
spread_bpsk is met on the schematic of uwb_tx at all seven corners and on
the 40 mismatch samples. spread_bpsk is met on the bench's pattern only
(Open points). The rows stay open in ``signoff/pending`` until the layout
is extracted. The margins, energies and spreads of each corner in the
tables of the Control and Energy sections are from the run of E3, before
the driver's pair was shortened to l 0.4 um.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - corner
   * - vpp_bpsk
     - at least 300 mV
     - 489.3 mV
     - ff_hot
   * - vpp_ook
     - at least 300 mV
     - 512.2 mV
     - ff_hot
   * - tau_bpsk
     - at most 600 ps
     - 507.6 ps
     - ss_hot
   * - tau_ook
     - at most 600 ps
     - 501.1 ps
     - ss_hot
   * - tau_agree_bpsk
     - at most 20 %
     - 5.78 %
     - ss_hot
   * - tau_agree_ook
     - at most 20 %
     - 6.71 %
     - ss_cold
   * - energy_bpsk
     - at most 20 pJ
     - 15.14 pJ
     - ff_hot
   * - energy_ook
     - at most 20 pJ
     - 16.17 pJ
     - ff_hot
   * - spread_bpsk
     - at most 5 %
     - 1.62 % on the bench's pattern; fails after a stopped clock and
       after a long run of equal bits
     - tt_cold
   * - spread_ook
     - at most 5 %
     - 1.06 %
     - ss_hot
   * - mismatch_corners
     - at most 10 %
     - 0.010 %
     - tt_cold
   * - mismatch_mc
     - at most 10 % on each of 40 samples
     - 0.33 %
     - tt, sample 13
   * - residual_ook
     - at most 5 %
     - 0.0002 %
     - ss_hot
   * - fpeak (stretch)
     - at least 1.7 GHz
     - 2.09 GHz
     - ss_hot

The mismatch bench's 40 samples at tt in the same run give vpp_min_mv from
503.1 to 534.0 mV (sigma 1.5 %), energy_pj over its four judged slots from
12.85 to 14.39 pJ (sigma 2.0 %), lead_margin_ps from 120.0 to 220.1 ps and
lag_margin_ps from 73.9 to 180.7 ps. Before the energy work the bpsk bench
on 40 samples gave 15.38 to 16.72 pJ around 16.02 pJ and a lag margin from
84.7 ps. The same command on the first generator schematic, with the former
bias reference and without the junctions (2026-12-20), gave 335 to 602 mV
around 478 mV and 11.7 to 17.3 pJ around 14.2 pJ.

The first judged OOK slot, a '1' after the operating point, is one of the
pulses of spread_ook, which is at most 1.06 % (ss_hot). The supply current
of uwb_bias is 185.8 uA at tt and 253.2 uA at ff_hot, and IBIAS goes from
61.3 uA (ss_cold) to 120.8 uA (ff_hot), 84.6 uA at tt (Bias).

The front end's own figures below are from the front and steer benches of
the same run, both on the driver's extracted netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - y_peak_mv
     - x_swing_mv
     - rc_ps
     - xp_xn_skew_ps
     - w_ps
     - tau (fit) ps
     - tau disagree %
     - first_pulse_pct
     - y_floor_mv
   * - tt
     - 93.0
     - 1405
     - 34.7
     - 3.4
     - 195
     - 406
     - 5.2
     - 0.00
     - 53.9
   * - tt_cold
     - 94.8
     - 1358
     - 34.4
     - 0.6
     - 195
     - 396
     - 5.1
     - 0.02
     - 53.0
   * - tt_hot
     - 88.1
     - 1439
     - 36.0
     - 7.5
     - 195
     - 429
     - 4.7
     - 0.15
     - 57.4
   * - ss_cold
     - 100.3
     - 1234
     - 39.0
     - 1.7
     - 230
     - 466
     - 6.4
     - 0.03
     - 57.6
   * - ss_hot
     - 93.8
     - 1341
     - 41.1
     - 10.9
     - 228
     - 498
     - 5.6
     - 0.45
     - 61.4
   * - ff_cold
     - 85.3
     - 1496
     - 29.8
     - 2.5
     - 170
     - 344
     - 3.7
     - 0.08
     - 48.1
   * - ff_hot
     - 78.8
     - 1533
     - 30.9
     - 6.1
     - 173
     - 377
     - 3.3
     - 0.12
     - 53.1

With the tail settled, the steer bench on the extracted driver gives 459 mV
at tt, 427 mV at ss_cold and 470 mV at ff_hot for a 70 mV Y peak. As a check
of the small signal figure, the DC steering curve at tt gives 0.447 of the
3.98 mA tail at 100 mV of differential input, a transconductance near
17.8 mS, so a 40 mV Y peak should give about 4 x 17.8 mS x 40 mV x 100 ohm
= 284 mV peak-to-peak. The bench prints 270 mV, 5 % less, as the drain
junctions and the wiring load the outputs. The settled tail carries 3.98 mA
at tt, 2.85 mA at ss_cold and 5.62 mA at ff_hot, with the tail node between
0.31 and 0.33 V at every corner.

Bias figures from the startup bench of ``signoff run signoff/uwb_tx.toml
--only spec`` on the schematics (2026-12-21), with the reference of the Bias
section. iref_ua is the branch current, from the voltage across the PTAT
resistor and a replica of it.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias_ua
     - iref_ua
     - idd_ua
     - emit_diff_mv
     - vbn_density
     - vbp_density
     - vbn_density_mid
     - vbp_density_mid
     - vb_v
     - vbase_v
   * - tt
     - 84.6
     - 10.5
     - 185.8
     - -0.02
     - 11.34
     - 9.57
     - 11.37
     - 9.53
     - 1.190
     - 0.267
   * - tt_cold
     - 67.5
     - 8.4
     - 154.8
     - -0.04
     - 9.43
     - 7.59
     - 9.45
     - 7.55
     - 1.191
     - 0.270
   * - tt_hot
     - 106.4
     - 13.3
     - 224.2
     - 0.02
     - 13.77
     - 12.09
     - 13.80
     - 12.00
     - 1.188
     - 0.263
   * - ss_cold
     - 61.3
     - 7.6
     - 141.6
     - -0.05
     - 8.75
     - 7.08
     - 8.76
     - 7.06
     - 1.189
     - 0.266
   * - ss_hot
     - 96.6
     - 12.0
     - 204.0
     - 0.01
     - 12.66
     - 11.17
     - 12.67
     - 11.11
     - 1.187
     - 0.259
   * - ff_cold
     - 76.5
     - 9.5
     - 174.1
     - -0.04
     - 10.44
     - 8.38
     - 10.48
     - 8.33
     - 1.193
     - 0.275
   * - ff_hot
     - 120.8
     - 15.1
     - 253.2
     - 0.05
     - 15.34
     - 13.46
     - 15.40
     - 13.34
     - 1.190
     - 0.266

IBIAS at tt is 0.80 of its 27 C value at -40 C and 1.26 at 125 C, against
0.78 and 1.33 for the absolute temperature, since the poly resistance falls
slightly from hot to cold. At ff_hot it is 1.43 times the tt value, below
the 1.47 that the energy table assumes. The static supply current of
220.0 uA at tt meets the 0.26 mA budget. The emitters settle within 0.05 mV
of each other at every corner. The vbp_density figure reads 0.5 % below
vbn_density at tt because the p device of the delay stage has its inverter
device in series.

As a check of iref_ua against a hand calculation at tt: kT/q ln 8 is
53.8 mV at 27 C, and the resistor of two groups of eight parallel 20.0 um
units is 2 x (718 + 325 x 20.25 / 0.326) / 8 = 5223 ohm from the model's
head and sheet values, so I = 53.8 mV / 5223 ohm = 10.30 uA. The bench
prints 10.53 uA across a replica of 5216 ohm, 54.9 mV, so the model's dVBE
is about 2 % above kT/q ln 8 at this current.

The start-up was studied for the reference before this one with slower and
faster supply ramps (10 us, and a 1 ns step), which ended at the values of
the 1 us ramp. That study was not repeated for the present reference. With
the start-up device's gate tied to VSS (fault entry startup_held_off) the
present block stays without current, which the row bias_startup catches.

Junction capacitance
--------------------

Until the runs of 2026-12-20 the schematic netlists gave every MOS zero
drain and source area, so each output lacked the drains of two 150 um pair devices and
every gate of the control and front chains lacked its own junctions (design
review, G5). The table gives the worst value of every row and margin before
and after the change, each from a whole ``signoff run
signoff/uwb_tx.toml`` on the schematics (2026-12-20).

.. list-table::
   :header-rows: 1

   * - row or figure
     - without junctions
     - with junctions
   * - vpp_bpsk
     - 427.9 mV (ff_hot)
     - 403.0 mV (ff_hot)
   * - vpp_ook
     - 459.1 mV (ff_hot)
     - 431.1 mV (ff_hot)
   * - tau_bpsk
     - 439.1 ps (ss_hot)
     - 515.1 ps (ss_hot)
   * - tau_ook
     - 429.0 ps (ss_hot)
     - 505.5 ps (ss_hot)
   * - tau_agree_bpsk
     - 2.43 % (ss_hot)
     - 4.15 % (ss_cold)
   * - tau_agree_ook
     - 3.82 % (ss_cold)
     - 4.95 % (ss_hot)
   * - energy_bpsk
     - 17.19 pJ (ss_hot)
     - 19.70 pJ (ss_hot)
   * - energy_ook
     - 18.57 pJ (ss_hot)
     - 21.14 pJ (ss_hot)
   * - spread_bpsk
     - 2.78 % (ff_cold)
     - 2.71 % (ff_cold)
   * - spread_ook
     - 0.90 % (ss_hot)
     - 0.97 % (ss_hot)
   * - mismatch_corners
     - 0.024 % (ff_hot)
     - 0.023 % (ss_cold)
   * - residual_ook
     - 0.0010 % (ff_cold)
     - 0.0007 % (ff_cold)
   * - fpeak
     - 2.31 GHz (ss_hot)
     - 2.01 GHz (ss_hot)
   * - front_rc
     - 41.4 ps (ss_hot)
     - 41.4 ps (ss_hot)
   * - front_y_peak
     - 81.1 mV (ff_hot)
     - 77.9 mV (ff_hot)
   * - front_skew
     - 8.3 ps (ss_hot)
     - 10.9 ps (ss_hot)
   * - front_first_pulse
     - 0.45 % (ss_hot)
     - 0.45 % (ss_hot)
   * - steer_floor
     - 65.7 mV (ss_hot)
     - 67.5 mV (ss_hot)
   * - bias_startup
     - 66.5 uA (tt_cold)
     - 66.5 uA (tt_cold)
   * - lead_margin_ps
     - 198 ps (ff_hot)
     - 269 ps (ff_hot)
   * - lag_margin_ps
     - 83 ps (ff_hot)
     - 121 ps (ff_hot)
   * - data_margin_ps
     - 435 ps (ss_cold)
     - 126 ps (ss_cold)
   * - impulse width w_ps
     - 194 ps (ss_cold)
     - 230 ps (ss_cold)
   * - x_swing_mv
     - 1195 mV (ss_cold)
     - 1233 mV (ss_cold)
   * - mismatch_mc
     - 0.49 % (tt, sample 29)
     - 0.50 % (tt, sample 29)

The added capacitance slows every gate. The impulse width, set by a chain of
plain inverters, grows by 15 to 18 %, so tau grows by 47 to 76 ps. The
lead margin grows because the launch chain delays the pulse more than it
delays the rise of WIN, and the lag margin because the window chain, the
longest, delays the fall of WIN more than the pulse. That later fall takes
309 ps from the data margin at ss_cold. The gates' own junctions add 1.5 to
2.6 pJ per pulse, which put energy_ook over its limit at ss_hot and tt_hot
until the energy work.
The amplitude falls by 3 to 6 %, from the drains on the outputs and from a
Y peak 2 to 4 % lower, and the steer floor rises above the own row's 66 mV
at ss_hot.

Open points
-----------

energy_ook is at most 16.17 pJ and energy_bpsk at most 15.14 pJ on the
schematic (ff_hot), with the margins of the window at 30 ps (lead) and
63 ps (lag) at ff_hot. energy_ook is over the 16 pJ that the energy work
held on the schematic, since the driver's pair was shortened. Wiring, mismatch and extraction will add to the
energy and move the margins, and both are to be read again on the
extracted netlist. The enables rise 96 to 140 ps after WIN, so the tail has
171 ps before the first lobe at ff_hot, where the row lead_margin counts
250 ps from WIN, and the load current is still 15 to 20 % above its
later value 50 ps ahead of the lobe at the hot corners (Energy, and
design review P33 and V1). In a long run of one bit the idle leg's tail
node keeps rising, and the amplitude with it, by up to 5.6 % after 40
equal bits at ff_hot (design review, V2). For the same reason the first
pulse after a stopped clock is larger than the pulses after it, and the
first 16 pulses of a burst fail spread_bpsk. The enable inputs take 1.4 to
1.6 pJ per pulse against 0.5 pJ in the plan's energy table. The steer
floor on the extracted driver is 61.4 mV at ss_hot against the own row's
66 mV, while the front's Y peak is 93.8 mV at that corner. The driver's
"rc" netlist is not affordable yet, and the "c" netlist reads about 7 %
high against it (design review, the section on the driver's extraction).

VBN and VBP have no decoupling capacitor. The whole generator's runs include
the kicks of the delay stages on them and the coupling of the tail into VBP
through the IBIAS output device, and the margins above are taken with them.
