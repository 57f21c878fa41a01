Cells and phases
================

Jurvo is built from nine leaf cells, each an xschem schematic in ``xschem/``, and
the conversion logic in ``rtl/``. The converter netlist ``spice/jurvo.spice``
instantiates the cells by position, so each schematic declares its pins in
exactly the order given here (the order of the ``ipin``, ``opin`` and ``iopin``
instances in the file). Every cell has ``VDD`` and ``VSS``. Logic levels are
full swing, and a control input is active high unless its name ends in ``B``.

Cell ports
----------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Cell
     - Ports, in order
     - Function
   * - bootstrap
     - VIN BOOT PD B16 B8 B4 B2 B1 B0 VDD VSS
     - One side. Six bootstrapped NMOS switches share one boosted gate and
       connect VIN to the six bottom-plate groups of one side of cdac1 while
       BOOT is high. PD high clamps the boosted gate and discharges the
       bootstrap capacitor.
   * - cdac1
     - B16P B8P B4P B2P B1P B0P B16N B8N B4N B2N B1N B0N TOPP TOPN
       UP4 UP3 UP2 UP1 UP0 DN4 DN3 DN2 DN1 DN0 HOLD TOP VREFP VREFN VCM VDD VSS
     - 2 x 32 units (16, 8, 4, 2, 1, dummy). While HOLD is high, group k
       of side P goes to VREFP when UPk is high, to VREFN when DNk is high and
       to VCM otherwise; side N is mirrored. TOP high ties both top plates to
       VCM.
   * - cdac2
     - VOUTP VOUTN TOPP TOPN UP4 UP3 UP2 UP1 UP0 DN4 DN3 DN2 DN1 DN0
       TRK HOLD TOP VREFP VREFN VCM VDD VSS
     - As cdac1, with smaller units. While TRK is high, every bottom plate of
       side P follows VOUTP and of side N follows VOUTN.
   * - comparator
     - INP INN CLKC FORCE OUTP OUTN Q VDD VSS
     - StrongARM latch. OUTP and OUTN are low while CLKC is low, and one of
       them rises after CLKC rises (OUTP when INP > INN). Q is the output
       latch and holds the last decision through reset. FORCE high ends a
       tie by pulling the latch to OUTN.
   * - ready
     - OUTP OUTN CLKC READY FORCE VDD VSS
     - READY rises after either output, late enough for Q to be settled.
       FORCE rises if no decision has come about 2 ns past the nominal
       decision time at the corner, and falls with CLKC.
   * - sartimer
     - EN HOLD READY CLKC VDD VSS
     - CLKC is low while EN or HOLD is low, falls at once when READY rises, and
       rises a settle delay after READY falls. The delay comes from a poly
       resistor and a MIM capacitor, about 3.0 ns at ss and 1.9 ns at ff,
       because the boosted CDAC's steps settle in about 2 ns at every
       corner. After HOLD rises the delay is about 1 ns longer at ss, so that
       the first decision also waits for the VCM step.
   * - resamp
     - TOPP TOPN VOUTP VOUTN AMP AZ PD VCM VDD VSS
     - Ring amplifier with C_AZ, Cf, SC CMFB and switches. TOPP and TOPN are
       the cdac1 top plates, which are the summing nodes. AMP high
       amplifies, with Cf from TOPP to VOUTP and from TOPN to VOUTN. AZ high
       auto-zeroes the first stage, parks stages 2 and 3, holds the outputs
       at VCM and refreshes the CMFB. With neither, the amplifier is off
       and its outputs are held at VCM. PD resets every bias-holding
       capacitor.
   * - clkgen
     - CLK SP AMPREQ PD CLKI TOP1 AZ BOOT HOLD1 TOP2 TRK2 HOLD2 AMP VDD VSS
     - Buffers CLK (CLKI, to the logic) and makes every phase below from
       CLK, the logic's SP and AMPREQ, and PD. In power-down every output
       but CLKI is low.
   * - refdecap
     - VREFP VREFN VCM VSS
     - MIM decoupling of the three references.

Schematics
----------

The ring amplifier and the comparator are drawn with the signal flowing from
left to right, real wires along the signal path, and the supply labels at the
top and bottom of each stack. The text beside a device gives the reason for
its size. The ring amplifier is drawn as two halves, P above N, with the
devices that both halves share (the CMFB tail, the tail switches and the CMFB
switches) in the P half. Its control gates and its estimated wire loads are
drawn below. Below them are the second halves of the devices that the layout
draws as two halves, the layout's dummies and the damping resistors, joined
to the rest by their labels, so that every drawn device is an instance of the
schematic.

.. image:: resamp_schematic.png

.. image:: comparator_schematic.png

Both files are written by ``xschem/draw_schematics.py``, which holds every
device's size and connections and the reason for its size. To change either
cell, you edit the script and run ``python3 xschem/draw_schematics.py``,
because an edit made in xschem is overwritten by the next run. The script
stops if a pin or a wire end touches a wire of another net. ``make
schematic-png`` redraws the two pictures and needs ``xvfb-run`` (apt package
xvfb).

