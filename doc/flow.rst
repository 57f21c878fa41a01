Logic implementation
====================

The conversion logic (``rtl/jurvo_ctrl.sv``) is placed and routed on
sky130hd by the stock OpenROAD flow (ORFS) in ``$FLOW_HOME``. You run it with
``make flow``, which calls ``tclsh flow/run.tcl``. The script runs the flow from
synthesis to detailed routing in ``build/flow``, times the routed design at the
slow and the fast corner, and prints the figures that the rows
``logic_setup_slack``, ``logic_hold_slack`` and ``logic_route`` judge. The same
script is the ``logic_flow`` bench of ``signoff/jurvo.toml``, which runs it
once because it sets its own corners. It exits non-zero when a step fails or a
figure cannot be read.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - ORFS design configuration (``DESIGN_CONFIG``)
   * - ``flow/jurvo_ctrl.sdc``
     - clocks, analog port timing, crossings and derate
   * - ``flow/post_floorplan.tcl``
     - keeps the two ready buffers through placement
   * - ``flow/post_cts.tcl``
     - reads the SDC again on the built tree, then repairs setup and hold
   * - ``flow/run.tcl``
     - runs the flow, counts the routing violations, times both corners and
       the typical one, and checks the converter netlist's logic timing
   * - ``flow/logic_netlist.tcl``
     - writes ``spice/jurvo_logic.spice`` from the timing table

Clocks
------

The logic has three clocks. CLKI is the converter clock after clkgen. READY1
and READY2 come from the ready cells of the two searches and are timed at the
fastest period that the transistors give.

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Source of the period
   * - clki
     - CLKI
     - 50 ns
     - CLK at 20 MHz
   * - ready1
     - READY1
     - 3.15 ns
     - shortest READY1 rise-to-rise time at ff, 3.152 ns
   * - ready2
     - READY2
     - 3.15 ns
     - READY1's figure; READY2's own shortest was 3.335 ns in the same run

The periods and the analog port timing below come from a copy of the
``dac_settle`` deck that also saves READY1, Q1, READY2, Q2, CLKC1, CLKC2 and
the stage-2 top plates. The copy was run outside the repository, on a copy of
``signoff/jurvo.toml`` whose ``dac_settle`` bench points at it, with
``signoff sim <copy> dac_settle --corner ff --out <folder> -j 1`` and the same
at ss. Each run holds two stage-1 searches (ten decisions) and one stage-2
search (six decisions).

Search registers
----------------

GO1, GO2 and AMPREQ are registers of their own, so that each rises one clock
to Q after the edge that starts it, with no gate behind the register.

.. list-table::
   :header-rows: 1

   * - Output
     - Rises
     - Falls
   * - GO1
     - at the CLKI rise that starts the stage-1 search (clocked by CLKI, D is SP)
     - through its reset when AMPREQ rises, or at the next CLKI rise
   * - GO2
     - at the CLKI fall that starts the stage-2 search (clocked by the CLKI
       fall, D is SP and armed1)
     - through its reset when done2 rises, or at the next CLKI fall
   * - AMPREQ
     - at the fifth READY1 rise (clocked by the READY1 pin, D is bit 1's
       decided state)
     - through its reset when clear1 asserts at the start of tracking

A search whose readies stop is ended one CLKI period after it started. Before,
GO1 stayed high until tracking began half a period later, and GO2 until its
clear. The codes cannot differ, because d1_held takes UP1 at that same CLKI
rise and code takes the stage-2 result at that same CLKI fall. A single
register cannot follow the former timing, since its reset would be released
by the very edge that must set it again.

Each ready pin drives one ``clkbuf_8``, and READY1 also drives the AMPREQ
register. The buffer drives the clock gates. The ready cells then see 4 to
7 fF in place of 21 to 27 fF, which at ss slowed READY's rise by about
0.6 ns in every decision (design review L1). Timing-driven placement removes
every buffer that synthesis leaves, so ``flow/post_floorplan.tcl`` marks the
two as dont-touch.

Decision registers
------------------

