* comparator operating point with the latch in reset, pair levels as at one ladder tap
.param tap=8
.param vcm=0.6
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vip vip 0 {vcm+shift}
vin vin 0 {vcm-shift}
vrefp refp 0 {vcm+shift}
vrefn refn 0 {vcm-shift}
vclk clk 0 0
xdut vdd vss vip vin refp refn ibias clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
op
let tail_a_vds=v(xdut.ta)
let tail_b_vds=v(xdut.tb)
let tail_a_vdsat=@n.xdut.xmmta.nsg13_lv_nmos[vdss]
let tail_b_vdsat=@n.xdut.xmmtb.nsg13_lv_nmos[vdss]
let tail_a_ua=1e6*@n.xdut.xmmta.nsg13_lv_nmos[ids]
let tail_b_ua=1e6*@n.xdut.xmmtb.nsg13_lv_nmos[ids]
let pair_gm_us=1e6*@n.xdut.xmm1a.nsg13_lv_nmos[gm]
let load_gm_us=1e6*@n.xdut.xmmlp.nsg13_lv_pmos[gm]
let preamp_out_v=v(xdut.on)
echo "tail_a_vds = $&tail_a_vds"
echo "tail_b_vds = $&tail_b_vds"
echo "tail_a_vdsat = $&tail_a_vdsat"
echo "tail_b_vdsat = $&tail_b_vdsat"
echo "tail_a_ua = $&tail_a_ua"
echo "tail_b_ua = $&tail_b_ua"
echo "pair_gm_us = $&pair_gm_us"
echo "load_gm_us = $&load_gm_us"
echo "preamp_out_v = $&preamp_out_v"
.endc
.end
