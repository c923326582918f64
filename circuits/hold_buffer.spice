* hold_buffer: two-stage Miller amplifier for VOUT
.subckt hold_buffer VDDE VSS IB EN PEAK SHOUT VREF VI OUT SENSE

* terminate the bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat so the tail fits under the 0.9 V input

* delay the read-back after PEAK
* The buffer keeps following for about 4 ns after PEAK, while the read-back load pulls VI up
* from the idle level, near 0.1 V under the reference. A read pair that sees that step drives
* VOUT tens of mV off the answer.
XMDP PD PEAK VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
XMDS PD PEAK PS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMDI PS IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror, 5 uA discharge
XCD PD VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF, 4 ns to the inverter threshold
XIPD PD VSS VSS VDDE VDDE PEAKD sky130_fd_sc_hd__inv_1

* decode the mode
XFOL PEAKD EN VSS VSS VDDE VDDE FOLLOW sky130_fd_sc_hd__and2b_1
XRDB EN PEAKD VSS VSS VDDE VDDE READ sky130_fd_sc_hd__and2_1
XRDN READ VSS VSS VDDE VDDE READB sky130_fd_sc_hd__inv_1
XFLN FOLLOW VSS VSS VDDE VDDE FOLLOWB sky130_fd_sc_hd__inv_1

* tail, 10 uA, steered to the pair of the mode
XMT2 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMT3 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMTF TF FOLLOW T1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower tail switch
XMTR TR READ T1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ read-back tail switch

* follow SHOUT until the delayed PEAK
* Each pair reaches the load through drain switches, because an idle pair with its gate above the
* load node conducts backwards from D1 to X and cut the gain to 40.
XM1F D1F SENSE S1F VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom
XM2F XF SHOUT S2F VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom
XR1F S1F TF VSS sky130_fd_pr__res_high_po_0p35 L=18 $ 18 kOhm, unity-gain crossover near 17 MHz
XR2F S2F TF VSS sky130_fd_pr__res_high_po_0p35 L=18 $ 18 kOhm
XMF1 D1 FOLLOW D1F VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a cascode while on
XMF2 X FOLLOW XF VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a cascode while on

* servo VI to the reference from PEAK
* The read-back path adds the v2i's gm times the VI load, near 0.7, and poles near 130 MHz, so
* this pair is degenerated harder than the follower's to keep 60 degrees with the same capacitor.
XMVN VI READ VIS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMVP VI READB VIS VDDE sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMVR VREF READB VIS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the input on the reference before PEAK
XM1R D1R VIS S1R VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom
XM2R XR VREF S2R VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom
XR1R S1R TR VSS sky130_fd_pr__res_high_po_0p35 L=26 $ 26 kOhm
XR2R S2R TR VSS sky130_fd_pr__res_high_po_0p35 L=26 $ 26 kOhm
XMR1 D1 READ D1R VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a cascode while on
XMR2 X READ XR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a cascode while on

* park the idle read pair
* Its drains are held at the load node and its tail at the reference, so that every hold starts
* from the same state, however long ago the last one ended. Source followers that held the
* drains near 1.35 V approached that level ever more slowly, and a hold about 100 ns after the
* last one read about 20 uV lower at 41 mV than the first.
XMQ1 D1R READ D1 VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, open while the pair reads
XMQ2 XR READ D1 VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the load node and not to X, so that no path joins D1 and X
XMQT TR READB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the pair's gates sit at the reference too, so it carries no current

* hold the idle follower pair's drains up
* Left to leak to ground between events, XF jumped about 1 V when the drain switch closed at the
* wake, and the pair's gate-drain capacitance kicked SHOUT by 43 mV. Held near 1.35 V, the kick
* is about 18 mV and has decayed to 0.1 mV by the second sample.
XMQ3 VDDE FOLLOWB D1F VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, source follower to near 1.35 V
XMQ4 VDDE FOLLOWB XF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMQ3

* load
* The load has the output device's length and current density, because any systematic offset
* leaves VI off VBL in the hold, and the read-back load then carries a current that shifts VOUT by
* the offset over the v2i's gm times the load. Loads of L=2 left 2.4 mV on VI and 2.8 mV on VOUT
* at tt, and these leave 0.6 mV on VI.
XM3 D1 D1 VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=5.7 L=0.5 ad=1.653 as=1.653 pd=12.98 ps=12.98 $ XM6's length and current density, so X and D1 sit at one level
XM4 X D1 VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=5.7 L=0.5 ad=1.653 as=1.653 pd=12.98 ps=12.98 $ as XM3
XMU X EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the output stage off with EN

* output stage, 35 uA
XM6 OUT X VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for gm, low threshold keeps X near 1.2 V for the pairs' headroom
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