Each decision register of the two searches (UP1, DN1, up2, dn2, and last2
with done2) is clocked through a clock gate of its own, the kit's
``sky130_fd_sc_hd__dlclkp_1``. The gate passes the READY rise only at that
register's decision, so the register takes Q at every rise it sees and Q
reaches its D pin through the input buffers alone (and an inverter for DN).
The gate's latch holds the enable while READY is high, so an enable that
changes just after a decision, or when a clear arrives, cannot shorten a
clock pulse. The enable is timed as the gate's own setup and hold against
READY. In simulation (``make rtl``, the testbenches and the model) the gate is
a latch and an AND gate, and every output changes at the same READY or CLKI
edge as with an enable in front of each register.

Analog port timing
------------------

Each corner is timed against the analog cells at the matching transistor
corner (slow Liberty against ss, fast Liberty against ff). Times are counted
from the READY rise at the pin.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - Use in the SDC
   * - Q settled before READY rises, shortest over both stages
     - 0.735 ns
     - 0.132 ns
     - Q1 and Q2 input delay, max
   * - next comparator clock, shortest over both stages
     - 3.622 ns
     - 2.111 ns
     - Q1 and Q2 input delay, min (Q cannot change before it); GO1, GO2 and
       AMPREQ must arrive by then
   * - latest UP1 or DN1 edge
     - 1.55 ns
     - 0.635 ns
     - UP1 and DN1 output delay
   * - latest UP2 or DN2 edge
     - 1.985 ns
     - 1.01 ns
     - UP2 and DN2 output delay

The bounds below are counted from the CLKI edge at the pin. They come from a
copy of the dc16 deck that saves the phases and the sartimers' inner HOLDD,
run to 330 ns with nominal devices at ss and ff on commit d5ee49b, which
still had the netlist's logic delay of 0.6 ns (ss) and 0.25 ns (ff).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - Use in the SDC
   * - HOLDD rise in sartimer 1 after the CLKI rise, and in sartimer 2 after
       the CLKI fall
     - 2.54, 2.51 ns
     - 1.41, 1.40 ns
     - GO1 and GO2 rise, max delay 2.2 ns (slow) and 1.1 ns (fast)
   * - CLKN rise in clkgen before the CLKI fall
     - 0.095 ns
     - 0.060 ns
     - SP output delay 0.3 ns against the CLKI fall
   * - READY1 rise to AMPREQ rise, and the shortest window (AMP rise to AMP
       fall)
     - 0.70 ns, 44.89 ns
     - 0.32 ns, 57.55 ns
     - AMPREQ rise, 0.95 ns (slow) and the next comparator clock (fast)

The sartimer's first comparator clock waits for both EN (GO) and HOLDD, which
is HOLD after two long-channel inverters. A GO that rises after HOLDD delays
the whole search, so GO is bounded to HOLDD less 0.3 ns, in which its own
edge completes. SP must be settled at clkgen's tracking gate, a NAND of SP and
CLKN, before CLKN rises at the CLK fall.

Every ps of AMPREQ comes off the amplification window, because AMP rises
from AMPREQ through clkgen and falls at the CLK fall. A window of 45 ns at ss
would need AMPREQ 0.59 ns after READY1 with the rest of the loop unchanged,
which no register meets at the slow corner (clock to Q alone is about
0.8 ns). The SDC therefore holds AMPREQ to 0.95 ns, a little above the
routed 0.89 ns that the converter netlist simulates, so the logic cannot
become slower than the window that dc16 reports. At ff the window has
12.5 ns to spare and the next comparator clock bounds AMPREQ.

Q's lead is the time from Q's last crossing of half the supply to READY's
rise through it. It was taken again when the comparator's keeper was gated
by CLKC (``cells.rst``), from a copy of the same deck at ff and ss with READY,
Q and the comparators' GO saved, once with the new comparator and once with
the one before it. The lead at ff fell from 0.136 to 0.132 ns (Q2), and at ss
it stayed at 0.735 ns. The shortest READY1 period at ff went from 3.152 to
3.156 ns. The next-clock and DAC-edge figures were not measured again.

The latest UP or DN edge is found by delaying the simulated top-plate waveform
after each decision until its movement over the 0.5 ns before the next
comparator clock reaches 1 mV on stage 1 (the limit of ``dac_settle_movement``)
or 16 mV on stage 2 (the same error at the converter input, after the gain of
16). The shortest delay over the decisions is added to the switching time that
the run itself used (the netlist's logic delay plus half the bridge's 80 ps
edge). The comparator clock does not depend on the logic, because the sartimer
starts its settle delay when READY falls.

