# Behavioural model of CULMEN

The model is the filter's netlist with every culmen_ota replaced by one Verilog-A
amplifier, `culmen_amp.va`, and every kit resistor and MIM capacitor by an ideal element.
OpenVAF compiles the amplifier (`openvaf model/culmen_amp.va`), and ngspice loads the
.osdi file with `pre_osdi`. The amplifier is the in-place fit of bench integ, made fully
differential, with the OTA's saturation and input noise added:

| Parameter | Meaning | Unit | Fitted from |
|---|---|---|---|
| gbp, a0, fz, fp2 | A(s) = A0 (1 + s/wz) / ((1 + s A0/wGBP)(1 + s/wp2)) on the differential input | Hz, V/V | the OTA in place at the held code, 10 kHz to 20 MHz |
| ro, rdc, lo | Zo(s) = Ro + (Rdc - Ro)/(1 + s/wp1) + s Lo per side, wp1 = wGBP/A0 | Ohm, H | the OTA in place, 10 kHz to 30 MHz |
| cin | input capacitance per side | F | the OTA in place |
| vsat, knee | output saturation x / (1 + \|x/vsat\|^knee)^(1/knee) of the differential Thevenin voltage (Rapp's form) | V | open-loop DC sweep of culmen_ota, unloaded |
| sw, fcorner, ef | differential input noise sw (1 + (fcorner/f)^ef) | V^2/Hz, Hz | .noise of culmen_ota in the set-up of benches/ota.sp |

`culmen_model.spice` is made from the cells by `python3 benches/model.py --netlist
model/culmen_model.spice`, and a test checks that it is current. Its resistors read
`r_end + r_per_um l` and its capacitors `ca w l + cp 2 (w + l)`, so one copy serves every
corner: bench model measures the kit's unit elements (benches/units.sp) at the run's
corner and passes the four fits and the gain switch's Ron as parameters. The trim banks
are `code` units of the bank's MIM, and biquad 1 and the net between the biquads keep
their estimated wire loads. Biquad 2 is modelled from its schematic, so the model does not carry its layout's
wiring capacitance (the solver's LAYOUT_SHIFT, -0.66% in f0).

## Gain steps

Biquad 1 keeps its gain steps in the model. Its input resistor is four branches of 1, 1, 2
and 4 unit resistors a side and C1 is a main part and three sections, as in the cell, and
every native switch at the virtual ground becomes a resistor. A switch that is on at the
model's step is the unit switch's Ron scaled by 16/w and 1/m, and one that is off is
1 TOhm. The unit Ron (`gsw_ron`) is a 16 um, L 0.5 nfet_03v3_nvt with its gate at vdd and
its channel at 0.9 V, read by benches/units.sp (gsw_ron_ohm) at the run's corner like the
other unit elements. The switch's gate decides when it conducts:

| Gate | Element | On at |
|---|---|---|
| vdd | input branch 0 (1 unit) | every step |
| ek, k = 1, 2, 3 | input branch k (1, 2, 4 units) | gstep >= k |
| ekb, k = 1, 2, 3 | section k of C1 | gstep < k |

The decode that makes ek and ekb from g1 g0 is static logic, so the model leaves its
devices out and each switch compares gstep itself. culmen_bq1_model and culmen_model take
`gstep` (0 to 3, default 0), and a deck sets it on the instance, for example
`XDUT vinp vinn voutp voutn vcm culmen_model code1=7 code2=7 gstep=3` for 18.06 dB.
Biquad 2 has no steps. The switches' own capacitance is not modelled, nor are the trim
banks' switches.

The units bench reads 138.44 Ohm at tt (`signoff sim signoff/culmen.toml units --corner
tt`), where design/predistort.py took 139.4 Ohm to size the unit resistor. The switch is 1.7% of a branch and every branch has the same share, so
the difference moves the gain by about 0.01% and the step ratios not at all.

## Bench model

`signoff sim signoff/culmen.toml model --corner tt` runs the production trim search on
the transistors, fits the amplifiers at the held code and then simulates the transistor
filter and the model at that code, at the run's supply and temperature. It prints both
sets of figures side by side (cutoff, ripple, input-referred noise from 10 kHz to 1 MHz,
THD of a 200 kHz tone at 0.8 Vppd over four periods from 40 us), every fitted parameter,
and `fc_err_pct`, which row model_cutoff holds within 3%. The transistors' THD transient
runs with a 10 ns step, which moves it by at most 0.004 dB against 5 ns at the three
corners and halves its run. The record stays at four periods from 40 us, because the
transistors settle slowly: two periods from 20 us read -60.9 dBc at tt against -66.5 dBc.

The bench then sets both to the 18.06 dB step (gstep 3, g1 g0 = 11) at the same held code
with the same fitted amplifiers. It prints the cutoffs there (`fc18_model_mhz`,
`fc18_trans_mhz`), `fc18_err_pct`, which row model_cutoff_18db holds within 3%, and the
step's gain over the 0 dB step's at 1 kHz (`gain18_model_db`, `gain18_trans_db`). The
transistors take both steps in one run, through alterparam and reset.

It also prints each OTA's alpha error, 2 pi GBP R21 C(code) at the corner against the
solver's value at typical and C_nom, and row model_alpha holds the worst of the four
within the architecture's 7% tracking target. This is the figure that moves when an
amplifier's Miller bank stops following the trim word, because the model follows the
fitted amplifier and so its cutoff error does not.

The last run of `signoff sim signoff/culmen.toml model --corner tt,ss_cold,ff_hot -j 2`
gave the figures below, with biquad 2 of the transistor filter from its extracted layout
and every other block from its schematic. At tt alone the bench took 86 s on a shared
machine, against 120 s before the THD transient's step was doubled.

| Corner | Code | Cutoff at 0 dB, model / transistors | Error | Cutoff at 18 dB, model / transistors | Error | Worst alpha error |
|---|---|---|---|---|---|---|
| tt | 7 | 1.0053 / 1.0018 MHz | 0.34 % | 1.0044 / 1.0021 MHz | 0.23 % | 0.59 % |
| ss_cold | 2 | 1.0565 / 1.0525 MHz | 0.38 % | 1.0526 / 1.0524 MHz | 0.02 % | 4.23 % |
| ff_hot | 14 | 0.9469 / 0.9422 MHz | 0.51 % | 0.9470 / 0.9424 MHz | 0.49 % | 2.42 % |

The 18 dB step's gain reads 18.062 dB on both at every corner (18.061 dB on the
transistors at ff_hot).

We model the saturation on the Thevenin voltage, ahead of Zo, and fit only the knee of
the DC transfer: beyond 1.5 times the swing the output devices are in triode and the
output creeps up slowly, and the filter never works there. A tanh fitted to the whole
sweep gave -53.7 dBc at tt against the transistors' -65.7 dBc.
