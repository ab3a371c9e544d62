CULMEN units: the kit elements whose fits design/predistort.py uses
* res_high_po_1p41 at 10 and 40 um (DC, 1 V across) and cap_mim_m3_1 of 10 x 10 and
* 30 x 30 um (AC, 1 MHz). The solver's R(l) = R_END + R_PER_UM l and C = CA A + CP P are
* the straight-line fits through these four figures at tt.
V1 a 0 1
XR1 a 0 0 sky130_fd_pr__res_high_po_1p41 l=10
V3 b 0 1
XR3 b 0 0 sky130_fd_pr__res_high_po_1p41 l=40
V2 c 0 dc 0 ac 1
XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
V4 d 0 dc 0 ac 1
XC4 d 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.control
op
let r10 = 1/abs(i(v1))
let r40 = 1/abs(i(v3))
echo "r10_ohm = $&r10"
echo "r40_ohm = $&r40"
ac lin 1 1e6 1e6
let c10 = 1e12*abs(i(v2))/(2*pi*1e6)
let c30 = 1e12*abs(i(v4))/(2*pi*1e6)
echo "c10x10_pf = $&c10"
echo "c30x30_pf = $&c30"
.endc
.end
