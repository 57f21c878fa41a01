Logic bench on the model
========================

``tests/logic/jurvo_model_bench.sv`` is a self-checking testbench for the
conversion logic, ``jurvo_ctrl``, as it runs inside the real-number model
(``model/jurvo_model.sv``). The model drives the logic with its own comparator
readies, sartimers and clock phases, so the logic sees asynchronous searches
as it does in the converter. The bench reads ``tests/cases/model_params_ideal.txt``
(ideal blocks) and compiles the model with ``NOISE = 0``. The specification's
rows logic_bench and logic_reset are judged on its two figures, ``failures``
and ``unknown_outputs``.

Running the bench
-----------------

``make logic-bench`` compiles the logic, the model and the bench with Icarus
(``iverilog -g2012``) and runs them into ``build/logic_bench``. It calls
``tclsh tests/logic/run_model_bench.tcl OUTDIR``, which you can also run
yourself. Without an argument the script writes into ``$SIGNOFF_DIR`` when the
sign-off runs it, and into ``build/logic_bench`` otherwise.

.. code-block:: text

   $ make logic-bench
   failures = 0
   unknown_outputs = 0

The script passes each case's progress to standard error as the bench prints
it. It exits non-zero if the compilation or the simulation fails, if the run
takes more than 600 s, or if the bench does not end with exactly the two
figure lines. A failed check does not stop the run. It is counted in
``failures``, which the sign-off judges. In ``signoff/jurvo.toml`` the script is
the command bench ``logic_bench``, with no corners, and
``signoff sim signoff/jurvo.toml logic_bench`` runs it alone.

What the bench checks
---------------------

Between the inputs that a case queues, the bench converts filler inputs from a
seeded random draw, and every code that DVALID marks is checked.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Rule
   * - codes
     - The code at each sampling edge belongs to the sample taken two
       sampling edges earlier. It must equal
       clip(floor((Vin + 0.8 V) / 1.5625 mV), 0, 1023). An input within
       1 uV of a code boundary may give either code next to that boundary.
       Where the metastability guard forced decisions, the expected code is
       that of both searches with those decisions low.
   * - strobe
     - 1 ns after every CLK rise, DVALID must be high at each sampling edge
       from the third after a release, and low at every other rise. DOUT may
       change only within 1 ns after a sampling edge, and DVALID within 1 ns
       after a CLK rise.
   * - sampling
     - The model takes a sample at each sampling edge and at no other CLK
       rise.
   * - power-down
     - The logic's outputs are low 10 ps after PD rises, DOUT and DVALID 1 ns
       after it. All stay low while PD is high, and after a release until CLK
       runs again.
   * - wake-up
     - The first sampling edge is the fourth CLK rise after the release, or
       the fourth or fifth when the release falls on a rise.
   * - guard
     - An exact tie must end through the guard, with the code 511 or 512. A
       stopped stage-1 comparator must have all five decisions forced, and a
       stopped stage-2 comparator at least its first.
   * - CDACs
     - UP and DN are never high together on one bit.
   * - unknown outputs
     - From 1 ns after PD first rises, every change of an output and every
       CLK edge adds the number of X or Z bits among the logic's 35 output
       bits (SP, AMPREQ, GO1, GO2, UP1, DN1, UP2, DN2, DOUT, DVALID) and the
       model's DOUT and DVALID. The bench runs twice. The first run starts
       with PD low and raises it at 2 ns with CLK stopped. The second starts
       with PD high from time 0 and CLK running, which gives the logic no PD
       edge at all, and counts from 1 ns.
   * - completion
     - Each case waits for all of its queued codes, for a bounded number of
       conversions, and a missing code is a failure. A watchdog at 1.5 ms of
       simulated time counts a failure and prints the figures if the
       sequence has not finished.

Cases
-----

