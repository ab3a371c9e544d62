culmen_tmux bench: Ron over the channel range, isolation, bandwidth, static current
* One instance per state, so the linear AC runs share no signal. Inputs are ideal 0.9 V
* sources with AC 0.5 per side, each output carries 200 fF (a pad buffer's gate and
* wiring), and the logic pins go through 1 kOhm.
* ron_max_ohm is the larger of the two paths' Ron anywhere from 0.5 to 1.3 V and
* ron_swing_max_ohm the same over the 0.7-1.1 V of a full-scale output; ron_flat_pct is
* max/min - 1 over the wide range.
Vdd vdd 0 {vdd}
* logic levels through 1 kOhm
Rhi vdd hi 1k
Rlo lo 0 1k

* ---- xa: tsel 0, ten 1, AC on a (selected path a)
Vdd_xa vdd_xa 0 {vdd}
Vap_xa ap_xa 0 dc 0.9 ac 0.5
Van_xa an_xa 0 dc 0.9 ac 0.5 180
Vbp_xa bp_xa 0 dc 0.9
Vbn_xa bn_xa 0 dc 0.9
Xxa vdd_xa 0 ap_xa an_xa bp_xa bn_xa op_xa on_xa lo hi culmen_tmux
Clp_xa op_xa 0 200f
Cln_xa on_xa 0 200f
* ---- xai: tsel 0, ten 1, AC on b (unselected path b: isolation)
Vap_xai ap_xai 0 dc 0.9
Van_xai an_xai 0 dc 0.9
Vbp_xai bp_xai 0 dc 0.9 ac 0.5
Vbn_xai bn_xai 0 dc 0.9 ac 0.5 180
Xxai vdd 0 ap_xai an_xai bp_xai bn_xai op_xai on_xai lo hi culmen_tmux
Clp_xai op_xai 0 200f
Cln_xai on_xai 0 200f
* ---- xb: tsel 1, ten 1, AC on b (selected path b)
Vdd_xb vdd_xb 0 {vdd}
Vap_xb ap_xb 0 dc 0.9
Van_xb an_xb 0 dc 0.9
Vbp_xb bp_xb 0 dc 0.9 ac 0.5
Vbn_xb bn_xb 0 dc 0.9 ac 0.5 180
Xxb vdd_xb 0 ap_xb an_xb bp_xb bn_xb op_xb on_xb hi hi culmen_tmux
Clp_xb op_xb 0 200f
Cln_xb on_xb 0 200f
* ---- xbi: tsel 1, ten 1, AC on a (unselected path a: isolation)
Vap_xbi ap_xbi 0 dc 0.9 ac 0.5
Van_xbi an_xbi 0 dc 0.9 ac 0.5 180
Vbp_xbi bp_xbi 0 dc 0.9
Vbn_xbi bn_xbi 0 dc 0.9
Xxbi vdd 0 ap_xbi an_xbi bp_xbi bn_xbi op_xbi on_xbi hi hi culmen_tmux
Clp_xbi op_xbi 0 200f
Cln_xbi on_xbi 0 200f
* ---- xoff: ten 0 (all open), AC on a and b: output with every switch open; static current
Vdd_xoff vdd_xoff 0 {vdd}
Vap_xoff ap_xoff 0 dc 0.9 ac 0.5
Van_xoff an_xoff 0 dc 0.9 ac 0.5 180
Vbp_xoff bp_xoff 0 dc 0.9 ac 0.5
Vbn_xoff bn_xoff 0 dc 0.9 ac 0.5 180
Xxoff vdd_xoff 0 ap_xoff an_xoff bp_xoff bn_xoff op_xoff on_xoff lo lo culmen_tmux
Clp_xoff op_xoff 0 200f
Cln_xoff on_xoff 0 200f

* ---- on-resistance over the channel range: every input at ch (swept 0.5 to 1.3 V);
* 2 uA drawn from op in one instance and pushed into it in its twin, so that
* Ron = (v(op+) - v(op-))/4 uA is a central difference
Vch ch 0 0.9
Xra1 vdd 0 ch ch ch ch op_ra1 on_ra1 lo hi culmen_tmux
Xra2 vdd 0 ch ch ch ch op_ra2 on_ra2 lo hi culmen_tmux
Xrb1 vdd 0 ch ch ch ch op_rb1 on_rb1 hi hi culmen_tmux
Xrb2 vdd 0 ch ch ch ch op_rb2 on_rb2 hi hi culmen_tmux
Ira1 op_ra1 0 2u
Ira2 0 op_ra2 2u
Irb1 op_rb1 0 2u
Irb2 0 op_rb2 2u

