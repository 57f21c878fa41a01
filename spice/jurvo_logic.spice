* Routed logic timing, written by flow/logic_netlist.tcl from the tables of flow/run.tcl; do not edit
* Delays in ns from the launching pin edge with the 5 % late derate, less the bridges' 50 ps
* (slow Liberty at ss, typical at tt, fast at ff), and pin and wire loads in fF.

* delay of d_cosim itself, the shortest at the corner
.param tlogic_cosim = {vdd < 1.7 ? 0.842n : (vdd > 1.9 ? 0.228n : 0.376n)}

* output delays after d_cosim's
.param tlogic_sp_rise = {vdd < 1.7 ? 1.150n : (vdd > 1.9 ? 0.402n : 0.589n)}
.param tlogic_sp_fall = {vdd < 1.7 ? 1.194n : (vdd > 1.9 ? 0.405n : 0.603n)}
.param tlogic_ampreq_rise = {vdd < 1.7 ? 0.001n : (vdd > 1.9 ? 0.002n : 0.002n)}
.param tlogic_ampreq_fall = {vdd < 1.7 ? 0.045n : (vdd > 1.9 ? 0.012n : 0.024n)}
.param tlogic_go1_rise = {vdd < 1.7 ? 0.567n : (vdd > 1.9 ? 0.204n : 0.298n)}
.param tlogic_go1_fall = {vdd < 1.7 ? 0.651n : (vdd > 1.9 ? 0.226n : 0.335n)}
.param tlogic_go2_rise = {vdd < 1.7 ? 0.734n : (vdd > 1.9 ? 0.234n : 0.350n)}
.param tlogic_go2_fall = {vdd < 1.7 ? 0.596n : (vdd > 1.9 ? 0.191n : 0.283n)}
.param tlogic_up14_rise = {vdd < 1.7 ? 0.570n : (vdd > 1.9 ? 0.200n : 0.300n)}
.param tlogic_up14_fall = {vdd < 1.7 ? 0.617n : (vdd > 1.9 ? 0.211n : 0.324n)}
.param tlogic_up13_rise = {vdd < 1.7 ? 0.530n : (vdd > 1.9 ? 0.186n : 0.282n)}
.param tlogic_up13_fall = {vdd < 1.7 ? 0.589n : (vdd > 1.9 ? 0.201n : 0.311n)}
.param tlogic_up12_rise = {vdd < 1.7 ? 0.564n : (vdd > 1.9 ? 0.197n : 0.297n)}
.param tlogic_up12_fall = {vdd < 1.7 ? 0.617n : (vdd > 1.9 ? 0.211n : 0.324n)}
.param tlogic_up11_rise = {vdd < 1.7 ? 0.563n : (vdd > 1.9 ? 0.197n : 0.297n)}
.param tlogic_up11_fall = {vdd < 1.7 ? 0.616n : (vdd > 1.9 ? 0.211n : 0.323n)}
.param tlogic_up10_rise = {vdd < 1.7 ? 0.547n : (vdd > 1.9 ? 0.191n : 0.289n)}
.param tlogic_up10_fall = {vdd < 1.7 ? 0.606n : (vdd > 1.9 ? 0.207n : 0.318n)}
.param tlogic_dn14_rise = {vdd < 1.7 ? 0.544n : (vdd > 1.9 ? 0.190n : 0.288n)}
.param tlogic_dn14_fall = {vdd < 1.7 ? 0.601n : (vdd > 1.9 ? 0.205n : 0.316n)}
.param tlogic_dn13_rise = {vdd < 1.7 ? 0.536n : (vdd > 1.9 ? 0.188n : 0.284n)}
.param tlogic_dn13_fall = {vdd < 1.7 ? 0.593n : (vdd > 1.9 ? 0.203n : 0.312n)}
.param tlogic_dn12_rise = {vdd < 1.7 ? 0.552n : (vdd > 1.9 ? 0.193n : 0.292n)}
.param tlogic_dn12_fall = {vdd < 1.7 ? 0.610n : (vdd > 1.9 ? 0.208n : 0.320n)}
.param tlogic_dn11_rise = {vdd < 1.7 ? 0.564n : (vdd > 1.9 ? 0.197n : 0.297n)}
.param tlogic_dn11_fall = {vdd < 1.7 ? 0.617n : (vdd > 1.9 ? 0.211n : 0.323n)}
.param tlogic_dn10_rise = {vdd < 1.7 ? 0.552n : (vdd > 1.9 ? 0.193n : 0.292n)}
.param tlogic_dn10_fall = {vdd < 1.7 ? 0.610n : (vdd > 1.9 ? 0.208n : 0.320n)}
.param tlogic_up24_rise = {vdd < 1.7 ? 0.812n : (vdd > 1.9 ? 0.268n : 0.411n)}
.param tlogic_up24_fall = {vdd < 1.7 ? 0.837n : (vdd > 1.9 ? 0.274n : 0.423n)}
.param tlogic_up23_rise = {vdd < 1.7 ? 0.815n : (vdd > 1.9 ? 0.267n : 0.410n)}
.param tlogic_up23_fall = {vdd < 1.7 ? 0.799n : (vdd > 1.9 ? 0.269n : 0.412n)}
.param tlogic_up22_rise = {vdd < 1.7 ? 0.848n : (vdd > 1.9 ? 0.278n : 0.427n)}
.param tlogic_up22_fall = {vdd < 1.7 ? 0.880n : (vdd > 1.9 ? 0.288n : 0.443n)}
.param tlogic_up21_rise = {vdd < 1.7 ? 0.796n : (vdd > 1.9 ? 0.263n : 0.404n)}
.param tlogic_up21_fall = {vdd < 1.7 ? 0.831n : (vdd > 1.9 ? 0.272n : 0.419n)}
.param tlogic_up20_rise = {vdd < 1.7 ? 0.820n : (vdd > 1.9 ? 0.270n : 0.416n)}
.param tlogic_up20_fall = {vdd < 1.7 ? 0.848n : (vdd > 1.9 ? 0.279n : 0.431n)}
.param tlogic_dn24_rise = {vdd < 1.7 ? 0.833n : (vdd > 1.9 ? 0.274n : 0.420n)}
.param tlogic_dn24_fall = {vdd < 1.7 ? 0.848n : (vdd > 1.9 ? 0.279n : 0.430n)}
.param tlogic_dn23_rise = {vdd < 1.7 ? 0.828n : (vdd > 1.9 ? 0.272n : 0.419n)}
.param tlogic_dn23_fall = {vdd < 1.7 ? 0.854n : (vdd > 1.9 ? 0.281n : 0.433n)}
.param tlogic_dn22_rise = {vdd < 1.7 ? 0.830n : (vdd > 1.9 ? 0.273n : 0.419n)}
.param tlogic_dn22_fall = {vdd < 1.7 ? 0.871n : (vdd > 1.9 ? 0.283n : 0.436n)}
.param tlogic_dn21_rise = {vdd < 1.7 ? 0.799n : (vdd > 1.9 ? 0.264n : 0.406n)}
.param tlogic_dn21_fall = {vdd < 1.7 ? 0.838n : (vdd > 1.9 ? 0.274n : 0.424n)}
.param tlogic_dn20_rise = {vdd < 1.7 ? 0.791n : (vdd > 1.9 ? 0.261n : 0.402n)}
.param tlogic_dn20_fall = {vdd < 1.7 ? 0.833n : (vdd > 1.9 ? 0.272n : 0.421n)}
.param tlogic_dout9_rise = {vdd < 1.7 ? 0.614n : (vdd > 1.9 ? 0.222n : 0.324n)}
.param tlogic_dout9_fall = {vdd < 1.7 ? 0.678n : (vdd > 1.9 ? 0.239n : 0.354n)}
.param tlogic_dout8_rise = {vdd < 1.7 ? 0.643n : (vdd > 1.9 ? 0.233n : 0.338n)}
.param tlogic_dout8_fall = {vdd < 1.7 ? 0.696n : (vdd > 1.9 ? 0.247n : 0.364n)}
.param tlogic_dout7_rise = {vdd < 1.7 ? 0.615n : (vdd > 1.9 ? 0.223n : 0.324n)}
.param tlogic_dout7_fall = {vdd < 1.7 ? 0.679n : (vdd > 1.9 ? 0.239n : 0.355n)}
.param tlogic_dout6_rise = {vdd < 1.7 ? 0.616n : (vdd > 1.9 ? 0.223n : 0.325n)}
.param tlogic_dout6_fall = {vdd < 1.7 ? 0.680n : (vdd > 1.9 ? 0.240n : 0.355n)}
.param tlogic_dout5_rise = {vdd < 1.7 ? 0.614n : (vdd > 1.9 ? 0.222n : 0.324n)}
.param tlogic_dout5_fall = {vdd < 1.7 ? 0.678n : (vdd > 1.9 ? 0.239n : 0.354n)}
.param tlogic_dout4_rise = {vdd < 1.7 ? 0.652n : (vdd > 1.9 ? 0.236n : 0.341n)}
.param tlogic_dout4_fall = {vdd < 1.7 ? 0.704n : (vdd > 1.9 ? 0.249n : 0.367n)}
.param tlogic_dout3_rise = {vdd < 1.7 ? 0.612n : (vdd > 1.9 ? 0.222n : 0.323n)}
.param tlogic_dout3_fall = {vdd < 1.7 ? 0.677n : (vdd > 1.9 ? 0.238n : 0.353n)}
.param tlogic_dout2_rise = {vdd < 1.7 ? 0.622n : (vdd > 1.9 ? 0.225n : 0.328n)}
.param tlogic_dout2_fall = {vdd < 1.7 ? 0.683n : (vdd > 1.9 ? 0.241n : 0.357n)}
.param tlogic_dout1_rise = {vdd < 1.7 ? 0.630n : (vdd > 1.9 ? 0.229n : 0.332n)}
.param tlogic_dout1_fall = {vdd < 1.7 ? 0.689n : (vdd > 1.9 ? 0.244n : 0.360n)}
.param tlogic_dout0_rise = {vdd < 1.7 ? 0.620n : (vdd > 1.9 ? 0.225n : 0.327n)}
.param tlogic_dout0_fall = {vdd < 1.7 ? 0.682n : (vdd > 1.9 ? 0.241n : 0.357n)}
.param tlogic_dvalid_rise = {vdd < 1.7 ? 0.584n : (vdd > 1.9 ? 0.209n : 0.306n)}
.param tlogic_dvalid_fall = {vdd < 1.7 ? 0.661n : (vdd > 1.9 ? 0.230n : 0.341n)}

* input loads
.param cload_pd = {vdd < 1.7 ? 2.61f : (vdd > 1.9 ? 2.83f : 2.79f)}
.param cload_clki = {vdd < 1.7 ? 15.93f : (vdd > 1.9 ? 16.58f : 16.51f)}
.param cload_ready1 = {vdd < 1.7 ? 7.30f : (vdd > 1.9 ? 7.96f : 7.85f)}
.param cload_q1 = {vdd < 1.7 ? 4.99f : (vdd > 1.9 ? 5.39f : 5.34f)}
.param cload_ready2 = {vdd < 1.7 ? 4.47f : (vdd > 1.9 ? 4.82f : 4.79f)}
.param cload_q2 = {vdd < 1.7 ? 7.28f : (vdd > 1.9 ? 7.98f : 7.94f)}
