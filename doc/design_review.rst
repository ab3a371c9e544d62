Design review
=============

The plan of CULMEN was reviewed before the first circuit was built (R1 to R9) and read a
second time (R10, R11); the first circuit was then reviewed against its netlists, its
benches and its sign-off run (R12 to R23). Each row gives the failing case that was
shown, how severe it is, the fix (or the reason for none) and the test or run that now
covers it, with its result.

Severity: **high** breaks a binding row or the product's function, **medium** leaves a
row without margin or without evidence, **low** concerns the record or the style.

Figures come from these runs. Unless a row says otherwise they are from ngspice with
biquad 2 extracted from its layout (capacitance) and every other block as its schematic.

- **run A**: ``signoff run signoff/culmen.toml`` at tt (1.8 V, 27 C), ss_cold (ss,
  1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C); the filter's
  rows also at -40, 27 and 125 C at each corner; 10 fixed-seed mismatch samples at tt.
  Its last run, with the model, the logic and func with the logic in the loop, ended
  SIGNOFF PASS and repeated the figures of runs E and M to the digits given here.
- **run B**: ``signoff run signoff/culmen_bq2.toml`` (biquad 2 drawn: DRC, LVS, its own
  bench at the three corners, the layout fault).
- **run C**: ``make crossings`` (doc/crossings.md): the block, filter, stability and
  start-up benches at six crossings of process, supply, temperature and passives.
- **run K**: ``make crossings`` again, with the parked banks, the branches from the
  source and the benches gain, steps and blocker (doc/crossings.md now holds it).
- **run D**: ``make noise-table`` (doc/noise_ss_cold_125.md), schematic.
- **run E**: ``signoff sim signoff/culmen.toml func`` at tt, ss_cold and ff_hot, one run
  a corner (bench func with culmen_ctl in Icarus), and the same bench in copies with
  dac_bridge at its defaults and with reset held.
