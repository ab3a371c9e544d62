* culmen_fvf: flipped-voltage-follower pad buffer of the test path (one per side).
* Ports: vdd vss in out ib en
*   in  : test-mux output, 0.9 V CM, +-0.2 V; gates only (no DC load), Cin ~ 30 fF
*   out : pad, 20 pF; DC = 0.9 V - Vgs(native follower) ~ 0.56 V at tt (0.52 ss_cold,
*         0.61 ff_hot), so the shunt M2 keeps > 0.3 V of Vds - Vdsat (R8)
*   ib  : 10 uA sourced by culmen_bias, sunk here in a diode-connected NMOS
*   en  : vdd = on, 0 = off: the PMOS reference branch is cut and the current source's gate
*         pulled to vdd, so the cell draws only leakage from vdd; the ib pin keeps sinking
*         the bias block's 10 uA so that pin stays defined; out then sits low / floats.
* Supply current when on: 10 uA reference + 150 uA follower = 160 uA (plus ib's 10 uA).
*
* Core: the native follower M1/M1B (gate = in, source = out, drain = x) carries a fixed
* current, set by MPS; the shunt M2 (gate = g2, drain = out) sinks it and every load
* current, so out sees ~1/(gm1*gm2*Rx). Loop poles: x (Cx, dominant) and out (20 pF).
* Closed loop, ideal devices: H = (1 + s*Cx*(1/gm2 + Rz)) /
*                               (1 + s*Cx*(1/gm2 + Rz) + s^2*CL*Cx/(gm1*gm2)),
* whose first-order terms cancel: the lag at 0.55 MHz is set only by the follower's output
* conductance (~ w*CL*gds1/(gm1*gm2)), hence the self-cascoded M1 stack and the wide M2.
* Rz in series with Cx damps the loop (zeta ~ 0.5*sqrt(gm1*Cx/(gm2*CL))*(1 + gm2*Rz)),
* bringing the 50 mV step overshoot to ~6%.
* Headroom (FVF): M1 needs Vx - Vout > Vdsat1, but a wide M2 has a low Vgs; RLS with a
* 20 uA sink (MN3) lifts x 0.41 V above M2's gate (CB bypasses RLS at loop frequencies);
* that keeps M1 in saturation over +0.2 V of input at ff, 125 C (linearity).
.subckt culmen_fvf vdd vss in out ib en

* ---- bias: ib sunk in MNB; 10 uA reference to the PMOS diode, 20 uA level-shift sink ----
* MNB: diode for ib; L=2 for matching with MNM/MN3, W/L=2 -> Vov ~0.15 V
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNM: 1:1 copy of MNB (10 uA) feeding the PMOS diode MPD
XMNM nsw ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNE: enable switch in series with the copy; wide enough that its Vds stays < 10 mV
XMNE pg en nsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN3: 2 units of MNB = 20 uA through RLS (level shift 20 uA x 20.4 kOhm = 0.41 V)
XMN3 g2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPD: PMOS diode, unit of the current source MPS; W/L=8 at 10 uA -> Vdsat ~0.17 V
XMPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MPE: pulls pg to vdd when en = 0 (MPS off); minimum size, off when en = vdd
XMPE pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPS: 15 units of MPD = 150 uA into x (130 uA through M1, 20 uA through RLS); same L as
* MPD for the ratio; wide (low Vdsat) for > 0.19 V of Vds - Vdsat at ss, -40 C, 1.62 V
* (margin_mv) with x lifted by the level shift
XMPS x pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- flipped voltage follower ----
* M1B + M1: native follower as a self-cascoded stack (both gates at in). L=0.9 is the
* longest native bin; the bottom device (W=30) sets Vgs (~0.34 V at tt) and so out at
* 0.56 V; the wider top device (W=40) holds the bottom one's drain and divides the
* follower's output conductance (the lag term) by ~2. Cgs is bootstrapped by out.
XM1 x in mid vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1B mid in out vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58
* M2: shunt; W/L=16 gives gm2 ~1.3 mS (the lag term falls as 1/gm2) at Vov ~0.2 V, so
* Vdsat ~0.2 V against out ~0.52 V at ss, -40 C; L=1 for low gds2
XM2 out g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* RLS: level shift x -> g2, 20.4 kOhm (2 x 390 Ohm ends + 40 um x 491 Ohm/um)
XRLS x g2 vss sky130_fd_pr__res_high_po_0p69 l=40
* CB: 1 pF (22 x 22 um) across RLS, >> Cgs2 (~0.1 pF), so RLS adds no pole in the loop
XCB x g2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rz: damping resistor in series with Cx, 5.6 kOhm (2 x 255 Ohm ends + 22 um x 230 Ohm/um);
* gm2*Rz ~ 7 sets zeta near 1.2 (overshoot ~6%, peaking < 0.5 dB)
XRZ x z vss sky130_fd_pr__res_high_po_1p41 l=22
* Cx: dominant-pole capacitor at x, 10 pF (70 x 70 um MIM at 2 fF/um^2)
XCX z vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends culmen_fvf
