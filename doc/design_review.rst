Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and again later from the plan alone. Each finding
below is a failing case that was worked through the plan, with its fix and the
run that now covers it. Runs named here are benches of ``signoff/jurvo.toml``
unless the table says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both top plates float at VCM after bottom-plate sampling, so the first
       comparison sees 0 V for every input. With +0.6 V in and a wrong first
       decision stage 2 clips and the code is 527 instead of 896.
     - serious
     - After the input switches open, clkgen raises HOLD1 and every bottom
       plate goes to VCM. The first comparator clock waits for the sartimer's
       settle delay after HOLD1.
     - dc16 at every corner (levels at -52 and +52 mV lie 2 mV from a
       stage-1 threshold), and the vcm_step bench, which measures the top
       plates against -Vin at the first comparator clock.
   * - R2
     - At ss and -40 C a decision takes about 4.3 ns, so a 10 MHz clock at
       50 % left 26 ns of amplification against 30 ns of settling.
     - serious
     - CLK runs at 20 MHz. Search and amplification share three half
       periods (75 ns) and tracking takes the fourth. The settle delay is a
       replica of the CDAC's switch and unit RC.
     - dc16, which prints the longest search (search_max_ns) and the
       shortest amplification window (amp_min_ns) at each corner, and the
       linearity rows.
   * - R3
     - A guard at 9 ns turns one stuck decision into 6 ns of lost
       amplification, and a noiseless run at exactly 0 V ties on every
       conversion.
     - moderate
     - The ready cell raises FORCE about 2 ns past the nominal decision
       time, and FORCE pulls the comparator to a decision.
     - the tie bench: the converter at exactly 0 V differential, tt, nominal
       devices, every valid code 511 or 512.
   * - R4
     - A stage that just meets 0.1 % in 30 ns still moves 1.7 mV in the last
       5 ns of a 30 ns window, and a settling bench whose window ends at
       30 ns can never report more than 30 ns.
     - serious
     - residue_step uses a 45 ns window. residue_loop holds amplification
       for 150 ns and auto-zero for 100 ns and measures the last 10 ns of
       each.
     - residue_step and residue_loop at every corner and at -40, 27 and
       85 C.
   * - R5
     - With its output tied to its input the whole ring amplifier sees 19
       times the loop gain of amplification, so a dead zone wide enough for
       auto-zero is far too wide for amplification.
     - moderate
     - Only the first stage is auto-zeroed, with the triode-PMOS loop
       setting its common mode. Stages 2 and 3 stay parked, and the CMFB
       refreshes in that phase.
     - residue_loop (auto-zero window) and residue_start.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The stability figure measured the differential output alone. A CMFB
       or first-stage common-mode limit cycle moves both outputs together
       and passes unseen.
     - serious
     - residue_loop's ripple_mv is the largest of the differential and the
       common-mode peak-to-peak, for the outputs over the last 10 ns of
       amplification and for the first stage (its auto-zeroed inputs and its
       outputs) over the last 10 ns of auto-zero.
     - residue_loop, and the measurement tests, which feed a common-mode
       oscillation under a quiet difference.
   * - C2
     - The settling row is the extracted stage's, but a configuration of
       kind models judges the schematic. A schematic that settles in 28 ns
       can pass while the drawn stage takes 34 ns.
     - serious
     - The residue stage gets a configuration of kind analog when it is
       drawn, with residue_step on its extracted netlist. Until then the
       settling figure is marked as the schematic's, and the extracted row
       stands in signoff/pending.
     - open: listed in signoff/pending until the layout exists.
   * - C3
     - PD's release can be taken one CLK period early or late, which moves
       the sampling instant by half a sample from one line to the next, and
       a receiver on the 20 MHz CLK that reads DVALID as a level takes every
       code twice.
     - moderate
     - DOUT and DVALID change only on the sampling CLK rise, DVALID is high
       for one CLK period per code, and the datasheet gives PD's set-up time
       to CLK and the sampling edge counted from its release.
     - the logic testbench (strobe pattern, latency, and sampling at the
       fourth CLK rise after the release) and the wakeup bench.
   * - C4
     - PD is the only reset. If the supply rises with PD low, the flops
       clocked by READY can start in a state that requests no comparator
       clock, and the converter never starts.
     - serious
     - Each stage's sampling edge clears its search state from the CLK
       side, so no state survives a conversion. The port table says that PD
       must be high at power-up.
     - the logic testbench, which stops the readies in the middle of
       searches and checks the conversions that follow. A random power-up
       state is not simulated, because Icarus starts every register unknown
       and the testbench raises PD first.

