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

## Revision 3 margins: predistortion, noise and trim

24. **Cutoff 4.4% above target at C_nom.** Symptom: with the solver's single-pole
    amplifiers at the OTA bench's loaded GBP (9.4 MHz), the filter at tt read 1.009 MHz at
    code 7 of the old bank, about 1.041 MHz at C_nom. Cause: the OTA is no single pole.
    Fitted in place (bench integ, tt) it has an unloaded GBP of 13.7 MHz, a mid-band output
    resistance of 1.07 kOhm a side (about 1/gm2), an input capacitance of 0.74 pF a side,
    a left-half-plane zero at 23.7 MHz and a second pole at 43 MHz. Each integrator is
    loaded by its own network, so one loaded GBP cannot stand for all four places. Fix:
    bench integ fits each OTA as a two-port from two excitations in the whole filter, and
    the solver places the dominant poles of each biquad's nodal equations with those
    amplifiers. The cutoff at C_nom is now 1.0013 MHz (bench filter, tt, 27 C, schematic).
25. **Amplifier fit ran its second pole to infinity.** Symptom: the least-squares fit of
    the in-place gain left 0.12 Np of error with fp2 unbounded. Cause: the zero and the
    second pole trade against each other, and a start with fp2 at 10 x GBP slid into the
    valley where both leave the band. Fix: nine starts over zero and pole positions, the
    best kept. At ff_hot the fit up to 30 MHz still missed by 0.059 Np (the OTA's further
    poles sit within twice its 17 MHz GBP there), so the band ends at 20 MHz, which holds
    the filter's dominant poles with room: 0.021 Np at tt, 0.038 at ff_hot. At ff_hot the
    zero and the second pole then nearly cancel (11.5 and 12.2 MHz), so those two figures
    are not separately meaningful at that corner.
26. **Noise 85.8 uVrms at tt and 118.9 at ss_cold, 125 C.** Cause: biquad 2's noise
    reaches the input through biquad 1's unity gain. Fix: a DC gain split, 1.5 in
    biquad 1 (R12 raised, R21 lowered, Rin kept) and 1/1.5 in biquad 2 (Rin raised). Bench
    filter: 76.0 at tt, 27 C; 100.4 at ss_cold, 125 C; 101.6 at the crossing of fast
    transistors with high R and C at 125 C. THD at tt stays at -67.1 dBc (worst of 10
    mismatch samples -65.3 dBc), and biquad 1's second OTA peaks at 45 uA against its
    81 uA of stage-2 bias at ss_cold (bench drive).
27. **Held code at the ends of the bank.** Symptom: codes 2 (ss_cold) and 15 (ff_hot)
    with C(code) = (0.745 + 0.041 code) C_nom. Fix: (0.678 + 0.046 code) C_nom, the Miller
    bank alike, so C_nom is code 7. Held codes at the schematic's corners and crossings,
    searched at 27 C and 1.8 V: 7 (tt), 2 (ss_cold), 14 (ff_hot), 14 (ss, low R and C), 2
    (ff, high R and C). The codes the RC spread asks for are 1.97 to 13.8, so the bank has
    about half a code of room at each end before the layout's capacitance moves codes
    down.
28. **The 6% cutoff stretch is not held by the trim alone.** res_high_po drifts the
    cutoff +2.7% at -40 C and -5.5% at 125 C (bench filter, tt, held code). With the 27 C
    target at the drift's centre (1.0146 MHz), an exact trim reads 0.958 MHz at 125 C, so
    the stretch leaves the trim a residual of -1.9%. The bank's half step is 1.7% at code 14
    and 3.0% at code 2, and the decision between n and n+1, made from the specification's
    ideal shape, reads the real filter's cutoff 0.2 to 0.8% high through the test path (at
    tt, 0.17% from the filter's own shape, whose peak stands 0.08 dB higher above the
    100 kHz gain than the ideal's, and 0.17% from the pad buffers' rise at 1 MHz).
    At ff_hot the search kept code 14 (residual -2.0%, 0.941 MHz at 125 C) where code 13
    was nearer (+1.5%). The stretch is met at tt, ss_cold and ff_hot (under 0.2% of margin
    at ff_hot) and missed at the crossing of fast transistors at 1.62 V and 125 C with
    nominal R and C: code 7 is the nearer code there (-2.1% against +2.8% for code 6), and
    the cutoff reads 0.936 MHz at 125 C. Meeting it by design needs a residual under 2% everywhere, that is a
    finer bank step (u about 0.03, five bits) or a temperature-compensated resistor, which
    the kit does not offer in ngspice.

## Test mux, operating points, mismatch and crossings

