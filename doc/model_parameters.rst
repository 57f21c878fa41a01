Model parameters
================

The real-number model of Jurvo takes every analog figure from block
simulations at the corner and mismatch sample of its run. The ``model`` bench
of ``signoff/jurvo.toml`` runs ``model/bench.tcl``, which first runs
``model/characterise.tcl`` and then the model on the parameter file that it
writes. The characterisation simulates five decks from ``benches/model/``, each
with the sign-off's device models (``$SIGNOFF_HEADER``) and cell netlists
(``$SIGNOFF_NETLIST``), so the residue stage is its extracted layout and every
other block is its schematic with estimated wire loads. Nothing is kept from
one run to the next.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - Circuit
   * - residue
     - The converter's stage-1 path as in ``residue_step``: clkgen, both
       bootstrap switches, cdac1 with the stage-1 comparator on its top
       plates, the residue stage, cdac2 with the stage-2 comparator, and the
       references through 25 ohm and 1 nH onto refdecap. The input steps from
       -0.5 V to +75 mV 4 ns into tracking, the search sets Vdac = +25 mV, and
       the stage then amplifies for 220 ns while three requests are released
       in turn (residues of +50, +25, -25 and -225 mV, 60, 60, 60 and 40 ns).
       The deck lists the output's distance from its settled level every
       0.25 ns of the +50 mV window (``settle_point``).
   * - comparator
     - Two decision loops (comparator, ready, sartimer) as in the converter,
       the inputs fed through 10 kohm and loaded with 1.3 pF (stage 1) and
       0.35 pF (stage 2), as the top plates load them.
   * - guard
     - A comparator held in reset, its ready cell and a sartimer, so that no
       decision comes and the guard acts.
   * - comparator_noise
     - One comparator with its clock held high and both inputs at VCM, solved
       with the sparse solver because KLU breaks ``.noise``.
   * - residue_noise
     - The residue stage with cdac1 holding a zero residue on its top plates,
       cdac2 tracking the outputs and both comparators in reset, with ideal
       references and the sparse solver. It solves the stage first in
       auto-zero, with the summing nodes held at VCM as TOP1 holds them, and
       then in amplification, with noiseless 1 GOhm paths across Cf and C_AZ
       (the latter through the voltage that auto-zero left on C_AZ) so that
       the operating point exists.

Running the characterisation
----------------------------

You run it through the sign-off, at one corner::

    signoff sim signoff/jurvo.toml model --corner ss -j 1

Each run writes ``params.txt``, the decks, their logs and the CPU time of each
deck into its folder, ``spec/model/<corner>_sample_<n>/`` under the output
folder (``spec/model/<corner>/`` with ``--samples 0``). The script stops with
a non-zero exit and names the parameter when a deck fails, prints an ngspice
error (a failed measure included), or gives a figure that is missing,
repeated or out of range. It also stops when the fitted residue settling
misses the deck's own (see Residue settling below). If ``model/run.tcl`` is
missing, the bench fails after the characterisation with a message that
names it.

Parameters
----------

