* shaper: CR-RC with unity-gain follower
.subckt shaper VDDA VSS IB VBL IN SHOUT CLAMP

* differentiator
XCD IN A sky130_fd_pr__cap_mim_m3_1 W=24.1 L=24.1  $ 1.2 pF, large against XCI
XRD A VBL VSS sky130_fd_pr__res_high_po_0p35 L=500  $ 500 kOhm, long 600 ns differentiator keeps the gain above 0.7 of the CSA step

* integrator
XRI A B VSS sky130_fd_pr__res_high_po_0p35 L=350  $ 350 kOhm, sets the peaking time with XCI
XCI B VBL sky130_fd_pr__cap_mim_m3_1 W=6.6 L=6.6  $ 90 fF, kT/C noise near 210 uV

* clamp switches
XMCA A CLAMP VBL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ few kOhm against MOhm
XMCB B CLAMP VBL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMCA

* follower bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching, takes 5 uA
XMTA T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units of XMB: 20 uA tail
XMTB T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMTA
XMTC T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMTA
XMTD T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMTA

* follower amplifier
XMNP D1 B T VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide for low Vgs and low noise, L=1 for offset
XMNM SHOUT SHOUT T VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as XMNP
XMPD D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, so D1 sits near SHOUT and the systematic offset stays small
XMPO SHOUT D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XMPD

.ends shaper
