Design failures
===============

Each failure met while designing Jurvo, with its cause and the fix. The runs
named are scratch runs of one cell at one corner unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cell
     - Failure and cause
     - Fix
   * - bootstrap
     - Ron reached 226 to 582 ohm over 0.4 to 1.2 V at ss and -40 C, against
       200 ohm. The 290 fF bootstrap capacitor gave only 1.08 to 1.19 V of
       gate drive, and the body effect of nfet_01v8 at 1.2 V took most of
       the overdrive.
     - The capacitor grew to 510 fF and the six switches became
       nfet_01v8_lvt. Ron is now 65 to 132 ohm at ss and -40 C. The switches'
       extra leakage flows only into bottom plates that the DAC is driving.
   * - clkgen
     - The bootstrap switches opened 0.71 ns after the top plates at ss,
       over the 0.5 ns that the conversion cycle allows, because the
       falling-edge delay used two long-channel inverters.
     - Minimum-length inverters in both falling-edge delays. The gap is now
       0.19 ns at ff, 0.25 ns at tt and 0.37 ns at ss.
   * - jurvo_ctrl
     - ngspice hung at the logic's first output change. The Icarus bridge of
       d_cosim carries at most 32 bits in one port, and the output vector
       had 35.
     - The co-simulation wrapper splits the outputs into two ports
       (controls and results) in the same node order.
   * - jurvo_ctrl
     - The stage-2 clear, decoded as SP and CLKI, pulsed at every sampling
       edge because CLKI rises before SP falls. It restarted a finished
       stage 2 and lost D2 whenever the readies were slow.
     - Both clear windows are decoded from SP and a copy of SP delayed by
       half a period, never from CLKI.
   * - cdac1
     - At ss and -40 C the VCM step was only 90 % settled at the first
       comparator clock (50 mV short on a 0.5 V step, vcm_step bench). The
       mid-supply transmission gates have little overdrive there.
     - The VCM gates grew threefold and their decoder gate twice. The error
       at the first clock fell to 2.5 mV at ss.
   * - cdac1, cdac2
     - A 16-unit step took about 5 ns to reach 1 mV at ss, against 1.7 ns.
       The VREFP switch, a low-threshold PMOS with only 1.2 V of gate drive,
       had about 2 kohm there.
     - The VREFP switches grew 2.7 times and the VREFN switches twice, with
       stronger decoder gates in front of them.
   * - converter
     - A first converter run locked up after one conversion: the logic
       registered an unknown from a comparator output that sat between the
       two thresholds of the input bridge, and the unknown spread through
       the search state.
     - The input bridge has one threshold at mid-supply, as a flop resolves
       its input.
   * - resamp
     - The output reset to VCM was nearly off at ss, because a regular PMOS
       has about 0.95 V of threshold against 0.8 V of gate drive, so VOUT and
       Cf were not reset.
     - A low-threshold NMOS of 4 um. Every switch that passes VCM is now a
       low-threshold device.
   * - resamp
     - An NMOS-only R_B switch limited the third-stage NMOS gate to about
       1.0 V, so the falling output slewed slowly.
     - A transmission gate.
   * - resamp
     - Stage 2 with a tail of its own on each side had a high common-mode
       gain and loaded O1 with its Miller capacitance, which gave a 20 ns
       limit cycle.
     - Stage 2 became a half-size copy of stage 1 with shared tails, so its
       trip point follows the auto-zero point of stage 1.
   * - resamp
     - A CMFB tail in stage 2 as well caused a common-mode limit cycle at
       ss, and a 12 um CMFB tail in stage 1 coupled tail steps into the CMFB
       node (0.1 V at ff).
     - The stage-2 CMFB tail was removed, the stage-1 one halved, and the
       sensing capacitors doubled to about 60 fF.
   * - resamp
     - A 4 um low-threshold auto-zero switch shifted the first-stage common
       mode by its charge injection and pushed the output common mode to
       0.9 to 1.0 V.
     - Half-size dummy switches driven by the complement of AZ.
   * - resamp
     - In power-down O1 floated and the operating point put it at 2.0 V.
     - A low-threshold switch ties O1 to VCM in power-down.
   * - resamp
     - At ss and -40 C the ring limit-cycled at 850 mV peak-to-peak. Stages
       1 and 2 fell to a tenth of their tt current while the output stage
       kept half its drive, so the output overshot before stage 1 could
       turn it. Seven changes were tried and dropped (half-width stage 3,
       longer R_B, shorter stage-1 and stage-2 channels, stage 2 at half and
       1.5 times, limiters with a smaller stage 3, limiters with doubled
       triode tails, low-threshold PMOS in stages 1 and 2).
     - Each third-stage device takes its current through limiters of the
       stage-1 device types with their gates on G1P and G1N, so the output
       current follows the stage-1 current. The ripple at ss and -40 C is
       now 0.63 mV.
   * - resamp
     - Still open: at ss the stage settles in 43 ns at -40 C and 33 ns at
       85 C, against 30 ns. Once limited, the output slews and then rings
       slowly, because stage 2 moves the third-stage gates slowly at cold.
     - None yet. Stronger limiters brought the limit cycle back, and a
       smaller output stage slowed tt and ff. The row stands in
       signoff/pending.
   * - every cell
     - The power-down bench gave 9.76 uA at ff and 85 C against 2 uA. A
       breakdown by block (each block's supply through its own meter, the
       powerdown deck at ff) gave 3.06 uA in cdac1, 3.00 uA in cdac2,
       1.47 uA in clkgen and 0.2 to 0.4 uA in each other cell, all from VDD.
       The kit's pfet_01v8 at 0.15 um leaks 57 nA/um at ff, 85 C and 1.98 V,
       against 1.4 nA/um at 0.18 um and 0.05 nA/um for nfet_01v8 at
       0.15 um, and every gate that idles with its output low has such a
       PMOS off across the full supply.
     - Every pfet_01v8 is at least 0.18 um long, in the gates and in every
       cell. The same deck then gave 0.31 uA in all.
   * - ready
     - The tie run at tt gave 271 for one code (D1 00111, D2 63) after the
       PMOS were lengthened. At an exact tie the first decision hovers near
       metastability. In one probed run the guard capacitor was not back at
       VDD when CLKC rose for the second decision, so FORCE rose 0.1 ns into
       it and pulled a 1 to 0. In the unprobed run the logic's own trace
       (a display in the co-simulated wrapper, which leaves the analog run
       unchanged) showed a 27 ps READY runt: the logic took it as the first
       decision, the sartimer missed it, and the comparator's forced
       decision was then taken as the second.
     - The refill PMOS of the guard is 4 um wide, and READY is a latch: set
       by a decision, cleared only while CLKC is low (a CLKC-low switch in
       its pull-down and two weak keepers). A hovering comparator now gives
       one whole READY pulse or none. The tie run gives 512 on every code.
