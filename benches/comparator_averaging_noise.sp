* comparator input-referred noise: .noise of the first stage held at half clock, over the noise bandwidth of the decision's integration
.param tap=8
.param vcm=0.6
* lower limit of the band in Hz
.param low=1k
.param shift={(tap-8)*0.025}
.csparam low={low}

vdd vdd 0 {vdd}
vss vss 0 0
* vd is vip - vin about the threshold of tap k, and the ladder taps stay where the ladder puts them
vd vd 0 dc 0 ac 1
vcp cp 0 {vcm+shift}
vcn cn 0 {vcm-shift}
evip vip cp vd 0 0.5
evin vin cn vd 0 -0.5
vrefp refp 0 {0.6+shift}
vrefn refn 0 {0.6-shift}
* clk stands at half supply for .ac and .noise, and the transient times one decision from the edge
vclk clk 0 dc {vdd/2} pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn clk q qb comparator_averaging
cq q 0 10f
cqb qb 0 10f

.control
* integration time: clk at half supply to op and on leaving ground by a tenth of the supply
tran 2p 1.2n
let half=0.5*v(vdd)[0]
let release=0.1*v(vdd)[0]
meas tran tclk when v(clk)=half rise=1
meas tran top when v(xdut.op)=release rise=1
meas tran ton when v(xdut.on)=release rise=1
let tint=0.5*(top+ton)-tclk
* an integration over tint passes white noise in a one-sided bandwidth of 1/(2 tint)
let fhigh=0.5/tint
let tint_ps=1e12*tint
let band_mhz=1e-6*fhigh
set fhigh=$&fhigh
set tint_ps=$&tint_ps
set band_mhz=$&band_mhz
set low=$&low

* gain from vd to fa - fb and its squared integral over the band
ac dec 40 $low $fhigh
let magnitude=abs(v(xdut.fa)-v(xdut.fb))
let gain=magnitude[0]
let area=integ(magnitude*magnitude)
let squared=area[length(area)-1]
let enbw_mhz=1e-6*squared/(gain*gain)
set gain=$&gain
set squared=$&squared
set enbw_mhz=$&enbw_mhz

* output noise over the band, and the white input density that gives the same output power
noise v(xdut.fa,xdut.fb) vd dec 40 $low $fhigh
let out_mv=1e3*onoise_total
let density=onoise_total*onoise_total/$squared
let density_nv=1e9*sqrt(density)
let noise_mv=1e3*sqrt(density*$fhigh)
echo "noise_mv = $&noise_mv"
echo "out_mv = $&out_mv"
echo "gain = $gain"
echo "enbw_mhz = $enbw_mhz"
echo "band_mhz = $band_mhz"
echo "tint_ps = $tint_ps"
echo "density_nv = $&density_nv"
.endc
.end
