* Jurvo converter

* The deck that includes this netlist defines the co-simulated logic as
* .model jurvo_logic d_cosim simulation="ivlng" sim_args=["<root>/build/rtl/jurvo_ctrl.vvp"]
* because the path of the compiled logic is known only there, and sets
* .param vdd to the supply of the corner.

* Logic timing
* The routed logic's delay to each rise and fall of each output, and the pin
* and wire load on each input, at the corner's supply. They are generated
* from the flow (make flow, then make logic-netlist).
.include jurvo_logic.spice

* Bridges: a gate's threshold at mid-supply on the way in, a kit buffer's
* 80 ps edges on the way out. The input bridge has one threshold, because a
* band between two would hand the logic an unknown wherever a flop resolves.
.model jurvo_in adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd}
+ rise_delay = 10p fall_delay = 10p)
.model jurvo_out dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+ input_load = 1e-15 t_rise = 80p t_fall = 80p)

* One delay for each logic output
.model jurvo_delay_sp d_buffer (rise_delay = {tlogic_sp_rise} fall_delay = {tlogic_sp_fall} input_load = 1e-15)
.model jurvo_delay_ampreq d_buffer (rise_delay = {tlogic_ampreq_rise} fall_delay = {tlogic_ampreq_fall} input_load = 1e-15)
.model jurvo_delay_go1 d_buffer (rise_delay = {tlogic_go1_rise} fall_delay = {tlogic_go1_fall} input_load = 1e-15)
.model jurvo_delay_go2 d_buffer (rise_delay = {tlogic_go2_rise} fall_delay = {tlogic_go2_fall} input_load = 1e-15)
.model jurvo_delay_up14 d_buffer (rise_delay = {tlogic_up14_rise} fall_delay = {tlogic_up14_fall} input_load = 1e-15)
.model jurvo_delay_up13 d_buffer (rise_delay = {tlogic_up13_rise} fall_delay = {tlogic_up13_fall} input_load = 1e-15)
.model jurvo_delay_up12 d_buffer (rise_delay = {tlogic_up12_rise} fall_delay = {tlogic_up12_fall} input_load = 1e-15)
.model jurvo_delay_up11 d_buffer (rise_delay = {tlogic_up11_rise} fall_delay = {tlogic_up11_fall} input_load = 1e-15)
.model jurvo_delay_up10 d_buffer (rise_delay = {tlogic_up10_rise} fall_delay = {tlogic_up10_fall} input_load = 1e-15)
.model jurvo_delay_dn14 d_buffer (rise_delay = {tlogic_dn14_rise} fall_delay = {tlogic_dn14_fall} input_load = 1e-15)
.model jurvo_delay_dn13 d_buffer (rise_delay = {tlogic_dn13_rise} fall_delay = {tlogic_dn13_fall} input_load = 1e-15)
.model jurvo_delay_dn12 d_buffer (rise_delay = {tlogic_dn12_rise} fall_delay = {tlogic_dn12_fall} input_load = 1e-15)
.model jurvo_delay_dn11 d_buffer (rise_delay = {tlogic_dn11_rise} fall_delay = {tlogic_dn11_fall} input_load = 1e-15)
.model jurvo_delay_dn10 d_buffer (rise_delay = {tlogic_dn10_rise} fall_delay = {tlogic_dn10_fall} input_load = 1e-15)
.model jurvo_delay_up24 d_buffer (rise_delay = {tlogic_up24_rise} fall_delay = {tlogic_up24_fall} input_load = 1e-15)
.model jurvo_delay_up23 d_buffer (rise_delay = {tlogic_up23_rise} fall_delay = {tlogic_up23_fall} input_load = 1e-15)
.model jurvo_delay_up22 d_buffer (rise_delay = {tlogic_up22_rise} fall_delay = {tlogic_up22_fall} input_load = 1e-15)
.model jurvo_delay_up21 d_buffer (rise_delay = {tlogic_up21_rise} fall_delay = {tlogic_up21_fall} input_load = 1e-15)
.model jurvo_delay_up20 d_buffer (rise_delay = {tlogic_up20_rise} fall_delay = {tlogic_up20_fall} input_load = 1e-15)
.model jurvo_delay_dn24 d_buffer (rise_delay = {tlogic_dn24_rise} fall_delay = {tlogic_dn24_fall} input_load = 1e-15)
.model jurvo_delay_dn23 d_buffer (rise_delay = {tlogic_dn23_rise} fall_delay = {tlogic_dn23_fall} input_load = 1e-15)
.model jurvo_delay_dn22 d_buffer (rise_delay = {tlogic_dn22_rise} fall_delay = {tlogic_dn22_fall} input_load = 1e-15)
.model jurvo_delay_dn21 d_buffer (rise_delay = {tlogic_dn21_rise} fall_delay = {tlogic_dn21_fall} input_load = 1e-15)
.model jurvo_delay_dn20 d_buffer (rise_delay = {tlogic_dn20_rise} fall_delay = {tlogic_dn20_fall} input_load = 1e-15)
.model jurvo_delay_dout9 d_buffer (rise_delay = {tlogic_dout9_rise} fall_delay = {tlogic_dout9_fall} input_load = 1e-15)
.model jurvo_delay_dout8 d_buffer (rise_delay = {tlogic_dout8_rise} fall_delay = {tlogic_dout8_fall} input_load = 1e-15)
.model jurvo_delay_dout7 d_buffer (rise_delay = {tlogic_dout7_rise} fall_delay = {tlogic_dout7_fall} input_load = 1e-15)
.model jurvo_delay_dout6 d_buffer (rise_delay = {tlogic_dout6_rise} fall_delay = {tlogic_dout6_fall} input_load = 1e-15)
.model jurvo_delay_dout5 d_buffer (rise_delay = {tlogic_dout5_rise} fall_delay = {tlogic_dout5_fall} input_load = 1e-15)
.model jurvo_delay_dout4 d_buffer (rise_delay = {tlogic_dout4_rise} fall_delay = {tlogic_dout4_fall} input_load = 1e-15)
.model jurvo_delay_dout3 d_buffer (rise_delay = {tlogic_dout3_rise} fall_delay = {tlogic_dout3_fall} input_load = 1e-15)
.model jurvo_delay_dout2 d_buffer (rise_delay = {tlogic_dout2_rise} fall_delay = {tlogic_dout2_fall} input_load = 1e-15)
.model jurvo_delay_dout1 d_buffer (rise_delay = {tlogic_dout1_rise} fall_delay = {tlogic_dout1_fall} input_load = 1e-15)
.model jurvo_delay_dout0 d_buffer (rise_delay = {tlogic_dout0_rise} fall_delay = {tlogic_dout0_fall} input_load = 1e-15)
.model jurvo_delay_dvalid d_buffer (rise_delay = {tlogic_dvalid_rise} fall_delay = {tlogic_dvalid_fall} input_load = 1e-15)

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
alogic [dpd dclk dready1 dq1 dready2 dq2] [rdsp rdampreq rdgo1 rdgo2 rdup14 rdup13
+ rdup12 rdup11 rdup10 rddn14 rddn13 rddn12 rddn11 rddn10 rdup24 rdup23 rdup22 rdup21
+ rdup20 rddn24 rddn23 rddn22 rddn21 rddn20 rddout9 rddout8 rddout7 rddout6 rddout5
+ rddout4 rddout3 rddout2 rddout1 rddout0 rddvalid] jurvo_logic
adelay_sp rdsp dsp jurvo_delay_sp
adelay_ampreq rdampreq dampreq jurvo_delay_ampreq
adelay_go1 rdgo1 dgo1 jurvo_delay_go1
adelay_go2 rdgo2 dgo2 jurvo_delay_go2
adelay_up14 rdup14 dup14 jurvo_delay_up14
adelay_up13 rdup13 dup13 jurvo_delay_up13
adelay_up12 rdup12 dup12 jurvo_delay_up12
adelay_up11 rdup11 dup11 jurvo_delay_up11
adelay_up10 rdup10 dup10 jurvo_delay_up10
adelay_dn14 rddn14 ddn14 jurvo_delay_dn14
adelay_dn13 rddn13 ddn13 jurvo_delay_dn13
adelay_dn12 rddn12 ddn12 jurvo_delay_dn12
adelay_dn11 rddn11 ddn11 jurvo_delay_dn11
adelay_dn10 rddn10 ddn10 jurvo_delay_dn10
adelay_up24 rdup24 dup24 jurvo_delay_up24
adelay_up23 rdup23 dup23 jurvo_delay_up23
adelay_up22 rdup22 dup22 jurvo_delay_up22
adelay_up21 rdup21 dup21 jurvo_delay_up21
adelay_up20 rdup20 dup20 jurvo_delay_up20
adelay_dn24 rddn24 ddn24 jurvo_delay_dn24
adelay_dn23 rddn23 ddn23 jurvo_delay_dn23
adelay_dn22 rddn22 ddn22 jurvo_delay_dn22
adelay_dn21 rddn21 ddn21 jurvo_delay_dn21
adelay_dn20 rddn20 ddn20 jurvo_delay_dn20
adelay_dout9 rddout9 ddout9 jurvo_delay_dout9
adelay_dout8 rddout8 ddout8 jurvo_delay_dout8
adelay_dout7 rddout7 ddout7 jurvo_delay_dout7
adelay_dout6 rddout6 ddout6 jurvo_delay_dout6
adelay_dout5 rddout5 ddout5 jurvo_delay_dout5
adelay_dout4 rddout4 ddout4 jurvo_delay_dout4
adelay_dout3 rddout3 ddout3 jurvo_delay_dout3
adelay_dout2 rddout2 ddout2 jurvo_delay_dout2
adelay_dout1 rddout1 ddout1 jurvo_delay_dout1
adelay_dout0 rddout0 ddout0 jurvo_delay_dout0
adelay_dvalid rddvalid ddvalid jurvo_delay_dvalid
abridgeout [dsp dampreq dgo1 dgo2 dup14 dup13 dup12 dup11 dup10 ddn14 ddn13 ddn12 ddn11
+ ddn10 dup24 dup23 dup22 dup21 dup20 ddn24 ddn23 ddn22 ddn21 ddn20 ddout9 ddout8 ddout7
+ ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddvalid]
+ [SP AMPREQ GO1 GO2 UP14 UP13 UP12 UP11 UP10 DN14 DN13 DN12 DN11 DN10 UP24 UP23 UP22
+ UP21 UP20 DN24 DN23 DN22 DN21 DN20 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+ DOUT1 DOUT0 DVALID] jurvo_out

* routed loads on the logic's inputs
clogic_pd PD VSS {cload_pd}
clogic_clki CLKI VSS {cload_clki}
clogic_ready1 READY1 VSS {cload_ready1}
clogic_q1 Q1 VSS {cload_q1}
clogic_ready2 READY2 VSS {cload_ready2}
clogic_q2 Q2 VSS {cload_q2}

.ends jurvo
