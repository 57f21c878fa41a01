Real-number model
=================

``model/jurvo_model.sv`` is Jurvo in SystemVerilog with real-valued signals.
It contains the conversion logic itself, an instance of ``jurvo_ctrl`` from
``rtl/jurvo_ctrl.sv``, and models every analog block by its equations, with
the figures of one corner and one mismatch sample read from a parameter file.
The specification's rows sndr, sfdr and sndr_20msps are judged on it. It
runs in Icarus Verilog, event by event, with a 1 ps time resolution. A
4096-point record at 10 MS/s takes about 15 s.

Each conversion goes through the same phases as the transistor converter.
clkgen's phases come from CLK, the logic's SP and AMPREQ, and PD. The
comparators are clocked by the sartimers and answer through the ready cells,
so the search is asynchronous, and the amplification window is whatever the
search leaves before the CLK fall.

Equations
---------

Times below are in seconds and voltages are differential unless a side (P or
N) is named. Every name in ``monospace`` is a parameter of the file.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Block
     - Equation
     - Parameters
   * - sampling
     - Each bottom plate tracks its side's input from BOOT's rise (t0) to
       TOP1's fall (ts) as a first-order network,
       V(ts) = Vin(ts) + (V(t0) - Vin(t0)) exp(-(ts - t0) / ``sample_tau``),
       with the input's movement filtered the same way. The top plates then
       hold Q = sum Ci (VCM - Vi) + Cp VCM. A Gaussian draw of
       ``sample_noise`` / sqrt(2) is added to each side's input.
     - ``sample_tau``, ``sample_noise``
   * - cdac1, cdac2
     - Every unit has its own capacitance. While HOLD is high, group k of
       side P is on VREFP for UP[k], on VREFN for DN[k] and on VCM
       otherwise, side N is mirrored and the dummy stays on VCM. Each top
       plate is Vtop = (Q + sum Ci Vi) / (sum Ci + Cp).
     - ``cdac1_p_00`` to ``cdac2_n_31``, ``cdac1_top_parasitic``,
       ``cdac2_top_parasitic``
   * - comparator
     - At each comparator clock, v = Vtop,N - Vtop,P - offset + a Gaussian
       draw of ``comp_noise``, and Q is high when v is positive, that is when
       the input lies above the DAC level. The offset is the comparator's
       trip point V(INP) - V(INN), and INP is the N top plate. The decision
       takes t = ``comp_delay`` + ``comp_regeneration_tau`` ln(1 mV / abs(v)),
       never less than half of ``comp_delay``.
     - ``comp_offset1``, ``comp_offset2``, ``comp_noise``, ``comp_delay``,
       ``comp_regeneration_tau``
   * - ready
     - A decision that would take longer than ``guard_delay`` (an exact tie
       among them) is forced at ``guard_delay`` with Q low. READY rises
       ``ready_delay`` after the decision, CLKC falls with it, and READY
       falls ``ready_width`` later, when the comparator has reset.
     - ``guard_delay``, ``ready_delay``, ``ready_width``
   * - sartimer
     - The next comparator clock comes ``settle_delay`` after the decision,
       so READY's pulse lies inside it and a decision cycle is the decision
       time plus ``settle_delay``. The first clock of a search comes
       ``start_delay`` after GO and HOLD are both high.
     - ``start_delay``, ``settle_delay``
   * - residue stage
     - The residue is Vres = (sum Ci (Vin,i - Vi)) / Ctot taken for each
       side, and the target output is ``res_gain`` (Vres + ``res_offset``),
       clipped at plus or minus ``res_swing``. From AMP's rise the output
       stays at VCM for ``res_delay``, slews at ``res_slew`` and then
       settles exponentially with ``res_tau``, the exponential starting
       where its slope equals the slew rate. On top of that the output
       falls short of the target by the target times the tail table
       ``res_tail_000``, ``res_tail_001`` and so on, interpolated, whose
       entry n holds for n ``res_tail_step`` after the time at which the
       slew alone would reach 80 % of the target. Outside the table the
       tail is zero. cdac2 samples the output at TOP2's fall, so the window
       is the real one of each conversion. Two noise draws act on it. A draw
       of ``az_noise``, taken at TOP1's fall when auto-zero ends, adds to
       Vres beside ``res_offset``, and a draw of ``res_noise`` times
       ``res_gain`` adds to the output that cdac2 samples.
     - ``res_gain``, ``res_offset``, ``res_swing``, ``res_delay``,
       ``res_slew``, ``res_tau``, ``res_tail_step``, ``res_tail_*``,
       ``az_noise``, ``res_noise``
   * - references
     - Each unit that a request switches on each side lowers VREFP - VREFN
       by ``ref_kick``, half of it on each reference, and the disturbance
       decays with ``ref_tau``. A cdac2 unit pulls in proportion to its size.
       Both searches share the references, so stage 2 disturbs stage 1.
     - ``vrefp``, ``vrefn``, ``vcm``, ``ref_kick``, ``ref_tau``
   * - logic
     - ``jurvo_ctrl`` itself. Each group of outputs is delayed by the routed
       logic's slowest edge in that group at the run's supply, as the
       converter netlist takes it from ``spice/jurvo_logic.spice``.
     - ``logic_sp``, ``logic_ampreq``, ``logic_go1``, ``logic_go2``,
       ``logic_search1``, ``logic_search2``, ``logic_code``

