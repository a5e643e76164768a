* ladder dc: tap voltages and threshold errors of the rppd ladder with the averaging networks of fifteen comparators on its taps
.param vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
* every input at the common mode, the clock held low
vcm cm 0 {vcm}
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
x1 vdd vss cm cm tap1 tap15 0 q1 qb1 comparator_averaging
x2 vdd vss cm cm tap2 tap14 0 q2 qb2 comparator_averaging
x3 vdd vss cm cm tap3 tap13 0 q3 qb3 comparator_averaging
x4 vdd vss cm cm tap4 tap12 0 q4 qb4 comparator_averaging
x5 vdd vss cm cm tap5 tap11 0 q5 qb5 comparator_averaging
x6 vdd vss cm cm tap6 tap10 0 q6 qb6 comparator_averaging
x7 vdd vss cm cm tap7 tap9 0 q7 qb7 comparator_averaging
x8 vdd vss cm cm tap8 tap8 0 q8 qb8 comparator_averaging
x9 vdd vss cm cm tap9 tap7 0 q9 qb9 comparator_averaging
x10 vdd vss cm cm tap10 tap6 0 q10 qb10 comparator_averaging
x11 vdd vss cm cm tap11 tap5 0 q11 qb11 comparator_averaging
x12 vdd vss cm cm tap12 tap4 0 q12 qb12 comparator_averaging
x13 vdd vss cm cm tap13 tap3 0 q13 qb13 comparator_averaging
x14 vdd vss cm cm tap14 tap2 0 q14 qb14 comparator_averaging
x15 vdd vss cm cm tap15 tap1 0 q15 qb15 comparator_averaging

.control
op
let tap1_v=v(tap1)
let tap2_v=v(tap2)
let tap3_v=v(tap3)
let tap4_v=v(tap4)
let tap5_v=v(tap5)
let tap6_v=v(tap6)
let tap7_v=v(tap7)
let tap8_v=v(tap8)
let tap9_v=v(tap9)
let tap10_v=v(tap10)
let tap11_v=v(tap11)
let tap12_v=v(tap12)
let tap13_v=v(tap13)
let tap14_v=v(tap14)
let tap15_v=v(tap15)
* threshold k against its ideal (k - 8) x 50 mV
let threshold1_mv=1000*(v(tap1)-v(tap15))-(1-8)*50
let threshold2_mv=1000*(v(tap2)-v(tap14))-(2-8)*50
let threshold3_mv=1000*(v(tap3)-v(tap13))-(3-8)*50
let threshold4_mv=1000*(v(tap4)-v(tap12))-(4-8)*50
let threshold5_mv=1000*(v(tap5)-v(tap11))-(5-8)*50
let threshold6_mv=1000*(v(tap6)-v(tap10))-(6-8)*50
let threshold7_mv=1000*(v(tap7)-v(tap9))-(7-8)*50
let threshold8_mv=1000*(v(tap8)-v(tap8))-(8-8)*50
let threshold9_mv=1000*(v(tap9)-v(tap7))-(9-8)*50
let threshold10_mv=1000*(v(tap10)-v(tap6))-(10-8)*50
let threshold11_mv=1000*(v(tap11)-v(tap5))-(11-8)*50
let threshold12_mv=1000*(v(tap12)-v(tap4))-(12-8)*50
let threshold13_mv=1000*(v(tap13)-v(tap3))-(13-8)*50
let threshold14_mv=1000*(v(tap14)-v(tap2))-(14-8)*50
let threshold15_mv=1000*(v(tap15)-v(tap1))-(15-8)*50
echo "tap1_v = $&tap1_v"
echo "tap2_v = $&tap2_v"
echo "tap3_v = $&tap3_v"
echo "tap4_v = $&tap4_v"
echo "tap5_v = $&tap5_v"
echo "tap6_v = $&tap6_v"
echo "tap7_v = $&tap7_v"
echo "tap8_v = $&tap8_v"
echo "tap9_v = $&tap9_v"
echo "tap10_v = $&tap10_v"
echo "tap11_v = $&tap11_v"
echo "tap12_v = $&tap12_v"
echo "tap13_v = $&tap13_v"
echo "tap14_v = $&tap14_v"
echo "tap15_v = $&tap15_v"
echo "threshold1_mv = $&threshold1_mv"
echo "threshold2_mv = $&threshold2_mv"
echo "threshold3_mv = $&threshold3_mv"
echo "threshold4_mv = $&threshold4_mv"
echo "threshold5_mv = $&threshold5_mv"
echo "threshold6_mv = $&threshold6_mv"
echo "threshold7_mv = $&threshold7_mv"
echo "threshold8_mv = $&threshold8_mv"
echo "threshold9_mv = $&threshold9_mv"
echo "threshold10_mv = $&threshold10_mv"
echo "threshold11_mv = $&threshold11_mv"
echo "threshold12_mv = $&threshold12_mv"
echo "threshold13_mv = $&threshold13_mv"
echo "threshold14_mv = $&threshold14_mv"
echo "threshold15_mv = $&threshold15_mv"
.endc
.end
