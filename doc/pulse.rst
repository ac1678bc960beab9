Pulse analysis
==============

``python3 -m khoril.pulse`` is the post-processing of the pulse generator's
benches. It reads the waveform file that a bench writes in its run folder,
resamples every column to a uniform 1 ps grid by linear interpolation, cuts
the record into 4 ns slots and prints the figures of the bench as
``name = value``, one per line. Nothing else is printed on standard output.
Notes on figures that are left out, and the reason for an error, go to
standard error.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - settling edges
     - slots holding a pulse
   * - ``bpsk [--file F] [--settle 4] [--slots N]``
     - 4
     - every judged slot, with the polarity of its DATA bit
   * - ``ook [--file F] [--settle 4] [--slots N]``
     - 4
     - the '1' slots; the '0' slots are checked for residue
   * - ``mismatch [--file F] [--settle 2] [--slots N]``
     - 2
     - every judged slot, with the polarity of its DATA bit
   * - ``front [--file F] [--settle 0] [--slots N]``
     - 0
     - every judged slot
   * - ``fit FILE``
     -
     - the whole file is one pulse

The default file is ``$SIGNOFF_DIR/pulse.dat``. With ``--slots N`` exactly
the first N judged slots are analysed, and a waveform that does not cover
them is an error. Without it, every judged slot that the waveform covers in
full is analysed, and a slot cut off by the end of the record is named on
standard error. A bench should pass ``--slots`` so that a short record
cannot pass with fewer pulses.

``fit FILE`` reads a two-column text file (time in s, voltage in V, an
optional first line of names), so a waveform from any simulation can be
checked the same way. The baseline of the record, the median of the samples
in its first and last tenths, is subtracted before the fit and the FFT, so a
single-ended output or a record with an offset is measured like a
differential one. The pulse must therefore leave both tenths quiet. The
command prints ``tau_fit_ps``, ``tau_fft_ps``, ``vpp_mv`` and
``baseline_mv``, and leaves ``tau_fit_ps`` out when the fit fails.

When the medians of the two tenths differ by more than 2 % of the record's
peak-to-peak, as they do across a step or a drift, the record has no single
baseline. Only ``vpp_mv`` is printed then, and a note gives the difference.
A step of 2 % of the peak-to-peak under the centre of the pulse moves the
fitted tau by 0.9 %.

Waveform file
-------------

The benches write the file with ngspice ``wrdata`` after ``set
wr_singlescale`` and ``set wr_vecnames``. The first line holds the vector
names, the first of which must be ``time``, and every following line holds
one value per name, at the transient's own time points.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - contents
     - needed by
   * - ``diff``
     - V
     - OUTP - OUTN (YP - YN for the front bench)
     - every mode
   * - ``clk``
     - V
     - pulse clock, 0 to VDD
     - every mode
   * - ``data``
     - V
     - DATA input
     - bpsk, ook, mismatch
   * - ``win``
     - V
     - window signal WIN
     - mismatch, and bpsk and ook for their margins
   * - ``isupply``
     - A
     - current drawn from the VDD supply, positive into the block
     - bpsk, ook, mismatch
   * - ``vdd``
     - V
     - supply voltage
     - every mode

Other columns are ignored. Without a ``win`` column the bpsk and ook
commands leave the three margins out and say so on standard error, while the
mismatch command exits with 1 because its own rows judge the margins on
every sample. In ook the margins are taken over the '1' slots only.

Slots and bits
--------------

A slot starts at each rising crossing of ``clk`` through ``vdd / 2`` and
lasts 4 ns. The first ``--settle`` slots are not judged. The bit of a slot is
the value of ``data`` at the start of the slot, compared with ``vdd / 2``.

Pulse measurements
------------------

The peak-to-peak of a slot is the largest minus the smallest value of
``diff`` in the slot. It is computed for every slot before any fit, so an
empty slot gives about 0 mV and fails the amplitude rows by its figure.

The fit is a least-squares fit (``scipy.optimize.least_squares``,
Levenberg-Marquardt, at most 400 evaluations) of A y(t - t0) over the slot,
with

   y(t) = -sqrt(e) (2 pi t / tau) exp(-(2 pi t / tau)^2 / 2).

