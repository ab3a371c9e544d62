culmen_bq2 bench: biquad 2 alone, pole frequency and Q at code 8
* Drive: 100 Ohm per side at CM 0.9 V, 1 V differential AC. Bias: four PMOS copies of a
* 10 uA reference push ib1, ib2, ibg1 and ibg2 into the biquad (fixed currents, the same for
* the schematic and the extracted layout). Trim pins through 1 kOhm. Load: the ADC's 2 pF
* per side.
* Figures: f0_mhz where the differential phase, taken from its DC value, reaches -90 degrees,
* and q = |H(f0)| / |H(0)|.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmr vcmr 0 0.9
Rvcm vcmr vcm 1k

* bias mirror
Iref pref 0 10u
XPR pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB1 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG1 ibg1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG2 ibg2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code 8
Vhi shi 0 {vdd}
R3 shi t3 1k
R2 vss t2 1k
R1 vss t1 1k
R0 vss t0 1k

Vinp einp vcmr dc 0 ac 0.5
Vinn einn vcmr dc 0 ac 0.5 180
Rsp einp inp 100
Rsn einn inn 100

Xdut vdd vss inp inn outp outn vcm ib1 ib2 ibg1 ibg2 t3 t2 t1 t0 culmen_bq2
Cp outp 0 2p
Cn outn 0 2p

.control
set noaskquit
op
ac dec 200 10k 100meg
let h = v(outp) - v(outn)
let ph = 180 / pi * cph(h)
let ph0 = 180 * floor(ph[0] / 180 + 0.5)
let rel = ph - ph0
meas ac fp when rel=-90
let mag = mag(h)
meas ac hp find mag at=fp
let f0_mhz = fp / 1e6
let q = hp / mag[0]
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc
.end
