Jurvo tie: exactly 0 V differential, nominal devices
.include $ROOT/benches/converter.spice

* both inputs from one source, so the difference is exactly zero
vin srcp 0 {vcm}
vtie srcn srcp 0

* 20 MHz clock with 0.2 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 24.8n 50n)

* power-down high from time 0, as at power-up, and released at 22 ns
vpd pd_src 0 pwl(0 {vdd} 22n {vdd} 22.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd dvalid vdd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 0.78u
wrdata tie.dat pd dvalid vdd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
