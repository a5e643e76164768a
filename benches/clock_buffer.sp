* clock buffer: delay from clk to clkbuf at half supply into the clock inputs of fifteen comparators, and its current at 500 MHz
vdd vdd 0 {vdd}
* the comparators have their own supply, so that vdd carries the buffer's current alone
vloads loads 0 {vdd}
vss vss 0 0
vrefp refp 0 0.625
vrefn refn 0 0.575
vip vip 0 0.6
vin vin 0 0.6
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdut vdd vss clk clkbuf clock_buffer
x1 loads vss vip vin refp refn clkbuf q1 qb1 comparator_averaging
x2 loads vss vip vin refp refn clkbuf q2 qb2 comparator_averaging
x3 loads vss vip vin refp refn clkbuf q3 qb3 comparator_averaging
x4 loads vss vip vin refp refn clkbuf q4 qb4 comparator_averaging
x5 loads vss vip vin refp refn clkbuf q5 qb5 comparator_averaging
x6 loads vss vip vin refp refn clkbuf q6 qb6 comparator_averaging
x7 loads vss vip vin refp refn clkbuf q7 qb7 comparator_averaging
x8 loads vss vip vin refp refn clkbuf q8 qb8 comparator_averaging
x9 loads vss vip vin refp refn clkbuf q9 qb9 comparator_averaging
x10 loads vss vip vin refp refn clkbuf q10 qb10 comparator_averaging
x11 loads vss vip vin refp refn clkbuf q11 qb11 comparator_averaging
x12 loads vss vip vin refp refn clkbuf q12 qb12 comparator_averaging
x13 loads vss vip vin refp refn clkbuf q13 qb13 comparator_averaging
x14 loads vss vip vin refp refn clkbuf q14 qb14 comparator_averaging
x15 loads vss vip vin refp refn clkbuf q15 qb15 comparator_averaging

.control
tran 5p 5n
let half=0.5*v(vdd)[0]
meas tran t_rise when v(clk)=half rise=2
meas tran t_buffer_rise when v(clkbuf)=half rise=2
meas tran t_fall when v(clk)=half fall=2
meas tran t_buffer_fall when v(clkbuf)=half fall=2
meas tran charge integ i(vdd) from=3n to=5n
let delay_ns=1e9*(t_buffer_rise-t_rise)
let fall_delay_ns=1e9*(t_buffer_fall-t_fall)
let supply_ma=-1e3*charge/2n
echo "delay_ns = $&delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "supply_ma = $&supply_ma"
.endc
.end
