* csa: folded-cascode charge amplifier

* Amplifier with its input gates on GATE and every feedback element on IN. The csa cell joins
* them; the loop-gain bench keeps them apart to insert its probe.
.subckt csa_core VDDA VSS IB GATE IN OUT RST

* bias mirror from IB
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching, takes 2.5 uA
XMB1A VBP IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two units of XMB0: 5 uA into the source diode
XMB1B VBP IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMB1A
XMP0 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of the input-branch source

* filter the source and sink gate lines
* Diode and reference noise is mirrored about 25 times into the input branch, and the filter
* resistor's own noise reaches it too, so each line has 6 MOhm and about 7 pF.
XRFN IB IBF VSS sky130_fd_pr__res_high_po_0p35 L=6000  $ 6 MOhm
XCFN VSS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF gate capacitor
XCFN2 VSS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XCFN
XRFP VBP VBPF VSS sky130_fd_pr__res_high_po_0p35 L=6000  $ 6 MOhm
XCFP VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF gate capacitor
XCFP2 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XCFP

* input branch
XM1A D1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 4 x 30 um in weak inversion, about 18 uA each
XM1B D1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ as XM1A
XM1C D1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ as XM1A
XM1D D1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ as XM1A
XM6 X VBCF D1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ input cascode, takes the input drains off the folding node
XM2A X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=12.5 L=1 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ 4 x 12.5 um, 25 units of XMP0: about 90 uA, 70 of it in XM1 for the awake power
XM2B X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=12.5 L=1 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ as XM2A
XM2C X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=12.5 L=1 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ as XM2A
XM2D X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=12.5 L=1 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ as XM2A

* input cascode gate
* The diodes' noise reaches the output through the drain conductance of XM1, so their line is
* filtered like the other two.
XMP6 VBC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.5 uA into the diodes
XMD6A VBC VBC BC1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two Vgs, so D1 sits one Vgs above VSS at every corner
XMD6B BC1 BC1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMD6A
XRF6 VBC VBCF VSS sky130_fd_pr__res_high_po_0p35 L=3000  $ 3 MOhm
XCF6 VSS VBCF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF gate capacitor

* folded output branch
XM3 OUT VCPB X VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ low threshold leaves its booster room at ss, short and wide for swing and a fast folding node
XM4 OUT VCNB NS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide cascode, low Vgs for the output swing
XM5A NS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 2 x 7 um, 7 units of XMB0: about 19 uA folding current
XM5B NS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=2 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ as XM5A

* cascode boosters
* Each cascode gate is driven by a one-transistor booster, which keeps the open-loop gain near
* 1e5 over the whole swing. The PMOS booster senses X through a source follower, which puts X
* one PMOS Vsg less one NMOS Vgs below VDDA at every corner.
XMSF VDDA X XL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ level shift from X to the booster gate
XMSFS XL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit of XMB0: about 2.5 uA follower bias
XMBP VCPB XL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate keeps the follower's pole above the booster crossover
XMBPS VCPB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit of XMB0: about 2.5 uA booster load
XMBN VCNB NS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low threshold holds NS near 0.4 V, above the sink's Vdsat and below OUT
XMBNL VCNB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.6 uA booster load
XCBN VCNB VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16  $ 0.5 pF, dominant pole of the NMOS booster

* reset-state compensation
* With RST high the loop closes around the detector capacitance and crosses near 100 MHz, where
* the PMOS booster and the folding node take most of the margin, so XCRC loads OUT while RST is
* high. OC keeps the level of the last reset between resets, so an overloaded OUT shares its
* charge with XCRC as the switch closes. The booster gets no capacitor of its own: one that it
* pumped up while X sat at VSS after an overload drained only through XMBPS, too slowly for a
* 4-phase reset at ff.
XCRC OC VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6  $ 2 pF
XMRC OUT RST OC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMRS

* feedback capacitor
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68  $ 16 fF: 58 mV/fC, 41 mV/fC at the follower

* DC feedback and its replica
* The replica and the feedback stack use only L of 8 um or more, where the current density no
* longer depends on L or W, so the stack carries a fixed fraction of the replica current. The
* stack's own channel capacitance makes it a slow RC line: the current it delivers to IN barely
* changes within the peaking time, and the gate line stays still.
XMP2 S VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 uA into the input copy
XMS S S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ current density of XM1, so S follows IN
XMRN1 RD IB RS1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ five units of XMB0 in series: about 0.43 uA
XMRN2 RS1 IB RS2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMRN1
XMRN3 RS2 IB RS3 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMRN1
XMRN4 RS3 IB RS4 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMRN1
XMRN5 RS4 IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMRN1
XMRD RD RD VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode of five W=4 L=8 units
XMRP0 VGF RD RP1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ten units in series, 1/50 of XMRD: about 13 nA
XMRP1 RP1 RD RP2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP2 RP2 RD RP3 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP3 RP3 RD RP4 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP4 RP4 RD RP5 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP5 RP5 RD RP6 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP6 RP6 RD RP7 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP7 RP7 RD RP8 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP8 RP8 RD RP9 VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMRP9 RP9 RD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMRP0
XMR VGF VGF S VSS sky130_fd_pr__nfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ replica, about 1400 times the W/L of the stack
XCG VSS VGF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF, holds VGF against the stack's gate coupling
XMF0 OUT VGF FM1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ six in series, about 1.5 GOhm at tt, W=0.5 since W=0.42 L=20 fails at ss
XMF1 FM1 VGF FM2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMF0
XMF2 FM2 VGF FM3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMF0
XMF3 FM3 VGF FM4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMF0
XMF4 FM4 VGF FM5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMF0
XMF5 FM5 VGF IN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMF0

* reset switch with half-size dummy
XMRS OUT RST IN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 350 Ohm
XMDM IN RSTB IN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XMRS, takes back its charge on IN
XMIP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

.ends csa_core

.subckt csa VDDA VSS IB IN OUT RST
XCORE VDDA VSS IB IN IN OUT RST csa_core
.ends csa
