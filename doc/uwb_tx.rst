Pulse generator
===============

The pulse generator sends a differential Gaussian monocycle on every rising
edge of CLK. It is built only from cells of the primitive library and is
drawn as four blocks: uwb_ctrl, uwb_front, uwb_driver and uwb_bias. This page
describes the blocks that exist so far, uwb_front and uwb_driver, at
schematic level. uwb_ctrl, uwb_bias and the top cell uwb_tx are not built
yet, and no block has a layout yet.

Each block is a table of primitive cells and instances in
``khoril/blocks/``. ``make`` writes the table as an xschem schematic
(``build/xschem/BLOCK.sch``), in which every instance pin is joined to its net
by a label, and xschem netlists it to ``build/spice/BLOCK.spice``. The
netlister checks that the netlist opens with the block's ports and that every
instance carries the devices and sizes of its family.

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
   * - IBIAS
     - input
     - reference current into both tails' diode-connected reference devices,
       50 uA per leg at tt
   * - OUTP, OUTN
     - output
     - open drains, each into 100 ohm to VDD
   * - VSS
     - supply
     - ground

Leg A has gates (YP, YN) and drains (OUTN, OUTP), and leg B has the same
gates with crossed drains. Each pair is the pair family at w 4.69 um, 16
units and l 0.5 um (150 um per device). Each tail is a switched mirror
(mirror family, kind n, w 6 um, l 0.5 um, one reference unit, ratio 86,
switch_w 1.5 um, switch_l 0.15 um), so the tail carries 86 times the
reference current through a series switch gated by its enable. The ratio is
86 rather than 80 because the output device runs at about 0.28 V of drain
voltage against 0.73 V on the diode.

Benches
-------

Both benches are plain ngspice decks in ``benches/`` and run in
``signoff run signoff/uwb_tx.toml``.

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

The project's own rows hold the front to the plan's design targets.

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
     - at least 66 mV, the steer bench's floor at ss_hot (65.7 mV)
   * - front_skew
     - front.xp_xn_skew_ps
     - at most 15 ps
   * - front_first_pulse
     - front.first_pulse_pct
     - at most 2 %
   * - steer_floor
     - steer.y_floor_mv
     - at most 66 mV

Results on the schematic
------------------------

Figures of ``signoff run signoff/uwb_tx.toml`` on the schematics, from the
front and steer benches of the run recorded in the design review (issue 9).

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
     - 94.7
     - 1379
     - 35.0
     - 1.8
     - 168
     - 351
     - 2.3
     - 0.03
     - 57.4
   * - tt_cold
     - 96.3
     - 1327
     - 34.5
     - 0.7
     - 167
     - 340
     - 2.0
     - 0.00
     - 55.2
   * - tt_hot
     - 90.3
     - 1415
     - 36.5
     - 5.6
     - 168
     - 374
     - 2.5
     - 0.20
     - 62.1
   * - ss_cold
     - 101.3
     - 1195
     - 39.3
     - 3.3
     - 194
     - 393
     - 2.8
     - 0.03
     - 59.3
   * - ss_hot
     - 95.7
     - 1307
     - 41.4
     - 8.3
     - 192
     - 427
     - 3.0
     - 0.45
     - 65.7
   * - ff_cold
     - 87.6
     - 1476
     - 29.7
     - 1.5
     - 148
     - 300
     - 1.7
     - 0.06
     - 50.8
   * - ff_hot
     - 81.1
     - 1513
     - 31.4
     - 4.6
     - 151
     - 334
     - 1.3
     - 0.08
     - 58.1

With the tail settled, the steer bench gives 435 mV at tt, 418 mV at
ss_cold and 432 mV at ff_hot for a 70 mV Y peak. As a check of the small
signal figure, the DC steering curve at tt gives 0.398 of the 3.98 mA tail
at 100 mV of differential input, a transconductance near 15.8 mS, so a 40 mV
Y peak should give about 4 x 15.8 mS x 40 mV x 100 ohm = 253 mV
peak-to-peak; the bench prints 254 mV. The settled tail carries
3.98 mA at tt, 2.88 mA at ss_cold and 5.58 mA at ff_hot, with the tail node
between 0.28 and 0.31 V at every corner.

Open points
-----------

When the enable rises, the tail's output device leaves triode and gives
back gate charge to the reference node, which only the 50 uA diode pulls
back. With the enable 1 ns ahead of the first lobe the tail carries 29 to
47 % more than its settled current at the lobe, and the study that sized the
driver found it more than 8 ns from settling at tt. This raises the tail
energy per pulse and makes the tail current depend on the pulses before.
It is listed in the design review (P13) with the fix proposed for the
driver's control.
