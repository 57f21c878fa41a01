Jurvo model residue: sampling, search and one long amplification in the converter's loads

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

* input through 50 ohm per side: -0.5 V, then +75 mV from 30 ns, 4 ns into tracking
vsrcp srcp 0 pwl(0 {vcm - 0.25} 30n {vcm - 0.25} 30.1n {vcm + 0.0375})
vsrcn srcn 0 pwl(0 {vcm + 0.25} 30n {vcm + 0.25} 30.1n {vcm - 0.0375})
rinp srcp vinp 50
rinn srcn vinn 50

* 20 MHz clock; the sampling edge is the CLK rise at 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50

* logic outputs: SP high in the period that ends with the sampling edge, AMPREQ
* from 80 ns to the end. With SP low no CLK fall ends the amplification, so the
* stage amplifies for 220 ns instead of the converter's 45 ns.
vsp sp_src 0 pwl(0 0 0.35n 0 0.45n {vdd} 50.35n {vdd} 50.45n 0)
rsp sp_src sp 100
vamq amq_src 0 pwl(0 0 80n 0 80.1n {vdd})
ramq amq_src ampreq 100

* power-down raised after time 0 and released at 5 ns
vpd pd_src 0 pwl(0 0 1n 0 1.2n {vdd} 5n {vdd} 5.2n 0)
rpd pd_src pd 50

* stage-1 requests: UP4, then DN3 to DN0 one every 4 ns (Vdac = +25 mV, residue
* +50 mV). During amplification DN0, DN1 and DN3 are released in turn, which
* moves the residue to +25 mV, -25 mV and -225 mV.
vup4 up4_src 0 pwl(0 0 54.35n 0 54.45n {vdd})
vdn3 dn3_src 0 pwl(0 0 58.35n 0 58.45n {vdd} 262n {vdd} 262.1n 0)
vdn2 dn2_src 0 pwl(0 0 62.35n 0 62.45n {vdd})
vdn1 dn1_src 0 pwl(0 0 66.35n 0 66.45n {vdd} 202n {vdd} 202.1n 0)
vdn0 dn0_src 0 pwl(0 0 70.35n 0 70.45n {vdd} 142n {vdd} 142.1n 0)
rup4 up4_src up4 100
rdn3 dn3_src dn3 100
rdn2 dn2_src dn2 100
rdn1 dn1_src dn1 100
rdn0 dn0_src dn0 100
vlow low_src 0 0
rlow1 low_src low1 100
rlow2 low_src low2 100

* stage-2 request: UP4 from 40 to 60 ns, while stage 2 holds after power-down
vup24 up24_src 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
rup24 up24_src up24 100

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

* stage 2 as the load
xcdac2 voutp voutn top2p top2n up24 low2 low2 low2 low2 low2 low2 low2 low2 low2
+ trk2 hold2 top2 vrefp vrefn vcm vdd 0 cdac2
xcomp2 top2n top2p low2 low2 outp2 outn2 q2 vdd 0 comparator

.csparam supply = {vdd}

.control
set num_threads=1

* list the unit capacitors of this sample
show c : capacitance

* Cap the step at 0.2 ns. At ss a 0.1 ns cap took 1.5 times the CPU and moved
* sample_tau by 2.6 %, ref_tau by 1.3 % and the other figures by under 0.6 %.
save amp vinp vinn voutp voutn sump sumn vrefp vrefn vcm top2p top2n
+ b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n
+ xcdac2.b16p xcdac2.b8p xcdac2.b4p xcdac2.b2p xcdac2.b1p xcdac2.b0p
+ xcdac2.b16n xcdac2.b8n xcdac2.b4n xcdac2.b2n xcdac2.b1n xcdac2.b0n
tran 0.1n 302n 0 0.2n
let half = supply/2

* measure the sampled input
let vin_diff = v(vinp) - v(vinn)
meas tran vin_m avg vin_diff from=45n to=49.5n
echo "vin = $&vin_m"

