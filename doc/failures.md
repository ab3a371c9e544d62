# Design failures

Each failure met while building CULMEN: symptom, cause, fix. Figures are from ngspice on
the schematic unless a line says otherwise.

## Solver and biquads (design/predistort.py, cells/culmen_bq*.spice)

1. **Q of both biquads off with ideal amplifiers.** Symptom: a bench with near-ideal
   amplifiers gave Q 1.80 where the prototype asked for a different value once the node
   scaling moved R12/R21. Cause: the damping resistor was scaled with the first
   integrator's node factor k (RQ = k Q R0); omega0/Q = 1/(RQ C1) does not contain k.
   Fix: RQ = Q_hat R0; with ideal amplifiers the simulated biquads now land on the
   prototype (1.136 MHz / Q 1.81 and 0.618 MHz / Q 0.610).
2. **Biquad 1 pole 7% low with finite GBP.** Symptom: with single-pole amplifiers of
   9.4 MHz, biquad 1 read about 0.51 MHz against 0.546 MHz. Cause: the solver used the
   specification's K1 = 3 and 1, but node scaling (k = 0.67) and the low Q put the real
   conductance-over-C ratios of biquad 1's integrators at 4.6 and 0.67. Fix: K1 of each
   integrator is taken from its elements (conductance at its virtual ground over C,
   relative to the prototype's pole frequency) and the solve is iterated to a fixed point.
3. **Test-path f0 differs from the dominant pole.** Symptom: f0 read at -90 degrees
   differs from the solver's dominant-pole f0 by a few % for biquad 1. Cause: the
   amplifiers' far poles add phase at f0, and a low-Q response's phase is shallow there.
   Not a fault of the circuit: the test path compares like with like (pads against the
   internal node, both at -90 degrees); the filter's own figures come from its response.
4. **Whole-filter netlist would not read.** Symptom: "Mismatch: 5 formal but 2 actual
   params" in every deck of the whole filter. Cause: culmen_trimbank held `.param` lines
   inside its subcircuit, and the sign-off netlist carries the cell twice (as a listed
   cell and as culmen_ota's child); ngspice's compatibility mode then turns the inner
   parameters into formal ones. Fix: the switch sizes are written inline on each device.

## Benches

5. **Test path read the same biquad twice.** Symptom: identical responses with tsel 0
   and 1. Cause: `alter` of the tsel source's DC value from a brace expression did
   nothing. Fix: `alterparam tsel = 1` and `reset`.
6. **Phase margins of 455 degrees.** Symptom: the first integrators' loop gains gave
   margins above 360 degrees. Cause: the loop around a Tow-Thomas first OTA holds two
   integrators, so its phase starts near -180 degrees, not 0. Fix: the phase at the
   unity crossing is taken into (-360, 0] before adding 180 (benches/meas.py,
   phase_margin, with a test of such a loop).

## culmen_ota and culmen_bias

7. **Input noise 11.2 nV/rtHz at 10 kHz.** Cause: short keep-alive bleeds (W 1.6, L 2)
   fed flicker noise into the pair's drains, and the pair sat at the edge of triode
   (32 mV), so the cascodes added noise. Fix: long narrow bleeds (W 1, L 10) on their own
   diode, a wider cascode and a longer level-shift diode: 6.1 nV/rtHz (bench ota, tt).
8. **A0 42 dB at ff_hot.** Cause: the lvt PMOS threshold is about 0.2 V at ff, 125 C,
   leaving a PMOS cascode -237 mV of headroom. Fix: no PMOS cascode; 3 x ibg injected into
   the pair's drains so the loads carry 12 uA at higher output resistance (A0 60.5 dB at
   ff_hot, 69.6 dB at tt).
9. **Loaded GBP 0.64 x gm1/(2 pi Cc).** Cause: the 2.7 kOhm load holds stage 2's gain
   near 2.5, which costs A2/(1 + A2). Fix: Cc_nom scaled to about 8.2 pF.
10. **Output CM latched at 0.46 V at ss_cold.** Cause: with the input pair cut off the
    injected current lifted the pair's drains, cut off the cascodes and starved the
    loads, so stage 2 was off. Fix: the bleeds moved to the first-stage outputs, past the
    cascodes: 0.896 V.
11. **Bias bench's settling measure failed.** Cause: ibg1 never crosses +5% of its final
    value, so a `meas ... cross` had nothing to find. Fix: the settle time is the last
    time ibg1 is more than 5% off its final value, from vectors.

## culmen_trimbank and culmen_tmux

12. **Off-node leakage read as pA.** Cause: ngspice's default gmin (1 pS across each
    junction) exceeds the real fA leakage. Fix: the trim-bank bench uses gmin = abstol =
    1e-15 and reads leakage from the droop of the floating node.
