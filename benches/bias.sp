culmen_bias bench: output currents, own supply current, start-up of the constant-gm core
* iref: ideal 10 uA pushed into the pin from vdd, 10 MOhm in parallel (the receiver's
* reference). Every output runs into the NMOS diode that loads it in the filter: ibg* into
* the OTA's ibg diode (nfet_01v8 W 6 L 2), ib* into the OTA's ib diode (W 4 L 2), ibuf* into
* a buffer-like diode (W 4 L 2). Each output current is read through a 0 V source.
* Figures: ibg1_ua..ibg5_ua, ib1_ua, ib4_ua, ibuf1_ua, ibuf2_ua, idd_bias_ua (the block's own
* supply current: its vdd current less the 10 output currents), and core_start_us (supply
* ramp 0 -> vdd in 10 us from the zero state: time until ibg1 stays within 5% of its final
* value).

Vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iref vdd iref 10u
Rpar vdd iref 10Meg
Vdd_b vdd vdd_b 0

Xdut vdd_b 0 iref g1 g2 g3 g4 b1 b2 b3 b4 u1 u2 g5 culmen_bias

Vg1 g1 l_g1 0
Vg2 g2 l_g2 0
Vg3 g3 l_g3 0
Vg4 g4 l_g4 0
Vg5 g5 l_g5 0
Vb1 b1 l_b1 0
Vb2 b2 l_b2 0
Vb3 b3 l_b3 0
Vb4 b4 l_b4 0
Vu1 u1 l_u1 0
Vu2 u2 l_u2 0
XLG1 l_g1 l_g1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG2 l_g2 l_g2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG3 l_g3 l_g3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG4 l_g4 l_g4 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLG5 l_g5 l_g5 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB1 l_b1 l_b1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 l_b2 l_b2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 l_b3 l_b3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB4 l_b4 l_b4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLU1 l_u1 l_u1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLU2 l_u2 l_u2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set noaskquit
* ---- start-up from zero: every node starts at 0 V, supply ramps in 10 us ----
tran 20n 60u uic
let ig1 = i(Vg1)*1e6
meas tran ifin avg ig1 from=55u to=60u
* last time ibg1 is more than 5% away from its final value (no meas that can fail)
let bad = abs(ig1 - ifin) gt 0.05*ifin
let tbad = time*bad
let tstart = vecmax(tbad)
let core_start = tstart*1e6
echo "core_start_us = $&core_start"
echo "ibg1_final_ua = $&ifin"

* ---- settled currents: steady supply from the operating point ----
op
let ibg1 = i(Vg1)*1e6
let ibg2 = i(Vg2)*1e6
let ibg3 = i(Vg3)*1e6
let ibg4 = i(Vg4)*1e6
let ibg5 = i(Vg5)*1e6
let ib1 = i(Vb1)*1e6
let ib4 = i(Vb4)*1e6
let ibuf1 = i(Vu1)*1e6
let ibuf2 = i(Vu2)*1e6
let iout = ibg1+ibg2+ibg3+ibg4+ibg5+ib1+i(Vb2)*1e6+i(Vb3)*1e6+ib4+ibuf1+ibuf2
let idd = i(Vdd_b)*1e6 - iout
let vnc = v(xdut.ncore)
let vpc = v(xdut.pcore)
let vsd = v(xdut.sd)
echo "ibg1_ua = $&ibg1"
echo "ibg2_ua = $&ibg2"
echo "ibg3_ua = $&ibg3"
echo "ibg4_ua = $&ibg4"
echo "ibg5_ua = $&ibg5"
echo "ib1_ua = $&ib1"
echo "ib4_ua = $&ib4"
echo "ibuf1_ua = $&ibuf1"
echo "ibuf2_ua = $&ibuf2"
echo "idd_bias_ua = $&idd"
echo "ncore_v = $&vnc"
echo "pcore_v = $&vpc"
echo "startup_node_v = $&vsd"
.endc
.end
