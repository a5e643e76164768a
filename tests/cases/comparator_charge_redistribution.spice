* comparator with the input sampled on 150 fF capacitors and the taps subtracted as charge, then a StrongARM
* candidate of the comparator redesign study: the top plates are reset to vdd while clk is low and the bottom plates
* move from the input to the taps after the sampling edge, so no static current flows and no node keeps the last sample
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
* bias diode kept for the port
XMmb ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* clock chain
XMi1p ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMi1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMi2p ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMi2n ckd ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMi3p ckdb ckd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMi3n ckdb ckd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMi4p ckl ckdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMi4n ckl ckdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* top plates reset to vdd while clk is low
XMzp tp clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMzn tn clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
* bottom plates: input while ckd is low, reference while it is high
XMsnp bp ckdb vip vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMspp bp ckd vip vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMsnn bn ckdb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMspn bn ckd vin vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMrnp bp ckd refp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMrpp bp ckdb refp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMrnn bn ckd refn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMrpn bn ckdb refn vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XCp tp bp cap_cmim w=10u l=10u m=1
XCn tn bn cap_cmim w=10u l=10u m=1
* strongarm latch
XMmc tl ckl vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMmi1 x1 tn tl vss sg13_lv_nmos w=16u l=0.2u ng=4 m=1
XMmi2 x2 tp tl vss sg13_lv_nmos w=16u l=0.2u ng=4 m=1
XMmn1 lo1 lo2 x1 vss sg13_lv_nmos w=4u l=0.2u ng=1 m=1
XMmn2 lo2 lo1 x2 vss sg13_lv_nmos w=4u l=0.2u ng=1 m=1
XMmp1 lo1 lo2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMmp2 lo2 lo1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMmr1 lo1 ckl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr2 lo2 ckl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr3 x1 ckl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr4 x2 ckl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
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
