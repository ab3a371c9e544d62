* culmen_trimbank: 4-bit binary MIM bank, native T switches at the virtual ground
* Each bit's switch is a T: two natives in series, each twice the width of a single switch
* (the same Ron), so every bit keeps Ron*C near 0.55 ns at ss, -40 C, 1.62 V (4 um of
* single-switch width per 0.86 pF). While the bit is off, a small native on its complement
* holds the T's midpoint at vcm, so the half facing bot sees vcm on both sides and stays
* off however far the parked unit swings; vcm carries only the outer half's leakage and
* still drives gates alone. A single off native conducted once the parked node fell to
* the signal's low peak, hot and fast, and each off unit became a nonlinear path into bot.
* Each unit's top plate faces its switch and its bottom plate, with the larger parasitic
* to the substrate, faces the driven side (top).
* An off bit is parked: a PMOS on the bit's own gate shorts its unit to top, so the node
* between the MIM and the off switch sits at the driven plate's level and holds no charge.
* The park is a standard-Vt PMOS: with an lvt park still on while the off switch conducted,
* a DC path from bot to top cut an OTA's open-loop gain fourfold past 0.92 Vppd.
.subckt culmen_trimbank top bot vdd vss vcm t3 t2 t1 t0 wu=20.6 lu=20.6
* Sizes are written inline because a .param here breaks a netlist that holds this cell twice.

* bit 0
XC0a n0 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
* T switch: unit side, then bot side
XM0a n0 t0 h0 vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=1 mult=1
XM0b h0 t0 bot vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=1 mult=1
* midpoint hold: carries leakage only, so minimum size
XH0 h0 t0b vcm vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complement of the bit for the hold; it drives one gate
XI0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* park: standard Vt; W 2 so that an off unit of bit 3 settles within 1 us at ss_cold
XP0 n0 t0 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
XC1a n1 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC1b n1 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM1a n1 t1 h1 vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=2 mult=2
XM1b h1 t1 bot vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=2 mult=2
XH1 h1 t1b vcm vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 n1 t1 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
XC2a n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2b n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2c n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2d n2 top sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM2a n2 t2 h2 vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=4 mult=4
XM2b h2 t2 bot vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=4 mult=4
XH2 h2 t2b vcm vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XM3a n3 t3 h3 vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=8 mult=8
XM3b h3 t3 bot vss sky130_fd_pr__nfet_03v3_nvt w={2*max(0.42,4*wu*lu/424)} l=0.5 ad={0.58*max(0.42,4*wu*lu/424)} as={0.58*max(0.42,4*wu*lu/424)} pd={2*(2*max(0.42,4*wu*lu/424)+0.29)} ps={2*(2*max(0.42,4*wu*lu/424)+0.29)} m=8 mult=8
XH3 h3 t3b vcm vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 n3 t3 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends culmen_trimbank
