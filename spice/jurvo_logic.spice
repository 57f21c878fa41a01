* Routed logic timing, written by flow/logic_netlist.tcl from the tables of flow/run.tcl; do not edit
* Delays in ns from the launching pin edge with the 5 % late derate, less the bridges' 51 ps
* (slow Liberty at ss, typical at tt, fast at ff), and pin and wire loads in fF.

* output delays
.param tlogic_sp_rise = {vdd < 1.7 ? 1.991n : (vdd > 1.9 ? 0.629n : 0.964n)}
.param tlogic_sp_fall = {vdd < 1.7 ? 2.035n : (vdd > 1.9 ? 0.632n : 0.978n)}
.param tlogic_ampreq_rise = {vdd < 1.7 ? 0.842n : (vdd > 1.9 ? 0.229n : 0.377n)}
.param tlogic_ampreq_fall = {vdd < 1.7 ? 0.886n : (vdd > 1.9 ? 0.239n : 0.399n)}
.param tlogic_go1_rise = {vdd < 1.7 ? 1.408n : (vdd > 1.9 ? 0.431n : 0.673n)}
.param tlogic_go1_fall = {vdd < 1.7 ? 1.492n : (vdd > 1.9 ? 0.453n : 0.710n)}
.param tlogic_go2_rise = {vdd < 1.7 ? 1.575n : (vdd > 1.9 ? 0.461n : 0.725n)}
.param tlogic_go2_fall = {vdd < 1.7 ? 1.437n : (vdd > 1.9 ? 0.418n : 0.658n)}
.param tlogic_up14_rise = {vdd < 1.7 ? 1.411n : (vdd > 1.9 ? 0.427n : 0.675n)}
.param tlogic_up14_fall = {vdd < 1.7 ? 1.458n : (vdd > 1.9 ? 0.438n : 0.699n)}
.param tlogic_up13_rise = {vdd < 1.7 ? 1.371n : (vdd > 1.9 ? 0.413n : 0.657n)}
.param tlogic_up13_fall = {vdd < 1.7 ? 1.430n : (vdd > 1.9 ? 0.428n : 0.686n)}
.param tlogic_up12_rise = {vdd < 1.7 ? 1.405n : (vdd > 1.9 ? 0.424n : 0.672n)}
.param tlogic_up12_fall = {vdd < 1.7 ? 1.458n : (vdd > 1.9 ? 0.438n : 0.699n)}
.param tlogic_up11_rise = {vdd < 1.7 ? 1.404n : (vdd > 1.9 ? 0.424n : 0.672n)}
.param tlogic_up11_fall = {vdd < 1.7 ? 1.457n : (vdd > 1.9 ? 0.438n : 0.698n)}
.param tlogic_up10_rise = {vdd < 1.7 ? 1.389n : (vdd > 1.9 ? 0.418n : 0.664n)}
.param tlogic_up10_fall = {vdd < 1.7 ? 1.447n : (vdd > 1.9 ? 0.434n : 0.693n)}
.param tlogic_dn14_rise = {vdd < 1.7 ? 1.385n : (vdd > 1.9 ? 0.417n : 0.663n)}
.param tlogic_dn14_fall = {vdd < 1.7 ? 1.442n : (vdd > 1.9 ? 0.432n : 0.691n)}
.param tlogic_dn13_rise = {vdd < 1.7 ? 1.377n : (vdd > 1.9 ? 0.415n : 0.659n)}
.param tlogic_dn13_fall = {vdd < 1.7 ? 1.434n : (vdd > 1.9 ? 0.430n : 0.688n)}
.param tlogic_dn12_rise = {vdd < 1.7 ? 1.393n : (vdd > 1.9 ? 0.420n : 0.667n)}
.param tlogic_dn12_fall = {vdd < 1.7 ? 1.451n : (vdd > 1.9 ? 0.435n : 0.695n)}
.param tlogic_dn11_rise = {vdd < 1.7 ? 1.405n : (vdd > 1.9 ? 0.424n : 0.672n)}
.param tlogic_dn11_fall = {vdd < 1.7 ? 1.458n : (vdd > 1.9 ? 0.438n : 0.698n)}
.param tlogic_dn10_rise = {vdd < 1.7 ? 1.393n : (vdd > 1.9 ? 0.420n : 0.667n)}
.param tlogic_dn10_fall = {vdd < 1.7 ? 1.451n : (vdd > 1.9 ? 0.435n : 0.695n)}
.param tlogic_up24_rise = {vdd < 1.7 ? 1.653n : (vdd > 1.9 ? 0.495n : 0.786n)}
.param tlogic_up24_fall = {vdd < 1.7 ? 1.678n : (vdd > 1.9 ? 0.501n : 0.798n)}
.param tlogic_up23_rise = {vdd < 1.7 ? 1.656n : (vdd > 1.9 ? 0.494n : 0.785n)}
.param tlogic_up23_fall = {vdd < 1.7 ? 1.640n : (vdd > 1.9 ? 0.496n : 0.787n)}
.param tlogic_up22_rise = {vdd < 1.7 ? 1.689n : (vdd > 1.9 ? 0.505n : 0.802n)}
.param tlogic_up22_fall = {vdd < 1.7 ? 1.721n : (vdd > 1.9 ? 0.515n : 0.818n)}
.param tlogic_up21_rise = {vdd < 1.7 ? 1.637n : (vdd > 1.9 ? 0.490n : 0.779n)}
.param tlogic_up21_fall = {vdd < 1.7 ? 1.672n : (vdd > 1.9 ? 0.499n : 0.794n)}
.param tlogic_up20_rise = {vdd < 1.7 ? 1.661n : (vdd > 1.9 ? 0.497n : 0.791n)}
.param tlogic_up20_fall = {vdd < 1.7 ? 1.689n : (vdd > 1.9 ? 0.506n : 0.806n)}
.param tlogic_dn24_rise = {vdd < 1.7 ? 1.674n : (vdd > 1.9 ? 0.501n : 0.795n)}
.param tlogic_dn24_fall = {vdd < 1.7 ? 1.689n : (vdd > 1.9 ? 0.506n : 0.805n)}
.param tlogic_dn23_rise = {vdd < 1.7 ? 1.669n : (vdd > 1.9 ? 0.499n : 0.794n)}
.param tlogic_dn23_fall = {vdd < 1.7 ? 1.695n : (vdd > 1.9 ? 0.508n : 0.808n)}
.param tlogic_dn22_rise = {vdd < 1.7 ? 1.671n : (vdd > 1.9 ? 0.500n : 0.794n)}
.param tlogic_dn22_fall = {vdd < 1.7 ? 1.712n : (vdd > 1.9 ? 0.510n : 0.811n)}
.param tlogic_dn21_rise = {vdd < 1.7 ? 1.640n : (vdd > 1.9 ? 0.491n : 0.781n)}
.param tlogic_dn21_fall = {vdd < 1.7 ? 1.679n : (vdd > 1.9 ? 0.501n : 0.799n)}
.param tlogic_dn20_rise = {vdd < 1.7 ? 1.632n : (vdd > 1.9 ? 0.488n : 0.777n)}
.param tlogic_dn20_fall = {vdd < 1.7 ? 1.674n : (vdd > 1.9 ? 0.499n : 0.796n)}
.param tlogic_dout9_rise = {vdd < 1.7 ? 1.455n : (vdd > 1.9 ? 0.449n : 0.699n)}
.param tlogic_dout9_fall = {vdd < 1.7 ? 1.520n : (vdd > 1.9 ? 0.466n : 0.729n)}
.param tlogic_dout8_rise = {vdd < 1.7 ? 1.484n : (vdd > 1.9 ? 0.460n : 0.713n)}
.param tlogic_dout8_fall = {vdd < 1.7 ? 1.537n : (vdd > 1.9 ? 0.474n : 0.739n)}
.param tlogic_dout7_rise = {vdd < 1.7 ? 1.456n : (vdd > 1.9 ? 0.450n : 0.699n)}
.param tlogic_dout7_fall = {vdd < 1.7 ? 1.520n : (vdd > 1.9 ? 0.466n : 0.730n)}
.param tlogic_dout6_rise = {vdd < 1.7 ? 1.457n : (vdd > 1.9 ? 0.450n : 0.700n)}
.param tlogic_dout6_fall = {vdd < 1.7 ? 1.521n : (vdd > 1.9 ? 0.467n : 0.730n)}
.param tlogic_dout5_rise = {vdd < 1.7 ? 1.455n : (vdd > 1.9 ? 0.449n : 0.699n)}
.param tlogic_dout5_fall = {vdd < 1.7 ? 1.519n : (vdd > 1.9 ? 0.466n : 0.729n)}
.param tlogic_dout4_rise = {vdd < 1.7 ? 1.493n : (vdd > 1.9 ? 0.463n : 0.716n)}
.param tlogic_dout4_fall = {vdd < 1.7 ? 1.545n : (vdd > 1.9 ? 0.476n : 0.742n)}
.param tlogic_dout3_rise = {vdd < 1.7 ? 1.453n : (vdd > 1.9 ? 0.449n : 0.698n)}
.param tlogic_dout3_fall = {vdd < 1.7 ? 1.518n : (vdd > 1.9 ? 0.465n : 0.728n)}
.param tlogic_dout2_rise = {vdd < 1.7 ? 1.463n : (vdd > 1.9 ? 0.452n : 0.703n)}
.param tlogic_dout2_fall = {vdd < 1.7 ? 1.524n : (vdd > 1.9 ? 0.468n : 0.732n)}
.param tlogic_dout1_rise = {vdd < 1.7 ? 1.472n : (vdd > 1.9 ? 0.456n : 0.707n)}
.param tlogic_dout1_fall = {vdd < 1.7 ? 1.530n : (vdd > 1.9 ? 0.471n : 0.735n)}
.param tlogic_dout0_rise = {vdd < 1.7 ? 1.461n : (vdd > 1.9 ? 0.452n : 0.702n)}
.param tlogic_dout0_fall = {vdd < 1.7 ? 1.523n : (vdd > 1.9 ? 0.468n : 0.732n)}
.param tlogic_dvalid_rise = {vdd < 1.7 ? 1.425n : (vdd > 1.9 ? 0.436n : 0.681n)}
.param tlogic_dvalid_fall = {vdd < 1.7 ? 1.502n : (vdd > 1.9 ? 0.457n : 0.716n)}

* input loads
.param cload_pd = {vdd < 1.7 ? 2.61f : (vdd > 1.9 ? 2.83f : 2.79f)}
.param cload_clki = {vdd < 1.7 ? 15.93f : (vdd > 1.9 ? 16.58f : 16.51f)}
.param cload_ready1 = {vdd < 1.7 ? 7.30f : (vdd > 1.9 ? 7.96f : 7.85f)}
.param cload_q1 = {vdd < 1.7 ? 4.99f : (vdd > 1.9 ? 5.39f : 5.34f)}
.param cload_ready2 = {vdd < 1.7 ? 4.47f : (vdd > 1.9 ? 4.82f : 4.79f)}
.param cload_q2 = {vdd < 1.7 ? 7.28f : (vdd > 1.9 ? 7.98f : 7.94f)}
