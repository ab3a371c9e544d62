# CULMEN datasheet

CULMEN is the channel-select lowpass for the I path of a direct-conversion receiver, in
SKY130 at 1.8 V. It is a fourth-order Chebyshev filter (0.5 dB ripple, -3 dB cutoff
1.00 MHz, 0 dB DC gain) built as two fully differential active-RC Tow-Thomas biquads,
with gain steps of 6.02, 12.04 and 18.06 dB in the first biquad for the receiver's gain
control.
The R and C values are predistorted for amplifiers that run at alpha = GBP/|p| = 10, and
the amplifiers' GBP tracks the RC product over process, temperature and trim code, so the
response holds its shape when the cutoff is trimmed. Each biquad has a 4-bit MIM trim
bank, and a mux with two pad buffers brings either biquad's output to two test pads for
the production trim. A small hold register (`culmen_ctl`) keeps the trim words, the
test-path settings and the gain step.

![response over corners](response.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| vinp, vinn | in | differential input, common mode at vcm |
| voutp, voutn | out | differential output to the ADC, 2 pF per side |
| vcm | in | the receiver's 0.9 V reference; it drives gates only |
| iref | in | sinks the 10 uA reference current |
| tpp, tpn | out | test pads (20 pF each), driven when ten = 1 |
| t1_3..t1_0 | in | trim word of biquad 1 (code 0 is the least capacitance, highest cutoff) |
| t2_3..t2_0 | in | trim word of biquad 2 |
| tsel | in | 0 reads biquad 1 at the pads, 1 reads biquad 2 (the filter output) |
| ten | in | 1 enables the mux and the pad buffers; 0 cuts the buffers' current |
| g1, g0 | in | gain step: 00 is 0 dB, 01, 10 and 11 add 6.02, 12.04 and 18.06 dB |

The logic pins are CMOS levels at vdd. In a product they come from `culmen_ctl`, whose
own pins are:

| Pin | Direction | Function |
|---|---|---|
| clk | in | register clock |
| rst_n | in | asynchronous reset, active low: trims 1000, tsel 0, ten 0, gain 00 |
| ld | in | load strobe of the trims, tsel and ten, sampled on the rising clock edge |
| ld_gain | in | load strobe of the gain step (the receiver's gain control), sampled on the rising clock edge |
| d_trim1[3:0], d_trim2[3:0], d_tsel, d_ten | in | values taken on ld |
| d_gain[1:0] | in | gain step taken on ld_gain; a gain step never rewrites the trims |
| trim1[3:0], trim2[3:0], tsel, ten, gain[1:0] | out | to t1_*, t2_*, tsel, ten and g1 g0 |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| vcm | | 0.9 | | V |
| iref (sunk) | | 10 | | uA |
| Input common mode | | vcm | | V |
| Input resistance per side, steps 00 / 01 / 10 / 11 | | 8.0 / 3.95 / 1.93 / 0.91 | | kOhm |
| Source resistance, per side | | 100 | | Ohm |
| Output load, per side | | 2 | | pF |
| Pad load, each | | 20 | | pF |
| Output swing for the THD figure, a tone at 200 kHz (below) | | 0.8 | | Vppd |

The 0.8 Vppd swing holds, and the THD figure is given, for a tone at 200 kHz, the
frequency at which the specification binds THD. It does not hold across the passband. With
0.8 Vppd differential from the source (0.4 V peak EMF), the held code and the pads off, at
each corner's own supply and temperature (run Y, transistors, biquad 2 extracted):

| Tone | tt | ss_cold | ff_hot |
|---|---|---|---|
| 200 kHz | -67.5 dBc | -64.5 dBc | -69.1 dBc |
| 400 kHz | -61.7 dBc | -55.3 dBc | -70.3 dBc |
| 600 kHz | -37.1 dBc, fails | -35.6 dBc, fails | -43.9 dBc, fails |
| 600 kHz at half the level (0.4 Vppd from the source) | -76.3 dBc | -74.9 dBc | -78.6 dBc |

At 0.8 Vppd from the source a tone at 600 kHz fails the -50 dBc limit at every corner. At
400 kHz the limit holds at every corner, but ss_cold misses the -56 dBc design budget.
The third harmonic dominates and rises steeply with the level: at ff_hot and 600 kHz,
bench thd's own level (0.386 V peak EMF, 0.78 Vppd at the output, pads on) reads
-49.98 dBc (run Y), failing the limit by 0.02 dB, against -43.9 dBc at 0.4 V peak. The
full-scale input of the blocker and gain-step figures below is this 200 kHz full scale:
0.386 V peak differential at the 0 dB step, divided by the step's gain.

The figures below hold at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (slow
transistors, high R and C, 1.62 V, -40 C) and ff_hot (fast transistors, low R and C,
1.98 V, 125 C), and for the filter's rows at -40, 27 and 125 C at each of them.

## Trim procedure

The kit's R and C spread by about +29 % and -27 %, so every part is trimmed once at
test. Both words get the same code. The tester reads biquad 2 (the filter output) at the
pads.

1. Set tsel = 1 and ten = 1 (through `culmen_ctl`: drive d_tsel = 1, d_ten = 1 and the
   trial code, and pulse ld).
2. Apply a differential sine at 100 kHz and read its gain from the input pins to the pads
   (tpp - tpn). Then apply 1.0146 MHz (the 27 C target, see below) and read its gain.
   The readings must be small-signal gains, as the benches take them (AC analysis). At
   0.8 Vppd differential from the source, the level of the THD figure, the 1.0146 MHz
   reading at the held code is compressed, by 1.05 dB at tt, 0.76 dB at ss_cold and
   1.20 dB at ff_hot, already at voutp/voutn and not in the pad buffers, while the
   100 kHz reading stays within 0.01 dB. The search on such readings lands a code low at
   tt (6 against 7) and at ff_hot (13 against 14); at ss_cold it keeps code 2 (run Y,
   27 C, 1.8 V). At 0.4 Vppd differential from the source the search keeps 7, 2 and 14
   (run Y), so that level serves; no level between the two was tried.
3. Search the 4 bits by successive approximation, MSB first. With a trial bit set, keep
   it when the 1.0146 MHz gain is still above the 100 kHz gain less 2.59 dB (the cutoff
   is still above the target, so more capacitance is wanted), otherwise clear it. The
   2.59 dB is the specification's -3 dB point below the passband maximum, referred to
   the 100 kHz gain of the ideal shape.
4. Compare the result n with n + 1: convert each reading to a cutoff with the ideal
   shape, and keep the code whose cutoff is nearer the target.
5. Hold that code in both words and set ten = 0 (the buffers then draw no current).

The search runs at 27 C and 1.8 V. The target is 1.0146 MHz rather than 1.00 MHz because
the cutoff at a held code drifts +2.7 % at -40 C and -5.5 % at 125 C (bench filter, tt,
run A), and 1.0146 MHz centres that span on 1.00 MHz. The search is what bench
`filter` runs at every corner.

| Corner | Held code | Cutoff at 27 C, 1.8 V | Against the target |
|---|---|---|---|
| tt | 7 | 1.0018 MHz | -1.26 % |
| ss_cold | 2 | 1.0307 MHz | +1.58 % |
| ff_hot | 14 | 0.9947 MHz | -1.96 % |

(bench filter, run A; the codes are searched at 27 C and 1.8 V on each corner's process,
R and C.)

The trim law is C(code) = (0.678 + 0.046 code) C_nom with C_nom at code 7, the same in
the amplifiers' Miller banks. At tt and C_nom the cutoff is 1.0018 MHz.

## Performance

Runs: run N is `signoff run signoff/culmen.toml` inside the clean-clone CI run (`bash
.ci/run`), with biquad 1's first OTA as culmen_ota_lo: all 112 of its spec items met and
every planted fault caught. Run I, the CI run before that OTA, quoted in earlier
editions, gave the same figures but for the offset and the glitch over mismatch and a
few last digits (README, "Results"). The figures come from the transistors, with
biquad 2 simulated from its extracted layout (capacitance only) and every other block
from its schematic, and from the Verilog-A model where the source column says so. Run B
is `signoff run signoff/culmen_bq2.toml` (biquad 2 alone, extracted), run A is the first
sign-off run, before the gain steps, which the trim section below still quotes, run U is
`make crossings` (transistors, biquad 2 extracted, with culmen_ota_lo), and runs S and L
are the model's records `make trim-sweep` (with the parked banks) and `make thd-long`
(before them: run again with them, the 1 ms transistor record did not end within 2400 s
beside `make crossings`, nor within 3600 s beside the trim sweep, so doc/thd_long.md still
quotes the earlier run). The response, noise and gain-step plots are drawn from run H by
`make plots` and were not redrawn for run N. Limits are the specification's. Run W is the clean-clone CI run of the
state with the trim banks' T switches, the constant-gm core at K = 10.6 and biquad 2 aimed
at the ripple's centre (README, "Run W"); the rows it read again are marked run W. Its
bench func did not end in time at tt and ss_cold and its benches model and alpha stop at
ff_hot (signoff/pending), so the func and model figures below are run N's, from before
the T switches. Run X is the clean-clone CI run of this edition's state (README,
"Run X"); the THD rows, the gain steps' figures and the pad buffers' current are its, and
its bench thd decks carry biquad 2 as extracted by Magic.
Run Y is a set of single ngspice runs of decks that benches thd and power wrote for the
circuits of run X, with only the stimulus changed; they are not benches of the project,
and CI does not repeat them (README, "Run X").
Every specification row is measured at the 0 dB step.

| Figure | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Passband ripple, 10 kHz to 0.9 fc | <= 1.2 dB | 0.57 dB | 0.67 dB (corners and temperatures); over 30 mismatch samples mean 0.580 dB, sigma 0.044 dB at tt (mean + 3 sigma 0.713 dB) and mean 0.568 dB, sigma 0.036 dB at ss_cold (0.676 dB) | run W, transistors |
| -3 dB cutoff at the held code | 0.90 to 1.10 MHz | 1.002 MHz | 0.942 MHz (ff_hot, 125 C), 1.053 MHz (ss_cold, -40 C) | run N, transistors |
| Attenuation at 5 MHz below DC | >= 50 dB | 62.9 dB | 62.26 dB (ss_cold, -40 C) | run N, transistors |
| Input-referred noise, 10 kHz to 1 MHz | <= 120 uVrms | 76.0 uVrms | 101.1 uVrms (ss_cold, 125 C) | run N, transistors (.noise) |
| THD, 0.8 Vppd at 200 kHz, held code, four periods from 10 us | <= -50 dBc | -68.3 dBc | -65.5 dBc (ss_cold); -65.9 dBc worst of 10 samples at tt | run X, transistors, biquad 2 extracted |
| THD as above at codes 0 and 15, steps 00 and 11, -40 and 125 C | <= -56 dBc (own row) | -68.5 dBc | -66.4 dBc (ss_cold, -40 C) | run X, transistors, biquad 2 extracted |
| Power, pad buffers off, 0 dB step / 18 dB step | <= 3.6 mW | 2.81 / 3.09 mW | (tt only) | run W, transistors |
| Gain of a 200 kHz tone, whole circuit, logic in the loop | -1.0 to 1.5 dB | 0.39 dB | 0.23 to 0.57 dB | run N, transistors and RTL (bench func) |
| Test-path error, biquad 1, f0 / Q | <= 2 % | 0.19 / 0.32 % | 0.33 / 0.56 % (ff_hot) | run N, transistors |
| Test-path error, biquad 2, f0 / Q | <= 2 % | 0.004 / 0.028 % | 0.005 / 0.036 % (ff_hot) | run N, transistors |
| Pad buffers against the filter output, 200 kHz | -3 to 0 dB | -1.49 dB | -1.63 dB (ff_hot) | run N, bench func |
| Phase margin, worst of the four amplifiers in place | >= 45 deg | 77.3 deg | 67.1 deg (ff_hot) | run N, transistors |
| Start-up after a supply ramp | <= 20 us | 11.41 us | 11.48 us (ff_hot) | run N, transistors |
| Model cutoff against the transistors | <= 3 % | 0.30 % | 0.52 % (ff_hot) | run N, bench model |
| Blocker: change of a 200 kHz wanted tone under a 5 MHz blocker at the step's full-scale input (the 200 kHz full scale, Operating conditions), 30 dB above it, worst step | +-0.5 dB (own row) | +0.19 dB | +0.20 dB (ss_cold) | run N, bench blocker |

The blocker line is bench blocker's, on the transistors at every gain step: the blocker at
0.386 V peak differential divided by the step's gain, the wanted tone 30 dB under it, and
the change is the wanted tone's gain against the same run without the blocker, over four
periods from 10 us. With the 0 dB step's blocker (0.386 V peak) at every step the change
is at most +0.28 dB up to 12 dB and +1.43 dB at 18 dB at tt (+2.21 dB at ss_cold, +0.86 dB
at ff_hot): a receiver that keeps an unattenuated full-scale blocker must not use the
18 dB step.

At the crossings of run U (ss and ff at 1.62 V, -40 and 125 C; ss with low R and C; ff
with high R and C) every row of the table above is met, the gain steps' and the
blocker's too; the cutoff there spans 0.937 to 1.030 MHz, the noise reaches 99.9 uVrms
and the ripple 0.82 dB. The misses there are the 6% cutoff stretch (0.937 MHz at ff,
1.62 V, 125 C), the blocker stretch (+1.00 to +2.42 dB at 18 dB) and one block row, the
OTA's GBP tracking at code 15 at that crossing (0.924 against 0.93; doc/crossings.md).

The noise density below is flat at about 55 nV/rtHz across the band at tt and rises
below 10 kHz from the amplifiers' flicker noise.

![input-referred noise density](noise.png)

## Gain steps

Biquad 1 switches in input branches and cuts off sections of its first integrating
capacitor so that the poles stay put (README, "Gain steps"). The branches are sized so
that the source's 100 Ohm per side plus the input resistance halves at each step, so the
gain from the source's EMF doubles; from step 10 up the first amplifier runs at 1.5 times
its bias. The trim is searched at 0 dB and held at every step. Every specification row is
measured at step 00. The table gives, at tt, 27 C and the held code 7, the gain from the
source's EMF at 100 kHz, the differential input resistance, the input-referred noise from
10 kHz to 1 MHz, the -3 dB cutoff and the ripple, and THD of a 200 kHz tone at 0.8 Vppd
output (bench gain in run X; THD at 00 from bench thd in the same run, same code). The
cutoff is bench gain's: from the source's EMF to the output, 3 dB below the passband
maximum.

| g1 g0 | Gain from the source | Input resistance, differential | Noise | Cutoff | Ripple | THD |
|---|---|---|---|---|---|---|
| 00 | -0.02 dB | 15.97 kOhm | 76.3 uVrms | 1.0006 MHz | 0.57 dB | -68.3 dBc |
| 01 | 6.00 dB | 7.87 kOhm | 40.1 uVrms | 1.0007 MHz | 0.56 dB | |
| 10 | 12.02 dB | 3.83 kOhm | 21.9 uVrms | 0.9989 MHz | 0.51 dB | |
| 11 | 18.04 dB | 1.80 kOhm | 13.3 uVrms | 0.9985 MHz | 0.53 dB | -68.3 dBc |

Over the three corners and -40, 27 and 125 C (bench gain, run X) each step stays within
0.161 dB of 6.02 dB a step (-0.161 dB at ff_hot, -40 C; 0.037 dB worst over 10 mismatch
samples at tt). The cutoff moves down at the higher steps: the worst step's cutoff lies
-0.20% from the 0 dB step's at tt, 27 C, and at most -0.40% from it (ss_cold, -40 C),
inside the +-2% row. The ripple is at most 0.68 dB (ff_hot, 125 C), the noise at 18 dB at
most 17.2 uVrms (ss_cold, 125 C) and THD at 18 dB at most -65.5 dBc (ss_cold, -40 C). With
a source other than the 100 Ohm per side that the branches are sized for, the 18 dB step
moves: the worst step error is +0.38 dB with 50 Ohm per side and -0.73 dB with 200 Ohm
(tt; +0.43 / -0.57 dB at ss_cold, +0.32 / -0.95 dB at ff_hot; all at 27 C).

In bench func (run N, culmen_ctl in the loop, gain loaded on ld_gain) a step from 00 to 10
under a 200 kHz tone settles within 1% in at most 3.5 us (ss_cold) and reads 11.98 to
12.00 dB from the source; down-steps from 11 to 10 and to 00 under a tone of 0.8 Vppd at
the output settle in at most 4.3 us; a trim load (code 10 to 5) at 18 dB under that tone
leaves THD of -68.6 dBc at tt and -58.5 dBc at ff_hot over four periods from 10 us after
it. With no signal the differential glitch of a step from 00 to 11 and back is at most
0.002 mV at the corners (bench glitch); over 10 mismatch samples at tt it is the output
offset's DC shift between the steps, at most 6.25 mV (run N; design review R33).

The first amplifier's boost adds about half its supply current at steps 10 and 11: bench
power reads 2.81 mW at step 00 and 3.09 mW at step 11 at tt (run W, row power_18db).

![gain steps](gain_steps.png)

## Output offset

The output offset is not trimmed. Biquad 1's first OTA sets most of it, and its offset
reaches the output through a noise gain that grows with the gain step, so the offset is
given at both ends of the gain range. Bench offset takes the whole filter's operating
point at code 8 with the input at vcm, at step 00 and then at step 11 on the same
mismatch sample, over 100 fixed-seed samples at tt (run N). The bounds are 95% bounds
from the chi-square distribution (`make offset-bounds`, benches/offset_bounds.py).

| Figure (100 samples, tt) | Sigma | 95% bounds | Mean |
|---|---|---|---|
| Offset at step 00 (0 dB) | 2.09 mV | 1.83 to 2.42 mV | |
| Offset at step 11 (18 dB) | 4.35 mV | 3.82 to 5.06 mV | |
| Shift from step 00 to 11 | 2.77 mV | 2.43 to 3.22 mV | 0.29 mV |

The shift's mean plus and minus 3 sigma is -8.01 to 8.59 mV (-9.36 to 9.93 mV at the
sigma's upper bound). A receiver's offset loop sees the shift as a step at each gain
change. The 10 samples of bench thd give 1.81 mV at step 00 (run N, the stretch row
offset). doc/sensitivity.md gives each device group's share of these figures.

## Supply current

At tt, 1.8 V, with the pad buffers off, at step 00, the whole circuit draws 1.56 mA (bench
power, run X: 2.81 mW). By block, from the block benches of run A at tt and, for the pad
buffers, bench buffer of run X:

| Block | Count | Each | Total |
|---|---|---|---|
| Amplifier `culmen_ota` (vdd pin, without its two 10 uA bias inputs) | 4 | 358 uA | 1.43 mA |
| Bias `culmen_bias` (its core and the ten 10 uA outputs) | 1 | | 0.13 mA |
| Pad buffer `culmen_fvf`, ten = 1 only | 2 | about 156 uA | 0.31 mA |
| Mux `culmen_tmux` | 1 | leakage | |

Bench buffer meters both buffers through one source (vmeas), so its idd_on_ua, 311 uA at
tt (297 uA at ss_cold, 320 uA at ff_hot; run X), is the pair's. With the buffers on during
the trim the total is about 1.9 mA (1.56 mA plus 0.31 mA): bench power's deck with ten = 1
reads 1.88 mA at tt, code 8 (run Y), 0.32 mA above bench power's own reading with
ten = 0 (run X).

## Area

Biquad 2 is drawn: 198.7 x 1054.4 um, 0.209 mm2 (culmen_bq2.area_um2 = 209,480 um2 in
the CI run of `signoff run signoff/culmen_bq2.toml`), of which 0.081 mm2 is MIM plate.
The rest is not drawn and is estimated: biquad 1 holds 20 % more fixed MIM than
biquad 2, so about 0.24 mm2; the bias block, mux and pad buffers about 0.02 mm2. The
whole filter is therefore about 0.46 mm2, against the architecture's 0.25 mm2 target.

![biquad 2 as drawn](culmen_bq2_layout.png)

## Behavioural model

model/culmen_amp.va is a Verilog-A model of the amplifier (OpenVAF), and
model/culmen_model.spice is the filter built from four of them with ideal R and C. Bench
`model` fits every parameter at the run's corner and held code: the amplifier's gain,
output impedance and input capacitance in place, its saturation from a DC sweep, its
noise from .noise, and R and C from the kit's unit elements. It then compares the model
with the transistors at the same code, supply and temperature (run N):

| Corner | Code | Cutoff, model / transistors | Error | Noise, model / transistors | THD at 0.8 Vppd, model / transistors |
|---|---|---|---|---|---|
| tt | 7 | 1.0047 / 1.0017 MHz | 0.30 % | 75.9 / 76.0 uVrms | -65.4 / -68.6 dBc |
| ss_cold | 2 | 1.0563 / 1.0526 MHz | 0.35 % | 65.5 / 65.6 uVrms | -58.4 / -64.8 dBc |
| ff_hot | 14 | 0.9471 / 0.9422 MHz | 0.52 % | 91.6 / 91.9 uVrms | -52.0 / -73.8 dBc |

The model's ripple reads about 0.1 to 0.2 dB below the transistors' at every corner, and
its THD is pessimistic, by 22 dB at ff_hot (doc/failures.md, item 51). The model is meant for
records too long for the transistors: the trim sweep below (run S, every code at every
corner, the corner's own supply and temperature) and the long records (run L).

![cutoff against code, model](trim_sweep.png)

At ff_hot the in-place fit of the amplifiers fails at codes 0 to 3, so the model was not
run there (doc/trim_sweep.md). Those codes lie far above the 1.00 MHz band at that
corner and are never held.

The long records below were made before the parked banks; run again with them, the
transistors' 1 ms record timed out (above). Over a coherent 1 ms record at tt, code 7, the model gives -65.5 dBc for the 0.8 Vppd
200 kHz tone and the transistors -66.7 dBc. The model ran that record 464 times faster
than the transistors, both in one run of `make thd-long` (ngspice run time 4.4 s against
2059 s). With a 5 MHz blocker at full-scale input 30 dB above a 200 kHz wanted tone, the
model shows no change of the wanted tone's gain (below 0.0001 dB) and every
intermodulation product below -185 dBc, the simulation's floor. This says that the
amplifiers' saturation does not act at that level, and nothing about the transistors'
weak nonlinearity, which the model does not carry (doc/thd_long.md). The transistors'
blocker figures are bench blocker's (Performance).

## Control logic

`culmen_ctl` is a synthesisable hold register (rtl/culmen_ctl.sv). It was checked by its
self-checking Icarus testbench against a reference model (4,629 checks, no failure, no
unknown output after reset; its two strobes ld and ld_gain each loaded alone and together) and taken through the PDK's stock OpenROAD flow on sky130hd
with a 100 ns clock, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and
a 5 % derate (run N):

| Figure | Value |
|---|---|
| Worst setup slack, slow Liberty, routed | 76.61 ns |
| Worst hold slack, fast Liberty, routed | 0.185 ns |
| Detailed-route DRC violations | 0 |
| Block size | 70 x 70 um (the flow's floorplan) |

Note that the slow Liberty is at 1.60 V, just below the 1.62 V supply minimum, and that
the kit has no 125 C Liberty. In bench func the register runs in Icarus inside the
whole-circuit transient (d_cosim), with its outputs driven at 0 and vdd through the 1 kOhm
pin resistors.
