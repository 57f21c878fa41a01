Jurvo wakeup: first valid code after power-down
.include $ROOT/benches/converter.spice

* DC input, 0.3127 V differential, away from every stage-1 threshold
vinp srcp 0 {vcm + 0.15635}
vinn srcn 0 {vcm - 0.15635}

* 20 MHz clock with 0.2 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 24.8n 50n)

* power-down high from time 0, as at power-up, released at 122 ns, between two CLK edges
* Power-down again 10 ns after the sampling edge at 1000 ns, in the middle
* of a stage-1 search with READY latched and the boosters charged, released
* at 1110 ns.
vpd pd_src 0 pwl(0 {vdd} 122n {vdd} 122.2n 0
+ 1010n 0 1010.2n {vdd} 1110n {vdd} 1110.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd dvalid vdd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 1.57u
wrdata wakeup.dat pd dvalid vdd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
