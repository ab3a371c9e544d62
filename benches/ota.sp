culmen_ota bench: open-loop differential AC with biquad-2 load, noise, operating point
* One culmen_ota with the load it sees in biquad 2 (the hardest place), per side:
*  - three 8 kOhm resistors to virtual grounds near 0.9 V (2.7 kOhm),
*  - the integrating capacitor 21 pF x (0.678 + 0.046 code) from the output to a replica of
*    its own virtual ground (the OTA input on the other side of the loop), which is held by
*    three 8 kOhm resistors to 0.9 V,
*  - 2 pF of ADC load.
* The loop is opened at the OTA inputs: each input is driven by the test source through an
* ideal 1 F capacitor and gets its DC from the opposite output through 1 GOhm (bench only),
* so the operating point is the closed DC loop and every AC frequency above 1e-9 Hz is open.
* Bias pins: ibg and ib from culmen_bias (ibg1, ib1; its other outputs into NMOS diodes as
* their loads would take them), fed by 10 uA into iref with 10 MOhm in parallel, so that
* ibg follows the constant-gm law and gbprc shows GBP tracking R*C (review R2). vcm: 0.9 V through 1 kOhm. Trim bits
* through 1 kOhm. Load resistors are noiseless so .noise gives the OTA's own input noise.
* Figures (GBP is |A| x f at 1 MHz, in the -20 dB/decade region where the filter works;
* ugf is the unity-gain frequency, where the phase margin is read):
*  gbp_mhz_c0/c8/c15, ugf_mhz_c0/c8/c15, pm_deg_c0/c8/c15, a0_db, itot_ua (OTA vdd pin,
*  without the two 10 uA bias inputs, which the bias block supplies), vn_nv_1mhz,
*  vn_nv_10khz, vocm_v, current-source headroom Vds - Vdsat in mV, r_unit_ohm, c_unit_pf,
*  gbprc_c0/c8/c15 (2 pi GBP R_unit C_unit (0.678 + 0.046 code), normalised to tt code 8).

Vsup vdd 0 {vdd}
Vdd_ota vdd vdd_ota 0
Iref vdd iref 10u
Rref vdd iref 10meg
XBIAS vdd 0 iref ibg ibg2 ibg3 ibg4 ib ib2 ib3 ib4 ibuf1 ibuf2 ibg5 culmen_bias
XLG2 ibg2 ibg2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG3 ibg3 ibg3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG4 ibg4 ibg4 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG5 ibg5 ibg5 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcm0 vcmi 0 0.9
Rvcm vcmi vcm 1k
Vref vg 0 0.9

* trim word (code 8 at start; altered per code below)
Vt3 t3i 0 {vdd}
Vt2 t2i 0 0
Vt1 t1i 0 0
Vt0 t0i 0 0
Rt3 t3i t3 1k
Rt2 t2i t2 1k
Rt1 t1i t1 1k
Rt0 t0i t0 1k

Xdut vdd_ota 0 inp inn outp outn vcm ibg ib t3 t2 t1 t0 culmen_ota

* test source: differential 1 V AC around 0.9 V
Vip acp vg dc 0 ac 0.5
Ein acn vg acp vg -1
Cbp inp acp 1
Cbn inn acn 1
Rfp inp outn 1e9 noisy=0
Rfn inn outp 1e9 noisy=0

* load, side p (outp feeds back to inn in the filter: its integrating cap goes to vgn)
R1p outp vg 8k noisy=0
R2p outp vg 8k noisy=0
R3p outp vg 8k noisy=0
Cintp outp vgn 22.953p
R4p vgn vg 8k noisy=0
R5p vgn vg 8k noisy=0
R6p vgn vg 8k noisy=0
Cadcp outp 0 2p
* load, side n
R1n outn vg 8k noisy=0
R2n outn vg 8k noisy=0
R3n outn vg 8k noisy=0
Cintn outn vgp 22.953p
R4n vgp vg 8k noisy=0
R5n vgp vg 8k noisy=0
R6n vgp vg 8k noisy=0
Cadcn outn 0 2p

