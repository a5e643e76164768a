* quantizer clock to code: rising clk to the last toggling output at half supply, 5 mV past threshold 1, 8 or 15 after a cycle 5 mV on the other side, and the input reversed by full scale at the least S/H delay after the edge
.param lsb=0.05
.param overdrive=0.005
.param swing=0.4
* the budget's least delay of the S/H output after the rising edge
.param reverse=0.284n
.param vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vlsb lsbsize 0 {lsb}
* rising edge i starts at 1 + 2i ns; level i is set 0.1 ns after the falling edge before it; cycles 10 and 11
* reverse the input by full scale 0.284 ns after their edge starts, as the comparator's hold time is measured
vd vd 0 pwl(0 {-7*lsb-overdrive}
+ 2.10n {-7*lsb-overdrive} 2.15n {-7*lsb+overdrive}
+ 4.10n {-7*lsb+overdrive} 4.15n {-7*lsb-overdrive}
+ 6.10n {-7*lsb-overdrive} 6.15n {-overdrive}
+ 8.10n {-overdrive} 8.15n {overdrive}
+ 10.10n {overdrive} 10.15n {-overdrive}
+ 12.10n {-overdrive} 12.15n {7*lsb-overdrive}
+ 14.10n {7*lsb-overdrive} 14.15n {7*lsb+overdrive}
+ 16.10n {7*lsb+overdrive} 16.15n {7*lsb-overdrive}
+ 18.10n {7*lsb-overdrive} 18.15n {-overdrive}
+ 20.10n {-overdrive} 20.15n {overdrive}
+ {21n+reverse} {overdrive} {21.05n+reverse} {-swing}
+ 22.10n {-swing} 22.15n {-overdrive}
+ {23n+reverse} {-overdrive} {23.05n+reverse} {swing}
+ 24.10n {swing} 24.15n {overdrive})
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
tran 10p 25n
let half=0.5*v(vdd)[0]
let lsb=v(lsbsize)[0]
* the measured cycles: thresholds 1, 8 and 15 up and down, then the two reversals at threshold 8
let cycles=vector(8)
let cycles[0]=1
let cycles[1]=2
let cycles[2]=4
let cycles[3]=5
let cycles[4]=7
let cycles[5]=8
let cycles[6]=10
let cycles[7]=11
let n=0
while n lt 8
  let i=cycles[n]
  let edge=(1+2*i)*1e-9
  let before=edge-50e-12
  let after=edge+1.95e-9
  meas tran t_clk when v(clk)=half rise=1 from=$&before
  meas tran sampled find v(vd) at=$&edge
  let right=1
  let last=0
  let j=1
  while j le 15
    meas tran d_after find v(d$&j) at=$&after
    meas tran d_high max v(d$&j) from=$&before to=$&after
    meas tran d_low min v(d$&j) from=$&before to=$&after
    let expect_high=sampled gt (j-8)*lsb
    let is_high=d_after gt half
    if is_high ne expect_high
      let right=0
      echo "cycle $&i: d$&j is on the wrong side at the end of the cycle"
    end
    * an output that crosses half supply and comes back counts at its last crossing
    if d_high gt half
      if d_low lt half
        meas tran t_toggle when v(d$&j)=half cross=last from=$&before to=$&after
        if t_toggle gt last
          let last=t_toggle
        end
      end
    end
    let j=j+1
  end
  if right
    if last gt 0
      let clock_to_code_ns=1e9*(last-t_clk)
      echo "cycle $&i: code right"
      echo "clock_to_code_ns = $&clock_to_code_ns"
    else
      echo "cycle $&i: no output toggles"
      meas tran clock_to_code_ns when v(d1)=-1
    end
  else
    meas tran clock_to_code_ns when v(d1)=-1
  end
  let n=n+1
end
.endc
.end