The extrema of y are +1 at t = -tau / (2 pi) and -1 at t = tau / (2 pi), so a
positive A means a positive first lobe and the peak-to-peak of A y(t) is
exactly 2A. The fit starts from the zero crossing between the slot's largest
and smallest values, with tau started at pi times their spacing. A fit fails
when any of these holds:

- The solver does not converge, or returns a non-finite value.
- tau is outside 20 ps to 4 ns, which includes a non-positive tau.
- t0 lies outside the slot.
- The fitted curve accounts for less than half of the slot's signal energy
  (the sum of squares of ``diff``).

The last rule is what fails a flat slot with noise, which the solver fits
with a tiny amplitude at any tau.

The spectral value of tau is 1 / f at the peak of the FFT magnitude of the
slot's 4000 samples, mean removed and zero-padded to 2^20 points (1.05 us).
The bin is 0.95 MHz, so the step of 1 / f near the peak is 0.17 ps at
420 ps, 0.34 ps at 600 ps and 1 ps at 1.02 ns. Only the bins within two bins
of the peak of an unpadded 2^14-point FFT are computed, with a chirp-z
transform that gives the same bins as the padded FFT. For an exact
monocycle 1 / f at the peak equals tau.

``fit FILE`` sets every sample outside the pulse span to zero before the
FFT, because a record from another simulation can carry noise. The span runs
from the point where the first lobe's excursion falls to 0.1 % of its peak
to the point where the second lobe's excursion does, found as for the 10 %
points below, and is widened on each side by twice the spacing of the two
lobes. The spectrum of a monocycle is flat near its peak (0.5 % down at 7 %
from the peak frequency), so noise spread over the whole record moves the
peak by several percent. With 2 mV of white noise on a 90 mV pulse at
420 ps, 1 / f at the peak is 1.4 % rms from the fitted tau over the span,
against 6.5 % over the whole record (40 seeds). The pattern benches keep
the whole slot, as their waveforms carry no noise. On the slots of the
uwb_tx benches the span alone moves tau_disagree_pct by -0.3 to +2.4 points,
so ``fit FILE`` on a bench slot can differ from the bench's own figure by as
much.

In BPSK the polarity of a pulse is the sign of its fitted A. When the fit
failed, the polarity is that of the earlier of the slot's largest and
smallest values, and a note says so. A slot whose values are all equal has no
polarity. Note that a slot holding only noise still has an order of its
extrema, so an empty BPSK slot can count as a polarity error and leave
``vpp_min_mv`` out. The amplitude row fails in both cases.

The 10 % points of a pulse are found from the two lobes at the slot's
largest and smallest values. The leading point is where the excursion that
contains the first lobe's peak first reaches 10 % of that peak's magnitude,
found by walking back from the peak. The trailing point is where the
excursion that contains the second lobe's peak last holds 10 % of that
peak's magnitude, found by walking on from the peak. Both are interpolated
between samples. A glitch before or after the monocycle that is separated
from it by a quiet interval does not move these points.

