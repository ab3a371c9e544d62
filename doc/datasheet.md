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
| ld | in | load strobe, sampled on the rising clock edge |
| d_trim1[3:0], d_trim2[3:0], d_tsel, d_ten, d_gain[1:0] | in | values taken on a load |
| trim1[3:0], trim2[3:0], tsel, ten, gain[1:0] | out | to t1_*, t2_*, tsel, ten and g1 g0 |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| vcm | | 0.9 | | V |
| iref (sunk) | | 10 | | uA |
| Input common mode | | vcm | | V |
| Input resistance per side, steps 00 / 01 / 10 / 11 | | 8.0 / 4.0 / 2.0 / 1.0 | | kOhm |
| Source resistance, per side | | 100 | | Ohm |
| Output load, per side | | 2 | | pF |
| Pad load, each | | 20 | | pF |
| Output swing for the THD figure | | 0.8 | | Vppd |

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
   The readings are small-signal gains; any level up to 0.8 Vppd differential, the level
   of the THD figure, serves.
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

Runs: run A is `signoff run signoff/culmen.toml`, which ended SIGNOFF PASS. Its figures
come from the transistors, with biquad 2 simulated from its extracted layout
(capacitance only) and every other block from its schematic, and from the Verilog-A
model where the source column says so. Run B is `signoff run signoff/culmen_bq2.toml`
(biquad 2 alone, extracted), run C is `make crossings` (transistors, biquad 2
extracted), and runs S and L are the model's records `make trim-sweep` and `make
thd-long`. Limits are the specification's.

| Figure | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Passband ripple, 10 kHz to 0.9 fc | <= 1.2 dB | 0.66 dB | 0.78 dB (ss_cold, 27 C); 0.88 dB worst of 10 mismatch samples | run A, transistors |
| -3 dB cutoff at the held code | 0.90 to 1.10 MHz | 1.002 MHz | 0.942 MHz (ff_hot, 125 C), 1.053 MHz (ss_cold, -40 C) | run A, transistors |
| Attenuation at 5 MHz below DC | >= 50 dB | 62.97 dB | 62.30 dB (ss_cold, -40 C) | run A, transistors |
| Input-referred noise, 10 kHz to 1 MHz | <= 120 uVrms | 76.2 uVrms | 100.7 uVrms (ss_cold, 125 C) | run A, transistors (.noise) |
| THD, 0.8 Vppd at 200 kHz, code 8 | <= -50 dBc | -66.0 dBc | -63.2 dBc (ff_hot); -65.1 dBc worst of 10 samples | run A, transistors |
| Power, pad buffers off | <= 3.6 mW | 2.81 mW | (tt only) | run A, transistors |
| Gain of a 200 kHz tone, whole circuit, logic in the loop | -1.0 to 1.5 dB | 0.39 dB | 0.27 to 0.57 dB | run A, transistors and RTL (bench func) |
| Cutoff ratio of codes 5 and 10 loaded through `culmen_ctl`, against the trim law | +-2 % | -0.81 % | -0.81 to -0.20 % | run A, bench func |
| Test-path error, biquad 1, f0 / Q | <= 2 % | 0.19 / 0.32 % | 0.33 / 0.57 % (ff_hot) | run A, transistors |
| Test-path error, biquad 2, f0 / Q | <= 2 % | 0.004 / 0.028 % | 0.005 / 0.036 % (ff_hot) | run A, transistors |
| Pad buffers against the filter output, 200 kHz | -3 to 0 dB | -1.49 dB | -1.63 dB (ff_hot) | run A, bench func |
| Phase margin, worst of the four amplifiers in place | >= 45 deg | 77.0 deg | 66.7 deg (ff_hot) | run A, transistors |
| Start-up after a supply ramp | <= 20 us | 11.42 us | 11.47 us (ss_cold) | run A, transistors |
| Model cutoff against the transistors | <= 3 % | 0.37 % | 0.51 % (ff_hot) | run A, bench model |

At the crossings of run C (ss and ff at 1.62 V, -40 and 125 C; ss with low R and C; ff
with high R and C) every row above is met. The cutoff there spans 0.937 to 1.05 MHz.

The noise density below is flat at about 55 nV/rtHz across the band at tt and rises
below 10 kHz from the amplifiers' flicker noise.

![input-referred noise density](noise.png)

## Gain steps

Biquad 1 switches its input conductance to 1, 2, 4 or 8 times the 0 dB step's and cuts off
sections of its first integrating capacitor so that the poles stay put (README, "Gain
steps"). The trim is searched at 0 dB and held at every step. Every specification row is
measured at step 00. The table gives the gain from the input pins at 100 kHz, the
input-referred noise from 10 kHz to 1 MHz and the -3 dB cutoff at tt, 27 C and the held
code 7, and THD of a 200 kHz tone at 0.8 Vppd output at 18 dB (bench gain in run G,
`signoff run signoff/culmen.toml`, transistors with biquad 2 extracted).

| g1 g0 | Gain | Input resistance per side | Noise | Cutoff | THD |
|---|---|---|---|---|---|
| 00 | 0.08 dB | 8.0 kOhm | 76.2 uVrms | 1.0018 MHz | -68.3 dBc at code 8 (bench thd) |
| 01 | 6.10 dB | 4.0 kOhm | 40.6 uVrms | 1.0019 MHz | |
| 10 | 12.12 dB | 2.0 kOhm | 23.1 uVrms | 1.0020 MHz | |
| 11 | 18.13 dB | 1.0 kOhm | 14.8 uVrms | 1.0021 MHz | -71.8 dBc |

Over the three corners and -40, 27 and 125 C each step stays within 0.012 dB of 6.02 dB a
step (0.044 dB worst over 10 mismatch samples at tt), every step's cutoff within 0.051%
of the 0 dB step's, ripple at most 0.75 dB, noise at 18 dB at most 19.3 uVrms (ss_cold,
125 C) and THD at 18 dB at most -61.5 dBc (ss_cold). A step change under a 200 kHz tone
settles within 1% in at most 3.5 us, and with no signal the differential glitch is at most
0.11 mV at the corners and 7.2 mV worst of 10 mismatch samples at tt (bench func, run G).

![gain steps](gain_steps.png)

## Output offset

The output offset is not trimmed. Over 100 fixed-seed mismatch samples at tt (bench
offset, the whole filter's operating point at code 8 with the input at vcm, in the CI run
of `signoff run signoff/culmen.toml`) its differential sigma is 2.83 mV, with 95% bounds
of 2.48 to 3.29 mV from the chi-square distribution (`make offset-bounds`,
benches/offset_bounds.py). The 10 samples of bench thd give 1.78 mV, which that draw
happened to put low.

## Supply current

At tt, 1.8 V, with the pad buffers off, the whole circuit draws 1.56 mA (bench power,
run A). By block, from the block benches of run A at tt:

| Block | Count | Each | Total |
|---|---|---|---|
| Amplifier `culmen_ota` (vdd pin, without its two 10 uA bias inputs) | 4 | 358 uA | 1.43 mA |
| Bias `culmen_bias` (its core and the ten 10 uA outputs) | 1 | | 0.13 mA |
| Pad buffer `culmen_fvf`, ten = 1 only | 2 | 311 uA | 0.62 mA |
| Mux `culmen_tmux` | 1 | leakage | |

With the buffers on during the trim the total is about 2.2 mA.

## Area

Biquad 2 is drawn: 192.8 x 1047.7 um, 0.202 mm2 (run B), of which 0.081 mm2 is MIM
plate. The rest is not drawn and is estimated: biquad 1 holds 20 % more fixed MIM than
biquad 2, so about 0.24 mm2; the bias block, mux and pad buffers about 0.02 mm2. The
whole filter is therefore about 0.46 mm2, against the architecture's 0.25 mm2 target.

![biquad 2 as drawn](culmen_bq2_layout.png)

## Behavioural model

model/culmen_amp.va is a Verilog-A model of the amplifier (OpenVAF), and
model/culmen_model.spice is the filter built from four of them with ideal R and C. Bench
`model` fits every parameter at the run's corner and held code: the amplifier's gain,
output impedance and input capacitance in place, its saturation from a DC sweep, its
noise from .noise, and R and C from the kit's unit elements. It then compares the model
with the transistors at the same code, supply and temperature (run A):

| Corner | Code | Cutoff, model / transistors | Error | Noise, model / transistors | THD at 0.8 Vppd, model / transistors |
|---|---|---|---|---|---|
| tt | 7 | 1.0055 / 1.0018 MHz | 0.37 % | 75.8 / 76.2 uVrms | -65.5 / -65.7 dBc |
| ss_cold | 2 | 1.0572 / 1.0525 MHz | 0.45 % | 65.6 / 66.0 uVrms | -58.5 / -59.4 dBc |
| ff_hot | 14 | 0.9468 / 0.9420 MHz | 0.51 % | 91.1 / 91.6 uVrms | -61.2 / -72.2 dBc |

The model's ripple reads about 0.15 dB below the transistors' at every corner, and its
THD is pessimistic at ff_hot by 11 dB (doc/failures.md, item 51). The model is meant for
records too long for the transistors: the trim sweep below (run S, every code at every
corner, the corner's own supply and temperature) and the long records (run L).

![cutoff against code, model](trim_sweep.png)

At ff_hot the in-place fit of the amplifiers fails at codes 0 to 3, so the model was not
run there (doc/trim_sweep.md). Those codes lie far above the 1.00 MHz band at that
corner and are never held.

Over a coherent 1 ms record at tt, code 7, the model gives -65.5 dBc for the 0.8 Vppd
200 kHz tone and the transistors -66.7 dBc. The model ran that record 464 times faster
than the transistors, both in one run of `make thd-long` (ngspice run time 4.4 s against
2059 s). With a 5 MHz blocker at full-scale input 30 dB above a 200 kHz wanted tone, the
model shows no change of the wanted tone's gain (below 0.0001 dB) and every
intermodulation product below -185 dBc, the simulation's floor. This says that the
amplifiers' saturation does not act at that level, and nothing about the transistors'
weak nonlinearity, which the model does not carry. The transistors were not run with
the blocker (doc/thd_long.md).

## Control logic

`culmen_ctl` is a synthesisable hold register (rtl/culmen_ctl.sv). It was checked by its
self-checking Icarus testbench against a reference model (4,348 checks, no failure, no
unknown output after reset) and taken through the PDK's stock OpenROAD flow on sky130hd
with a 100 ns clock, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and
a 5 % derate (run A):

| Figure | Value |
|---|---|
| Worst setup slack, slow Liberty, routed | 77.32 ns |
| Worst hold slack, fast Liberty, routed | 0.187 ns |
| Detailed-route DRC violations | 0 |
| Block size | 70 x 70 um, 837 um2 of cells |

Note that the slow Liberty is at 1.60 V, just below the 1.62 V supply minimum, and that
the kit has no 125 C Liberty. In bench func the register runs in Icarus inside the
whole-circuit transient (d_cosim), with its outputs driven at 0 and vdd through the 1 kOhm
pin resistors.
