* double-tail comparator with both input pairs in its dynamic first stage (vip and refn pull dn, refp and vin pull dp)
* candidate of the comparator redesign study, kept as a comparator without memory for the decision bench's tests
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
* bias diode kept for the port
XMmb ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* clock inverter
XMcp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMcn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* first stage
XMt ta clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMt2 tb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM1a dn vip ta vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XM2a dp refp ta vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XM1b dp vin tb vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XM2b dn refn tb vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMpn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMpp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* second stage
XMtl tl clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMl1 op on tl vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMl2 on op tl vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn1 op on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMn2 on op vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMr1 op dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMr2 on dp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* inverters and nand sr latch
XMsp s op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMsn s op vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMrp r on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMrn r on vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMq1 sq s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMq2 sq sqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMq3 sq s qa vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMq4 qa sqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMb1 sqb r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMb2 sqb sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMb3 sqb r qba vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMb4 qba sq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMop q sqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMon q sqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMobp qb sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMobn qb sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
