* shaper: CR-RC with unity-gain follower
.subckt shaper VDDA VSS IB VBL IN SHOUT CLAMP

* differentiator
XCD IN A sky130_fd_pr__cap_mim_m3_1 W=24.49 L=24.49  $ 1.2 pF, large against XCI
XRD A VBL VSS sky130_fd_pr__res_high_po_0p35 L=500  $ 500 kOhm, long 600 ns differentiator keeps the gain above 0.7 of the CSA step

* integrator
XRI A B VSS sky130_fd_pr__res_high_po_0p35 L=110  $ 110 kOhm, sets the peaking time with XCI
XCI B VBL sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1  $ 250 fF, large against the follower's input capacitance, which varies with the level

* clamp switches
* Native devices, because a standard NMOS from 0.9 V to VBL with its body at VSS is nearly off at
* ss, 0 C and a 1.7 V CLAMP (about 290 kOhm). Each switch has a half-size dummy on CLAMPB, which
* takes back the channel and overlap charge that the switch leaves on its node when CLAMP falls.
* XMCS pulls the follower's output down at once, because the follower alone slews at about
* 11 mV/ns and kept HIT high for 90 ns after a 20 fC overload.
XMCA A CLAMP VBL VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 3 kOhm at every corner, against 1.45 pF
XMCB B CLAMP VBL VSS sky130_fd_pr__nfet_03v3_nvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the smallest width, so that its dummy can be half
XMDA A CLAMPB A VSS sky130_fd_pr__nfet_03v3_nvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XMCA
XMDB B CLAMPB B VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of XMCB
XMCS SHOUT CLAMP VBL VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMCA, against 0.45 pF
XMDS SHOUT CLAMPB SHOUT VSS sky130_fd_pr__nfet_03v3_nvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XMCS
XMIP CLAMPB CLAMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMIN CLAMPB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* follower bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching, takes 2.5 uA
XMTA T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two units of XMB: 5 uA tail
XMTB T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMTA
XMNPB VBPS IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit of XMB: 2.5 uA into the source diode
XMPB VBPS VBPS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the fold sources
XMNCB VCPS IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 uA into the cascode diode
XMPCB VCPS VCPS VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode, leaves the fold sources about 0.2 V

* follower input pair
* B is the integrator's high-impedance node, and the gate-to-body capacitance of standard devices
* changes with their source level enough to bend the follower's peak. The low-threshold pair
* changes less.
XMNP FP B T VSS sky130_fd_pr__nfet_01v8_lvt W=14 L=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ area for offset
XMNM FM SHOUT T VSS sky130_fd_pr__nfet_01v8_lvt W=14 L=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as XMNP

* folded cascode
XMPF1 FP VBPS VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3 units of XMPB: about 7 uA, 4.5 uA left for the fold
XMPF2 FM VBPS VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as XMPF1
XMPC1 MD VCPS FP VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the pair's drains, so both see the same Vds at every level
XMPC2 SHOUT VCPS FM VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMPC1
XMNC1 MD VBL NB1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gate on VBL leaves the mirror about 0.2 V
XMNC2 SHOUT VBL NB2 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XMNC1
XMNB1 NB1 MD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror, area for offset, small gate for its pole
XMNB2 NB2 MD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMNB1
XCL SHOUT VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ 400 fF: the follower's noise is about kT/C at its output

.ends shaper
