* csa: folded-cascode charge amplifier

* Amplifier with its input gates on GATE and every feedback element on IN. The csa cell joins
* them; the loop-gain bench keeps them apart to insert its probe.
.subckt csa_core VDDA VSS IB GATE IN OUT RST

* bias mirror from IB
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L for matching, takes 5 uA
XMB1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into the source diode
XMB2 VCP IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA into the cascode diode
XMP0 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of the input-branch source
XMPC VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak diode, puts the PMOS cascode gate low enough for the swing
XMP1 VCN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA into the NMOS cascode diode
XMNC VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=4 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak diode, leaves the sink in saturation

* filter the source and sink gate lines
* Diode and reference noise is mirrored 30 times into the input branch, so both gate lines
* are filtered near 15 kHz, well below the shaper band.
XRFN IB IBF VSS sky130_fd_pr__res_high_po_0p35 L=3000  $ 3 MOhm
XCFN VSS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF gate capacitor
XRFP VBP VBPF VSS sky130_fd_pr__res_high_po_0p35 L=3000  $ 3 MOhm
XCFP VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF gate capacitor
XRFC VCP VCPF VSS sky130_fd_pr__res_high_po_0p35 L=3000  $ 3 MOhm, the cascode gate noise reaches X through its capacitance
XCFC VDDA VCPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.4 pF gate capacitor

* input branch
XM1A X GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 4 x 30 um near weak inversion
XM1B X GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ as XM1A
XM1C X GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ as XM1A
XM1D X GATE VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ as XM1A
XM2A X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 6 x 16 um, 48 units of XMP0: about 175 uA at its low Vds
XM2B X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM2A
XM2C X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM2A
XM2D X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM2A
XM2E X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM2A
XM2F X VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM2A

* folded output branch
XM3 OUT VCPF X VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ short L, keeps the folding pole far above the reset-state crossover
XM4 OUT VCN NS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide cascode, low Vgs for the output swing
XM5A NS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 3 x 16 um, 12 units of XMB0: 60 uA folding current for a fast folding node
XM5B NS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM5A
XM5C NS IBF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XM5A

* feedback capacitor
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6  $ 15 fF: 67 mV/fC

* DC feedback and its replica
* The feedback gate sits one replica diode above a copy of the input gate voltage, so the
* feedback devices carry a scaled copy of the replica current.
XMP2 S VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA into the input copy
XMS S S VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ current density of XM1, so S follows IN
XMP3A VGF VBP P3A VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ four weak mirror devices in series, about 20 nA
XMP3B P3A VBP P3B VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMP3A
XMP3C P3B VBP P3C VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMP3A
XMP3D P3C VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMP3A
XMRA VGF VGF S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 4 x 20 um replica, deep weak inversion
XMRB VGF VGF S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XMRA
XMRC VGF VGF S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XMRA
XMRD VGF VGF S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XMRA
XMFA OUT VGF FM1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ three long devices in series for the GOhm range
XMFB FM1 VGF FM2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMFA
XMFC FM2 VGF IN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMFA

* reset switch with half-size dummy
XMRS OUT RST IN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 350 Ohm, keeps its pole far above the reset-state crossover
XMDM IN RSTB IN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XMRS, takes back its charge on IN
XMIP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

.ends csa_core

.subckt csa VDDA VSS IB IN OUT RST
XCORE VDDA VSS IB IN IN OUT RST csa_core
.ends csa