29. **Test-mux Ron rose with the channel** (282 Ohm at 1.1 V, ss_cold, with native NMOS
    alone; the native's body effect starves it as the channel rises). Fix: the
    specification's transmission gate, an lvt PMOS (W 20, L 0.35) beside each native
    switch with its gate from an inverter of the select. Bench tmux now reads 152-212 Ohm
    over the whole 0.5-1.3 V channel range at tt, ss_cold and ff_hot.
30. **Mismatch samples and the ss, -40 C operating points still fell back** (item 23's
    open part). Cause: the nodesets put the trim banks' off nodes at 0.9 V, where the
    true DC level (set by leakage and rshunt) is 0.44-0.50 V at tt and about 0.7 V at
    ss_cold, and left every OTA's inner nodes to Newton's stepping, which fails once
    mismatch offsets the pair. The fallback then left the off nodes of the Miller banks
    at 1.1-1.2 V instead of 0.44 V, and that showed in the figures: the worst thd sample
    read -63.4 dBc against -65.3 dBc from a true DC point, and the start-up bench's tail
    reference gave 2.67% of ibg tracking error at ss_cold against 0.43%. Fix: no guess on
    the banks' floating nodes, and guesses on each OTA's ground-referenced inner nodes at
    their tt levels. Guessing the nodes that hang from a PMOS too (x1, f1, vbp, vpi) broke
    the ss, -40 C points, because those levels move 0.16 V with the corner. An op-only
    sweep of the whole filter (9 corners and crossings, codes 0, 4, 8, 12, 15, test path
    on and off, and 10 samples at 5 settings) converged without a fallback.
31. **GBP x R x C 0.926 at code 15 at ff, 1.62 V, 125 C** (crossing fast_hot_lv; 0.938 at
    code 8; row ota_gbprc_c15 asks 0.93-1.07; `make crossings`, biquad 2 extracted). Cause:
    gm1 x R holds within 0.7% of tt there (bench ota: gm1 0.973 mS, R_unit 5211 Ohm), but
    GBP per gm1 falls 5.5%. The Miller capacitance is only partly effective because stage 2
    runs near 8 dB of gain into the biquad's 2.7 kOhm, and stage 2's gm falls at 125 C on
    the low supply. Not mended: raising stage 2's gain means more stage-2 current or a new
    amplifier fit, solve and layout for a 0.4% miss at one crossing of a design target. The
    filter at that crossing meets every row at its held code 7 (cutoff 0.937 MHz at 125 C,
    ripple 0.78 dB, phase margins at least 74.0 deg); the 6% stretch is missed there
    (item 28). The miss stays listed in doc/crossings.md and doc/design_review.rst (R2).

## Layout of biquad 2 (layout/culmen_bq2.tcl)

32. **Diffusion contacts too close between abutted devices.** Symptom: 293 licon.2 errors
   (KLayout and Magic) in the first OTA. Cause: the generators' guard rings are meant to
   overlap only between devices of equal height; rings of unequal height overlapped with
   their contacts off pitch. Fix: devices stand 0.7 um apart in every row, which also cleared
   hvntm.2 between neighbouring native switches.
33. **PMOS bodies unmatched in LVS.** Symptom: with the 0.7 um gap, 17 PMOS bodies were on
   separate well nets. Cause: the generators' nwells no longer met, and only the first
   device of a row has its guard ring tied to vdd. Fix: one nwell is painted under each PMOS
   row.
34. **Metal 3 near the MIMs.** Symptom: capm.11 and capm.2b_a errors at the bank units and
   above the fixed MIMs. Cause: the unit pitch left 0.8 um from a capm to the next unit's
   plate, and the channel above a MIM row started 1 um from the plates. Fix: 1.4 um between
   MIMs, the top plate's metal-3 island 1.25 um below its own plate, and a MIM row keeps its
   lift (3 um) above as well as below.
35. **Short metal-4 spines.** Symptom: met4.4a (minimum area) on the spines of the trim
   pins in the OTA, which have a single track. Fix: a spine is at least 0.8 um long.
36. **Extracted biquad 2 about 5% low in f0** (closed by item 38). Symptom: bench bq2 at code 8 reads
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
37. **Bank units after the plate swap.** Symptom: LVS failed once culmen_trimbank put each
   unit's top plate on its own switch node and every bottom plate on the shared port.
   Cause: the script still joined the units' top plates in metal 4. Fix: each unit's top
   plate leaves by its own metal-4 tab to a metal-3 island, in a lane of its own level,
   and the bottom plates are joined in metal 3 up each column and brought down once per
   column. An island between two stacked units must keep 1.2 um from the lower unit's capm
   grown by 0.14 (capm.2b_a), so the units now stand 3.8 um apart instead of 2.6.
38. **MIM double count of item 36.** Fix: every MIM, in the biquad and in the OTA, is
   drawn with ccov +2, so its metal 4 and vias cover a strip 2% of w wide (at least 0.32
   um) at the plate's left edge, and the top-plate tab leaves from that strip. With the
   floorplan unchanged, culmen_bq2.wiring_fF fell from 16,206 fF at full cover to 9,622 fF
   at ccov +5 (`signoff run signoff/culmen_bq2.toml --only pex`). The signed layout, at +2
   and with the floorplan of items 39 and 41, has 9,106 fF. The extracted wiring between
   the two plates of an integrating MIM (an to o1p, for example) is now 19 fF. With this
   and item 37, the extracted f0 at code 8 is 0.992 to 0.993 of the schematic's at every
   corner (0.95 to 0.96 in item 36).
39. **Virtual grounds on long spines.** Symptom: the metal-4 spines of ap, an, bp and bn
   were 351 to 997 um long in the GDS of the earlier script, because both amplifiers sat
   below all the rows. Fix: the cell is stacked by integrator. X1 is placed upside down at
   the bottom, so its inputs face its own rows, then come its resistors and switches, its
   two MIM rows, the second integrator's rows with r21, and X2 on top. Each bank's
   switches are in a row right under its units, so the switch nodes stay in one channel.
   The spines are now 127 to 300 um long (`make layout`), and each virtual ground carries
   132 to 188 fF of wiring in the extracted netlist of `signoff run
   signoff/culmen_bq2.toml`.
40. **Extracted Q 1.6 to 4% high.** Symptom: bench bq2 at code 8 reads Q 3.062
   extracted against 2.994 on the schematic at tt (1.023), 2.651 against 2.610 at ss_cold
   (1.016) and 4.072 against 3.916 at ff_hot (1.040), while f0 is within 1% (`signoff run
   signoff/culmen_bq2.toml`, and `signoff sim signoff/culmen_bq2.toml bq2 --schematic`).
   Cause, in two parts. First, cells/culmen_ota.spice gives each transistor as one wide
   device (M1 w=120), while the layout draws fingers (ten of w=12), and the kit's model
   bins differ. With culmen_ota's devices written as the drawn fingers (w=12 m=10 and so
   on, a hand-edited copy of the schematic deck of that run), the schematic reads Q 3.019
   at tt, 2.634 at ss_cold and 3.933 at ff_hot, and f0 0.8758, 0.7334 and 1.0371 MHz.
   Against those, the extracted Q is 1.014, 1.007 and 1.035, and f0 0.993 to 0.994.
   Second, the wiring inside the two amplifiers. As a check on hand-edited copies of the
   extracted netlist of the same run, rerun with ngspice (3.062 at tt and 4.067 at ff_hot
   unedited), deleting every capacitor on an x1_* or x2_* net brings Q to 3.025 at tt and
   3.950 at ff_hot, deleting those on the first-stage outputs x1 and x2 alone to 3.040 and
   4.001, those on the virtual grounds to 3.055 and 4.049, and all wiring to 3.017 and
   3.930. The effect is spread over many nets, so no single route carries it. Fix: the
   solver takes the shift (item 42). Writing the OTA's devices as their fingers would
   remove the first part at its source; that is not done yet.
