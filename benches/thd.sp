CULMEN thd: distortion of a 200 kHz tone at 0.8 Vppd differential output
* Whole circuit at code 8, buffers on; input 0.386 V peak differential so that the
* output is 0.8 Vppd with the designed +0.3 dB at 200 kHz. THD over harmonics 2..7 and
* the output's DC offset from four whole periods after 40 us (benches/post.py thd).
* The window stays at 40 us because the trim banks' off bits settle over tens of
* microseconds (their floating nodes hang on 1 GOhm and an off native switch), and the
* THD still improves by about 0.5 dB every 10 us there. The step is 40 ns, 125 points a
* period: it reads within 0.05 dB of a 5 ns step at tt and ff_hot, in an eighth of the time.
.param code1=8 code2=8 tsel=1 ten=1
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0 sin(0 0.386 200k 0 0 0)
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 40n 30u 0 40n
let vo = v(voutp) - v(voutn)
wrdata thd.txt vo
.endc
.end
