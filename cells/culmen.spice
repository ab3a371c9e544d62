* culmen -- the whole CULMEN filter: fourth-order Chebyshev (0.5 dB) active-RC lowpass,
* fc 1.00 MHz, two fully differential Tow-Thomas biquads (low Q first), a 4-bit MIM trim
* per biquad, a bias block (10 uA mirror tree and constant-gm core) and a buffered test
* path (mux and two flipped-voltage-follower pad buffers).
*
* Ports: vdd vss vinp vinn vcm iref voutp voutn tpp tpn t1_3 t1_2 t1_1 t1_0
*        t2_3 t2_2 t2_1 t2_0 tsel ten
*   vinp/vinn  filter input, CM at vcm;  voutp/voutn filter output (to the ADC, 2 pF/side)
*   vcm        the receiver's 0.9 V reference, gates only (no DC load)
*   iref       sinks the 10 uA bench reference current
*   tpp/tpn    test pads (20 pF each), driven by the pad buffers when ten = 1
*   t1_*, t2_* trim words of biquad 1 and 2 (code 0: least C, highest fc)
*   tsel       0 reads biquad 1 at the pads, 1 biquad 2 (the filter output)
*   ten        1 enables the mux and pad buffers; 0 cuts the buffers' current
* Levels above the leaf cells: this file and cells/culmen_bq1.spice, culmen_bq2.spice
* are included by the benches; the leaf cells are listed in signoff/culmen.toml.
.subckt culmen vdd vss vinp vinn vcm iref voutp voutn tpp tpn t1_3 t1_2 t1_1 t1_0
+ t2_3 t2_2 t2_1 t2_0 tsel ten
* bias: ibg1..4 (constant-gm) and ib1..4 (fixed) to the four OTAs, ibuf1/2 to the buffers
XBIAS vdd vss iref ibg1 ibg2 ibg3 ibg4 ib1 ib2 ib3 ib4 ibuf1 ibuf2 culmen_bias
* biquad 1 (0.546 MHz, Q 0.71) then biquad 2 (0.943 MHz, Q 2.94)
XBQ1 vdd vss vinp vinn m1p m1n vcm ib1 ib2 ibg1 ibg2 t1_3 t1_2 t1_1 t1_0 culmen_bq1
XBQ2 vdd vss m1p m1n voutp voutn vcm ib3 ib4 ibg3 ibg4 t2_3 t2_2 t2_1 t2_0 culmen_bq2
* test path: mux (tsel 0: biquad 1) and the two pad buffers
XMUX vdd vss m1p m1n voutp voutn tmp tmn tsel ten culmen_tmux
XBUFP vdd vss tmp tpp ibuf1 ten culmen_fvf
XBUFN vdd vss tmn tpn ibuf2 ten culmen_fvf
* estimated wire loads (not drawn yet): inter-block nets 150 fF
Cwm1p m1p vss 150f
Cwm1n m1n vss 150f
Cwtmp tmp vss 100f
Cwtmn tmn vss 100f
.ends culmen
