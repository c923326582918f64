* hold_buffer: auto-zeroed two-stage Miller amplifier for VOUT
.subckt hold_buffer VDDE VSS IB EN BLANK PEAK VREF VI OUT SENSE

* terminate the bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat so the tail fits under the 0.9 V input

* delay the read-back after PEAK
* The read-back load pulls VI up from the idle level, near 0.1 V under the reference, for about
* 4 ns after PEAK. The pair waits for it, so that VOUT does not start from a kick.
XMDP PD PEAK VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
XMDS PD PEAK PS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMDI PS IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror, 5 uA discharge
XCD PD VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF, 4 ns to the inverter threshold
XIPD PD VSS VSS VDDE VDDE PEAKD sky130_fd_sc_hd__inv_1

* decode the mode
* The buffer auto-zeroes while BLANK is high: through the reset sequence and for the five
* blanked phases after the wake. The zero ends on a STROBE, so that it ends at the same point
* of the wake transient in every event and whatever is left of it is the same each time.
XZRO EN BLANK VSS VSS VDDE VDDE ZERO sky130_fd_sc_hd__and2_1
XZRB ZERO VSS VSS VDDE VDDE ZEROB sky130_fd_sc_hd__inv_1
XRDB EN PEAKD VSS VSS VDDE VDDE READ sky130_fd_sc_hd__and2_1
XRDN READ VSS VSS VDDE VDDE READB sky130_fd_sc_hd__inv_1
XENN EN VSS VSS VDDE VDDE ENB sky130_fd_sc_hd__inv_1

* tail, 10 uA
XMT2 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMT3 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMTR TR EN T1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch

* store the offset on the pair's inputs
* While zeroing, the inverting gate G1 sits on VOUT and the other gate G2 on VREF, with both
* bottom plates on VREF, so the capacitors take the input offset of the whole amplifier. In
* the hold the bottom plate of G1 moves to VI, and the loop balances VI on VREF, so the
* read-back load carries no current from the offset. Each gate and each bottom plate has the
* same switches as its twin, so most of their charge cancels.
XMP1R VIS READB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XMP1S 2.3 kOhm at 0.9 V at ss and 0 C, under 1 ns on 0.4 pF
XMP1S VIS READ VREF VDDE sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum L of the low-threshold PMOS
XMP2R VIS2 READB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMP1R
XMP2S VIS2 READ VREF VDDE sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMP1S
XMP1N VIS READ VI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ read-back input, as XMP1R
XMP1P VIS READB VI VDDE sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1S
XMP2N VIS2 READ VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMP1N
XMP2P VIS2 READB VREF VDDE sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMP1P
XCZ1 VIS G1 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF, 0.93 of VI reaches the gate, kT/C 0.1 mV
XCZ2 VIS2 G2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ twin of XCZ1
XMZ1N G1 ZERO SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1R: the gate must follow the wake's 0.3 V swing of VOUT within the zero at ss
XMZ1P G1 ZEROB SENSE VDDE sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1S
XMZ2N G2 ZERO VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMZ1N
XMZ2P G2 ZEROB VREF VDDE sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMZ1P

* input pair
* The pair is degenerated so that the read-back loop, which adds the v2i's gm times the VI load,
* near 0.7, keeps 60 degrees with the follower's Miller capacitor.
XM1R D1R G1 S1R VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom
XM2R XR G2 S2R VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom
XR1R S1R TR VSS sky130_fd_pr__res_high_po_0p35 L=26 $ 26 kOhm
XR2R S2R TR VSS sky130_fd_pr__res_high_po_0p35 L=26 $ 26 kOhm
XMR1 D1 EN D1R VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a cascode while on
XMR2 X EN XR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a cascode while on

* park the pair while asleep
XMQ1 D1R EN D1 VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQ2 XR EN D1 VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the load node and not to X, so that no path joins D1 and X
XMQT TR ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* load
* The load has the output device's length and current density, so that X and D1 sit at one
* level and the pair's systematic offset is small before the zero takes it out.
XM3 D1 D1 VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=5.7 L=0.5 ad=1.653 as=1.653 pd=12.98 ps=12.98 $ XM6's length and current density
XM4 X D1 VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=5.7 L=0.5 ad=1.653 as=1.653 pd=12.98 ps=12.98 $ as XM3
XMU X EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the output stage off with EN

* output stage, 35 uA
XM6 OUT X VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for gm, low threshold keeps X near 1.2 V for the pair's headroom
XMO1 OUT EN T2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ EN gate in the cascode place
XMO2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO3 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO4 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO5 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO6 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO7 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMO8 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror

* compensate
* The zero resistor sits above (1 + CL/Cc)/gm6, which puts the zero under the output pole and
* buys the read-back loop the phase that its extra poles take.
XCC X CZ sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.29 pF Miller capacitor
XRZ CZ OUT VSS sky130_fd_pr__res_high_po_0p35 L=24 $ 24 kOhm
.ends hold_buffer
