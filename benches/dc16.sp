Jurvo dc16: sixteen DC levels through the whole converter
.include $ROOT/benches/converter.spice

* input levels from the stimulus table
astim %v([srcp srcn]) dc16_levels
.model dc16_levels filesource (file="$ROOT/build/stim/dc16.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* 20 MHz clock with 0.2 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 24.8n 50n)

* power-down high from time 0, as at power-up, and released at 22 ns
vpd pd_src 0 pwl(0 {vdd} 22n {vdd} 22.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save srcp srcn xadc.top1 xadc.amp dvalid vdd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 2.05u
let vsrc = v(srcp) - v(srcn)
let top1 = v(xadc.top1)
let amp = v(xadc.amp)
wrdata dc16.dat vsrc top1 amp dvalid vdd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
