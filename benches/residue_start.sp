Jurvo residue_start: the first auto-zero after power-down, with the amplifier off before it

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

* input at mid-scale through 50 ohm per side
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rinp srcp vinp 50
rinn srcn vinn 50

* clock held high until 100 ns, then a 100 ns low for auto-zero
vclk clk_src 0 pwl(0 0 0.2n {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd})
rclk clk_src clk 50

* logic outputs: SP high from 40 ns, no amplification request
vsp sp_src 0 pwl(0 0 40n 0 40.1n {vdd})
rsp sp_src sp 100
vamq amq_src 0 0
ramq amq_src ampreq 100

* power-down raised after time 0 and released at 20 ns; the amplifier stays
* off from there to the start of auto-zero
vpd pd_src 0 pwl(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
rpd pd_src pd 50

* cdac1 and cdac2 requests held low
vlow low_src 0 0
rlow1 low_src low1 100
rlow2 low_src low2 100

* phases
xclk clk sp ampreq pd clki top1 az boot hold1 top2 trk2 hold2 amp vdd 0 clkgen

* input switches and stage 1
xbootp vinp boot pd b16p b8p b4p b2p b1p b0p vdd 0 bootstrap
xbootn vinn boot pd b16n b8n b4n b2n b1n b0n vdd 0 bootstrap
xcdac1 b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n sump sumn
+ low1 low1 low1 low1 low1 low1 low1 low1 low1 low1 hold1 top1 vrefp vrefn vcm vdd 0 cdac1
xcomp1 sumn sump low1 low1 outp1 outn1 q1 vdd 0 comparator

* residue stage
xres sump sumn voutp voutn amp az pd vcm vdd 0 resamp

* stage 2 as the load, its requests held low
xcdac2 voutp voutn top2p top2n low2 low2 low2 low2 low2 low2 low2 low2 low2 low2
+ trk2 hold2 top2 vrefp vrefn vcm vdd 0 cdac2
xcomp2 top2n top2p low2 low2 outp2 outn2 q2 vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save az xres.g1p xres.g1n xres.o1p xres.o1n
* allow 0.5 ns steps where the circuit is quiet; the print step alone would cap
* every step at its own size, and the truncation error still sets the step
tran 0.05n 202n 0 0.5n
let g1p = v(xres.g1p)
let g1n = v(xres.g1n)
let o1p = v(xres.o1p)
let o1n = v(xres.o1n)
wrdata residue_start.dat az g1p g1n o1p o1n
.endc
.end
