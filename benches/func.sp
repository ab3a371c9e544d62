CULMEN func: a 200 kHz tone through the whole circuit, transient
* Whole circuit (bias tree, both biquads, trim banks at code 8, mux and buffers on),
* 0.4 Vppd differential at 200 kHz; gain of the tone from the input pins to the filter
* output over two whole periods after 30 us (benches/post.py func).
.param code1=8 code2=8 tsel=1 ten=1
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0 sin(0 0.4 200k 0 0 0)
.control
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 10n
let vo = v(voutp) - v(voutn)
let vi = v(vinp) - v(vinn)
wrdata func.txt vo vi
.endc
.end
