* comparator: current-memory comparator with peak latch
.subckt comparator VDDE VSS IB EN Y AZ MZ CMP BLANK PEAK VP

* terminate the bias and set the tail line
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the line at its usual level, 5 uA
XMBN VBP IB BE VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of XMNB, 1.25 uA
XMBE BE EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN cuts the bias
XMBP VBP VBP VDDE VDDE sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail line
XMBU VBP EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the tails off while EN is low

* store the earlier current
* The memory is released in the gap of tick C, a tick before the first stage. Y then settles
* with the earlier cell still on it and the memory open, and the first stage stores that level.
* The decision therefore falls at equal cell currents, whatever charge the memory switch left on
* G, because the later cell must bring Y back to the same level through the same devices.
XMP Y G VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes half the cell current
XCG G VDDE sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, keeps the switch's step on Y to a few mV
XMAZ Y MZP G VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ memory switch
XMAD G MZN G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy, only to keep the step small
XMAY Y MZN Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy, keeps the step on Y small for the first stage
XMZ1 MZ VSS VSS VDDE VDDE MZB sky130_fd_sc_hd__inv_1
XMZ2 MZB VSS VSS VDDE VDDE MZP sky130_fd_sc_hd__inv_1
XMZ3 MZP VSS VSS VDDE VDDE MZN sky130_fd_sc_hd__inv_1

* set the node conductance
XMR Y Y VDDE VDDE sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 uS, the other half of the cell current

* park a cell's drain at the Y level
XMPP VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMP as a diode
XMPR VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMR

* time the stages from CMP
* CMPD is CMP late by the time that Y needs to settle after the cell change. Stages 2 and 3
* store their offsets until CMPD rises, and the first stage's output is held at zero until then.
* The kit's dlygate4sd3 cell stops ngspice at ss and 0 C on a model parameter check, so the
* delays are clock delay buffers.
XKD1 CMP VSS VSS VDDE VDDE KD1 sky130_fd_sc_hd__clkdlybuf4s50_1
XKD2 KD1 VSS VSS VDDE VDDE KD2 sky130_fd_sc_hd__clkdlybuf4s50_1
XKD3 KD2 VSS VSS VDDE VDDE KD3 sky130_fd_sc_hd__clkdlybuf4s50_1
XKD4 KD3 VSS VSS VDDE VDDE KD4 sky130_fd_sc_hd__clkdlybuf4s50_1
XKD5 KD4 VSS VSS VDDE VDDE KD5 sky130_fd_sc_hd__clkdlybuf4s50_1
XKD6 KD5 VSS VSS VDDE VDDE CMPD sky130_fd_sc_hd__clkdlybuf4s50_1
XS1 CMPD AZ VSS VSS VDDE VDDE AZ1 sky130_fd_sc_hd__and2b_1
XS3 CMPD VSS VSS VDDE VDDE AZ2 sky130_fd_sc_hd__inv_1
XS4 AZ2 VSS VSS VDDE VDDE AZ2B sky130_fd_sc_hd__inv_1
XS5 AZ2B VSS VSS VDDE VDDE AZ3 sky130_fd_sc_hd__inv_1
XS6 AZ3 VSS VSS VDDE VDDE AZ3B sky130_fd_sc_hd__inv_1
XS7 AZ3B VSS VSS VDDE VDDE INTG sky130_fd_sc_hd__buf_1
XS8 CMP INTG AZ1 VSS VSS VDDE VDDE EQ sky130_fd_sc_hd__a21oi_1

* The pair compares Y with a twin input on a copy of the Y node. Both inputs are stored by
* equal switches at the same level, so their charge is common to the pair and cancels.
* stage 1
XMT1 T1 VBP VDDE VDDE sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times XMBP, 3 uA, for the fast offset storage
XM1S O1N A1S T1 VDDE sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XM1R O1P A1R T1 VDDE sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the other input
XL1N O1N O1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XL1P O1P O1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XX1N O1N O1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cross-coupled, 0.84 of the diode, raises the gain
XX1P O1P O1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cross-coupled, 0.84 of the diode, raises the gain
XZ1S A1S AZ1 O1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch
XZ1R A1R AZ1 O1P VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of the other switch, so that their charges cancel
XZ1I AZ1 VSS VSS VDDE VDDE AZ1B sky130_fd_sc_hd__inv_1
XD1S A1S AZ1B A1S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, keeps the common step of the release small
XD1R A1R AZ1B A1R VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy
XC1S Y A1S sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ input coupling
XC1R YR A1R sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ twin of the input coupling

* give the twin input a copy of the Y node
XCYR YR VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 $ about the capacitance of Y
XRYR YR VDDE VSS sky130_fd_pr__res_high_po_0p35 L=8 $ about the resistance of Y

