* culmen_fvf: flipped-voltage-follower pad buffer
.subckt culmen_fvf vdd vss in out ib en

* bias and enable
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNM nsw ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNE pg en nsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA through RLS
XMN3 g2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* With en low MPE takes pg to vdd, so MPS is off and only leakage flows.
XMPE pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 150 uA; wide for 0.19 V of Vds - Vdsat at ss, -40 C, 1.62 V
XMPS x pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower
* A self-cascoded native stack: an lvt follower sits 0.56 V lower with body bias and
* leaves the shunt in triode. L = 0.9 is the longest native bin.
XM1 x in mid vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1B mid in out vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58
* shunt: gm2 about 1.3 mS, since the lag at 0.55 MHz falls as 1/gm2
XM2 out g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level shift and compensation
* 0.41 V from x to g2 keeps M1 saturated at ff, 125 C; CB bypasses it in the loop.
XRLS x g2 vss sky130_fd_pr__res_high_po_0p69 l=40
XCB x g2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rz = 5.6 kOhm damps the loop (overshoot about 6%); a plain Cx overshoots 16-25%
XRZ x z vss sky130_fd_pr__res_high_po_1p41 l=22
XCX z vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends culmen_fvf