Every input is driven as by an ``inv_2``, which is about the strength of the
ready, comparator and clkgen output stages, and every output is loaded with
5 fF (one decoder, sartimer or clkgen gate). CLKI-launched outputs (SP, GO1,
GO2, DOUT, DVALID) must also settle within the half CLK period in which they
were launched.

Crossings and exceptions
------------------------

.. list-table::
   :header-rows: 1

   * - Paths
     - Constraint
     - Reason
   * - CLKI registers to the search registers (clear1, clear2)
     - 2 ns, clock latency ignored, no hold
     - a clear is released at a CLKI edge, and the first READY after it comes
       4.2 ns (stage 1) or 5.9 ns (stage 2) later at ff
   * - search registers to the CLKI registers (d1_held, code)
     - 10 ns, clock latency ignored, no hold
     - the codes are taken 50 ns after the CLKI edge that starts the search,
       and the last decision came 29.0 ns (stage 1) and 35.0 ns (stage 2)
       after it at ss
   * - done2 to UP2 and DN2
     - 10 ns
     - the return of cdac2 to VCM after the sixth decision is followed by no
       comparator clock, and the next amplification starts 13.9 ns later at ff
   * - GO1 and GO2 between CLKI and the ready clocks
     - false path
     - each output is set by one clock and reset from the other, so it is
       timed from each clock alone
   * - PD
     - false path
     - PD sets the synchroniser and reaches the other registers through the
       reset, which pd_sync holds for two CLKI edges after PD falls

Corners and derate
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Analog figures
   * - slow
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
     - ss
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - ff

``run.tcl`` also times the routed design with
``sky130_fd_sc_hd__tt_025C_1v80`` (``JURVO_TYPICAL_LIB``) for the converter's
delays at tt. That session takes the tighter analog figure of the other two,
and no row judges its slack.

Each is the slower or faster of the kit's two files at that process and
supply (a ``dfrtp_1`` gives 0.739 ns clock to Q at ss and -40 C against
0.725 ns at 100 C, and 0.221 ns at ff and -40 C against 0.233 ns at 100 C).
The SDC sets a 5 % derate, early and late, on cells and nets, so the flow's
repairs see it too. ``run.tcl`` extracts the routed wiring with OpenRCX and
times each corner in its own OpenROAD session with that corner's analog
figures. The platform has one OpenRCX rule set, so both corners use nominal R
and C. The flow's own session holds both corners and takes the tighter figure
of each, which over-constrains the slow corner during repair.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - SystemVerilog source
   * - ``CORNERS``
     - slow fast, with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES``
     - the flow repairs both corners
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold is repaired with some margin
   * - ``POST_FLOORPLAN_TCL``
     - ``flow/post_floorplan.tcl``
     - the ready buffers are dont-touch, or placement removes them
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again on the built tree before repair; its path goes
       under ``JURVO_SDC`` because ``SDC_FILE`` is unset by then
   * - ``BUFFER_PORTS_ARGS``
     - ``-inputs``
     - an output buffer would add its delay to each decision
   * - ``CTS_ARGS``
     - ``-sink_clustering_enable -repair_clock_nets -clk_nets CLKI``
     - READY1 and READY2 drive the clock gates directly, and each gate drives
       two registers at most. A tree on every gated net put four
       ``clkbuf_16`` in front of UP1 and gave 1.44 ns of clock latency at the
       slow corner.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.55
     - 188 cells after synthesis on a die of 89.2 um by 89.2 um
   * - ``NUM_CORES``
     - 1
     - one thread

The flow stops at the ``route`` target. Its finish stage (metal fill, final
report, GDS) is not run, because the final report saves pictures through the
GUI.

Results
-------

The figures below were printed by ``make flow`` on commit 85d9394 (244 s of
CPU, 233 s user and 11 s system), which also found ``spice/jurvo_logic.spice``
equal to the routed design's timing. They are not yet from CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow
     - fast
     - Printed
     - Status
   * - logic_setup_slack
     - at least 0 ns
     - 0.041 ns
     - 0.096 ns
     - 0.041 ns
     - met
   * - logic_hold_slack
     - at least 0 ns
     - 0.268 ns
     - 0.146 ns
     - 0.146 ns
     - met
   * - logic_route
     - 0
     -
     -
     - 0
     - met

