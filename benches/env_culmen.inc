* Bench environment of the whole filter (architecture, "Bench environment"), included by
* the decks of benches/. The including deck sets .param code1 code2 tsel ten and drives
* node d (the differential stimulus, volts) against ground. The gain step gstep (0..3,
* g1 g0) is 0 here; a deck changes it with alterparam.
.include $ROOT/cells/culmen_bq1.spice
.include $ROOT/cells/culmen_bq2.spice
.include $ROOT/cells/culmen.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
* vcm: the 0.9 V reference through 1 kOhm (fixed over supply)
Vcmr vcmr 0 0.9
Rvcm vcmr vcm 1k
* iref: 10 uA pushed into the pin, 10 MOhm in parallel
Iref vdd iref 10u
Rref vdd iref 10meg
* input: 100 Ohm per side at CM = vcm, differential emf v(d)
Einp einp vcmr d 0 0.5
Einn einn vcmr d 0 -0.5
Rsp einp vinp 100
Rsn einn vinn 100
* loads: the ADC (2 pF per side) and the pads (20 pF each)
Cadcp voutp 0 2p
Cadcn voutn 0 2p
Cpadp tpp 0 20p
Cpadn tpn 0 20p
* logic pins through 1 kOhm (held levels; bit k of a code is floor(code/2^k) mod 2)
.param gstep=0
.func bit(c, k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
V13 s13 0 {vdd*bit(code1,3)}
V12 s12 0 {vdd*bit(code1,2)}
V11 s11 0 {vdd*bit(code1,1)}
V10 s10 0 {vdd*bit(code1,0)}
V23 s23 0 {vdd*bit(code2,3)}
V22 s22 0 {vdd*bit(code2,2)}
V21 s21 0 {vdd*bit(code2,1)}
V20 s20 0 {vdd*bit(code2,0)}
Vg1 sg1 0 {vdd*bit(gstep,1)}
Vg0 sg0 0 {vdd*bit(gstep,0)}
Vtsel stsel 0 {vdd*tsel}
Vten sten 0 {vdd*ten}
R13 s13 t1_3 1k
R12 s12 t1_2 1k
R11 s11 t1_1 1k
R10 s10 t1_0 1k
R23 s23 t2_3 1k
R22 s22 t2_2 1k
R21 s21 t2_1 1k
R20 s20 t2_0 1k
Rg1 sg1 g1 1k
Rg0 sg0 g0 1k
Rtsel stsel tsel 1k
Rten sten ten 1k
XDUT vdd vss vinp vinn vcm iref voutp voutn tpp tpn t1_3 t1_2 t1_1 t1_0
+ t2_3 t2_2 t2_1 t2_0 tsel ten g1 g0 culmen
* initial guess for the operating point: the biquads' nodes at the CM level (without it
* Newton's gmin and source stepping fail on the loops' high DC gain and ngspice falls back
* to a transient operating point); a guess only, it sets no node
.nodeset v(xdut.xbq1.ap)=0.9 v(xdut.xbq1.an)=0.9 v(xdut.xbq1.bp)=0.9 v(xdut.xbq1.bn)=0.9
+ v(xdut.xbq1.o1p)=0.9 v(xdut.xbq1.o1n)=0.9 v(xdut.m1p)=0.9 v(xdut.m1n)=0.9
+ v(xdut.xbq2.ap)=0.9 v(xdut.xbq2.an)=0.9 v(xdut.xbq2.bp)=0.9 v(xdut.xbq2.bn)=0.9
+ v(xdut.xbq2.o1p)=0.9 v(xdut.xbq2.o1n)=0.9 v(voutp)=0.9 v(voutn)=0.9
* and the bias block at its running state (the constant-gm core has a second, zero-current
* solution; without this guess stepping fails there too)
.nodeset v(xdut.xbias.ncore)=0.52 v(xdut.xbias.pcore)={vdd-0.95} v(xdut.xbias.nrb)=0.04
+ v(xdut.xbias.sd)=0.02 v(xdut.xbias.pref)={vdd-0.98} v(iref)=0.78
* and every OTA's ground-referenced inner nodes at their tt levels: mismatch samples and
* the slow cold corners fail Newton's stepping without them. Biquad 2 is simulated from
* its extracted layout, where an OTA's inner net x1.d1 is named x1_d1.
* The first stage's outputs x1 and x2 start at vdd - 0.75 V, near their ss_cold level.
* Half of that stage's load is cross-coupled, so these nodes are almost undetermined
* differentially, and without the guess most ss mismatch samples fell back to the
* transient operating point. vdd - x1 runs from 0.44 V (ff_hot) to 0.80 V (ss_cold),
* and the one guess converges over that span. f1, f2, vbp and vpi stay free.
.nodeset v(xdut.xbq1.x1.d1)=0.66 v(xdut.xbq1.x1.d2)=0.66 v(xdut.xbq1.x1.s)=0.35 v(xdut.xbq1.x1.fs)=0.34 v(xdut.xbq1.x1.vbn)=1.37 v(xdut.xbq1.x1.vrd)=0.77
+ v(xdut.xbq1.x1.vsk)=0.76 v(xdut.xbq1.x1.nbl)=0.97 v(xdut.xbq1.x1.mp)=0.9 v(xdut.xbq1.x1.mn)=0.9 v(xdut.xbq1.x1.vs)=0.9
+ v(xdut.xbq1.x1.x1)={vdd-0.75} v(xdut.xbq1.x1.x2)={vdd-0.75}
.nodeset v(xdut.xbq1.x2.d1)=0.66 v(xdut.xbq1.x2.d2)=0.66 v(xdut.xbq1.x2.s)=0.35 v(xdut.xbq1.x2.fs)=0.34 v(xdut.xbq1.x2.vbn)=1.37 v(xdut.xbq1.x2.vrd)=0.77
+ v(xdut.xbq1.x2.vsk)=0.76 v(xdut.xbq1.x2.nbl)=0.97 v(xdut.xbq1.x2.mp)=0.9 v(xdut.xbq1.x2.mn)=0.9 v(xdut.xbq1.x2.vs)=0.9
+ v(xdut.xbq1.x2.x1)={vdd-0.75} v(xdut.xbq1.x2.x2)={vdd-0.75}
.nodeset v(xdut.xbq2.x1_d1)=0.66 v(xdut.xbq2.x1_d2)=0.66 v(xdut.xbq2.x1_s)=0.35 v(xdut.xbq2.x1_fs)=0.34 v(xdut.xbq2.x1_vbn)=1.37 v(xdut.xbq2.x1_vrd)=0.77
+ v(xdut.xbq2.x1_vsk)=0.76 v(xdut.xbq2.x1_nbl)=0.97 v(xdut.xbq2.x1_mp)=0.9 v(xdut.xbq2.x1_mn)=0.9 v(xdut.xbq2.x1_vs)=0.9
+ v(xdut.xbq2.x1_x1)={vdd-0.75} v(xdut.xbq2.x1_x2)={vdd-0.75}
.nodeset v(xdut.xbq2.x2_d1)=0.66 v(xdut.xbq2.x2_d2)=0.66 v(xdut.xbq2.x2_s)=0.35 v(xdut.xbq2.x2_fs)=0.34 v(xdut.xbq2.x2_vbn)=1.37 v(xdut.xbq2.x2_vrd)=0.77
+ v(xdut.xbq2.x2_vsk)=0.76 v(xdut.xbq2.x2_nbl)=0.97 v(xdut.xbq2.x2_mp)=0.9 v(xdut.xbq2.x2_mn)=0.9 v(xdut.xbq2.x2_vs)=0.9
+ v(xdut.xbq2.x2_x1)={vdd-0.75} v(xdut.xbq2.x2_x2)={vdd-0.75}