Every delay of the decision loop comes from the comparator deck at the run's
corner. clkgen has no block run yet, so its gate delays are not in the
parameter file. The model takes them at tt from the schematics' notes and
scales them by one flip-flop's clock to Q at the supply, so they are 1.71
times longer at ss and 0.71 times as long at ff.

.. list-table::
   :header-rows: 1

   * - Delay at tt
     - Value
     - Where it acts
   * - TRACK_DELAY
     - 0.60 ns
     - TOP1 and AZ rise 0.7 ns after the CLK fall
   * - PHASE_BUFFER
     - 0.10 ns
     - each phase's output gate
   * - NONOVERLAP
     - 0.25 ns
     - BOOT after TOP1, HOLD1 after BOOT, AMP after TOP2, HOLD2 after AMP

Running the model
-----------------

``model/run.tcl`` compiles the model with Icarus, converts a near-Nyquist sine
at 10 MS/s (CLK at 20 MHz) and at 20 MS/s (CLK at 40 MHz), measures both
records with ``python3 -m measure.spectrum`` and prints the three figures of
the model rows, followed by the shortest amplification window of the 10 MS/s
run as ``amp_min_ns``. That figure has the name and meaning of the dc16
bench's, so you can compare the two at the same corner:

.. code-block:: text

   $ tclsh model/run.tcl tests/cases/model_params_ss.txt build/model
   sndr_db = 55.1131
   sfdr_db = 62.6389
   sndr_20msps_db = 26.8227
   amp_min_ns = 46.90