Comparator tie freeze
---------------------

Two tie detectors (M29 to M32, M47, M48 and M54 to M61) watch the latch
nodes XP and XN. When both stay below the detectors' threshold, as in an
exact tie, the detector outputs AP2 and AN2 both rise and pull GO low. GO
low holds XP and XN at VDD through M13 and M14, so the latch stops
regenerating, and the freeze latch (the inverter M41 and M42 and the weak
keeper M37 and M38) keeps GO low. GO is released either by the ready cell's
FORCE, which raises GO through M34 while M15 pulls XN down, so the tie ends
towards OUTN, or by the next reset, which raises GO through M33.

The keeper's pull-down M38 reaches ground through M62 (gate CLKC) and M45
(gate FORCEB), so it conducts only while CLKC is high and FORCE is low.
Neither release pulls against it. A keeper that stays on would fight both
releases, and at 1.62 V and -40 C its NMOS has about twice the overdrive
of the release PMOS, so with some mismatch draws GO would rest below the
FRZ inverter's threshold and the cell would stop deciding.

The comparator_release bench runs the stage-1 comparator with its ready
cell and sartimer, free-running on +1 mV, started frozen (GO low and FRZ
high). Its inputs come through 2 kohm into 1 pF a side, and Q and READY
carry the routed logic's pin loads (7 fF and 21 fF). It counts the READY
rises in the 360 ns after EN rises and finds the longest wait for one,
which at every corner must stay under 9 ns, the loop's period at ss with
nominal devices plus the guard's 2 ns. The figures below are from CI beccf43
(the README's run), on the schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decisions (nominal; samples 1, 2)
     - Longest wait in ns (nominal; samples 1, 2)
   * - tt
     - 83; 83, 83
     - 4.67; 4.57, 4.53
   * - ss
     - 57; 57, 57
     - 6.65; 6.45, 6.41
   * - ff
     - 101; 105, 104
     - 3.85; 3.69, 3.80

Conversion logic
----------------

``rtl/jurvo_ctrl.sv`` runs in ngspice through d_cosim on Icarus. Its co-simulation
wrapper has one input and one output vector. The first node listed on a d_cosim
instance is the most significant bit of the vector.

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Meaning
   * - PD
     - in
     - power-down, asserts asynchronously
   * - CLKI
     - in
     - buffered CLK
   * - READY1, Q1
     - in
     - stage-1 ready and decision (Q1 high: input above the DAC level)
   * - READY2, Q2
     - in
     - stage-2 ready and decision
   * - SP
     - out
     - high during the CLK period that ends with the sampling edge
   * - AMPREQ
     - out
     - stage 1 has made its five decisions; amplification may start
   * - GO1, GO2
     - out
     - a search of stage 1 or 2 is under way (sartimer EN)
   * - UP1[4:0], DN1[4:0]
     - out
     - cdac1 switch requests, bit 4 on the 16-unit group
   * - UP2[4:0], DN2[4:0]
     - out
     - cdac2 switch requests
   * - DOUT[9:0], DVALID
     - out
     - output code and its strobe

Phases
------

A conversion lasts two CLK periods (100 ns at 10 MS/s). The sampling edge is the
CLK rise that ends the period in which SP is high.

.. list-table::
   :header-rows: 1

   * - Phase
     - High
     - Edges
   * - TOP1, AZ
     - SP high and CLK low: stage-1 tracking and auto-zero
     - rise about 0.7 ns after the CLK fall, after TRK2 has fallen; fall
       first at the sampling edge
   * - BOOT
     - as TOP1, with HOLD1 low
     - falls 0.2 to 0.5 ns after TOP1 (bottom-plate sampling)
   * - HOLD1
     - from BOOT's fall until tracking starts (the CLK fall with SP high)
     - never overlaps BOOT
   * - AMP
     - from AMPREQ to the CLK fall
     - falls 0.2 to 0.5 ns after TOP2
   * - TOP2
     - as AMP
     - falls first at the CLK fall (stage-2 sampling edge)
   * - TRK2
     - as AMP, with HOLD2 low
     - never overlaps HOLD2
   * - HOLD2
     - from TRK2's fall to the next AMPREQ
     - 

In power-down the logic drives every output low without a clock, clkgen holds
every phase low, and resamp resets C_AZ and the CMFB capacitors.

Devices
-------

Every device is the kit's: ``nfet_01v8``, ``pfet_01v8``, ``nfet_01v8_lvt``,
``pfet_01v8_lvt``, ``cap_mim_m3_1`` and ``res_high_po``. Each MOS gives its
junction areas and perimeters (``ad as pd ps``). Matched units are separate
instances, because copies made with ``m`` share one mismatch draw. Each
schematic carries its estimated wire loads as ``parax_cap`` instances. The
residue stage is drawn (see ``layout.rst``): the benches simulate its
extracted layout instead, and LVS compares the layout with the schematic
without those loads.

Ring amplifier currents
-----------------------

The table gives each stage's current and the output slew rate. It was made by
scratch runs of the residue_step deck with the device currents saved, each
corner at its own temperature (tt 27 C, ss -40 C, ff 85 C), on the schematic
of commit 906af7c (before) and of commit a9e6c96 (after). Stage currents
are the supply current of each stage during amplification, and the slew rate
is the mean differential slope between 20 % and 80 % of the step. "Before" is
the first converter's stage, "after" the one with low-threshold PMOS at the
trip point and no stage headers.

.. list-table::
   :header-rows: 1

   * - Stage
     - Stage 1 (uA)
     - Stage 2 (uA)
     - Stage 3 at rest, each side (uA)
     - Limiter peak (uA)
     - Slew (mV/ns)
   * - before, tt
     - 240
     - 109
     - 0.49
     - 64.5
     - 312
   * - before, ss
     - 19.7
     - 10.6
     - 0.04 to 0.08
     - 11.3
     - 58
   * - before, ff
     - 597
     - 260
     - 1.39
     - 55.5
     - 138
   * - after, tt
     - 349
     - 104
     - 8.0
     - 55.3
     - 213
   * - after, ss
     - 117
     - 36
     - 1.3
     - 30.0
     - 138
   * - after, ff
     - 596
     - 167
     - 18.5
     - 92.9
     - 156

At ss stages 1 and 2 now keep a third of their tt current instead of a
twelfth, and the output slews 2.4 times faster.

Ring amplifier start
--------------------

Stage 1 starts with AMP itself. Its foot is a pair of switches on AMP (M1SAa
and M1SAb) beside an equal pair on AZ (M1SZa and M1SZb), so it runs at the
same foot drop during auto-zero and amplification, and the PMOS that park O1
at VDD are a series pair on AMP and AZ (MUO and MUZ), so the park lets go at
the same edge. Stages 2 and 3 (the stage-2 foot, the parks of A and B, the
R_B pass gate and the output resets) follow AMPD and AMPDB, which are AMP
after two and three inverters, so O1 has left VDD before stage 2 conducts. At
ss and -40 C on the extracted stage AMPD rises 1.21 ns and AMPDB falls
1.65 ns after AMP, when O1P and O1N have come down from VDD to about 1.05 and
0.85 V (a copy of the residue_step run of commit c92f71f with the inner nodes
saved). When stage 2 started first, O1 still sat at VDD, stage 2 pulled A and
B of both halves to 0 V, and both third-stage PMOS turned fully on, so the
output common mode rose by 0.25 V at ss and -40 C and rang for about 13 ns.

residue_step prints the output common mode's peak between the rise of AMP and
the end of amplification (``cm_peak_v``) and its value at the end
(``cm_end_v``) beside ``settle_ns``. The table gives them on the extracted
stage, from ``signoff sim signoff/resamp.toml residue_step`` at each corner at
the temperature named. "Before" is commit 7984c0e, where stage 1 waited for a
NOR and an inverter on AMP and AZ, and "after" is commit c92f71f.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns before, after
     - cm_peak_v before, after (V)
     - cm_end_v before, after (V)
   * - ss, -40 C
     - 42.01, 43.59
     - 1.058, 0.825
     - 0.835, 0.794
   * - tt, 27 C
     - 20.56, 18.20
     - 1.186, 0.906
     - 0.917, 0.875
   * - ff, 85 C
     - 15.16, 13.27
     - 1.363, 1.082
     - 1.115, 1.067

At the other points the stage of commit c92f71f gives 42.01 ns at ss and
27 C, 27.51 ns at ss and 85 C, 29.38 ns at tt and -40 C, 15.76 ns at tt and
85 C, 14.49 ns at ff and -40 C and 12.78 ns at ff and 27 C (the same runs on
the extracted stage), with the common-mode peak between 0.84 and 1.00 V. The common-mode kick is
gone at every corner, and at ss and -40 C the common mode now stays within
25 mV of VCM. The ss and -40 C row still misses 30 ns,
and by 1.6 ns more than before: the output now slews sooner and overshoots by
124 mV, and the differential ring of about 10 ns decays with a time constant
of about 12 ns (lobes of +124, -80, +52 and -19 mV), against lobes of 20 to
25 mV before. The early common-mode rise had slowed the slew, so it hid part
of the poorly damped differential loop that the loop gain below describes.

The change costs no power: on commit c92f71f the power bench gives
0.820 mW at tt and the power-down bench 0.894 uA at ff (``signoff sim
signoff/jurvo.toml``), residue_start 7.73 and 2.52 ns and residue_loop 0.032
and 0.066 mV at ss and -40 C and at ff and 85 C, and vcm_step 0.35 mV at ss.

The schematic netlist that LVS compares (without the estimated wire loads),
with every device split as it is drawn, settles in 40.86 ns at ss and -40 C
(``signoff sim`` with ``--schematic`` on commit 8938e9c, which made the
schematic's instances equal to the drawn devices), against 43.59 ns for the
extraction of the same commit.

Ring amplifier loop gain
------------------------

The residue stage's loop runs from the summing node (the cdac1 top plate)
through C_AZ, the three stages and Cf back to the summing node. The
residue_loopgain deck (``benches/residue_loopgain.sp``) measures its
differential loop gain T from 1 MHz to 10 GHz. It runs the residue_step
transient to 1 ns before AMP falls, holds the top plates, G1 and the CMFB node
at their end values for the operating point, and breaks the loop at both
summing nodes in a copy of the stage that ``measure/residue_loopgain.py``
writes from the netlist under test. Cf and the wiring that couples the
outputs and inner stages into the top plate go to the feedback side of the
break, while C_AZ and cdac1 stay on the amplifier side. Neither side is a low
impedance (about 66 fF of Cf against about 1.1 pF of top plate), so a voltage
injection alone reads T wrongly: at ss and -40 C and the settled point
below it gives 17 dB at 100 MHz, where T is -3 dB. The deck therefore makes
both of Middlebrook's injections, in opposite phase in the two halves, and
the script combines them into T, which is exact whatever the impedances on
the two sides.

``make loopgain`` runs the deck through ``signoff sim`` with
``benches/residue_loopgain.toml`` on the extracted stage, at ss and -40 C and
at tt and 27 C, into ``build/loopgain/``. It is not part of CI.

The loop is measured at two operating points. At the settled point the
output stage rests in its dead zone. At the edge point a static 5 uA load is
drawn from VOUTP and fed into VOUTN, and the first-stage gates move until one
device of each output carries it. This is the stage as it is during the ring,
when the output leaves the dead zone. The ring column is the least damped
pair of closed-loop poles (the roots of 1 + T from a rational fit of T), given
as its frequency and the time constant of its envelope, where a negative time
constant grows. The fit takes the lowest order, up to eight poles, that comes
within 0.5 dB of T up to 1 GHz. A well-damped loop needs the higher orders,
because T then shows a small resonance near 85 MHz that the ring no longer
hides. A closed-loop pair within 10 % of a zero of T is such a resonance,
which the loop passes almost unchanged, so it is left out, as is any pair
above 500 MHz, where the fit has no data to hold it. When no pair remains,
the script prints ``ring_pairs = 0`` and the column reads "none". The O1,
A and B poles are one-pole fits of each stage's own transfer (O1/G1, A/O1
and B/O1) up to 200 MHz.

.. list-table::
   :header-rows: 1

   * - Stage, corner, point
     - Output devices (uA)
     - T at 1 MHz (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Ring (MHz, ns)
     - O1, A, B poles (MHz)
   * - extracted, ss -40 C, settled
     - 1.2 and 1.1
     - 35.6
     - 81.6
     - 18.8
     - 87, 14.0
     - 76, 59, 130
   * - extracted, ss -40 C, edge
     - 5.7 and 5.0
     - 38.8
     - 112.6
     - -1.3
     - 112, -154
     - 75, 53, 53
   * - extracted with the damping chains, ss -40 C, settled
     - 1.2 and 1.1
     - 33.3
     - 69.9
     - 33.5
     - 80, 8.4
     - 75, 69, 175
   * - extracted with the damping chains, ss -40 C, edge
     - 5.7 and 5.0
     - 37.0
     - 98.8
     - 10.9
     - 102, 20.3
     - 74, 69, 67
   * - extracted, tt 27 C, settled
     - 8.3 and 8.6
     - 33.5
     - 94.8
     - 61.2
     - 133, 1.7
     - 138, 184, 208
   * - extracted, tt 27 C, edge
     - 11.1 and 10.8
     - 33.1
     - 100.2
     - 62.4
     - 144, 2.1
     - 137, 206, 222
   * - schematic, ss -40 C, settled
     - 1.2 and 1.1
     - 40.6
     - 152.6
     - 27.8
     - 168, 4.6
     - 148, 156, 228
   * - schematic, ss -40 C, edge
     - 5.7 and 5.0
     - 47.2
     - 209.4
     - 5.6
     - 210, 17.9
     - 142, 131, 123

The output devices are the pull-up of VOUTP and the pull-down of VOUTN, the
devices that carry the edge load. The loop figures of the extracted ss rows
were made by the bench through ``signoff sim`` at ss and -40 C (the first run
of ``make loopgain``). Their stage poles, the tt rows and the schematic rows
were made by the same deck and script run directly with ngspice, on folders
prepared as the bench prepares them, with the kit's tt models and with
``build/layout/resamp.spice``. All are of commit 9790909, except the rows
with the damping chains (see Ring amplifier damping below), which come from
the bench through ``signoff sim`` at ss and -40 C on commit e474e5a.

To find the node behind each pole, capacitance was added to one node of
each half in the small-signal analyses only (a capacitor whose series
resistor was switched from 1e15 to 1 ohm after the transient), on the
extracted stage at ss and -40 C, in scratch copies of the deck.

.. list-table::
   :header-rows: 1

   * - Added to each half
     - Settled: unity gain (MHz), margin (deg)
     - Edge: unity gain (MHz), margin (deg)
   * - none
     - 81.6, 18.8
     - 112.6, -1.3
   * - 20 fF on G1
     - 79.4, 20.0
     - 109.9, -0.5
   * - 20 fF on O1
     - 78.4, 16.0
     - 107.7, -4.4
   * - 50 fF on O1
     - 74.1, 13.1
     - 101.4, -7.6
   * - 20 fF on A
     - 71.7, 18.2
     - 103.3, -1.3
   * - 50 fF on A
     - 61.4, 19.6
     - 94.1, 0.9
   * - 20 fF on B
     - 80.5, 17.6
     - 105.7, -2.2
   * - 20 fF on the outputs
     - 78.7, 19.8
     - 109.1, -0.6

Capacitance on the stage-1 and stage-2 tails (TP, TP2, TN, TN2) and on the
CMFB node moved neither figure.

On the extracted stage at ss and -40 C the loop crosses unity at 82 MHz with
19 degrees of margin while the output stage rests in its dead zone, and at
113 MHz with -1 degree once the output stage carries 5 uA. The ring of about
10 ns that residue_step shows there (settle_ns 42.0 ns, ``signoff sim`` at ss
and -40 C of the same commit) is this crossover. Its first lobes
after the slew (+25, -16, +22 and -19 mV) peak about 9 ns apart, which lies
between the predicted rings of 87 MHz (11 ns, envelope 14 ns, settled) and
112 MHz (9 ns, growing, edge). So the stage is linearly unstable whenever its
output stage conducts, and only the dead zone stops the ring. On the
schematic without wire loads the same happens at twice the frequency (168 to
210 MHz, 4.8 to 6 ns), with 6 degrees of margin at the edge point.

The dominant pole lies at the outputs, at 1.0 to 1.9 MHz on the extracted
stage and 0.3 to 0.4 MHz on the schematic (from the rational fit of T), and
above it the third stage integrates onto its load. The cause of the ring is
the position of the O1 and A poles against the unity-gain frequency. At tt and
27 C they lie at 138 and 184 to 206 MHz, above a crossover at 95 to 100 MHz,
which leaves 61 degrees. At ss and -40 C they fall to 75 and 53 to 59 MHz,
while the crossover stays at 82 to 113 MHz, because stages 1 and 2 gain at
cold what they lose in speed (stage 1 and stage 2 into A give 28 and 27 dB at
1 MHz, against 26 and 17 dB at tt). Both poles then lie below the crossover
and together take about 110 degrees at 100 MHz. The added capacitance confirms
it: on O1 it costs margin, and on A it mostly lowers the crossover, roughly as
if A carried about 145 fF in all. The wiring lowers the O1 and A poles by 2 to
2.6 times, but the schematic has too little margin as well.

The measurement is small-signal at two static points. It does not give the
ring's amplitude, which the dead zone sets, or the slower tail after 27 ns
(a half-period of about 10 ns, with the output common mode moving from 0.87
to 0.81 V), which neither point predicts. The common-mode loop is held open
by the fixed CMFB node, and the differential injection on outputs that sit
at 1.2 and 0.42 V excites some common mode. A change to the damping should
be judged by the phase margin at the edge point at ss and -40 C as well as by
settle_ns.

Ring amplifier damping
----------------------

A res_high_po chain of 250 um (W = 0.35 um) joins AP to AN, and another joins
BP to BN. Each chain is drawn as four segments of 31.25 um per half (RWA1P to
RWA4P, RWA1N to RWA4N, and the same for B), which meet at a midpoint shared
by the two halves (WA and WB). The midpoints carry only the common mode, and
each bank has a dummy segment at each end (RWDAP, RWDAN, RWDBP and RWDBN)
with both ends on its midpoint. The chains carry no current while the two
halves sit at the same level, so the stage-2 bias is unchanged, and they load
A and B for the differential signal only. At ss and -40 C they give the loop
10.9 degrees of phase margin at the dead zone's edge, where it had -1.0
degree, and 33.5 degrees in the dead zone (19.6 before), from the loop-gain
table above.

The resistance lowers the stage-2 gain at every corner. At the warm corners
the loop is already well damped, so the lower gain only slows the linear
tail. That sets the length: 100 to 200 um settle faster at ss and -40 C in
scratch runs, but each turns the tail at ss and 85 C into a creep of about
5 ns that misses 30 ns there (see the Design failures document). At 250 um
the creep stays within the band.

The table gives settle_ns on the extracted stage, from ``signoff sim
signoff/resamp.toml residue_step`` at each corner and temperature. "Before"
is the stage without the chains (commits c92f71f and 8938e9c, which draw the
same stage), and "after" is commit e474e5a.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C before, after (ns)
     - 27 C before, after (ns)
     - 85 C before, after (ns)
   * - ss
     - 43.59, 40.40
     - 42.01, 29.61
     - 27.51, 29.57
   * - tt
     - 29.38, 27.81
     - 18.20, 20.45
     - 15.76, 17.48
   * - ff
     - 14.49, 15.96
     - 12.78, 14.91
     - 13.27, 14.41

The chains help most where the ring was worst. At ss and 27 C and at tt and
-40 C the stage now meets 30 ns, and at ss and -40 C the lobes after 20 ns
fall from about 50 to about 25 mV and reach 1.4 mV by 40 ns, but the last
crossing of the 0.8 mV band still comes at 40.40 ns. The warm and fast
corners settle 1 to 2.3 ns later, because the lower stage-2 gain slows their
linear tail, and at ff and 85 C the step falls from 766.8 to 764.2 mV. The
output common mode ends 22 to 37 mV higher than before at every corner
(0.819 V at ss and -40 C, 1.104 V at ff and 85 C). The banks' wiring adds
about 5 fF to CMX, but the cause of the shift was not traced.

On the same commit (``signoff sim signoff/jurvo.toml``) residue_start gives
8.43 ns at ss and -40 C and 2.51 ns at ff and 85 C (7.73 and 2.52 ns
before), residue_loop 0.033 mV and 0.068 mV (0.032 and 0.066 mV before),
and the power bench 0.823 mW at tt (0.820 mW before).

Power-down current
------------------

The table breaks the power-down current down by block and by source at ff,
1.98 V and 85 C, with the references applied and CLK held low. It was made by
the powerdown deck with each block's supply and reference pins fed through
their own 0 V meters, averaged from 200 to 400 ns. "Before" is the first
converter (commit 009ecf1, 9.76 uA by the powerdown row), "after" the
converter of commit 1fd85d6, with the ring amplifier drawn
and extracted (0.88 uA by the powerdown row). A negative current flows out of
the block into that supply. Currents under 0.01 uA are left out.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Before (uA)
     - After (uA)
   * - clkgen
     - VDD
     - 1.47
     - 0.028
   * - bootstrap, each side
     - VDD
     - 0.22
     - 
   * - cdac1
     - VDD
     - 3.06
     - -0.036
   * - cdac1
     - VCM
     - 
     - -0.026
   * - cdac2
     - VDD
     - 3.00
     - -0.030
   * - cdac2
     - VCM
     - -0.027
     - -0.030
   * - comparator, each
     - VDD
     - 0.32
     - 0.015
   * - ready, each
     - VDD
     - 0.10
     - 
   * - sartimer, each
     - VDD
     - 0.25
     - 
   * - resamp
     - VDD
     - 0.33
     - 0.46
   * - resamp
     - VCM
     - -0.083
     - -0.26
   * - refdecap
     - VCM
     - 0.033
     - 0.056

Before, every gate whose output idles low had a 0.15 um PMOS off across the
supply, and the kit's pfet_01v8 leaks 57 nA/um there. Outside the ring
amplifier every such PMOS is now 0.18 um long or more (1.4 nA/um). The ring
amplifier is now the largest term: its low-threshold output PMOS and R_B pass
gate leak into VCM, which the parked output holds.

Sub-schematics
--------------

The cells share a few sub-schematics, which xschem writes into each cell's
netlist: the gates in ``xschem/gates/`` (``inverter``, ``nand2``, ``nand3``
and ``nor2``, sized by their instance parameters) and the CDAC bit slice in
``xschem/parts/dacslice``. A slice decodes one bit's UP and DN requests with
HOLD and drives the three bottom-plate switches of both sides. Its VCM gate
opens before either reference switch closes.

Every switch that passes VCM in the CDACs (the bottom-plate VCM switches of
each slice and the top-plate switches of cdac1) is a low-threshold NMOS whose
gate is driven by ``xschem/parts/vcmboost``. The booster charges its capacitor
to VDD while its enable is low and stacks it on VCM while the enable is high,
so the gate sits near VCM + VDD. At each turn-on some of the booster's own
devices and of the bootstrap cells' devices see up to 0.15 V more than VDD
across their gate oxide for a fraction of a nanosecond (design review G6, and
Gate-oxide stress of the boosted switches below). A gate at VDD
would leave these switches near threshold at ss and -40 C (32 kohm um at VCM
against about 1 kohm um boosted).

Only the nine cells above are listed to the sign-off; the sub-schematics reach
it inside their netlists.

Gate-oxide stress of the boosted switches
-----------------------------------------

The boosters and the bootstrap cells drive gates above VDD, and their own
capacitor plates move outside the rails while they boost. The table gives, for
each group of devices, the largest voltage across the gate oxide (gate to
source, drain and bulk, as magnitudes) and the time per conversion that the
larger of Vgs and Vgd spends above 1.8 V, above 1.95 V and above VDD + 0.1 V.
Each figure is the worst device of the group in its worst 100 ns conversion
window, the windows starting at CLK's rise.

What the kit allows
~~~~~~~~~~~~~~~~~~~

The SkyWater SKY130 PDK documentation (Device details, the pages 1.8V NMOS FET,
1.8V low-VT NMOS FET, 1.8V PMOS FET and 1.8V low-VT PMOS FET, under "Operating
voltages where SPICE models are valid") gives VGS and VDS from 0 to 1.95 V (0
to -1.95 V for the PMOS) and VBS from +0.3 to -1.95 V (-0.1 to +1.95 V for the
PMOS) for ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8`` and
``pfet_01v8_lvt``. This is the range in which the models are valid, and it is
the only voltage figure that the kit's documentation gives for these devices.
It states no absolute maximum rating, no gate-drain or gate-bulk limit, no
allowance for short transients and no oxide lifetime data. The kit installed
here (sky130A) holds no voltage rating for them at all, and its model
parameters give only the thin oxide's thickness (4.1 nm). Note that the ff
corner's supply of 1.98 V is itself above 1.95 V, so at ff every device with
full VDD across its oxide is outside the range for the whole conversion. The
column above VDD + 0.1 V separates the boost from the supply there.

Results
~~~~~~~

Each run is a copy of the dac_settle deck (a search of +0.78 V and one of
-0.676 V) from ``signoff sim`` with nominal devices. The copy also saves
the gate, drain, source and bulk nodes of every device in the two bootstrap
cells and the thirteen boosters and of every switch that a boosted node
drives, 264 devices in all. The ff run is at 1.98 V and 85 C, the tt run at
1.8 V and 27 C, and the ss run at 1.62 V and -40 C with the sign-off's ss
deck (res and cap high). The circuits are those of commit 49e56f8.
``measure/oxide_stress.py`` reads the saved node voltages and a
table of device terminals (class, model, device and its four nodes, one
device a line), for example::

    python3 -m measure.oxide_stress oxide.dat devices.txt --start 50e-9 --levels 1.8 1.95 2.08

The copied decks and the device table are not kept in the project, and no
sign-off row checks these figures.

=====================================  ======  ======  ======  ======  =======  ========  ===========  ===========
Devices                                Corner  Vgs     Vgd     Vgb     >1.8 V   >1.95 V   >VDD+0.1 V   Run
                                               (V)     (V)     (V)     (ns)     (ns)      (ns)
=====================================  ======  ======  ======  ======  =======  ========  ===========  ===========
cdac1 VCM switches (dacslice M3, M7)   ff      1.590   1.718   2.395   0        0         0            dac_settle ff
cdac1 top-plate switches (M1, M3)      ff      1.618   1.787   2.417   0        0         0            dac_settle ff
cdac2 VCM switches (dacslice M3, M7)   ff      1.402   1.531   2.203   0        0         0            dac_settle ff
vcmboost M1 to M3, M8, M9              ff      2.051   2.051   2.051   100      100       0            dac_settle ff
vcmboost M4, M7                        ff      1.664   2.036   2.417   100      100       0            dac_settle ff
vcmboost M5, M6                        ff      2.007   2.004   2.034   100      100       0            dac_settle ff
vcmboost M10                           ff      1.261   1.932   2.044   0.13     0         0            dac_settle ff
vcmboost inverters                     ff      2.035   2.034   2.035   100      100       0            dac_settle ff
bootstrap MS0 to MS16                  ff      1.847   1.866   3.004   23.8     0         0            dac_settle ff
bootstrap M1 to M3, M8, M9             ff      2.068   2.068   2.068   100      100       0            dac_settle ff
bootstrap M4, M7                       ff      1.848   2.049   3.004   100      100       0            dac_settle ff
bootstrap M5, M6                       ff      2.075   2.049   2.060   100      100       0            dac_settle ff
bootstrap M10                          ff      1.590   2.055   2.032   0.17     0.06      0            dac_settle ff
bootstrap gates                        ff      2.060   2.058   2.060   100      100       0            dac_settle ff
cdac1 VCM switches (dacslice M3, M7)   tt      1.485   1.626   2.286   0        0         0            dac_settle tt
cdac1 top-plate switches (M1, M3)      tt      1.515   1.682   2.314   0        0         0            dac_settle tt
cdac2 VCM switches (dacslice M3, M7)   tt      1.331   1.472   2.132   0        0         0            dac_settle tt
vcmboost M1 to M3, M8, M9              tt      1.875   1.894   1.894   43.0     0         0            dac_settle tt
vcmboost M4, M7                        tt      1.555   1.858   2.314   37.4     0         0            dac_settle tt
vcmboost M5, M6                        tt      1.838   1.835   1.861   31.7     0         0            dac_settle tt
vcmboost M10                           tt      1.079   1.737   1.864   0        0         0            dac_settle tt
vcmboost inverters                     tt      1.861   1.859   1.861   41.2     0         0            dac_settle tt
bootstrap MS0 to MS16                  tt      1.693   1.720   2.855   0        0         0            dac_settle tt
bootstrap M1 to M3, M8, M9             tt      1.879   1.902   1.902   31.9     0         0.01         dac_settle tt
bootstrap M4, M7                       tt      1.694   1.864   2.855   27.6     0         0            dac_settle tt
bootstrap M5, M6                       tt      1.867   1.841   1.886   39.3     0         0            dac_settle tt
bootstrap M10                          tt      1.421   1.845   1.854   0.06     0         0            dac_settle tt
bootstrap gates                        tt      1.886   1.885   1.886   61.2     0         0            dac_settle tt
cdac1 VCM switches (dacslice M3, M7)   ss      1.372   1.511   2.173   0        0         0            dac_settle ss
cdac1 top-plate switches (M1, M3)      ss      1.397   1.555   2.196   0        0         0            dac_settle ss
cdac2 VCM switches (dacslice M3, M7)   ss      1.243   1.355   2.043   0        0         0            dac_settle ss
vcmboost M1 to M3, M8, M9              ss      1.715   1.730   1.730   0        0         0.02         dac_settle ss
vcmboost M4, M7                        ss      1.435   1.687   2.196   0        0         0            dac_settle ss
vcmboost M5, M6                        ss      1.665   1.662   1.689   0        0         0            dac_settle ss
vcmboost M10                           ss      0.925   1.536   1.708   0        0         0            dac_settle ss
vcmboost inverters                     ss      1.689   1.688   1.689   0        0         0            dac_settle ss
bootstrap MS0 to MS16                  ss      1.535   1.578   2.701   0        0         0            dac_settle ss
bootstrap M1 to M3, M8, M9             ss      1.771   1.765   1.771   0        0         0.03         dac_settle ss
bootstrap M4, M7                       ss      1.536   1.715   2.701   0        0         0            dac_settle ss
bootstrap M5, M6                       ss      1.705   1.699   1.735   0        0         0            dac_settle ss
bootstrap M10                          ss      1.327   1.612   1.735   0        0         0            dac_settle ss
bootstrap gates                        ss      1.735   1.734   1.735   0        0         0.01         dac_settle ss
=====================================  ======  ======  ======  ======  =======  ========  ===========  ===========

The boosted VCM gates reach 2.39 to 2.42 V in cdac1 and 2.20 V in cdac2 at
ff, 0.36 to 0.58 V short of VCM + VDD, because the booster's capacitor shares
its charge with the gate load. The VCM and top-plate switches therefore stay
under 1.8 V across their oxide at every corner (at most 1.79 V, at ff). Their
gate-bulk voltage of up to 2.42 V occurs while they conduct, when the channel
at VCM, not the bulk, faces the gate. The bootstrap switches MS0 to MS16 see
up to 1.87 V at ff, above 1.8 V for 24 ns per conversion while they track,
and never more than 1.95 V.

Inside the cells, the stress is set by the order of events at each turn-on.
EN turns M6 on, which pulls X towards CBN and so turns M3 on. M2 releases
CBN one gate delay after EN rises, through ENB in a booster and through its
own inverter of EN (ENM) in a bootstrap cell. M3 then draws the charge for
VG (about 30 fF) from the capacitor, whose lower plate carries only
junctions and wiring. Without a path to VCM, CBN would fall with CBP until VG
is a threshold above it and M4 conducts. M10 provides that path. Its gate is
on an inverter of X, so it connects CBN to VCM (VIN in a bootstrap cell)
once X has fallen and M3 conducts, and not before. CBN now falls to at most
-0.10 V at ff, -0.08 V at tt and -0.09 V at ss.

No device in these cells has more than 2.075 V between its gate and source
or drain at ff (M6 of a bootstrap cell, whose CBN still dips to -0.10 V),
which is within VDD + 0.1 V. The n+ junctions on CBN and X are forward-biased
by at most 0.1 V. The figures include the first boost after the power-down
release.

What remains above VDD + 0.1 V at tt and ss comes from the switching edges,
for 0.01 to 0.03 ns a conversion. M1 sees CBP - VG, and X discharges onto
CBN through M6 while M2 turns off, so CBN and CBP rise by about 0.07 V while
VG is still at ground. That puts 1.90 V across M1 of a bootstrap cell at tt
and 1.73 V across M1 of the boosters and the bootstrap cells at ss. The
bootstrap cells' M1 saw 1.90 V at tt before M10 was added as well. At ss the
rising EN edge also kicks ENM 0.15 V above VDD through the gate-drain
capacitance of M2's inverter, before that inverter pulls it down, and M2
sees 1.77 V.

M10 costs some boost. During the undershoot that it removes, M1 topped the
capacitor up from VDD and the junctions on CBN drew charge from the substrate,
and that charge is now taken from VCM or VIN. The boosted VCM gates peak 35 to
62 mV lower at ff, 25 to 47 mV at tt and 17 to 35 mV at ss than in the same
copies on commit 7984c0e, and the bootstrapped gates 5 to 10 mV lower. The
dac_settle movement at ss rises by 21 uV, less than a smaller time step alone
moves it, and vcm_step and sample_error move by microvolts (Design failures,
vcmboost). The new inverters leak in power-down. The powerdown deck at ff and
85 C gives 0.914 uA on the schematics of commit 49e56f8 and 0.894 uA with the
cells as they were before (a copy of the same deck).

The times above 1.8 V of tens of nanoseconds at tt come from devices that
rest with exactly VDD across their oxide (a node microvolts above VDD counts),
and at ff from VDD itself. They are not caused by the boost.
