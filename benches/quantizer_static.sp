* quantizer static thresholds: the ladder's threshold at every tap from dc, and at vcm 0.6 V each comparator clocked 0.25 LSB either side of its threshold
.param vcm=0.6
.param lsb=0.05
.param overdrive={lsb/4}
.param swing=0.4

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vlsb lsbsize 0 {lsb}
vcm cm 0 {vcm}
* level i is set 0.1 ns after the falling edge before rising edge i, at 1 + 2i ns: the input stands
* below threshold k in cycle 2k - 1 and above it in cycle 2k
vd vd 0 pwl(0 {-swing}
+ 2.10n {-swing} 2.15n {-7*lsb-overdrive}
+ 4.10n {-7*lsb-overdrive} 4.15n {-7*lsb+overdrive}
+ 6.10n {-7*lsb+overdrive} 6.15n {-6*lsb-overdrive}
+ 8.10n {-6*lsb-overdrive} 8.15n {-6*lsb+overdrive}
+ 10.10n {-6*lsb+overdrive} 10.15n {-5*lsb-overdrive}
+ 12.10n {-5*lsb-overdrive} 12.15n {-5*lsb+overdrive}
+ 14.10n {-5*lsb+overdrive} 14.15n {-4*lsb-overdrive}
+ 16.10n {-4*lsb-overdrive} 16.15n {-4*lsb+overdrive}
+ 18.10n {-4*lsb+overdrive} 18.15n {-3*lsb-overdrive}
+ 20.10n {-3*lsb-overdrive} 20.15n {-3*lsb+overdrive}
+ 22.10n {-3*lsb+overdrive} 22.15n {-2*lsb-overdrive}
+ 24.10n {-2*lsb-overdrive} 24.15n {-2*lsb+overdrive}
+ 26.10n {-2*lsb+overdrive} 26.15n {-1*lsb-overdrive}
+ 28.10n {-1*lsb-overdrive} 28.15n {-1*lsb+overdrive}
+ 30.10n {-1*lsb+overdrive} 30.15n {-overdrive}
+ 32.10n {-overdrive} 32.15n {overdrive}
+ 34.10n {overdrive} 34.15n {1*lsb-overdrive}
+ 36.10n {1*lsb-overdrive} 36.15n {1*lsb+overdrive}
+ 38.10n {1*lsb+overdrive} 38.15n {2*lsb-overdrive}
+ 40.10n {2*lsb-overdrive} 40.15n {2*lsb+overdrive}
+ 42.10n {2*lsb+overdrive} 42.15n {3*lsb-overdrive}
+ 44.10n {3*lsb-overdrive} 44.15n {3*lsb+overdrive}
+ 46.10n {3*lsb+overdrive} 46.15n {4*lsb-overdrive}
+ 48.10n {4*lsb-overdrive} 48.15n {4*lsb+overdrive}
+ 50.10n {4*lsb+overdrive} 50.15n {5*lsb-overdrive}
+ 52.10n {5*lsb-overdrive} 52.15n {5*lsb+overdrive}
+ 54.10n {5*lsb+overdrive} 54.15n {6*lsb-overdrive}
+ 56.10n {6*lsb-overdrive} 56.15n {6*lsb+overdrive}
+ 58.10n {6*lsb+overdrive} 58.15n {7*lsb-overdrive}
+ 60.10n {7*lsb-overdrive} 60.15n {7*lsb+overdrive})
evip vip 0 vol='vcm+v(vd)/2'
evin vin 0 vol='vcm-v(vd)/2'
* low at the operating point, the first rising edge at 1 ns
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
* the ladder's threshold from the labelled taps, clock low and the input at the common mode
op
let vcm_v=v(cm)
let lsb_mv=1000*v(lsbsize)
let error_mv=vector(15)
let k=1
while k le 15
  let j=16-k
  let error_mv[k-1]=1000*(v(xdut.tap$&k)-v(xdut.tap$&j))-(k-8)*lsb_mv
  let k=k+1
end
let error_lsb=abs(error_mv)/lsb_mv
let threshold_rms_mv=sqrt(mean(error_mv*error_mv))
let clocked=abs(vcm_v-0.6) lt 1e-6
if clocked
  echo "vcm 0.6 V: the ladder's dc threshold at every tap, printed where comparator k also decides right 0.25 LSB either side of threshold k in clocked cycles"
  tran 10p 63n
  let half=0.5*v(vdd)[0]
else
  echo "vcm $&vcm_v V: the ladder's dc threshold at every tap only; the clocked cycles run at vcm 0.6 V, since threshold_hold holds each comparator's trip point over 60 mV of common mode"
end
let k=1
while k le 15
  * the dc figures stay in the operating point's plot
  let tap_lsb=op1.error_lsb[k-1]
  let dc_mv=op1.error_mv[k-1]
  echo "threshold_dc_mv = $&dc_mv"
  if op1.clocked
    * cycle 2k - 1 below threshold k, cycle 2k above; each read 1.9 ns after its rising edge
    let below_at=(1+2*(2*k-1)+1.9)*1e-9
    let above_at=(1+2*(2*k)+1.9)*1e-9
    meas tran d_below find v(d$&k) at=$&below_at
    meas tran d_above find v(d$&k) at=$&above_at
    if d_below lt half
      if d_above gt half
        echo "threshold_error_lsb = $&tap_lsb"
      else
        echo "comparator $&k decides below threshold $&k with the input 0.25 LSB above it"
        meas tran threshold_error_lsb when v(d$&k)=-1
      end
    else
      echo "comparator $&k decides above threshold $&k with the input 0.25 LSB below it"
      meas tran threshold_error_lsb when v(d$&k)=-1
    end
  else
    echo "threshold_error_lsb = $&tap_lsb"
  end
  let k=k+1
end
let rms_mv=op1.threshold_rms_mv
echo "threshold_rms_mv = $&rms_mv"
.endc
.end
