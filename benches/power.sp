Jurvo power: analog power at 10 MS/s with a near-Nyquist sine
.include $ROOT/benches/converter.spice

* 4.7 MHz sine, 1.5 V peak-to-peak differential (0.6 dB below full scale)
vinp srcp 0 sin({vcm} 0.375 4.7meg 0 0 0)
vinn srcn 0 sin({vcm} -0.375 4.7meg 0 0 0)

* 20 MHz clock with 0.2 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 24.8n 50n)

* power-down high from time 0, as at power-up, and released at 22 ns
vpd pd_src 0 pwl(0 {vdd} 22n {vdd} 22.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xadc.top1 vdd refp_src refn_src vcm_src i(vdd) i(vrefp) i(vrefn) i(vvcm)
tran 0.5n 0.85u
let top1 = v(xadc.top1)
let pwr = -(v(vdd)*i(vdd) + v(refp_src)*i(vrefp) + v(refn_src)*i(vrefn) + v(vcm_src)*i(vvcm))
wrdata power.dat top1 pwr
.endc
.end
