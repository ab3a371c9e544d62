CULMEN units: the kit elements whose fits design/predistort.py uses
* res_high_po_1p41 at 10 and 40 um (DC, 1 V across) and cap_mim_m3_1 of 10 x 10 and
* 30 x 30 um (AC, 1 MHz). The solver's R(l) = R_END + R_PER_UM l and C = CA A + CP P are
* the straight-line fits through these four figures at tt. The gain switch is a 16 um
* nfet_03v3_nvt with its gate at vdd and its channel at 0.9 V, 1 mV across.
V1 a 0 1
XR1 a 0 0 sky130_fd_pr__res_high_po_1p41 l=10
V3 b 0 1
XR3 b 0 0 sky130_fd_pr__res_high_po_1p41 l=40
V2 c 0 dc 0 ac 1
XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
V4 d 0 dc 0 ac 1
XC4 d 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
V5 swd 0 0.9005
V6 sws 0 0.8995
V7 swg 0 {vdd}
XM5 swd swg sws 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.control
op
let r10 = 1/abs(i(v1))
let r40 = 1/abs(i(v3))
echo "r10_ohm = $&r10"
let ron = 1m/abs(i(v5))
echo "r40_ohm = $&r40"
echo "gsw_ron_ohm = $&ron"
ac lin 1 1e6 1e6
let c10 = 1e12*abs(i(v2))/(2*pi*1e6)
let c30 = 1e12*abs(i(v4))/(2*pi*1e6)
echo "c10x10_pf = $&c10"
echo "c30x30_pf = $&c30"
.endc
.end