* hold the first stage's output at zero while Y settles
XEQN O1N EQ EQM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two halves, so that the release puts equal charge on both outputs
XEQP O1P EQ EQM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ together a few kOhm, far below the stage's own output resistance
XEQI EQ VSS VSS VDDE VDDE EQB sky130_fd_sc_hd__inv_1
XEDN O1N EQB O1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy, keeps the common-mode step of the release off the inputs
XEDP O1P EQB O1P VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half-size dummy

* stage 2
XMT2 T2 VBP VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMBP, 2 uA
XM2S O2N A2S T2 VDDE sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XM2R O2P A2R T2 VDDE sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the other input
XL2N O2N O2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XL2P O2P O2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XX2N O2N O2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cross-coupled, 0.84 of the diode, raises the gain
XX2P O2P O2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cross-coupled, 0.84 of the diode, raises the gain
XZ2S A2S AZ2 O2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch
XZ2R A2R AZ2 O2P VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of the other switch, so that their charges cancel
XD2S A2S AZ2B A2S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, keeps the common step of the release small
XD2R A2R AZ2B A2R VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy
XC2S O1P A2S sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 $ input coupling
XC2R O1N A2R sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 $ twin of the input coupling

* stage 3
XMT3 T3 VBP VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMBP, 2 uA
XM3S O3N A3S T3 VDDE sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XM3R O3P A3R T3 VDDE sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the other input
XL3N O3N O3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XL3P O3P O3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XX3N O3N O3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cross-coupled, 0.84 of the diode, raises the gain
XX3P O3P O3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cross-coupled, 0.84 of the diode, raises the gain
XZ3S A3S AZ3 O3N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch
XZ3R A3R AZ3 O3P VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of the other switch, so that their charges cancel
XD3S A3S AZ3B A3S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, keeps the common step of the release small
XD3R A3R AZ3B A3R VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy
XC3S O2P A3S sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 $ input coupling
XC3R O2N A3R sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 $ twin of the input coupling

* decide when CMP ends
XKT LT CMP VDDE VDDE sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch tail, on once CMP has ended
XK1 KA O3P LT VDDE sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input
XK2 KB O3N LT VDDE sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input
XK3 OA OB KA VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration
XK4 OB OA KB VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration
XK5 OA OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regeneration
XK6 OB OA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regeneration
XK7 OA CMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset during CMP
XK8 OB CMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset during CMP
XK9 KA CMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset during CMP
XK10 KB CMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset during CMP
* Each latch output sees one gate held by DEC and one held by DECB, so that its load does not
* depend on the last decision. A set-reset pair alone loaded the two sides differently and
* made every other decision flip near the threshold.
XK11 OA VSS VSS VDDE VDDE OAB sky130_fd_sc_hd__inv_1
XK12 OB VSS VSS VDDE VDDE OBB sky130_fd_sc_hd__inv_1
XK13 OBB DECB VSS VSS VDDE VDDE DEC sky130_fd_sc_hd__nand2_1
XK14 OAB DEC VSS VSS VDDE VDDE DECB sky130_fd_sc_hd__nand2_1
XK15 OBB DEC VSS VSS VDDE VDDE LOADB sky130_fd_sc_hd__nand2_1
XK16 OAB DECB VSS VSS VDDE VDDE LOADA sky130_fd_sc_hd__nand2_1

* latch PEAK once the decision has settled
* BLANK holds the latch cleared while the comparison can still read a cell written before the event.
X11 BLANK VSS VSS VDDE VDDE BLANKB sky130_fd_sc_hd__inv_1
X12 BLANK EN VSS VSS VDDE VDDE CLEARB sky130_fd_sc_hd__nor2b_1
X13 DEC BLANKB PEAK VSS VSS VDDE VDDE SETD sky130_fd_sc_hd__a21o_1
* The latch regenerates for longer on a small difference. In the channel at tt, a 7 fC event's
* decision reached DEC 0.9 ns after CMP ended and missed a clock 1.0 ns after it, so PEAK came
* one phase late. The clock now waits about 3 ns.
X15 CMP VSS VSS VDDE VDDE CMPB sky130_fd_sc_hd__inv_1
X16 CMPB VSS VSS VDDE VDDE CMPL1 sky130_fd_sc_hd__clkdlybuf4s50_1
X17 CMPL1 VSS VSS VDDE VDDE CMPL2 sky130_fd_sc_hd__clkdlybuf4s50_1
X18 CMPL2 VSS VSS VDDE VDDE CMPL3 sky130_fd_sc_hd__clkdlybuf4s50_1
X19 CMPL3 VSS VSS VDDE VDDE CMPL4 sky130_fd_sc_hd__clkdlybuf4s50_1
X20 CMPL4 VSS VSS VDDE VDDE CMPL5 sky130_fd_sc_hd__clkdlybuf4s50_1
X21 CMPL5 VSS VSS VDDE VDDE CMPL sky130_fd_sc_hd__clkdlybuf4s50_1
X14 CMPL SETD CLEARB VSS VSS VDDE VDDE PEAK sky130_fd_sc_hd__dfrtp_1
.ends comparator
