culmen_trimbank bench: unit, bank capacitance at codes 0 1 2 4 8 15, switch Ron, bit time constants, loss, parking
* One culmen_trimbank per code (biquad 2's unit, 0.046 x 18.6 pF = 0.86 pF: wu = lu = 20.6 um),
* top and bot biased at 0.9 V, AC drive on top, current read at bot (the virtual ground):
*   Y = I(bot)/V(top),  C_eff = Im(Y)/w at 1 MHz,  Ron_k = Re(1/(Y(2^k) - Y(0))),
*   tau_k = Ron_k x (C(2^k) - C(0)).
*   loss = Re(Y)/Im(Y) at code 15: the bank's 1/Q, from the switches' Ron and any path
*   that ties top to bot.
* Parking: instance xpk holds bit 3 on at the operating point with top at 1.3 V and bot at
* 0.9 V, so its unit carries 0.4 V; at 1 us bit 3 turns off (1 ns edge through 1 kOhm) and
* its park switch must bring node n3 to top. park_settle_ns is the time from the gate edge
* until n3 stays within 4 mV (1%) of top; park_err_mv is |n3 - top| at 20 us.
.param wu=20.6 lu=20.6
* gmin and abstol far below the fA-to-pA leakage measured here (the default 1 pS gmin across
* each junction would read as pA of leakage); reltol 1e-4 keeps the operating point converging
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
Vdd vdd 0 {vdd}
* the midpoint holds of the T switches
Vcm vcm 0 0.9

* logic levels, each pin group through 1 kOhm (bench convention)
* code 0
Vt0 t_c0 0 dc 0.9 ac 1
Vb0 b_c0 0 dc 0.9
Rl0 lo_c0 0 1k
Xc0 t_c0 b_c0 vdd 0 vcm lo_c0 lo_c0 lo_c0 lo_c0 culmen_trimbank wu={wu} lu={lu}
* code 1
Vt1 t_c1 0 dc 0.9 ac 1
Vb1 b_c1 0 dc 0.9
Rl1 lo_c1 0 1k
Rh1 hi_c1 vdd 1k
Xc1 t_c1 b_c1 vdd 0 vcm lo_c1 lo_c1 lo_c1 hi_c1 culmen_trimbank wu={wu} lu={lu}
* code 2
Vt2 t_c2 0 dc 0.9 ac 1
Vb2 b_c2 0 dc 0.9
Rl2 lo_c2 0 1k
Rh2 hi_c2 vdd 1k
Xc2 t_c2 b_c2 vdd 0 vcm lo_c2 lo_c2 hi_c2 lo_c2 culmen_trimbank wu={wu} lu={lu}
* code 4
Vt4 t_c4 0 dc 0.9 ac 1
Vb4 b_c4 0 dc 0.9
Rl4 lo_c4 0 1k
Rh4 hi_c4 vdd 1k
Xc4 t_c4 b_c4 vdd 0 vcm lo_c4 hi_c4 lo_c4 lo_c4 culmen_trimbank wu={wu} lu={lu}
* code 8
Vt8 t_c8 0 dc 0.9 ac 1
Vb8 b_c8 0 dc 0.9
Rl8 lo_c8 0 1k
Rh8 hi_c8 vdd 1k
Xc8 t_c8 b_c8 vdd 0 vcm hi_c8 lo_c8 lo_c8 lo_c8 culmen_trimbank wu={wu} lu={lu}
* code 15
Vt15 t_c15 0 dc 0.9 ac 1
Vb15 b_c15 0 dc 0.9
Rh15 hi_c15 vdd 1k
Xc15 t_c15 b_c15 vdd 0 vcm hi_c15 hi_c15 hi_c15 hi_c15 culmen_trimbank wu={wu} lu={lu}

* parking instance: code 1000 at the operating point, bit 3 off at 1 us
Vtpk t_pk 0 dc 1.3
Vbpk b_pk 0 dc 0.9
Vg3 g3_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rg3 g3_src g3_pk 1k
Rlpk lo_pk 0 1k
Xpk t_pk b_pk vdd 0 vcm g3_pk lo_pk lo_pk lo_pk culmen_trimbank wu={wu} lu={lu}

.control
set noaskquit
ac lin 1 1meg 1meg
let w = 2*pi*frequency
let y0 = i(vb0)
let y1 = i(vb1)
let y2 = i(vb2)
let y4 = i(vb4)
let y8 = i(vb8)
let y15 = i(vb15)
let c0 = imag(y0)/w*1e12
let c1 = imag(y1)/w*1e12
let c2 = imag(y2)/w*1e12
let c4 = imag(y4)/w*1e12
let c8 = imag(y8)/w*1e12
let c15 = imag(y15)/w*1e12
let cu = (c15 - c0)/15
* MIM capacitance per drawn um^2 (20.6 x 20.6 = the wu lu above)
let dens = cu*1000/(20.6*20.6)
let r0 = real(1/(y1 - y0))
let r1 = real(1/(y2 - y0))
let r2 = real(1/(y4 - y0))
let r3 = real(1/(y8 - y0))
let tau0 = r0*(c1 - c0)*1e-3
let tau1 = r1*(c2 - c0)*1e-3
let tau2 = r2*(c4 - c0)*1e-3
let tau3 = r3*(c8 - c0)*1e-3
echo "c_unit_pf = $&cu"
echo "cmim_ff_per_um2 = $&dens"
echo "c_code0_pf = $&c0"
echo "c_code1_pf = $&c1"
echo "c_code2_pf = $&c2"
echo "c_code4_pf = $&c4"
echo "c_code8_pf = $&c8"
echo "c_code15_pf = $&c15"
echo "ron_bit0_ohm = $&r0"
echo "ron_bit1_ohm = $&r1"
echo "ron_bit2_ohm = $&r2"
echo "ron_bit3_ohm = $&r3"
echo "tau_bit0_ns = $&tau0"
echo "tau_bit1_ns = $&tau1"
echo "tau_bit2_ns = $&tau2"
echo "tau_bit3_ns = $&tau3"
let tv = vector(4)
let tv[0] = real(tau0)
let tv[1] = real(tau1)
let tv[2] = real(tau2)
let tv[3] = real(tau3)
let taumax = vecmax(tv)
echo "tau_max_ns = $&taumax"
let loss = real(y15)/imag(y15)
echo "loss_code15 = $&loss"
save v(xpk.n3) v(t_pk) v(g3_pk)
tran 2n 20u 0 2n
let dv = abs(v(xpk.n3) - v(t_pk))
meas tran tedge when v(g3_pk)=0.9 fall=1
* last instant off by more than 4 mV: the window's end if n3 never comes to top
let tlast = vecmax(time*(dv gt 4m))
let tset = (tlast - tedge)*1e9
let dvmv = dv[length(dv) - 1]*1000
echo "park_settle_ns = $&tset"
echo "park_err_mv = $&dvmv"
.endc
.end