The window of a slot starts at the last rising crossing of ``win`` through
``vdd / 2`` inside the slot before the leading 10 % point, or at the first
rising crossing after it when WIN rises late. It ends at the next falling
crossing. A slot without a rising or falling WIN edge leaves all three
margins out.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - commands
     - definition
   * - ``vpp_min_mv``
     - bpsk, ook, mismatch, front
     - smallest peak-to-peak over the pulses; left out in bpsk and mismatch
       when ``polarity_errors`` is not 0
   * - ``polarity_errors``
     - bpsk, mismatch
     - pulses whose polarity differs from their bit (1 is a positive first
       lobe); always printed
   * - ``tau_max_ps``
     - bpsk, ook, front
     - largest fitted tau over the pulses
   * - ``tau_min_ps``
     - front
     - smallest fitted tau over the pulses
   * - ``tau_disagree_pct``
     - bpsk, ook, front
     - largest abs(tau_fit - tau_fft) / tau_fit x 100 over the pulses
   * - ``fit_failures``
     - bpsk, ook, front
     - pulses whose fit failed; always printed, and any failure leaves the
       three tau figures out
   * - ``spread_pct``
     - bpsk, ook
     - (largest - smallest) / mean peak-to-peak of the pulses x 100
   * - ``mismatch_pct``
     - bpsk, mismatch
     - abs(mean '1' - mean '0' peak-to-peak) / mean of both means x 100, over
       all judged slots
   * - ``residual_pct``
     - ook
     - largest '0' slot peak-to-peak / mean '1' peak-to-peak x 100
   * - ``energy_pj``
     - bpsk, ook, mismatch
     - integral of isupply x vdd from the first judged slot's start to the
       last judged slot's end (or the record's end, which may be one step
       short of it), divided by the pulses sent (bpsk and
       mismatch: every judged slot, ook: the '1' slots)
   * - ``fpeak_ghz``
     - bpsk
     - 1 / tau_fft of the first judged slot
   * - ``lead_margin_ps``
     - bpsk, ook, mismatch
     - smallest time from WIN rising to the leading 10 % point, minus 250 ps
   * - ``lag_margin_ps``
     - bpsk, ook, mismatch
     - smallest time from the trailing 10 % point to WIN falling, minus
       150 ps
   * - ``data_margin_ps``
     - bpsk, ook, mismatch
     - smallest time from WIN falling to the first DATA crossing of
       ``vdd / 2`` in the same slot, over the slots where DATA changes;
       negative when DATA changes first
   * - ``first_pulse_pct``
     - front
     - abs(peak-to-peak of the first judged slot / that of the second - 1)
       x 100
   * - ``tau_fit_ps``, ``tau_fft_ps``, ``vpp_mv``, ``baseline_mv``
     - fit
     - fitted tau, spectral tau and peak-to-peak of the file's one pulse, and
       the baseline subtracted before the fit

The mismatch command prints ``vpp_min_mv``, ``polarity_errors``,
``mismatch_pct``, ``energy_pj`` and the three margins, computed as
in bpsk, and no tau figure. On the 40 samples of the mismatch bench they
feed the own rows vpp_mc_spread, energy_mc_spread, lead_margin_mc and
lag_margin_mc of uwb_tx, whose limits and reasons are given in
``doc/uwb_tx.rst``.

Values are printed with six significant digits and no unit. A figure that
cannot be computed (a mean of zero in a ratio, a flat first slot for
``fpeak_ghz``) is left out with a note, so its row fails for a missing
figure.

Exit codes
----------

.. list-table::
   :header-rows: 1

   * - code
     - meaning
   * - 0
     - the figures were printed, including any that were left out with a
       note
   * - 1
     - missing file, or a truncated or garbled waveform: a missing needed
       column, a header that does not start with ``time``, a repeated
       column name, a value that is not a finite number, a short row, no
       data rows, a time that does not increase, a record shorter than one
       slot, fewer judged slots than ``--slots``, fewer than two judged
       slots for front, or a judged pattern without a '1' or without a '0'
       slot (bpsk, ook, mismatch)
   * - 2
     - bad command line

Energy split
------------

``python3 -m khoril.energy bpsk|ook [--file FILE] [--settle N] [--slots N]``
reads the same judged slots as the pulse commands and splits the supply
energy per pulse sent. It needs the columns ``diff``, ``clk``, ``data``,
``isupply``, ``vdd``, ``win`` and ``ien``, where ``ien`` is the current
that the driver's enable inputs draw while it flows into them. With all of
``ictrl``, ``ifront``, ``iref`` and ``iload`` (the supply current of each
block, the last the current through the loads) it also splits the energy
by block. The energy bench (``benches/energy.sp``) writes every one of
them.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``energy_pj``
     - integral of isupply x vdd over the judged slots per pulse sent, as
       the pulse commands compute it
   * - ``window_pj``, ``outside_pj``
     - the part drawn while win is above vdd / 2, and the rest
   * - ``enable_pj``
     - integral of ien x vdd per pulse sent
   * - ``load_pj``
     - integral of diff squared over 200 ohm per pulse sent
   * - ``efficiency_pct``
     - load_pj / energy_pj x 100
   * - ``ctrl_pj``, ``front_pj``, ``bias_pj``, ``tail_pj``
     - integral of each block's current x vdd per pulse sent
   * - ``pulses``
     - the pulses sent: every judged slot in bpsk, the '1' slots in ook

A missing column, one block column without the others, a garbled record, an
ook pattern without a '1' or a supply energy of zero or less exits with 1,
and a bad command line with 2.