The file holds one ``name = value`` a line in SI units. Comment lines give the
two sides of each top-plate parasitic and how far the +50 mV window lies from
the fitted gain and offset. The residue that ``res_gain`` and ``res_offset``
refer to is the input less the DAC level of this sample, Vdac = sum(C_Pk
(V_BPk - VCM)) / C_P - sum(C_Nk (V_BNk - VCM)) / C_N, where C_Pk and V_BPk are
the units and bottom-plate voltage of group k and C_P is the sum of all 32
units of side P.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Parameter
     - Deck
     - Method
   * - corner, sample
     - none
     - SIGNOFF_CORNER, and SIGNOFF_SEED (0 with nominal devices)
   * - vdd, vrefp, vrefn, vcm
     - none
     - The corner's supply and reference parameters
   * - cdac1_p_00 to cdac2_n_31
     - residue
     - Capacitance of each MIM unit instance in this run (``show c``), so each
       unit carries its own mismatch draw. Units 00 to 15 are the bit-4 group
       in instance order, then bit 3, bit 2, bit 1, bit 0 and the dummy
   * - cdac1_top_parasitic
     - residue
     - Charge conservation across the bit-4 switch of the search:
       sum(C_k dV_Bk) / dV_top less the 32 units, mean of the two sides. It
       holds the wiring, the top-plate switches, the comparator's inputs in
       reset and the residue stage switched off (Cf to its held outputs)
   * - cdac2_top_parasitic
     - residue
     - The same across a bit-4 request while stage 2 holds
   * - sample_tau
     - residue
     - Voltage across the bit-4 units while tracking the input step through
       50 ohm; time between the last crossings of 10 % and 1 % of the step,
       over ln 10
   * - sample_noise
     - none
     - kT/C estimate: sqrt(sum over sides of kT (C + C_top) / C^2), with C the
       side's 32 units and C_top cdac1_top_parasitic, at the corner's
       temperature
   * - comp_offset1, comp_offset2
     - comparator
     - Bisection in 15 steps from +-100 mV of the first decision after
       enable; the value is V(INP) - V(INN) at which Q changes. In the
       converter the stage-1 comparator's INP is the N top plate, so the
       model subtracts the value from Vtop,N - Vtop,P
   * - comp_delay
     - comparator
     - CLKC rise to the first output rise, 1 mV either side of each trip
       point, mean of both signs and both comparators
   * - comp_regeneration_tau
     - comparator
     - Decision time at 0.1 mV less that at 1 mV (same means), over ln 10
   * - settle_delay
     - comparator
     - Output rise to the loop's next CLKC rise at 1 mV: ready detector,
       clock fall, reset and the sartimer's own delay, so that a decision
       cycle is comp_delay plus settle_delay
   * - start_delay
     - comparator
     - Enable rise (EN and HOLD together) to the first CLKC rise, same means
   * - ready_delay
     - comparator
     - Output rise to READY's rise at 1 mV, same means
   * - ready_width
     - comparator
     - READY's rise to its fall at 1 mV, same means. The characterisation
       fails unless READY falls before the next clock
   * - guard_delay
     - guard
     - CLKC rise to FORCE rise
   * - comp_noise
     - comparator_noise
     - ``.noise``, input-referred, from 1 kHz to 1/(2 comp_delay), at the
       balanced operating point with the clock high
   * - res_gain
     - residue
     - Output change over residue change between the +25 mV and -25 mV
       windows, each output averaged over the last 20 ns of its window
   * - res_offset
     - residue
     - Mean over those windows of output / res_gain less the residue
   * - res_slew
     - residue
     - 60 % of the +50 mV step over the time from its 20 % to its 80 % crossing
   * - res_delay
     - residue
     - AMP rise to the start of the slew, the 20 % crossing extrapolated back
       along the slew to the starting output
   * - res_tau
     - residue
     - Main pole after the slew: the time constant with which slew and pole
       alone leave the 10 % band of the +50 mV step when the deck's output
       last leaves it, found by bisection
   * - res_tail_step
     - none
     - Spacing of the tail table, 0.5 ns
   * - res_tail_000 and on
     - residue
     - The deck's error of the +50 mV step, relative to the step and positive
       while short, less that of res_delay, res_slew and res_tau alone. Entry
       n is taken n res_tail_step after the time at which the slew alone
       would reach 80 % of the step, interpolated in the deck's listing, and
       the table runs to the end of the window (about 46 ns at ss)
   * - res_swing
     - residue
     - Magnitude of the output 40 ns after the residue jumps to -225 mV, which
       asks for -3.6 V
   * - ref_tau
     - residue
     - VREFP - VREFN after the bit-4 switch: last crossings of 50 % and 10 % of
       its dip, over ln 5
   * - az_noise
     - residue_noise
     - Estimate. ``.noise`` of the first-stage inputs (differential) in
       auto-zero from 1 MHz to 100 GHz, over the share of their capacitance
       that is C_AZ (az_share), times (C + cdac1_top_parasitic) / C with C
       the 32 units of a side
   * - res_noise
     - residue_noise
     - Estimate. ``.noise`` of cdac2's bit-4 bottom plates (differential) in
       amplification from 1 MHz to 100 GHz, over res_gain
   * - ref_kick
     - residue
     - The dip of VREFP - VREFN over the 16 units switched on each side. The
       model takes half of it off each reference

Residue settling
----------------

At ss the residue stage does not settle on one pole. After its slew the
+50 mV step overshoots by about 3 % and then rings with a period of about
10 ns, and the ring is still 5 to 10 mV at the end of the converter's window.
The model therefore keeps the slew and a main pole and adds the deck's own
remaining error from the tail table, so that for the deck's step its error at
any window length is the deck's. For other targets the table is scaled with
the target and timed from the point at which the slew alone would reach 80 %
of it.

