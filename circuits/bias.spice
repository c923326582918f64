* bias: reference current mirror
.subckt bias VDDA VSS IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB

* reference input
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L for matching
XMN1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMN0 into the PMOS diode

* PMOS mirror
XMP0 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L for matching and output resistance
XMP1 IB_CSA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMP0, 5 uA
XMP2 IB_SHA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMP0, 5 uA
XMP3 IB_DIS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMP0, 5 uA
XMP4 IB_TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMP0, 5 uA
XMP5 IB_PD VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMP0, 5 uA
XMP6 IB_HB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMP0, 5 uA

.ends bias
