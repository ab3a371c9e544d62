CULMEN power: supply power with the test buffers off, from a settled transient
* Whole circuit at code 8, ten = 0, no signal; mean vdd current over the last 10 us
* of a 40 us run (a failed operating point would silently become a transient one, so
* the figure is taken from a settled transient: benches/post.py power).
.param code1=8 code2=8 tsel=1 ten=0
.include $ROOT/benches/env_culmen.inc
Vd d 0 dc 0
.control
set wr_singlescale
set wr_vecnames
tran 20n 40u 0 20n
let idd = -i(vdd)
let vdd = v(vdd)
wrdata power.txt idd vdd
.endc
.end