The tightest setup paths at the slow corner run from READY1 through its
buffer (0.32 ns) and a clock gate (0.37 ns) to UP1[1] and DN1[1], against
their 1.55 ns budget. In CI ca39bf4, before the ready buffers, the slacks
were 0.119 ns (slow) and 0.101 ns (fast).

The routed logic loads the analog cells as follows (pin and wire capacitance
at the slow corner, the ones that ``spice/jurvo_logic.spice`` puts on the
nets): PD 2.6 fF, CLKI 15.9 fF (the root of its clock tree), READY1 7.3 fF
(ready buffer and AMPREQ register), Q1 5.0 fF, READY2 4.5 fF and Q2 7.3 fF.
Before the ready buffers READY1 carried 21 fF and READY2 27 fF.

Clock to output
---------------

``run.tcl`` prints the longest delay at the slow corner
(``clock_to_output_slow_ns``) and the shortest at the fast corner
(``clock_to_output_fast_ns``) from the launching clock edge at the pin to the
analog outputs, with the derate. It also prints, for the converter netlist,
the longest delay to each rise and each fall of every output at the slow,
typical and fast corners. The run on commit 85d9394 gave these, in ns.

.. list-table::
   :header-rows: 1

   * - Output
     - From
     - slow
     - typical
     - fast
   * - GO1 rise
     - CLKI rise
     - 1.46
     - 0.72
     - 0.48
   * - GO1 fall
     - READY1 rise, through AMPREQ
     - 1.54
     - 0.76
     - 0.50
   * - GO2 rise
     - CLKI fall
     - 1.63
     - 0.78
     - 0.51
   * - GO2 fall
     - READY2 rise, through done2
     - 1.49
     - 0.71
     - 0.47
   * - AMPREQ rise
     - READY1 rise
     - 0.89
     - 0.43
     - 0.28
   * - UP1, DN1 rise
     - READY1 rise
     - 1.42 to 1.46
     - 0.71 to 0.73
     - 0.46 to 0.48
   * - UP2, DN2 rise
     - READY2 rise
     - 1.68 to 1.74
     - 0.83 to 0.85
     - 0.54 to 0.56
   * - SP rise, fall
     - CLKI rise
     - 2.04, 2.09
     - 1.01, 1.03
     - 0.68, 0.68
   * - DOUT, DVALID
     - CLKI rise
     - 1.48 to 1.60
     - 0.73 to 0.79
     - 0.49 to 0.53

Before the search registers, GO1 rose 3.11 ns after CLKI at the slow corner
and AMPREQ 2.39 ns after READY1 (design review L1).

Delays in the converter netlist
-------------------------------

``spice/jurvo.spice`` passes every logic output through an XSPICE
``d_buffer`` of its own and puts the routed load of every logic input on its
net as a capacitor. d_cosim delays every output by the shortest routed delay
at the corner (``tlogic_cosim``), and each buffer adds the rest of its
output's rise or fall delay. d_cosim cannot go back in time, so its own delay
must not be small: with 1 ps its outputs fell inside the analog step, ngspice
retried the step from an earlier time, and the Icarus shim stopped with a
time reversal at every CLKI rise. The figures sit in
``spice/jurvo_logic.spice`` as parameters chosen by the deck's ``vdd``
(below 1.7 V the slow corner, above 1.9 V the fast corner, otherwise the
typical one), so a crossed corner at 1.62 V takes the slow figures.

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
   * - ``make flow``
     - writes the table ``build/flow/logic_timing.txt`` and a netlist from
       it, and fails when ``spice/jurvo_logic.spice`` differs from that
       netlist
   * - ``make logic-netlist``
     - runs ``flow/logic_netlist.tcl`` on the table of the last
       ``make flow`` into ``spice/jurvo_logic.spice``

