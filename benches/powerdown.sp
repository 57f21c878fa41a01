Jurvo powerdown: idle current with the clock held low
.include $ROOT/benches/converter.spice

* DC input at mid-scale
vinp srcp 0 {vcm}
vinn srcn 0 {vcm}

* clock held low
vclk clk_src 0 0

* power-down high from time 0, as at power-up, and held
vpd pd_src 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrefp) i(vrefn) i(vvcm)
tran 0.5n 400n
let ivdd = -i(vdd)
let ivrefp = -i(vrefp)
let ivrefn = -i(vrefn)
let ivcm = -i(vvcm)
wrdata powerdown.dat ivdd ivrefp ivrefn ivcm
.endc
.end
