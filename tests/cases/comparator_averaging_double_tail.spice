* averaging network of rppd resistors ahead of a double-tail latch
* candidate of the second redesign round, the devices of comparator_averaging behind the comparator's ports
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
*.PININFO vdd:B vss:B vip:I vin:I refp:I refn:I ibias:I clk:I q:O qb:O
* ibias only sinks the bench's bias current, the cell needs none
XMmb ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XRvipa1 vip rvipa1 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvipa2 rvipa1 rvipa2 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvipa3 rvipa2 rvipa3 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvipa4 rvipa3 a vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefna1 refn rrefna1 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefna2 rrefna1 rrefna2 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefna3 rrefna2 rrefna3 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefna4 rrefna3 a vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvinb1 vin rvinb1 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvinb2 rvinb1 rvinb2 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvinb3 rvinb2 rvinb3 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRvinb4 rvinb3 b vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefpb1 refp rrefpb1 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefpb2 rrefpb1 rrefpb2 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefpb3 rrefpb2 rrefpb3 vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XRrefpb4 rrefpb3 b vss rppd w=1e-6 l=7.1e-6 m=1 b=0
XMt1 cs clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMm1 fa a cs vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XMm2 fb b cs vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XMpa fa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMpb fb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMck clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMt2 t2 clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMda op fa vss vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1
XMdb on fb vss vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1
XMln1 op on vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=1
XMln2 on op vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=1
XMlp1 op on t2 vdd sg13_lv_pmos w=4u l=0.2u ng=1 m=1
XMlp2 on op t2 vdd sg13_lv_pmos w=4u l=0.2u ng=1 m=1
XMsp sn op vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMsn sn op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMrp rn on vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMrn rn on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMqp1 q sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMqp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMqn1 q sn na vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMqn2 na qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMbp1 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMbn1 qb rn nb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMbn2 nb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMkq q on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMkqb qb op vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
