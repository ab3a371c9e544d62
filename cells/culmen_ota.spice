* culmen_ota: fully differential two-stage Miller OTA (SKY130, 1.62-1.98 V, -40..125 C).
* Ports: vdd vss inp inn outp outn vcm ibg ib t3 t2 t1 t0
*   inp/inn  - inputs (virtual grounds near vcm); outp = +A (inp - inn)
*   vcm      - 0.9 V output common-mode reference (gates only, no DC load)
*   ibg      - 10 uA sunk here, from the constant-gm core: sets the input-pair tail (x10)
*   ib       - 10 uA sunk here, fixed: cascode level shifter and keep-alive bleeds
*   t3..t0   - Miller trim word: Cc(code) = (0.678 + 0.046 code) Cc_nom, as the filter's C
*
* Second cut (figures: bench ota at tt unless named; startup = bench startup, whole filter):
*  - noise: tail 10 x ibg (was 8 x) in a pair 1.25x as wide at the same current density
*    (the constant-gm law holds), injectors 4 x ibg at L = 8: vn 5.30 nV/rtHz at 10 kHz and
*    3.88 at 1 MHz (first cut 6.12 and 4.39: -25% and -22% of noise power);
*  - GBP at C_nom: Cc_nom 8.2 -> 11.05 pF (fixed MIM and bank unit scaled together);
*    revision 3 puts C_nom at code 7 (fixed 0.678, unit 0.046 Cc_nom);
*  - CMFB accuracy: the CMFB tail is a replica of the stage-2 current (MR1/MR2) instead of
*    a fixed copy of ib, so the sinks' nominal current follows stage 2 over process,
*    temperature and ibg; the residual is the mirrors' Vds errors, centred by MF6:
*    output CM minus vcm in the filter (startup, out0_vcm_early, end of record, worst of
*    the four OTAs) +1.0 mV at tt, +2.8 mV at ss_cold, -3.9 mV at ff_hot (first cut -11,
*    -26, +11 mV); settle_us 11.4 us at each of the three corners.
*
* Stage 1: lvt NMOS pair (not degenerated: noise), NMOS cascodes, PMOS current injection
*   into the pair's drains so the loads carry a fifth of the pair's current (A0 >= 60 dB
*   with the 2.7 kOhm load that holds stage 2 near 8 dB). PMOS loads are split
*   halves cross-gated from both first-stage outputs: a diode for the common mode (it sets the
*   first stage's CM locally, no CMFB there), a current source for the differential mode.
* Stage 2: lvt PMOS common source (gate = first-stage output, so it mirrors the load current
*   about x8), NMOS sinks whose gate is the CMFB output: the CMFB acts on the OUTPUT stage and can
*   take every output off either rail (sinks off: the PMOS pull up; sinks at twice their
*   nominal current: they pull down).
* CMFB: resistive sense (2 x 100 kOhm), lvt NMOS pair against vcm, its tail a 1/10 replica
*   of the stage-2 current (PMOS at the stage-2 gates x1/x2), so the balance point does not
*   move with ibg (first cut: 2 (dI/I)/(gm/Id) with dI/I up to -28% at ss_cold). With ibg
*   still zero the bleeds from ib keep stage 1's loads, stage 2 (~16 uA) and so the replica
*   and the CMFB conducting: the sinks still span 0 to twice stage 2 (start-up, R7).
* Compensation: Miller Cc (0.678 Cc_nom MIM + culmen_trimbank) from the first-stage output to
*   node m, nulling resistor Rz from m to the output: the bank's switches sit at m, at the
*   output's DC level (about vcm), where the native switch has its gate drive.
* GBP = gm1 / (2 pi Cc): gm1 tracks 1/R (constant-gm core, same device, same L, same current
*   density: 50 uA in W = 120 here, 10 uA in W = 24 in the core), Cc tracks the filter's MIM
*   and its trim code, so GBP x R x C holds over process, temperature and code.
.subckt culmen_ota vdd vss inp inn outp outn vcm ibg ib t3 t2 t1 t0

* ---- bias inputs -------------------------------------------------------------------------
* ibg diode: 10 uA at 1.67 uA/um (L = 2 for output resistance, Vdsat ~0.15 V)
XMBG ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ib diode: 10 uA, reference of the fixed NMOS current MBN below (L = 2)
XMBI ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- stage 1 -------------------------------------------------------------------------------
* tail: 10 x ibg = 100 uA (noise: gm1 1.05 mS, was 0.83 at 8 x); W = 60 keeps the density
* of MBG, Vdsat ~0.15 V: Vds - Vdsat 194 mV at ss_cold (bench ota, R8 needs >= 50)
XMTAIL s ibg vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* input pair: lvt (headroom, R8), 50 uA each in W = 120, L = 1 (0.42 uA/um, the core's MA
* density, so gm tracks 1/R): gm/Id ~21, gm1 1.05 mS (bench ota, tt); 120 um^2 of gate
* each for flicker noise (input noise 81% from this pair at 10 kHz and 1 MHz, bench ota, tt)
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2 d2 inn s vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* NMOS cascodes (~12 uA, see the injection below): gate vbn from the level shifter below, so the pair's
* Vds tracks its own source node over corners (about Vgs(MLS) - Vgs(MC) ~ 0.2 V)
XMC1 x1 vbn d1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 x2 vbn d2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* level shifter: 2 uA (PMOS MPN) through a narrow long diode from vbn to the tail node s:
* vbn = Vs + Vgs(MLS), about 0.2 V more than the cascodes' Vgs (ratio of current densities)
XMLS vbn vbn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* keep-alive bleeds: ~2 uA each from the first-stage outputs x1/x2 (past the cascodes): the
* loads, and so stage 2, conduct whatever the pair does: with ibg = 0, and with ibg on but the
* pair cut off by a low input CM (the injection then lifts d1 and cuts the cascodes), stage 2
* still conducts and the CMFB lifts the outputs off the rail (R7; found as a latch at 0.46 V
* in a floating-CM operating point at ss, -40 C). Long and narrow (own diode MBL0 from a
* share of ib): low gm, large area, so their noise current stays far below the pair's
XMBL1 x1 nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL2 x2 nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL0 nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBLP nbl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* current injection: PMOS sources push 40 uA (4 x ibg) into each drain of the pair, so the
* NMOS cascodes and the PMOS loads carry only ~12 uA (as in the first cut): loads of low gm
* (little noise) and high output resistance (A0 >= 60 dB with no PMOS cascode, whose
* headroom vanishes at ff, 125 C where the lvt PMOS threshold is ~0.2 V).
* Reference: ibg copy MGI into diode MPI.
XMGI vpi ibg vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* injector reference diode: same L as the injectors (ratio 1:4)
XMPI vpi vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* injectors: L = 8 (was 4) for low gm and large area: their share of the input noise fell
* from 10% to 6% at 10 kHz (bench ota, tt); Vsd - Vdsat 778 mV at ss_cold, 591 at ff_hot
XMI1 d1 vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMI2 d2 vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
* split loads: ~12 uA per side, L = 3 (output resistance), W/L = 14.4 per side (same
* density as stage 2's W/L = 110, so Vsg matches and stage 2 carries ~8x); each side one half
* gated from x1, one from x2: diode for the CM, current source for the DM
XM3A x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
XM3B x1 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
XM4A x2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
XM4B x2 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=3 ad=6.26 as=6.26 pd=43.78 ps=43.78
* fixed PMOS reference from ib: 4 uA (MBN) in the diode MBP; sources the level shifter and
* the bleeds' diode, so both work with ibg = 0
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN vbp ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* level shifter's 2 uA source: half of MBP's mirror
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- stage 2 -------------------------------------------------------------------------------
* PMOS common source: same L and current density as the loads (Vsg equal): 100 uA,
* gm2 ~1 mS per side, for the 2.7 kOhm load and the second pole
XM5P outp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58
XM5N outn x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58
* NMOS sinks: gate = CMFB output vsk; 100 uA nominal at 4.2 uA/um (8.5 x MF6)
XM6P outp vsk vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6N outn vsk vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- compensation --------------------------------------------------------------------------
* fixed part of Cc: 0.678 x Cc_nom = 0.678 x 11.05 pF = 7.49 pF (61.05 um square MIM);
* Cc_nom 11.05 pF sets the GBP at C_nom (code 7): bench integ, tt, fits 13.2 MHz unloaded
XCCP x1 mp sky130_fd_pr__cap_mim_m3_1 w=61.05 l=61.05 mult=1
XCCN x2 mn sky130_fd_pr__cap_mim_m3_1 w=61.05 l=61.05 mult=1
* trim bank: unit 0.046 x Cc_nom = 0.508 pF (15.79 um square), switches at m (near vcm)
XTBP x1 mp vss t3 t2 t1 t0 culmen_trimbank wu=15.79 lu=15.79
XTBN x2 mn vss t3 t2 t1 t0 culmen_trimbank wu=15.79 lu=15.79
* nulling resistor: ~1.3 kOhm, a little above 1/gm2 (~1 kOhm): zero moved to the left half
* plane, far enough out not to flatten the gain above the unity-gain frequency; 1.41 um wide high_po, as the filter's resistors
XRZP mp outp vss sky130_fd_pr__res_high_po_1p41 l=5
XRZN mn outn vss sky130_fd_pr__res_high_po_1p41 l=5

* ---- CMFB ----------------------------------------------------------------------------------
* sense resistors 2 x ~100 kOhm (0.35 um high_po): negligible beside the 2.7 kOhm load
XRSP outp vs vss sky130_fd_pr__res_high_po_0p35 l=96
XRSN outn vs vss sky130_fd_pr__res_high_po_0p35 l=96
* compare pair: lvt (headroom at ss, -40 C: tail Vds ~0.28 V), 5 uA each, gm/Id ~20
XMF1 f1 vs fs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF2 f2 vcm fs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CMFB tail: 1:1 copy of the replica diode MRD (~10 uA at tt, 8 at ss_cold, 13 at ff_hot),
* so the sinks' nominal current (10 x tail) follows the stage-2 current
XMFT fs vrd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage-2 replica: two halves gated by x1 and x2 (the CM of the stage-2 gates; the DM
* cancels, and the load on x1/x2 stays symmetric), each 1/20 of M5 (same type, L and
* density): their sum is 1/10 of the stage-2 current, ~16 uA of stage 2 even with ibg = 0
XMR1 vrd x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMR2 vrd x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
* replica diode (as the first cut's ib diode, L = 2)
XMRD vrd vrd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode loads; MF5 mirrors the sense side x2 into the sink diode MF6
XMF3 f1 f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF4 f2 f2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF5 vsk f1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* sink diode: 10 uA nominal (0 to 20 uA: sinks 0 to ~2 x stage 2). W = 2.81, not 2.4
* (24/10): the sinks at Vds 0.9 V carry ~10% more per um than MF6 at its Vgs, and the
* replica and MF5 mirrors ~+8% and +2% (L = 1, Vds differences; bench ota op, tt); 2.81
* centres the filter's output CM (startup: +1.0 / +2.8 / -3.9 mV at tt / ss_cold / ff_hot)
XMF6 vsk vsk vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 ad=0.815 as=0.815 pd=6.2 ps=6.2
.ends culmen_ota
