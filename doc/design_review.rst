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
     - open: with the routed logic timing dc16 gives 42.94 and 43.14 ns at
       ss (mismatch samples 1 and 2, CI bc5c61d). Listed as review_g4.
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
     - Mended in commit 49e56f8. M10 (0.6/0.15 um, its gate on an inverter
       of X) ties CBN to VCM or VIN once M3 conducts, and the bootstrap
       cells' M2 has its own inverter of EN, so CBN falls to at most -0.10 V
       in place of -0.54 V. No device of the boosters and bootstrap cells
       then has more than 2.075 V between gate and source or drain at ff
       (under VDD + 0.1 V), 1.902 V at tt (0.01 ns a conversion above 1.9 V)
       and 1.77 V at ss (0.01 to 0.03 ns a conversion above 1.72 V), and no
       VCM or top-plate switch more than 1.79 V, from copies of the
       dac_settle deck with the terminals saved and measure/oxide_stress.py
       (the Cells and phases document, section Gate-oxide stress of the
       boosted switches). The boosted VCM gates peak 17 to 62 mV lower.
       Still open: the small new inverter that drives M2 lets ENM overshoot
       VDD by 0.15 V at ss, and the kit documents only a 1.95 V range in
       which its models are valid.
     - none in the sign-off. measure/oxide_stress.py and its tests give the
       figures from a deck with the nodes saved.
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

Review of the drawn residue stage, the model and the logic
----------------------------------------------------------

