* present comparator with both tails pulled down for about 0.3 ns after each falling edge
* candidate of the comparator redesign study: the pulse removes the tail charge that a full-scale input leaves,
* so the pairs recover from below, where their devices conduct strongly
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
*.PININFO vdd:B vss:B vip:I vin:I refp:I refn:I ibias:I clk:I q:O qb:O
XMmb ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMmta ta ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMmtb tb ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMm1a on vip ta vss sg13_lv_nmos w=48u l=1u ng=8 m=1
XMm2a op refp ta vss sg13_lv_nmos w=48u l=1u ng=8 m=1
XMm1b op vin tb vss sg13_lv_nmos w=48u l=1u ng=8 m=1
XMm2b on refn tb vss sg13_lv_nmos w=48u l=1u ng=8 m=1
XMmlp on on vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 m=1
XMmln op op vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 m=1
XMmc tl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMmi1 x1 op tl vss sg13_lv_nmos w=16u l=0.2u ng=4 m=1
XMmi2 x2 on tl vss sg13_lv_nmos w=16u l=0.2u ng=4 m=1
XMmn1 lo1 lo2 x1 vss sg13_lv_nmos w=4u l=0.2u ng=1 m=1
XMmn2 lo2 lo1 x2 vss sg13_lv_nmos w=4u l=0.2u ng=1 m=1
XMmp1 lo1 lo2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMmp2 lo2 lo1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMmr1 lo1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr2 lo2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr3 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr4 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmsp s lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMmsn s lo1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMmrp r lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMmrn r lo2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMmqp1 qa r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmqp2 sq sqb qa vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmqn1 sq r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMmqn2 sq sqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMmbp1 qba s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmbp2 sqb sq qba vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmbn1 sqb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMmbn2 sqb sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMmop q sqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmon q sqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMmobp qb sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmobn qb sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* pulse of about 0.3 ns after the falling edge
XMd1p d1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMd1n d1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 m=1
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 m=1
XMd3p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 m=1
XMd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 m=1
* nor of clk and the delayed inverted clk
XMp1 pa clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMp2 kick d3 pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMp3 kick clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp4 kick d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* tail pull-downs during the pulse
XMka ta kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMkb tb kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
