* discriminator: continuous-time hit comparator
.subckt discriminator VDDA VSS IB INP INN TRIMP TRIMN HIT

* bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long L for a quiet 2.5 uA reference
XMTA TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three units of XMB: about 7 uA, for 20 ns at 1 mV
XMTB TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMTA
XMTC TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMTA

* input pair
XM1 TRIMP INP TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; large area for offset, weak inversion for gm
XM2 TRIMN INN TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; large area for offset, weak inversion for gm

* preamp loads, the trim DAC pulls its currents from TRIMP and TRIMN
XMP1 TRIMP TRIMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L=1 halves the load offset, low gm against the pair
XMP2 TRIMN TRIMN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMP1
XMP3 TRIMP TRIMN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross pair at half the diode doubles the gain, no hysteresis
XMP4 TRIMN TRIMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP3

* mirror output stage
XMP5 X TRIMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; about 1.5x the diode current, short L keeps TRIMP light
XMP6 OUT2 TRIMN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as XMP5
XMN5 X X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L=1 for mirror offset, still a fast node
XMN6 OUT2 X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMN5

* output inverters
XMI1N O1 OUT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L limits crossover current
XMI1P O1 OUT2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L limits crossover current
XMI2N O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum inverter
XMI2P O2 O1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMI3N HIT O2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the control logic input
XMI3P HIT O2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the control logic input
.ends discriminator
