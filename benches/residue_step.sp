Jurvo residue_step: a 50 mV residue amplified in a 45 ns window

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

* input +75 mV differential through 50 ohm per side
vsrcp srcp 0 {vcm + 0.0375}
vsrcn srcn 0 {vcm - 0.0375}
rinp srcp vinp 50
rinn srcn vinn 50

* 20 MHz clock, CLK rises at 0, 50, 100 ns; sampling edges at 100, 200, 300 ns
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50

* logic outputs: SP high in the period that ends with the sampling edge,
* AMPREQ 30 ns after each sampling edge until the CLK fall that starts tracking
vsp sp_src 0 pulse(0 {vdd} 50.35n 0.1n 0.1n 49.9n 100n)
rsp sp_src sp 100
vamq amq_src 0 pulse(0 {vdd} 130n 0.1n 0.1n 45.25n 100n)
ramq amq_src ampreq 100

* power-down raised after time 0 and released at 20 ns
vpd pd_src 0 pwl(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
rpd pd_src pd 50

* cdac1 requests: UP4 then DN3 to DN0, one every 4 ns of the search,
* cleared at the CLK fall that starts tracking (Vdac = +25 mV, residue +50 mV)
vup4 up4_src 0 pulse(0 {vdd} 104.35n 0.1n 0.1n 71n 100n)
vdn3 dn3_src 0 pulse(0 {vdd} 108.35n 0.1n 0.1n 67n 100n)
vdn2 dn2_src 0 pulse(0 {vdd} 112.35n 0.1n 0.1n 63n 100n)
vdn1 dn1_src 0 pulse(0 {vdd} 116.35n 0.1n 0.1n 59n 100n)
vdn0 dn0_src 0 pulse(0 {vdd} 120.35n 0.1n 0.1n 55n 100n)
rup4 up4_src up4 100
rdn3 dn3_src dn3 100
rdn2 dn2_src dn2 100
rdn1 dn1_src dn1 100
rdn0 dn0_src dn0 100
vlow low_src 0 0
rlow1 low_src low1 100
rlow2 low_src low2 100

* phases
xclk clk sp ampreq pd clki top1 az boot hold1 top2 trk2 hold2 amp vdd 0 clkgen

* input switches and stage 1
xbootp vinp boot pd b16p b8p b4p b2p b1p b0p vdd 0 bootstrap
xbootn vinn boot pd b16n b8n b4n b2n b1n b0n vdd 0 bootstrap
xcdac1 b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n sump sumn
+ up4 low1 low1 low1 low1 low1 dn3 dn2 dn1 dn0 hold1 top1 vrefp vrefn vcm vdd 0 cdac1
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
save amp voutp voutn
* allow 0.2 ns steps where the circuit is quiet; the print step alone would cap
* every step at its own size, and the truncation error still sets the step
tran 0.1n 380n 0 0.2n

wrdata residue_step.dat amp voutp voutn
.endc
.end
