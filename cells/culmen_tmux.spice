* culmen_tmux: test mux, a transmission gate per side in front of the pad buffers
.subckt culmen_tmux vdd vss a_p a_n b_p b_n op on tsel ten

* Each switch is a native NMOS beside an lvt PMOS, each with its own gate drive. The
* native device carries the low half of the channel range and the PMOS the high half, so
* Ron stays flat from 0.5 to 1.3 V at ss, -40 C, 1.62 V (bench tmux). Both are off at
* their idle gate levels over that range: the native at Vgs <= -0.5 V, the PMOS at
* Vsg <= 0.

* native NMOS: W 10 L 0.5 (kit minimum L), about 0.2 kOhm at the 0.9 V midpoint
XSAP a_p ga op vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSAN a_n ga on vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBP b_p gb op vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBN b_n gb on vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lvt PMOS: W 20 L 0.35 takes over where the native's body effect starves it (channel above 1.1 V)
XPAP a_p ga_b op vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPAN a_n ga_b on vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBP b_p gb_b op vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBN b_n gb_b on vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* select logic
* static CMOS from vdd, minimum L; the word is static, so the gates are small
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
* PMOS gate drive: ga_b = NOT ga, gb_b = NOT gb (each drives two 20 um gates)
XI3P ga_b ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N ga_b ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P gb_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N gb_b gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends culmen_tmux
