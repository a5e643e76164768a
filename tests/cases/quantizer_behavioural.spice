* behavioural test fixture of ideal elements, used only to test the quantizer benches' own measurement and never a design
* comparator timing and gain, then tap shifts and offsets in volts
.param aperture=0.1n tau=100p track=5p gain=1e5
.param offset1=0 offset2=0 offset3=0 offset4=0 offset5=0 offset6=0 offset7=0 offset8=0 offset9=0 offset10=0 offset11=0 offset12=0 offset13=0 offset14=0 offset15=0
.param tapshift1=0 tapshift2=0 tapshift3=0 tapshift4=0 tapshift5=0 tapshift6=0 tapshift7=0 tapshift8=0 tapshift9=0 tapshift10=0 tapshift11=0 tapshift12=0 tapshift13=0 tapshift14=0 tapshift15=0

* follows its decision in track (10 fF over the sampling conductance) while the window is open, and holds it after
.subckt sampled_comparator vdd vss vip vin above below window d offset=0
bsample vss hold i='v(window)*(v(vss)+v(vdd,vss)*0.5*(1+tanh(gain*(v(vip,vin)-v(above,below)-offset)))-v(hold))*1e-14/track'
chold hold vss 10f
rleak hold vss 1t
* buffered so that no load discharges the hold or the output filter
ebuffer buffer vss hold vss 1
rout buffer out {tau/1p}
cout out vss 1p
eout d vss out vss 1
.ends

.subckt quantizer vdd vss vip vin vrefp vrefn clk d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
* ladder
r1 vrefn ladder1 50
r2 ladder1 ladder2 50
r3 ladder2 ladder3 50
r4 ladder3 ladder4 50
r5 ladder4 ladder5 50
r6 ladder5 ladder6 50
r7 ladder6 ladder7 50
r8 ladder7 ladder8 50
r9 ladder8 ladder9 50
r10 ladder9 ladder10 50
r11 ladder10 ladder11 50
r12 ladder11 ladder12 50
r13 ladder12 ladder13 50
r14 ladder13 ladder14 50
r15 ladder14 ladder15 50
r16 ladder15 vrefp 50
* a shift moves its own tap only, since no current flows into a tap
vshift1 tap1 ladder1 {tapshift1}
vshift2 tap2 ladder2 {tapshift2}
vshift3 tap3 ladder3 {tapshift3}
vshift4 tap4 ladder4 {tapshift4}
vshift5 tap5 ladder5 {tapshift5}
vshift6 tap6 ladder6 {tapshift6}
vshift7 tap7 ladder7 {tapshift7}
vshift8 tap8 ladder8 {tapshift8}
vshift9 tap9 ladder9 {tapshift9}
vshift10 tap10 ladder10 {tapshift10}
vshift11 tap11 ladder11 {tapshift11}
vshift12 tap12 ladder12 {tapshift12}
vshift13 tap13 ladder13 {tapshift13}
vshift14 tap14 ladder14 {tapshift14}
vshift15 tap15 ladder15 {tapshift15}
* aperture window from clk and clk delayed by a matched line
tdelay clk vss delayed vss z0=50 td={aperture}
rterm delayed vss 50
bwindow window vss v='0.25*(1+tanh(20*(v(clk,vss)-0.5*v(vdd,vss))))*(1-tanh(20*(v(delayed,vss)-0.5*v(vdd,vss))))'
* comparators
xcomparator1 vdd vss vip vin tap1 tap15 window d1 sampled_comparator offset={offset1}
xcomparator2 vdd vss vip vin tap2 tap14 window d2 sampled_comparator offset={offset2}
xcomparator3 vdd vss vip vin tap3 tap13 window d3 sampled_comparator offset={offset3}
xcomparator4 vdd vss vip vin tap4 tap12 window d4 sampled_comparator offset={offset4}
xcomparator5 vdd vss vip vin tap5 tap11 window d5 sampled_comparator offset={offset5}
xcomparator6 vdd vss vip vin tap6 tap10 window d6 sampled_comparator offset={offset6}
xcomparator7 vdd vss vip vin tap7 tap9 window d7 sampled_comparator offset={offset7}
xcomparator8 vdd vss vip vin tap8 tap8 window d8 sampled_comparator offset={offset8}
xcomparator9 vdd vss vip vin tap9 tap7 window d9 sampled_comparator offset={offset9}
xcomparator10 vdd vss vip vin tap10 tap6 window d10 sampled_comparator offset={offset10}
xcomparator11 vdd vss vip vin tap11 tap5 window d11 sampled_comparator offset={offset11}
xcomparator12 vdd vss vip vin tap12 tap4 window d12 sampled_comparator offset={offset12}
xcomparator13 vdd vss vip vin tap13 tap3 window d13 sampled_comparator offset={offset13}
xcomparator14 vdd vss vip vin tap14 tap2 window d14 sampled_comparator offset={offset14}
xcomparator15 vdd vss vip vin tap15 tap1 window d15 sampled_comparator offset={offset15}
.ends