It reports its progress on standard error, with the shortest amplification
window, the longest searches and the count of forced decisions, clipped
residues and unfinished stage-2 searches of each run. It exits non-zero if a
compilation, a simulation or a measurement fails, or if a figure cannot be
read. ``make model`` runs it on ``tests/cases/model_params_ss.txt`` into
``build/model``.

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``-nonoise``
     - compiles the model with ``NOISE = 0``, which turns off every noise
       draw (sampling, auto-zero, residue stage and both comparators) and
       keeps offsets and mismatch
   * - ``-levels FILE``
     - converts the DC levels of FILE (volts, one a line, ``#`` comments),
       each held for one conversion, at 10 MS/s, and prints one code a
       level as ``code_00 = N`` and so on, and ``amp_min_ns``, instead of
       the sine figures

The output folder keeps the compiled model, each run's log, each record and
its spectrum.

Using the model in your testbench
---------------------------------

The model takes its parameter file from the plusarg ``+params=FILE`` and
stops with a message that names the parameter if the file lacks a name,
repeats one, holds an unknown one or a value that is not a number. Compile
it with the logic, for example
``iverilog -g2012 -s my_tb rtl/jurvo_ctrl.sv model/jurvo_model.sv my_tb.sv``.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VINP, VINN
     - input real
     - input voltages in V (the references come from the parameter file)
   * - CLK
     - input logic
     - 20 MHz for 10 MS/s
   * - PD
     - input logic
     - power-down, high to reset
   * - DOUT[9:0]
     - output logic
     - code, two conversions late
   * - DVALID
     - output logic
     - high for one CLK period with each valid code

The module parameter ``NOISE`` (default 1) switches every noise source. The
random draws use the named seeds ``SAMPLING_SEED``, ``COMPARATOR1_SEED``,
``COMPARATOR2_SEED`` and ``RESIDUE_SEED`` (auto-zero and residue stage), so a
run repeats exactly. PD may be high from time 0,
as at power-up, or rise later, and must fall at least 1 ns before a CLK
rise. In simulation the logic sees PD 1 ps after time 0, so a PD that starts
high still resets it. The first sampling edge is then the fourth CLK
rise. The model sees the input only when it changes, so drive a moving input
in steps of about 0.25 ns or less (the testbench's step), on a grid that
keeps the same phase to CLK.

``model/jurvo_model_tb.sv`` is such a testbench. It takes these plusargs:

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - ``+record=FILE``
     - none
     - file for the codes, one a line
   * - ``+clock_mhz=F``
     - 20
     - CLK frequency (the sample rate is half of it)
   * - ``+points=N``, ``+cycles=M``
     - 4096, 2039
     - a coherent sine of M cycles in N samples at -0.2 dBFS; M must be odd
   * - ``+levels=FILE``
     - none
     - DC levels instead of the sine

It skips four valid codes after the release before it records, and it stops
with an error if a code is unknown or the codes do not come in time.

The parameter file
------------------

A parameter file holds one ``name = value`` a line in SI units, with ``#``
starting a comment. Every name below must appear exactly once.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Name
     - Meaning
   * - ``corner``, ``sample``
     - labels for the report (sample 0 for nominal devices)
   * - ``vdd``, ``vrefp``, ``vrefn``, ``vcm``
     - supply and references of the corner, V
   * - ``cdac1_p_00`` to ``cdac1_p_31``, ``cdac1_n_00`` to ``cdac1_n_31``
     - stage-1 units as drawn, F: 16 units of bit 4 (00 to 15), 8 of bit 3
       (16 to 23), 4 of bit 2 (24 to 27), 2 of bit 1 (28, 29), 1 of bit 0
       (30) and the dummy (31)
   * - ``cdac1_top_parasitic``
     - stage-1 top-plate capacitance to ground, each side, F
   * - ``cdac2_p_00`` to ``cdac2_n_31``, ``cdac2_top_parasitic``
     - the same for stage 2
   * - ``sample_tau``
     - time constant of the sampling network, s
   * - ``sample_noise``
     - sampled input-referred noise, V rms differential (a kT/C estimate)
   * - ``comp_offset1``, ``comp_offset2``
     - trip point of each comparator, V(INP) - V(INN) at which Q changes, V
   * - ``comp_noise``
     - comparator input-referred noise, V rms (an estimate for a clocked
       circuit)
   * - ``comp_delay``, ``comp_regeneration_tau``
     - decision time at 1 mV, and its growth for each e-fold drop in input, s
   * - ``start_delay``
     - GO and HOLD high to a search's first comparator clock, s
   * - ``settle_delay``, ``guard_delay``
     - decision to the next comparator clock, and the guard's forcing time
       after the clock, s
   * - ``ready_delay``, ``ready_width``
     - decision to READY's rise, and READY's high time, s
   * - ``res_gain``, ``res_offset``
     - residue stage closed-loop gain, and its input-referred offset in V
   * - ``res_slew``, ``res_tau``, ``res_delay``, ``res_swing``
     - output slew rate (V/s), main pole's time constant (s), dead time (s)
       and largest differential output (V)
   * - ``res_tail_step``, ``res_tail_000`` and on
     - spacing of the tail table (s), and its entries, each a fraction of the
       target that the output is short by (negative when it overshoots)
   * - ``az_noise``
     - auto-zero kT/C, the noise that auto-zero leaves on C_AZ, referred to
       the stage-1 input, V rms differential (from .noise, an estimate for a
       clocked circuit)
   * - ``res_noise``
     - the residue stage's own noise in the output that cdac2 samples,
       divided by ``res_gain`` to refer it to the stage-1 input, V rms
       differential (from .noise, an estimate for a clocked circuit)
   * - ``ref_tau``, ``ref_kick``
     - reference settling time constant (s), and the dip of VREFP - VREFN for
       each unit switched on each side (V)
   * - ``logic_*``
     - delay from the logic's launching edge to its outputs (s): SP, AMPREQ,
       GO1, GO2, UP1 and DN1 (``search1``), UP2 and DN2 (``search2``), DOUT
       and DVALID (``code``). The characterisation reads the generated table
       ``spice/jurvo_logic.spice`` at the run's supply and adds d_cosim's
       share and the 50 ps of the netlist's bridges to each group's slowest
       rise or fall.

Test parameter files
--------------------

The files in ``tests/cases/`` exercise the model without block runs. They
are test inputs, not characterised figures. ``tests/cases/model_params.tcl``
writes them, and ``make model-params`` runs it again. Each file's header
names the source of every value.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``model_params_tt.txt``, ``model_params_ss.txt``, ``model_params_ff.txt``
     - mismatch sample 1 at each corner
   * - ``model_params_ss_2.txt``
     - mismatch sample 2 at ss
   * - ``model_params_ideal.txt``
     - an ideal converter, whose codes must equal
       floor((Vin + 0.8 V) / 1.5625 mV)
   * - ``model_params_offset_plus.txt``, ``model_params_offset_minus.txt``
     - the ideal converter with trip points of +30 and +15 mV, or -30 and
       -15 mV (stage 1 and stage 2)
   * - ``model_params_timing.txt``
     - the ideal converter with decision-loop delays of distinct sizes and
       no regeneration time

The unit capacitances follow the kit's cap_mim_m3_1 at each corner, drawn once
with the named seeds 40101 (sample 1) and 40102 (sample 2) at the kit's MIM
matching of 2.8 % um over the square root of the area, which is 0.72 % for a
3.9 um stage-1 unit and 1.4 % for a 2 um stage-2 unit. ``res_gain`` is the
extracted residue stage's 15.26 at tt, taken at every corner, and
``res_tau`` is solved from the extracted stage's residue_step settling times
at 27 C (23.8, 41.2 and 15.0 ns) with the slew rates of the ring amplifier's
current table in ``cells.rst``. The tail table holds two zeros, so the
stage settles on ``res_tau`` alone. ``settle_delay`` is the sartimer's own
figure at the corner plus 0.36 ns at tt of ready detector, clock fall and
reset, scaled with the logic delay, and ``comp_delay`` at ss is the
transistor converter's 5.35 ns stage-1 decision less that 3.6 ns. Noise,
offsets and the sampling time constant are the architecture's budget figures,
so ``sample_noise``, ``az_noise`` and ``res_noise`` hold 0.13, 0.1 and
0.1 mV. ``ref_kick`` is one unit's charge to 0.4 V on each reference, so it
dips VREFP - VREFN by twice that. In the ideal file, and in the offset and
timing files made from it, every noise parameter is zero.

``tests/test_model.py`` runs the model with noise off on the 16 DC levels of
``tests/cases/dc16_levels.txt``. With the ideal file every code must equal the
ideal transfer exactly (0 LSB tolerance). With ``model_params_ss.txt`` the
codes must lie within the specification's 2 LSB of their best-fit line. The
same file also checks that an exact tie at 0 V ends through the guard (codes
511 or 512) and that a parameter file with a missing, repeated, unknown or
unparsable name fails. The offset files convert the three levels of
``tests/cases/offset_levels.txt``, and each must give the codes worked out
by hand for its sign, which differ at every level from those of the other
sign. With ``model_params_timing.txt`` every decision takes ``comp_delay``,
so ``amp_min_ns`` must equal, within 15 ps, the window worked out by hand
from the file's delays, which counts each of them once.

Two further tests use the ideal file with one parameter changed. With
``az_noise`` or ``res_noise`` alone at 2 LSB (3.125 mV rms), the sine's
SNDR must lie within 0.5 dB of the 44.87 dB worked out from the signal power
over the quantization noise and that noise, where half or twice the noise
would give 50.6 or 38.9 dB. With ``ref_kick`` at 1 mV and no decay, the
testbench ``tests/cases/ref_kick_tb.sv`` reads the model's references after
the first request of a +0.5 V input (UP4, 16 units a side), and VREFP must be
8 mV low and VREFN 8 mV high.

What the model leaves out
-------------------------

- The CDAC switches' own RC settling. A DAC step is ideal apart from the
  reference disturbance, and VCM is never disturbed.
- How the residue stage's tail and ring depend on the size of the step. The
  tail table comes from the one +50 mV step of the residue deck (about
  0.79 V at the output) and is scaled with the target, so a small residue
  rings in proportion.
- The kT/C of cdac2's own sampling, about 9 uV rms at ss when referred to
  the stage-1 input (its kT/C over ``res_gain``).
- The bootstrap switch's input-dependent resistance, charge injection,
  comparator kickback and clock jitter.
- Leakage and power. The model draws no current.
- The gate delays of clkgen's phases at any corner other than through the
  supply's scaling above.
- PD asserted in the middle of a conversion. The logic handles it, but the
  analog state is not reset.

Results
-------

The figures below were printed by ``tclsh model/run.tcl FILE OUTDIR`` (noise
on) and ``tclsh model/run.tcl -nonoise FILE OUTDIR`` (noise off) with the test
parameter files of ``tests/cases/`` on commit a1e3559. They come from the model
with test inputs, not from characterised parameters, so they do not judge
the sndr rows. The shortest amplification window is that of the 10 MS/s run.

.. list-table::
   :header-rows: 1

   * - File
     - Noise
     - sndr_db
     - sfdr_db
     - sndr_20msps_db
     - Shortest amplification (ns)
   * - model_params_tt.txt
     - on
     - 54.91
     - 62.82
     - 54.40
     - 55.3
   * - model_params_tt.txt
     - off
     - 55.01
     - 62.71
     - 54.69
     - 55.3
   * - model_params_ss.txt
     - on
     - **54.88**
     - 62.66
     - 26.81
     - 47.0
   * - model_params_ss.txt
     - off
     - 55.03
     - 62.52
     - 26.82
     - 46.9
   * - model_params_ss_2.txt
     - on
     - 55.21
     - 63.56
     - 26.90
     - 46.9
   * - model_params_ss_2.txt
     - off
     - 55.43
     - 63.82
     - 26.89
     - 47.0
   * - model_params_ff.txt
     - on
     - 54.95
     - 62.83
     - 55.07
     - 60.1
   * - model_params_ff.txt
     - off
     - 55.09
     - 62.77
     - 55.30
     - 60.1
   * - model_params_ideal.txt
     - on
     - 61.79
     - 81.11
     - 61.68
     - 55.6

With these test inputs the model misses 55 dB at ss for sample 1 (bold) and
meets it for sample 2. Two terms of nearly equal size set the figure. Runs of
``model_params_ss.txt`` with noise off, changed as the table says, gave:

.. list-table::
   :header-rows: 1

   * - Change to model_params_ss.txt
     - sndr_db
     - sfdr_db
   * - none
     - 55.03
     - 62.52
   * - ``res_gain = 16``
     - 56.87
     - 63.22
   * - every unit of each CDAC at that CDAC's mean
     - 56.87
     - 71.13
   * - both
     - 61.71
     - 83.81

The residue stage's gain of 15.26, 4.6 % below the 16 that the correction
assumes, makes a sawtooth error of up to 0.74 LSB at every stage-1 decision
level, worth about 0.43 LSB rms. The kit's MIM matching of 0.72 % for a
stage-1 unit gives DAC level errors of about the same size, which no
redundancy corrects and which set the odd harmonics (the worst spur is the
11th). Noise at the budget's figures costs 0.1 to 0.2 dB. The settling of
the residue stage costs nothing measurable at 10 MS/s, because the tail has
decayed to about 4e-4 in the shortest window.

At 20 MS/s the ss runs fail for another reason. The logic takes each code at
the CLK fall one period after stage 2 starts, which is 25 ns at 40 MHz, while
stage 2 at ss needs up to 32.6 ns for its six decisions, so every code is
taken before stage 2 has finished (4100 of 4100). The amplification window
there is 9.4 ns against a 5.8 ns tail. With ``res_gain = 16`` and equal units
the ss figure at 20 MS/s stays at 26.8 dB. At tt and ff stage 2 finishes
within 22.9 and 17.5 ns.

The model's shortest amplification window at ss, 46.9 ns, is longer than the
44.2 ns that the transistor converter's dc16 run gave, because the model's
decisions on large inputs are faster than the 5.35 ns decision from which
``comp_delay`` was taken.

Agreement with the transistors
------------------------------

``model/agreement.tcl`` characterises the blocks at a corner with nominal
devices, converts the 16 levels of ``tests/cases/dc16_levels.txt`` on the
transistor converter (the dc16 deck, with the drawn residue stage extracted)
and in the model with its noise off, and prints the largest difference as
``max_error_lsb``. The sign-off runs it as the agreement bench of
``signoff/jurvo.toml`` at tt, ss and ff, and ``make agreement`` runs the same
bench alone through ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_error_lsb
     - Where the two differ
   * - tt
     - 0
     - nowhere
   * - ss
     - 1
     - 1 LSB at three levels, both ways
   * - ff
     - 1
     - the model 1 LSB higher at six levels

These figures come from the agreement bench in CI bc5c61d, with nominal
devices and the routed logic delays in both; the specification's limit is
1 LSB. The same bench on commit 7984c0e, before the model took the routed
delays and the finer residue tail, gave 0 LSB at ss and 2 LSB at ff, where
the transistors' codes lay 1 LSB under the model's at 14 levels (signoff sim
of the bench, outside CI).
