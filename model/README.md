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
corner and passes the four fits as parameters. The trim banks are `code` units of the
bank's MIM, and biquad 1 and the net between the biquads keep their estimated wire
loads. Biquad 2 is modelled from its schematic, so the model does not carry its layout's
wiring capacitance (the solver's LAYOUT_SHIFT, -0.66% in f0).

## Bench model

`signoff sim signoff/culmen.toml model --corner tt` runs the production trim search on
the transistors, fits the amplifiers at the held code and then simulates the transistor
filter and the model at that code, at the run's supply and temperature. It prints both
sets of figures side by side (cutoff, ripple, input-referred noise from 10 kHz to 1 MHz,
THD of a 200 kHz tone at 0.8 Vppd over four periods from 40 us), every fitted parameter,
and `fc_err_pct`, which row model_cutoff holds within 3%.

It also prints each OTA's alpha error, 2 pi GBP R21 C(code) at the corner against the
solver's value at typical and C_nom, and row model_alpha holds the worst of the four
within the architecture's 7% tracking target. This is the figure that moves when an
amplifier's Miller bank stops following the trim word, because the model follows the
fitted amplifier and so its cutoff error does not.

We model the saturation on the Thevenin voltage, ahead of Zo, and fit only the knee of
the DC transfer: beyond 1.5 times the swing the output devices are in triode and the
output creeps up slowly, and the filter never works there. A tanh fitted to the whole
sweep gave -53.7 dBc at tt against the transistors' -65.7 dBc.
