# CULMEN

CULMEN is a transistor-level analog IP on SKY130 at 1.8 V: the channel-select lowpass of
the I path of a cellular direct-conversion receiver. It is a fourth-order Chebyshev
(0.5 dB ripple) active-RC filter with a -3 dB cutoff of 1.00 MHz, built from two fully
differential Tow-Thomas biquads whose R and C are predistorted for amplifiers running at
alpha = GBP/|p| = 10 (biquad 2). Each biquad has a 4-bit binary MIM trim bank (the OTAs'
Miller banks follow the same word, so GBP tracks the trimmed RC), the amplifiers' input
pairs are biased from a constant-gm core so their gm tracks 1/R, and a mux with two
flipped-voltage-follower pad buffers brings either biquad's output to test pads for the
production trim. The specification and its locked rows are in `signoff/culmen.limits.toml`
(an equal copy of the project's locked limits). The datasheet, with the tester's trim
procedure, is doc/datasheet.md.

```
          g1 g0  t1_3..t1_0                   t2_3..t2_0
              |      |                            |
 vinp ---+  +-v------v---------+     +------------v-----+
 vinn ---+->| culmen_bq1       |-m1->| culmen_bq2       |-+--> voutp/voutn (ADC, 2 pF/side)
         |  | 0.546 MHz, Q 0.71|  |  | 0.943 MHz, Q 2.94| |
 vcm ----+  | x1 x2 x4 x8 (Rin)|  |  | 2 x culmen_ota   | |
            | culmen_ota_lo,   |  |  |                  | |
            | culmen_ota       |  |  |                  | |
            +------------------+  |  +------------------+ |
                                  +---------+   +---------+
                                        +---v---v---+     tsel, ten
                                        | culmen_tmux|<----
                                        +-----+------+
                                     2 x culmen_fvf (20 pF pads) --> tpp, tpn
 iref 10 uA --> culmen_bias: fixed 10 uA copies (ib*, ibuf*) and a constant-gm core (ibg*)
```

| Cell (cells/) | Ports (order) | What it is |
|---|---|---|
| `culmen` | vdd vss vinp vinn vcm iref voutp voutn tpp tpn t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 tsel ten g1 g0 | the whole filter (top level) |
| `culmen_bq1` | vdd vss inp inn outp outn vcm ib1 ib2 ibg1 ibg2 ibgb t3 t2 t1 t0 g1 g0 | Tow-Thomas biquad with the gain-step input branches, the parked sections of C1, the first OTA's bias boost and their decode; R and C written by `design/predistort.py` |
| `culmen_bq2` | vdd vss inp inn outp outn vcm ib1 ib2 ibg1 ibg2 t3 t2 t1 t0 | Tow-Thomas biquad; R and C written by `design/predistort.py` |
| `culmen_ota` | vdd vss inp inn outp outn vcm ibg ib t3 t2 t1 t0 | two-stage Miller OTA, lvt NMOS pair, resistive-sense CMFB on the output stage, Miller bank |
| `culmen_ota_lo` | as `culmen_ota` | biquad 1's first OTA: `culmen_ota` with an input pair of four times the area (240/2), written from it by `design/ota_lo.py` |
| `culmen_trimbank` | top bot vdd vss vcm t3 t2 t1 t0 | 4-bit binary MIM bank with native T switches at bot, their midpoints held at vcm while off; a standard-Vt PMOS parks each off bit's unit on top |
| `culmen_bias` | vdd vss iref ibg1 ibg2 ibg3 ibg4 ib1 ib2 ib3 ib4 ibuf1 ibuf2 ibg5 | 10 uA mirror tree and constant-gm core (K = 10.6, about 98 mV across Rb) with its start-up; ibg5 a 5 uA constant-gm copy for biquad 1's boost |
| `culmen_tmux` | vdd vss a_p a_n b_p b_n op on tsel ten | test mux (transmission gates) and its gate logic |
| `culmen_fvf` | vdd vss in out ib en | flipped-voltage-follower pad buffer |

The pins of `culmen`:

| Pin | Function |
|---|---|
| vinp, vinn | filter input, common mode at vcm |
| voutp, voutn | filter output to the ADC (2 pF per side) |
| vcm | the receiver's 0.9 V reference; it drives gates only |
| iref | sinks the 10 uA reference current |
| tpp, tpn | test pads (20 pF each), driven when ten = 1 |
| t1_3..t1_0, t2_3..t2_0 | trim words of biquad 1 and 2; code 0 is the least capacitance (highest fc) |
| tsel | 0 reads biquad 1 at the pads, 1 reads biquad 2 (the filter output) |
| ten | 1 enables the mux and the pad buffers; 0 cuts the buffers' current |
| g1, g0 | gain step: 00 is 0 dB, 01, 10 and 11 add 6.02, 12.04 and 18.06 dB |

Inside, every ib and ibg pin carries 10 uA sourced by `culmen_bias` and sunk by the OTA
(ibg from the constant-gm core sets the input-pair tail, so gm tracks 1/R; ib is fixed);
ibg5 carries 5 uA from the core to biquad 1's ibgb, which the gain decode adds to the
first OTA's ibg from step 10 up.
An OTA's outp is +A (inp - inn), and its Miller bank follows the same trim word as its
biquad's integrating capacitors. In a biquad the trim bank's top is the OTA output side,
bot the virtual-ground side where the native switches sit; in an OTA's Miller bank top is
m (between the Miller capacitor and its zero resistor) and bot is x1, the first stage's
output, which barely moves. A bit that is off is parked: a PMOS on the bit's own gate
(W 2, L 0.35 um) shorts its unit to top, so the node between the MIM and the off switch
sits at a defined level and carries no charge when the bit turns on. C1's sections in
biquad 1 are parked the same way while their step has them cut.

Each bit's switch is a T: two natives in series, each twice the width of a single switch
(the same on-resistance), and a minimum native on the bit's complement that holds their
midpoint at vcm while the bit is off. The half that faces bot then sees vcm on both sides
and stays off however far the parked unit swings, where a single off native conducted at
the signal's low peaks when hot and fast (doc/failures.md, item 80). vcm carries only the
outer half's leakage and still drives gates alone. C1's sections switch through the same
T, their midpoints held on the step's enable.

## Gain steps

Biquad 1 carries the receiver's gain steps. Its input resistor (Rin0 = 8.0 kOhm per side)
is split into four branches of 1, 1, 2 and 4 legs. The first branch is always on through
a replica switch whose gate is tied to vdd, and step n (g1 g0 = n) switches in the next n
branches through a thermometer decode. The gain is set from the source, not from the
pins: design/predistort.py takes the source resistance (SOURCE_OHM, 100 Ohm per side, as
the benches drive) and sizes the branches so that source plus input resistance halves at
each step, so the gain from the source's EMF doubles. The branches' conductances are then
1, 1.0253, 2.1305 and 4.6111 times the first's, and the switches sit at the virtual-ground
end with widths in proportion (16 um of native switch per unit of conductance, 138 Ohm at
tt), so every branch has the same Ron/R and a step is a ratio of matched resistors and
switches. From the pins the steps are a little above 6.02 dB; a source other than 100 Ohm
per side gives a small step error (the datasheet gives it at 50 and 200 Ohm).

The extra conductance at the first virtual ground adds roughly dG/wt to the first
integrator's capacitance, which in the solver's model (tt, with the boost below) pulls the
cascade's cutoff down by 1.1, 1.9 and 6.0% at steps 01, 10 and 11. We therefore build C1 from a main part and three sections. Each section is a scaled copy of the
trimmed capacitor (a fixed MIM and its own 4-bit bank on the trim word), so it follows
the trim law as 1/wt does, and it reaches the virtual ground through a native switch
that the decode opens from its step up; while it is cut, a PMOS parks it on its driven
plate. design/predistort.py sizes the sections with the first OTA fitted in place at
each step (bench integ), taking the share of C1 at which the cascade's cutoff equals the
0 dB step's. The trim is searched at 0 dB and held at every step.

At 18 dB the input sees about 0.9 kOhm per side and a blocker at the step's full-scale
input drove the first OTA's virtual grounds hard enough to move a wanted tone by 0.54 dB
(doc/failures.md, item 67). From step 10 up the decode therefore adds a 5 uA
constant-gm copy (ibgb) to the first OTA's 10 uA ibg, so its first stage and output stage
run at 1.5 times the current and its GBP rises from 14.0 to 19.5 MHz (the solver's fits,
tt); less of C1 is then cut. Below step 10 the copy runs into a diode like the OTA's own,
so switching it does not kick the bias. A larger boost, or one from step 01, would ask a
step to cut less of C1 than the step below it, which nested sections cannot give.

| g1 g0 | Gain from the source | Input resistance per side | First OTA's bias | Share of C1 cut off |
|---|---|---|---|---|
| 00 | 0 dB (the specification's response) | 8.0 kOhm | 1 | none |
| 01 | +6.02 dB | 3.95 kOhm | 1 | 7.9% |
| 10 | +12.04 dB | 1.93 kOhm | 1.5 | 11.8% |
| 11 | +18.06 dB | 0.91 kOhm | 1.5 | 33.5% |

## Results

The figures below come from run N: `signoff run signoff/culmen.toml` inside the
clean-clone CI run (`git clone` to a temporary folder, then `bash .ci/run` with an empty
HOME), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 125 C, low R and C), with the filter's and the gain steps' rows also
at -40, 27 and 125 C at each corner and fixed-seed mismatch samples (10 at tt and at
ss_cold for the filter, 100 for the offset). Biquad 2 is simulated from its extracted
layout (Magic, capacitance) in every bench; every other block is its transistor
schematic. The control logic runs as RTL in Icarus inside benches func and glitch, and
through its own testbench and the stock OpenROAD flow (benches ctl_bench and ctl_flow).
Run N met all 112 of its spec items and caught all six planted faults, so
signoff/culmen.toml ends SIGNOFF PASS, and signoff/culmen_bq2.toml ends SIGNOFF PASS in
the same run. Biquad 1's first OTA is culmen_ota_lo there. Against run I, the run before
it, the offset and the glitch over mismatch moved (below). The other figures of the table
moved in their last digits (the noise 0.2 uVrms lower, the attenuation 0.08 dB lower, the
blocker 0.02 to 0.03 dB and its stretch 0.03 to 0.10 dB lower). The THD rows and the
cutoff of the gain steps are given from run X below.

The whole clean-clone CI run took 2266 s (37.8 minutes) on 8 cores: pytest 68 s, the spec
check of signoff/culmen.toml 1962 s, its planted faults 157 s, and the installs, the
layout and signoff/culmen_bq2.toml the remaining 79 s. The clean-clone run of the final
state (clean-ups of the sensitivity run and of `make offset-bounds` after run N) took
2409 s (40.2 minutes; pytest 84 s, spec check 2046 s, faults 184 s), with every value of
its spec/values.csv equal to run N's. The clean-clone runs of run I's
state took 2732 and 3132 s with equal figures, so the time moves by minutes from run to
run. signoff starts the simulations in the order of the rows, the specification's first,
and runs the planted faults side by side with a core each, so the longest benches come
first among the project's rows, bench blocker runs its eleven records four at a time, and
each fault is aimed at a short bench (doc/failures.md, item 75).

| Row (run N) | Limit | tt, 27 C | Worst over corners, temperatures and samples |
|---|---|---|---|
| Passband ripple (10 kHz to 0.9 fc) | <= 1.2 dB | 0.66 dB | 0.79 dB at ss_cold, 27 C; 0.81 dB of 10 samples at tt, 0.98 dB at ss_cold |
| -3 dB cutoff at the held trim | 0.90 - 1.10 MHz | 1.002 MHz | 0.942 MHz at ff_hot, 125 C; 1.053 MHz at ss_cold, -40 C |
| Attenuation at 5 MHz | >= 50 dB | 62.88 dB | 62.26 dB at ss_cold, -40 C |
| Input-referred noise, 10 kHz - 1 MHz | <= 120 uVrms (budget 108) | 76.0 uVrms (stretch 80 met) | 101.1 uVrms at ss_cold, 125 C |
| Output offset, sigma of 100 samples, step 00 / step 11 | <= 5 mV / <= 10 mV (own rows) | 2.09 mV / 4.35 mV | (tt only) |
| Offset shift from step 00 to 11, mean -+ 3 sigma of 100 samples | -10 to 10 mV (own row) | -8.01 to 8.59 mV | (tt only) |
| Test path f0 / Q error, biquad 1 | <= 2 % | 0.19 % / 0.32 % | 0.33 % / 0.57 % at ff_hot |
| Test path f0 / Q error, biquad 2 | <= 2 % | 0.004 % / 0.028 % | 0.005 % / 0.036 % at ff_hot |
| Power, test buffers off, step 00 | <= 3.6 mW (budget 3.4) | 2.82 mW | (specified at tt only) |
| Gain of a 200 kHz tone, whole circuit, logic in the loop | -1.0 to 1.5 dB | 0.39 dB | 0.23 - 0.59 dB |
| Phase margin, four OTAs in place (DM) / CM loops | >= 45 deg | 77.3 / 102.1 deg | 67.1 deg (biquad 2 second OTA, ff_hot) / 98.1 deg |
| Start-up, supply ramp | <= 20 us | 11.41 us | 11.48 us at ff_hot |
| Model cutoff against transistors, 0 dB / 18 dB | <= 3 % | 0.30 % / 0.02 % | 0.52 % at ff_hot / 0.17 % at ss_cold |
| Gain step error from the source's EMF, worst step | +-0.25 dB | -0.008 dB | -0.16 dB at ff_hot, -40 C; 0.035 dB of 10 samples |
| Noise at 18 dB / THD at 18 dB | <= 25 uVrms / <= -56 dBc | 13.3 uVrms / -68.6 dBc | 17.3 uVrms at ss_cold, 125 C / -64.7 dBc at ss_cold |
| Blocker at the step's full-scale input: wanted tone's change, worst step | +-0.5 dB | +0.19 dB | +0.20 dB at ss_cold |
| Blocker of the 0 dB step at every step (stretch) | +-0.5 dB | +1.43 dB at 18 dB | +2.21 dB at ss_cold (not met) |
| func: step 10 against 00 from the source / settling | 12.04 +-0.3 dB / <= 10 us | 12.00 dB / 3.17 us | 11.98 dB / 3.49 us at ss_cold |
| func: THD after a trim load at 18 dB / settling of the down-steps | <= -56 dBc / <= 10 us | -68.6 dBc / 3.74 us | -58.5 dBc at ff_hot / 4.27 us at ss_cold |
| glitch: no-signal step 00 to 11 and back | <= 10 mV | 0.002 mV | 0.002 mV at the corners; 6.25 mV of 10 samples |
| Trim bank: loss at code 15 / an off unit parked | <= 0.01 / <= 1000 ns | 0.0032 / 272 ns at ff_hot | 0.0035 / 773 ns at ss_cold |
| Control logic bench / routed setup, hold slack, route violations | 0 failures / >= 0 ns, 0 | 0 of 4,629 / 76.61, 0.185 ns, 0 | (no corner) |

Every other row of the configuration (operating points without ngspice's transient
fallback, mismatch, GBP tracking, switch resistance, headroom, held codes) is met as well;
doc/design_review.rst lists them by review finding. At tt the trim search holds code 7, at
ss_cold 2 and at ff_hot 14.

### Run W: the T switches, the new core and the centred ripple

Run W is the clean-clone CI run (empty HOME) of the state with the T switches, the
constant-gm core at K = 10.6 with its mirror at twice W and L, biquad 2 aimed at the
ripple's centre and redrawn. It took 3305 s (55 minutes) in all, with the spec check at
3036 s, while six crossing runs shared the machine at low priority. It met 103 of the 119
spec items of signoff/culmen.toml. Bench func did not end within its 20 minutes at tt and
ss_cold (it now has 40, doc/failures.md item 85), benches model and alpha stop at ff_hot on
the in-place fit of biquad 1's first OTA (item 86), and two planted faults were not
caught (items 86 and 87). Those items are listed in signoff/pending. The figures of the
table above that follow were read again in run W:

| Row (run W) | Limit | tt, 27 C | Worst over corners, temperatures and samples |
|---|---|---|---|
| Passband ripple, nominal | <= 1.2 dB | 0.57 dB | 0.67 dB |
| Ripple over 30 samples, mean + 3 sigma (own rows) | <= 1.2 dB, budget 1.0 dB | 0.713 dB (mean 0.580, sigma 0.044) | 0.676 dB at ss_cold (mean 0.568, sigma 0.036) |
| Power, step 00 / step 11 | <= 3.6 mW | 2.81 / 3.09 mW | (tt only) |
| Phase margin in place, worst OTA DM / CM, codes 0 and 15 | >= 45 deg | 76.5 / 102.4 deg | 66.3 / 98.5 deg |
| Biquad 2 drawn against its design, f0 / Q | +-1 % | -0.035 % / +0.026 % | (tt only) |
| Offset sigma, step 00 / step 11; shift, mean -+ 3 sigma | <= 5 / 10 mV; +-10 mV | 2.06 / 4.13 mV; -7.64 to 7.86 mV | (tt only) |

Bench thd holds the code that the trim search finds, as bench filter does, and bench
thd_ends forces both trim words to codes 0 and 15 at steps 00 and 11, with 0.8 Vppd at the
output, at -40 and 125 C at each corner. At code 0 every unit of the banks is off, and an
off switch leaked most at the signal's low peaks when hot and fast; at code 15 every
switch's on-resistance is in the signal path. Bench power also reads the power at step 11,
where the first OTA's bias boost is on.

In bench func, culmen_ctl runs in Icarus through d_cosim and drives the pins at 0 and
vdd; the logic pins sit within 2 uV of their rails and the pads read 1.40 to 1.63 dB
below the filter output.

Biquad 2 is drawn by layout/culmen_bq2.tcl, its trim banks with their T switches (each
T one generated native of two fingers in series), holds, inverters and park PMOS.
`signoff run signoff/culmen_bq2.toml` ends SIGNOFF PASS (run W, and again after its bands
were set to the schematic of the centred biquad 2): zero DRC errors, an LVS match, its f0
within 1% and Q within 5% of the schematic's at code 8 at each corner, and the planted
layout fault caught. The block is 192.7 x 1127.2 um (culmen_bq2.area_um2 = 217,250 um2,
more than twice its share of the architecture's area budget: doc/failures.md, items 41
and 43). Drawn against its design at C_nom it reads f0 -0.035% and Q +0.026% (run W,
bench testpath).

### Run X: THD, the steps' cutoff and the pad buffers' current

Run X is the clean-clone CI run (empty HOME) of the state that brought the figures below
into this README and the datasheet. It took 2591 s (43.2 minutes) on 8 cores with nothing
else running: pytest 36 s (261 tests), the spec check of signoff/culmen.toml 2268 s and
its planted faults 218 s. It met 114 of the 119 spec items of signoff/culmen.toml, bench
func's among them, and caught 5 of its 7 planted faults. The five items it missed are the
rows of benches model and alpha at ff_hot, where the in-place fit of biquad 1's first
OTA leaves 0.0614 Np of error against its 0.05 Np bound, and the two faults are
bq1_cc_bits_reversed and trimbank_hold_on_bot; all seven are listed in signoff/pending, so
signoff/culmen.toml ends SIGNOFF OPEN. signoff/culmen_bq2.toml ends SIGNOFF PASS in the
same run. The clean-clone run of the commit that added these run X figures took 2861 s,
with the same verdicts and the same figures of benches thd, thd_ends, gain, power and
buffer. On a slower 8-core host three clean-clone runs took 6924, 5524 and 7386 s and
ended SIGNOFF FAIL, bench func timing out in the first two and bench blocker at ss_cold in
the third (doc/failures.md, item 88, with the fixes; ci_time in signoff/pending). In
every whole-filter bench of run X biquad 2 is the subcircuit that Magic extracted from
the drawing (capacitance): the decks define culmen_bq2 as that flat extraction, with nets
such as x1_d1 and 1,924 extracted capacitors, and hold no schematic of it.

| Row (run X) | Limit | tt, 27 C | Worst over corners, temperatures and samples |
|---|---|---|---|
| THD, 0.8 Vppd at 200 kHz, held code, four periods from 10 us | <= -50 dBc (budget -56) | -68.3 dBc | -65.5 dBc at ss_cold; -65.9 dBc of 10 samples at tt |
| THD at codes 0 and 15, steps 00 and 11, -40 and 125 C (own row) | <= -56 dBc | -68.5 dBc (at -40 C) | -66.4 dBc at ss_cold, -40 C |
| Cutoff of every step against the 0 dB step's, worst step (bench gain: source EMF to output, 3 dB below the passband maximum) | +-2 % | -0.20 % | -0.40 % at ss_cold, -40 C |
| Supply current of the two pad buffers, ten = 1 (bench buffer's idd_on_ua meters both) | (no row) | 311 uA, about 156 uA each | 297 uA at ss_cold, 320 uA at ff_hot |

The cutoff moves down at steps 10 and 11. With biquad 2 as its schematic, bench thd at
ss_cold reads -65.6 dBc (`signoff sim signoff/culmen.toml thd --corner ss_cold
--schematic --samples 0`), 0.05 dB from the extracted figure.

Run Y is a set of single ngspice runs, each of one deck that bench thd or bench power
wrote for the circuits of run X (biquad 2 extracted), with only the stimulus changed: the
tone's frequency (100 kHz to 1.0146 MHz) and its level from the source, ten, and a 10 ns
time step for tones above 200 kHz. The trim readings take the deck of the trim search
(27 C, 1.8 V, the corner's process) and read the tone at the pads against the input pins
over four periods from 10 us (20 us at 100 kHz); the swing's THD takes the THD deck at
the corner's own supply and temperature, with the pads off at 0.4 V peak from the source
and on at bench thd's own 0.386 V peak; the current takes bench power's deck at tt with
ten = 1. They are not benches of the project and CI does not repeat them. Their figures
are in the datasheet: the swing's frequency range (Operating conditions), the trim's level
(Trim procedure) and the current with the pad buffers on (Supply current).

`make crossings` was started for this state beside run W and stopped unfinished when run
W's spec check ended, so doc/crossings.md below still holds run U, from before the T
switches.

At the crossings that the three corners leave out (ss and ff at 1.62 V, -40 and 125 C;
ss with low R and C, ff with high R and C), `make crossings` (run U: biquad 1's first OTA as culmen_ota_lo, benches tails, steps and
blocker among the rest; biquad 2 extracted) meets every row of the filter, its stability,
start-up, ibg tracking, gain steps, blocker and blocks, with held codes 2 to 14, noise at
most 99.9 uVrms and ripple at most 0.82 dB. It misses the 6% cutoff stretch (0.937 MHz at
ff, 1.62 V, 125 C), the blocker stretch at every crossing (+1.00 to +2.42 dB at 18 dB) and
the GBP-tracking target of culmen_ota at code 15 at ff, 1.62 V, 125 C (0.924 against
0.93); doc/crossings.md has the table and doc/failures.md (items 28 and 31) the analysis.

![biquad 2 as drawn](doc/culmen_bq2_layout.png)

## Use

    make          # solve R and C into the biquads, draw biquad 2, run the main benches at tt
    make test     # unit tests (pytest), then `signoff run` on each configuration in signoff/

`make test` is what CI runs (`.ci/run`, which installs numpy and pytest first and prints
the open items); it draws the layout before signing. Longer runs: `make corners` (main
benches at every corner), `make blocks` (block benches at every corner), `make
noise-table` (per-contributor noise at ss_cold, 125 C, into doc/), `make crossings`
(doc/crossings.md), `make picture` (doc/culmen_bq2_layout.png), `make plots` (the
datasheet's response and noise plots from a signoff run), `make ctl-sim` and `make
ctl-flow` (the control logic), `make offset-bounds` (the offset's sigmas at steps 00
and 11 and of their shift, with 95% bounds), `make sensitivity` (doc/sensitivity.md),
`make ripple-v` (the ripple against biquad 2's Q at tt and ss_cold and the Q to aim it at,
doc/ripple_v.md), and on the model `make trim-sweep` (doc/trim_sweep.md) and `make thd-long` (doc/thd_long.md).

The project needs `signoff`, the sign-off tool installed on its machines, ngspice (with
its Icarus bridge, ivlng), Icarus Verilog, OpenVAF, Magic, and OpenROAD with the
OpenROAD flow scripts for sky130hd. matplotlib is needed only by `make plots` and the
model's records. `signoff run` ends with its verdict
on its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items, `signoff/pending`, which CI prints: rows not yet
met and parts not yet built.

## Views

| View | Where | Made by |
|---|---|---|
| Transistor schematic, every block | cells/*.spice | by hand; R and C of the biquads by design/predistort.py |
| Layout of biquad 2 | build/layout/culmen_bq2.gds, .mag | `make layout` from layout/culmen_bq2.tcl |
| Extracted biquad 2 (capacitance) | build/signoff/ | signoff (Magic), used in every whole-filter bench |
| Behavioural model | model/culmen_amp.va, model/culmen_model.spice | by hand; the netlist by benches/model.py from the cells |
| Control logic, RTL | rtl/culmen_ctl.sv | by hand |
| Control logic, routed | the flow's run folder, outside the repository | `make ctl-flow` (stock ORFS flow, sky130hd) |
| Datasheet | doc/datasheet.md | by hand, plots by `make plots`, `make trim-sweep` and `make picture` |

Only the sources are committed: GDS, extracted netlists, the routed block and waveforms
are built into build/ or a run folder.

## Files

`cells/` the SPICE subcircuits, one block a file · `rtl/` the control logic ·
`tb/` its testbench · `flow/` its OpenROAD flow · `layout/` the Magic script of biquad 2
and its picture script · `benches/` ngspice decks, the command benches and the
measurement code (`meas.py`, `post.py`, `spicerun.py`) · `design/predistort.py` the
predistortion solver · `model/` the Verilog-A amplifier, the model's netlist and the
script of its records · `signoff/` the sign-off configurations, the locked limits and the
open items · `crossings/` the configuration and table of the crossings · `tests/` pytest
and the planted faults (`tests/faults/`) · `doc/` the review table
(`design_review.rst`), design failures (`failures.md`), the datasheet (`datasheet.md`),
the noise table, the crossings and the model's records.

Reference: the predistortion and the GBP-tracking bias follow R. M. Blattmann,
*Multi-Standard CMOS Baseband Filters for Wireless Communication Receiver*, doctoral
thesis, ETH Zurich, 2016: section 4.3 (filter predistortion), 4.7.2 (amplifier
programmability: GBP from a constant-gm bias), 5.2.1 (architecture and design) and
appendix C.1 (a predistorted pole exists only for alpha > K1).

## Control logic

`culmen_ctl` (rtl/culmen_ctl.sv) holds the two trim words, the test-path settings and the
gain step of biquad 1 between loads, on two strobes: the tester's ld takes the trims, tsel
and ten, and the receiver's gain control takes the gain step on ld_gain, so a gain step
never rewrites the production trims. While a strobe is high, each rising edge of clk takes
its d_ inputs; with it low its outputs hold whatever the d_ pins do. rst_n low resets the
register at once, without a clock, and a load while it is low is ignored.

| Port | Direction | Function |
|---|---|---|
| clk | in | the tester's strobe, 10 MHz at most |
| rst_n | in | asynchronous reset, active low |
| ld | in | load enable of the trims, tsel and ten, sampled on the rising edge of clk |
| ld_gain | in | load enable of the gain step, sampled on the rising edge of clk |
| d_trim1[3:0], d_trim2[3:0] | in | trim words of biquad 1 and 2 |
| d_tsel, d_ten | in | test-path select and enable |
| d_gain[1:0] | in | gain step of biquad 1 |
| trim1[3:0], trim2[3:0] | out | held trim words, to t1_3..t1_0 and t2_3..t2_0 |
| tsel, ten | out | held test-path settings, to tsel and ten |
| gain[1:0] | out | held gain step, to g1 and g0 (00, 01, 10, 11 for 0, 6.02, 12.04, 18.06 dB) |

| Output | Reset value | Meaning |
|---|---|---|
| trim1, trim2 | 1000 | code 8, mid range |
| tsel | 0 | biquad 1 at the test pads |
| ten | 0 | mux open, pad buffers off |
| gain | 00 | 0 dB, the specification's response |

    make ctl-sim     # bench ctl_bench: tb/culmen_ctl_tb.sv in Icarus, under a second
    make ctl-flow    # bench ctl_flow: the stock ORFS flow and OpenSTA, about a minute

The testbench keeps its own model of the register and compares every output 1 ns after
each rising clock edge and 1 ns after each reset assertion. With a fixed seed it runs
directed sequences (every code in each field, every gain step loaded after every other on
ld_gain with the trims checked unchanged, trims loaded on ld with the gain checked
unchanged, both strobes at once, 32 cycles of holds while the d_ pins move, a reset from a
loaded state with gain 11, both strobes high during reset) and then 4,000 random cycles
with each strobe high about half the time and a reset of one to three cycles about every
64. Reset always falls in the middle of a cycle,
so the asynchronous path is checked on its own, and the register powers up unloaded, so a
bit without a reset value shows as X. The bench prints `failures` (failed checks) and
`x_outputs` (cycles from the first reset on, sampled at each falling edge, in which any
output is X or Z).

The flow (flow/config.mk, flow/constraint.sdc, flow/run.sh) runs the kit's stock ORFS flow
on sky130hd in a run folder outside the repository, with a 100 ns clock. Inputs arrive up
to 20 ns after the clock pin's edge (0 ns at the earliest), outputs are given 20 ns and 50
fF, and a 5% derate applies early and late to cells and wires. The flow repairs with the
slow (ss_100C_1v60) and the fast (ff_n40C_1v95) Liberty together, with a 0.1 ns hold
margin. After routing, flow/sta.tcl reads the routed database and its extracted SPEF into
OpenSTA with one Liberty at a time. Setup slack is the worst of setup and recovery at the
slow corner, hold slack the worst of hold and removal at the fast one, and the route
violations are the detailed router's final DRC count, which must agree with its log. The
routed block is 70 x 70 um with 973 um2 of cells (tap cells included): 12 flip-flops, 12
muxes, 26 port buffers, three clock buffers with one clock load cell, one placement buffer
on ld (the muxes' select) and 13 hold delay cells. The delay cells sit on rst_n and the
data inputs, because an input may change right at the clock pin's edge while the tree
delays the registers' clock by about 0.4 ns.

| Figure | Value | Run |
|---|---|---|
| ctl_bench.failures | 0 of 4,629 checks | run N, RTL |
| ctl_bench.x_outputs | 0 | same run |
| ctl_flow.setup_slack_ns | 76.61 ns | run N, routed and extracted |
| ctl_flow.hold_slack_ns | 0.185 ns | same run |
| ctl_flow.route_violations | 0 | same run |

Bench func also loads the gain step through the register, on ld_gain, at code 10. Every
load presents the other strobe's fields turned over on the data pins, so a field taken on
the wrong strobe shows at the pins and in the gains. After the two trim windows both tones
stop at 60 us, at a zero crossing of each. A 200 kHz tone of 0.2 Vppd then starts at
60.5 us, and at 67.5 us the step goes from 00 to 10 while it runs, as the receiver's gain
control does, so the output rises from 0.2 to 0.8 Vppd. At 90.5 us the tone halves as the
step goes to 11, so the output stays at 0.8 Vppd, and at 100.5 us code 5 is loaded under
it: THD of the four periods from 10 us after that load shows how the bank bits that turned
on or off come to rest. Last, the step goes down from 11 to 10 at 130.5 us and, after
going back up at 150.5 us, from 11 to 00 at 165.5 us; the record ends at 185.5 us. We
take the output's envelope as the tone's amplitude over a window of one period, stamped at
the window's centre, so an instant step reads as settled about 2.5 us late. The gain step
is read from the source's EMF, as the specification's gain is.

Bench glitch runs the steps with no signal, over 20.5 us: code 10 loaded on ld, then the
step from 00 to 11 at 8.5 us and back at 14.5 us on ld_gain, with the logic pins read
before each change. The glitch is the largest distance of voutp - voutn from the level it
settles to after each change, so a DC shift across the change counts in full. It takes
about 35 s at tt on one core against some 11 minutes for bench func under a full run's
load, so the glitch rows run it, over 10 mismatch samples too (doc/failures.md, item 72);
bench func no longer makes those changes.

The planted fault tests/faults/ctl_trim_reset_reversed.patch (the trims reset to 0001)
gives 249 failures in ctl_bench, with `signoff sim signoff/culmen.toml ctl_bench --corner
tt` on a copy of the tree with the patch applied. Note that the slow Liberty is at 1.60 V,
a little below the supply's 1.62 V minimum, and that the kit has no Liberty at 125 C.
