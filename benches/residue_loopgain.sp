Jurvo residue_loopgain: differential loop gain of the residue stage at the end of amplification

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

* clock and logic outputs as residue_step, each dc value the level at 174 ns
vclk clk_src 0 dc {vdd} pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vsp sp_src 0 dc {vdd} pulse(0 {vdd} 50.35n 0.1n 0.1n 49.9n 100n)
rsp sp_src sp 100
vamq amq_src 0 dc {vdd} pulse(0 {vdd} 130n 0.1n 0.1n 45.25n 100n)
ramq amq_src ampreq 100
vpd pd_src 0 dc 0 pwl(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
rpd pd_src pd 50
vup4 up4_src 0 dc {vdd} pulse(0 {vdd} 104.35n 0.1n 0.1n 71n 100n)
vdn3 dn3_src 0 dc {vdd} pulse(0 {vdd} 108.35n 0.1n 0.1n 67n 100n)
vdn2 dn2_src 0 dc {vdd} pulse(0 {vdd} 112.35n 0.1n 0.1n 63n 100n)
vdn1 dn1_src 0 dc {vdd} pulse(0 {vdd} 116.35n 0.1n 0.1n 59n 100n)
vdn0 dn0_src 0 dc {vdd} pulse(0 {vdd} 120.35n 0.1n 0.1n 55n 100n)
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

* residue stage, its summing nodes split into the amplifier side (sump, sumn)
* and the feedback side (fbp, fbn)
xres sump sumn voutp voutn amp az pd vcm vdd 0 fbp fbn outap outan outbp outbn g1p g1n cmx resamp_loop

* output-stage current meters, positive when the device conducts
vupp outap voutp 0
vupn outan voutn 0
vdnp voutp outbp 0
vdnn voutn outbn 0

* loop probe: a series source and a shunt current, opposite in the two halves
vlpp sump fbp dc 0 ac 1
vlpn sumn fbn dc 0 ac 1 180
ilpp 0 fbp dc 0 ac 0
ilpn 0 fbn dc 0 ac 0 180

* static load that takes the output stage out of its dead zone
iedgp voutp 0 dc 0
iedgn 0 voutn dc 0

* stage 2 as the load, its requests held low
xcdac2 voutp voutn top2p top2n low2 low2 low2 low2 low2 low2 low2 low2 low2 low2
+ trk2 hold2 top2 vrefp vrefn vcm vdd 0 cdac2
xcomp2 top2n top2p low2 low2 outp2 outn2 q2 vdd 0 comparator

* hold branches of the summing nodes and the CMFB node
* The small-signal analyses use each source's dc value, its level at the end of
* the transient, and these branches hold the floating nodes at their end
* values: 1e15 ohm during the transient, 1 ohm for the operating point, and a
* 1e9 H choke that leaves them open from 1 MHz up.
rhsp sump hsp 1e15
lhsp hsp hsp_src 1e9
vhsp hsp_src 0 dc 0
rhsn sumn hsn 1e15
lhsn hsn hsn_src 1e9
vhsn hsn_src 0 dc 0
rhcm cmx hcm 1e15
lhcm hcm hcm_src 1e9
vhcm hcm_src 0 dc 0

* hold branches of the first-stage gates, each a servo that returns its
* output to the end value, because the stage's gain makes a fixed gate voltage
* miss the output by volts. The clamp keeps the first operating-point
* iterations away from a state where the gate goes below ground and opens the
* auto-zero switch.
vgrp grp 0 dc 0
vgrn grn 0 dc 0
vorp orp 0 dc 0
vorn orn 0 dc 0
bsgp sgp 0 v = max(0.4, min(1.2, v(grp) + 10 * (v(voutp) - v(orp))))
bsgn sgn 0 v = max(0.4, min(1.2, v(grn) + 10 * (v(voutn) - v(orn))))
rhgp g1p hgp 1e15
lhgp hgp sgp 1e9
rhgn g1n hgn 1e15
lhgn hgn sgn 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save amp az voutp voutn sump sumn fbp fbn g1p g1n cmx top2p top2n
save v(xres.o1p) v(xres.o1n) v(xres.ap) v(xres.an) v(xres.bp) v(xres.bn)
save i(vupp) i(vupn) i(vdnp) i(vdnn) i(vlpp) i(vlpn)

* run to the end of amplification
tran 0.1n 174n 0 0.2n
meas tran end_sump find v(sump) at=173.9n
meas tran end_sumn find v(sumn) at=173.9n
meas tran end_cmx find v(cmx) at=173.9n
meas tran end_g1p find v(g1p) at=173.9n
meas tran end_g1n find v(g1n) at=173.9n
meas tran end_voutp find v(voutp) at=173.9n
meas tran end_voutn find v(voutn) at=173.9n

* hold the floating nodes there
alter vhsp dc = $&end_sump
alter vhsn dc = $&end_sumn
alter vhcm dc = $&end_cmx
alter vgrp dc = $&end_g1p
alter vgrn dc = $&end_g1n
alter vorp dc = $&end_voutp
alter vorn dc = $&end_voutn
alter rhsp = 1
alter rhsn = 1
alter rhcm = 1
alter rhgp = 1
alter rhgn = 1

* settled point, then the edge of the dead zone
set load = 0
foreach point settled edge
  alter iedgp dc = $load
  alter iedgn dc = $load
  op
  echo $point point:
  print v(amp) v(az) v(voutp) v(voutn) v(g1p) v(g1n) v(sump) v(cmx) v(top2p) v(top2n)
  print v(xres.o1p) v(xres.o1n) v(xres.ap) v(xres.bp) v(xres.an) v(xres.bn)
  print i(vupp) i(vdnp) i(vupn) i(vdnn)

  * voltage injection
  alter @vlpp[acmag] = 1
  alter @vlpn[acmag] = 1
  alter @ilpp[acmag] = 0
  alter @ilpn[acmag] = 0
  ac dec 40 1meg 10g
  let va_re = real(v(sump) - v(sumn))
  let va_im = imag(v(sump) - v(sumn))
  let vf_re = real(v(fbp) - v(fbn))
  let vf_im = imag(v(fbp) - v(fbn))
  set voltage = $curplot

  * current injection
  alter @vlpp[acmag] = 0
  alter @vlpn[acmag] = 0
  alter @ilpp[acmag] = 1
  alter @ilpn[acmag] = 1
  ac dec 40 1meg 10g
  let ip_re = real(i(vlpp) - i(vlpn))
  let ip_im = imag(i(vlpp) - i(vlpn))
  let va_re = {$voltage}.va_re
  let va_im = {$voltage}.va_im
  let vf_re = {$voltage}.vf_re
  let vf_im = {$voltage}.vf_im
  wrdata residue_loopgain_{$point}.dat va_re va_im vf_re vf_im ip_re ip_im

  * differential voltages along the forward path
  let top_re = real(v(sump) - v(sumn))
  let top_im = imag(v(sump) - v(sumn))
  let g1_re = real(v(g1p) - v(g1n))
  let g1_im = imag(v(g1p) - v(g1n))
  let o1_re = real(v(xres.o1p) - v(xres.o1n))
  let o1_im = imag(v(xres.o1p) - v(xres.o1n))
  let a_re = real(v(xres.ap) - v(xres.an))
  let a_im = imag(v(xres.ap) - v(xres.an))
  let b_re = real(v(xres.bp) - v(xres.bn))
  let b_im = imag(v(xres.bp) - v(xres.bn))
  let out_re = real(v(voutp) - v(voutn))
  let out_im = imag(v(voutp) - v(voutn))
  wrdata residue_loopgain_{$point}_nodes.dat top_re top_im g1_re g1_im o1_re o1_im a_re a_im b_re b_im out_re out_im
  * 5 uA at the edge point
  set load = 5e-6
end
.endc
.end