The characterisation checks the fit against the deck's listing. It stops
with a non-zero exit when the model, evaluated with the fitted parameters,
leaves the 10 % band more than 0.25 ns from the deck's last exit, or when its
error differs from the deck's by more than 0.2 % of the step (1.6 mV, or
0.06 LSB at the stage-2 input) at any listed time from that exit to the end of
the table. A doubled ``res_tau`` moves the model's 10 % exit at ss by about
1.4 ns. Comment lines of ``params.txt`` give the 1 % band exit of the deck
and of the model, and the error of both at 44, 45, 46 and 47 ns.

``signoff sim signoff/jurvo.toml model --corner ss -j 2`` on commit 9790909
with the table in place gave the figures below for samples 1 and 2, and the
model bench of CI ca39bf4 gave the same fit and errors. The
error is positive while the output is short of its settled level. tt and ff
were not run with the table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Sample 1
     - Sample 2
   * - res_slew (V/ns)
     - 0.0724
     - 0.0679
   * - res_delay (ns)
     - 5.03
     - 4.81
   * - res_tau (ns)
     - 2.31
     - 2.46
   * - tail table entries
     - 94
     - 93
   * - 10 % band exit, deck (ns)
     - 15.30
     - 15.84
   * - 1 % band exit, deck and model (ns)
     - 48.40 and 48.38
     - 44.78 and 44.73
   * - error at 45 ns, deck and model (mV)
     - +2.08 and +2.03
     - -7.48 and -7.39
   * - error at 47 ns, deck and model (mV)
     - +10.43 and +10.30
     - +1.11 and +1.10
   * - shortest amplification window in the model (ns)
     - 45.18
     - 45.89

Results
-------

The table gives the values of ``signoff sim signoff/jurvo.toml model --corner
C -j 1`` for C = tt, ss and ff, and of the same command at tt with
``--samples 0`` (nominal devices), on commit 2b223ce. Each corner ran its two
mismatch samples, shown as sample 1 / sample 2. The unit figures are the mean
of the 32 units of side P, and the spread the standard deviation of all 64
units over their mean.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Parameter
     - tt, nominal
     - tt
     - ss
     - ff
   * - cdac1 unit (fF)
     - 32.81
     - 32.80 / 32.81
     - 38.31 / 38.32
     - 27.84 / 27.85
   * - cdac1 unit spread (%)
     - 0
     - 0.105 / 0.107
     - 0.103 / 0.104
     - 0.108 / 0.109
   * - cdac2 unit (fF)
     - 9.245
     - 9.248 / 9.237
     - 11.24 / 11.23
     - 7.519 / 7.511
   * - cdac2 unit spread (%)
     - 0
     - 0.226 / 0.243
     - 0.217 / 0.232
     - 0.237 / 0.254
   * - cdac1_top_parasitic (fF)
     - 219.3
     - 219.2 / 219.2
     - 235.6 / 236.1
     - 205.5 / 205.5
   * - cdac2_top_parasitic (fF)
     - 31.14
     - 31.13 / 31.15
     - 31.54 / 31.55
     - 31.84 / 31.89
   * - sample_tau (ns)
     - 0.535
     - 0.537 / 0.550
     - 0.631 / 0.628
     - 0.442 / 0.455
   * - sample_noise (uV rms), estimate
     - 97.7
     - 97.7 / 97.7
     - 79.1 / 79.1
     - 116.9 / 116.9
   * - comp_offset1 (mV)
     - 0.003
     - -5.57 / 1.96
     - -5.35 / 2.14
     - -5.34 / 1.30
   * - comp_offset2 (mV)
     - 0.003
     - -6.13 / -1.53
     - -5.84 / -1.75
     - -6.03 / -1.58
   * - comp_noise (mV rms), estimate
     - 0.302
     - 0.301 / 0.302
     - 0.221 / 0.221
     - 0.399 / 0.400
   * - comp_delay (ns)
     - 0.681
     - 0.681 / 0.680
     - 0.950 / 0.948
     - 0.549 / 0.548
   * - comp_regeneration_tau (ps)
     - 53.1
     - 57.3 / 52.5
     - 222.0 / 207.2
     - 36.8 / 36.1
   * - settle_delay (ns)
     - 3.44
     - 3.40 / 3.47
     - 4.61 / 4.73
     - 2.76 / 2.81
   * - guard_delay (ns)
     - 3.23
     - 3.18 / 3.13
     - 5.07 / 5.00
     - 2.42 / 2.39
   * - res_gain
     - 15.157
     - 15.170 / 15.156
     - 15.321 / 15.313
     - 14.841 / 14.836
   * - res_offset (mV)
     - -0.09
     - 0.55 / -0.38
     - 0.32 / -0.24
     - 0.94 / 0.10
   * - res_slew (V/ns)
     - 0.188
     - 0.189 / 0.183
     - 0.077 / 0.067
     - 0.162 / 0.157
   * - res_delay (ns)
     - 3.36
     - 3.29 / 3.37
     - 4.79 / 4.72
     - 2.45 / 2.50
   * - res_tau, 10 % to 1 % band fit (ns)
     - 1.46
     - 1.41 / 1.62
     - 10.3 / 14.0
     - 1.12 / 1.20
   * - res_swing (V)
     - 1.800
     - 1.800 / 1.800
     - 1.584 / 1.585
     - 1.953 / 1.953
   * - ref_tau (ns)
     - 0.293
     - 0.294 / 0.294
     - 0.361 / 0.361
     - 0.250 / 0.250
   * - ref_kick (mV a unit)
     - 0.928
     - 0.947 / 0.939
     - 0.785 / 0.790
     - 1.080 / 1.068
   * - CPU time (s)
     - 103
     - 104 / 109
     - 101 / 112
     - 115 / 129

