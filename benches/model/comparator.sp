Jurvo model comparator: offset, decision time and settle delay of two decision loops

* supply
vdd vdd 0 {vdd}

* stage-1 comparator, its inputs loaded as by the stage-1 top plates and fed through 10 kohm
vin1p src1p 0 {vcm}
vin1n src1n 0 {vcm}
rin1p src1p in1p 10k
rin1n src1n in1n 10k
cin1p in1p 0 1.3p
cin1n in1n 0 1.3p

* stage-2 comparator, as from the stage-2 top plates
vin2p src2p 0 {vcm}
vin2n src2n 0 {vcm}
rin2p src2p in2p 10k
rin2n src2n in2n 10k
cin2p in2p 0 0.35p
cin2n in2n 0 0.35p

* search enable and hold from the logic, raised at 0.2 ns
ven en_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren en_src en 100

* two decision loops, each closed as in the converter
xcomp1 in1p in1n clkc1 force1 outp1 outn1 q1 vdd 0 comparator
xready1 outp1 outn1 clkc1 ready1 force1 vdd 0 ready
xtimer1 en en ready1 clkc1 vdd 0 sartimer
xcomp2 in2p in2n clkc2 force2 outp2 outn2 q2 vdd 0 comparator
xready2 outp2 outn2 clkc2 ready2 force2 vdd 0 ready
xtimer2 en en ready2 clkc2 vdd 0 sartimer

.csparam supply = {vdd}
.csparam common = {vcm}

.control
set num_threads=1
let half = supply/2

* bisect each trip point on the first decision after enable, from +-100 mV;
* an exact tie, which only the guard ends, counts as a low decision
let low1 = -0.1
let high1 = 0.1
let low2 = -0.1
let high2 = 0.1
let step = 0
while step < 15
  let middle1 = (low1 + high1)/2
  let middle2 = (low2 + high2)/2
  let plus1 = common + middle1/2
  let minus1 = common - middle1/2
  let plus2 = common + middle2/2
  let minus2 = common - middle2/2
  alter vin1p dc = plus1
  alter vin1n dc = minus1
  alter vin2p dc = plus2
  alter vin2n dc = minus2
  tran 50p 12n
  meas tran decision1 find v(q1) when v(ready1)=$&half rise=1
  meas tran decision2 find v(q2) when v(ready2)=$&half rise=1
  if decision1 > half
    let high1 = middle1
  else
    let low1 = middle1
  end
  if decision2 > half
    let high2 = middle2
  else
    let low2 = middle2
  end
  destroy all
  let step = step + 1
end
let trip1 = (low1 + high1)/2
let trip2 = (low2 + high2)/2
echo "trip1 = $&trip1"
echo "trip2 = $&trip2"

* time decisions 1 mV and 0.1 mV either side of each trip point, none of them
* forced by the guard; the enable edge, READY's rise and fall and the loop's
* next clock give the rest of the decision cycle
let forced = 0
foreach drive 1e-3 -1e-3 1e-4 -1e-4
  let plus1 = common + (trip1 + $drive)/2
  let minus1 = common - (trip1 + $drive)/2
  let plus2 = common + (trip2 + $drive)/2
  let minus2 = common - (trip2 + $drive)/2
  alter vin1p dc = plus1
  alter vin1n dc = minus1
  alter vin2p dc = plus2
  alter vin2n dc = minus2
  tran 20p 12n
  foreach loop 1 2
    meas tran tc when v(clkc$loop)=$&half rise=1
    meas tran guard find v(force$loop) when v(ready$loop)=$&half rise=1
    let forced = forced + (guard gt half)
    let either = v(outp$loop) + v(outn$loop)
    meas tran td when either=$&half rise=1
    meas tran tr when v(ready$loop)=$&half rise=1
    meas tran tf when v(ready$loop)=$&half fall=1
    meas tran tn when v(clkc$loop)=$&half rise=2
    meas tran te when v(en)=$&half rise=1
    echo "enabled_{$loop}_$drive = $&te"
    echo "clock_{$loop}_$drive = $&tc"
    echo "decided_{$loop}_$drive = $&td"
    echo "ready_{$loop}_$drive = $&tr"
    echo "cleared_{$loop}_$drive = $&tf"
    echo "next_{$loop}_$drive = $&tn"
  end
  destroy all
end
echo "forced_decisions = $&forced"
.endc
.end
