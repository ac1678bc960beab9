Design review
=============

This table holds the findings of the review of the first plan and names the
test, bench row or run in KHORIL that covers each one. The fixes are part of
the plan in "KHORIL architecture", and the failing cases are worked out in
full in "Design review of the first plan".

Findings of the first review
----------------------------

The pulse generator is built up to its front end and driver at schematic
level, so a test that belongs to a later block is marked as not written yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - WIN opens and the enable switch conducts only after the first lobe of
       YP has peaked, so every pulse keeps one lobe and every uwb_tx row fails.
     - serious
     - A launch delay of at least 400 ps at tt, built from the same starved
       delay-stage cells as the window, so the margin tracks the corners.
     - lead_margin_ps, lag_margin_ps and data_margin_ps of the bpsk bench
       at all seven corners (the run of D3): the lead margin is at least
       198 ps (ff_hot), so WIN rises at least 448 ps ahead of the first
       lobe's 10 % point.
   * - R2
     - With 250 mV peaks on YP and YN the driver pair steers its full tail,
       so the monocycle is clipped into a doublet and the fitted tau grows
       past the limit (tau_bpsk, tau_ook).
     - serious
     - YP and YN at 50 to 90 mV peak and the pair at about 0.6 steering, sized
       from the bias line at ss_cold.
     - The steer bench (``benches/steer.sp``) at all seven corners, with
       the real tail. With the tail settled, a 70 mV Y peak steers 0.54 of
       the tail at tt, 0.69 at ss_cold and 0.38 at ff_hot, for 435, 418 and
       432 mV peak-to-peak; the DC curve reaches 0.6 at 157, 115 and 223 mV
       of differential input. The tau_bpsk and tau_ook rows are not written
       yet.
   * - R3
     - A quartered differentiator capacitor shortens the time constant, so
       tau falls and the maximum-tau row cannot catch the fault.
     - serious
     - The entry against spec:tau_bpsk stays as specified and is listed in
       signoff/pending with the simulated tau before and after the patch. A
       second entry catches the halved amplitude through spec:vpp_bpsk.
     - Fault entries cap_quartered_tau and cap_quartered_vpp. Not written
       yet.
   * - R4
     - With the leg A tail cut, every '1' period is flat. The first plan
       made the post-processing exit non-zero on such a pulse, so the run
       was void and counted as a crash instead of a caught fault.
     - serious
     - Peak-to-peak is computed for every period before any fit, a failed
       fit leaves only the tau figures unprinted, and only a missing or
       garbled waveform exits non-zero. lvs and vpp each get a named entry.
     - tests/test_pulse.py (an empty slot and a fit that cannot converge).
       The fault entries tail_open_lvs and tail_open_vpp come with the
       driver's layout and are not written yet.
   * - R5
     - A differentiator time constant of 100 to 200 ps passes part of the X
       pulse and leaves a slow tail, so the fit and FFT values of tau
       disagree by 27 to 67 % and tau_agree_bpsk and tau_agree_ook fail.
     - serious
     - R (C + Cg) at or below about 50 ps, tau budgeted at the worse of
       ss_cold and ss_hot, and the impulse width taken from plain inverters.
     - The front bench's rc_ps (row front_rc, at most 50 ps): 29.8 to
       41.1 ps on the schematic, ss_hot the largest, with both driver legs
       as load. The fit and FFT tau of YP - YN agree within 1.3 to 3.0 %.
       The tau and tau_agree rows of the whole generator are not written
       yet.
   * - R6
     - A fixed window lets the tail charge follow the PTAT current, which is
       about 1.47 times nominal at ff_hot, so OOK energy per pulse exceeds
       20 pJ.
     - serious
     - The window width is set by starved delay stages, the window and
       launch delay are gated by FIRE, and energy is integrated over the
       whole pattern.
     - The energy_ook and energy_bpsk rows at all seven corners, and an
       energy test against a resistor load of known energy
       (tests/test_pulse.py). In the run of D3 energy_ook is 18.02 pJ and
       energy_bpsk 16.44 pJ at ff_hot against the 20 pJ limit (17.9 pJ
       planned for OOK), and the worst corner is ss_hot, with 18.57 and
       17.19 pJ. A NAND2 of the buffered clock and a late copy of FIRE now
       feeds the launch chain, so the launch and window chains stand still
       in a '0' slot (pulse generator manual, Control). energy_ook is at
       most 15.84 pJ (ff_hot) and energy_bpsk at most 14.81 pJ (ff_hot) on
       the schematic (run of E3). The margin after extraction is open
       (G2).
   * - R7
     - At a 1 ps step the generator sign-off alone takes about 85 minutes on
       two cores, past the 60 minute CI limit.
     - serious
     - A 5 ps maximum step with resampling to 1 ps for the analysis, short
       patterns, one thread per run, KLU where faster, and a time budget for
       each CI stage.
     - A timed ``.ci/run`` on two cores (``taskset -c 0,1``), each stage
       against its budget. On a fresh clone with the four logic families the
       build took 14 s (budget 5 min), pytest 10 s (3 min) and the
       primitives sign-off 35 s (10 min). With all ten families the
       build took 15 s, pytest 23 s, the layout rule script under 1 s and
       the primitives sign-off 94 s, and ``make test`` in ``.ci/run`` took
       157 s. With the front end and driver on their schematics (issue 9),
       ``make test`` in ``.ci/run`` on a fresh clone took 448 s on two
       cores, of which pytest took 60 s and the primitives sign-off's spec
       check 305 s, most of it the inv, pair and new dly benches. The uwb_tx
       sign-off alone took 21 s on two cores (front and steer benches on
       the schematics at seven corners) against its 30 minute budget. The
       stage table with the driver's extracted netlist is in the section on
       the driver's extraction.
   * - R8
     - xschem comments out the ``.subckt`` and ``.ends`` lines of the top
       cell, so netgen finds no ports and every cell fails lvs.
     - serious
     - Netlisting uses ``--tcl 'set top_is_subckt 1'``.
     - tests/test_xschem.py checks that every generated netlist opens with
       ``.subckt CELL`` and the symbol's pin order.
   * - R9
     - Resistor figures were taken from the legacy model, which would set
       the PTAT current about 22 % low.
     - minor
     - The plan quotes the combined library that sign-off simulates (1461
       ohm for a 0.5 um unit at tt).
     - The resarr bench prints ``unit_ohm`` of resarr_s at each corner
       (2996 ohm at tt with wiring, 2953.2 ohm for the bare kit resistor of
       2 um in a separate ngspice run, against 2960 ohm from the plan).

Cases of the second review
--------------------------

