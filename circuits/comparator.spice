* comparator: auto-zeroed current comparator with peak latch
.subckt comparator VDDE VSS IB EN Y SEL Z1 Z2 Z3 CMP BLANK PEAK VP

* terminate the bias and gate the tail line
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, wide so that the tails keep their current at ss
XENB EN VSS VSS VDDE VDDE ENB sky130_fd_sc_hd__inv_1
XMGS VBN EN IB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the line while awake
XMGD VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the tails off while asleep

* convert the cell current on Y
* The comparison needs no current memory: the first stage stores Y with the earlier cell on it,
* and the later cell brings Y back to that level through the same diode only at equal currents.
XMR Y Y VDDE VDDE sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ whole cell current, near 180 uS at 20 uA, settles Y in about 0.3 ns
XMPR VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMR, parks the next cell at its Y level

* give the twin input a copy of the Y node
XCYR YR VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 $ about the capacitance of Y
XRYR YR VDDE VSS sky130_fd_pr__res_high_po_0p35 L=8 $ about the resistance of Y

* stage 1
XT1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, settles in under 0.5 ns at ff
XM1S O1N A1S S1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, short for speed
XM1R O1P A1R S1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the other input
XL1N O1N O1N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XL1P O1P O1P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XX1N O1N O1P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled, 0.71 of the diode, gain near 4
XX1P O1P O1N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XZ1S A1S Z1B O1N VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch, PMOS because the stage sits near 1.2 V
XZ1R A1R Z1B O1P VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin
XC1S Y A1S sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ input coupling, 0.84 of Y reaches the gate
XC1R YR A1R sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 $ twin of the input coupling

* stage 2
XT2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XM2S O2N A2S S2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
XM2R O2P A2R S2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the other input
XL2N O2N O2N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XL2P O2P O2P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XX2N O2N O2P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XX2P O2P O2N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XZ2S A2S Z2B O2N VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch
XZ2R A2R Z2B O2P VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin
XC2S O1P A2S sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ input coupling, 0.7 of the output reaches the gate
XC2R O1N A2R sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ twin of the input coupling

* stage 3
XT3 S3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XM3S O3N A3S S3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
XM3R O3P A3R S3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the other input
XL3N O3N O3N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XL3P O3P O3P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XX3N O3N O3P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XX3P O3P O3N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XZ3S A3S Z3B O3N VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch
XZ3R A3R Z3B O3P VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin
XC3S O2P A3S sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ input coupling
XC3R O2N A3R sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ twin of the input coupling

* stage 4
XT4 S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XM4S O4N A4S S4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
XM4R O4P A4R S4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the other input
XL4N O4N O4N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XL4P O4P O4P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ diode load
XX4N O4N O4P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XX4P O4P O4N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ cross-coupled
XZ4S A4S Z4B O4N VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ offset storage switch
XZ4R A4R Z4B O4P VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin
XC4S O3P A4S sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ input coupling
XC4R O3N A4R sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ twin of the input coupling

* buffer the last stage from the latch
* The latch lifts its own tail when it resets. Hung directly on a stage that stores an offset,
* that kick took the stage output above VDDE, opened its PMOS storage switch and lost the
* stored offset, so the latch hangs on a plain stage of its own.
XT5 S5 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA
XM5S O5N O4P S5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
XM5R O5P O4N S5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the other input
XL5N O5N O5N VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode load, gain near 3
XL5P O5P O5P VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode load

* decide when CMP ends
XCB CMP VSS VSS VDDE VDDE CMPB sky130_fd_sc_hd__inv_1
XKT LT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA while the outputs are equalized, so the tail never jumps
XKB LT CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast tail once CMP ends, no current once decided
XK1 KA O5P LT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input, 0.5 um2 for a few mV of offset
XK2 KB O5N LT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input
XK3 OA OB KA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration
XK4 OB OA KB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration
XK5 OA OB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration
XK6 OB OA VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration
XKE OA CMPB OB VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equalizes the outputs during CMP
XK11 OA VSS VSS VDDE VDDE DEC sky130_fd_sc_hd__inv_1
XK12 OB VSS VSS VDDE VDDE DECB sky130_fd_sc_hd__inv_1
XK13 DEC DECB VSS VSS VDDE VDDE DONE sky130_fd_sc_hd__or2_1

* store the offsets once the latch has decided
* Each stage stores from the decision until its own window ends, and the windows end in
* stage order, so every release is stored by the stage after it. The last stage stores up to
* the end of SEL, just before the cells change.
XZ1 Z1 DONE VSS VSS VDDE VDDE Z1B sky130_fd_sc_hd__nand2_1
XZ2 Z2 DONE VSS VSS VDDE VDDE Z2B sky130_fd_sc_hd__nand2_1
XZ3 Z3 DONE VSS VSS VDDE VDDE Z3B sky130_fd_sc_hd__nand2_1
XZ4 Z3 SEL DONE VSS VSS VDDE VDDE Z4B sky130_fd_sc_hd__o21ai_1

* latch PEAK on a smaller later sample
* BLANK holds the latch cleared while the comparison can still read a cell written before the event.
X11 BLANK VSS VSS VDDE VDDE BLANKB sky130_fd_sc_hd__inv_1
X12 BLANK EN VSS VSS VDDE VDDE CLEARB sky130_fd_sc_hd__nor2b_1
X13 DECB DEC BLANKB VSS VSS VDDE VDDE SETP sky130_fd_sc_hd__and3b_1
X14 SETP VDDE CLEARB VSS VSS VDDE VDDE PEAK sky130_fd_sc_hd__dfrtp_1
.ends comparator
