* bias: reference current mirror
.subckt bias VDDA VSS IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB

* reference input
* Every device here is one W=2 L=4 unit, repeated where a line needs 5 uA, because a W=4
* device does not copy exactly twice a W=2 one.
XMN0A IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching, two units take IREF
XMN0B IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMN0A
XMN1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 2.5 uA into the PMOS diode

* PMOS mirror
XMP0 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching and output resistance
XMP1 IB_CSA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA
XMP2 IB_SHA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA
XMP3 IB_DIS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA
XMP4 IB_TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA

* event-powered lines
* pd_core and hold_buffer take 5 uA, so each of their lines gets two units.
XMP5A IB_PD VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0
XMP5B IB_PD VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0
XMP6A IB_HB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0
XMP6B IB_HB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0

.ends bias
