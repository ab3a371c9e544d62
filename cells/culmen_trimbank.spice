* culmen_trimbank: 4-bit binary MIM bank, native switches at the virtual ground
* The switch width follows the unit's area (4 um per 0.86 pF), so every bit has the same
* Ron*C, about 0.55 ns at ss, -40 C, 1.62 V. Each unit's top plate faces its switch and
* its bottom plate, with the larger parasitic to the substrate, faces the driven side (top).
* An off bit is parked: a PMOS on the bit's own gate shorts its unit to top, so the node
* between the MIM and the off switch sits at the driven plate's level and holds no charge.
* Without it that node floats, and the off switch pumps it at the signal's low peaks.
* The park is a standard-Vt PMOS: the off native switch conducts once its lower terminal
* falls below about 0.45 V, and an lvt park still on there closed a DC path from bot to
* top (an OTA's open-loop gain fell fourfold past 0.92 Vppd differential). With its higher
* |Vt| the park lets go before the native switch turns on.
.subckt culmen_trimbank top bot vdd vss t3 t2 t1 t0 wu=20.6 lu=20.6
* Sizes are written inline because a .param here breaks a netlist that holds this cell twice.

* bit 0
XC0a n0 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM0 n0 t0 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=1 mult=1
* park: standard Vt; W 2 so that an off unit of bit 3 settles within 1 us at ss_cold
XP0 n0 t0 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
XC1a n1 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC1b n1 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM1 n1 t1 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=2 mult=2
XP1 n1 t1 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
XC2a n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2b n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2c n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2d n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM2 n2 t2 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=4 mult=4
XP2 n2 t2 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
XC3a n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3b n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3c n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3d n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3e n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3f n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3g n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3h n3 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM3 n3 t3 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=8 mult=8
XP3 n3 t3 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends culmen_trimbank