13. **Operating points failing silently.** Cause: with reltol 1e-5 the floating nodes did
    not converge and ngspice fell back to a transient operating point. Fix: reltol 1e-4
    in that bench; no fallback at any corner.
14. **Native model bins misread.** Cause: the ngspice library of libs.ref shows discrete
    bins; signoff loads the continuous models of libs.tech/combined (W 0.42-101, L
    0.5-0.91). Fix: sizes chosen against the models that are loaded.

## culmen_fvf

15. **lvt follower gave 0.25 V out** with its shunt in triode and 0.82 degrees of lag.
    Cause: lvt threshold with body bias about 0.56 V. Fix: native nfet_03v3_nvt follower.
16. **"no model available" for the native device.** Cause: its bins cover L 0.5-0.908 um
    only, and `alter` of w/l ignores scale=1e-6. Fix: L = 0.9, sizes in the netlist.
17. **Phase lag 0.63 degrees (tt), 0.94 (ff_hot) with one native device.** Cause: the
    native's low output resistance (gm/gds about 15) breaks the follower loop's
    first-order cancellation. Fix: stacked follower and a 4x wider shunt: 0.16-0.26.
18. **Follower in triode at ff_hot** (gain -4 dB). Cause: the wider shunt's lower gate
    voltage sets the follower's drain. Fix: a resistor and sink level shift (0.41 V),
    bypassed by 1 pF.
19. **Overshoot 16-25% with a plain compensation capacitor.** Cause: its zero. Fix:
    5.6 kOhm in series with it: 5-7.5%.

## Whole filter at the corners (first `signoff run`, then fixed)

20. **Trim range short at ff_hot.** Symptom: the search stopped at code 15 with the cutoff
    still 1.086 MHz at 27 C (ff_hot, first full run). Cause: the solver put the typical
    corner's design at code 8 (C = 1.073 C_nom), so the bank's top (1.36 C_nom) reached
    only 27% more C than typical, short of the kit's low-RC spread. Fix: the typical corner
    is designed at C = C_nom (code about 6.2), as the architecture's trim budget assumes;
    the OTA's Miller bank was rescaled so that its GBP is 9.4 MHz there.
21. **Output CM 26 mV below vcm at ss_cold** (start-up row missed: the CM never entered
    its 20 mV band). Cause: the CMFB's balance point moves by 2 (dI/I)/(gm/Id) when the
    stage-2 current (which follows ibg) differs from the sinks' fixed nominal current.
    Fix: the CMFB tail copies a 1/10 replica of the stage-2 current, so the sinks'
    nominal follows stage 2; the mirrors' residual error was centred with MF6's width.
    First attempt (sinks tracking without centring) made tt and ff_hot worse (-11 and
    -17 mV); narrowing MF6 moved the CM the wrong way (a narrower sink diode means more
    sink current). Result: +1.0 / +2.8 / -3.9 mV at tt / ss_cold / ff_hot (bench startup).
