Jurvo vcm_step: stage-1 top plates at the first comparator clock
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
xdecap vrefp vrefn vcm 0 refdecap

* +0.6 V differential through 50 ohm per side
vsrcp srcp 0 {vcm + 0.3}
vsrcn srcn 0 {vcm - 0.3}
rinp srcp vinp 50
rinn srcn vinn 50

* 20 MHz clock; SP high from 50 to 100 ns, so the sampling edge is the CLK rise at 100 ns
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vsp sp_src 0 pwl(0 0 50.35n 0 50.45n {vdd} 100.35n {vdd} 100.45n 0)
rsp sp_src sp 100

* GO1 from the sampling edge, after the logic's delay, to 115 ns, with no DAC
* request; the comparator then stops well before the second reading at 20 ns
* after the first clock, so its kickback has settled there
vgo go_src 0 pwl(0 0 100.35n 0 100.45n {vdd} 115n {vdd} 115.1n 0)
rgo go_src go1 100
vlow low_src 0 0
rlow low_src low 100
vpd pd_src 0 pwl(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
rpd pd_src pd 50

* phases, input switches and stage 1 with its comparator, ready and timer
xclk clk sp low pd clki top1 az boot hold1 top2 trk2 hold2 amp vdd 0 clkgen
xbootp vinp boot pd b16p b8p b4p b2p b1p b0p vdd 0 bootstrap
xbootn vinn boot pd b16n b8n b4n b2n b1n b0n vdd 0 bootstrap
xcdac1 b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n sump sumn
+ low low low low low low low low low low hold1 top1 vrefp vrefn vcm vdd 0 cdac1
xcomp1 sumn sump clkc1 force1 outp1 outn1 q1 vdd 0 comparator
xready1 outp1 outn1 clkc1 ready1 force1 vdd 0 ready
xtimer1 go1 hold1 ready1 clkc1 vdd 0 sartimer

* residue stage on the summing nodes, off during the search
xres sump sumn voutp voutn amp az pd vcm vdd 0 resamp

* top plates as the first comparator clock starts to rise (10 % of VDD, before
* any kickback), against their value 20 ns later
.control
set num_threads=1
save sump sumn clkc1 hold1 vdd
tran 0.05n 130n
let half = v(vdd)[0] / 2
let start = v(vdd)[0] / 10
let top = v(sump) - v(sumn)
meas tran tclk when v(clkc1)=$&start rise=1 td=100n
meas tran thold when v(hold1)=$&half rise=1 td=100n
meas tran top_clk find top at=$&tclk
let tlate = tclk + 20n
meas tran top_late find top at=$&tlate
let settle_error_mv = 1000 * abs(top_clk - top_late)
let top_gain = top_late / 0.6
let delay_ns = 1e9 * (tclk - thold)
print settle_error_mv top_gain delay_ns
.endc
.end
