* culmen_tmux: test-path mux in front of the pad buffers (SKY130).
* Ports: vdd vss - supply
*        a_p a_n - biquad 1 output (0.9 V CM, +-0.2 V per side)
*        b_p b_n - biquad 2 output (the filter output)
*        op on   - to the pad buffers' input gates (a few hundred fF)
*        tsel    - 0: biquad 1 (a) to op/on, 1: biquad 2 (b)
*        ten     - 0: every switch open (buffers off), 1: the selected path closed
* Switches: sky130_fd_pr__nfet_03v3_nvt (native), because their channels sit at 0.7..1.1 V:
* with vdd on the gate a native keeps its drive at ss, -40 C, 1.62 V, where an lvt or a
* transmission gate has none (R5); gate 0 V turns it off over that whole channel range.
* Gates: ga = ten AND NOT tsel, gb = ten AND tsel, full 0/vdd swing from the block's own
* static CMOS (two inverters, two NOR2), so no static current.
.subckt culmen_tmux vdd vss a_p a_n b_p b_n op on tsel ten

* --- switches: W = 10 um, L = 0.5 um (kit minimum L for the native device).
* W: Ron about 280 Ohm at ss, -40 C, 1.62 V with the channel at 1.1 V (budget 1 kOhm, R4/R5),
* while the gate plus junction capacitance each switch hangs on a_*/b_* stays a few tens of
* fF (limit 0.3 pF); the pole with a 200 fF load is in the GHz range.
* Drain/source: 0.29 um diffusion beside the gate: ad = as = 2.9 um^2, pd = ps = 20.58 um.
XSAP a_p ga op vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSAN a_n ga on vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBP b_p gb op vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBN b_n gb on vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- logic (static CMOS from vdd). Loads are two switch gates (about 50 fF): small devices,
* L = 0.15 um (minimum); PMOS twice the NMOS width for balanced edges, doubled again in the
* NOR2's series stack. The trim/test word is static, so speed is not a concern.
* tsel_b = NOT tsel
XI1P tsel_b tsel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N tsel_b tsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten_b = NOT ten
XI2P ten_b ten vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N ten_b ten vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ga = NOR(tsel, ten_b) = ten AND NOT tsel
XNAP1 xa tsel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAP2 ga ten_b xa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAN1 ga tsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN2 ga ten_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gb = NOR(tsel_b, ten_b) = ten AND tsel
XNBP1 xb tsel_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBP2 gb ten_b xb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBN1 gb tsel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBN2 gb ten_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends culmen_tmux