- **run M**: ``signoff sim signoff/culmen.toml model --corner C`` for C = tt, ss_cold and
  ff_hot (bench model: the transistor filter against the Verilog-A model at the held code).

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 18 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - Resistor noise alone exceeds 120 uVrms at 25-30 kOhm (135 uV at 125 C, up to 158 uV at high R).
     - high
     - Noise budgeted at ss, high R, 125 C; biquad 1 at 12 kOhm, biquad 2 at 8 kOhm.
     - Row noise at -40/27/125 C at every corner (run A); per-contributor table (run D).
     - Met: noise at most 100.7 uVrms (ss_cold, 125 C), 76.2 at tt, 27 C (run A). Resistors carry about 64% of the noise power and the OTAs 35% (run D).
   * - R2
     - A degenerated input pair cannot meet noise within the power limit; GBP must track RC.
     - high
     - Constant-gm core with a res_high_po Rb sets the input-pair tails; undegenerated lvt pair; Miller bank on the trim word.
     - Rows ota_gbprc_c0/c8/c15 (GBP x R x C within 7% of tt code 8) at every corner (run A) and at the crossings (run C).
     - Met at the corners: GBP x R x C 0.957 to 1.005 over codes 0, 8, 15 (run A). Missed at one crossing: 0.926 at code 15 at ff, 1.62 V, 125 C against 0.93 (run C; 0.924 in run K); the filter meets every row there (doc/failures.md, item 31).
   * - R3
     - The trim search was one-sided and used the wrong -3 dB reference (up to +5.2% at code 0).
     - high
     - Decision against the 100 kHz gain less 2.59 dB; the nearer of codes n and n+1, now by interpolated cutoff (R14).
     - Unit tests of the search in tests/test_meas.py; bench filter prints code and fc27_mhz (run A).
     - Tests pass. Held codes 7 (tt), 2 (ss_cold), 14 (ff_hot); cutoff 0.942 to 1.053 MHz over the corners and temperatures (run A).
   * - R4
     - The test path could not read biquad 2 (the pads carry H1 H2), and the buffer's phase lag cost 1.3-1.6% of f0.
     - high
     - Biquad 2 read as T(tsel 1)/T(tsel 0); buffer lag at most 0.6 deg at 0.55 MHz.
     - Bench testpath at every corner and 10 samples; row buffer_phase (run A).
     - Met: f0 and Q errors at most 0.33% and 0.57% (biquad 1), 0.005% and 0.036% (biquad 2), over the corners and 10 samples; buffer lag at most 0.26 deg (run A).
   * - R5
     - Switches near 0.9 V have no gate drive at ss, -40 C, 1.62 V.
     - high
     - Native nfet_03v3_nvt switches at the virtual grounds; the mux a transmission gate (R20).
     - Rows trimbank_ron_msb, trimbank_tau, tmux_ron at every corner (run A) and at the crossings (run C).
     - Met: trim MSB switch at most 89 Ohm, Ron x C at most 0.54 ns; mux at most 212 Ohm over 0.5-1.3 V (run A); at the crossings 130 Ohm and 290 Ohm (ss, 1.62 V, 125 C) (run C).
   * - R6
     - Phase margin was budgeted at nominal but is tested at ff, 125 C, code 0.
     - high
     - OTA sized at the worst corner and code; CM loop on the output stage.
     - Bench stability at codes 0 and 15, every corner, loop gains in place (biquad 2 broken in its extracted netlist) (run A).
     - Met: DM margin at least 66.7 deg (biquad 2's second OTA, ff_hot, extracted), CM margin at least 98.8 deg (run A).
   * - R7
     - A common-mode latch at the supply ramp.
     - high
     - CMFB on the output stage that can pull every output off a rail; bleeds keep stage 2 alive.
     - Bench startup: outputs preset to 0 and to vdd, vcm early and late, every corner (run A) and the crossings (run C).
     - Met: settle at most 11.47 us over the corners (run A) and 11.56 us over the crossings (run C).
   * - R8
     - Nodes one Vgs below 0.9 V run out of headroom at ss, -40 C.
     - medium
     - lvt input and CMFB pairs; native follower in the pad buffer.
     - Rows ota_headroom and buffer_headroom (least Vds - Vdsat at least 50 mV) at every corner (run A) and at the crossings (run C).
     - Met: OTA at least 126 mV, buffer at least 181 mV over the corners (run A); OTA 106 mV at ss, 1.62 V, 125 C (run C).
   * - R9
     - Area and work beyond their budgets.
     - medium
     - Area budget 0.25 mm2; an ordered plan with the open parts listed in signoff/pending.
     - culmen_bq2.area_um2 (run B).
     - Not met on area: biquad 2 alone is 0.202 mm2 against about 0.10 mm2 of the 0.25 mm2 budget, of which 0.081 mm2 is MIM plate (run B; doc/failures.md, items 41 and 43). The plan's order is kept and the open parts are listed.
   * - R10
     - The start-up bench passed with the constant-gm core dead.
     - high
     - Case core0 and a settle time that includes every input-pair tail.
     - Row startup_core_dead (run A).
     - Met: 8.5 to 9.1 us (run A).
   * - R11
     - The biquads' ports could not carry the constant-gm currents to the OTAs.
     - high
     - ibg1 and ibg2 on the biquads, sourced by culmen_bias.
     - Row ibg_tracking; planted fault bq2_tail_from_ib (run A, faults).
     - Met: at most 0.43% (run A). The planted fault, now at the top level (biquad 2's ibg1 pin on ib3), is caught (run A, faults).
   * - R12
     - Noise 118.9 uVrms at ss_cold, 125 C against 120, and 85.8 at tt against the 80 stretch.
     - high
     - DC gain split 1.5/0.667 between the biquads, carried by the solver (R12 raised, Rin kept).
     - Rows noise_budget (108 uV, every corner and temperature) and noise_budget_tt (80 uV) (run A); crossings (run C); run D.
     - Met: at most 100.7 uVrms at every corner and temperature, 76.2 at tt; power 2.81 mW (run A); at most 99.6 uVrms at the crossings (run C).
   * - R13
     - The held codes reached 2 and 15, the ends of the bank.
     - medium
     - C(code) = (0.678 + 0.046 code) C_nom, the Miller bank alike, so C_nom is code 7.
     - Row trim_code (1 to 14) at every corner (run A) and the crossings (run C).
     - Met: held codes 2 to 14 at the corners (run A) and at the crossings (run C).
   * - R14
     - The 6% cutoff stretch rested on luck: a "nearer by dB" decision and an uncentred 27 C target.
     - medium
     - The search keeps n or n+1 by interpolated cutoff; the 27 C target 1.0146 MHz sits at the centre of the measured drift.
     - Row trim_residual (3%) and the stretch row cutoff_6pct (run A, run C); analysis in doc/failures.md, item 28.
     - Residual -2.0% to +1.6% (run A). The 6% stretch is met at the three corners (0.942 MHz at ff_hot, 125 C) and missed at one crossing; the analysis is in doc/failures.md, item 28.
   * - R15
     - Operating points were reached by ngspice's transient fallback.
     - medium
     - Nodesets on each OTA's ground-referenced inner nodes (by extracted names in biquad 2), none on the banks' floating nodes.
     - Rows op_fallbacks_* on every bench, every corner, and with 10 samples (run A); crossings (run C).
     - Met: no fallback in any bench, corner, sample or crossing (run A, run C).
   * - R16
     - Mismatch covered THD and offset only.
     - medium
     - The filter bench (search, cutoff, ripple, noise) and testpath run 10 fixed-seed samples.
     - Rows *_mismatch (run A).
     - Met: over 10 samples cutoff 0.997 to 1.010 MHz, ripple at most 0.88 dB, noise at most 76.8 uVrms, test-path errors at most 0.35% (run A).
   * - R17
     - The review's block evidence (GBP tracking, switch Ron, headroom) was outside CI.
     - medium
     - Rows on the block decks at every corner.
     - Rows ota_*, buffer_*, trimbank_*, tmux_ron (run A).
     - Met at every corner (run A) and at every crossing but the GBP tracking miss of R2 (run C).
   * - R18
     - Biquad 2 extracted alone detunes it from biquad 1 (one LSB of shift costs up to 0.3 dB of ripple).
     - high
     - Drawn with matching; MIM top plates on the virtual grounds and reduced top-plate contact cover; the solver aims biquad 2 past its measured layout shift.
     - Rows bq2_f0_layout and bq2_q_layout (extracted against the design figures, 1%) and the ripple row with biquad 2 extracted (run A); run B.
     - Met: biquad 2 extracted against its design at C_nom, tt: f0 -0.002%, Q -0.09%; ripple at most 0.78 dB over the corners and 0.88 dB over the samples with biquad 2 extracted (run A). Against its own schematic, the drawn biquad's f0 is 0.992-0.993 and its Q 1.016-1.040 of the schematic's at code 8 (run B; doc/failures.md, items 38-42).
   * - R19
     - The review table was docs/review.md and the cells opened with long headers and history.
     - low
     - This table; cells in the house style; history in doc/failures.md.
     - Reading.
     - Done: cells open with one line and carry labels and one-line reasons; ports are in the README's cell table.
   * - R20
     - The specification's mux is a transmission gate; native NMOS alone rose to 282 Ohm at 1.1 V.
     - medium
     - Native NMOS in parallel with an lvt PMOS, each with its own gate drive.
     - Bench tmux prints Ron over 0.5-1.3 V at every corner; row tmux_ron; testpath (run A).
     - Met: Ron 152-212 Ohm over the channel range at the corners; test-path rows met (run A).
   * - R21
     - A gain split overloads biquad 1 and its THD.
     - medium
     - G1 = 1.5 (not 2); THD budget -56 dBc including mismatch.
     - Rows thd_budget, thd_budget_mismatch and bq1_drive (biquad 1's peak output current against its stage-2 bias) (run A).
     - Met: THD at most -63.2 dBc, worst sample -65.1 dBc; biquad 1's second OTA peaks at 0.55 of its stage-2 bias at ss_cold (run A).
   * - R22
     - The single-pole predistortion missed the transistors by 4.4%, hidden by one code of trim.
     - high
     - Each OTA fitted in place as a two-port (bench integ) and the solver places the poles of each biquad's nodal equations.
     - Row cutoff_cnom (cutoff at C_nom, 27 C, 1.8 V, within 1.5% of 1.00 MHz at tt) (run A); rows model_cutoff and model_alpha (run M), with the planted fault bq1_cc_bits_reversed; model_alpha is read from bench alpha (the search and the in-place fits alone, the same fits as bench model's) since the fault got a short bench (doc/failures.md, item 75).
     - Met: 1.0018 MHz at tt (run A). The model built on the fitted amplifiers misses the transistors' cutoff by 0.37%, 0.45% and 0.51% at tt, ss_cold and ff_hot, and the worst in-place alpha error is 0.59%, 4.22% and 2.42% (run M). The planted fault fails model_alpha at 23.9%, 14.5% and 35.1%.
   * - R23
     - Logic bridged at XSPICE defaults would drive the pins at 1.0 V, unseen by func.
     - high
     - Bench func runs culmen_ctl in Icarus (d_cosim), bridges it at 0 and vdd with 1 ns edges into the 1 kOhm pins, loads codes 5 and 10 after reset (tsel 1, ten 1) and fails on any co-simulation message; fault func_pins_at_1v0 puts the pins at 1.0 V.
     - Rows function_tt, function, func_trim_law (cutoff ratio of the two codes against the trim law, 2%), func_pins (50 mV), func_pads and func_pads_skirt (pads against the output, -3 to 0 dB) (run E).
     - Met: gain 0.27-0.57 dB, cutoff ratio -0.81% to -0.20% off the law, pins within 2 uV of the rails, pads -1.40 to -1.63 dB at 200 kHz (run E). With reset held, func_trim_law (-20.2%), func_pins and both pad rows fail at every corner; with dac_bridge at its defaults, func_pins fails at every corner (620-980 mV) and the pad rows at ff_hot, while the trims still switch (run E; doc/failures.md, item 49).

Review of the built specification (revision 4)
----------------------------------------------

R24 to R31 came from a review of the signed-off design and of revision 4 of the plan.
Figures below are from **run G** (``signoff run signoff/culmen.toml`` with the gain steps,
before the first-stage nodesets were merged; schematic, biquad 2 extracted), whose only
misses were the three op_fallbacks mismatch rows at tt sample 2 that R30 covers, and from
the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 18 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R24
     - The drawn biquad 2 is twice its area share (202,042 um2).
     - medium
     - Stacked MIM pairs over the devices, multi-finger devices under one ring per group.
     - Area rows of the compact redraw.
     - Open: the redraw is not built (signoff/pending, layout_compact_redraw).
   * - R25
     - Schematic and layout use different model bins.
     - medium
     - The schematic writes each device as drawn.
     - Drawn f0 and Q within 1% of the schematic's.
     - Open: left for the redraw (signoff/pending).
   * - R26
     - The virtual grounds of biquad 2 are not symmetric (about 45 fF per pair).
     - medium
     - Mirror-image routing of the two sides.
     - Virtual-ground imbalance row within 10%.
     - Open: left for the redraw (signoff/pending).
   * - R27
     - Gain steps at the input resistor move biquad 1's poles (0.4615 MHz, Q 0.825 at 18 dB uncompensated).
     - high
     - Switched branches of 1, 1, 2, 4 units with proportional native switches; sections of C1 that follow the trim law, cut off from their step up, sized by the solver with OTA 1 fitted at each step (8.2, 24.6, 57.9% of C1).
     - Solver tests of the review's case (0.5502 MHz/Q 0.697, 0.4615/0.825, 0.5438/0.6969) and of a refused step; rows gain_step_err (also over 10 samples), gain_fc_shift, gain_ripple, gain_noise_18db, gain_thd_18db, op_fallbacks_gain at every corner and -40/27/125 C; pm_bq1_int1_18db, pm_bq1_int2_18db; func_gain_step, func_step_settle, func_glitch (and over 10 samples); model_cutoff_18db; fault bq1_gain_decode_crossed.
     - Met (run G): step error at most 0.012 dB (0.044 dB over 10 samples), cutoff shift at most 0.051%, ripple at most 0.75 dB, noise at 18 dB at most 19.3 uVrms, THD at 18 dB at most -61.5 dBc (ss_cold), phase margins at 18 dB at least 82.1 deg, func step 11.96 to 12.02 dB, settling at most 3.5 us, glitch at most 0.11 mV nominal and 7.2 mV worst of 10 samples, model at 18 dB within 0.49%. The planted decode fault reads -6.02 dB.
   * - R28
     - Halving Rb does not double the loaded GBP for a second band.
     - medium
     - Band 2 at constant current density with twins.
     - GBP x R x C rows in band 2.
     - Open: band 2 is not built (signoff/pending, band2).
   * - R29
     - CI time grows past its limit with every drawn block and mode.
     - medium
     - Transient steps of 10 ns in the model and THD records where the figures hold (within 0.004 dB of 5 ns), faults on the shorter benches, one search per corner feeding every gain step.
     - Clean-clone CI time in the README.
     - Met: the clean-clone CI run took 19 min 41 s on 8 cores with both configurations at SIGNOFF PASS. Two periods from 20 us do not hold (doc/failures.md, items 57 and 60), so the THD windows stay at four periods from 40 us.
   * - R30
     - Operating points fall back under mismatch at ss_cold.
     - medium
     - Nodesets for every OTA's first-stage outputs at vdd - 0.75 V.
     - Rows op_fallbacks_*_mismatch at tt and the filter's cutoff, ripple and op_fallbacks over 10 samples at ss_cold.
     - Met after the nodesets: 0 fallbacks over 10 samples of filter, thd and testpath at tt and of filter at ss_cold; ripple at ss_cold at most 0.977 dB over 10 samples (``signoff sim ... --samples 10``, schematic, biquad 2 extracted). Run G, without them, fell back 36 times at tt sample 2.
   * - R31
     - Mismatch figures from 10 samples at one corner are not datasheet figures.
     - medium
     - Bench offset: the whole filter's operating point over 100 samples; benches/offset_bounds.py gives the sigma's 95% chi-square bounds.
     - Rows offset_sigma (100 samples, at most 5 mV) and op_fallbacks_offset; the sample count stands beside every mismatch figure in the datasheet.
     - Met: sigma 2.83 mV over 100 samples at tt, 95% bounds 2.48 to 3.29 mV (clean-clone CI run); 1.78 mV over bench thd's 10 samples.

Review of the gain steps (R32 to R37)
-------------------------------------

R32 to R37 came from a review of the landed gain steps. Figures below are from **run H**
(``signoff run signoff/culmen.toml`` as the clean-clone CI run makes it, stopped after its
spec check, 105 of 106 items met; schematic, biquad 2 extracted) and from the runs named
in each row. **Run I**, the clean-clone CI run with the benches rearranged for time
(benches steps, alpha and tails; bench func without the no-signal steps; doc/failures.md,
item 75), met 109 of its 110 spec items with the same figures in every row the two runs
share, caught all six planted faults, and took 2732 s in all.

R33 was built after run I, with these runs:

- **run P**: ``make sensitivity`` (benches/sensitivity.py, doc/sensitivity.md): each OTA
  transistor's threshold moved by 1 mV in turn at the operating points of steps 00 and
  11, tt, schematic with biquad 2 as its schematic too; once on the circuit before
  culmen_ota_lo (quoted in doc/failures.md, item 77) and once after it. After it also
  every element of the biquads and of culmen_bias at its own sigma in AC runs at the
  held code, at tt and ss_cold, for the biquads' Q and the ripple.
- **run T**: ``signoff sim signoff/culmen.toml BENCH --corner tt`` for every bench of the
  filter after the change (biquad 2 extracted), with their mismatch samples.
- **run U**: ``make crossings`` again, with culmen_ota_lo (doc/crossings.md now holds it).
- **run N**: the clean-clone CI run after the change (``signoff run`` of both
  configurations inside ``bash .ci/run``): all 112 spec items of signoff/culmen.toml met,
  all six planted faults caught, both configurations SIGNOFF PASS. Its figures in the
  rows below equal run T's.

R36, the ripple's yield, was built with step 1c and is reported with R38 and R45 below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 18 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R32
     - Off capacitors float between a MIM and an off native switch; the benches held them with rshunt, and in silicon the switch pumps them.
     - high
     - Each trim-bank bit parks its off unit on the driven plate through a standard-Vt PMOS (W 2, L 0.35) on the bit's own gate; C1's sections the same on their step line. The OTAs' Miller banks switch at x1 and park on m (doc/failures.md, items 65, 70, 71). rshunt removed from benches/env_culmen.inc.
     - Every op_fallbacks row; THD windows of four periods from 10 us (thd, gain, model); func_trim_load_thd and func_downstep_settle at every corner; trimbank_loss and trimbank_park_settle; planted fault trimbank_park_wrong_phase on trimbank_loss.
     - Met (run H): 0 fallbacks in every bench and sample without rshunt; THD at most -64.1 dBc (ss_cold) and -66.0 dBc over 10 samples, -64.7 dBc at 18 dB; THD after the trim load at most -58.5 dBc (ff_hot, -68.6 dBc at tt) against -56; down-steps settle within 4.3 us; bank loss at most 0.0035 and an off unit parked within 773 ns (ss_cold). The wrong-phase fault read a loss of 0.79 with the earlier lvt park (bench trimbank on the patched copy).
   * - R33
     - The output offset moves at every gain step; 10 samples pass the glitch row while some 3% of parts miss it.
     - medium
     - A sensitivity run (run P) put 94% of the shift's variance in biquad 1's first-OTA input pair, so that OTA is culmen_ota_lo, with a 240/2 pair (4 x the area, the same W/L and current); biquad 1 refitted and solved again (doc/failures.md, items 77 and 78).
     - Bench offset at 00 and 11 on each of 100 samples; rows offset_sigma_18db (sigma at 11 at most 10 mV) and offset_shift (mean - 3 sigma and mean + 3 sigma of the shift within -10 to 10 mV); func_glitch_mismatch over 10 samples; ``make offset-bounds`` for the bounds.
     - Met (runs T and N): sigma 2.09 mV at 00 and 4.35 mV at 11; the shift has mean 0.29 mV and sigma 2.77 mV (95% bounds 2.43 to 3.22 mV), so mean -+ 3 sigma is -8.01 to 8.59 mV (-9.36 to 9.93 mV at the sigma's upper bound). The glitch over 10 samples is at most 6.25 mV (11.54 mV before). The sensitivity run predicts 2.10, 4.21 and 2.72 mV.
   * - R34
     - The gain steps hold at the pins but not from the source (17.34 dB at the 18 dB step through 100 Ohm per side).
     - high
     - The solver takes the source (100 Ohm per side) and sizes the branches (1, 1.0253, 2.1305, 4.6111 times the first's conductance) so that source plus input resistance halves at each step; benches gain and func read the step from the source's EMF.
     - gain_step_err from the EMF at every corner and -40, 27 and 125 C, and over 10 samples; func_gain_step; figures step_err_rs50_db and step_err_rs200_db; planted fault bq1_gain_decode_crossed, aimed at row gain_step_err_code8 (bench steps: the four steps at code 8, one AC point each, every corner), where it reads +6.04 dB at ss_cold (signoff sim on a patched copy).
     - Met (run H): step error at most 0.16 dB (ff_hot, -40 C; -0.008 dB at tt), 0.035 dB over 10 samples; func step 11.96 to 12.00 dB. At 50 and 200 Ohm per side the worst step error is +0.38 and -0.73 dB at tt (+0.43 / -0.95 dB over the corners), in the datasheet.
   * - R35
     - A blocker at the 18 dB step overdrives biquad 1's first OTA; the transistors were never run with a blocker.
     - high
     - Bench blocker at every step. From step 10 the first OTA's bias rises 1.5 times (a 5 uA constant-gm copy, ibg5, steered by the decode), so less of C1 is cut (sections 7.9, 11.8 and 33.5% of C1 since culmen_ota_lo; 7.9, 11.6 and 33.9% before); noise, phase-margin and power rows rerun.
     - Rows blocker_change (within 0.5 dB, every corner), blocker_change_0db_blocker (stretch), op_fallbacks_blocker; the 18 dB noise, phase-margin and power rows.
     - Met (run H): the wanted tone moves by at most +0.21 dB at tt and +0.23 dB at ss_cold (0.54 and 0.60 dB before the boost, doc/failures.md item 67); at most +0.22 dB at the six crossings (run U, stretch +1.00 to +2.42 dB). The stretch reads +1.46 dB at 18 dB at tt and +2.31 dB at ss_cold (printed, not met); noise at 18 dB at most 17.4 uVrms, phase margins at 18 dB at least 82.2 deg, power 2.81 mW at step 00 (the boost adds about 0.32 mW at steps 10 and 11, a hand calculation).
   * - R36
     - Ripple has 2.6 sigma of margin at the slow corner (mean + 3 sigma 1.27 dB over 20 samples).
     - medium
     - Re-centre the nominal ripple and shrink the largest contributors to biquad 2's Q spread by area.
     - Ripple over 30 samples at tt and ss_cold at 3 sigma.
     - Built with step 1c: see R38, R44 and R45.
   * - R37
     - The gain step shares its load strobe with the trim words.
     - medium
     - culmen_ctl loads the gain on its own strobe ld_gain (reset 00); bench func steps the gain through it, presenting the other strobe's fields turned over at every load.
     - ctl_bench (each strobe alone, both together, holds, resets, 4,000 random cycles), ctl_flow, func's pins and gain rows, bench glitch.
     - Met (run H): 4,629 checks without a failure or an unknown output; setup slack 76.61 ns, hold slack 0.185 ns, no route violation; the pins within 0.06 uV of their rails.

Review of the repairs and of step 1c (R38 to R45)
-------------------------------------------------

R38 to R40 came from a review of the landed repairs, and R41 to R45 from a reading of the
fixes first proposed for step 1c. Both fixes change cells that every amplifier's fit and
biquad 2's drawing depend on, so they were built together: the four amplifiers refitted
in place (bench integ, tt, schematic), both biquads solved again, and biquad 2 redrawn.
Figures below are from these runs:

- **run Q**: the Q part of ``make sensitivity`` (``signoff sim design/sensitivity.toml
  sensitivity_q --corner tt,ss_cold``, schematic), before and after each step of the
  core's change.
- **run R**: ``make ripple-v`` (doc/ripple_v.md), schematic, biquad 2's schematic standing
  for the drawn one through the solver's layout shift.
- **run S2**: ``signoff sim signoff/culmen.toml BENCH --corner CORNER --schematic`` of the
  new and changed benches while biquad 2 was redrawn.
- **run W**: the clean-clone CI run of the state with the new drawing (``signoff run`` of
  both configurations inside ``bash .ci/run``), biquad 2 extracted. It met 103 of its 119
  spec items. The 16 it missed are bench func, which did not end within its 20 minutes
  at tt and ss_cold while six crossing runs shared the machine (doc/failures.md, item 85),
  and benches model and alpha at ff_hot (item 86); two planted faults were not caught
  (items 86 and 87). All of these are in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 18 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R38
     - The ripple is V-shaped in biquad 2's Q, and the drawn filter sat on its steep side (0.66 dB at tt, sigma 0.10 dB over 10 samples).
     - high
     - The solver aims biquad 2's Q at the target times a centre (CENTRE, 0.978) taken from a sweep of the whole filter against biquad 2's Q at tt and ss_cold; its design figures take the centre, so the layout shift stays the drawing's alone. The drawing's shift was taken again with the T switches (doc/failures.md, item 83).
     - ``make ripple-v`` (run R); rows ripple_3sigma and ripple_3sigma_budget (30 samples, tt) and ripple_3sigma_ss_cold and ripple_3sigma_budget_ss_cold (30 samples, ss_cold); bq2_q_layout.
     - Met (run W): ripple mean 0.580 dB, sigma 0.044 dB at tt, mean + 3 sigma 0.713 dB; mean 0.568 dB, sigma 0.036 dB at ss_cold, 0.676 dB (1.27 dB before). Nominal ripple at most 0.673 dB over the corners and temperatures. The drawn biquad 2 reads Q +0.026% and f0 -0.035% against its design. The sensitivity table's ripple column is replaced by these samples.
   * - R39
     - THD was taken at code 8; at a low held code, hot and fast, off bits leak (ff_hot, 125 C, code 0: -54.9 dBc).
     - high
     - Every bank bit, C1's sections and the OTAs' Miller banks switch through a native T: two natives in series at twice the width, their midpoint held at vcm by a minimum native on the bit's complement (an inverter in the bank) while the bit is off. Bench thd holds the searched code; bench thd_ends forces codes 0 and 15 at steps 00 and 11.
     - Rows thd, thd_budget (held code) and thd_trim_ends (codes 0 and 15, steps 00 and 11, -40 and 125 C, every corner, -56 dBc); the trim bank's rows; planted fault trimbank_hold_on_bot.
     - Met (run W): THD at the held code at most -65.5 dBc, at the trim's ends at most -66.4 dBc; bank time constant at most 0.53 ns; the bank's capacitance at code 0 is under 1 fF (bench trimbank, run S2). The fault (every hold on bot) reads -50.3 dBc on the schematic at ff_hot, 125 C (run S2), but in the sign-off copy the drawing refuses the patched bank, so it is not caught there (doc/failures.md, item 87). The hold gated by the bit itself was tried first: it reads -61.5 dBc at code 0 and kills the swing at code 15, so thd_ends stops rather than failing.
   * - R40
     - The 18 dB step's power was a hand calculation.
     - low
     - Bench power runs at steps 00 and 11.
     - Row power_18db (3.6 mW, tt).
     - Met (run W): 2.81 mW at step 00 and 3.09 mW at step 11.
   * - R41
     - A park at vcm would make vcm a common-mode feedback path.
     - medium
     - Not built that way: the parks stay on the driven plates, and vcm reaches only the T's midpoint holds and gates.
     - pm_cmfb at codes 0 and 15 at every corner.
     - Met (run W): at least 98.5 deg. Start-up with vcm before vdd was not run; the holds put n+ on vcm over the grounded substrate, and no PMOS junction sits on vcm.
   * - R42
     - A Miller bank parked at vcm would shunt the compensation.
     - medium
     - The Miller banks keep their parks on m; their switches at x1 are T switches.
     - Every OTA's phase margin in place at codes 0 and 15, every corner.
     - Met (run W): at least 66.3 deg (biquad 2's second OTA, ff_hot). The in-place fit of biquad 1's first OTA at ff_hot no longer holds its 0.05 Np bound (item 86).
   * - R43
     - A higher-threshold switch has no gate drive at ss, -40 C, 1.62 V.
     - medium
     - The switches stay natives.
     - Trim bank rows at every corner.
     - Met (run W): time constant 0.53 ns at ss_cold.
   * - R44
     - Raising Rb's voltage by inversion level would take the tails' headroom.
     - medium
     - K = 10.6 at MA's density (MB 254.4/1, Rb two 18.2 um units, about 98 mV); the core's PMOS mirror and its copies at twice W and L after run Q put 27% (tt) and 35% (ss_cold) of biquad 2's Q variance in the mirror's diode.
     - Bench bias, startup, tails, ota (tail margins) at every corner; run Q.
     - Met (run W): start-up at most 11.4 us, ibg tracking within 0.21%; the OTA's tail margin at least 167 mV (bench ota, ff_hot, run S2). Run Q: biquad 2's Q sigma from 0.047 to 0.030 at tt and from 0.063 to 0.034 at ss_cold (parts added, doc/sensitivity.md); the core's share fell from 71% to 50% at tt with K alone and is 45% at ss_cold with the mirror enlarged.
   * - R45
     - The V is lopsided, so tt at its bottom leaves ss_cold on the steep side.
     - medium
     - The centre is the one with the least worst mean + 3 sigma over tt and ss_cold from run R's sweep at both corners.
     - ``make ripple-v``; the ripple rows over 30 samples.
     - Met: run R puts the centre at 0.978 of the design Q, 0.004 dB above the tt sweep's least; the sweep's bottom is flat from 0.95 to 0.99 at tt, and ss_cold's lies about 1% higher in Q. Run W's samples are given under R38.
   * - R46
     - Documents overstated buffer current, step cutoff match, trim level, swing bandwidth.
     - low
     - Corrected.
     - Runs X and Y (README).
     - Buffers 156 uA each; steps' cutoff -0.40 %; trim small-signal; 600 kHz fails at 0.8 Vppd.