The project at commit a317e37 was read and run again. The residue stage was
rerun at ss and tt at -40 C on its extracted layout and on its schematic, with
diagnostic variants that are experiments only. The layout was extracted net by
net, the model bench was rerun at ss with both samples, and the routed logic
was timed again. The state of each fix below was then taken by reading the
project at commit 9790909 and its history. No run was repeated for that.
M1, M2, M3, M5, M6 and L3 were fixed after that, and their rows give the fix
and the runs that cover it.
Findings marked open stand in ``signoff/pending`` under the key that the Fix
column names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - residue_step at ss and -40 C settles in 42.0 ns on the extracted stage
       and in 32.5 ns on the schematic with its wire loads, against 30 ns.
       After the slew the differential output rings with a half-period of 3 ns
       on the schematic and 5 to 6 ns extracted. The drawn devices with every
       wiring capacitor removed still give 35.9 ns, so the wiring is not the
       main cost.
     - serious
     - open: commit e474e5a adds 250 um res_high_po chains from AP to AN and
       from BP to BN, which damp the ring at cold (lobes after 20 ns of about
       25 mV in place of 50 mV). The extracted stage now gives 40.40 ns at ss
       and -40 C and meets 30 ns at every other corner and temperature, with
       29.57 ns at ss and 85 C, and the step at ff and 85 C falls from 766.8
       to 764.2 mV. Shorter chains settled faster at cold in scratch runs but
       made ss and 85 C miss. Listed as residue_settling in signoff/pending.
     - residue_settling in signoff/resamp.toml and signoff/jurvo.toml, with
       residue_stability and residue_startup, at every corner and at -40, 27
       and 85 C. No row holds the 25 % margin of 22.5 ns.
   * - V2
     - On the extracted stage at ss and -40 C stage 1 turns on 3.5 ns after
       AMP, because EN comes through a slow gate chain. Until then O1 is parked
       at VDD and the output common mode rises from 0.80 to 1.04 V, then rings
       with a period of about 13 ns. With a zero residue that ring alone keeps
       the output outside 0.8 mV until 42.4 ns.
     - serious
     - fixed in commit c92f71f: stage 1 has equal foot switches on AMP and
       AZ and its O1 park is a series pair on AMP and AZ, so it starts with
       AMP, and stages 2 and 3 follow AMP through two and three inverters
       (AMPD, AMPDB). The common-mode peak on the extracted stage fell from
       1.058 to 0.825 V at ss and -40 C, 1.186 to 0.906 V at tt and 27 C and
       1.363 to 1.082 V at ff and 85 C. settle_ns at ss and -40 C went from
       42.01 to 43.59 ns, because the sooner slew overshoots into the poorly
       damped ring of V1.
     - residue_step prints cm_peak_v and cm_end_v beside settle_ns (the
       Ring amplifier start section of the Cells document).
   * - V3
     - The layout script draws M1PP and M1PN as four 4 um fingers against one
       16 um finger in the schematic, and M1T, M3P, M1N, M1C, M1S and M2F as
       pairs. LVS merges parallel devices and compares total width, so it
       passes, and it would pass a pair of 3.5 and 2.5 um in place of 3 and 3
       um too. The schematic split the same way settles in 42.3 ns at ss and
       -40 C against 32.5 ns.
     - serious
     - fixed in commit 8938e9c: the schematic holds every drawn device,
       dummies included, under the layout table's name with its W, L and
       fingers. The schematic without wire loads gives 40.86 ns at ss and
       -40 C against 43.59 ns extracted.
     - make layout compares every device that the layout script draws with
       the schematic's instance of the same name, model, W, L and fingers,
       and the planted fault uneven_input_halves (3.5 + 2.5 um, which LVS
       passes) must fail it. narrow_input_half still covers LVS.
   * - V4
     - layout/resamp.tcl is 838 lines for one cell, and about 400 of them are
       general machinery. It holds a slot placer, automatic well grouping, a
       two-pass dry run, searches over free columns, a bridging loop over every
       net, track packing and shield insertion.
     - serious
     - open: the script is now 967 lines with the damping banks of commit
       e474e5a, and still has procedures such as free_pair,
       overlaps and track_y. About 300 lines are intended, with procedures for
       a transistor, a resistor, a MIM unit and a tap ring, a placement table
       of one half, an explicit list of wire segments for each net and one
       mirror. Listed as review_v4.
     - none yet. DRC, LVS and the extracted residue rows would catch a rewrite
       that breaks the cell, but nothing checks the script's size or structure.
   * - V5
     - The cell is 134.6 by 92.7 um, and two routing channels of 26 and 24
       tracks with twelve shield tracks take 40.6 um of its height. Every clock
       runs the full width. G1P carries 41.8 fF, O1P 39.2 fF, AP 15.5 fF and BP
       22.2 fF extracted, against 1 to 6 fF in the schematic.
     - moderate
     - open: the floorplan is unchanged. The rows are to face one analog
       channel of about 14 tracks with no clock and no shield, with the clocks
       in outer channels and the MIM array on the PMOS side. That gives an
       estimated 14 fF on G1 and O1 in about 100 by 75 um. The residue_settling
       entry of signoff/pending names a tighter floorplan as still to be tried.
     - none yet as a check. The Residue stage layout document, section
       Parasitics, tables the extracted capacitances against the schematic's
       estimates, but no row limits them.
   * - V6
     - RBP and RBN lie about 80 um apart, each with a dummy on its outer side
       only, and AP needs a 25 um bridge to reach its resistor. The MIM array
       is built from three unit sizes and its dummy ring is open along the
       bottom. TOPP couples 2.45 fF into VOUTP, which is 3.7 % of Cf. Each
       n-well ring has one contact, and the control gates share the wells of
       the input pair.
     - moderate
     - open: layout/resamp.tcl still places RBP and RBN at slots -16 and 16
       with the dummies RDP and RDN outside them, and C_AZ, Cf and the CMFB
       units at 11, 3.9 and 5.5 um. R_B is to be a matched pair with dummies on
       both sides, the capacitors one unit size in one array with a closed
       dummy ring, the rings strapped with rows of contacts and the control
       gates in a ring of their own. Listed as review_v6.
     - LVS and the extracted residue rows, which see its effect on settling but
       not the matching itself.
   * - V7
     - At ss and -40 C every trial on the extracted stage still rang and
       settled in 36.8 to 43.7 ns. The trials covered wider stage-2 tails, R_B
       of 3 to 24 um, wider third-stage gates, a stage-2 tail set by a
       resistor, a dead-zone regulation loop, output-to-gate capacitors, a
       diode from VDD to A and stage 2 at its tt current. The ring follows the
       output stage switching in and out of its dead zone with an output
       common-mode swing of 0.75 to 0.94 V. What sets its period of about 10 ns
       was not found.
     - serious
     - The residue_loopgain deck now measures the loop gain by Middlebrook's
       voltage and current injection at both summing nodes (make loopgain,
       not in CI). On the extracted stage at ss and -40 C the loop crosses
       unity at 82 MHz with 19 degrees of margin in the dead zone and at
       113 MHz with -1 degree once the output stage carries 5 uA, so the
       10 ns ring is the loop's own crossover. The O1 and A poles fall from
       138 and about 200 MHz at tt to 75 and 53 to 59 MHz at ss and -40 C,
       while stages 1 and 2 gain enough gain to hold the crossover (the
       Cells and phases document, section Ring amplifier loop gain). The
       damping chains of commit e474e5a raise the edge point's margin at ss
       and -40 C to 10.9 degrees and the settled point's to 33.5 degrees
       (section Ring amplifier damping). Still open: more margin at the edge
       point at ss and -40 C. Listed under residue_settling.
     - residue_settling at every corner and temperature, and make loopgain
       (phase margin at the settled and edge points at ss and -40 C and tt
       and 27 C).
   * - V8
     - On the extracted stage at ff and 85 C the outputs end amplification at a
       common mode of 1.115 V against VCM at 0.8 V, and the step is 748.9 mV
       against 800 mV, 3.9 % low. Stage 1's auto-zero leaves O1 at 0.996 V
       while stages 2 and 3 balance at 0.917 V. A trial that brought the common
       mode to 0.936 V left the step at 0.749 V, so the gain error has another
       cause.
     - serious
     - open: a first-stage auto-zero point that matches the balance point of
       stages 2 and 3 over the corners, and enough loop gain at ff and 85 C for
       a gain within 1 % of 16, are still to be found. The gain error is listed
       as residue_gain_error in signoff/pending and the output common mode as
       review_v8.
     - residue_step prints the output common mode at the end of
       amplification (cm_end_v): 1.067 V at ff and 85 C on the extracted
       stage of commit c92f71f, against 1.115 V before. No row holds the
       residue gain.
   * - M1
     - The characterisation takes res_tau from the last exits of the 10 % and 1
       % bands, and the 1 % band of 7.8 mV is about the size of the stage's
       ringing. It gives 14.4 ns for sample 2 and 8.3 ns for sample 1 from the
       same circuit. Every residue then settles on one 14.4 ns pole and ends 42
       to 52 mV short, and the model bench at ss with sample 2 gives 53.3 dB.
       With res_tau = 1.24 ns it gives 60.9 dB, and a code-density run of the
       model finds 62 missing codes with the wrong tail and none with the
       corrected one.
     - serious
     - The residue deck lists the error of its 0.8 V step every 0.25 ns. The
       characterisation fits a main pole that leaves the 10 % band when the
       deck does, and adds the rest of the deck's error as a table
       (res_tail_*), which the model interpolates and scales with the
       residue. It fails when the fitted settling leaves the 10 % band more
       than 0.25 ns from the deck or differs from the deck's error by more
       than 0.2 % of the step after that. At ss the model's error at 44 to
       47 ns then lies within 0.15 mV of the deck's, and the model bench gives
       61.1 and 60.3 dB with samples 1 and 2 (signoff sim of the model bench
       at ss, before commit). How the ring scales with the step's size is not
       characterised.
     - sndr at ss with both samples, the characterisation's own check, and
       tests/test_characterise.py (a synthetic step with a known pole, tail
       and ring, where a doubled tau or a tail twice as slow must be caught).
       No row counts the model's missing codes.
   * - M2
     - settle_delay is measured from the decision to the next comparator clock,
       so it already holds the ready detector and the comparator reset, yet the
       model adds READY_DELAY, CLOCK_FALL and READY_CLEAR (0.62 ns at ss) on
       top. A decision then takes 5.35 ns in the model against 4.73 ns in the
       block, and the shortest window is 42.3 ns against 44.2 ns on
       transistors. READY_DELAY is 0.21 ns at ss where the comparator deck
       measures 0.94 ns, and the clkgen and sartimer delays are tt values
       scaled by 1.71.
     - serious
     - The comparator deck now also gives ready_delay, ready_width and
       start_delay, and the model places READY's rise and fall inside
       settle_delay, which runs from one decision to the next clock. The first
       clock of a search comes start_delay after GO and HOLD. Only clkgen's
       delays stay tt values scaled with the supply, because clkgen has no
       block run. At ss the model's shortest window is 45.2 and 45.9 ns with
       samples 1 and 2, against 44.2 to 44.8 ns in dc16 (CI run of commit
       beccf43). On the dc16 levels at ss the model's window is 2.2 ns
       longer than the transistors', about 1.0 ns of it in clkgen's delays
       and 1.2 ns in large-input decisions and the logic (the Model
       parameters document, section Amplification window against the
       converter). Still open, listed as model_window.
     - tests/test_model.py, where a parameter file with known delays must
       give the shortest window worked out by hand within 15 ps. The model
       bench prints amp_min_ns beside dc16's, but no row compares the two
       (review_n4).
   * - M3
     - The comparator deck returns the trip point, V(INP) - V(INN) where Q
       flips, and the model adds it to the input, so the threshold moves the
       other way. With ideal parameters and comp_offset1 = +30 mV, -0.78 V
       gives code 16 where it should give 12.
     - serious
     - The model subtracts the trip point, which keeps its meaning in the
       parameter file.
     - tests/test_model.py converts three levels with trip points of +30 and
       +15 mV and of -30 and -15 mV, each against codes worked out by hand,
       and the planted comparator fault (comparator_input_half), whose
       40 mV trip point must make sndr fail.
   * - M4
     - ngspice draws mismatch in netlist order, so the residue deck's CDAC
       units, the comparator deck's offsets and the converter's own sample N
       are three unrelated draws. The sndr row's fixed seed therefore describes
       no transistor sample that dc16 or the agreement ran.
     - moderate
     - open: each block is still characterised in a deck of its own. The Model
       parameters document, section Estimates and limits, states the
       difference. Each block is to be characterised in place in the converter
       netlist, or each instance's mismatch taken from one run. Listed as
       review_m4.
     - none yet. The agreement bench runs nominal devices only and stands
       outside the sign-off.
   * - M5
     - measure/spectrum.py accepts 64 points and takes the tone as the largest
       bin without checking it against the record's stated cycles. A
       bit-reversed record (tone found at bin 1115) and a shuffled one (bin
       604) are measured. Every arithmetic mutant that was tried was caught by
       the tests.
     - moderate
     - The measurement takes at least 4096 codes, reads the points and
       cycles from the record's header line and refuses a record whose
       largest bin is not the stated tone.
     - tests/test_spectrum.py: a 2048-point coherent record, a bit-reversed
       and a shuffled record, a tone two bins off its stated bin in both
       directions, and a header that states no tone or the wrong length, each
       of which must fail.
   * - M6
     - sample_noise is the stage-1 kT/C alone (79 uV at ss), so the residue
       stage's noise and the auto-zero kT/C are missing, which the architecture
       budgets at about 0.14 mV rms. The Real-number model document calls
       sample_noise a .noise figure and says that no characterisation exists
       yet. The reference kick is applied to each reference instead of to their
       difference.
     - moderate
     - A new .noise deck of the residue stage, with both CDACs and
       comparators as loads, gives az_noise (the noise that auto-zero leaves
       on the first-stage inputs, referred to the stage-1 input) and
       res_noise (the stage's noise in amplification), both marked as
       estimates, and the model adds them to the residue. The reference kick
       now moves VREFP - VREFN by ref_kick, half on each reference. At ss
       az_noise is 213 uV against the architecture's 0.1 mV budget, because
       C_AZ is only 0.74 of the capacitance at the first-stage inputs. The
       model bench then gave 60.4 and 59.7 dB (samples 1 and 2, CI
       ca39bf4).
     - sndr at ss, and tests/test_model.py: a sine with az_noise or res_noise
       alone at 3.125 mV rms must come within 0.5 dB of the 44.87 dB worked
       out by hand, and with a 1 mV kick the first request must move VREFP by
       -8 mV and VREFN by +8 mV.
   * - L1
     - Timed at the slow corner, the routed logic raises GO1 3.11 ns after CLKI
       and AMPREQ 2.39 ns after READY1, where spice/jurvo.spice assumes 0.6 ns.
       Its 21 fF on READY1 slows READY's rise at ss from about 1.0 to 1.6 ns in
       a loop of comparator, ready and sartimer. The ss window of 44.2 to 44.8
       ns in dc16 falls to about 39 to 40 ns, under the 45 ns that residue_step
       assumes.
     - serious
     - GO1, GO2 and AMPREQ are registers (GO1 set by CLKI from SP, GO2 by the
       CLKI fall, AMPREQ clocked by the READY1 pin), and each ready pin drives
       one clkbuf_8 that the flow keeps. The converter netlist takes the routed
       delay of every output's rise and fall and the routed load of every input
       at its corner from spice/jurvo_logic.spice, which make logic-netlist
       generates from the flow's timing. dc16 at ss then gives amp_min_ns of
       43.38 ns (signoff sim, nominal devices, commit 6fe1b07), so the window
       is still 1.62 ns under 45 ns. Listed as review_g4 and review_n1.
     - dc16 (amp_min_ns) at every corner, printed but not limited by a row.
       The comparator_release rows load Q1 and READY1 with the routed loads.
   * - L2
     - The SDC lets SP, GO1 and GO2, launched by CLKI, take half a period, so
       GO1 passes with 21.9 ns of slack at 3.11 ns, while it must arrive within
       about 2.2 ns at ss not to delay the first comparator clock. AMPREQ is
       held only to the next comparator clock.
     - serious
     - GO1 and GO2 are bounded to 2.2 ns (slow) and 1.1 ns (fast) after their
       CLKI edge and SP to 0.3 ns before the CLKI fall, from the sartimer and
       clkgen timing of dc16 copies at ss and ff. AMPREQ is held to 0.95 ns at
       the slow corner, above its routed 0.89 ns, because the 0.59 ns that
       would keep the ss window at 45 ns is out of reach of a register there.
       Open for AMPREQ, listed as review_l2.
     - logic_setup_slack (0.041 ns slow, 0.096 ns fast in make flow on
       commit 56e4bc8).
   * - L3
     - In Icarus with PD high from time 0 and CLKI running, SP and every output
       are unknown at 1 ns. After PD falls at 111 ns, UP1, DN1, UP2, DN2 and
       AMPREQ are still unknown at 326 ns, because the clears are already high
       at time 0 and their flops never see an edge. Both logic benches raise PD
       after time 0, so logic_reset never sees this.
     - moderate
     - In simulation the logic's registers see PD 1 ps after time 0 (a
       block that synthesis leaves out), so a PD that is high from time 0
       still resets them. Every converter deck has started with PD high from
       time 0 since commit bf3652e, and the model's documents now allow it.
     - logic_bench and logic_reset, whose bench now runs a second time with
       PD high from time 0 and CLK running (outputs known and low at 1 ns,
       then 16 levels), and make logic-test, whose testbench does the same.
       With the logic as it was, both failed (10 failures and 2026 unknown
       outputs in the model bench).
   * - L4
     - UP[k] and DN[k] each sample Q in their own flop, on the tightest setup
       path of the design (about 0.09 ns at the fast corner). If Q is late at
       the READY edge the two can disagree, which gives UP = DN = 1 with both
       reference switches on. The Q lead was measured only on large-input
       decisions.
     - moderate
     - open: rtl/jurvo_ctrl.sv still writes UP1[k] from Q1 and DN1[k] from its
       inverse in two registers (lines 121 and 122), and stage 2 likewise. The
       Q lead of 0.132 ns at ff taken with commit bf3652e came again from a
       copy of the dac_settle deck, whose inputs are +0.78 V and -0.676 V. One
       decision bit and one decided bit for each bit, with UP and DN decoded
       from them, or a Q lead for tiny and forced decisions, is still needed.
       Copies of the comparator_release deck with Q fed back to the input, so
       that Q flips at every decision, gave a lead of at least 1.06 ns at ss
       and 0.39 ns at ff for 1 mV decisions, the same as for 50 mV ones, with
       the routed 7 fF on Q and 21 fF on READY (scratch runs, nominal
       devices). A tie at 0 V did not make the guard act in that loop, so the
       forced case is still unshown. Listed as review_l4.
     - logic_setup_slack with the present Q lead. The logic testbench checks
       that UP and DN are never both high, but in zero-delay RTL, where the two
       flops cannot disagree.
   * - P1
     - The CI run of commit 1737f4a took 344 core-minutes of sign-off against
       200. A dc16 run takes 22.7 core-minutes at tt, and the agreement bench
       would add about 40. make levels ran three converter runs (nominal and
       two mismatch samples) in 28 minutes and 68 core-minutes to print one set
       of codes.
     - serious
     - make levels runs dc16 once, at tt with nominal devices. The sign-off
       took 94.1 core-minutes in CI ca39bf4 (a dc16 run about 7 minutes) and
       347.0 in CI beccf43 (about 28) with the same transistor simulations
       and results, so the budget holds only while the host is quiet.
       Listed as ci_cpu_time until it holds with margin.
     - the CPU time that make signoff prints after each configuration (budget
       200 core-minutes).

