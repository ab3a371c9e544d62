# Review table

One row per finding of the design review of the plan (R1-R9), and of a second reading
of the plan (R10, R11): the test or run that shows it, and its result now. Every figure
is from ngspice on the transistor schematic (no layout is drawn yet) and names its run:

- **run A**: `signoff run signoff/culmen.toml` (the whole check; the rows' table it
  writes is build/signoff/culmen/spec/table.md), corners tt, ss_cold (ss, 1.62 V, -40 C,
  high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), the filter rows at -40, 27
  and 125 C at each corner;
- **run B**: `make blocks` (the block benches ota, bias, trimbank, tmux, buffer at the
  three corners);
- **run C**: `make noise-table` (doc/noise_ss_cold_125.md).

| # | Finding | Test or run | Result now |
|---|---|---|---|
| R1 | Resistor noise alone exceeds the limit at 25-30 kOhm | row `noise` at -40/27/125 C at every corner (run A); per-contributor table at ss_cold, 125 C (run C, doc/noise_ss_cold_125.md) | Met: worst 118.9 uVrms at ss_cold, 125 C (limit 120; thin margin), 85.8 at tt, 27 C. Biquad 1 at a 12 kOhm base (not the plan's 18 k: its R21 alone took 14% of the noise power at 18 k), biquad 2 at 8 kOhm. Resistors carry about 62% of the power, the OTAs 38% (biquad 2's first OTA 20%). Stretch 80 uVrms at tt: missed (85.8). |
| R2 | A degenerated pair cannot meet noise within power; GBP must track RC | bench `ota` (run B): gbprc_c0/c8/c15 = 2 pi GBP R_unit C_unit (0.745 + 0.041 code), normalised to tt code 8, ibg from culmen_bias | Within -4.5%/+1.3% of tt code 8 over the three corners and codes 0, 8, 15 (tt 1.013/1.000/0.985, ss_cold 0.988/0.971/0.955, ff_hot 1.008/1.000/0.988; target +-7%). -40/125 C alone at one process (the crossings) not run yet. Undegenerated lvt pair, 5.3 nV/rtHz at 10 kHz at tt. |
| R3 | Trim search one-sided, wrong -3 dB reference | unit tests `tests/test_meas.py::test_sar_*` (synthetic monotonic tables, target just above and just below a code boundary; extremes; garbled input); bench `filter` prints code and fc27_mhz (run A) | Tests pass. Codes held: tt 7 (fc 1.009 MHz at 27 C), ss_cold 2 (0.996), ff_hot 15 (1.008): ff_hot uses the top code, so the bank's range is just enough there. Cutoff row met: 0.941 to 1.034 MHz over corners and -40/27/125 C. |
| R4 | Test path cannot read biquad 2; buffer phase too large | bench `testpath` as defined (T(tsel 1)/T(tsel 0) for biquad 2), every corner (run A); bench `buffer` (run B) | Met: f0 errors at most 0.33% (bq1) and 0.003% (bq2), Q errors at most 0.57% and 0.025%. Buffer lag 0.16-0.26 degrees at 0.55 MHz (budget 0.6). |
| R5 | Switches near 0.9 V have no gate drive at ss, -40 C, 1.62 V | bench `trimbank` at tt and ss_cold (and ff_hot) (run B); `testpath` at ss_cold (run A); bench `tmux` (run B) | Trim MSB switch 70 Ohm at ss_cold (75 at tt, 89 at ff_hot), every bit's Ron*C 0.52-0.54 ns; bank C(15)/unit exact to 0.1%. Mux Ron 282 Ohm at 1.1 V channel at ss_cold (budget 1 kOhm). Off-bit leakage at ff_hot 0.09 nA (droop 15 mV/ms). The crossing "fast and hot at low supply" not run yet. |
| R6 | Phase margin at the worst corner and code | bench `stability` at codes 0 and 15, every corner, loop gains in place by double injection (run A) | Met: DM worst 77.4 deg (biquad 2, second OTA, ff_hot), CM worst 99.4 deg (ss_cold); limit 45. |
| R7 | Common-mode latch at the supply ramp | bench `startup`: outputs preset to 0 and to vdd, vcm before and after vdd, every corner (run A) | Met: settle at most 11.44 us (limit 20); output CM ends within +1.0/+2.8/-3.9 mV of vcm at tt/ss_cold/ff_hot. Crossings not run yet. |
| R8 | Headroom one Vgs below 0.9 V at ss, -40 C | bench `ota` at ss_cold prints Vds - Vdsat of each current source; bench `buffer` prints the FVF's (run B) | Met at ss_cold: OTA tail 194 mV, CMFB tail 155, pair 214, cascode 211, others more; FVF current source 193 mV, output 0.52 V. Recorded here as the design case. |
| R9 | Area and work beyond budget | area of the drawn biquad 2 (signoff, culmen_bq2.area_um2); datasheet area | Open: biquad 2 is not drawn and the datasheet not written (signoff/pending: layout_bq2, datasheet). MIM by design: integrating caps 4 x 21.5 x 1.36 pF (bq1) and 4 x 17.5 x 1.36 pF (bq2) at most, Miller 8 x 11.1 x 1.36 pF. |
| R10 | Start-up bench passes with the constant-gm core dead | bench `startup`: case core0 (the core's gates preset to zero current) and settle_us includes every input-pair tail within 5% of its operating value; own row `startup_core_dead` (run A) | Met: 8.5-9.0 us over the corners; the operating-point tails must be at least 30% of nominal or the bench fails. |
| R11 | Biquad ports cannot carry the constant-gm currents | culmen_bq1/bq2 ports carry ibg1 ibg2 (10 uA each, sourced by culmen_bias into the OTA's ibg diode) besides ib1 ib2; own row `ibg_tracking` (bench `startup`, run A) with the planted fault tests/faults/bq2_tail_from_ib.patch | Met: at most 1.95% (ss_cold, from an operating point reached by the transient fallback; 0.42% where it converged, in a run of the OTA's second cut; 0.34% at tt). The planted fault (biquad 2's first OTA fed from ib1) reads 14.4% at ss_cold and is caught (run A, faults check). |

Not yet shown (signoff/pending): the crossings of every block bench; the model, logic,
layout and datasheet; the remaining three planted faults. The thd bench's ten mismatch
samples and the start-up operating point at ss_cold still reach their operating point by
ngspice's transient fallback (doc/failures.md, item 23).
