* complementary comparator operating point: headroom of each static current source and the match of the two paths at 30 mV
.param tap=1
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
let tail_b_vds=v(xdut.tb)
let tail_b_vdsat=@n.xdut.xmmtb.nsg13_lv_nmos[vdss]
let tail_a_vds=v(vdd)-v(xdut.ta)
let tail_a_vdsat=abs(@n.xdut.xmmta.nsg13_lv_pmos[vdss])
let sink_n_vds=v(xdut.fn)
let sink_n_vdsat=@n.xdut.xmms1.nsg13_lv_nmos[vdss]
let sink_p_vds=v(xdut.fp)
let sink_p_vdsat=@n.xdut.xmms2.nsg13_lv_nmos[vdss]
let bias_p_vds=v(xdut.pb)
let bias_p_vdsat=@n.xdut.xmmnb.nsg13_lv_nmos[vdss]
let bias_c_vds=v(vdd)-v(xdut.vc)
let bias_c_vdsat=abs(@n.xdut.xmmvp.nsg13_lv_pmos[vdss])
let tail_b_ua=1e6*@n.xdut.xmmtb.nsg13_lv_nmos[ids]
let tail_a_ua=1e6*abs(@n.xdut.xmmta.nsg13_lv_pmos[ids])
let sink_ua=1e6*@n.xdut.xmms1.nsg13_lv_nmos[ids]
let cascode_vds=v(xdut.op)-v(xdut.fp)
let preamp_out_v=v(xdut.op)
let least_margin_mv=1e3*(tail_b_vds-tail_b_vdsat)
let margin=1e3*(tail_a_vds-tail_a_vdsat)
if margin < least_margin_mv
  let least_margin_mv=margin
end
let margin=1e3*(sink_n_vds-sink_n_vdsat)
if margin < least_margin_mv
  let least_margin_mv=margin
end
let margin=1e3*(sink_p_vds-sink_p_vdsat)
if margin < least_margin_mv
  let least_margin_mv=margin
end
let margin=1e3*(bias_p_vds-bias_p_vdsat)
if margin < least_margin_mv
  let least_margin_mv=margin
end
let margin=1e3*(bias_c_vds-bias_c_vdsat)
if margin < least_margin_mv
  let least_margin_mv=margin
end
echo "tail_b_vds = $&tail_b_vds"
echo "tail_b_vdsat = $&tail_b_vdsat"
echo "tail_a_vds = $&tail_a_vds"
echo "tail_a_vdsat = $&tail_a_vdsat"
echo "sink_n_vds = $&sink_n_vds"
echo "sink_n_vdsat = $&sink_n_vdsat"
echo "sink_p_vds = $&sink_p_vds"
echo "sink_p_vdsat = $&sink_p_vdsat"
echo "bias_p_vds = $&bias_p_vds"
echo "bias_p_vdsat = $&bias_p_vdsat"
echo "bias_c_vds = $&bias_c_vds"
echo "bias_c_vdsat = $&bias_c_vdsat"
echo "tail_b_ua = $&tail_b_ua"
echo "tail_a_ua = $&tail_a_ua"
echo "sink_ua = $&sink_ua"
echo "cascode_vds = $&cascode_vds"
echo "preamp_out_v = $&preamp_out_v"
echo "least_margin_mv = $&least_margin_mv"

* path currents into op less those into on; pair a through the cascodes, pair b directly
let pa=@n.xdut.xmmk2.nsg13_lv_nmos[ids]-@n.xdut.xmmk1.nsg13_lv_nmos[ids]
let pb=@n.xdut.xmm1b.nsg13_lv_nmos[ids]-@n.xdut.xmm2b.nsg13_lv_nmos[ids]
set pa0=$&pa
set pb0=$&pb
let rp=v(refp)
let rn=v(refn)
set rpv=$&rp
set rnv=$&rn

* each pair alone at +30 mV and -30 mV of its own input (vip - refp, refn - vin)
let vip_set=$rpv + 0.03
alter vip = vip_set
op
let d=@n.xdut.xmmk2.nsg13_lv_nmos[ids]-@n.xdut.xmmk1.nsg13_lv_nmos[ids] - $pa0
set ap=$&d
let vip_set=$rpv - 0.03
alter vip = vip_set
op
let d=@n.xdut.xmmk2.nsg13_lv_nmos[ids]-@n.xdut.xmmk1.nsg13_lv_nmos[ids] - $pa0
set am=$&d
let vip_set=$rpv
alter vip = vip_set
let vin_set=$rnv - 0.03
alter vin = vin_set
op
let d=@n.xdut.xmm1b.nsg13_lv_nmos[ids]-@n.xdut.xmm2b.nsg13_lv_nmos[ids] - $pb0
set bp=$&d
let vin_set=$rnv + 0.03
alter vin = vin_set
op
let d=@n.xdut.xmm1b.nsg13_lv_nmos[ids]-@n.xdut.xmm2b.nsg13_lv_nmos[ids] - $pb0
set bm=$&d

* 30 mV of common mode: the pairs at opposite inputs, the outputs near balance
let vip_set=$rpv + 0.03
alter vip = vip_set
let vin_set=$rnv + 0.03
alter vin = vin_set
op
let d=@n.xdut.xmmk2.nsg13_lv_nmos[ids]-@n.xdut.xmmk1.nsg13_lv_nmos[ids]+@n.xdut.xmm1b.nsg13_lv_nmos[ids]-@n.xdut.xmm2b.nsg13_lv_nmos[ids] - $pa0 - $pb0
set cp=$&d
let vip_set=$rpv - 0.03
alter vip = vip_set
let vin_set=$rnv - 0.03
alter vin = vin_set
op
let d=@n.xdut.xmmk2.nsg13_lv_nmos[ids]-@n.xdut.xmmk1.nsg13_lv_nmos[ids]+@n.xdut.xmm1b.nsg13_lv_nmos[ids]-@n.xdut.xmm2b.nsg13_lv_nmos[ids] - $pa0 - $pb0
set cm=$&d

let ga_us=1e6 * ($am - $ap) / 0.06
let gb_us=1e6 * ($bm - $bp) / 0.06
* a positive mismatch is a stronger pmos path; it moves the threshold by about 30 mV times the mismatch
let gm_mismatch_pct_cp=100 * 1e6 * (0 - $cp) / (0.03 * (ga_us + gb_us) / 2)
let gm_mismatch_pct_cm=100 * 1e6 * $cm / (0.03 * (ga_us + gb_us) / 2)
echo "ga_us = $&ga_us"
echo "gb_us = $&gb_us"
echo "gm_mismatch_pct_cp = $&gm_mismatch_pct_cp"
echo "gm_mismatch_pct_cm = $&gm_mismatch_pct_cm"
.endc
.end
