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
   * - cdac1
     - At ss and -40 C the top plates still carried 33 to 56 mV of the
       previous conversion at the sampling edge, falling by about 4 mV a
       nanosecond (dc16, mismatch sample 1: -54.4 mV 0.3 ns before the edge
       for -0.676 V after +0.78 V). The top-plate switches to VCM, a
       low-threshold transmission gate with its gates at VDD and VSS, have
       32 kohm um (NMOS) and 56 kohm um (PMOS) at VCM there, so the top plates
       settled with a time constant near 9 ns in 24 ns of tracking.
     - The PMOS halves were removed and each top plate has a 4 um
       low-threshold NMOS whose gate is boosted to about VCM + VDD by the
       vcmboost part (about 1 kohm um at every corner). The sampling error
       after a full-scale step is now a few microvolts (sample_error bench).
   * - cdac1, sartimer
     - At ss the top plates still moved 5 to 25 mV in the 0.5 ns before each
       stage-1 comparator clock (dc16, mismatch sample 1). A bottom-plate
       group that holds at VCM is kicked by every step and relaxed through
       the same weak mid-supply gate, with about 1 ns, and the settle delay
       starts when READY falls, which is also when the DAC request arrives,
       so a step had 1 to 1.6 ns before the next clock.
     - Every slice's VCM switch is now a boosted low-threshold NMOS. A 16-unit
       step then settles to 0.3 mV in 2 ns at ss (scratch run of stage 1 with
       a forced request).
   * - sartimer
     - With the boosted CDAC and the settle-delay resistor lengthened from 18
       to 40 um, ss passed (0.31 mV, dac_settle bench) but tt and ff failed
       with 4.4 and 13.5 mV. The boosted CDAC settles in about 2 ns at every
       corner, while the delay still changed 2.3 times from ss to ff. Most of
       that came from the NMOS replica switch and from the detecting
       inverter, whose regular PMOS puts the trip point near 0.5 V at ss and
       -40 C.
     - The replica switches grew to 4 um, so the res_high_po resistor (17 %
       from ss to ff) sets the discharge into a 60 fF MIM capacitor, and the
       detecting inverter has a low-threshold PMOS. The delay after READY is
       now about 3.0 ns at ss and 1.9 ns at ff, and dac_settle gives 0.19,
       0.17 and 0.33 mV at tt, ss and ff.
   * - sartimer
     - The first clock of each search saw 0.5 to 0.9 mV of movement at ss.
       The VCM step kicks the residue stage's outputs, whose reset to VCM is
       slow at ss, and their recovery reaches the top plates through Cf.
     - HOLD passes two long-channel inverters inside the sartimer, so the
       first clock comes about 1 ns later at ss and 0.3 ns later at ff.
   * - sartimer
     - The low-threshold PMOS of the detecting inverter leaked in
       power-down, where its gate and source both sit at VDD: the
       powerdown bench at ff and 85 C rose from 9.76 to 10.88 uA.
     - A regular PMOS header, on only while EN and HOLD are high, feeds it.
       The bench now gives 9.64 uA, below the figure before the change.
   * - sartimer
     - Still open: at three crossed corners, run once with the short benches,
       the top plates move more than 1 mV before a clock: 3.3 mV at ff,
       1.62 V and 85 C, 2.4 mV at fs, 1.62 V and -40 C (at the fifth clock),
       and 1.3 mV at ss with low R and C. The DAC request
       arrives a logic delay after READY rises (0.6 ns whenever VDD is below
       1.7 V in the converter netlist), while the settle delay counts from
       READY's fall and is short there. At ss the residue stage's slow output
       reset adds a tail to every step. The poly and MIM delay follows
       neither the logic nor the reference switches (at fs the narrow VREFN
       NMOS, as the next row shows).
     - None yet. Starting the settle delay from the DAC request itself would
       remove the dependence on the logic delay; the fs case is not
       analysed yet.
   * - sartimer, cdac1 (sf and fs, 1.62 V, -40 C)
     - The 23.9 mV of the crossed-corner run of commit 4de3962 came back
       exactly when that commit was run again at sf, with 13 comparator
       clocks where 10 are expected: the third or fourth decision of a
       search took 4 to 4.5 ns, the metastability guard forced some, and a
       DAC step fell inside the 0.5 ns before a clock. On commit 7d3af9e,
       after the residue stage's 1 um hold PMOS and the DAC units' edge
       fringe, every decision takes 0.45 to 0.63 ns and the bench gives
       1.16 mV with 10 clocks (which of the two changes removed the slow
       decisions was not isolated). The 1.16 mV is at the first clock of a
       search. The VCM step drives the residue stage's first-stage output
       O1N to about 20 mV while the stage is still enabled; EN falls 1.8 ns
       after HOLD1, and the hold PMOS then takes O1N back to VDD slowly with
       slow PMOS at -40 C (1.49 V at the first clock, 3.9 ns). Through the
       input pair's gate-drain capacitance and C_AZ this lifts TOPN by
       11 mV, still moving 2 to 3 mV/ns at the clock, which the fast NMOS
       bring 0.4 ns sooner than at ss. At fs (1.39 mV) the miss is at the
       fifth clock instead: the 2-unit group's 0.5 um VREFN switch leaves its
       bottom plate 19 mV short, because a narrow NMOS carries 0.56 of the
       current per um of a 4 um one at fs and -40 C. Probe runs of copies of
       the dac_settle deck through benches/crossed.toml.
     - Tried on a branch and not kept: the sartimer's second HOLD inverter
       at L=2 in place of 1 (the first clock 1.0 ns later at sf and ss, 0.7
       at tt, 0.6 at ff) and the 4, 2 and 1-unit groups' VREFN switches at
       1.5, 1 and 0.6 um. dac_settle then gave 0.26 mV at sf, 0.50 mV at fs
       and 0.22, 0.19 and 0.28 mV at tt, ss and ff, and vcm_step 0.34 mV at
       ss, but every search at ss ended 1.05 ns later (HOLD to first clock
       5.36 against 4.30 ns), and the amplification window at ss is already
       under the 45 ns that residue_step assumes. The tail belongs to the
       residue stage, whose hold PMOS should act sooner or be stronger, and
       that stage is drawn; the row stays listed.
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
     - At ss and -40 C the stage settled in 43 ns (33 ns at 85 C) against
       30 ns. Stage 1 carried 20 uA against 240 uA at tt and the output
       slewed at 58 mV/ns, because every regular PMOS whose gate sat at the
       0.6 V trip point (stages 1 and 2 and the pull-up limiters) had about
       1 V of threshold, and a header sat in series with each stage's
       triode tails.
     - Stages 1 and 2, their triode tails, the CMFB tail and the pull-up
       limiters became ``pfet_01v8_lvt`` (L=0.35), and both headers were
       removed, so each stage is switched by its NMOS foot alone. A PMOS
       parks O1 at VDD while stage 1 is off, which also turns its tails
       off. Stage 1 now carries a third of its tt current at ss and -40 C.
   * - resamp
     - With the low-threshold PMOS at the old widths the ring amplifier
       took about 0.81 mW at tt, and the doubled stage-2 current held the
       output stage deep in its dead zone: at tt the output stopped 30 mV
       short and settled in 43 ns.
     - The widths of stages 1 and 2 were halved, then stage 1 grew by a
       third (about 0.53 mW at tt from the stage currents).
   * - resamp
     - With the old output stage (hvt PMOS, regular NMOS of L=1) behind the
       new stages 1 and 2, the stage-3 thresholds at ss and -40 C add up
       to more than the 1.62 V supply. The output stopped 7 to 15 mV from
       its final value and crept in on 0.1 uA of stage-3 current (39 ns).
       A regular PMOS in stage 3 gave the same (40 ns).
     - Stage 3 uses the stage-2 device types (``pfet_01v8_lvt`` of L=0.5,
       ``nfet_01v8_lvt`` of L=1), so its quiescent current follows stage 2
       over the corners.
   * - resamp
     - With the low-threshold stage 3 and 1.5 um limiters the output rang
       at 70 mV for the whole window at ss and -40 C. R_B from 2 to 12 um
       moved the stage-3 quiescent current little (1.0 to 1.5 uA), a 1 um
       CMFB tail made the ringing larger, and L=0.5 PMOS in stages 1 and 2
       turned it into a 150 mV limit cycle.
     - Limiters of 1 um, R_B of 6 um and the larger stage 1. The ripple
       after a long hold is now under 0.1 mV at every corner.
   * - resamp
     - In power-down at ff and 85 C the stage drew 0.42 uA from VDD against
       its 0.4 uA share (0.33 uA before). The low-threshold output PMOS
       leaks 84 nA a side into VCM through the output reset, beside the
       R_B pass PMOS (95 nA a side) and the control gates (57 nA each).
     - The devices of the control gates that are off in power-down went
       to L=0.3, which gives 0.36 uA. A longer or high-threshold R_B pass
       PMOS cut another 0.19 uA but slowed settling at ss and 85 C from 25
       to 30 ns, so it was not kept.
   * - resamp
     - Splitting the wide devices into two fingers slowed settling at ss
       by 1.3 ns at -40 C and by 2 ns at 85 C. The kit bins
       its models by the width of one finger, so two fingers are a
       different device.
     - Single fingers are kept. The drawn stage must keep the finger
       widths of the schematic.
   * - resamp
     - Still open: at ss and -40 C the stage settles in 31.4 ns against
       30 ns. The output slews in 6 ns, then rings at about 7 ns and
       settles with a 6 ns tail, because the stage-3 current in the dead
       zone is small at cold.
     - None yet. A smaller output stage lengthened the tail, and more
       stage-3 current brought the ringing back. The row stands in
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
     - The gates and every cell but the ring amplifier have each pfet_01v8
       at least 0.18 um long wherever power-down leaves it off across the
       supply (the comparator's latch and reset PMOS, which see no drain
       voltage there, stay at 0.15 um for speed). The ring amplifier's
       switch PMOS stay at 0.15 um, and its leakage was held under its
       0.4 uA share by other means. The powerdown row now gives 0.88 uA.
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
   * - resamp layout
     - LVS refused the schematic netlist, because its estimated wire loads
       are ideal capacitors, which can't be drawn.
     - ``make layout`` writes the schematic without them, and the layout is
       compared with that netlist. The extraction carries the real loads.
   * - resamp layout
     - Magic's rule capm.11 wants 1.34 um from a MIM unit to any metal 3 but
       its own bottom plate, and the first array had 0.4 to 1.0 um between
       units of different plates and beside the straps (246 errors).
     - The array was spread out, and the straps and the CMFB node's island
       keep 1.35 um or more from every foreign unit.
   * - resamp layout
     - KLayout's rule capm.2b (1.2 um between MIM bottom plates) flagged the
       inner corners of the U-shaped dummy plate, which was drawn as three
       overlapping rectangles.
     - The top dummy unit has a plate of its own, 1.3 um from the side
       plates, and the dummy top plates are joined in metal 4.
   * - resamp layout
     - The first extraction rang at 16 ns and never settled (residue_step
       43.3 to 43.8 ns at tt and ss). G1 carried 84 fF and O1 45 fF of
       wiring against the schematic's 2 fF, because the limiter and reset
       devices sat at the ends of the rows and their tracks spanned the cell.
     - Limiter and reset devices sit next to the first-stage pairs, TOPP's
       reset switch under its strap, stubs are narrow between their pads, and
       the busiest tracks lie nearest their row. tt at 27 C then settled in
       23.6 ns.
   * - resamp layout
     - The extracted stage amplified a 50 mV residue to 465 mV instead of
       799 mV. AZB and EN coupled 1.8 and 2.2 fF more into G1P than into
       G1N, because the tracks next to G1P and G1N differed, and their
       switching left 13.6 mV of differential offset on TOP.
     - Mirror-symmetric channels: sensitive pairs share a track or lie on
       adjacent tracks between supply shields, their bridges are mirrored,
       and clocked nets bridge at the ends of their tracks. The offset on TOP
       fell to 0.4 mV.
   * - resamp layout
     - TOPP coupled 4.7 fF into VOUTP (7 % of Cf) and 2.8 fF into O1P. Magic
       counts metal 4 over a MIM unit as coupling to its bottom plate, and
       the O1P bridge ran 1 um from the TOP strap.
     - MIM signal units are contacted along one edge, and sensitive bridges
       keep 3 um from the straps: 2.5 fF to VOUTP and none to O1P.
   * - comparator, ready
     - With every PMOS at 0.18 um a stage-1 decision took 6.1 ns at ss
       against 4.7 ns (dac_settle at ss: only four comparator clocks fitted
       in its second search). The latch and reset PMOS of the StrongARM and
       the ready cell's NOR carry the decision, and at 1.62 V and -40 C a
       regular PMOS is barely on, so 20 % more length cost 0.9 ns a
       decision.
     - Those PMOS see no drain voltage in power-down (the reset holds both
       latch nodes at VDD), so they went back to 0.15 um. The output
       inverters' PMOS, which are off across the supply in power-down, stay
       at 0.18 um and grew from 0.6 to 0.75 um. A decision takes 5.35 ns at
       ss, and power-down stays at 0.88 uA at ff and 85 C.
   * - resamp layout
     - The planted third-stage fault changed only the schematic, and the
       converter benches simulate the extracted layout, which the fault left
       as it was. residue_loop at ss and -40 C gave 0.0077 mV, the same as
       the clean stage.
     - The fault changes the layout's device table as well, and its build
       redraws the layout (``make xschem layout``). LVS passes on the patched
       copy, and residue_loop at ss and -40 C gives 1771 mV.
   * - resamp layout
     - A track pitch of 0.6, 0.7, 1.0 and 1.4 um instead of 0.8 um moved
       the extracted wiring of G1P by at most 1.2 fF (41.6 to 43.0 fF) and
       of O1P from 38.9 to 43.6 fF, so the side coupling between tracks is
       a small part of it. The largest shares are to VSS (14.5 fF on G1P)
       and VDD (7.1 fF), and a wider pitch lengthens every vertical run.
     - The pitch stays 0.8 um. A shorter floorplan, not a sparser channel,
       is needed to cut these loads.
   * - resamp
     - On the extracted stage at ss and -40 C (residue_step, 43.1 ns) the
       output rang at about 10 ns and 60 mV after the slew. A probe showed
       A and B, which the slew drives to the rails, returning to their
       common mode over 10 to 15 ns, because the stage-2 current is small
       at cold against about 50 fF on each (the stage-3 gate and 15 to 22 fF
       of wiring). Stage 1 also woke 3.5 ns after AMP, because EN rose slowly
       through MO5, and meanwhile A and B went low and lifted the output
       common mode by 0.26 V.
     - Still open. At ss and -40 C on the extracted stage: R_B of 10, 14
       and 20 um gave 43.2, 41.7 and 43.3 ns. Stage-2 tails (M2T, M2F) 1.5
       times as wide with R_B of 6 and 10 um gave 43.2 and 43.1 ns, and
       twice as wide with 6, 8, 10, 12 and 14 um gave 42.9, 42.3, 36.8, 41.6
       and 42.7 ns. Limiters of 0.7 um gave 42.9 ns and a 6 um output PMOS
       42.8 ns. A 4 um MO5 and a 2 um MO3 raise EN sooner. Alone they gave
       43.3 ns, and with the doubled tails 39.3, 41.3 and 32.6 ns at R_B of
       8, 10 and 12 um.
   * - resamp
     - The best of these, stage-2 tails twice as wide with R_B of 10 um,
       settled at tt in 21.4, 19.0 and 25.8 ns (-40, 27, 85 C) but missed at
       ff and -40 C (30.4 ns) and at ss and 85 C (39.9 ns). The larger dead
       zone parks the output 5 to 17 mV short at the warm and fast corners,
       and it then creeps in with a time constant of 6 to 8 ns. With the
       faster MO5 and R_B of 12 um, tt and ff at 27 C parked 200 mV short
       (36.5 and 42.3 ns).
     - Not kept, because it misses at four corners against three for the
       stage as drawn. The dead zone that damps the ring at ss and -40 C is
       too large at the other corners, because it scales with the stage-2
       current.
   * - resamp
     - Stages 2 and 3 started on AMP while stage 1 waited for EN, the NOR of
       AMP and AZ through an inverter (3.5 ns at ss and -40 C on the extracted
       stage). O1 sat at VDD meanwhile, stage 2 pulled A and B to 0 V, and the
       output common mode rose to 1.058 V at ss and -40 C, 1.186 V at tt and
       27 C and 1.363 V at ff and 85 C (residue_step, extracted stage, commit
       7984c0e).
     - Stage 1 has equal foot switches on AMP and on AZ, O1 is parked by a
       series PMOS pair on AMP and AZ, and stages 2 and 3 follow AMP through
       two and three inverters (commit c92f71f). The common-mode peak is now
       0.825, 0.906 and 1.082 V and settle_ns 43.59, 18.20 and 13.27 ns at
       the same three points (42.01, 20.56 and 15.16 ns before). At ss and
       -40 C the row got worse, because the output now slews sooner and
       overshoots by 124 mV, and the differential ring decays with about
       12 ns. The change is kept for the common mode, and the damping at cold
       stays open.
   * - resamp layout
     - The layout table drew M1PP and M1PN as two devices of two 4 um fingers
       each where the schematic had one 16 um finger, and M1T, M3P, M1N, M1C,
       the stage-1 foot and M2F as pairs. LVS merges parallel devices and
       compares their total width, so it passed, and it passes a pair drawn
       as 3.5 + 2.5 um where the schematic has 3 + 3 um too (``signoff
       extract`` on a copy with that change). The schematic did not simulate
       what was drawn.
     - The schematic holds every drawn device under the table's name with
       its W, L and fingers, dummies included, and ``make layout`` compares
       the two by ``layout/check_devices.py`` (commit 8938e9c). The schematic
       netlist without wire loads now settles in 40.86 ns at ss and -40 C
       (``--schematic``), 2.7 ns from the extraction's 43.59 ns.
   * - resamp
     - A damping trial aimed at phase margin at the dead zone's edge at ss
       and -40 C: a res_high_po (W = 0.35 um) from AP to AN and another from
       BP to BN, added without parasitics to the extraction of commit
       8938e9c. They load the A and B poles, which lie below the crossover
       at cold. The residue_loopgain deck at ss and -40 C gave, for no
       resistor and for L = 100, 68 and 48 um (about 117, 80 and 56 kOhm
       there): phase margin at the edge -1.0, 26.9, 38.2 and 59.9 degrees at
       113, 95, 89 and 75 MHz, and at the settled point 19.6, 55.9, 69.1 and
       82.0 degrees, with the A pole at 53, 123, 158 and 199 MHz and T at
       1 MHz 38.8, 34.6, 33.0 and 31.1 dB (edge). residue_step at ss and
       -40 C went from 43.59 to 33.37 ns with 100 um (lobes of +51, -44 and
       -8 mV, the edge ring's envelope 7.5 ns in place of growing) and to
       37.57 ns with 68 um, where the output no longer overshoots but parks
       40 to 48 mV short from 13 to 19 ns and creeps in. At ff and 85 C the
       same resistors slowed the linear tail, whose time constant went from
       about 1.5 to 3.3 ns: 13.27 ns became 18.49 ns (100 um) and 20.59 ns
       (68 um), and the step fell from 766.8 to 762.9 and 761.2 mV.
     - Not kept. It improves ss and -40 C but slows ff and 85 C and lowers
       the gain there, and it does not reach 30 ns at cold. A fixed
       resistance lowers the stage-2 gain at every corner, while the phase
       margin is only short at cold. These were scratch copies of the
       residue_step and residue_loopgain run folders with the two resistors
       added to the extracted netlist.
   * - resamp
     - The same resistors swept in length, again added without parasitics to
       the extraction of commit 8938e9c in scratch copies of the residue_step
       and residue_loopgain run folders. settle_ns for L = 100, 110, 120,
       150, 200 and 250 um, against 43.59, 42.01 and 27.51 ns without them:
       at ss and -40 C 33.37, 40.99, 41.45, 42.21, not run and 43.05; at ss
       and 27 C 32.96, not run, 31.38, not run, not run and 36.52; at ss and
       85 C 34.12, not run, 33.06, 31.95, 30.75 and 29.98. At tt and -40 C
       100 um gave 20.59 ns (29.38 without), and at ff and 85 C 100, 120 and
       250 um gave 18.49, 17.59 and 14.70 ns (13.27 without), with a step of
       762.9, 763.6 and 765.2 mV (766.8 mV without). The edge point's
       phase margin at ss and -40 C was 26.9, 22.7, 18.1 and 10.2 degrees for
       100, 120, 150 and 250 um (-1.0 without), and the settled point's 55.9,
       50.5, 44.6 and 34.5 degrees (19.6 without). At ss and 85 C the
       resistors lower the stage-2 gain, so the tail that stays within 2.4 mV
       from 20 ns without them becomes a creep with a time constant of about
       5 ns (6.6, 3.4, 1.5 and 0.5 mV at 20, 25, 30 and 35 ns with 120 um).
       At ss and -40 C settle_ns is the last crossing of a ring whose lobes
       lie near 1 mV from 32 ns on, so it does not fall steadily with L (the
       envelope after 32.5 ns is 0.3 to 0.7 mV at 100 um and 0.9 to 1.4 mV at
       120 um).
     - 100 to 200 um are not kept, because each of them makes ss and 85 C
       miss 30 ns, which it met without the resistors. 250 um kept ss and
       85 C within 30 ns, the only length tried that did, and its worst case
       (43.05 ns at ss and -40 C) was still under 43.59 ns, so it is drawn in
       commit e474e5a (see the Ring amplifier damping section of the Cells
       document). Drawn and extracted it gives 40.40 ns at ss and -40 C and
       29.57 ns at ss and 85 C.
   * - residue_start bench
     - With its maximum step raised from 0.05 to 0.1 ns to save CPU,
       residue_start at ss and -40 C read 14.2 ns on the extracted stage,
       against 7.54 ns at 0.05 ns and 7.56 ns at 0.2 ns. A small numerical
       wiggle crossed the 1 mV band late.
     - The start-up deck kept its 0.05 ns step then. It was later given a
       0.5 ns largest step, which the truncation error limits, in place of a
       print step that capped every step (see the residue decks' CPU time
       below).
   * - resamp
     - At ss the stage-1 top-plate difference moved 1.36 mV between the
       first comparator clock and 20 ns later (vcm_step, CI run of commit
       69ca2bb), against 1 mV. A probe of the extracted stage showed the
       cause. When the VCM step moves the top plates by 0.5 V, the first
       stage is off and its gates follow through C_AZ. Its outputs, held to
       VDD only by 0.42 um PMOS, swung 1.5 V apart, and their return over
       4 ns coupled back through the input pairs' gate-drain capacitance and
       C_AZ onto the top plates.
     - The hold PMOS (MUOP, MUON) are 1 um. The outputs now return within
       2 ns, and the same probe gave 0.36 mV at ss (2 um gave 0.38 mV).
       residue_step at ss and -40 C on the redrawn stage stays at 43.2 ns.
   * - cdac1
     - With the drawn ring amplifier in the converter, its extracted Cf
       units carried 1.23 fF each of edge fringe from the top plate to the
       bottom plate, while the schematic DAC units carried none. The
       residue gain fell 4.6 % below 16 at tt, and the final code then
       depended on which way a stage-1 decision close to its threshold
       went. Two dc16 runs at tt with mismatch sample 1 that differed only
       in the simulator's truncation tolerance disagreed by up to 2 LSB on
       7 of 16 levels (INL 1.17 against 1.57 LSB).
     - Every undrawn DAC unit carries the same fringe as an estimated
       parasitic (1.23 fF on cdac1, 0.63 fF on cdac2 by perimeter), so the
       ratio of Ctot1 to Cf is that of the drawn units. At tt residue_step
       now ends at 0.814, 0.787 and 0.813 V against an ideal 0.800 V (-40,
       27 and 85 C, extracted stage); the 27 C figure is short because the
       output parks in the dead zone. dc16 at tt with nominal devices gives
       0.50 LSB, and the two tolerances now agree within 1 LSB on every
       level.
   * - cdac1, cdac2 build
     - With make -j, xschem stopped on the DAC slice with "Unmatched
       subcircuit schematic pin direction" for UP, DN and HOLD, and the
       failed netlist stayed behind for the next make. The symbol declared
       the three inputs as inout while the schematic has input pins.
     - The symbol's pins are inputs, xschem runs one schematic at a time
       under a lock, and make deletes a target whose recipe fails.
   * - converter decks
     - To bring the sign-off under its CPU budget, the converter decks set
       ngspice's truncation tolerance back to its usual 7 (xtrtol), which
       ngspice lowers to 1 in any deck with XSPICE devices. A dc16 run at tt
       took 10.5 in place of 24.5 CPU minutes, but the codes moved: at tt 4
       of 16 levels by 1 LSB (INL 0.78 against 0.50 LSB), and at ff with
       mismatch sample 1 the INL read 2.04 LSB against 0.71 LSB at 1 and
       1.10 LSB at 3 (scratch runs of the dc16 deck). A near-threshold
       stage-1 decision that goes the other way moves the code by the
       residue gain error, so the figure follows the simulator's step.
     - Not kept: the decks stay at ngspice's tolerance of 1, and the CPU
       budget stays open. The run at a tolerance of 3 took 19 CPU minutes at
       ff against about 24 at 1, and it still moved the INL by 0.4 LSB.
   * - residue and converter decks
     - The sign-off was over its CPU budget. A scratch copy of the dc16
       deck over 400 ns at tt showed 76 % of the analysis time in device
       evaluation, and the residue decks spent most of their steps at the
       0.1 ns or 0.05 ns cap that their print step set. ngspice's device
       bypass (option bypass=1) cut the device evaluation by 21 %, but a
       full dc16 run with it at ff with mismatch sample 1 read 1.24 LSB
       against 0.71 LSB (codes up to 2 LSB apart) and at ss with sample 2
       read 0.74 against 0.48 LSB. Those two scratch runs also lacked the
       sign-off's ngspice start-up file, so part of the difference may come
       from that.
     - Bypass is not used. The residue decks and the dac_settle and
       sample_error decks now give ngspice a largest step (0.5 ns for
       residue_loop, residue_start and sample_error, 0.2 ns for residue_step
       and dac_settle) above their print step, so the truncation error sets
       the step. At tt and 27 C residue_step went from 101 to 58 s of
       analysis at 0.5 ns with 20.64 against 20.54 ns settling. At ss,
       residue_step read 41.50, 42.01 and 41.85 ns at -40 C with a largest
       step of 0.1, 0.2 and 0.5 ns, and 29.52, 29.55 and 29.62 ns at 85 C (the
       0.1 ns figures from the CI run of commit b493196, the others from
       signoff sim). residue_loop moved by under 1 %, and residue_start read
       7.73, 7.38 and 7.49 ns at -40, 27 and 85 C against 7.59, 7.27 and
       7.37 ns in that CI run. dac_settle at ss read 0.835 against
       0.836 mV in 166 against 249 s, and sample_error 0.0002 against
       0.0068 mV (both microvolts) in 209 against 253 s. vcm_step keeps its
       0.05 ns step, because a 0.2 ns largest step moved its figure at ss
       from 0.424 to 0.475 mV. The converter decks with XSPICE devices keep
       their 0.5 ns print step as the largest step.
   * - cdac1, cdac2 (DAC slice)
     - To cut the converter's simulation time, the slice lost the gates that
       only repeated HOLD (its PMOS switch drivers became inverters fed by
       the VREFN drivers, 24 in place of 32 logic transistors), and the dummy
       unit of each CDAC got a cell of its own with only its VCM switches
       and booster (13 in place of 49 transistors). A 150 ns scratch run of
       the converter showed 15 % less device evaluation and half the netlist
       expansion time. With the slice's NAND3 also made small, dac_settle at
       ss read 1.21 mV against 0.835 mV, all of it at the first comparator
       clock of each search: HOLD's gate load had fallen from about 63 to
       29 um a CDAC, so HOLD rose sooner and the first clock came 0.20 ns
       earlier into the tail that the residue stage's output reset leaves
       on the top plates. With the NAND3 at its old size and the sartimer's
       second HOLD inverter at L=1.1, dac_settle read 0.797, 0.246 and
       0.329 mV at ss, tt and ff, vcm_step 0.414, 0.543 and 0.546 mV,
       sample_error 0.0048 mV at ss and tie 511 to 511 at tt, and dc16 at
       tt gave the same 16 codes as before. But dc16 at ff with mismatch
       sample 1 read 2.11 LSB (0.71 LSB before): the level at -0.468 V gave
       209 where every other level rose by 2 or 3 codes, so its stage-1
       decision went the other way (signoff sim of each bench at one corner).
     - Not kept: the slice, the dummy units and the sartimer are as before.
       The change itself is sound, but it showed that linearity at ff with
       sample 1 rests on which way one near-threshold stage-1 decision
       goes. A flip costs about 2 LSB there, because the residue gain at ff
       is 15.47, 3.3 % low against the 1 % budget (listed in
       signoff/pending).
   * - comparator
     - Started frozen (GO low, FRZ high), as the tie detector leaves it, the
       stage-1 comparator with its ready cell and sartimer waited 23.9 ns
       for its first decision at ss with mismatch sample 1, and with seeds
       1 to 10 at ss four loops made only 0, 1, 10 and 46 decisions in
       360 ns in place of 57 (comparator_release, signoff sim at ss). GO
       rested at 0.62 V through reset: the reset PMOS M33 and the FORCE
       PMOS M34 (1 um / 0.18 um) pulled against the keeper NMOS M38
       (0.42 um / 0.5 um), which has about twice the overdrive of a PMOS
       at 1.62 V and -40 C, and GO stayed under the FRZ inverter's
       threshold, so FRZ kept M38 on and M13 and M14 held the latch at VDD.
       FORCE fired again and again, and its 0.42 um pull-down M15 could
       not move XN against M14. The tie run is at tt with nominal devices,
       the model's comparator deck started from a nodeset with GO high, and
       the converter decks raised PD only after time 0, so no bench started
       the cell frozen at ss.
     - M38's source now reaches ground through M62 (gate CLKC) and M45
       (gate FORCEB), so the keeper conducts only while CLKC is high and
       FORCE is low, and neither release pulls against it. The loop now
       makes 53 to 59 decisions at ss with seeds 1 to 30 and waits at most
       7.6 ns for one, started frozen or from a plain operating point. The
       comparator_release rows hold it at every corner, the converter decks
       start with PD high from time 0 as at power-up, and the model's
       comparator deck needs no nodeset.
   * - model
     - The model bench at ss missed the sndr row with sample 1 (52.9 dB, and
       55.3 dB with sample 2, CI run of commit beccf43). The characterisation took
       res_tau from the last exits of the 10 % and 1 % bands, and the 1 %
       band is about as wide as the stage's ring at ss, so one circuit gave
       8.3 and 14.4 ns and every residue settled on that one slow pole. The
       model also counted the ready detector and the comparator's reset twice
       in each decision, and added the comparator's trip point to the input
       where it must subtract it.
     - The residue deck lists its step's error every 0.25 ns, and the
       characterisation fits a main pole to the deck's 10 % band exit and
       keeps the rest of the error as a table, failing when the fit misses
       the deck. Every decision-loop delay comes once from the comparator
       deck, and the trip point is subtracted. The model bench then gave
       61.1 and 60.3 dB at ss (signoff sim of the model bench, before
       commit). A first fit of an exponential tail and a damped ring missed
       the deck's error by up to 0.67 % of the step, because after the slew
       the step overshoots by about 3 % and its ring hardly decays from 36
       to 47 ns, so the table took its place.
   * - spectrum measurement
     - measure/spectrum.py accepted a record of 64 codes and took the largest
       bin as the tone, so a bit-reversed or shuffled record gave a figure.
     - At least 4096 codes, the points and cycles stated in the record's
       header, and the tone at the stated bin, each with a test.
   * - model
     - A trial that took clkgen's delays from a clkgen deck at the corner and
       clocked the model's logic from CLKI, as the converter does, brought
       every phase edge within 5 ps of a transistor run at ss. It made the
       logic bench's case "PD released 20 ps after a CLK rise" fail once,
       because CLKI lags CLK by 0.22 ns at ss, so the logic took the release
       on that rise and the first sampling edge came one rise early. Clocked
       from CLK instead, TOP2 fell after the logic's UP and DN changed, and
       residues were taken off the reset DAC.
     - Not kept. The datasheet's release rule gives a setup before a CLK
       rise and no hold after one, so the trial waits until that rule is
       settled (model_window in signoff/pending).
   * - model
     - The characterisation failed at tt: the model's settling differed from
       the residue deck's by 0.221 % of the step at 8.50 ns, against the fit
       check's 0.2 % (make agreement at tt on commit 7984c0e). The tail
       table had a 0.5 ns spacing, and the model interpolates it linearly,
       so the fast error just after the 10 % band exit, which the model bench
       at ss never reaches, fell between two entries.
     - The table takes the deck's own 0.25 ns spacing. The fit of the same
       tt deck output then passes, as does ss's. The model holds 400 entries
       and stops when a parameter file has more.
   * - jurvo_ctrl
     - With GO1 and GO2 as registers that a search's last decision resets,
       the logic testbench (make logic-test) gave 4 failures of "UP2 and DN2
       clear with the sixth decision" in its case of searches whose readies
       stop, on commit d5ee49b before its check was changed. A stopped search
       now ends one CLKI period after it started, where its result is taken,
       instead of at its clear, and GO2 fell with partial decisions held.
     - Kept, because no single register can rise at one CLKI edge and fall at
       the other with its reset released by the edge that sets it. The check
       now accepts GO2 falling at the CLKI fall that takes the code, and a new
       check holds GO1's fall to AMPREQ or the CLKI rise that takes D1. The
       codes of the stopped searches are checked as before.
   * - jurvo_ctrl
     - The ready buffer (then a clkbuf_4) was missing from the routed design
       (make flow, scratch run on the working tree after commit d5ee49b), and
       READY1 still carried 26.9 fF. Timing-driven global placement runs
       remove_buffers, which takes out instantiated buffers as well.
     - flow/post_floorplan.tcl marks both ready buffers dont-touch.
   * - jurvo_ctrl
     - With a clkbuf_4 on each ready pin driving the clock gates and AMPREQ,
       the slow corner had -0.078 ns of setup slack on UP1[1] and DN1[1]
       against the 1.55 ns DAC budget (buffer 0.322 ns into 27 fF), and
       AMPREQ rose 1.24 ns after READY1 (make flow, scratch runs on the
       working tree after commit d5ee49b).
     - A clkbuf_8 drives the clock gates, and AMPREQ is clocked by the READY1
       pin itself. Setup slack is 0.041 ns (slow) and 0.096 ns (fast), AMPREQ
       rises 0.89 ns after READY1 at the slow corner, and READY1 carries
       7.3 fF (make flow on commit 85d9394).
   * - converter netlist
     - dc16 at ss with the routed logic delays (signoff sim, nominal devices,
       commit 85d9394) gave no figures: ngspice reported 65 time reversals
       in the Icarus shim of d_cosim, the first at the CLKI rise at 200.44 ns,
       and signoff voids a run with an ngspice error. d_cosim's own delay was
       1 ps, with the routed delays in the output buffers, so its outputs fell
       inside the analog step, which ngspice rejected and retried from an
       earlier time than the shim had reached.
     - d_cosim takes the shortest routed delay of the corner (0.842 ns at ss)
       and each output buffer the rest.
   * - converter netlist
     - With the routed logic timing, dc16 at ss gave amp_min_ns 43.38 ns,
       1.62 ns under the 45 ns that residue_step assumes (signoff sim,
       nominal devices, commit 6fe1b07; CI ca39bf4 gave 44.2 to 44.8 ns with
       0.6 ns for every logic output). In the first conversion the 7.3 fF on
       READY1 (ready buffer, AMPREQ register and wiring) cost 1.04 ns over the
       search and AMPREQ's 0.89 ns 0.22 ns (copies of the dc16 deck with the
       phases saved, the Logic implementation document).
     - Open. AMPREQ behind the ready buffer rose 1.24 ns after READY1, and a
       clkbuf_4 in place of the clkbuf_8 took UP1 and DN1 past their DAC
       budget at the slow corner (see the rows above); neither was run in the
       converter. The rest needs a stronger ready output or less time
       elsewhere in the window.

   * - vcmboost, bootstrap
     - At every turn-on the capacitor's lower plate CBN fell to -0.54 V in
       the boosters and -0.48 V in the bootstrap cells at ff, so M5 and M6
       saw VDD - CBN, up to 2.45 V at ff, 2.26 V at tt and 2.09 V at ss
       (copies of the dac_settle deck with the terminals saved, commit
       7984c0e). M2 had released CBN and M4 was still off, so the charge
       that M3 passed to VG came from the small capacitance on CBN alone.
     - M10, an NMOS of 0.6/0.15 um from VCM (VIN in the bootstrap cells) to
       CBN, has its gate on an inverter of X, so it turns on once M3
       conducts. In the bootstrap cells M2 moved to its own inverter of EN,
       so that it holds CBN until X has fallen, as in the boosters. CBN now
       falls to at most -0.10 V. No device of these cells has more than 2.075
       V between gate and source or drain at ff (within VDD + 0.1 V), 1.902 V
       at tt (0.01 ns a conversion above 1.9 V) and 1.77 V at ss (0.01 to
       0.03 ns a conversion above 1.72 V), from the same copies on commit
       49e56f8 (Gate-oxide stress of the boosted switches, in Cells and
       phases). The boosted VCM gates peak 17 to 62 mV lower.

       On commit 49e56f8, ``signoff sim`` on the schematics gave 0.7955 and
       0.3096 mV in dac_settle at ss and ff, 0.424 mV in vcm_step at ss and
       0.0055 mV in sample_error at ss. Copies of the sign-off decks with the
       same cells gave 0.2370 mV in dac_settle at tt, 0.5419 and 0.5487 mV
       in vcm_step at tt and ff, and 0.0048 and 0.0053 mV in sample_error at
       tt and ff. The unchanged design gives 0.2371, 0.7741 and 0.3049 mV in
       dac_settle at tt, ss and ff, 0.5517, 0.4256 and 0.5430 mV in
       vcm_step, and 0.0048, 0.0002 and 0.0131 mV in sample_error (signoff
       sim for dac_settle at ff and sample_error at tt, copies of the
       sign-off decks otherwise). With the time step limited to 0.19 ns in
       place of 0.2 ns, the unchanged dac_settle deck gives 0.3120 mV at ff
       and 0.8011 mV at ss, so the rise of 21 uV at ss lies within that
       bench's numerical resolution. No such check was run for vcm_step
       and sample_error, but a copy of the sample_error deck with the same
       cells in another netlist order gave 0.0171 mV at ss, so that bench
       does not resolve 12 uV.

       The trials below were not kept. Each was judged on the oxide-stress
       copies of the dac_settle deck (the converter's schematic netlists of
       commit 7984c0e with the change) or, where marked, on a scratch bench
       built from the same netlists. That bench holds one booster (WB = 9,
       the two 6 um VCM switches of cdac1's 16-unit slice, driven through
       the slice's enable inverter) and one bootstrap cell at 1.19 V in, and
       the unchanged cells put 2.42 and 2.43 V across M6 there at ff. The
       aim was at most VDD + 0.1 V (2.08, 1.9 and 1.72 V at ff, tt and ss).

       * M10, an NMOS of 0.6/0.15 um from VCM (VIN in the bootstrap cells)
         to CBN with its gate on EN. CBN stays above ground and M5 and M6
         see at most 2.06 V at ff. M10 lifts CBN before M3 conducts,
         though, so CBP rises above VDD while VG is at ground. M1 then sees
         2.26 V in the bootstrap cells and 2.10 V in the boosters at ff
         (0.05 ns a conversion above 2.08 V), 2.10 and 1.98 V at tt, and
         1.93 and 1.84 V at ss. On the scratch bench the boosted gates fell
         by 35 to 43 mV in the booster and 13 to 16 mV in the bootstrap
         cell, because M1 no longer tops the capacitor up during the
         undershoot. dac_settle gave 0.2381, 0.7754 and 0.3084 mV at tt, ss
         and ff, vcm_step 0.5472, 0.4205 and 0.5488 mV, and sample_error
         0.0065, 0.0044 and 0.0092 mV (signoff sim of each bench).
       * M10 at 0.42 or 0.5 um, or at 0.6 um with a length of 0.3 or
         0.5 um (scratch bench, ff). At 0.42 um CBN still reaches -0.13 V,
         and at every size M1 of the bootstrap cell sees 2.22 to 2.27 V.
       * M10 of 1 um on a second inverter after ENB (scratch bench, ff).
         It turns on too late, and CBN reaches -0.36 V.
       * M2 released two to eight inverter delays later, without M10
         (scratch bench, ff). CBN reaches -0.37 V with two and -0.20 V with
         four. With six or eight it goes below ground while M2 is still on,
         because M2 cannot carry M3's charging current, and M2 sees 2.17 to
         2.26 V.
       * M4 at 2 or 4 um, regular or low-threshold (scratch bench, ff). CBN
         still reaches -0.37 to -0.48 V, because M4 stays off until VG is a
         threshold above CBN.
       * M10 as in the first trial, with every boost capacitor about a
         tenth wider (WB of 9.8, 7.7, 6.6 and 8.8 um in cdac1 and 5.5 um in
         cdac2, 17 um in the bootstrap cells) to restore the boosted gates.
         dac_settle gave 0.2368, 0.7979 and 0.3084 mV at tt, ss and ff
         (signoff sim), so the wider capacitors were dropped.
       * M10 of 0.6 um on an inverter of X as now drawn, with M2 of the
         bootstrap cells left on ENB. No booster device sees more than
         2.05 V at ff, 1.89 V at tt and 1.73 V at ss (0.02 ns a conversion
         above 1.72 V). In the bootstrap cells M2 is off before X falls, and
         the inverter's input adds to the charge that X dumps onto CBN, so
         CBP rises 0.12 V above VDD with VG at ground. M1 there sees 2.11 V
         at ff, 1.95 V at tt and 1.77 V at ss, 0.02 to 0.05 ns a conversion
         above VDD + 0.1 V. dac_settle gave 0.2373, 0.7697 and 0.3104 mV at
         tt, ss and ff (from the same copies), vcm_step 0.5482, 0.4233 and
         0.5444 mV, and sample_error 0.0053, 0.0081 and 0.0146 mV (copies of
         the sign-off decks).
   * - model
     - The characterisation stopped with "no capacitance of
       c.xcdac1.xc16p[0].c1 in the residue deck's device table" once the
       booster and residue-stage changes of commits 49e56f8 and e474e5a were
       in (signoff sim of the model bench at ss). The deck's operating point
       now takes dynamic gmin stepping, and ngspice's note of it, written to
       stderr, landed inside a line of the device table, because the deck's
       two output streams went to one file.
     - The characterisation writes stdout and stderr to separate files,
       reads the figures from stdout alone and looks for errors in both.
