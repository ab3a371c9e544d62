CULMEN testpath: each biquad's f0 and Q read through the mux and pad buffers
* AC, buffers on, code 8. tsel 0: the pads carry biquad 1, T0 = pads/input, against
* biquad 1's own output over the input. tsel 1: the pads carry biquad 2's output;
* biquad 2 is read as T1/T0 against its own output over its input (architecture,
* bench testpath; review R4). f0 at -90 degrees, Q = |H(f0)|/|H(0)| (benches/post.py).
* A third run at code 7 (C_nom) gives biquad 2's own f0 and Q against its design figures.
.param code1=8 code2=8 tsel=0 ten=1
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 200 1k 20meg
let tp = v(tpp) - v(tpn)
let vi = v(vinp) - v(vinn)
let m1 = v(xdut.m1p) - v(xdut.m1n)
let vo = v(voutp) - v(voutn)
wrdata tp_sel0.txt tp vi m1 vo
alterparam tsel = 1
reset
ac dec 200 1k 20meg
let tp = v(tpp) - v(tpn)
let vi = v(vinp) - v(vinn)
let m1 = v(xdut.m1p) - v(xdut.m1n)
let vo = v(voutp) - v(voutn)
wrdata tp_sel1.txt tp vi m1 vo
alterparam code1 = 7
alterparam code2 = 7
reset
ac dec 200 1k 20meg
let m1 = v(xdut.m1p) - v(xdut.m1n)
let vo = v(voutp) - v(voutn)
wrdata tp_c7.txt m1 vo
.endc
.end
