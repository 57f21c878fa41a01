* Jurvo converter

* The deck that includes this netlist defines the co-simulated logic as
* .model jurvo_logic d_cosim simulation="ivlng" sim_args=["<root>/build/rtl/jurvo_ctrl.vvp"]
* because the path of the compiled logic is known only there, and sets
* .param vdd to the supply of the corner.

* Logic delay: clock to Q of the kit's sky130_fd_sc_hd__dfrtp_1 into 1.3 to 3.5 fF,
* read from its Liberty (0.31 ns at tt, 0.61 ns at ss and -40 C, 0.19 ns at ff
* and 100 C), taken as 0.35, 0.6 and 0.25 ns. The routed logic's own figures
* replace these once the flow exists.
.param tlogic = {vdd < 1.7 ? 0.6n : (vdd > 1.9 ? 0.25n : 0.35n)}

* Bridges: a gate's threshold at mid-supply on the way in, a kit buffer's
* 80 ps edges on the way out. The input bridge has one threshold, because a
* band between two would hand the logic an unknown wherever a flop resolves.
.model jurvo_in adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd}
+ rise_delay = 10p fall_delay = 10p)
.model jurvo_out dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+ input_load = 1e-15 t_rise = 80p t_fall = 80p)

.subckt jurvo VDD VSS VINP VINN VREFP VREFN VCM CLK PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID

* phases
xclkgen CLK SP AMPREQ PD CLKI TOP1 AZ BOOT HOLD1 TOP2 TRK2 HOLD2 AMP VDD VSS clkgen

* input switches
xbootp VINP BOOT PD B16P B8P B4P B2P B1P B0P VDD VSS bootstrap
xbootn VINN BOOT PD B16N B8N B4N B2N B1N B0N VDD VSS bootstrap

* stage 1
xcdac1 B16P B8P B4P B2P B1P B0P B16N B8N B4N B2N B1N B0N SUMP SUMN
+ UP14 UP13 UP12 UP11 UP10 DN14 DN13 DN12 DN11 DN10 HOLD1 TOP1 VREFP VREFN VCM VDD VSS cdac1
* the top plates carry Vdac - Vin, so the comparator's inputs are crossed:
* Q1 is high when the input lies above the DAC level
xcomp1 SUMN SUMP CLKC1 FORCE1 OUTP1 OUTN1 Q1 VDD VSS comparator
xready1 OUTP1 OUTN1 CLKC1 READY1 FORCE1 VDD VSS ready
xtimer1 GO1 HOLD1 READY1 CLKC1 VDD VSS sartimer

* residue stage
xresamp SUMP SUMN VOUTP VOUTN AMP AZ PD VCM VDD VSS resamp

* stage 2
xcdac2 VOUTP VOUTN TOP2P TOP2N
+ UP24 UP23 UP22 UP21 UP20 DN24 DN23 DN22 DN21 DN20 TRK2 HOLD2 TOP2 VREFP VREFN VCM VDD VSS cdac2
xcomp2 TOP2N TOP2P CLKC2 FORCE2 OUTP2 OUTN2 Q2 VDD VSS comparator
xready2 OUTP2 OUTN2 CLKC2 READY2 FORCE2 VDD VSS ready
xtimer2 GO2 HOLD2 READY2 CLKC2 VDD VSS sartimer

* reference decoupling
xrefdecap VREFP VREFN VCM VSS refdecap

* conversion logic
abridgein [PD CLKI READY1 Q1 READY2 Q2] [dpd dclk dready1 dq1 dready2 dq2] jurvo_in
alogic [dpd dclk dready1 dq1 dready2 dq2]
+ [dsp dampreq dgo1 dgo2 dup14 dup13 dup12 dup11 dup10 ddn14 ddn13 ddn12 ddn11 ddn10
+ dup24 dup23 dup22 dup21 dup20 ddn24 ddn23 ddn22 ddn21 ddn20
+ ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddvalid] jurvo_logic
abridgeout [dsp dampreq dgo1 dgo2 dup14 dup13 dup12 dup11 dup10 ddn14 ddn13 ddn12 ddn11 ddn10
+ dup24 dup23 dup22 dup21 dup20 ddn24 ddn23 ddn22 ddn21 ddn20
+ ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddvalid]
+ [SP AMPREQ GO1 GO2 UP14 UP13 UP12 UP11 UP10 DN14 DN13 DN12 DN11 DN10
+ UP24 UP23 UP22 UP21 UP20 DN24 DN23 DN22 DN21 DN20
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] jurvo_out

.ends jurvo
