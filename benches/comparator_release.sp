Jurvo comparator_release: a free-running decision loop started frozen
* supply
vdd vdd 0 {vdd}

* +1 mV differential about VCM, each side through 2 kohm into 1 pF
vinp srcp 0 {vcm + 0.5m}
vinn srcn 0 {vcm - 0.5m}
rinp srcp inp 2k
rinn srcn inn 2k
cinp inp 0 1p
cinn inn 0 1p

* EN and HOLD high from 20 ns, as the logic and clkgen drive them
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
vhold hold_src 0 pwl(0 0 20n 0 20.1n {vdd})
rhold hold_src hold 100

* stage-1 comparator, ready and timer as in the converter, with the routed
* logic's pin loads on Q and READY at this supply
.include $ROOT/spice/jurvo_logic.spice
xcomp1 inp inn clkc force outp outn q vdd 0 comparator
xready1 outp outn clkc ready force vdd 0 ready
xtimer1 en hold ready clkc vdd 0 sartimer
cq q 0 {cload_q1}
cready ready 0 {cload_ready1}

* start frozen, as the tie detector leaves the cell after a tie
.ic v(xcomp1.go)=0 v(xcomp1.frz)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ready en vdd
tran 0.05n 380n 0 0.2n
wrdata comparator_release.dat ready en vdd
.endc
.end