The residue deck takes 70 to 80 s of CPU, the comparator deck 29 to 47 s,
the guard deck about 2 s and the comparator_noise deck under 1 s. Two runs
shared the machine at a time, so these times are on the high side. The
residue_noise deck, added later, took 21 to 23 s at ss. A whole
characterisation stays under 3 core-minutes at ss. The sndr rows run the
``model`` bench on two samples at ss, which adds about 4 core-minutes to the
sign-off.

Since commit 2b223ce the undrawn DAC units carry their edge fringe, which
raised the residue gain. The table above was not run again in full; the
model bench gave ``res_gain`` 15.79 and 15.81 at ss in the CI run of commit
b493196 and 15.47 and 15.49 at ff with ``signoff sim`` on commit 7b0b5b0
(samples 1 and 2). The tt column and the other parameters are those of
2b223ce.

Several figures miss the block budgets of the Jurvo architecture, sections
Blocks and Budgets. They are given as the blocks produce them.

- ``res_gain`` was 15.16 at tt, 15.32 at ss and 14.84 at ff on 2b223ce, 4 to
  7 % under 16 against a gain error budget of 1 %, and is now 1.2 to 3.3 %
  under (see above). The extracted stage has 2.45 fF
  from each top plate to its output beside Cf, which alone costs 3.1 % at ss,
  3.6 % at tt and 4.2 % at ff. The remaining 1.2 to 3.2 %, largest at ff, was
  not traced further.
- At ss the output still rings by 5 to 10 mV at a period of about 10 ns 50 ns
  after a step. The ``res_tau`` row of the table took the decay of that
  ringing (10 to 14 ns against 1.1 to 1.6 ns at tt and ff), because it came
  from the last exit from the 1 % band, which is about the ring's size. The
  ring now goes into the tail table (see Residue settling below). The
  averaged outputs that give ``res_gain`` still hold part of this ringing,
  by an amount that was not measured.
- A decision cycle (``comp_delay`` plus ``settle_delay``) is 5.6 to 5.7 ns at
  ss against 4.3 ns in the budget. The comparator itself meets its 1.2 ns,
  but the ready detector takes 0.94 ns against 0.2 ns.
- The guard forces 5.0 to 5.1 ns after the clock at ss, about 3.2 ns after a
  1 mV decision reaches READY, where the budget asks for 2 ns.
- ``az_noise`` is 213 uV rms at ss against 0.1 mV in the noise budget (see
  Residue stage noise below).

Residue stage noise
-------------------

