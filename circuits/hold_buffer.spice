* hold_buffer: two-stage Miller amplifier for VOUT
.subckt hold_buffer VDDE VSS IB EN INP INN OUT

* terminate the bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat so the tail fits under the 0.8 V input

* tail, 10 uA
XMT1 TL EN T1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN gate in the cascode place
XMT2 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMT3 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror

* input pair, degenerated
* The read-back path has a gain near 2 of its own, so the pair's gm is cut by source resistors to keep the Miller capacitor small.
XM1 D1 INN S1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom at 0.8 V input
XM2 X INP S2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom at 0.8 V input
XR1 S1 TL VSS sky130_fd_pr__res_high_po_0p35 L=22 $ about 22 kOhm, 0.1 V drop
XR2 S2 TL VSS sky130_fd_pr__res_high_po_0p35 L=22 $ about 22 kOhm, 0.1 V drop
XM3 D1 D1 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seventh of the output device, no systematic offset
XM4 X D1 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seventh of the output device, no systematic offset
XMU X EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the output stage off with EN

* output stage, 35 uA
XM6 OUT X VDDE VDDE sky130_fd_pr__pfet_01v8 W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm near 450 uS against 2 pF
XMO1 OUT EN T2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ EN gate in the cascode place
XMO2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO3 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO4 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO5 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO6 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO7 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO8 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror

* compensate
* The zero resistor is set near (1 + CL/Cc)/gm6, so the zero lands on the output pole.
XCC X CZ sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF Miller capacitor
XRZ CZ OUT VSS sky130_fd_pr__res_high_po_0p35 L=18 $ about 20 kOhm
.ends hold_buffer
