CULMEN thd: distortion of a 200 kHz tone at 0.8 Vppd differential output
* Whole circuit at code 8, buffers on; input 0.386 V peak differential so that the
* output is 0.8 Vppd with the designed +0.3 dB at 200 kHz. THD over harmonics 2..7 and
* the output's DC offset from four whole periods after 40 us (benches/post.py thd).
.param code1=8 code2=8 tsel=1 ten=1
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0 sin(0 0.386 200k 0 0 0)
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5n 60u 0 5n
let vo = v(voutp) - v(voutn)
wrdata thd.txt vo
.endc
.end
