* comparator with a pmos pair at the low level, folded into the loads, and an nmos pair at the high level
* candidate of the second redesign round for comparators 1 to 4; 12 to 15 use it with vip/vin, refp/refn and q/qb swapped
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
*.PININFO vdd:B vss:B vip:I vin:I refp:I refn:I ibias:I clk:I q:O qb:O
* bias, all nmos mirrors in 0.8 um fingers
XMmb ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=10 m=1
XMmnb pb ibias vss vss sg13_lv_nmos w=0.8u l=2u ng=1 m=1
XMmpd pb pb vdd vdd sg13_lv_pmos w=2.1u l=1u ng=1 m=1
XMmvp vc pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XMmvc vc vc vm vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMmvm vm vm vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* nmos pair, refn - vin
XMmtb tb ibias vss vss sg13_lv_nmos w=4.8u l=2u ng=6 m=1
XMm1b op vin tb vss sg13_lv_nmos w=9u l=0.5u ng=1 m=1
XMm2b on refn tb vss sg13_lv_nmos w=9u l=0.5u ng=1 m=1
* pmos pair, vip - refp, in its own well
XMmta ta pb vdd vdd sg13_lv_pmos w=12u l=1u ng=6 m=1
XMm1a fn vip ta ta sg13_lv_pmos w=24u l=0.3u ng=6 m=1
XMm2a fp refp ta ta sg13_lv_pmos w=24u l=0.3u ng=6 m=1
* folded branch; the sinks carry more than the pmos tail so neither cascode turns off
XMms1 fn ibias vss vss sg13_lv_nmos w=7.2u l=2u ng=9 m=1
XMms2 fp ibias vss vss sg13_lv_nmos w=7.2u l=2u ng=9 m=1
XMmk1 on vc fn vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
XMmk2 op vc fp vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
* loads
XMmlp on on vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
XMmln op op vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
* vip cancels the step that vin couples into op through m1b; equal capacitance on on
XCnb op vip cap_cmim w=1.9u l=1.9u
XCbb on vss cap_cmim w=1.9u l=1.9u
* channel charge of m1b on tb, cancelled when vip moves the other way
XMmzb tb vip tb vss sg13_lv_nmos w=4.5u l=0.5u ng=1 m=1
* outputs and fold nodes shorted from the decision to the next reset; odd finger counts keep them symmetric
XMme1 op s on vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMme2 op r on vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMmf1 fn s fp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMmf2 fn r fp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* strongarm
XMmc tl clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMmi1 x1 op tl vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
XMmi2 x2 on tl vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
* their channels form while clk is low and take back the charge mi1 and mi2 release at reset
XMmd1 clk op clk vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
XMmd2 clk on clk vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
XMmn1 lo1 lo2 x1 vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1
XMmn2 lo2 lo1 x2 vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1
XMmp1 lo1 lo2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMmp2 lo2 lo1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMmr1 lo1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr2 lo2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr3 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMmr4 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* sr latch and output buffers as in the present cell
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