The 16 levels below are those of dc16 (-0.78 to +0.78 V in steps of 104 mV),
queued so that each follows a large step. CLK is 20 MHz unless the case says
40 MHz, and PD is released a quarter period after a CLK rise unless the case
places it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - Case
     - Name
     - What is driven
   * - 1
     - power-up
     - PD rises at 2 ns with CLK stopped, then CLK starts and PD is released.
       16 levels follow.
   * - second run
     - power-up, PD high from time 0
     - PD is high from time 0 with CLK running, and outputs must be known and
       low at 1 ns. PD is released after three CLK rises, and 16 levels
       follow. The logic's registers see PD 1 ps after time 0 in
       simulation, because an asynchronous reset already high at time 0
       gives Icarus no edge (``rtl/jurvo_ctrl.sv``). With the logic as it was
       before that, this run gave 10 failures and 2026 unknown outputs.
   * - 2, 21
     - every code
     - the centre of each of the 1024 codes, alternating between the low and
       high halves, at 20 and at 40 MHz
   * - 3, 22
     - stage-1 thresholds
     - 1 mV either side of each of the 31 stage-1 decision levels
   * - 4
     - code boundaries
     - 0.05 LSB either side of 64 boundaries drawn with a fixed seed
   * - 5, 23
     - range ends
     - plus and minus 0.78, 0.8 - 16.5 LSB, 0.8 - 1.6 LSB, 0.8 - 0.4 LSB,
       0.8, 0.8001, 0.81, 0.9, 1.0 and 1.2 V, which must give codes 0 and
       1023 at the ends and never a wrapped code
   * - 6, 24
     - exact tie
     - 0 V differential, which ties the first stage-1 decision
   * - 7
     - late decisions
     - comparator delay 0.2 ns short of the guard for the 16 levels and the
       stage-1 thresholds, so every decision ends late
   * - 8
     - stage-1 comparator never answers
     - for every other conversion, each stage-1 decision is forced by the
       guard, and the conversions in between must be exact
   * - 9
     - stage-2 comparator never answers
     - the same for stage 2, whose first four decisions are forced
   * - 10, 11, 25, 26
     - PD in a search, CLK running
     - PD rises after two stage-1 or three stage-2 decisions, is held for
       three CLK rises and released. 16 levels follow.
   * - 12, 13
     - PD in a search, CLK stopped
     - CLK stops high at the sampling edge or low at the stage-2 sampling
       edge, PD rises in the search, is held for 200 ns and released, and CLK
       starts 200 ns later. 16 levels follow.
   * - 14 to 19
     - PD release near an edge
     - release 20 ps before, on and 20 ps after a CLK rise, and the same for
       a CLK fall. 16 levels follow each.
   * - 20
     - 40 MHz
     - CLK changes to 40 MHz in power-down. 16 levels follow.

Signals reached inside the model
--------------------------------

The model has no port for the faults and the state that the bench needs, so
the bench reaches them by hierarchical reference.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Signal
     - Use
   * - ``dut.comp_delay``
     - set to 1 s so that a comparator never answers and each decision ends
       through the guard at ``guard_delay`` with Q low, or to 0.2 ns short of
       ``guard_delay`` for late decisions
   * - ``dut.ready1``, ``dut.ready2``, ``dut.forced_decisions``
     - which decisions the guard forced
   * - ``dut.sp``, ``dut.hold_seen``, ``dut.conversions``
     - sampling edges, the start of each search, and the samples taken
   * - ``dut.ctrl`` ports, ``decided2``, ``done2``
     - the logic's outputs and the state of the stage-2 search

Both comparators of the model share ``comp_delay``, so the bench raises it
only while one stage decides. A stopped stage-2 comparator is released when
the next stage-1 search starts, which leaves two of its six decisions
unforced at 20 MHz. A control that stops each comparator on its own would
let the bench force all six.

The model's count of codes taken before stage 2 finished also counts the CLK
falls in power-down and in wake-up, so the bench does not print it.

Results
-------

The runs below were made on commit 5aea3dc. The fault run used a copy of
that commit with ``tests/faults/correction_offset_15.patch`` applied. CPU time
is user and system time of the whole command.

.. list-table::
   :header-rows: 1
   :widths: 34 42 8 8 8

   * - Run
     - Command
     - failures
     - unknown_outputs
     - CPU (s)
   * - clean
     - ``make logic-bench``
     - 0
     - 0
     - 12.7
   * - sign-off bench alone
     - ``signoff sim signoff/jurvo.toml logic_bench --out OUT -j 1``
     - 0
     - 0
     - 9.4
   * - planted fault
     - ``tclsh tests/logic/run_model_bench.tcl OUT`` in the patched copy
     - 2748
     - 0
     - 12.4

