* Converter bench fixture

.include $ROOT/spice/jurvo.spice
* d_cosim takes the shortest routed delay, and the netlist's buffers the rest
.model jurvo_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jurvo_ctrl.vvp"] delay={tlogic_cosim}

* supply and references, each reference through 25 ohm and 1 nH
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp_l 25
lrefp refp_l vrefp 1n
vrefn refn_src 0 {vrefn}
rrefn refn_src refn_l 25
lrefn refn_l vrefn 1n
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm_l 25
lvcm vcm_l vcm 1n

* input sources srcp and srcn come from the deck, through 50 ohm per side
rinp srcp vinp 50
rinn srcn vinn 50

* clock and power-down sources come from the deck, through 50 ohm
rclk clk_src clk 50
rpd pd_src pd 50

* converter, outputs loaded as by a receiving gate
xadc vdd 0 vinp vinn vrefp vrefn vcm clk pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid jurvo
cload9 dout9 0 5f
cload8 dout8 0 5f
cload7 dout7 0 5f
cload6 dout6 0 5f
cload5 dout5 0 5f
cload4 dout4 0 5f
cload3 dout3 0 5f
cload2 dout2 0 5f
cload1 dout1 0 5f
cload0 dout0 0 5f
cloadv dvalid 0 5f