* unit passives of the filter, measured at this corner: one res_high_po_1p41 unit of 20 um,
* one 21 pF-nominal MIM (101.8 x 101.8 um at the kit's nominal 2.03 fF/um^2)
Vru ru 0 0.1
Xru ru 0 0 sky130_fd_pr__res_high_po_1p41 l=20
Vcu cu 0 dc 0 ac 1
Xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=101.8 l=101.8

.control
set noaskquit
* ---- operating point at code 8 ----
op
let itot = i(Vdd_ota)*1e6
let vocm = (v(outp)+v(outn))/2
let r_unit = 0.1/(-i(Vru))
set runit = "$&r_unit"
let vddv = v(vdd)
set vddval = "$&vddv"
echo "itot_ua = $&itot"
echo "vocm_v = $&vocm"
echo "r_unit_ohm = $&r_unit"
* Vds - Vdsat of each current-source transistor (NMOS: vd - vs; PMOS: vs - vd), mV
let m_tail = (v(xdut.s) - @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_pair = (v(xdut.d1) - v(xdut.s) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_casn = (v(xdut.x1) - v(xdut.d1) - @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_casp = (v(vdd_ota) - v(xdut.d1) - abs(@m.xdut.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_load = (v(vdd_ota) - v(xdut.x1) - abs(@m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_bleed = (v(xdut.x1) - @m.xdut.xmbl1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_sink = (v(outp) - @m.xdut.xm6p.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_m5 = (v(vdd_ota) - v(outp) - abs(@m.xdut.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let m_cmt = (v(xdut.fs) - @m.xdut.xmft.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo "tail_margin_mv = $&m_tail"
echo "pair_margin_mv = $&m_pair"
echo "casn_margin_mv = $&m_casn"
echo "inj_margin_mv = $&m_casp"
echo "load_margin_mv = $&m_load"
echo "bleed_margin_mv = $&m_bleed"
echo "sink_margin_mv = $&m_sink"
echo "stage2_margin_mv = $&m_m5"
echo "cmfb_tail_margin_mv = $&m_cmt"
* least headroom of the current sources (tail, injectors, loads, bleeds, sinks, CMFB tail)
let m_cs = m_tail
foreach m m_casp m_load m_bleed m_sink m_cmt
  if $m < m_cs
    let m_cs = $m
  end
end
echo "cs_margin_min_mv = $&m_cs"
let itail = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id]*1e6
let i5 = abs(@m.xdut.xm5p.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
echo "itail_ua = $&itail"
echo "istage2_ua = $&i5"
echo "gm1_ms = $&gm1"

* ---- noise at code 8 (default sparse solver; KLU breaks .noise) ----
noise v(outp,outn) Vip dec 20 1k 10Meg
setplot noise1
let vn = inoise_spectrum*1e9
* dec 20 from 1 kHz: point 20 is 10 kHz, point 60 is 1 MHz
let vn10k = vn[20]
let vn1m = vn[60]
let f10k = frequency[20]
let f1m = frequency[60]
echo "noise read at $&f10k Hz and $&f1m Hz"
echo "vn_nv_10khz = $&vn10k"
echo "vn_nv_1mhz = $&vn1m"

* ---- AC at codes 0, 8, 15 ----
let c_unit = 0
foreach code 0 8 15
  if $code = 0
    alter Vt3 dc = 0
    alter Vt2 dc = 0
    alter Vt1 dc = 0
    alter Vt0 dc = 0
  end
  if $code = 8
    alter Vt3 dc = $vddval
    alter Vt2 dc = 0
    alter Vt1 dc = 0
    alter Vt0 dc = 0
  end
  if $code = 15
    alter Vt3 dc = $vddval
    alter Vt2 dc = $vddval
    alter Vt1 dc = $vddval
    alter Vt0 dc = $vddval
  end
  let cint = 21e-12*(0.678 + 0.046*$code)
  alter Cintp = $&cint
  alter Cintn = $&cint
  ac dec 40 1 1e9
  let kc = 0.678 + 0.046*$code
  let adm = v(outp) - v(outn)
  let mag = db(adm)
  let ph = 180/pi*cph(adm)
  let cu = mag(i(Vcu))/(2*pi*frequency)*1e12
  let ugf = -1
  let a1m = -1
  let a0 = -1
  let phu = -1
  meas ac ugf when mag=0
  meas ac a1m find mag at=1e6
  meas ac a0 find mag at=10
  meas ac phu find ph at=$&ugf
  meas ac cuf find cu at=1e6
  let gbp = 10^(a1m/20)*1e6/1e6
  let ugfm = ugf/1e6
  let pm = 180 + phu
  echo "gbp_mhz_c$code = $&gbp"
  echo "ugf_mhz_c$code = $&ugfm"
  echo "pm_deg_c$code = $&pm"
  if $code = 8
    echo "a0_db = $&a0"
    echo "c_unit_pf = $&cuf"
  end
  * GBP x R x C tracking (R2): normalised to tt code 8
  * tt_norm = 6.047: gbprc_c8 before normalising, from the tt run of this deck (ibg from
  * culmen_bias) with culmen_ota's Miller bank of revision 3 (fixed Cc 61.05 um, unit 15.79 um)
  let tt_norm = 6.047
  let gbprc = 2*pi*gbp*1e6*$runit*cuf*1e-12*kc/tt_norm
  echo "gbprc_c$code = $&gbprc"
  destroy
end
.endc
.end
