* quantizer supply current: mean current from vdd and vrefp over one period of a full-scale sine, 16 cycles of a 500 MHz clock
.param vcm=0.57
.param swing=0.4
.param fin={500e6/16}

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm cm 0 {vcm}
vd vd 0 sin(0 {swing} {fin})
evip vip 0 vol='v(cm)+v(vd)/2'
evin vin 0 vol='v(cm)-v(vd)/2'
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdut vdd vss vip vin vrefp vrefn clk d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 quantizer
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
cd8 d8 0 10f
cd9 d9 0 10f
cd10 d10 0 10f
cd11 d11 0 10f
cd12 d12 0 10f
cd13 d13 0 10f
cd14 d14 0 10f
cd15 d15 0 10f

.control
tran 10p 33n
meas tran vdd_charge integ i(vdd) from=1n to=33n
meas tran vrefp_charge integ i(vrefp) from=1n to=33n
let vdd_ma=-1e3*vdd_charge/32n
let vrefp_ma=-1e3*vrefp_charge/32n
let supply_ma=vdd_ma+vrefp_ma
echo "vdd_ma = $&vdd_ma"
echo "vrefp_ma = $&vrefp_ma"
echo "supply_ma = $&supply_ma"
.endc
.end
