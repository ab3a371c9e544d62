* culmen_trimbank: switched part of a 4-bit binary MIM trim bank (SKY130).
* Ports: top  - top plate side, an OTA output (0.9 V +- 0.2 V)
*        bot  - the OTA's virtual ground (about 0.9 V, small swing)
*        vss  - substrate (body of the native switches)
*        t3..t0 - trim bits, 0 V off, vdd on
* Parameters: wu, lu - width and length of the unit MIM in um (default: 0.86 pF unit,
*        biquad 2's 0.041 x 21 pF). Bit k = 2^k unit caps in series with a native switch.
* C(code) = code x C_unit (plus small parasitics); the fixed 0.745 C_nom is in the parent.
*
* Switch: sky130_fd_pr__nfet_03v3_nvt, L = 0.5 um (kit minimum, least Ron). The channel sits
* at bot (about 0.9 V): a native device keeps about 0.45 V of overdrive there at ss, -40 C,
* 1.62 V (R5), and is off with its gate at 0 V (Vgs = -0.9 V, body effect of 0.9 V).
* Width per unit cap wsw scales with the unit's area, so every bit (m = 2^k fingers of wsw)
* has the same Ron*C: wsw = 4 um for the 0.86 pF unit gives Ron*C of about 0.55 ns at ss, -40 C,
* 1.62 V (zero near 290 MHz; R5 budget 2 ns), while the switch's junction on bot stays a few
* tens of fF against the 21 pF integrating cap.
* Off bit: the node between an off cap and its switch floats; the switch's own subthreshold
* conduction from bot (gate 0) balances the node's junction leakage about 40 mV below bot at
* ff, 125 C, and with +-0.2 V on top the node rides 0.77..1.18 V, still off (harmonic current
* into bot about 0.1 nA); leakage with the node at 1.1 V: 0.09 nA at ff, 125 C (bench trimbank).
.subckt culmen_trimbank top bot vss t3 t2 t1 t0 wu=20.6 lu=20.6
* switch finger width wsw = max(0.42, 4*wu*lu/424): 4 um per 424 um^2 (0.86 pF) of unit MIM
* (constant Ron*C), never below the kit's 0.42 um; drain/source: 0.29 um of diffusion beside
* the gate, so ad = as = 0.29*wsw and pd = ps = 2*(wsw + 0.29) per finger. Written inline on
* each device (no .param inside the subcircuit: a netlist that holds the cell twice, as a
* listed cell and as the OTA's child, then still reads).

* bit 0: 1 unit; 1 finger of wsw (Ron*C same as every bit)
XC0a top n0 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM0 n0 t0 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=1 mult=1

* bit 1: 2 units; 2 fingers of wsw (binary with the cap: same Ron*C)
XC1a top n1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC1b top n1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM1 n1 t1 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=2 mult=2

* bit 2: 4 units; 4 fingers of wsw
XC2a top n2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2b top n2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2c top n2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC2d top n2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM2 n2 t2 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=4 mult=4

* bit 3 (MSB): 8 units; 8 fingers of wsw (32 um for the 0.86 pF unit: Ron about 70 Ohm at
* ss, -40 C, 1.62 V against the 250 Ohm budget for 6.9 pF)
XC3a top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3b top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3c top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3d top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3e top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3f top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3g top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XC3h top n3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
XM3 n3 t3 bot vss sky130_fd_pr__nfet_03v3_nvt w={max(0.42,4*wu*lu/424)} l=0.5 ad={0.29*max(0.42,4*wu*lu/424)} as={0.29*max(0.42,4*wu*lu/424)} pd={2*(max(0.42,4*wu*lu/424)+0.29)} ps={2*(max(0.42,4*wu*lu/424)+0.29)} m=8 mult=8
.ends culmen_trimbank
