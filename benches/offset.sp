CULMEN offset: differential output offset of the untrimmed filter at its operating point
* Whole circuit at code 8, buffers on (tsel 1, ten 1, as in thd.sp), input at vcm. The
* operating point holds all of the offset: the THD tone adds about 3 uV of DC at the
* output (bench thd). vos_mv is voutp - voutn (benches/post.py offset).
.param code1=8 code2=8 tsel=1 ten=1
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0
.control
set wr_singlescale
set wr_vecnames
op
let vo = v(voutp) - v(voutn)
wrdata offset.txt vo
.endc
.end