41. **Area over budget (open).** Symptom: the block is 200.3 x 1153.3 um (0.231 mm2,
   culmen_bq2.area_um2 of `signoff run signoff/culmen_bq2.toml`) against a share of about
   0.10 mm2. Cause: the capm alone covers 0.081 mm2, and each amplifier is 179.6 x 295.9
   um. The rest is spine strips (about 21 um wide at the cell's edge and in each OTA),
   channels and the narrow rows of switches and resistors. Fix, in part: in the OTA the
   Miller banks are three units high, the output stage and the mirror share a row, the
   sense resistors are drawn in eight segments of 12 um instead of four of 24 um, and a
   MIM row keeps 0.6 um above its plates instead of 3 um (each OTA was 160.5 x 338.4 um).
   Reaching the share needs smaller capacitors or a denser amplifier.
42. **Drawn biquad 2 off its design by -0.66% in f0 and +1.12% in Q** at C_nom, tt, in the
   whole filter (bench testpath, f0 at -90 degrees and |H(f0)|/|H(0)| of its own output
   over its input, against the design figures of design/predistort.py). Cause: items 38
   to 40, what is left of the layout after the plate and cover fixes. Fix: the solver aims
   biquad 2's schematic at the targets over that shift (LAYOUT_SHIFT in
   design/predistort.py), so the drawn biquad lands on them: -0.03% in f0 and +0.05% in Q
   after one pass (rows bq2_f0_layout and bq2_q_layout), and -0.002% and -0.09% with the
   denser layout of item 43, without a new solve. The shift is measured again
   whenever the layout or the amplifier changes.
43. **Channels and spines of the drawn biquad (area, item 41 continued).** Symptom: about
   a fifth of the block's height (0.231 mm2) was routing channels. Cause: every net
   leaving a row took a track of its own across the channel, a net leaving both rows
   beside a channel took two tracks joined by a spine, the joint of the solver's two
   series segments landed in two channels, and every spine stood in the strip at the
   cell's left edge. Fix: tracks on one side of a channel share a height where their spans
   keep 1 um apart, a net on both sides has one track when its columns keep clear of the
   others, the solver's segments in series are turned over in turn, the spines of nets
   that lie in a cell's right half stand just right of the narrower rows they pass, and
   the channels keep 0.4 um from the rows (the MIM rows 1 um above their plates, so the
   capm clearance is unchanged). The OTA has five transistor rows instead of six: the
   cascode sinks beside the input pair, the sense resistors beside the Miller bank
   switches. Each amplifier is now 174.7 x 255.2 um and the block 192.8 x 1047.7 um
   (202,042 um2, -12%), with culmen_bq2.wiring_fF 8,200 (9,094 before) in `signoff run
   signoff/culmen_bq2.toml`. The virtual-ground spines are 76 um (an), 191 um (ap), 246 um
   (bn) and 245 um (bp), against 127, 246, 299 and 297 um before (`make layout`). The
   extracted bench bq2 at code 8 reads f0 0.87647, 0.73450 and 1.0372 MHz and Q 3.0314,
   2.6272 and 4.0274 at tt, ss_cold and ff_hot (0.87578, 0.73394, 1.0364 and 3.0312,
   2.6270, 4.0296 before), and in the whole filter (`signoff sim signoff/culmen.toml
   testpath --corner tt`, biquad 2 extracted) rows bq2_f0_layout and bq2_q_layout read
   -0.002% and -0.09%, so LAYOUT_SHIFT still holds. We also tried abutting MOS of one
   model, so their guard rings merge, with the OTA in four transistor rows. Each amplifier
   was 16 um shorter, but its left spine strip grew by 5 um, so the block came to 196.1 x
   1020.4 um (200,056 um2), and the abutment failed licon.2 where rings of unequal height
   touch and hvntm.2 between the native switches (598 and 252 errors in Magic), which is
   item 32 again. It was not kept. The block is still about twice its share. The rest is
   in the elements themselves: the capacitors (0.081 mm2 of capm) and a separate guard
   ring round every finger, so the share needs multi-finger devices with shared diffusion
   or smaller capacitors.

## Benches with the drawn biquad

44. **Phase margin of biquad 2's second OTA fell from 77 to 59 deg** with the denser
    layout of item 43 (bench stability, tt), while biquad 2's own f0 and Q did not move.
    Cause: the loop break of a flat extracted biquad (benches/spicerun.py, split_net) put
    the integrating bank's units on the amplifier's side, because its search crossed the
    wiring capacitance that the denser floorplan placed between a bank's switch node and
    an amplifier net. Fix: the search follows transistors and resistors only; a test case
    with such a coupling capacitor was added (tests/test_spicerun.py). The margin reads
    77.0 deg at tt and 66.7 deg at ff_hot again.

## Control logic (tb/, flow/)

45. **Every cycle counted as unknown.** Symptom: the first run of ctl_bench gave
    x_outputs = 4282, while every output printed as 0 or 1. Cause: in Icarus 13,
    `$isunknown` of a concatenation returns 1 even when every bit is known (on a single
    vector it is right). Fix: the testbench reduces the outputs with XOR and compares the
    result with `1'bx`, which catches X and Z alike.
