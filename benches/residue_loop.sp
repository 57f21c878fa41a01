Jurvo residue_loop: a 150 ns amplification after a full-scale step, then a 100 ns auto-zero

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

* stretched clock: sampling edge at 100 ns, a long high from 150 ns so that
* amplification ends at the CLK fall at 275 ns, then a 100 ns low for auto-zero
vclk clk_src 0 pwl(0 0 0.2n {vdd} 25n {vdd} 25.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0
+ 100n 0 100.2n {vdd} 125n {vdd} 125.2n 0 150n 0 150.2n {vdd} 275n {vdd} 275.2n 0
+ 375n 0 375.2n {vdd})
rclk clk_src clk 50

* logic outputs: SP toggles 0.35 ns after each CLK rise, AMPREQ 26 ns after
* the sampling edge until the CLK fall that starts tracking
vsp sp_src 0 pwl(0 0 50.35n 0 50.45n {vdd} 100.35n {vdd} 100.45n 0 150.35n 0 150.45n {vdd})
rsp sp_src sp 100
vamq amq_src 0 pwl(0 0 126n 0 126.1n {vdd} 275.35n {vdd} 275.45n 0)
ramq amq_src ampreq 100

* power-down raised after time 0 and released at 20 ns
vpd pd_src 0 pwl(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
rpd pd_src pd 50

* cdac1 requests: UP4 then DN3 to DN0, one every 4 ns of the search,
* cleared at the CLK fall that starts tracking (Vdac = +25 mV, residue +50 mV)
vup4 up4_src 0 pwl(0 0 104.35n 0 104.45n {vdd} 275.35n {vdd} 275.45n 0)
vdn3 dn3_src 0 pwl(0 0 108.35n 0 108.45n {vdd} 275.35n {vdd} 275.45n 0)
vdn2 dn2_src 0 pwl(0 0 112.35n 0 112.45n {vdd} 275.35n {vdd} 275.45n 0)
vdn1 dn1_src 0 pwl(0 0 116.35n 0 116.45n {vdd} 275.35n {vdd} 275.45n 0)
vdn0 dn0_src 0 pwl(0 0 120.35n 0 120.45n {vdd} 275.35n {vdd} 275.45n 0)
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
save amp az voutp voutn xres.g1p xres.g1n xres.o1p xres.o1n
* allow 0.5 ns steps where the circuit is quiet; the print step alone would cap
* every step at its own size, and the truncation error still sets the step
tran 0.1n 378n 0 0.5n
let g1p = v(xres.g1p)
let g1n = v(xres.g1n)
let o1p = v(xres.o1p)
let o1n = v(xres.o1n)
wrdata residue_loop.dat amp az voutp voutn g1p g1n o1p o1n
.endc
.end
