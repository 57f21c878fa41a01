Jurvo model residue noise: auto-zero and amplification by .noise

* KLU breaks .noise, so this deck uses the sparse solver
.option sparse

* supply and references, ideal
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}

* phases of the auto-zero: stage 1 on with AZ, stages 2 and 3 parked
vaz az 0 {vdd}
vamp amp 0 0
vpd pd 0 0
vlow low 0 0
vhigh high 0 {vdd}

* stage 1 holds every request low, so its bottom plates sit on VCM (zero residue)
xcdac1 b16p b8p b4p b2p b1p b0p b16n b8n b4n b2n b1n b0n sump sumn
+ low low low low low low low low low low high low vrefp vrefn vcm vdd 0 cdac1
xcomp1 sumn sump low low outp1 outn1 q1 vdd 0 comparator

* residue stage, with stage 2 tracking its outputs and the stage-2 comparator in reset
xres sump sumn voutp voutn amp az pd vcm vdd 0 resamp
xcdac2 voutp voutn top2p top2n low low low low low low low low low low
+ high low high vrefp vrefn vcm vdd 0 cdac2
xcomp2 top2n top2p low low outp2 outn2 q2 vdd 0 comparator

* Hold the summing nodes at VCM during auto-zero, as TOP1 does. The resistors
* open to 1e15 ohm for amplification. None of the added elements is noisy.
vtopp topp_src 0 {vcm}
rtopp topp_src sump 1m noisy=0
vtopn topn_src 0 {vcm}
rtopn topn_src sumn 1m noisy=0

* DC paths for amplification, where the summing nodes, the first-stage inputs
* and CMX only have capacitors: Cf bridged, C_AZ bridged by the voltage that
* auto-zero left on it, and CMX tied to VCM, where auto-zero left it. They act
* below about 3 kHz. An element reaches a node inside the stage by its
* flattened name (xres.g1p), which ngspice accepts in the netlist.
rfp sump voutp 1g noisy=0
rfn sumn voutn 1g noisy=0
vazp azp sump 0
razp azp xres.g1p 1g noisy=0
vazn azn sumn 0
razn azn xres.g1n 1g noisy=0
rcmx xres.cmx vcm 1g noisy=0

* differential test current into the first-stage inputs
iprobe xres.g1n xres.g1p dc 0 ac 1

.csparam supply = {vdd}

* Auto-zero takes out the stage's noise below about 1 MHz, because the stage-2
* sample comes 75 to 80 ns after the auto-zero sample, so both bands start there.

.control
set num_threads=1

* auto-zero: the voltage on C_AZ, and the noise that opening AZ leaves in it
op
let held_p = v(xres.g1p) - v(sump)
let held_n = v(xres.g1n) - v(sumn)
echo "az_held = $&held_p $&held_n"
set held_p = "$&held_p"
set held_n = "$&held_n"
noise v(xres.g1p,xres.g1n) iprobe dec 20 1e6 100e9
echo "az_input_noise = $&onoise_total"

* Share of the first-stage input's capacitance that is C_AZ, from the current
* that a probe into the input drives into the held summing nodes. At 100 GHz
* the auto-zero switch and the stage carry under 1 % of it.
ac lin 1 100e9 100e9
let share = abs(i(vtopp))
echo "az_share = $&share"

* amplification with the auto-zero voltage on C_AZ
alter vazp dc = $held_p
alter vazn dc = $held_n
alter rtopp = 1e15
alter rtopn = 1e15
alter vaz dc = 0
alter vamp dc = $&supply
op
let balance = v(voutp) - v(voutn)
let common = (v(voutp) + v(voutn)) / 2
echo "amp_output = $&balance $&common"
* the noise that cdac2 holds, on the bit-4 bottom plates behind their switches
noise v(xcdac2.b16p,xcdac2.b16n) iprobe dec 20 1e6 100e9
echo "amp_output_noise = $&onoise_total"
.endc
.end
