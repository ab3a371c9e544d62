* culmen_bias: 10 uA mirror tree and constant-gm core
.subckt culmen_bias vdd vss iref ibg1 ibg2 ibg3 ibg4 ib1 ib2 ib3 ib4 ibuf1 ibuf2 ibg5

* reference diode
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt so the outputs keep 0.6 V of Vsd at 1.62 V; L = 4 for output resistance
XMP0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed outputs
XMPB1 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB2 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB3 ib3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB4 ib4 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPU1 ibuf1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPU2 ibuf2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* constant-gm core
* MA has the OTA pair's type, L and current density (0.42 uA/um), so the pair's gm is set by Rb
XMA ncore ncore vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* K = 10.6 at MA's density: about 98 mV across Rb where K = 3.25 gave 49, so the core's
* Vt and mirror mismatch move the current, and every GBP and Q with it, half as much
XMB pcore ncore nrb vss sky130_fd_pr__nfet_01v8_lvt w=254.4 l=1 ad=73.78 as=73.78 pd=509.38 ps=509.38
* the filter's resistor type; two 18.2 um units set 10 uA at tt
XRB1 nrb nrb2 vss sky130_fd_pr__res_high_po_1p41 l=18.2
XRB2 nrb2 vss vss sky130_fd_pr__res_high_po_1p41 l=18.2
* core mirror and its copies at twice W and L: their threshold mismatch set a third of
* biquad 2's Q spread once K was raised (the sensitivity run)
XMPA ncore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* constant-gm outputs
XMPG1 ibg1 pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPG2 ibg2 pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPG3 ibg3 pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPG4 ibg4 pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* half a copy, 5 uA: biquad 1's first OTA takes it as well from gain step 10 up
XMPG5 ibg5 pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* We feed about 1 uA into sd; MSS holds sd low while the core runs, and with the core
* off MSI pulls pcore down until the core regenerates.
XMSP sd pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS sd ncore vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSI pcore sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends culmen_bias
