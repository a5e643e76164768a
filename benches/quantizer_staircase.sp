* quantizer staircase: threshold k found by a clocked staircase of 1 mV steps through it, from 8 steps below to 8 above (the full form of quantizer_static, run outside sign-off)
.param tap=8
.param lsb=0.05
.param step=0.001
.param vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vtap tapno 0 {tap}
vstep stepsize 0 {step}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
* level i is set 0.1 ns after the falling edge before rising edge i at 1 + 2i ns; cycles 0 and 1 stand 8 steps
* below threshold k, and each later cycle one step higher
vd vd 0 pwl(0 {(tap-8)*lsb-8*step}
+ 4.10n {(tap-8)*lsb-8*step} 4.15n {(tap-8)*lsb-7*step}
+ 6.10n {(tap-8)*lsb-7*step} 6.15n {(tap-8)*lsb-6*step}
+ 8.10n {(tap-8)*lsb-6*step} 8.15n {(tap-8)*lsb-5*step}
+ 10.10n {(tap-8)*lsb-5*step} 10.15n {(tap-8)*lsb-4*step}
+ 12.10n {(tap-8)*lsb-4*step} 12.15n {(tap-8)*lsb-3*step}
+ 14.10n {(tap-8)*lsb-3*step} 14.15n {(tap-8)*lsb-2*step}
+ 16.10n {(tap-8)*lsb-2*step} 16.15n {(tap-8)*lsb-1*step}
+ 18.10n {(tap-8)*lsb-1*step} 18.15n {(tap-8)*lsb}
+ 20.10n {(tap-8)*lsb} 20.15n {(tap-8)*lsb+1*step}
+ 22.10n {(tap-8)*lsb+1*step} 22.15n {(tap-8)*lsb+2*step}
+ 24.10n {(tap-8)*lsb+2*step} 24.15n {(tap-8)*lsb+3*step}
+ 26.10n {(tap-8)*lsb+3*step} 26.15n {(tap-8)*lsb+4*step}
+ 28.10n {(tap-8)*lsb+4*step} 28.15n {(tap-8)*lsb+5*step}
+ 30.10n {(tap-8)*lsb+5*step} 30.15n {(tap-8)*lsb+6*step}
+ 32.10n {(tap-8)*lsb+6*step} 32.15n {(tap-8)*lsb+7*step}
+ 34.10n {(tap-8)*lsb+7*step} 34.15n {(tap-8)*lsb+8*step})
evip vip 0 vol='vcm+v(vd)/2'
evin vin 0 vol='vcm-v(vd)/2'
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
tran 10p 37n
let half=0.5*v(vdd)[0]
let k=v(tapno)[0]
let step_mv=1000*v(stepsize)[0]
* cycle i stands (i - 9) steps from threshold k; each read 1.9 ns after its edge
let first=0
let steady=1
let i=1
while i le 17
  let at=(1+2*i+1.9)*1e-9
  meas tran d_read find v(d$&k) at=$&at
  if d_read gt half
    if first eq 0
      let first=i
    end
  else
    if first gt 0
      let steady=0
    end
  end
  let i=i+1
end
if first gt 1
  if steady
    let staircase_mv=(first-9.5)*step_mv
    echo "threshold $&k lies between the cycles $&first - 1 and $&first"
    echo "staircase_mv = $&staircase_mv"
  else
    echo "d$&k falls again after it first rose"
    meas tran staircase_mv when v(d1)=-1
  end
else
  echo "threshold $&k lies outside the staircase"
  meas tran staircase_mv when v(d1)=-1
end
.endc
.end