46. **A register without a reset value passed the reset test.** Symptom: with ten left
    out of the reset branch (a trial edit of the RTL), x_outputs stayed 0. Cause: the
    testbench loaded the register before the first reset, so ten was never unknown.
    Fix: the register powers up with ld low, so that only the reset sets it. The same edit
    now gives x_outputs = 3.
47. **Both slacks read 0.** Symptom: the first flow run printed setup and hold slack of
    0.0000 ns. Cause: flow/sta.tcl formatted `sta::worst_slack_cmd`, which returns
    seconds. Fix: `report_worst_slack -digits 4`, which prints in the SDC's unit (77.32 and
    0.187 ns), and flow/ctl_figures.py requires exactly one such line for each kind.
48. **The power grid did not fit a small core.** Symptom: with a 35 x 35 um die (25 um
    core) the flow stopped in pdngen with PDN-0185, too little width for the met4
    straps. Cause: the platform's grid puts met4 and met5 straps 27 um apart from a
    13.6 um offset, whatever the block's size. Fix: flow/config.mk gives a 70 x 70 um die
    with a 60 um core, which holds the straps (25% of it is cells).

## Control logic in the whole-circuit bench

49. **Bench func passed with the logic held in reset.** Symptom: func read only the
    200 kHz gain at code 8 with the logic pins held by ideal sources, so a register stuck
    in reset, or one bridged at XSPICE's 1.0 V high level, passed (R23). Cause: the tone
    sits in the passband, where the code moves the gain by less than the ripple, and no
    figure looked at the pins or the pads. Fix: func runs culmen_ctl in Icarus through
    d_cosim, bridges its outputs at 0 and vdd, loads codes 5 and 10 in turn and reads the
    cutoff ratio, the pads and the pin levels (rows func_trim_law, func_pads,
    func_pads_skirt, func_pins). In copies of the bench run by `signoff sim` at tt,
    ss_cold and ff_hot (biquad 2 extracted), with reset held func_trim_law reads -20.2%
    and the pads -67 to -89 dB. With dac_bridge at its defaults the pins sit at
    1.0 V and func_pins reads 620 to 980 mV; the pads die at ff_hot (-54 dB, MPE on), but
    the trim switches still work at tt and ss_cold (trim ratio within 0.6% of the law),
    so the cutoff shift that the review expected at ss_cold was not seen.
50. **d_cosim hangs when Icarus finds no compiled file.** Symptom: with sim_args naming
    a missing file, ngspice printed "Unable to open input file" and "mismatched
    XSPICE/co-simulator input counts: 13/0", then waited without using the CPU. Cause:
    the co-simulator never starts, and ngspice waits for it. Fix: func compiles the RTL
    into its run folder itself and stops ngspice at the first co-simulation message, so
    the run fails at once instead of at its time-out.

## Model

51. **The model's THD read 12 dB worse than the transistors'** (bench model, tt: -53.7
    against -65.7 dBc). Cause: the tanh fitted to the OTA's whole open-loop DC sweep bent
    early to follow the slow creep of the output beyond its knee (output devices in
    triode), so it compressed 10.7% at 0.95 V where the OTA compresses 4.6%. Fix: Rapp's
    form x / (1 + |x/vsat|^knee)^(1/knee), with the gain taken from the slope through the
    crossing and the knee fitted only within 1.5 times the swing (vsat 1.54 V, knee 3.8
    at tt). The model reads -65.5 against -65.7 dBc at tt and -58.5 against -59.4 dBc at
    ss_cold. At ff_hot it still reads -61.2 against -72.2 dBc, the model being the worse
    (`signoff sim signoff/culmen.toml model` at each corner).
52. **The in-place output impedance failed its fit at ss_cold** (6.2% against 5%), while
    it fits at tt. Cause: at ss_cold the output's first pole parts from the gain's first
    pole, which the fit of Zo takes as given, and the misfit lies between 1 and 10 kHz.
    Fix: the model bench fits Zo from 10 kHz up, the band the filter works in (integ
    keeps 100 Hz for the solver).
53. **The model's transient stopped at 50 ps at ff_hot** ("timestep too small" at an
    output node of the amplifier) while its AC ran. Cause: Lo was written as a voltage
    branch with ddt of its own current, whose state ngspice did not start consistently
    from the operating point, and small changes of any parameter moved the failure.
    Fix: Lo as a gyrator, so every state of the module is a node voltage.
54. **The in-place gain fit failed at code 0 in the trim sweep** (0.060 Np at tt, 0.093 Np
    at ff_hot, against 0.05). Cause: with the least Miller capacitance the gain has a
    pole-zero doublet near 1 kHz that the four-parameter A(s) cannot follow, and the fit
    traded it for a gain 1.8% low through the filter's band. Fix: the model bench fits
    gain and Zo from 10 kHz up (0.011 and 0.024 Np at code 0). A0 is then an
    extrapolation (89.8 dB at tt, code 0, against 93.7 dB fitted from 100 Hz at code 7),
    which does not move the cutoff. The alpha error at tt, code 7, reads 0.59% against
    the solver's GBP, which is fitted from 100 Hz.
55. **The model's cutoff moved by 0.17% when the saturation's offset was taken out**
    (1.00373 against 1.00547 MHz at tt, the deck of the tt run of bench model). Cause:
    with every amplifier at x = 0 in the operating point, the derivative that OpenVAF
    compiles for pow(|x|/vsat, knee) is wrong at zero, so the small-signal gain was not
    exactly A(s). Fix: |x|/vsat + 1e-12, which gives the cutoff of the linear amplifier
    to the last digit.
56. **The planted fault bq1_cc_bits_reversed no longer applied** once biquad 1 had its
    gain steps ("patch does not apply" on cells/culmen_bq1.spice). Cause: the patch's
    context lines were the cell's old comment and wire loads, which the gain decode moved.
    Fix: the patch was made again from the current cell, with the same one-line change.
