Jurvo sample_error: stage-1 top plates after a full-scale input step
.include $ROOT/benches/converter.spice

* -0.78 V for the first conversion, then +0.78 V for the next two, so the
* second conversion follows a full-scale step and the third one a settled input
vsrcp srcp 0 pwl(0 {vcm - 0.39} 262.5n {vcm - 0.39} 263.5n {vcm + 0.39})
vsrcn srcn 0 pwl(0 {vcm + 0.39} 262.5n {vcm + 0.39} 263.5n {vcm - 0.39})

* 20 MHz clock with 0.2 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 24.8n 50n)

* power-down high from time 0, as at power-up, and released at 22 ns
vpd pd_src 0 pwl(0 {vdd} 22n {vdd} 22.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save srcp srcn xadc.sump xadc.sumn xadc.clkc1 xadc.top1 vdd
* allow larger steps where the circuit is quiet; the truncation error still
* sets the step, where the print step alone would cap it
tran 0.1n 410n 0 0.5n
let vsrc = v(srcp) - v(srcn)
let top = v(xadc.sump) - v(xadc.sumn)
let clkc1 = v(xadc.clkc1)
let top1 = v(xadc.top1)
wrdata sample_error.dat vsrc top clkc1 top1 vdd
.endc
.end