22. **Noise 127.7 uVrms at ss_cold, 125 C** (limit 120). Cause: biquad 1 at 18 kOhm (its
    R21 alone 14% of the noise power, node scaling puts it at 27 kOhm) and the OTAs at
    6.1 nV/rtHz (40% of the power, biquad 2's first OTA 21%). Fix: biquad 1 at 12 kOhm;
    OTA tail 10 x ibg and a wider pair (5.3 nV/rtHz at 10 kHz, 3.9 at 1 MHz, bench ota).
23. **Operating point of the whole filter reached only by ngspice's transient fallback**
    in every whole-filter deck (gmin and source stepping failed; signoff noted it, and a
    start-up run at ss_cold read ibg tracking 1.98% off against 0.42% from a converged
    operating point). Cause: the constant-gm core's second (zero-current) solution, the
    loops' high DC gain and the trim banks' floating nodes (an off bit's node between its
    MIM and its switch has only leakage to hold it). Fix: `.nodeset` guesses in
    benches/env_culmen.inc (biquad and bank nodes at 0.9 V, the core at its running
    levels) and 1 GOhm from every node to ground (ngspice rshunt): the corners' decks now
    converge. Still open: the ten fixed-seed mismatch samples of bench thd and the
    start-up bench's operating point at ss_cold still fall back (noted by signoff; the
    command benches print op_fallbacks). Tried without success on a mismatch sample:
    noopiter, more gmin and source steps, rshunt down to 10 MOhm, and an ideal bias block.

## Layout of biquad 2 (layout/culmen_bq2.tcl)

1. **Diffusion contacts too close between abutted devices.** Symptom: 293 licon.2 errors
   (KLayout and Magic) in the first OTA. Cause: the generators' guard rings are meant to
   overlap only between devices of equal height; rings of unequal height overlapped with
   their contacts off pitch. Fix: devices stand 0.7 um apart in every row, which also cleared
   hvntm.2 between neighbouring native switches.
2. **PMOS bodies unmatched in LVS.** Symptom: with the 0.7 um gap, 17 PMOS bodies were on
   separate well nets. Cause: the generators' nwells no longer met, and only the first
   device of a row has its guard ring tied to vdd. Fix: one nwell is painted under each PMOS
   row.
3. **Metal 3 near the MIMs.** Symptom: capm.11 and capm.2b_a errors at the bank units and
   above the fixed MIMs. Cause: the unit pitch left 0.8 um from a capm to the next unit's
   plate, and the channel above a MIM row started 1 um from the plates. Fix: 1.4 um between
   MIMs, the top plate's metal-3 island 1.25 um below its own plate, and a MIM row keeps its
   lift (3 um) above as well as below.
4. **Short metal-4 spines.** Symptom: met4.4a (minimum area) on the spines of the trim
   pins in the OTA, which have a single track. Fix: a spine is at least 0.8 um long.
5. **Extracted biquad 2 about 5% low in f0 (open).** Symptom: bench bq2 at code 8 reads
   0.851 MHz extracted against 0.892 MHz on the schematic at tt (0.954 of it; 0.958 at
   ss_cold, 0.950 at ff_hot), Q 3.050 against 2.972 (`signoff sim signoff/culmen_bq2.toml bq2
   --corner tt`, with and without `--schematic`). Cause: Magic's extraction adds the metal-3
   to metal-4 overlap under every MIM (0.084 fF/um^2, 560 fF across each 80.6 um integrating
   MIM, 357 fF across each 64 um Miller MIM, 7.0 pF of the 15.4 pF extracted) on top of the
   MIM device, whose model already holds the plate capacitance; this alone is about 4.5% of
   each capacitor at code 8. With those 40 capacitors deleted by hand from the extracted
   netlist of that run (a check only, not the signed netlist), f0 is 0.888 MHz (-0.4%) and
   Q 3.057 (+2.9%). Of the rest, the virtual grounds carry 220 to 320 fF each, mostly their
   MIM bottom plates to vss, because the schematic puts each MIM's top plate on the OTA
   output; deleting every capacitor on ap, an, bp and bn as well brings Q to 3.033. Fix:
   none in the layout. The rows of signoff/culmen_bq2.toml hold the drawn biquad to
   0.94-1.06 of the schematic's f0. The review's 1% target for R18 is not met with this
   extraction, and Q is 2.9% high even without the double count.