57. **Two THD periods from 20 us read 5.6 dB high on the transistors** (bench model, tt:
    -60.9 against -66.5 dBc over four periods from 40 us), while the model read the same
    in both. Cause: the transistor filter settles slowly after the tone starts; one
    period at a time reads -57.4 dBc at 15 us, -65.6 dBc at 40 us and -67.3 dBc at
    55 us. Fix: the record stays at four periods from 40 us, and the run is shortened
    by a 10 ns step instead (at most 0.004 dB against 5 ns at tt, ss_cold and ff_hot).

## Gain steps (cells/culmen_bq1.spice, benches/gain.py)

58. **The second noise analysis of one deck found no plot** ("no such plot named
    noise3"; bench gain, a .noise at each step after `alterparam` and `reset`). Cause:
    after a reset ngspice numbered the second analysis' plots noise4 and noise5, so no
    fixed name reaches the spectrum. Fix: each step's .noise runs in a deck of its own
    (about 2.5 s each).
59. **The 18 dB THD tone came out at 0.725 Vppd** rather than 0.8 (bench gain, ss_cold,
    with bench thd's 0.386 V peak scaled by 1/8). Cause: the 100 Ohm source resistance
    per side against the 18 dB step's 1 kOhm input takes 0.8 dB, which the 0 dB step's
    8 kOhm input hides. Fix: the bench reads the source-to-output gain at 200 kHz from an
    AC point of the same circuit and sets the tone for 0.4 V peak from it; the bench
    fails if the output is more than 5% off.
60. **THD at ss_cold read -54.7 dBc at 18 dB over two periods from 20 us** (held code 2),
    and -53.9 dBc at 0 dB, against -65.7 dBc once settled after about 120 us. Cause: the
    trim banks' off bits (and the cut sections) leave a node between a MIM and an off
    native switch. The operating point puts it near 0.3 V, held there by the bench's
    1 GOhm node shunts. The signal swings it by up to 0.29 V, the off switch conducts in
    subthreshold at the low peaks and pumps the node up (biquad 1's second bank, bit 0:
    from 0.35 to 0.52 V mean over 20 us), and the conduction distorts while it lasts.
    Fix: bench gain takes THD over four periods from 40 us, as bench thd does. Note that
    at ss_cold those windows still read a few dB high (-61.0 dBc at 0 dB over two periods
    from 50 us). A defined DC level for an off bit's node changes the trim bank, which
    is drawn, so it is left for the redraw.

## Mismatch benches, parked banks, gain from the source and the blocker

61. **Bench thd's output offset read up to 0.47 mV off** at a 40 ns step. Cause: the
    offset was the mean of the raw time points between the window's nearest samples,
    which keeps up to a step's worth of the tone at each end of the window. Fix:
    meas.dc_level averages the record resampled uniformly over exact whole periods
    (tests/test_meas.py holds a known answer).
62. **Most ss_cold mismatch samples of bench filter reached their operating points only
    through ngspice's transient fallback** (6 of 10 samples, up to 37 fallbacks in one
    run). Cause: the OTAs' first-stage outputs had no guess, so gmin and source stepping
    started them far from their levels, and at the slow corner with the pairs offset
    they did not arrive. Fix:
    nodesets on every OTA's first-stage outputs at vdd - 0.75 V; the operating points at
    codes 0, 2, 5, 8, 10 and 15 then converge by Newton's method over 15 process, supply
    and temperature points and ten samples at tt, ss (27 and -40 C) and ff (27 and 125 C).
63. **The model bench's integ deck and every `--schematic` run broke once the nodesets were
    merged.** Cause: the nodesets name biquad 2's nodes as the extraction flattens them
    (x1_...), while a deck that brings biquad 2 as its schematic has them under xbq2.x1.
    Fix: spicerun.environment renames them where the netlist does not bring biquad 2 flat
    (tests/test_spicerun.py holds both namings).
64. **The trim bank's tau_max was bit 0's time constant**, not the largest (bench
    trimbank). Cause: a foreach over the bits kept the first value. Fix: vecmax of the
    bits' vector.
65. **With the Miller banks parked on x1, the OTA's open-loop swing fell from 1.71 to
    1.11 Vpp differential** (bench ota, tt), and the model's saturation fit of it
    (vsat 0.917) put the model's THD at -51 dBc. Cause: the switches sat at m, between
    the Miller capacitor and its zero resistor, which follows the output, and an off
    native switch there leaks (272 nA at the peaks) into the parked bank. Fix: the banks turned round, the switches
    at x1 (the first-stage output, which barely moves) and the park on m; the layout's LVS
    follows the swap.
66. **Bench func read the gain step as 12.37 dB** (10 against 00 from the pins) once the
    branches were sized from the source. Cause: with source plus input resistance halving
    at each step, the step at the pins is larger than 6.02 dB per bit by design. Fix: func
    and gain take the step from the source's EMF, as the specification's gain does.
67. **A 5 MHz blocker at the 18 dB step's own full-scale input moved the wanted tone by
    0.541 dB at tt and 0.596 dB at ss_cold** (bench blocker, row blocker_change within
    0.5 dB), after the parking. Cause: at 18 dB a third of C1 is cut and the input sees
    about 1 kOhm, so the first OTA's loop gain at 5 MHz falls below 1 and its virtual
    grounds swing. Fix: the first OTA's bias is raised 1.5 times from step 10 by a
    half-size constant-gm copy (its GBP 13.78 to 19.29 MHz), so less of C1 is cut
    (sections 7.9, 11.6, 33.9% of C1); the blocker then moves the tone by at most
    0.212 dB at tt. Tried: a boost of 2 from step 10 asks sections of 7.9, 6.1 and
    23.5%, which do not nest (the 10 step would put back part of the 01 step's cut);
    a boost from step 01 asks a negative first section (-2%).
68. **DRC of biquad 2 failed once the banks' park PMOS were drawn** (hvi.5 and met1.6).
    Cause: each PMOS's nwell stood closer than 0.75 um to the native switches' HV
    implant, and the metal-1 pad on a 0.35 um gate's contact was below the minimum area.
    Fix: a 0.75 um spacer between the nwell and the switch row, and the pad extended for
    gates shorter than 0.5 um.
69. **The parked banks moved biquad 2's drawing off its design** (bench testpath, tt,
    code 7, extracted): f0 -0.067% and Q +0.57% against the solver's model of the
    schematic. Fix: a second factor in the solver's LAYOUT_SHIFT; afterwards f0 reads
    -0.014% and Q +0.020% from the design.
70. **The model bench could not fit the OTA's saturation at tt** ("the saturation does
    not fit the transfer", error 0.034, p 2.71; one run of `signoff run
    signoff/culmen.toml`). The open-loop transfer had a shoulder: its gain fell about
    fourfold once the output passed 0.92 Vppd differential, then rose on to 1.71 V.
    Cause: the Miller banks' park PMOS were lvt. With an output side near 0.44 V, the
    off native switch (gate at 0) conducts from x1, and the lvt park, still on at 0.44 V
    of source, closed a DC path from x1 through the off unit's node to m and the output.
    Fix: a standard-Vt park, whose higher |Vt| lets go before the native switch turns
    on; the transfer then fits as before the parking (vsat 1.538 V, p 3.80 with a W 1
    park, against 1.539 V and 3.80 with the unparked cells, tt, the deck of bench model),
    and bench model meets its rows at the three corners with the W 2 park of item 71.
    The C1 sections' parks changed too.
71. **The standard-Vt park of W 1 settled an off unit of bit 3 in 1264 ns at ss_cold**
    (row trimbank_park_settle, at most 1000 ns). Cause: the gate drive left at
    0.9 V of source. Fix: W 2 (773 ns at ss_cold, 272 ns at ff_hot).
72. **A whole `signoff run signoff/culmen.toml` took 63 min** (2727 s of rows and
    1075 s of planted faults on 8 cores), against CI's 60. Cause: bench func's record
    grew to 204.5 us with the trim load and the down-steps, some 11 minutes a run under
    load, and the glitch row ran it over 10 mismatch samples; the fault on the logic
    pins ran it again at every corner. Fix: bench glitch, a 20.5 us record of the same
    circuit and register (code 10 loaded, steps 00 to 11 and back with no signal, the
    pins read before each change), which takes about 35 s at tt; the glitch rows and the
    pins fault read it.
73. **Bench blocker had not finished after its 10 minutes at tt** in that run, where it
    ran beside every other bench: eleven 30 us transients at a 5 ns step, one after the
    other. Fix: 30 minutes for the bench.
74. **The glitch over mismatch read 11.5 mV at tt sample 2** (row func_glitch_mismatch,
    at most 10 mV; the other nine samples 0.56 to 6.46 mV), in the same run and in bench
    glitch. Cause: the output offset's DC shift between steps 00 and 11 (design review
    R33): biquad 1's first-OTA offset reaches the output about 3.5 times more at 18 dB.
    With the first OTA's bias boost held off the sample reads 11.63 mV, so the boost is
    not the cause; the samples differ from run G's because the netlist's devices, and so
    the draw, changed. Not fixed here: lowering that offset by area is the mismatch-yield
    step (R33, R36), and the row is listed unmet in signoff/pending. Operating points of
    sample 2's circuit (the header and cells of its glitch run, the pins held at code 10
    by the bench environment, steps 00 to 11 each in turn) put 1.69 mV across the first
    OTA's inputs at every step and 0.54 mV across the second's, and the output offset at
    5.35, 7.02, 10.26 and 16.82 mV: the first OTA's own offset, raised by the noise
    gain that the branches add at each step. On a copy of the tree whose biquad 1 first OTA had
    an input pair of twice the area (W 240, L 1; the solver not rerun, so only the
    offsets are meaningful), sample 2's first OTA held 1.22 mV and bench glitch read
    0.46 to 8.30 mV over the same 10 samples at tt (`signoff sim signoff/culmen.toml
    glitch --corner tt --samples 10` there): the pair sets most of that offset.
75. **The clean-clone CI took 4549 s** (run H's configuration), against CI's 60 minutes;
    signoff's spec check alone took 3094 to 3185 s. Cause, from the run folders' times:
    signoff starts the runs in the order of the rows, the specification's rows first,
    so bench blocker (whose rows came last) started at 1909 s of the spec check and ran
    its eleven 30 us records one after another for some 1150 s a corner, while for the
    last 1000 s nothing else ran. The planted faults run side by side with one core
    each (8 cores over 6 faults), so the fault on the gain decode ran bench gain's nine
    conditions in a row (about 140 s each at tt alone), and the fault on the Miller
    bits ran bench model's three corners in a row. Rows with no temperature of their
    own (trim_code, trim_residual, gain_thd_18db; cutoff_cnom and noise_budget_tt at tt)
    ran benches filter and gain once more at each corner's own temperature, a run that
    the rows at -40, 27 and 125 C already make. Fix: bench blocker runs its records four
    at a time (7 min at tt alone, against about 15; the same figures, +0.212 and +1.464 dB
    at tt); the gain and blocker rows stand first among the project's; the two faults are
    aimed at short benches, steps (the four steps at code 8, one AC point each; the
    crossed decode reads +6.04 dB at ss_cold) and alpha (the in-place fits alone, about
    60 s at tt; the reversed bits read 23.9% at tt), and tails (bench startup's operating
    point alone, for the tail fault: 14.4 to 56.0% over the corners); the rows without
    temperatures take those of the filter's and gain's rows, which give the same runs;
    and bench func lost its no-signal steps, which bench glitch judges (185.5 us of
    record against 204.5). The clean-clone CI then took 2732 s: spec check 2408 s,
    planted faults 162 s (run I).
76. **`make thd-long` left no figures with the parked banks**: the transistors' 1 ms
    record did not end within 2400 s while `make crossings` and `make trim-sweep` ran
    beside it, nor within 3600 s (the limit raised) beside the trim sweep alone; before
    the parking it took 1322 to 2059 s. Not fixed: doc/thd_long.md still holds the
    earlier run, and the datasheet says so. The trim sweep was rerun (run S, with the
    parked banks) after its ss_cold corner had first passed its 15 minutes in the same
    crowded run; with 30 minutes it ended.


## Offset at every step (cells/culmen_ota_lo.spice)

77. **The glitch over mismatch of item 74, fixed.** The sensitivity run (benches/
    sensitivity.py, `make sensitivity`, on the circuit with culmen_ota in all four
    places) put 94.2% of the shift's variance in biquad 1's first OTA's input pair, and
    3.1% and 2.7% in its first-stage loads and injection sources; it predicted sigmas of
    2.67 mV at step 00 (bench offset's 100 samples read 2.78 mV in run I), 7.22 mV at 11
    and 5.02 mV for the shift. Fix: that OTA is culmen_ota_lo, whose pair is 240/2
    instead of 120/1 (the same W/L and current, so the same gm), and biquad 1 is refitted
    (bench integ) and solved again. Its input capacitance rises from 0.74 to 2.63 pF and
    its fitted second pole falls from 45 to 25 MHz, and the solver takes both. Afterwards
    the run predicts 2.10, 4.21 and 2.72 mV (doc/sensitivity.md), and bench offset reads
    2.09 and 4.35 mV at steps 00 and 11 and a shift of mean 0.29 mV and sigma 2.77 mV over
    its 100 samples at tt. Bench glitch reads 0.38 to 6.25 mV over its 10 samples (11.54
    mV before), and the first OTA's phase margin is 84.2 degrees at tt (bench stability).
    All of these are `signoff sim signoff/culmen.toml BENCH --corner tt`, biquad 2
    extracted.
78. **Biquad 1's amplifier fits at the 0 dB step predated the parked banks.** The refit
    of item 77 read biquad 1's second OTA at GBP 13.78 MHz, fz 25.1 MHz and fp2 45.3 MHz,
    where the solver held 13.70, 23.8 and 41.9 MHz from before the Miller banks were
    parked (R32); the step fits had been taken after the parking and agreed with the new
    reading. Cause: the refit after the parking covered the gain steps alone. Fix: both of
    biquad 1's amplifiers take the new fit. Biquad 2's fits stay as they were, because
    biquad 2 is drawn from the values they gave and meets its rows (its testpath rows at
    tt read f0 -0.015% and Q +0.030% from the design).
79. **Benches alpha and model fell back to a transient operating point at ss_cold** (rows
    op_fallbacks_alpha and op_fallbacks_model, 1 against 0, in the first clean-clone CI
    run with culmen_ota_lo). Cause: bench integ's deck, which both run, probes biquad 1's
    first OTA at its pins, and with the bias boost on (steps 10 and 11) its Newton
    stepping failed from the environment's guess, which holds every OTA's tt levels;
    the new first OTA sits 60 to 100 mV below them there (d1 0.56 V, s 0.31 V). The
    environment's own benches converged. Fix: bench integ guesses that OTA's boosted
    ss_cold levels. Operating points of the integ deck at every step and corner
    converge directly with that guess and with guesses 20 mV either side of it, and
    bench alpha reads no fallback at the three corners.

## T switches, the constant-gm core and the ripple's centre (revision 6)

80. **THD at a low held code missed its budget hot and fast, and bench thd could not show
    it.** At ff_hot, 125 C, with biquad 2 extracted, code 0 read -54.9 dBc at step 00 and
    -54.1 dBc at step 11 against the -56 dBc budget, while bench thd ran at code 8 alone.
    Cause: an off bit's single native switch conducted once its parked node fell to the
    signal's low peak, so each off unit became a nonlinear path into the virtual ground.
    Fix: every bank bit and every section of C1 switches through a native T whose
    midpoint a small native holds at vcm while the bit is off. Bench thd now holds the
    code that the trim search finds, and bench thd_ends forces codes 0 and 15 in both
    words at steps 00 and 11, at -40 and 125 C (row thd_trim_ends). On the schematic its
    worst is -66.5 dBc (ss_cold, -40 C) and -70.0 dBc at ff_hot, 125 C. With each hold
    returned to bot instead of vcm (the planted fault trimbank_hold_on_bot, which leaves
    the T's outer half alone across the off bit), code 0 reads -50.3 dBc at ff_hot, 125 C.

81. **Scaling biquad 2's RQ moved its Q about 1.44 times as far.** Symptom: with RQ at
    0.976 and 1.058 of its solved value (factors 0.96 and 1.04 times the layout shift of
    1.0169), biquad 2's Q in the whole filter read 5.7% below and 5.9% above its value at
    1.0169 (`signoff sim design/ripple_v.toml ripple_v --corner tt`, schematic). A sweep
    labelled by its RQ factor would have understated every point's move in Q 1.44 times
    and applied the layout shift as 2.4% of Q rather than 1.7%. Cause: Q is proportional to RQ only with ideal
    amplifiers; here the amplifiers lift the prototype's Q_hat of 1.87 to 2.94, and a
    relative change of RQ reaches Q multiplied by about 1.44 (the solver's model agrees).
    Fix: each point's RQ scale comes from the solver's model, and the table reads the
    relative Q from biquad 2's measured Q at tt.
82. **The sensitivity run's AC batches were killed for memory.** With the T switches in
    every bank, `make sensitivity`'s Q part ended with ngspice exiting -9 at both
    corners; the kernel log showed each of its four batches at 4 to 6 GB when it was
    killed. Cause: each batch runs one AC analysis per element in one ngspice, and every
    analysis's plot stayed in memory. Fix: the deck destroys its plots after writing each
    record, and a batch now stays under 0.5 GB.
83. **The drawn biquad 2 held its Q 0.92% above the design once the banks took the T
    switches.** Symptom: with the new drawing and the layout shift of the parked banks,
    bench testpath at tt read biquad 2's f0 -0.05% and Q +0.92% against the design at
    C_nom (`signoff sim signoff/culmen.toml testpath --corner tt`, biquad 2 extracted).
    Cause: each bit's T adds a midpoint and twice the switch diffusion on the virtual
    ground's side, and the routing of the hold, inverter and vcm adds capacitance that the
    schematic does not hold. Fix: the solver takes a third factor in its layout shift;
    solved and drawn again, the same bench reads f0 -0.035% and Q +0.027%.
84. **`make thd-long` was not rerun on the circuit with the T switches.** Its transistor
    record of 1 ms took more than 3600 s with the parked banks (item 76), and the banks
    now hold more devices; the run did not fit beside the sign-off and crossing runs of
    this state. doc/thd_long.md still holds the run from before the parking, and the
    datasheet says so. Not fixed.
85. **Bench func did not end within its 20 minutes at tt and ss_cold** in the first
    clean-clone CI run of the T switches, which shared the machine with six crossing runs.
    Cause: the holds, inverters and midpoints of 22 banks lengthen its 185 us record of
    the whole circuit, and the crossings took a share of every core. Fix: the bench is
    given 40 minutes. Alone on the machine, `signoff sim signoff/culmen.toml func --corner
    tt` took 6.5 minutes and met every func row, and ss_cold and ff_hot together took 6.8
    minutes with every row met; a clean-clone run with the 40 minutes was not made.
86. **The in-place fit of biquad 1's first OTA fails at ff_hot.** Benches model and alpha,
    and bench integ at ff_hot, stop with "the amplifier model does not fit the response":
    culmen_ota_lo at the 0 dB step leaves 0.0566 Np of error over 100 Hz to 20 MHz
    against the fit's 0.05 Np bound (at steps 10 and 11, with its boost, 0.016 Np; the
    other three OTAs 0.033 Np). Before the T switches the same fit held. Cause not traced
    yet: the Miller bank's T adds a midpoint node at x1's side, a pole-zero pair near the
    second pole that the fit's single zero and second pole do not follow at the fast
    corner. Not fixed: the rows are listed in signoff/pending. In run X (README) benches
    model and alpha read 0.0614 Np at ff_hot; what moved the figure from 0.0566 Np is not
    traced.
87. **Planted fault trimbank_hold_on_bot could not run in the sign-off copy.** The patch
    returns every hold to bot; layout/culmen_bq2.tcl refuses such a bank ("H0 is neither a
    T switch, a midpoint hold, an inverter nor a park device"), so the patched copy's
    biquad 2 extracts without its named nets and bench thd_ends stops on its nodesets.
    On the schematic the fault reads -50.3 dBc at ff_hot, 125 C, against -56 dBc. Not
    fixed: listed in signoff/pending until the fault is aimed where the drawing takes it.
88. **Bench func gave no value in clean-clone CI runs on a slower host.** Symptom: on an
    8-core host where pytest alone takes 85 s (36 s in run X), two clean-clone runs of run
    X's circuits and benches took 6924 and 5524 s. Bench func's ngspice stopped after 1500
    s at tt, ss_cold and ff_hot in the first and at ff_hot in the second (tt and ss_cold
    ended and met their rows), so those rows gave no value and signoff/culmen.toml ended
    SIGNOFF FAIL. Bench glitch's record at tt took 105 s there, against about 35 s in the
    README. Cause: the host runs about 2.4 to 3 times slower, and the 40 minutes of item
    85 never reach the ngspice run: benches/func.py calls benches/spicerun.py's run with
    its default time-out of 1500 s. In the second run the trim search of
    benches/filter.py, run once in each of 111 bench runs, took 12,709 of the 39,276
    seconds of the spec check's bench runs added together: it stepped the code by
    alterparam and reset, and each reset parses the netlist again. Fix: benches/func.py
    gives ngspice 48 minutes, inside the bench's 50 in signoff/culmen.toml; the search
    steps the code by altering the word sources and parses once. `signoff sim
    signoff/culmen.toml filter --corner tt` with that search printed the same search table
    and the same figures, in all 34 of its runs (command logs equal to the second run's).
    A third clean-clone run on that host, with this fix, took 7386 s and met 112 of 119
    spec items in 6848 s: bench func ended at every corner (its ngspice runs took 1384,
    1532 and 1380 s at tt, ss_cold and ff_hot) and met its rows, and every figure in
    spec/values.csv equals the second run's where both have one; but bench blocker did not
    end within its 30 minutes at ss_cold (1793 s at tt, 1767 s at ff_hot), and bench gain
    took 1193 of its 1200 s at tt, -40 C. Fix: patience = 2 in signoff/culmen.toml doubles
    every time-out; and the search reads both gains from one sweep (ac lin 3 from 100 kHz
    to the target), so one operating point a code instead of two. The new search deck at
    tt (on the third run's header and cells), run beside the second run's deck on that
    otherwise idle host, took 32 s against 163 s and printed all 32 gains of its table
    with the same digits. With patience 2, `signoff sim signoff/culmen.toml blocker
    --corner ss_cold` (before the one-sweep search) ended in 546 s beside the sign-off of
    culmen_bq2 and pytest, blocker_change 0.18688 dB as in the second run. `signoff sim
    signoff/culmen.toml filter power --corner ff_hot` with the one-sweep search printed
    command logs equal to the third run's at -40, 27 and 125 C (code 14) and for bench
    power, and `signoff sim signoff/culmen.toml gain thd --corner tt` command logs equal
    to that run's in all 24 runs, 10 mismatch samples of each bench among them. No
    clean-clone CI run was made of these last fixes. CI time on that host stays listed as
    ci_time in signoff/pending.