Each delay is the longest over the clock edges that launch it, with the
5 % late derate, counted from the pin's edge with the SDC's ``inv_2`` drive
(23 ps at READY1). The generator takes 50 ps off each, which the bridges add
(10 ps in and half of the 80 ps output edge), so that the pin-to-pin delay in
the converter is the routed one. After a change of the
RTL, the SDC or the flow, run ``make flow`` and then ``make logic-netlist``,
and commit the netlist with the change.

Amplification window at ss
--------------------------

The table compares the first conversion of the dc16 levels at ss with
nominal devices in two copies of the dc16 deck that save the phases, run to
330 ns (transistor). The first ran on commit d5ee49b, whose netlist still
took 0.6 ns for every logic output and put no load on the logic's inputs.
The second ran on commit 6fe1b07 with the routed delays and loads. Times are
in ns from the CLKI rise that starts the search, which the routed 15.9 fF on
CLKI delays by 0.11 ns.

.. list-table::
   :header-rows: 1

   * - Event
     - 0.6 ns, no loads
     - Routed
   * - GO1 rise
     - 0.666
     - 1.460
   * - HOLDD rise in sartimer 1
     - 2.539
     - 2.424
   * - first CLKC1 rise
     - 5.940
     - 5.824
   * - CLKC1 to READY1 rise, first and fifth decision
     - 1.361, 1.597
     - 1.496, 1.732
   * - READY1 rise to the next CLKC1 rise, first cycle
     - 4.017
     - 4.099
   * - fifth READY1 rise
     - 28.938
     - 29.870
   * - READY1 to AMPREQ
     - 0.701
     - 0.924
   * - amplification window
     - 44.888
     - 43.626

GO1 still rises before HOLDD, so the first comparator clock is unchanged.
The 7.3 fF left on READY1 slows each decision by 0.135 ns and each cycle by
about 0.08 ns more, 1.04 ns over the search, and AMPREQ costs 0.22 ns more,
so the window loses 1.26 ns. The design review put the cost of the 21 fF
that READY1 carried before the ready buffer at about 2.5 ns (finding L1).

Over the 16 levels, ``signoff sim signoff/jurvo.toml dc16 --corner ss
--samples 0`` on commit 6fe1b07 (nominal devices, the residue stage's
extracted layout and the other cells' schematics, about 23 minutes of one
core) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Routed logic timing
     - Before, CI ca39bf4
   * - amp_min_ns
     - 43.38 ns
     - 44.2 to 44.8 ns
   * - search_max_ns
     - 32.14 ns
     -
   * - inl_lsb
     - 0.60 LSB (nominal devices)
     - 0.48 LSB (mismatch samples 1 and 2)
   * - gain_error_pct, offset_lsb
     - 0.060 %, 0 LSB
     -

The shortest window is 1.62 ns under the 45 ns that residue_step assumes.
Of the loss against CI, about 1.0 ns is READY1's remaining load and 0.2 ns
AMPREQ's routed delay, as in the table above.

What is not done
----------------

- The real-number model still takes one logic delay from the supply (design
  review N4). It needs the per-output delays and the input loads of
  ``spice/jurvo_logic.spice`` at the corner.
- The analog figures of the SDC come from single runs at ss and ff with
  three or four Q changes for each stage, made while the converter took
  0.6 or 0.25 ns for every logic output and no load on its inputs. They were
  not measured again with the routed delays. No crossed corner and no
  temperature other than the corner's own was timed.
- At ss the shortest amplification window is 43.38 ns in dc16, 1.62 ns under
  45 ns. It would need AMPREQ within 0.59 ns of READY1 and less load on
  READY1 than the buffer's and the AMPREQ register's 7.3 fF, or a faster
  ready cell. Only the ss corner was run with the routed timing.
- UP and DN of one bit are still two registers on one decision (design
  review L4). Decoding them from a decided register and a decision register
  clocked by the same edge is not glitch-free, because DN = decided and not
  decision pulses whenever decided leads for a high Q. A glitch-free decode
  needs the decision in a latch that follows Q while READY is low and closes
  at READY's rise, and a gate after the decided register. The gate that
  returns UP2[0] to VCM (a ``nor2b_4`` behind its register) takes 0.328 ns at
  the slow corner in the run on commit 85d9394, where UP1 and DN1 have
  0.041 ns of slack against their DAC budget.
- Both corners use nominal R and C.
- No GDS is written, and the layout is not checked by DRC or LVS.
