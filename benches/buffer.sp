culmen_fvf bench: pad buffer pair (p and n side) into 20 pF pads
* Inputs: 0.9 V CM sources through 1 kOhm (the mux Ron); ideal 10 uA into each ib;
* en driven to vdd through 1 kOhm. The buffers' own supply current is read in vmeas
* (the two 10 uA ib currents come from the bias block and are not counted in idd_*).

vsup vdd 0 {vdd}
vmeas vdd vddb 0
vgnd vss 0 0

* test-mux outputs: +-50 mV steps with 1 ns edges (p up / n down at 100 ns, back at 600 ns)
vsp sp 0 dc 0.9 ac 0.5 pulse(0.9 0.95 100n 1n 1n 499n 2)
vsn sn 0 dc 0.9 ac 0.5 180 pulse(0.9 0.85 100n 1n 1n 499n 2)
rsp sp inp 1k
rsn sn inn 1k

* bias pins: 10 uA each, sourced from vdd (ideal, as the bias block's PMOS outputs)
iibp vdd ibp dc 10u
iibn vdd ibn dc 10u

* enable: vdd through 1 kOhm; goes low at 1.2 us for the off current (1 ns edge)
ven enr 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
ren enr en 1k

xbp vddb vss inp outp ibp en culmen_fvf
xbn vddb vss inn outn ibn en culmen_fvf
clp outp 0 20p
cln outn 0 20p

.control
* ---- DC point (en = 1) ----
op
let vout_dc_v = v(outp)
let idd_on_ua = i(vmeas)*1e6
* margin_mv: headroom of the current source MPS, Vds - Vdsat (PMOS: magnitudes)
let vds_ps = v(vddb) - v(xbp.x)
let vdsat_ps = abs(@m.xbp.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mv = (vds_ps - vdsat_ps)*1000
* headroom of the shunt M2 and of the follower's top device M1 (extra figures)
let margin_shunt_mv = (v(outp) - @m.xbp.xm2.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_m1_mv = (v(xbp.x) - v(xbp.mid) - @m.xbp.xm1.msky130_fd_pr__nfet_03v3_nvt[vdsat])*1000
let vx_v = v(xbp.x)
echo "vout_dc_v = $&vout_dc_v"
echo "vx_v = $&vx_v"
echo "idd_on_ua = $&idd_on_ua"
echo "margin_mv = $&margin_mv"
echo "margin_shunt_mv = $&margin_shunt_mv"
echo "margin_m1_mv = $&margin_m1_mv"
* the level-shift sink MN3 and the reference copy MNM, then the least of the three sources
let margin_ls_mv = (v(xbp.g2) - @m.xbp.xmn3.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_ref_mv = (v(xbp.nsw) - @m.xbp.xmnm.msky130_fd_pr__nfet_01v8[vdsat])*1000
let cs_margin_min_mv = margin_mv
if margin_ls_mv < cs_margin_min_mv
  let cs_margin_min_mv = margin_ls_mv
end
if margin_ref_mv < cs_margin_min_mv
  let cs_margin_min_mv = margin_ref_mv
end
echo "margin_ls_mv = $&margin_ls_mv"
echo "margin_ref_mv = $&margin_ref_mv"
echo "cs_margin_min_mv = $&cs_margin_min_mv"

* ---- linearity over +-0.2 V: spread of the incremental gain (DC sweep, p side) ----
dc vsp 0.7 1.1 0.01
let gdc = deriv(v(outp))
meas dc gmin min gdc
meas dc gmax max gdc
meas dc gavg avg gdc
let lin_err_pct = 100*(gmax - gmin)/gavg
echo "lin_err_pct = $&lin_err_pct"

* ---- AC: differential gain, source to pads (includes the 1 kOhm Ron) ----
ac dec 40 1e4 1e9
let hd = (v(outp) - v(outn))/(v(sp) - v(sn))
let hdb = db(hd)
let hph = 180/pi*cph(hd)
meas ac g100k find hdb at=100e3
let gain_db = g100k
meas ac ph055 find hph at=0.55e6
meas ac hmax max hdb
meas ac bw_hz when hdb=g100k-3 fall=1
let phase_055_deg = -ph055
let peak_db = hmax - gain_db
let bw_mhz = bw_hz/1e6
echo "gain_db = $&gain_db"
echo "phase_055_deg = $&phase_055_deg"
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
* input capacitance of the p-side buffer at 1 MHz (from the current in its 1 kOhm)
let yin = (v(sp) - v(inp))/1k/v(inp)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_1m find cin at=1e6
let cin_ff = cin_1m*1e15
echo "cin_ff = $&cin_ff"

* ---- transient: 50 mV steps (both directions on both sides), then en = 0 ----
tran 0.1n 3u
* up step of p side (100 ns) and its return (600 ns); n side the mirror image
meas tran p0 avg v(outp) from=80n to=100n
meas tran p1 avg v(outp) from=560n to=600n
meas tran pmax max v(outp) from=100n to=600n
meas tran p2 avg v(outp) from=1.06u to=1.1u
meas tran pmin min v(outp) from=600n to=1.1u
meas tran n0 avg v(outn) from=80n to=100n
meas tran n1 avg v(outn) from=560n to=600n
meas tran nmin min v(outn) from=100n to=600n
meas tran n2 avg v(outn) from=1.06u to=1.1u
meas tran nmax max v(outn) from=600n to=1.1u
let os_pu = 100*(pmax - p1)/(p1 - p0)
let os_pd = 100*(p2 - pmin)/(p1 - p2)
let os_nd = 100*(n1 - nmin)/(n0 - n1)
let os_nu = 100*(nmax - n2)/(n2 - n1)
let buf_overshoot_pct = os_pu
if os_pd > buf_overshoot_pct
  let buf_overshoot_pct = os_pd
end
if os_nd > buf_overshoot_pct
  let buf_overshoot_pct = os_nd
end
if os_nu > buf_overshoot_pct
  let buf_overshoot_pct = os_nu
end
echo "os_p_up_pct = $&os_pu"
echo "os_p_down_pct = $&os_pd"
echo "os_n_down_pct = $&os_nd"
echo "os_n_up_pct = $&os_nu"
echo "buf_overshoot_pct = $&buf_overshoot_pct"
meas tran ioff avg i(vmeas) from=2.8u to=3u
let idd_off_ua = ioff*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