* time the tracking of the input step at 30 ns across the bit-4 units
let across = v(b16p,sump) - v(b16n,sumn)
meas tran across_start find across at=29.9n
meas tran across_end avg across from=45n to=49.5n
let level10 = across_end - 0.1*(across_end - across_start)
let level1 = across_end - 0.01*(across_end - across_start)
meas tran t10 when across=$&level10 cross=LAST from=30n to=49.5n
meas tran t1 when across=$&level1 cross=LAST from=30n to=49.5n
echo "track_step = $&across_start $&across_end"
echo "track10 = $&t10"
echo "track1 = $&t1"

* follow the differential reference through the bit-4 switch at 54.35 ns
let reference = v(vrefp,vrefn)
meas tran rb find reference at=54.2n
meas tran rmin min reference from=54.3n to=58.2n
meas tran rmin_at min_at reference from=54.3n to=58.2n
let level50 = rb - 0.5*(rb - rmin)
let level10r = rb - 0.1*(rb - rmin)
meas tran r50 when reference=$&level50 cross=LAST from=$&rmin_at to=58.2n
meas tran r10 when reference=$&level10r cross=LAST from=$&rmin_at to=58.2n
echo "ref_before = $&rb"
echo "ref_min = $&rmin"
echo "ref50 = $&r50"
echo "ref10 = $&r10"

* step the stage-1 plates across the bit-4 switch, for the top-plate parasitic
foreach node sump sumn b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n
  meas tran before find v($node) at=54.2n
  meas tran after find v($node) at=58.2n
  let change = after - before
  echo "step1_$node = $&change"
end

* step the stage-2 plates across its bit-4 switch at 40 ns
foreach node top2p top2n xcdac2.b16p xcdac2.b8p xcdac2.b4p xcdac2.b2p xcdac2.b1p xcdac2.b0p xcdac2.b16n xcdac2.b8n xcdac2.b4n xcdac2.b2n xcdac2.b1n xcdac2.b0n
  meas tran before find v($node) at=39.9n
  meas tran after avg v($node) from=45n to=52n
  let change = after - before
  echo "step2_$node = $&change"
end

* average the output, and each bottom plate from VCM, over the last 20 ns of
* each amplification window; the average takes out the ringing at ss
let out = v(voutp,voutn)
meas tran ta when v(amp)=$&half rise=1
echo "amp_start = $&ta"
foreach window 122 182 242
  let from = $window * 1e-9
  let to = from + 20n
  meas tran level avg out from=$&from to=$&to
  echo "out_$window = $&level"
  meas tran common avg v(vcm) from=$&from to=$&to
  foreach node b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n
    meas tran level avg v($node) from=$&from to=$&to
    let plate = level - common
    echo "plate_{$window}_$node = $&plate"
  end
end

* read the output 40 ns after the residue jumps to -225 mV
meas tran od find out at=301.5n
echo "out_d = $&od"

* time the +50 mV step: 20 % and 80 % crossings, and the last exit from the
* 10 % and 1 % bands, interpolated between time points
meas tran os find out at=$&ta
meas tran oa avg out from=122n to=142n
let level20 = os + 0.2*(oa - os)
let level80 = os + 0.8*(oa - os)
meas tran c20 when out=$&level20 cross=1 from=$&ta to=142n
meas tran c80 when out=$&level80 cross=1 from=$&ta to=142n
echo "out_start = $&os"
echo "cross20 = $&c20"
echo "cross80 = $&c80"
let inside = (time ge ta) * (time le 142n)
let error = abs(out - oa)
let index = vector(length(time))
foreach band 10 1
  let limit = $band/100 * abs(oa - os)
  let last = vecmax(index * inside * (error gt limit))
  let after = last + 1
  let leaves = time[$&last] + (error[$&last] - limit)/(error[$&last] - error[$&after]) * (time[$&after] - time[$&last])
  echo "outside$band = $&leaves"
end

* list the error of the +50 mV step every 0.25 ns from AMP's rise to the end
* of its window, for the tail table
let moment = ta
while moment le 142n
  meas tran point find out at=$&moment
  let late = moment - ta
  let miss = point - oa
  echo "settle_point = $&late $&miss"
  let moment = moment + 0.25n
end
.endc
.end