The sign-off run judged both rows, logic_bench and logic_reset, as met. The
clean run converted 2819 samples, with 92 stage-1 decisions forced by the
guard (five in each of the 16 conversions of case 8, and the first decision
of each of the 12 ties) and 64 stage-2 decisions (four in each of the 16
conversions of case 9). Every case failed under the planted fault, which
turns each code between the clips one LSB high. The sign-off's own fault
check (``signoff run --only faults``) was not run.

The second run, with PD high from time 0, came later and is not in these
tables. On the working tree that added it (the logic with PD reaching its
registers 1 ps after time 0), ``tclsh tests/logic/run_model_bench.tcl OUT``
gave 0 failures and 0 unknown outputs in both runs, 27 cases in all.

On commit 6f9ba12, which clocks each decision register through a clock gate,
``make logic-bench`` checked the same number of codes in every case as the
table below, with 0 failures and 0 unknown outputs (11.5 s of CPU). The
sign-off bench and the fault run were not repeated on that commit.

.. list-table::
   :header-rows: 1
   :widths: 6 58 12 12 12

   * - Case
     - Name
     - Codes checked
     - Failures
     - Failures with the fault
   * - 1
     - power-up, PD rises at 2 ns with CLK stopped, 20 MHz
     - 19
     - 0
     - 19
   * - 2
     - every code at its centre, 20 MHz
     - 1027
     - 0
     - 1026
   * - 3
     - stage-1 thresholds 1 mV either side, 20 MHz
     - 65
     - 0
     - 65
   * - 4
     - code boundaries 0.05 LSB either side, 20 MHz
     - 131
     - 0
     - 131
   * - 5
     - range ends and beyond them, 20 MHz
     - 23
     - 0
     - 10
   * - 6
     - exact 0 V tie, 20 MHz
     - 17
     - 0
     - 9
   * - 7
     - late decisions, comparator 0.2 ns inside the guard, 20 MHz
     - 81
     - 0
     - 81
   * - 8
     - stage-1 comparator never answers, 20 MHz
     - 35
     - 0
     - 35
   * - 9
     - stage-2 comparator never answers, 20 MHz
     - 34
     - 0
     - 33
   * - 10
     - PD in a stage-1 search with CLK running, 20 MHz
     - 17
     - 0
     - 17
   * - 11
     - PD in a stage-2 search with CLK running, 20 MHz
     - 18
     - 0
     - 18
   * - 12
     - PD in a stage-1 search with CLK stopped high, 20 MHz
     - 17
     - 0
     - 17
   * - 13
     - PD in a stage-2 search with CLK stopped low, 20 MHz
     - 18
     - 0
     - 18
   * - 14
     - PD released 20 ps before a CLK rise, 20 MHz
     - 18
     - 0
     - 18
   * - 15
     - PD released on a CLK rise, 20 MHz
     - 18
     - 0
     - 18
   * - 16
     - PD released 20 ps after a CLK rise, 20 MHz
     - 18
     - 0
     - 18
   * - 17
     - PD released 20 ps before a CLK fall, 20 MHz
     - 18
     - 0
     - 18
   * - 18
     - PD released on a CLK fall, 20 MHz
     - 18
     - 0
     - 18
   * - 19
     - PD released 20 ps after a CLK fall, 20 MHz
     - 18
     - 0
     - 18
   * - 20
     - CLK changed to 40 MHz in power-down
     - 19
     - 0
     - 19
   * - 21
     - every code at its centre, 40 MHz
     - 1027
     - 0
     - 1026
   * - 22
     - stage-1 thresholds 1 mV either side, 40 MHz
     - 65
     - 0
     - 65
   * - 23
     - range ends and beyond them, 40 MHz
     - 23
     - 0
     - 11
   * - 24
     - exact 0 V tie, 40 MHz
     - 10
     - 0
     - 6
   * - 25
     - PD in a stage-1 search with CLK running, 40 MHz
     - 17
     - 0
     - 17
   * - 26
     - PD in a stage-2 search with CLK running, 40 MHz
     - 17
     - 0
     - 17
