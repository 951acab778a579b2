comparator offset, decision delay, clear and power-down

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* bias from the bias block, taken away for the power-down cycles at the end
iib 0 ib pwl(0 10u 67u 10u 67.002u 0)

* reference and input, each through 50 ohm
* The input steps through 10 and 2 mV of overdrive either way, from both ends of its
* 1.55 to 2.45 V range, then ramps from -6 to +6 mV and back at 0.2 mV a cycle.
vref ref 0 2.1
rref ref inn 50
vin in 0 pwl(
+ 0 2.09
+ 0.625u 2.09 0.635u 2.11
+ 1.125u 2.11 1.135u 2.09
+ 1.625u 2.09 1.635u 2.102
+ 2.125u 2.102 2.135u 2.098
+ 2.625u 2.098 2.635u 2.45
+ 3.125u 2.45 3.135u 2.098
+ 3.625u 2.098 3.635u 1.55
+ 4.125u 1.55 4.135u 2.102
+ 4.625u 2.102 4.635u 2.11
+ 6.3025u 2.11 6.3125u 2.094
+ 36.3125u 2.106
+ 66.3125u 2.094)
rin in inp 50

* clock high in the second half of slot 7 of every 500 ns cycle, through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 467.75n 2n 2n 29.25n 500n)
vclkb clkb_src 0 pulse({vdd} 0 467.75n 2n 2n 29.25n 500n)
rclk clk_src clk 100
rclkb clkb_src clk_b 100

* clear at the start, across the evaluation of cycle 10 with TRIP high, and for power-down
vclr clr_src 0 pwl(0 {vdd} 200n {vdd} 202n 0 5.3u 0 5.302u {vdd} 5.6u {vdd} 5.602u 0
+ 66.6u 0 66.602u {vdd})
vclrb clrb_src 0 pwl(0 0 200n 0 202n {vdd} 5.3u {vdd} 5.302u 0 5.6u 0 5.602u {vdd}
+ 66.6u {vdd} 66.602u 0)
rclr clr_src clr 100
rclrb clrb_src clr_b 100

xdut vdda 0 vddd inp inn ib clk clk_b clr clr_b trip comparator

* estimated load of one sg13g2_dfrbp_1 d input with its wire
ctrip trip 0 10f

* A tighter truncation tolerance than the default trtol of 7 is set because about 3 in 100
* mismatch samples stopped at a CLR edge with a time step too small at node ib.
.options method=gear reltol=1e-4 trtol=5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(trip) v(clr) v(vdda) v(vddd) i(vvdda) i(vvddd)
tran 0.2n 68.5u 0 5n
wrdata comparator.txt v(clk) v(inp) v(inn) v(trip) v(clr) v(vdda) v(vddd) i(vvdda) i(vvddd)
.endc
.end