Review of the first converter
-----------------------------

The first converter was run whole, and the dc16 deck was rerun at ss with
mismatch sample 1 and the stage-1 nodes saved (top plates, CLKC1, TOP1, BOOT,
HOLD1). That rerun gave 23.7 LSB of INL, with the code of -0.676 V at 112
against 79 at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - dc16 at ss, sample 1: at the second to fifth stage-1 clocks of every
       conversion the top-plate difference still moved 2 to 25 mV in the
       last 0.5 ns (25.1 mV at the second clock of -0.78 V, 24.5 mV for
       -0.676 V after +0.78 V), and 4 to 6 mV at the first clock. The
       bottom-plate VCM switches, with gates at VDD, are near threshold at
       VCM at ss, so every step relaxed with about 1 ns, and the settle delay
       gave a step 1 to 1.6 ns.
     - serious
     - The VCM switches of every CDAC slice are low-threshold NMOS with
       gates boosted to about VCM + VDD. The settle delay comes from a poly
       resistor and a MIM capacitor with a low-threshold detector (about
       3.0 ns at ss and 1.9 ns at ff), and the first clock waits about 1 ns
       more at ss.
     - dac_settle (largest movement before a stage-1 clock, 1 mV) at every
       corner, vcm_step, and linearity at ss.
   * - F2
     - dc16 at ss, sample 1: at each sampling edge the top-plate difference
       was 33 to 56 mV and still falling (-134 mV 10 ns before the edge,
       -63.5 mV 2 ns before, -54.4 mV 0.3 ns before, for -0.676 V after
       +0.78 V). The top-plate switches to VCM, a transmission gate with
       gates at VDD and VSS, have 32 and 56 kohm um at VCM there, so the top
       plates settled with about 9 ns in 24 ns of tracking.
     - serious
     - Each top plate has a 4 um low-threshold NMOS to VCM with its gate
       boosted to about VCM + VDD (about 250 ohm at every corner). The top
       plates now settle in about 10 ns, and the top switch still opens
       0.3 to 0.6 ns before the input switches.
     - sample_error (top plates after a full-scale step against a settled
       input, 0.78 mV referred to the input) at every corner, and linearity
       at ss.
   * - F3
     - residue_step at ss: 42.9 ns at -40 C and 32.8 ns at 85 C against
       30 ns. At 1.62 V and -40 C stage 1's trip point is near 0.6 V, so
       every regular PMOS with its gate there is barely on, and stages 1
       and 2 carried a tenth of their tt current. The output slewed at
       about 25 mV/ns for 40 ns.
     - serious
     - Low-threshold PMOS (0.35 um) wherever a gate sits at the trip point,
       no header in the stage-1 and stage-2 stacks, and a third stage of the
       stage-2 device types so its dead zone tracks stage 2. Stage currents
       and slew rate before and after are tabled in ``cells.rst``. The
       schematic settles in 31.4 ns at ss and -40 C and the extracted stage
       still misses there (see ``signoff/pending``).
     - residue_step, residue_loop and residue_start at every corner and
       temperature, on the extracted stage.
   * - F4
     - One CI run took 285 core-minutes (47 minutes on 8 cores). On a
       2-core machine that is over the 120 minutes CI allows.
     - serious
     - The tie, power and wake-up decks end once their figures are taken
       (0.78, 0.85 and 1.08 us), the residue benches use a 0.1 ns step
       (the settling figure moved by 0.002 ns at tt), and the sign-off runs
       on half the cores, because a converter run cost 9 minutes of CPU on a
       quiet machine and 16 with every core busy. Restoring ngspice's usual
       truncation tolerance of 7 in the converter decks cut a dc16 run at tt
       from 24.5 to 10.5 CPU minutes but moved the INL at ff with mismatch
       sample 1 from 0.71 to 2.04 LSB, so it was not kept (``failures.rst``).
       Still open, listed as ci_cpu_time in ``signoff/pending``.
     - the CPU time that ``make signoff`` prints after each configuration
       (budget 200 core-minutes).
   * - F5
     - residue_loop gave 0.72 mV against 0.8 mV and residue_start 19.5 ns
       against 20 ns at ss and -40 C, so a layout parasitic or the second
       mismatch draw could push either over.
     - moderate
     - The redesign of F3. On the extracted stage at ss and -40 C the
       ripple is 0.008 mV and the start-up 14.2 ns (25 % margin is 0.6 mV
       and 15 ns).
     - residue_loop and residue_start on the extracted stage, every corner
       and temperature.

