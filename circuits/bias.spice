* bias: reference current mirror
.subckt bias VDDA VSS IREF WAKE WAKEB IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB

* reference input
* Every device here is one W=2 L=4 unit, repeated where a line needs 5 uA, because a W=4
* device does not copy exactly twice a W=2 one.
XMN0A IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching, two units take IREF
XMN0B IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMN0A

* filter the front end's copy of IREF
* The event chain switches on IREF, so the front end takes its reference through a 1 us filter.
XRF IREF IREFF VSS sky130_fd_pr__res_high_po_0p35 L=500  $ 500 kOhm
XCF VSS IREFF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2 pF gate capacitor
XMN1 VBP IREFF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 2.5 uA into the PMOS diode

* PMOS mirror
XMP0 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching and output resistance
XMP1 IB_CSA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA
XMP2 IB_SHA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA
XMP3 IB_DIS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA
XMP4 IB_TRIM VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMP0, 2.5 uA

* switch the event chain's reference
* Awake, XMN2 feeds the chain's diode. Between events the keep-alive device XMN2K feeds it
* instead, so the lines carry about 0.4 uA and their mirror gates wait near their level.
* XMN2K has the gate area of XMN2 and changes state on the same edge the other way, so the two
* channel charges cancel on IREF at every corner. Each branch is emptied by its own switch, so
* neither swap lags.
XMN2 NW IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 2.5 uA while awake
XMS2 NW WAKE VBPE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMD2 NW WAKEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMN2K NK IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.57 L=14 ad=0.1653 as=0.1653 pd=1.72 ps=1.72  $ area of XMN2 at a twelfth of its W/L, about 0.2 uA
XMS2K NK WAKEB VBPE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMS2
XMD2K NK WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMD2

* event-powered lines
* The chain has its own diode, so its wake leaves VBP alone. Its unit is a quarter of the
* front end's in area, which lets VBPE settle within the wake.
XMP0E VBPE VBPE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ XMP0's W/L, the chain's unit
XMP5A IB_PD VBPE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP0E, pd_core takes two
XMP5B IB_PD VBPE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP0E
XMP6A IB_HB VBPE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP0E, hold_buffer takes two
XMP6B IB_HB VBPE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP0E
.ends bias