Review of the revised plan
--------------------------

The plan for the next work was read with only the specification, the
architecture and the findings above, and cases were worked through it by
reading. Its five serious findings changed the order of work and two targets,
and none eased a requirement. The state of each was taken from the project at
commit 9790909.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The routed logic's delays were planned after the corners were closed, so
       linearity, dac_settle and the crossed corners at ss would be closed
       twice. Flop-direct outputs alone leave the ss window near 41 ns, because
       2.5 ns of L1 comes from READY1's routed load.
     - serious
     - The converter takes the routed timing (L1), and a clkbuf_8 drives
       READY1's fan-out, which leaves 7.3 fF on READY1 in place of about
       21 fF. The ss window is 43.38 ns (dc16 at ss, commit 6fe1b07), so the
       budget of 45 ns at every corner is not yet held. Listed as review_n1.
     - none yet. dc16 prints amp_min_ns at every corner, and no row holds it.
   * - N2
     - The damping mechanisms were to be judged on the single-finger schematic
       with 1 to 6 fF wire loads, which the drawn devices then slow by about 10
       ns. The schematic with its devices split as drawn gives 42.3 ns.
     - serious
     - open: the schematic still has single fingers (M1PP at W = 16 um, nf = 1)
       and wire loads of 1 to 6 fF. It is to take the drawn finger widths and
       counts and the new floorplan's estimated wire loads, and each mechanism
       is to be compared on it with its extraction recorded as well. Listed as
       review_n2.
     - none yet. residue_settling runs the extraction only, so no row compares
       the schematic with it.
   * - N3
     - Running the sign-off on every core makes each converter run up to 1.8
       times dearer in CPU (9 core-minutes quiet, 16 with every core busy). At
       about 10 core-minutes a run the sign-off comes to 200 to 230
       core-minutes once the agreement bench is in.
     - serious
     - The sign-off keeps its job count of half the cores, set in the Makefile
       since commit ddf69df. A dc16 run took about 7 minutes in CI ca39bf4
       and about 28 core-minutes in CI beccf43, against the target of about
       7, with the same results, so the target holds only on a quiet host.
       Listed as ci_cpu_time.
     - the CPU time that make signoff prints (budget 200 core-minutes). No
       figure gives the CPU time of one dc16 run.
   * - N4
     - The model keeps a logic delay of 0.6 ns while the converter takes the
       routed delays, so the model's ss window would be 3 to 4 ns longer than
       the transistors', and sndr could pass on time that the transistors never
       get.
     - serious
     - The model takes the same generated table as the converter netlist:
       the characterisation reads spice/jurvo_logic.spice at the run's supply
       and gives each group of outputs its slowest routed edge (AMPREQ
       0.94 ns, GO1 1.54 ns, UP1 and DN1 1.51 ns at ss). The model's window
       at ss is 44.17 and 44.59 ns against 42.94 and 43.14 ns in dc16
       (mismatch samples 1 and 2, CI bc5c61d). Still open: model/agreement.tcl
       compares codes only. Listed as review_n4.
     - none yet. The agreement bench, now part of the sign-off, prints
       max_error_lsb alone.
   * - N5
     - The residue gain error (1.2 to 3.3 % low) had no row, and the CPU lever
       of fewer DAC-slice transistors already moved a code by 2 LSB at ff
       because of it.
     - serious
     - open: neither signoff/jurvo.toml nor signoff/resamp.toml has a row on
       the closed-loop gain. The DAC slice with fewer transistors was not kept
       (Design failures document). A project row is to hold the gain within 1 %
       of 16 at tt, ss and ff, and the DAC slice is to be cut only once it is
       met. Listed as residue_gain_error in signoff/pending.
     - none yet. res_gain is written to the model bench's parameter file, but
       no row limits it.

Three minor points were raised with the plan. The third-stage fault still
patches the schematic and the device table of layout/resamp.tcl, so it has to
be rewritten with any redraw, and no redraw has been made yet. No check
compares the drawn devices' widths, lengths and fingers with the schematic's,
as V3 says. Whether a pending residue row may stand when the redraw is taken in
is a matter for the plan, and no project file records it.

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