Auto-zero ends when AZ opens together with TOP1. The first-stage inputs then
hold their noise as charge, and in amplification the loop brings the inputs
back to their auto-zero point, so that charge moves onto C_AZ and shifts the
summing node by the held voltage over az_share. The deck takes the held
voltage as the integrated noise of the inputs at the auto-zero operating
point, and az_share from the current that a 100 GHz probe into the inputs
drives into the held summing nodes (the same to 1e-5 at 10 GHz). The shift
is referred to the stage-1 input with the search's top-plate parasitic as the
summing node's extra capacitance, which differs a little from its value in
amplification. At ss the held noise is 2 % above kT/C of the inputs'
capacitance (C_AZ of 282 fF over az_share), so the first stage adds little
to the switch's kT/C.

``res_noise`` is the noise of the stage at its settled operating point with a
zero residue, where the third stage sits in its dead zone. The noise of a
stage that is still slewing or ringing, and noise folded by cdac2's
sampling, are not in it. Both bands start at 1 MHz, because the stage-2
sample comes 75 to 80 ns after the auto-zero sample, so auto-zero takes out
the stage's slower noise, its flicker noise above all. In a trial deck at ss
(sample 1) that read the outputs instead of cdac2's plates, the band from
1 kHz gave 1.10 mV at the outputs against 0.63 mV from 1 MHz, while the
auto-zero figure moved from 132.5 to 133.1 uV.

``signoff sim signoff/jurvo.toml model --corner ss -j 2`` on commit 9790909,
with these noise terms and the reference kick on VREFP - VREFN in place,
gave the figures below (az_noise and res_noise as in CI ca39bf4), each in uV rms differential at the stage-1 input.
The stage-2 comparator's figure is ``comp_noise`` over ``res_gain``. The
stage-1 comparator's ``comp_noise`` (218 and 220 uV) is left out of the
total, because the redundancy corrects a decision that its noise flips.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Sample 1
     - Sample 2
   * - stage-1 sampling kT/C (``sample_noise``)
     - 79.0
     - 78.9
   * - auto-zero kT/C (``az_noise``)
     - 213.3
     - 213.3
   * - residue stage, ``.noise`` (``res_noise``)
     - 33.7
     - 32.9
   * - stage-2 comparator
     - 13.8
     - 13.9
   * - total
     - 230
     - 230

The auto-zero term sets the total, at twice its 0.1 mV budget. It is the
kT/C of C_AZ raised by two factors: C_AZ holds only about 0.74 of the
capacitance on the first-stage inputs at ss (the gates and the extracted
wiring hold the rest), which divides the variance by 0.74, and the summing
node's capacitance over the units (1.19) scales the result. The same run gave
``sndr_db`` 60.42 for sample 1 and 59.74 for sample 2.

Amplification window against the converter
------------------------------------------

The model's ``amp_min_ns`` and the dc16 bench's have the same definition (AMP
rise to AMP fall), but the model bench takes it from the 10 MS/s sine and dc16
from its 16 DC levels, so the two figures come from different searches. To
compare them event by event, a copy of the dc16 deck was run at ss with
nominal devices to 0.7 us with the converter's phase and loop nodes saved
(transistor), and the model was run with ``-nonoise -levels`` on the same
levels with the parameter file of ``signoff sim signoff/jurvo.toml model
--corner ss --samples 0`` (model). The table gives the times of the
conversion of -0.78 V, from the CLK rise at VDD/2 that samples it. The model
times clkgen with tt gate estimates scaled by the supply. The last column is a
trial that took every clkgen edge from a clkgen deck of the same corner and
clocked the model's logic from CLKI, as the converter does. It was not kept
(see below).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Event (ns)
     - Transistor
     - Model
     - Trial, not kept
   * - TOP1 fall
     - 0.732
     - 0.171
     - 0.731
   * - GO1 rise
     - 0.888
     - 0.600
     - 0.824
   * - HOLD1 rise
     - 1.765
     - 1.029
     - 1.765
   * - CLKC1 rises
     - 6.162, 11.540, 16.879, 22.217, 27.563
     - 5.231, 10.393, 15.555, 20.717, 25.879
     - 5.967, 11.129, 16.291, 21.453, 26.615
   * - READY1 rises
     - 7.523, 12.948, 18.359, 23.765, 29.159
     - 6.649, 11.811, 16.973, 22.135, 27.297
     - 7.385, 12.547, 17.709, 22.871, 28.033
   * - AMPREQ rise
     - 29.861
     - 27.897
     - 28.633
   * - AMP rise
     - 31.362
     - 28.497
     - 30.133
   * - AMP fall (CLK fall at 75.000)
     - 76.250
     - 75.600
     - 76.251
   * - Window
     - 44.888
     - 47.103
     - 46.118