Review of the changed plan
--------------------------

The changes made for F1 to F5 (boosted VCM switches, an RC settle delay, a
latched READY, the ring amplifier's low-threshold PMOS and headers, PMOS of
at least 0.18 um, the new project rows and the shorter decks) were reviewed
by reading the specification, the first plan and a summary of the changes,
and by small kit-device decks. Findings marked open stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At 11 core-minutes per simulated microsecond of converter, seven
       dc16 runs, the power, wake-up and tie decks and the two new benches
       come to about 250 core-minutes before the residue runs.
     - serious
     - As F4. Still open: the CI run of commit 69ca2bb took 236.9
       core-minutes (62 minutes on 8 cores), listed as ci_cpu_time in
       ``signoff/pending``.
     - the CPU time printed by ``make signoff``.
   * - G2
     - Stage 1 runs for 80 % of a conversion and stages 2 and 3 for 55 %,
       so the ring amplifier alone is about 0.62 mW at tt against its
       0.55 mW share, and the total about 0.94 mW against 1.0 mW. If R_B's
       lower end rose while the stage is parked, the third stage would draw
       far more.
     - moderate
     - The active_power row on the extracted stage gives the real total,
       parked third stage included.
     - active_power at tt.
   * - G3
     - A limit on the movement in the last 0.5 ns before a clock admits a
       settling error of 1 mV / (exp(0.5 / tau) - 1): 1.5 mV for a 1 ns tail
       and 9.5 mV for a 5 ns reference tail. The boosted switch is also
       1.55 times slower at ss and 85 C than at ss and -40 C, and neither
       new row runs there.
     - moderate
     - open: measure the error against the settled value, and run both rows
       at ss and 85 C. The crossed-corner runs cover ff at 1.62 V, sf and
       fs.
     - dac_settle and sample_error at the crossed corners (``corners.rst``).
   * - G4
     - With a forced decision and the res_high_po delay 6.4 % longer at
       85 C, the shortest amplification window at ss can fall to about
       44 ns, under the 45 ns that residue_step assumes.
     - moderate
     - open: dc16 prints the shortest window at ss and -40 C only.
     - dc16 (amp_min_ns) at every corner.
   * - G5
     - pfet_01v8_lvt at 0.35 um leaks 205 nA/um at ff and 85 C, more than
       the 0.15 um PMOS that the leakage rule bans, and the ring amplifier
       uses it.
     - moderate
     - Measured rather than changed: at ff and 85 C the ring amplifier
       draws 0.46 uA from VDD and passes 0.26 uA into VCM (breakdown in
       ``cells.rst``), above its 0.4 uA budget line, while the converter
       draws 0.88 uA against the 2 uA limit.
     - powerdown at ff and 85 C.
   * - G6
     - At ff the boosted gate rises to 2.78 V while a bottom plate is still
       at 0.4 V, so the gate-drain voltage exceeds 2.05 V for 0.12 to
       0.29 ns at every turn-on. The boosters' own devices and the
       switches of both bootstrap cells also see more than VDD at each
       boost.
     - minor
     - open: bound the transient in the cell notes or limit the boost.
     - none yet (the sign-off does not check voltages across devices).
   * - G7
     - The wake-up deck enters power-down from idle only. A power-down
       asserted in the middle of a search, with READY latched and the
       booster capacitors charged, is never simulated.
     - minor
     - The wakeup deck powers down a second time 10 ns after a sampling
       edge, in the middle of the stage-1 search, for 100 ns. The first
       code after that release must meet the wake-up limits (project rows
       wakeup_after_search_time and wakeup_after_search_error). At ss it
       came 390.9 ns after the release, 1 LSB from the settled code
       (signoff sim of the wakeup bench at ss).
     - wakeup at every corner.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ss and -40 C the comparator's keeper held GO near 0.6 V against
       reset and FORCE, so after a tie or at power-up the cell stopped
       deciding.
     - serious
     - Keeper off in reset and on FORCE.
     - the comparator_release rows
