* culmen: fourth-order Chebyshev channel-select lowpass, fc 1.00 MHz
.subckt culmen vdd vss vinp vinn vcm iref voutp voutn tpp tpn t1_3 t1_2 t1_1 t1_0
+ t2_3 t2_2 t2_1 t2_0 tsel ten g1 g0

* bias
XBIAS vdd vss iref ibg1 ibg2 ibg3 ibg4 ib1 ib2 ib3 ib4 ibuf1 ibuf2 ibg5 culmen_bias

* biquads, low Q first
XBQ1 vdd vss vinp vinn m1p m1n vcm ib1 ib2 ibg1 ibg2 ibg5 t1_3 t1_2 t1_1 t1_0 g1 g0 culmen_bq1
XBQ2 vdd vss m1p m1n voutp voutn vcm ib3 ib4 ibg3 ibg4 t2_3 t2_2 t2_1 t2_0 culmen_bq2

* test path
XMUX vdd vss m1p m1n voutp voutn tmp tmn tsel ten culmen_tmux
XBUFP vdd vss tmp tpp ibuf1 ten culmen_fvf
XBUFN vdd vss tmn tpn ibuf2 ten culmen_fvf

* estimated wire loads between blocks (top level not drawn)
Cwm1p m1p vss 150f
Cwm1n m1n vss 150f
Cwtmp tmp vss 100f
Cwtmn tmn vss 100f
.ends culmen