The second review of the plan (issue 6) found two further cases by reading
the plan. The rule of each is now built; the whole generator that their rows
judge is not, so both rows stay in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 34 23

   * - id
     - failing case
     - severity
     - rule
     - status
   * - C1
     - No figure checks pulse polarity. A BPSK transmitter whose leg B
       drains are wired like leg A, or whose DATA decode is inverted or
       late, passes every locked row while sending no data.
     - serious
     - For every BPSK pulse the sign of the fitted amplitude must match the
       DATA of its slot (1 means a positive first lobe). Any wrong sign
       leaves vpp_min_mv unprinted, so the vpp_bpsk row fails. A pulse
       analysis test case with swapped legs goes with the rule.
     - ``python3 -m khoril.pulse bpsk`` leaves vpp_min_mv out and prints
       polarity_errors (tests/test_pulse.py, one slot of swapped
       polarity). The fault legs_alike (leg B drains wired like leg A's) is
       caught by vpp_bpsk on the schematic: no run printed vpp_min_mv (run
       of D3).
   * - C2
     - XP and XN float between pulses. After a long idle the leakage moves
       them (1 nA on 100 fF moves a node 0.5 V in 50 us at ff_hot), so the
       first pulse is lopsided. The short ook bench cannot see this.
     - serious
     - Weak keepers hold XP at VSS and XN at VDD between pulses in the
       combining stages. An OOK run at the hot corners judges the first '1'
       after a long idle.
     - Keepers are inverters of l = 1 um with a tied input. The front
       bench's first pulse follows an operating point with CLK stopped:
       first_pulse_pct (row front_first_pulse, at most 2 %) is 0.20 % at
       tt_hot and 0.08 % at ff_hot. The same run with both keepers removed
       from a copy of uwb_front gave 26.2 % at both corners. In the ook
       bench of the whole generator the first judged slot is a '1' after
       the operating point with nothing fired before it. Its peak-to-peak
       is within 0.09 % (ff_hot) to 0.57 % (ss_hot) of the mean of the other
       '1' pulses, and 0.36 % at tt_hot (run of D3; spread_ook at most
       0.90 %).

Findings of the third review
----------------------------

The third review checked the generator part of the plan before its
schematics, by hand calculation and a numpy model of the CR network and the
pair. Its cases are worked out in "Review of the generator plan before its
schematics". Figures below are from ``signoff run signoff/uwb_tx.toml`` and
``signoff sim signoff/uwb_tx.toml front --schematic`` on the schematics
(issue 9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The differentiator sized at 112 ohm and 30 fF gives R C of 3.4 ps,
       far below the 70 mV Y peak once the pole is counted.
     - serious
     - R and C sized against the measured X swing with the pole included.
       The capacitor is 8 units of 2 x 4 um per side (142.8 fF at tt), so a
       quarter of it is two whole units, and the resistor is 32 parallel
       units (46 ohm), the most a group holds. R C is 6.6 ps.
     - front bench: y_peak_mv of 81.1 to 101.3 mV against x_swing_mv of
       1195 to 1513 mV over the seven corners (row front_y_peak, at least
       66 mV).
   * - D2
     - Each Y node drives both legs, so Cg is about 0.6 pF, not 0.4 pF, and
       a bench loaded by one pair hides a long time constant.
     - serious
     - The front bench loads the Y nodes with uwb_driver, leg A on and leg B
       off. Cg in that state is 0.643 pF per Y node in antiphase (an AC run
       of the sizing study at tt).
     - rc_ps at all seven corners, 41.1 ps at ss_hot (row front_rc). At tt
       the fit gives 34.7 ps against R (C + Cg) = 46.0 ohm x (142.8 fF +
       643 fF) = 36.1 ps from the separately simulated R, C and Cg.
   * - D3
     - Delays made only of starved cells shrink at ff_hot while the plain
       gate path does not, so the first lobe reaches a leg whose tail is
       still off.
     - serious
     - Each delay has a plain part and a starved part; EN_A and EN_B pass
       equal gate counts.
     - lead_margin_ps, lag_margin_ps and data_margin_ps of the bpsk bench
       on the whole generator, from ``signoff run signoff/uwb_tx.toml --only spec,faults -v`` on the schematics, 2026-12-20:

       ======= ====== ====== ======
       corner  lead   lag    data
       ======= ====== ====== ======
       tt      272    117    678
       tt_cold 332    137    614
       tt_hot  243    117    680
       ss_cold 390    184    435
       ss_hot  301    170    491
       ff_cold 286    103    756
       ff_hot  198    83     820
       ======= ====== ====== ======

       All in ps. WIN falls at least 435 ps before DATA moves (ss_cold).
   * - D4
     - ff_hot, not ss_cold, is the amplitude and headroom corner.
     - serious
     - The tail output and switch are sized at ff_hot; the steer bench
       runs the real tail and sets the Y floor per corner.
     - steer bench at all seven corners: y_floor_mv from 50.8 (ff_cold) to
       65.7 mV (ss_hot), 58.1 mV at ff_hot; the tail node stays between
       0.28 and 0.31 V, and the output device's least saturation margin
       is 87 mV at ff_hot in the sizing study. On the whole generator
       vpp_bpsk is 427.9 mV and vpp_ook 459.1 mV at ff_hot, the least of the
       seven corners (run of D3).
   * - D5
     - XN's first edge needs the impulse inverted, so it lags XP by one
       inverter delay, 30 to 50 ps.
     - minor
     - Two inverters drive the XP pull-up and one lightly sized inverter
       the XN pull-down, sized for equal delay.
     - xp_xn_skew_ps (row front_skew, at most 15 ps): 0.7 to 8.3 ps, ss_hot
       the largest. A split stage of three fingers instead of four gave
       15.1 ps at ss_cold in a trial run.

Review of the generator schematic
---------------------------------

A fresh review read the specification, the plan and the generator as built
at schematic level, and ran the bpsk, ook and startup benches at several
corners (10 mismatch seeds of the startup bench at tt). It did not read this
table. Its findings, and what was done, are below. Figures named "run of D3"
are from that run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - G1
     - VB came from the divider alone (about 15 kohm, 1.65 pF, 24 ns). A
       leg that turns on draws its channel charge from VB through the
       differentiator resistors, so VB fell from 1.19 to 1.05 V in each
       window at ff_hot, the tail went into triode and the amplitude
       crept up over the pattern: spread_bpsk was 4.54 % at ff_hot against
       2.4 to 2.6 % with an ideal VB.
     - serious
     - Fixed. A pair cell used as a MOS capacitor (bias_vbcap, 960 um2 of
       gate, about 10 pF) holds VB. It raised energy_ook at ss_hot by about
       0.7 pJ in a trial, because the tail no longer sags, and the PTAT
       resistor was made 12 % longer to take that back (G2).
     - spread_bpsk 2.50 to 2.78 % and spread_ook at most 0.90 % at the
       seven corners (run of D3).
   * - G2
     - energy_ook had less than 1 pJ of margin (19.12 pJ at ss_hot), and
       extraction adds wiring on WIN and the enables and about 6 % of
       dVBE in the 1:8 array, which raises IBIAS.
     - serious
     - uwb_ctrl resized (0.4 to 0.6 pJ less), and the PTAT resistor made
       12 % longer than the value for 50 uA per leg, so the tail runs
       about 11 % below the plan's 4 mA on the schematic and near 6 %
       below it after extraction. The energy work then gated the launch
       and window chains by FIRE (R6), sized the enable gates and the tail
       switch for their load, shortened the window and halved the
       starving bias current (E3). The enable inputs of the driver take
       1.42 to 1.60 pJ per pulse against the plan's 0.5 pJ.
     - energy_ook 18.57 pJ and energy_bpsk 17.19 pJ at ss_hot, 18.02 and
       16.44 pJ at ff_hot (run of D3); at most 15.84 and 14.81 pJ now (run
       of E3). To be repeated on the extracted netlist.
   * - G3
     - The level shift of the PTAT loop multiplies the mismatch of the
       branch mirrors: with a branch mismatch e, I R = VT ln 8 + e (VT +
       I Rs), and I Rs is 0.22 V, so IBIAS moves by about 4.6 e. Ten
       mismatch seeds of the startup bench at tt gave IBIAS from 62.9 to
       127.9 uA around 99.2 uA. The tail, the starved delays and the
       energy of a die follow it, and no locked row sees it, because the
       mismatch row judges only the ratio of the two polarities.
     - serious
     - Fixed. The reference was rebuilt (pulse generator manual, Bias):
       the PNP bases sit on a divider tap, the emitters go straight to an
       n-pair amplifier with a mirror load, and the amplifier drives the
       gates of p pairs (a new kind of the pair family) that feed the
       branches and IBIAS. A hand estimate from the kit's mismatch
       parameters gives 1.51 % against the simulated 1.35 %. The rows
       vpp_mc_spread and energy_mc_spread judge the whole generator over
       the same kind of samples.
     - bias_spread on the startup bench, 40 samples at tt: sigma over mean
       0.0135, IBIAS 82.7 to 86.9 uA (``signoff sim signoff/uwb_tx.toml
       startup --schematic``, 2026-12-21), against 0.169 and 57.0 to
       131.9 uA before (2026-12-20)
   * - G4
     - lead_margin_ps is taken from WIN, but the tail conducts about 150 ps
       later. At ff_hot the tail was at 93 % of its settled current 50 ps
       ahead of the lobe and 97 % at its start, and an idle leg's tail node
       sits 0.68 to 0.76 V depending on when the leg last fired, which
       showed as 1 to 2 % more amplitude on runs of one polarity.
     - minor
     - None in the bench: the margin is the one that the plan defines.
       With VB held (G1) the spread of a pattern with runs of three is
       2.6 % at ff_hot. The tail node's extra capacitance after extraction
       can push the tail's rise into the first lobe, so the margin is to be
       read again on the extracted netlist.
     - lead_margin_ps at least 198 ps and spread_bpsk (run of D3)
   * - G5
     - The schematic netlists carried no junction capacitance (ad, as, pd
       and ps were 0), so each output lacked the drains of two 150 um pair
       devices, about 0.25 to 0.3 pF, a pole of 25 to 30 ps into 100 ohm,
       and every gate of the control and front chains lacked its own.
       Schematic figures were optimistic.
     - serious
     - Fixed. Every MOS of the family schematics carries the areas and
       perimeters of its drain and source as the kit's symbols compute them
       from W and nf, and the netlist check holds them. They are 0.875 to
       1.0 times Magic's extracted values on one sweep cell of each MOS
       family. On the schematic, energy_ook rose from 18.57 to 21.14 pJ at
       ss_hot and fails there and at tt_hot (20.19 pJ), steer_floor rose
       from 65.7 to 67.5 mV at ss_hot and fails, tau_bpsk rose from 439.1
       to 515.1 ps at ss_hot, vpp_bpsk fell from 427.9 to 403.0 mV at
       ff_hot and the data margin from 435 to 126 ps at ss_cold. Every row
       and margin is in the table "Junction capacitance" of the pulse
       generator's manual. The two failing rows are listed in
       ``signoff/pending`` for the energy and driver issues.
     - tests/test_junctions.py, the junction cases of
       test_mirror_sizes_are_checked and test_switch_sizes_are_checked,
       and ``signoff run signoff/uwb_tx.toml`` before and after the change
       (2026-12-20)
   * - G6
     - The mismatch bench has two settling periods, against the 24 ns time
       constant of the divider, so a drift along the pattern reads as
       polarity mismatch.
     - minor
     - None: the pattern is the plan's. With VB held (G1) mismatch_pct is
       at most 0.49 % over 40 samples and 0.025 % at the corners, against
       the 10 % limit.
     - mismatch_mc and mismatch_corners (run of D3)

Runs of the generator at schematic level
----------------------------------------

The reference starts at every corner. The startup bench ramps VDD from 0 to
1.8 V in 1 us and reads IBIAS 2 us later: 84.6 uA at tt, 61.3 uA at ss_cold
(the least), 120.8 uA at ff_hot (the most), against at least 40 uA in the
row bias_startup. With the start-up device held off (fault entry
startup_held_off) IBIAS stays below 0.0005 uA at every corner, which
bias_startup catches.

The planted faults of the schematic, from ``signoff run
signoff/uwb_tx.toml`` after the energy work (2026-12-21, the "run of E3";
its spec figures are from a second ``--only spec`` run of the same design
with the ook margins added): legs_alike and cap_quartered_vpp are caught by
vpp_bpsk (no vpp_min_mv printed, and 143.3 mV at ff_hot), leg_doubled by
mismatch_mc (74.7 to 76.3 % on the 40 samples), startup_held_off by
bias_startup, and driver_ring_removed and driver_dummy_removed by the
layout rule script. cap_quartered_tau is not caught, as the plan expects:
the largest tau falls from 515.4 to 470.8 ps at ss_hot. It is listed in
signoff/pending.

The whole uwb_tx sign-off (``taskset -c 2,3 signoff run
signoff/uwb_tx.toml`` in the project, 2026-12-20) took 2053 s on two cores,
34.2 minutes against the plan's 30 minute budget for the stage, so it is
4.2 minutes over. The spec group took 899 s: per run, the ook bench about
77 s, bpsk 45 s, mismatch 15 s and startup 2 s. The four faults took the
rest, because three of them run the bpsk bench at seven corners and
leg_doubled runs the 40 mismatch samples again. The stage still fits the
60 minute CI limit with the other stages, and it grows with the extracted
netlist, so the stage budget is to be set again with the layout.

After the energy work, ``.ci/run`` on a fresh clone with ``taskset -c 0,1``
(2026-12-21) passed with ``make test`` in 1942 s: pytest 159 s, the
primitives sign-off 182 s and the uwb_tx sign-off 1537 s (25.6 minutes,
within the 30 minute budget of the stage).

Findings of the fourth review
-----------------------------

The fourth review of the plan found six cases (E1 to E6). E2 and E5 concern
the bias reference and E3 the energy, and these three are built. E1, E4 and
E6 belong to the extraction work and are not taken in yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E2
     - A p-input error amplifier has no headroom on the emitters:
       pfet_01v8 at l = 1 um needs 1.33 V of VSG at 10 uA at -40 C, and the
       emitters sit near 0.85 V there.
     - serious
     - The amplifier keeps an n pair. Both PNP bases are lifted by about
       0.26 V from a tap of the VB divider, which carries no branch
       current, so the emitters sit at 0.83 to 1.1 V. The p devices have
       l = 2 um and 80 um per branch, which leaves at least 0.22 V across
       the amplifier's pair at the cold corners.
     - startup bench at seven corners: amp_pair_vds_v at least 0.219 V
       (ff_cold) and amp_tail_vds_v at least 0.210 V (ss_hot), rows
       bias_amp_pair and bias_amp_tail; bias_startup; the amplifier's gain
       of 67.8 to 80.9 dB from a study run (2026-12-21)
   * - E5
     - The bias spread budget left out the amplifier's own offset, which
       enters I R directly (1.9 % per mV at 27 C).
     - serious
     - The amplifier pair is 48 x 4 um per device (0.335 mV of offset at
       one sigma), and every copy between the core and IBIAS is one p pair
       of the branch devices' finger and length. The hand estimate gives
       0.62 % from the pair and 1.51 % in all.
     - bias_spread, 1.35 % on 40 samples at tt (run of G3), and the
       contributor table in the pulse generator manual (Bias, Mismatch)
   * - E3
     - The plan's energy table could not reach its own 16 pJ: with the
       enable path at its measured 2.5 pJ, OOK at ff_hot came to 19.9 pJ,
       and the schematic gave 20.36 pJ at ss_hot and 20.17 pJ at ff_hot.
     - serious
     - Fixed on the schematic. The launch and window chains are gated by a
       late copy of FIRE, the enables are one-shots of their own with the
       complements after them, the enable gates and the tail switch
       (172 um) are sized for their load, the window opens two gates
       later and has nine plain inverters, and the starving biases draw
       half their current. Each lever was budgeted before it was built and
       measured after by taking it out alone (pulse generator manual,
       Energy).
     - energy_bpsk and energy_ook at seven corners, at most 14.81 and
       15.84 pJ (ff_hot), and the energy bench's split at seven corners
       (run of E3)

Review of the energy work
-------------------------

A fresh review read the specification, the plan and the generator after
the energy work, and ran the bpsk, ook and energy benches with probes of
the control and driver nets, patterns with long runs of one bit, DATA
moved ahead of the clock's fall and its own mismatch samples (20 at
ff_hot, 40 at tt). It did not read this table or the manual. Its runs are
study decks outside the repository (2026-12-21). V1 to V8 were confirmed
by simulation, V9 by reasoning only.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - The lead margin is taken from WIN, which now drives nothing. The
       enables rise 113 ps after WIN at ff_hot and 141 ps at ss_hot, so
       the tail has 171 ps before the first lobe's 10 % point at ff_hot
       (205 ps at tt_hot, 241 ps at ss_hot) against the plan's 250 ps,
       and 57 to 87 ps less than 250 ps over 20 samples at ff_hot. The
       tail device's current is within 2 % of its final value 19 ps before
       the lobe at ff_hot (15 ps on the worst sample) and within 0.8 % at
       the lobe at nominal.
     - serious
     - None on the schematic. The row keeps the plan's definition on WIN.
       Opening the tail about 80 ps earlier at ff_hot costs about 0.66 pJ
       and puts energy_ook near 16.5 pJ, over the 16 pJ target, and
       larger enable gates do not close the gap (the tail still starts
       85 ps short, for 0.84 pJ more). Extraction will delay the enables
       further, so the margin from the enables is to be printed and judged
       with the extracted netlist, against a settling figure of the tail
       rather than a fixed 250 ps.
     - lead_margin, lead_margin_ook and lead_margin_mc (run of E3); the
       load current table of the pulse generator manual (Energy)
   * - V2
     - In a long run of one bit the idle leg's tail node keeps rising
       (0.68 to 0.79 V over 8 slots at ff_hot), and the amplitude with it:
       407.4 mV after an opposite bit, 423.2 mV after 8 equal bits and
       431.3 mV after 40. Sixteen pulses that end a run of 40 give a spread
       of 5.3 to 5.6 % against the 5 % limit, and a run of 15 gives 4.62 %
       at ff_hot and 4.18 % at ss_hot. The bench pattern has runs of three
       at most and gives 2.39 %. G4 saw the same drift at 1 to 2 %.
     - serious
     - None in this work. A defined idle level of each tail node (a weak
       device of a primitive family that holds it while the leg is off)
       belongs to the driver's redraw, and the bpsk pattern is to take a
       long run when it comes. It is listed in the closing note of the
       energy work as a miss.
     - the review's runs with runs of 8, 15 and 40 equal bits at ff_hot
       and ss_hot
   * - V3
     - EN_AN follows EN_A through one more inverter, so IBIAS moves by
       +24.5 mV as a leg turns on and -20.6 mV as it turns off at ff_hot
       (+22 and -18 mV at tt) and recovers in about 150 ps.
     - minor
     - None in this work. Complements from ENAI and ENBI through their own
       drivers would line the cancel up with the switch, but a trial that
       took EN_AN from its own NAND3 loaded LWIN and CLKDN and moved the
       window by about 110 ps (study run), and the cancel devices straight
       on ENAI overloaded the NAND3 (310 mV of peak-to-peak). The cancel
       still balances the charge over a pulse (P31).
     - tail_kick_pct of the steer bench and spread_ook (run of E3)
   * - V4
     - In OOK a '1' after a '0' launches 53 ps earlier and closes its
       window 60 ps earlier than a '1' after a '1' at ss_cold (14 ps at
       ss_hot, 4 ps at ff_hot), because the starved stages kick VBP and
       VBN by about 40 mV and the halved diode currents take more than
       4 ns to recover (P32).
     - minor
     - None: no row fails, and the first '1' after the idle is the least
       lead margin of the ook pattern (33.1 ps at ff_hot). A MOS capacitor
       on VBP and VBN would hold them.
     - lead_margin_ook and lag_margin_ook (run of E3)
   * - V5
     - The split's window is WIN, while the tail follows the enables:
       0.9 of the 7.10 pJ of tail energy at ff_hot flows after the enables
       fall, as the pair's source node charges, and the tail inside the
       enables is 6.18 pJ against 5.46 pJ inside WIN.
     - minor
     - None: the window of the split is the one that the margins use, and
       the manual says where the tail flows. The enable inputs take
       1.55 pJ per pulse at ff_hot against the 0.5 pJ of the plan's table.
     - the energy split (pulse generator manual, Energy)
   * - V6
     - No hazard was found in the race of FIRE, FIRED and CLKB or at the
       falling edge of CLK. At ff_cold FIRED rises 115 ps after CLKB falls,
       and DATA may lead the fall of CLK by 120 ps without effect (at
       180 ps CLKG glitches but LWIN does not move). No runt was seen on
       EN_A, EN_B, WIN or CLKD, and the output late in each slot stays
       within 0.13 mV.
     - none
     - None needed.
     - the gating table of the pulse generator manual (Control)
   * - V7
     - The margin rows over mismatch sample tt only, while ff_hot is the
       corner of the least margins. Twenty samples at ff_hot gave 27 ps of
       lead and 34 ps of lag at the least, about four sigma.
     - minor
     - None in this work: the own mismatch rows run the plan's 40 samples
       at tt. Samples at ff_hot are to be added with V1.
     - lead_margin_mc and lag_margin_mc (run of E3)
   * - V8
     - The tail mirror's output runs at 0.24 V against its 0.16 V of
       saturation at ff_hot, and its ratio is 77.7 to 79.4 against 86
       because its drain sits lower than the diode's, so the tail carries
       4.63 mA at ff_hot, not the 5.9 mA of the plan's table.
     - none
     - None needed for the rows. The plan's figure belongs to the plan.
     - the steer bench's itail_ma and the energy split (run of E3)
   * - V9
     - At ss_cold the enables fall 137 ps before DATA moves, so a CLK high
       for less than about 1.86 ns would let DATB move while leg B's
       one-shot is still open.
     - minor
     - The pin table of the pulse generator manual asks CLK to be high for
       at least 1.86 ns.
     - data_margin_ps of the bpsk and ook benches (run of E3)

The driver's extraction and its cost
------------------------------------

uwb_driver is listed in ``signoff/uwb_tx.toml`` with its layout and with the
project's own "c" netlist, written by the build (``khoril/parasitics.py``).
Magic extracts the flattened block with coupling capacitance, and the build
merges parallel fingers into one instance with m where they agree in every
terminal, in width and length, and in drain and source area and perimeter.
Magic gives the whole shared diffusion of a net to one finger and zero to
the others, so such fingers stay apart, and the netlist holds 25 instances
for the 296 extracted devices. Each instance also carries mult, by which the
kit's mismatch models divide, so that one draw has the spread of its m
fingers. signoff matches the netlist against the schematic and against its
own extraction (pex passes). signoff puts a listed block's extracted netlist
into every bench that instantiates the block itself, so the front, steer and
startup benches run the extracted driver, while the pattern benches
instantiate uwb_tx, whose schematic holds the driver's schematic until the
top is listed.

The costs below are wall times of ``signoff sim`` at tt with ``-j 1`` on
this machine, with signoff's own set-up and extraction included, each pair
run back to back (2026-12-21).

.. list-table::
   :header-rows: 1

   * - bench, netlist of uwb_driver
     - devices
     - resistors
     - run
     - schematic run
     - y_floor_mv
   * - steer, first layout, "c"
     - 880
     - 0
     - 81 s
     - 2 s
     - 65.89
   * - steer, redrawn at l 0.5 um, "c"
     - 296
     - 0
     - 23.5 s
     - 1.95 s
     - 59.67
   * - steer, redrawn at l 0.5 um, "rc" (attempt 1)
     - 296
     - 8,232
     - 1330 s
     - 1.95 s
     - 63.96
   * - steer, l 0.4 um, own merged "c" (listed)
     - 25 instances
     - 0
     - 5.6 s
     - 1.8 s
     - 53.94
   * - steer, l 0.4 um, "c" as Magic writes it
     - 296
     - 0
     - not timed alone
     - 2.2 s
     - 53.94
   * - front, l 0.4 um, own merged "c" (listed)
     - 25 instances
     - 0
     - 7.9 s
     - 4.1 s
     - 
   * - startup, l 0.4 um, own merged "c" (listed)
     - 25 instances
     - 0
     - 57.7 s
     - 49.4 s
     - 
   * - front, redrawn at l 0.5 um, "c" (the cell listed in a scratch
       configuration)
     - 296
     - 0
     - 18.7 s
     - 4.4 s
     - 
   * - startup, redrawn at l 0.5 um, "c" (the same)
     - 296
     - 0
     - 203.5 s
     - 48.3 s
     - 

``tests/test_parasitics.py`` extracts the driver and holds the merged
netlist to Magic's flat one: every net keeps its capacitance and its total
drain and source area and perimeter, the multipliers add up to the 296
devices, and each instance's mult equals its m. A second simulation checks
the merge at tt. The front, steer and startup benches give the same figures
on the merged netlist as on signoff's own "c" extraction of the same layout
(front time constant 34.683 ps, steer floor 53.936 mV and bias_spread
0.01345 on both). The decks of the mismatch bench, run with ngspice outside
signoff on the schematic of uwb_tx with each netlist in place of the
driver's schematic, give 475.23 mV of least peak-to-peak and 13.866 pJ on
both with nominal devices. On the 40 seeds of the bench the worst polarity
mismatch is 0.47 % on the merged netlist and 0.54 % on the flat one, and
4.52 % on the merged netlist with mult left out. The seeds give other draws
on the two netlists, because the flat one draws for each finger. The spread
of the least peak-to-peak is 1.49 % against 1.71 % and that of the energy
2.13 % against 1.63 %, and a ratio of two spreads of 40 samples is below
1.38 at 95 % for equal spreads (runs of 2026-12-21).

On the redrawn driver at l 0.5 um, "rc" needed 7.2 % more Y peak than "c" at
tt (63.96 against 59.67 mV) and gave 6.6 % less output at 40 mV (228.5
against 244.6 mV). At 1330 s for one corner, the steer bench alone would
take about 2.6 hours on one core at seven corners, so "rc" is over the stage
budget. The attempts to make it affordable:

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - 1, fewer devices (880 to 296)
     - 8,232 resistors, most of them on VSS and the bulk nodes; steer at
       tt 1330 s, against about 2.5 to 3 hours estimated for the first
       layout (P18)
   * - 2, NMOS rows in isolated p-wells (deep n-well)
     - not made; the driver has no VDD pin to bias a deep n-well
   * - 3, of the designer's choosing
     - not made

The "rc" steer runs on the listed layout (l 0.4 um), beside its merged "c"
netlist from the same day's ``signoff run``:

.. list-table::
   :header-rows: 1

   * - corner
     - y_floor_mv "c"
     - y_floor_mv "rc"
     - vpp_40 "c"
     - vpp_40 "rc"
     - "rc" run
   * - tt
     - 53.94
     - 57.94
     - 270.2 mV
     - 252.1 mV
     - 1078 s
   * - ss_cold
     - 57.60
     - 61.81
     - 257.9 mV
     - 241.6 mV
     - 1056 s
   * - ff_hot
     - 53.14
     - 57.38
     - 272.4 mV
     - 252.6 mV
     - 968 s
   * - ss_hot (after the own rows were set)
     - 61.44
     - 65.83
     - 237.1 mV
     - 221.5 mV
     - 1229 s

The worst ratio is 1.080 (the steer floor at ff_hot), so the own rows
steer_floor_rc (at most 66 / 1.08 = 61.1 mV), vpp_bpsk_rc and vpp_ook_rc
(at least 300 x 1.08 = 324 mV) hold the "c" netlists to it, and the
locked rows stay as they are. steer_floor_rc is unmet at ss_hot (61.44 mV
on "c"), while the "rc" run there gives 65.83 mV, inside steer_floor's
66 mV by 0.3 %.

The stage table, from ``.ci/run`` on fresh clones with ``taskset -c 0,1``,
against the plan's budget: at 35234b8, with the redrawn driver not yet
listed, and at bbbb668, with the driver listed on its merged netlist of 25
instances and with its fault tail_open_lvs.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - not listed
     - listed
   * - build of every layout and netlist
     - 5 min
     - about 1 min
     - about 1 min
   * - pytest
     - 3 min
     - 205 s
     - 263 s
   * - primitives sign-off
     - 10 min
     - 143 s
     - 203 s
   * - uwb_tx sign-off with its faults
     - 60 min
     - 1318 s
     - 1526 s
   * - ring_osc sign-off
     - 5 min
     - 0 s
     - 0 s
   * - ``make test`` in all
     - 83 min
     - 1731 s
     - 2069 s

pytest is over its 3 minute budget in both runs. The primitives stage,
which is the same in both, took 42 % longer in the second run, more than
the 16 % by which the uwb_tx stage grew, so that rise is within the
machine's variation between runs.

Findings from the work
----------------------

These cases were found while the library was built, by a test or by a
simulation, and are kept with the test or run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - Magic prints an error for an unknown layer name in ``paint`` or
       ``label`` and carries on, so a misspelt layer left a layout without
       that layer and a build that passed.
     - serious
     - The Magic runner fails on any console line that starts with a Magic
       complaint (Unrecognized, Unknown, Error and the like), and no GDS is
       left behind.
     - tests/test_layout.py, test_magic_error_leaves_no_gds
   * - P2
     - The FO4 skew of every static gate swings by 37 to 42 % from -40 C to
       125 C at any one P/N ratio, because the NMOS current falls and the
       PMOS current rises with temperature. The best ratio leaves the worst
       corner near 20 % against the 25 % limit.
     - minor
     - None in the sizing; the ratio of each family centres the swing. A
       lower skew would need a different gate structure, and the margin is
       watched at every sign-off.
     - inv_skew at all seven corners (19.8 % at tt_hot in the first
       release run)
   * - P3
     - xschem evaluates a parameter expression such as ``W={wn*fingers}``
       only in ngspice. netgen sized such devices from the subcircuit
       defaults, so it reported a width error on every cell and could not
       tell a wrong width from a right one.
     - serious
     - Each wrapper instance names its own ``CELL_core`` schematic, so
       xschem writes the devices with numeric W, L and nf.
     - tests/test_xschem.py (numeric sizes equal to w x fingers, L and nf)
   * - P4
     - Magic's ``load`` reads an existing ``build/mag/CELL.mag`` before the
       Tcl paints, so a rebuild after a change kept the old shapes under the
       new ones. A stale dummy tie caused false DRC errors in a rebuilt
       pair.
     - serious
     - The writer deletes the cell's old ``.mag`` and GDS before Magic
       runs.
     - tests/test_layout.py, test_rebuild_starts_from_an_empty_cell
   * - P5
     - The outer source stripe of an end finger feeds one finger instead of
       two, so through its contact resistance the device at both ends of
       the row is stronger. ABBA pairs showed 0.26 to 0.49 mV of systematic
       offset after extraction with resistance.
     - minor
     - The pair is drawn as ABBA BAAB (each device owns one end) for four or
       more units per device, which brought the offset to 0.04 mV. The
       mirrors keep output units at both ends (0.45 % in mirror_s).
     - pair_offset and mirror_ratio at all seven corners, with
       ``parasitics = "rc"``
   * - P6
     - signoff's lvs fails a cell whose schematic holds no device, so the
       three bare ring cells cannot pass lvs.
     - minor
     - None in the design. The items stand in ``signoff/pending`` as a
       'tool:' row, and the layout rule script checks each ring for
       closure, strap width and contacts.
     - ``make rules``, tests/test_rules.py
   * - P7
     - The PNP generator places the kit's own device cell by reference, and
       Magic's ``writeall force`` saved it back over the file in the kit.
     - serious
     - Before saving, the Magic writer makes every cell read from under
       ``$PDK_ROOT`` read-only.
     - tests/test_pnparr.py (a build leaves the kit cell's file time
       unchanged)
   * - P8
     - The extracted MiM arrays read 7 to 8 % above the model (74.64 fF
       against 68.89 fF for capcc_s at tt), from edge capacitance that
       Magic adds on top of the model's width offset and from met5 over the
       plates.
     - minor
     - None in the array, where A and B see the same; the uwb_tx
       differentiator must be sized on the extracted value.
     - cap_mismatch at all corners; the uwb_tx differentiator bench, not
       written yet
   * - P9
     - At 50 uA the 1:8 dVBE of the PNP array reads about 6 % above
       kT/q ln 8 (7.4 % at ff_hot), mostly from the reverse Early voltage
       and high injection, so a PTAT reference at that current runs high.
     - minor
     - The pnp_dvbe row is judged at 1 uA, its figure's least. The bias
       reference of uwb_tx must be sized with this in mind.
     - pnp_dvbe at all corners (1.40 % at worst); the bias bench of
       uwb_tx, not written yet
   * - P10
     - A series resistor group is one resistor of the summed length in the
       schematic, which LVS accepts after merging the units, but which
       counts the end resistance once, so a schematic simulation reads low
       (4943 ohm against 5906 ohm for a group of resarr_s).
     - minor
     - Benches run on the extracted netlists, which hold every unit.
     - res_mismatch and unit_ohm run on the extracted arrays
   * - P11
     - The netlist check of the logic families accepted any device whose
       width was one of the family's widths, so an NMOS and a PMOS width
       swapped in a schematic passed the netlister.
     - minor
     - Every family is checked device by device, by name, model and size.
     - tests/test_xschem.py, test_logic_device_checked_by_name_and_size
   * - P12
     - ngspice drops ``m`` on the kit's poly resistor, whose model nests two
       subcircuits, so a parallel resistor group netlisted as one device
       with ``m=units`` simulates as a single unit. resarr_l read 1958 ohm
       per group on the schematic instead of 245 ohm. The extracted benches
       were not affected, because extraction writes every unit.
     - serious
     - A parallel group is netlisted with one instance per unit
       (``XRA[8:1]``), which LVS merges again. The MiM and PNP devices
       honour ``m`` (68.9 fF for two units, and 8.0 times the collector
       current for ``m=8``, in separate ngspice runs).
     - tests/test_xschem.py (the parallel netlist holds one device per unit;
       a single device with ``m=8`` is refused)
   * - P13
     - The tail's output device goes from triode to saturation when the
       enable rises and gives back gate charge to the reference node, which
       only the 50 uA diode pulls back. With the enable 1 ns ahead of the
       first lobe the tail carries 29 to 47 % more than its settled
       current at the lobe. The sizing study found it more than 8 ns from
       settling at tt and about 8.9 pC of tail charge per 1.2 ns window at
       tt (4.8 pC planned), so the energy rows and the OOK spread are at
       risk.
     - serious
     - Fixed. Each leg has a cancel device under IBIAS (drv_cancel, a pair
       cell of 24 fingers of 6.5 um at l = 0.5 um with both gates on IBIAS
       and drains and source on the inverted enable of its leg). As the
       inverted enable falls, its channel forms and takes up the charge
       that the output device gives back. A decoupling capacitor of 20 pF
       still left 10 % in the sizing study. With ideal enables 1 ns ahead
       of the lobe, tail_kick_pct is -1.8 % (ss_cold) to +0.5 % (ss_hot) at
       the seven corners (``signoff sim signoff/uwb_tx.toml steer
       --schematic --corner C``, one run per corner, 2026-12-20).
     - steer bench, tail_kick_pct at all seven corners. With the enables of
       uwb_ctrl the tail no longer carries a kick, but it is still rising
       at the lobe: the review of the schematic read it at 93 % of its
       settled current 50 ps ahead of the lobe at ff_hot (G4).
   * - P14
     - The front's Y peak of 81 to 101 mV steers 0.44 (ff_hot) to about
       0.89 (ss_cold) of the tail at the lobe peak, above the plan's 0.6.
     - minor
     - None for now. The sizing study found the fitted tau only 2 % longer
       at 0.98 steering, and the margin covers the MiM arrays, which read
       7 to 8 % above the model after extraction (P8).
     - steer bench steer_NN figures; the tau rows of the whole generator
   * - P15
     - At the planned 50 uA of reference current one dly_m stage takes
       486 ps at tt (tpHL 653 ps, tpLH 319 ps), about twice the 250 ps of
       starved launch delay in the plan, and two stages, which keep the
       edge's sense, about 970 ps. The starved part of the launch delay
       cannot be made of whole dly stages at that current.
     - serious
     - Fixed in uwb_ctrl. Its starved stages are dly cells of four fingers
       (4 um of n starving width, 50 uA at tt from the bias), each followed
       by a small inverter, and one such stage gave 261 ps of launch delay
       at tt before the bias resistor was lengthened (doc/uwb_tx.rst,
       Control).
     - dly bench of the primitives sign-off at all seven corners (stretch
       row dly_launch, at most 250 ps, printed and not gating)
   * - P16
     - A stack row with two metal 2 bar levels needs a finger width of
       0.78 um. The parameter checks allow 0.42 um, so dly at wn 0.77 um
       failed met2.2, and narrower nand2, nand3 and dly rows shorted two
       nets where the bars overlapped (84 drc and 153 lvs failures among
       504 probed sizes).
     - serious
     - The rail-side bar of a narrow row moves out of the diffusion on a
       metal 1 extension of its stripes.
     - dly_r in the primitives sign-off (drc, lvs, pex);
       tests/test_layout.py, test_narrow_rows_keep_two_bar_levels_apart;
       the size probe of 2026-12-20 (doc/primitives.rst, Size probe of the
       logic families)
   * - P17
     - The gate input contact of a stack column is centred in the channel.
       Where that centre fell between grid points (wn 0.55 um), snapping
       its two edges gave a 0.165 um contact, for which Magic writes no cut
       to GDS, so the input was open and lvs failed on every such size.
       drc cannot see a missing cut.
     - serious
     - Every contact and via centred on a computed point is snapped to
       the grid first, in the stack and in the matched and resistor rows.
     - tests/test_layout.py, test_gate_contacts_keep_their_size_off_the_grid;
       the size probe of 2026-12-20
   * - P18
     - The first layout of uwb_driver passes drc, lvs and pex with ``"rc"``,
       but Magic's resistance extraction gave its netlist 116,051
       resistors, 108,023 of them on VSS, because every licon and mcon cut
       of the contact strips of the tap rings takes its own nodes. A 100 ps
       transient of the steer bench on it took 673 s, and the steer bench
       at tt hit signoff's 30 minute time-out.
     - serious
     - The guard rings take single cuts at most 4 um apart, which brought
       the driver to 18,776 resistors and the 100 ps transient to 203 s.
       That is still about 2.5 to 3 hours for the steer bench at tt
       (estimated from a run stopped at 0.57 ns of 3.2 ns). The rest of the
       cost is the substrate: Magic joins the bulk nodes of every
       transistor in one chain sorted by x across the block, so the rows
       of the driver are woven into one matrix. With the bulk nodes merged
       into VSS the 100 ps transient took 22 s. The driver stays unlisted
       until its rows are folded so that their bulks share a node, or
       another remedy is found.
     - ``signoff/pending`` (uwb_tx:spec:steer_floor); ``signoff run
       --only pex`` on scratch configurations of the driver before and
       after the ring change, and 100 ps copies of the steer deck run
       in ngspice (2026-12-20)
   * - P19
     - With the extracted driver of P18 and every VSS piece merged into
       one node, the steer bench at tt gave y_floor_mv of 69.8 against the
       steer_floor limit of 66 (57.4 on the schematic), and the output
       fell from 254 to 210 mV peak-to-peak at 40 mV of input. Where the
       gain is lost was not traced.
     - serious
     - None yet. The figure comes from one run of a netlist whose VSS
       pieces were joined by a script, not from signoff, and is recorded so that the driver's wiring and
       the front's Y peak are looked at together when the driver is
       listed.
     - steer bench steer_floor on the extracted driver, once it can run
   * - P20
     - khoril/blocks/uwb_driver.py imported khoril/build.py for the family
       table while the build imported the blocks, so the blocks depended
       on the command-line entry above them through an import circle.
     - minor
     - The family table and the layout entry that attaches the build
       record moved into khoril/primitives/families.py. The blocks, the
       build and the layout rule script import it from there.
     - tests/test_imports.py walks every import of the package, those
       inside functions too, for a circle, and imports every block module
       in a fresh interpreter without the build or the rule script
   * - P21
     - ``python3 -m khoril.pulse fit`` failed on a clean monocycle on a DC
       level: with 20 mV under a 90 mV pulse the fit accounted for 44 % of
       the energy and no tau was printed, and a single-ended output near
       1.7 V could not be fitted.
     - minor
     - The median of the record's first and last tenths is subtracted
       first and printed as baseline_mv. Tenths that differ by more than
       2 % of the peak-to-peak leave no single baseline, and only vpp_mv is
       printed. The pattern benches keep their analysis: the baseline of
       their slots is within 1 uV of zero, and removing it moved no fitted
       tau by 0.001 % (bpsk at tt and ff_hot, ook at ss_cold, on the
       waveforms of the G5 run).
     - the fit-command cases of tests/test_pulse.py on the records of
       tests/cases/pulse_records.py (offset, single-ended, a step just
       inside and just past 2 %, a large step)
   * - P22
     - On a 90 mV monocycle with 2 mV of white noise at 1 ps the spectral
       tau read several percent off the fit (6.5 % rms over 40 seeds). The
       noise of the empty part of the 4 ns slot ripples the flat top of the
       monocycle's spectrum and moves its peak. Neither the zero padding
       nor the mean removal was the cause.
     - minor
     - ``fit FILE`` sets the samples outside the pulse span (the 0.1 %
       points of the lobes, widened by twice the lobe spacing) to zero
       before the FFT, which gives 1.4 % rms. The rest is noise inside the
       span and stays a listed miss. The pattern benches keep the whole
       slot, which the plan names and whose waveforms carry no noise. On
       their slots the span moved tau_disagree_pct by -0.3 to +2.4 points
       (bpsk at tt_cold 1.32 to 3.70 %), where the slot holds up to 0.7 mV
       of slow tail outside the span, so it did not help them.
     - test_fft_of_a_noisy_record, the strict xfail
       test_fft_of_a_noisy_record_within_the_fit_tolerance and
       test_bench_slots_keep_the_whole_period_in_the_fft in
       tests/test_pulse.py, on tests/cases/pulse_noisy.txt
   * - P23
     - The dly schematic gave its inverter devices Y as drain, while the
       layout puts Y on the outer diffusion strips of those fingers, which
       is where the kit's formula puts the source. With junctions in the
       schematic, Y carried the smaller area and n1 and p1 the larger.
     - minor
     - The two inverter devices of dly.sch are flipped, so their source is
       Y. LVS is unchanged, since netgen takes drain and source as
       interchangeable.
     - test_schematic_junctions_match_the_extracted_cell[dly_m] in
       tests/test_junctions.py, which failed on the first netlist
   * - P24
     - A base lift made of a resistor fed by a copy of PBIAS gave the rebuilt
       reference a second operating point. With PBIAS low the lift rose
       with the current until both emitters reached VDD and the amplifier
       sat in triode, with IBIAS near 550 uA at the cold corners. An
       operating point from a default start found it at six corners.
     - serious
     - The bases sit on a tap of the VB divider, which does not grow with
       the current. From five starting states the operating point search
       then found only the intended point at tt, ss_cold, ff_cold and
       ff_hot.
     - A study run on a flat copy of the block (2026-12-21), not kept in
       the repository. bias_startup at seven corners, and the fault entry
       startup_held_off, which shows that the block without its start-up
       stays without current.
   * - P25
     - With p devices of l = 4 um the amplifier's pair had 0.15 to 0.18 V at
       the cold corners, where its gain fell to 35 to 41 dB against 68 dB
       at tt.
     - serious
     - The p devices have l = 2 um with twice the width, which lowers their
       gate voltage by about 0.1 V at -40 C. The gain is 67.8 to 80.9 dB at
       every corner.
     - bias_amp_pair and bias_amp_tail on the startup bench; the gain from
       the study run of P24
   * - P26
     - In a flat study deck, m on a sky130_fd_pr__res_high_po_0p35 instance
       was ignored by ngspice, so a group of eight parallel units
       simulated as one unit.
     - minor
     - None needed in the project: the schematic netlist already writes a
       parallel group as one instance per unit, which also gives every
       unit its own mismatch draw.
     - test_bias_devices in tests/test_blocks.py counts the 16 units of the
       PTAT resistor
   * - P27
     - The 8-unit PNP group is one instance with m = 8, so its copies share
       one mismatch draw and the group varies as much as one unit.
     - minor
     - None: the error overstates the PNP term (0.10 mV between the two
       emitters, 0.19 % of IBIAS) by less than sqrt(8), which leaves the
       estimate on the safe side.
     - the contributor table of the pulse generator manual (Bias, Mismatch)
   * - P28
     - With the rebuilt reference the launch delay grew by 38 ps and the
       window by 27 ps at tt at the same IBIAS and the same starving
       densities, which cost 0.3 pJ per pulse. The former VBP and VBN were
       kicked by the delay stages by up to 53 mV, which shortened both;
       1 pF on VBP gave back 27 ps of the launch delay in a study run and
       left the window unchanged.
     - minor
     - The starving feed (bias_aux) is 10 % wider, so the starving densities
       at tt are 11.3 (n) and 11.2 (p) uA per um against 11.1 and 10.8
       before, and the PTAT resistor 4 % longer. No decoupling was added to VBP or VBN.
     - energy_bpsk, energy_ook and the margins of the bpsk bench at seven
       corners (run of G3)
   * - P29
     - The rebuilt reference sets I R from the PNP array, so IBIAS follows
       the resistor corner: at -40 C it is 61.3 uA at ss_cold and 76.5 uA
       at ff_cold, where the former one gave 66.8 and 67.1 uA because its
       own offset moved with the process corner. Energy per pulse rose at
       ff_cold by 0.63 pJ (bpsk, 14.00 pJ) and 0.72 pJ (ook, 15.17 pJ), past
       the 0.3 pJ that the bias work was allowed to add at any corner.
       energy_ook at ff_hot rose by 0.25 pJ to 20.17 pJ, over its limit,
       while at ss_hot it fell by 0.78 pJ to 20.36 pJ.
     - minor
     - Listed as a miss of the bias work at ff_cold, which keeps 6 pJ below
       the limit. No change was found that keeps I R set by the PNP array
       and takes out the resistor corner. energy_ook stays in
       signoff/pending for the energy work.
     - energy_bpsk and energy_ook at seven corners (run of G3), against
       the run of G5
   * - P30
     - EN_AN came from the enable NAND3 and rose one gate before EN_A fell,
       so the cancel devices gave their charge back to IBIAS while the tail
       was still on. At ss_hot the tail rose from 3.8 to 6.0 mA after WIN
       fell, and the loads drew 2.5 of their 10.6 pJ per pulse outside the
       window.
     - serious
     - Fixed. Each complement is an inverter after its enable, so the
       switch opens before the cancel channel leaves. tail_kick_pct stays
       between -2.0 and +0.1 % at the seven corners.
     - the energy bench's split and tail_kick_pct of the steer bench at
       seven corners (run of E3)
   * - P31
     - With weak pull-ups in the complement inverters (wp = 0.6 um, so the
       cancel channel forms as the switch closes), the cancel charge
       returned over about 1.5 ns after each pulse. IBIAS sat up to 3.9 mV
       high before the next pulse, and the OOK amplitude followed the bit
       before it: spread_ook rose from 0.14 to 3.87 % at ss_cold.
     - serious
     - Fixed. The complement inverter has wn = wp = 4.0 um, and IBIAS
       before each pulse stays within 0.4 mV of its idle value at ss_cold
       (study run, 2026-12-21). spread_ook is at most SPREADOOK.
     - spread_ook at seven corners (run of E3)
   * - P32
     - With the launch and window chains still in a '0' slot, the starved
       stages no longer pull on VBN and VBP in every slot. At ss_cold VBN
       sits at 867 mV before a pulse that follows a '0' and at 855 mV after
       a '1', and the window of the ook pattern is 1297 to 1362 ps wide
       (805 to 811 ps at ff_hot).
     - minor
     - None: the margins of the ook pattern are judged by their own rows,
       and the window widths move least at ff_hot, where the margins are
       least.
     - lead_margin_ook and lag_margin_ook at seven corners (run of E3)
   * - P33
     - The shorter lead puts the first lobe into the turn-on transient of
       the leg. The current through the loads overshoots after EN_A rises,
       as the pair's source node falls, and takes about 250 ps to come
       within 5 % of its value after the pulse, while EN_A rises 96 to
       140 ps after WIN. Fifty ps ahead of the first lobe it reads 15 to
       20 % above that value at the hot corners, against 1.4 to 3.7 % (tt,
       ss_hot and ff_hot) in the design before the energy work. The tail
       device's own current is within 2 % 19 ps before the lobe at ff_hot
       (V1). lead_margin_ps, taken from WIN as the plan defines
       it, does not see this (G4).
     - serious
     - None on the schematic. Opening the window at LPLAIN, two gates
       earlier, brings the tail within 5.0 % at tt, ss_hot, ff_hot and
       ff_cold, but energy_ook rises to 16.42 pJ at ss_hot and 16.71 pJ at
       ff_hot, over the 16 pJ target. The least peak-to-peak at ff_hot
       moves by less than 1 % between the two (403.6 against 407.3 mV on
       the energy bench), and the spread rows hold. The turn-on transient
       is the driver's and is to be taken up with the driver's layout.
     - the tail table of the pulse generator manual (Energy), vpp_bpsk,
       spread_bpsk and spread_ook at seven corners (run of E3)
   * - P34
     - Cancel devices of the same gate area at l = 1 um (w 3.25 um, six
       units) took 0.23 pJ less per pulse but left tail_kick_pct at +5.8
       to +8.1 % at the seven corners, and eight units of w 6.5 um at
       l = 0.5 um gave -8.7 to -14.6 % at tt, ss_cold and ff_hot (steer
       bench, study runs). The balance is not set by the gate area
       alone.
     - minor
     - The cancel devices keep w 6.5 um, l 0.5 um and six units.
     - tail_kick_pct of the steer bench at seven corners (run of E3)
   * - P35
     - Half the amplifier's tail current (bias_nfeed ratio 4) took
       0.1 pJ per slot but left 0.1998 V across the amplifier's pair at
       ff_cold against the 0.2 V of bias_amp_pair.
     - minor
     - The amplifier's tail keeps ratio 8.
     - bias_amp_pair at seven corners (run of E3)
   * - P36
     - A launch stage with starving devices of l = 0.25 um was slower at
       the cold corners than one of 0.3 um (lead margin 301 against 263 ps
       at ff_cold in study runs). The cause was not studied.
     - minor
     - The launch stage (ct_ldly) has starve_l = 0.3 um.
     - lead_margin and lead_margin_ook at seven corners (run of E3)
   * - P37
     - The benches may not name a kit device (tests/test_decks.py), so
       the enable current cannot be read from the gates' own devices in
       the pattern benches. The energy bench therefore senses the four
       enable inputs of the driver, and its enable figure leaves out the
       enable gates' own capacitance and crowbar current (1.49 pJ per
       pulse at tt against 2.02 pJ from the pull-ups' drain currents in a
       study run). No row uses the bench, so ``signoff run`` does not run
       it.
     - minor
     - The gates' share is counted under uwb_ctrl in the block split, and
       the breakdown is run with ``signoff sim``.
     - test_energy_bench_wires_the_blocks_as_the_top in
       tests/test_pattern_benches.py, tests/test_energy.py, and the hand
       check of the enable figure (pulse generator manual, Energy)
   * - P39
     - The first driver layout extracted to 880 devices with 121.8 fF of
       wiring on OUTP (46 fF of it to OUTN). The steer bench at tt took 81 s
       on its "c" netlist against 2 s on the schematic (one thread), with
       y_floor_mv 65.89 against 58.64 mV.
     - serious
     - The redrawn driver has 296 devices and 57.8 and 59.0 fF on its
       outputs. Its own "c" netlist with equal fingers merged (25
       instances) is what sign-off simulates. The "rc" cost is in the
       section on the driver's extraction below.
     - steer_floor on the listed driver at seven corners, and the build's
       printed figures
   * - P40
     - On the redrawn driver at l 0.5 um the steer floor was 66.38 mV on
       the schematic and 68.75 mV on the "c" netlist at ss_hot, over the
       66 mV row. A wider pair lowered it (59.83 mV on the schematic at
       187.5 um per device), but the front end's time constant passed 50 ps
       on the extracted driver (50.22 ps at 168.8 um), and the output
       wiring passed 60 fF (64.9 fF). A tail ratio of 45 gave only 65.18 mV
       on the schematic.
     - serious
     - The pair is at l 0.4 um, below the family's matched default (short
       True): 61.44 mV at ss_hot on the extracted driver and 41.36 ps of
       front time constant on the schematic. The legs' offset is still far
       inside its row (mismatch_mc 0.33 % against 10 %). l 0.35 um leaves
       no room for the bottom gate columns beside the source runs.
     - steer_floor and the front rows at seven corners, mismatch_mc on 40
       samples (runs of 2026-12-21)
   * - P41
     - A series group of resarr is one resistor of L = units x l in its
       schematic, whose model counts one pair of contact heads, while the
       layout has a body with its own heads for each unit. LVS merges the
       series bodies and passes, but the extracted resarr_s (two units of
       2 um) simulates about 19 % above its schematic, so the steer
       bench's reference, scaled to the schematic's 4943.1 ohm, gave 3.30
       against 3.98 mA of tail at tt, and steer_floor 66.94 mV at ss_hot.
       The bias dividers are series groups too.
     - serious
     - None in this work. resarr_s is not listed with its layout in
       signoff/uwb_tx.toml, and the family's schematic is to count each
       unit's heads before uwb_bias is laid out.
     - ``signoff run --only spec`` with resarr_s listed (2026-12-21),
       and signoff/pending (uwb_tx:spec:steer_floor)
   * - P38
     - spread_bpsk was given as met, though the bpsk pattern skips the
       pulses after the stopped clock and has no run of over three equal
       bits (V2).
     - serious
     - Stated as unmet; CLK's least low time added.
     - signoff/pending
   * - P42
     - The driver's merged "c" netlist multiplied one finger's lumped
       junctions by m (EN_BN 525.9 against 93.3 um2).
     - minor
     - Only fingers with equal junctions merge, and mult is added.
     - tests/test_parasitics.py
