* averaging network of rppd resistors ahead of a strongarm latch
* candidate of the second redesign round: the input devices of the present strongarm sit on the averaged nodes
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
*.PININFO vdd:B vss:B vip:I vin:I refp:I refn:I ibias:I clk:I q:O qb:O
* ibias only sinks the bench's bias current, the cell needs none
XMmb ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XRa1 vip ra1 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa2 ra1 ra2 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa3 ra2 ra3 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa4 ra3 a vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa5 refn ra5 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa6 ra5 ra6 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa7 ra6 ra7 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRa8 ra7 a vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb1 vin rb1 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb2 rb1 rb2 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb3 rb2 rb3 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb4 rb3 b vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb5 refp rb5 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb6 rb5 rb6 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb7 rb6 rb7 vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XRb8 rb7 b vss rppd w=1e-6 l=7.1e-6 b=0 m=1
XMmc tl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* tl is pulled up while clk is low, so the input devices are off while a and b settle
XMmu tl clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMmi1 x1 a tl vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XMmi2 x2 b tl vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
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
