* comparator noise by transient: the noise bench's static case driven by a white trnoise source at the input, kept out of every gating bench
.param tap=8
.param vcm=0.6
* source rms and time step, from the density of the noise bench (one-sided density 2 na^2 nt up to 1/(2 nt))
.param na=4m
.param nt=100p
* record length and the start of the rms window
.param length=2u
.param settle=50n
.param shift={(tap-8)*0.025}
.csparam nt={nt}
.csparam length={length}
.csparam settle={settle}

vdd vdd 0 {vdd}
vss vss 0 0
vd vd 0 dc 0 trnoise({na} {nt} 0 0)
vcp cp 0 {vcm+shift}
vcn cn 0 {vcm-shift}
evip vip cp vd 0 0.5
evin vin cn vd 0 -0.5
vrefp refp 0 {0.6+shift}
vrefn refn 0 {0.6-shift}
vclk clk 0 {vdd/2}
xdut vdd vss vip vin refp refn clk q qb comparator_averaging
cq q 0 10f
cqb qb 0 10f

.control
* trnoise draws a new sequence in every run whatever the seed, so out_mv scatters by a few percent
set nt=$&nt
set length=$&length
set settle=$&settle
tran $nt $length 0 $nt
let difference=v(xdut.fa)-v(xdut.fb)
meas tran mean_v avg difference from=$settle to=$length
meas tran rms_v rms difference from=$settle to=$length
meas tran source_v rms v(vd) from=$settle to=$length
let out_mv=1e3*sqrt(rms_v*rms_v-mean_v*mean_v)
let source_mv=1e3*source_v
echo "out_mv = $&out_mv"
echo "source_mv = $&source_mv"
.endc
.end