* ---- off-switch leakage: tsel 0, selected a at one end of the swing, unselected b at the other
* (the off switch's channel between 0.7 and 1.1 V, its gates at their off levels); current
* drawn by the b source
Vap_l1 ap_l1 0 1.1
Vbp_l1 bp_l1 0 0.7
Xl1 vdd 0 ap_l1 ap_l1 bp_l1 bp_l1 op_l1 on_l1 lo hi culmen_tmux
Vap_l2 ap_l2 0 0.7
Vbp_l2 bp_l2 0 1.1
Xl2 vdd 0 ap_l2 ap_l2 bp_l2 bp_l2 op_l2 on_l2 lo hi culmen_tmux
Clp_l1 op_l1 0 200f
Cln_l1 on_l1 0 200f
Clp_l2 op_l2 0 200f
Cln_l2 on_l2 0 200f

.control
set noaskquit
op
let ia = -i(vdd_xa)*1e6
let ib = -i(vdd_xb)*1e6
let ioff = -i(vdd_xoff)*1e6
let idd = ia
if ib > idd
  let idd = ib
end
if ioff > idd
  let idd = ioff
end
echo "idd_mux_ua = $&idd"
* off-switch leakage per side (two switches hang on each source: divide by 2), worst sign
let il1 = abs(i(vbp_l1))*1e9/2
let il2 = abs(i(vbp_l2))*1e9/2
let ilk = il1
if il2 > ilk
  let ilk = il2
end
echo "ileak_off_na = $&ilk"
let vga = v(xxa.ga)
let vgb = v(xxb.gb)
echo "vgate_on_v = $&vga"
ac dec 40 1e4 1e11
let ha = v(op_xa) - v(on_xa)
let hb = v(op_xb) - v(on_xb)
let hai = v(op_xai) - v(on_xai)
let hbi = v(op_xbi) - v(on_xbi)
let hoff = v(op_xoff) - v(on_xoff)
let ha_db = db(ha)
let hb_db = db(hb)
meas ac ha0_db find ha_db at=1e4
meas ac hb0_db find hb_db at=1e4
let ha3 = ha0_db - 3
let hb3 = hb0_db - 3
meas ac bwa when ha_db=ha3 fall=1
meas ac bwb when hb_db=hb3 fall=1
let bwa_mhz = bwa/1e6
let bwb_mhz = bwb/1e6
let bw = bwa_mhz
if bwb_mhz < bw
  let bw = bwb_mhz
end
echo "bw_a_mhz = $&bwa_mhz"
echo "bw_b_mhz = $&bwb_mhz"
echo "bw_mhz = $&bw"
let isob_db = db(hai)
let isoa_db = db(hbi)
let isooff_db = db(hoff)
meas ac iso_b_db find isob_db at=1e6
meas ac iso_a_db find isoa_db at=1e6
meas ac iso_off_db find isooff_db at=1e6
let iso = iso_a_db
if iso_b_db > iso
  let iso = iso_b_db
end
echo "iso_db = $&iso"
let w = 2*pi*frequency
let csel = imag(i(vap_xa)/0.5)/w*(-1e12)
let cunsel2 = imag(i(vbp_xai)/0.5)/w*(-1e15)
meas ac cin_sel_pf find csel at=1e6
meas ac cin_unsel_ff find cunsel2 at=1e6

* Ron over the channel range
dc vch 0.5 1.3 0.01
let ra = (v(op_ra2) - v(op_ra1))/4e-6
let rb = (v(op_rb2) - v(op_rb1))/4e-6
meas dc ron_a_max max ra
meas dc ron_b_max max rb
meas dc ron_a_min min ra
meas dc ron_b_min min rb
meas dc ron_a_swing max ra from=0.7 to=1.1
meas dc ron_b_swing max rb from=0.7 to=1.1
meas dc ron_a_09_ohm find ra at=0.9
meas dc ron_b_09_ohm find rb at=0.9
let rmax = ron_a_max
if ron_b_max > rmax
  let rmax = ron_b_max
end
let rmin = ron_a_min
if ron_b_min < rmin
  let rmin = ron_b_min
end
let rsw = ron_a_swing
if ron_b_swing > rsw
  let rsw = ron_b_swing
end
let flat = 100*(rmax/rmin - 1)
echo "ron_max_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
echo "ron_swing_max_ohm = $&rsw"
echo "ron_flat_pct = $&flat"
.endc
.end
