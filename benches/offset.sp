CULMEN offset: differential output offset of the untrimmed filter at gain steps 00 and 11
* Whole circuit at code 8, buffers on (tsel 1, ten 1, as in bench thd), input at vcm. The
* operating point holds all of the offset: the THD tone adds about 3 uV of DC at the
* output (bench thd). The first OTA's offset reaches the output through a noise gain
* that rises with the step (R33), so both steps are taken on the same sample; alterparam
* keeps the sample's mismatch. vos_mv, vos11_mv and their shift (benches/post.py offset).
.param code1=8 code2=8 tsel=1 ten=1
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0
.control
set wr_singlescale
set wr_vecnames
op
let vo = v(voutp) - v(voutn)
wrdata offset.txt vo
alterparam gstep=3
reset
op
let vo = v(voutp) - v(voutn)
wrdata offset11.txt vo
.endc
.end