The +0.78 V conversion differs from these by less than 0.04 ns in every
column. The model's window is 2.2 ns longer than the transistors' on these
levels, which is more than the sine's figures suggest (45.47 ns on the sine
at ss with nominal devices, from the model bench run above). About 1.0 ns of
it is clkgen: on transistors HOLD1 rises 1.765 ns after the CLK rise, where
the model has 1.029 ns, and AMP rises 1.50 ns after AMPREQ and falls 1.25 ns
after the CLK fall, where the model has 0.60 ns each. The other 1.2 ns is the
decision loop and the logic. HOLD1 to the first CLKC1 takes 4.40 ns on
transistors and ``start_delay`` (4.20 ns) in the model. A stage-1 cycle takes
5.34 to 5.38 ns on transistors and 5.16 ns in the model, because the model
floors a large-input decision at half of ``comp_delay`` and the comparator
deck times only 1 mV and 0.1 mV inputs. The transistors' decision grows from
1.36 to 1.60 ns (CLKC1 to READY1) as the residue shrinks, against 1.42 ns in
the model. READY1 to AMPREQ is 0.70 ns on transistors and the 0.60 ns logic
delay in the model, the rest being the co-simulation bridges.

The trial's clkgen deck matched the converter's phase delays within 5 ps, and
it had to clock the logic from CLKI, because with the measured delays TOP2
fell after the logic's UP and DN changed on a CLK fall. On the sine at ss it
gave 44.33 ns and 59.99 dB (nominal devices, a run of ``model/run.tcl``).
With it the logic bench's case "PD released 20 ps after a CLK rise" failed,
because CLKI lags CLK (0.22 ns at ss), so a release just after a CLK rise is
taken on that rise and the first sampling edge comes one rise early. The
transistor converter is expected to do the same, although no deck has
released PD there. The datasheet's rule for the release gives a setup of
1 ns before a CLK rise and nothing after one, so the trial waits until that
rule is settled. Until then the model's window at ss is about 2 ns longer
than the transistors' on the dc16 levels and about 1 ns longer on the sine.

Estimates and limits
--------------------

``comp_noise``, ``sample_noise``, ``az_noise`` and ``res_noise`` are
estimates. The comparator's figure
comes from ``.noise`` at a DC operating point (clock high, both sides of the
latch near 1.4 V) that stands in for its evaluation phase, integrated over the
bandwidth of one decision. ``sample_noise`` is a kT/C figure from the
capacitances of the run, not from ``.noise``. The bootstrap capacitor and the
top-plate switch's booster hold no charge in a DC operating point. In a trial
deck at ss the top-plate switch had 0.55 V of gate drive there, and ``.noise``
put 99 % of the held charge's noise power below 1 MHz, which a tracking
switch never shows.

``az_noise`` and ``res_noise`` come from ``.noise`` at DC operating points,
because ngspice has no periodic noise analysis and its devices make no noise
in a transient. They are estimates of a clocked circuit, and the section
Residue stage noise gives their figures.

The top-plate parasitic is not linear. At ss the bit-4 step gives 182 fF on
the side whose top plate rises and 290 fF on the side that falls (tt 208 and
230 fF, ff 201 and 210 fF). The parameter is the mean of the two.

``ref_kick`` is taken at the bit-4 switch. A smaller group draws more charge
for each unit, because its own top-plate step is smaller, so the bit-3 switch
dips the reference by about 1.1 mV a unit at ss.

``res_swing`` at ss is still rising by about 3 mV/ns when it is read, so it is
a lower bound there.

The amplification windows of the residue deck last 60 ns, longer than the
converter's 45 ns, so that ``res_gain`` and ``res_offset`` are close to
settled figures (apart from the ringing at ss) and the settling within the
converter's window is left to ``res_delay``, ``res_slew``, ``res_tau`` and
the tail table.

ngspice draws the mismatch of each instance in netlist order, so a sample of
these decks does not hold the same draws as the converter benches with the
same seed.

The parameter file has no figure for the comparator's kickback or the first
decision's longer settle delay after HOLD rises, so the model cannot take
these from the characterisation.
