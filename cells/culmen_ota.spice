* culmen_ota: fully differential two-stage Miller OTA, CMFB on the output stage
.subckt culmen_ota vdd vss inp inn outp outn vcm ibg ib t3 t2 t1 t0

* bias inputs
XMBG ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBI ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and tail
* tail 10 x ibg; Vds - Vdsat about 190 mV at ss_cold
XMTAIL s ibg vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* lvt for headroom at ss_cold; the core's MA density (0.42 uA/um, L = 1), so gm tracks 1/R
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* cascodes and their level shift
XMC1 x1 vbn d1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 x2 vbn d2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The shift is referred to the tail node s, so the pair's Vds follows it over corners.
XMLS vbn vbn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* keep-alive bleeds
* About 2 uA from each first-stage output keeps stage 2 and the CMFB conducting with ibg
* at zero or the pair cut off, so the CMFB can lift the outputs off a rail at start-up.
* Long and narrow, so their noise stays far below the pair's.
XMBL1 x1 nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL2 x2 nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL0 nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBLP nbl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* current injection
* 4 x ibg pushed into the pair's drains leaves the loads about 12 uA: low gm (noise) and
* A0 of 60 dB without a PMOS cascode, which has no headroom at ff, 125 C.
XMGI vpi ibg vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPI vpi vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* L = 8 for low gm and flicker
XMI1 d1 vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMI2 d2 vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* split loads
* Half of each load is a diode for the common mode, half a source gated from the other side.
* Same density as stage 2, so stage 2 carries about 8 x the load current.
XM3A x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
XM3B x1 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
XM4A x2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
XM4B x2 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78

* fixed reference from ib
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN vbp ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 2
* 100 uA a side for the 2.7 kOhm load and the second pole
XM5P outp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58
XM5N outn x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58
* sinks on the CMFB output: off, the PMOS pull up; at twice nominal, they pull down
XM6P outp vsk vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6N outn vsk vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* compensation
* Cc = (0.678 + 0.046 code) x 11.05 pF tracks the filter's C, so GBP x R x C holds.
* The bank's switches sit at x1, which moves only millivolts, and its off bits park on m.
* Switches at m leak once the output swings 0.4 V below vcm (their gate is at 0 V) and
* clamped the open-loop swing at 1.1 Vpp differential, through the parked node into x1.
XCCP x1 mp sky130_fd_pr__cap_mim_m3_1 w=61.05 l=61.05 mult=1
XCCN x2 mn sky130_fd_pr__cap_mim_m3_1 w=61.05 l=61.05 mult=1
XTBP mp x1 vdd vss vcm t3 t2 t1 t0 culmen_trimbank wu=15.79 lu=15.79
XTBN mn x2 vdd vss vcm t3 t2 t1 t0 culmen_trimbank wu=15.79 lu=15.79
* Rz about 1.3 kOhm, a little above 1/gm2
XRZP mp outp vss sky130_fd_pr__res_high_po_1p41 l=5
XRZN mn outn vss sky130_fd_pr__res_high_po_1p41 l=5

* CMFB sense
XRSP outp vs vss sky130_fd_pr__res_high_po_0p35 l=96
XRSN outn vs vss sky130_fd_pr__res_high_po_0p35 l=96
* lvt for tail headroom at ss, -40 C
XMF1 f1 vs fs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF2 f2 vcm fs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CMFB tail from a stage-2 replica
* The tail copies 1/10 of the stage-2 current, so the sinks' nominal current follows
* stage 2 and the output CM does not move with ibg.
XMFT fs vrd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 vrd x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMR2 vrd x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMRD vrd vrd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB loads and sink diode
XMF3 f1 f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF4 f2 f2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF5 vsk f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 2.81, not 2.4: centres the output CM against the mirrors' Vds errors (within 4 mV)
XMF6 vsk vsk vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 ad=0.815 as=0.815 pd=6.2 ps=6.2
.ends culmen_ota
