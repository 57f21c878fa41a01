Jurvo model comparator noise: input-referred noise by .noise

* KLU breaks .noise, so this deck uses the sparse solver
.option sparse

* supply, the clock held high, the guard off
vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
rhigh high_src high 100
vlow low_src 0 0
rlow low_src low 100

* both inputs at VCM, straight from their sources so that no source resistor adds noise
vcompp compp 0 dc {vcm} ac 1
vcompn compn 0 {vcm}
xcomp compp compn high low outp outn q vdd 0 comparator

* The nodeset starts the solver on the balanced state, where the latch holds both
* sides near 1.4 V, instead of a latched one.
.nodeset v(xcomp.xp)=1.0 v(xcomp.xn)=1.0 v(xcomp.dp)=0.6 v(xcomp.dn)=0.6

.csparam top = {bandwidth}

.control
set num_threads=1
op
let balance = v(xcomp.xp) - v(xcomp.xn)
echo "balance = $&balance"

* input-referred noise up to the bandwidth of one decision
noise v(xcomp.xp,xcomp.xn) vcompp dec 10 1e3 $&top
echo "input_noise = $&inoise_total"
.endc
.end
