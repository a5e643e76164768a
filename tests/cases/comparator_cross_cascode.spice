* candidate of the comparator redesign study (each tail source in series with an nmos gated by the other pair's tap)
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
XMmb ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMmta cta ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMmtb ctb ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMmca ta refn cta vss sg13_lv_nmos w=48u l=1u ng=8 m=1
XMmcb tb refp ctb vss sg13_lv_nmos w=48u l=1u ng=8 m=1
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
.ends
