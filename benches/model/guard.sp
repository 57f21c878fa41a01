Jurvo model guard: forcing time of the metastability guard

* supply
vdd vdd 0 {vdd}

* search enable and hold from the logic, raised at 0.2 ns
ven en_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren en_src en 100
vlow low_src 0 0
rlow low_src low 100
vin inp 0 {vcm}

* a comparator held in reset never decides, as in an exact tie, so the ready
* cell forces it after the sartimer's first clock
xcomp inp inp low force outp outn q vdd 0 comparator
xready outp outn clkc ready force vdd 0 ready
xtimer en en ready clkc vdd 0 sartimer

.csparam supply = {vdd}

.control
set num_threads=1
let half = supply/2
tran 20p 14n
meas tran tc when v(clkc)=$&half rise=1
meas tran tf when v(force)=$&half rise=1
echo "clock = $&tc"
echo "forced = $&tf"
.endc
.end
