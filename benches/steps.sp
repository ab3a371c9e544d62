CULMEN steps: biquad 1's four gain steps at a fixed code, from the source's EMF
* Whole filter at code 8, no trim search: the gain at 100 kHz from the EMF (100 Ohm per
* side) at g1 g0 = 00, 01, 10, 11, one operating point each. benches/post.py steps gives
* each step against the 0 dB step less 6.02 dB a step. A short check of the decode and
* the branches; bench gain holds the searched code over temperature.
.param code1=8 code2=8 tsel=1 ten=0
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
alterparam gstep = 0
reset
ac lin 1 100k 100k
let vo = v(voutp) - v(voutn)
let vs = v(d)
wrdata steps0.txt vo vs
alterparam gstep = 1
reset
ac lin 1 100k 100k
let vo = v(voutp) - v(voutn)
let vs = v(d)
wrdata steps1.txt vo vs
alterparam gstep = 2
reset
ac lin 1 100k 100k
let vo = v(voutp) - v(voutn)
let vs = v(d)
wrdata steps2.txt vo vs
alterparam gstep = 3
reset
ac lin 1 100k 100k
let vo = v(voutp) - v(voutn)
let vs = v(d)
wrdata steps3.txt vo vs
.endc
.end
