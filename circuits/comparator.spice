* comparator: current-memory comparator with peak latch
.subckt comparator VDDE VSS IB EN Y AZ CMP BLANK PEAK VP

* terminate the bias
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for gds of the mirrors

* store the earlier current
XMP Y G VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm 250 uS, settles in the AZ tick
XCG G VDDE sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF against switch injection
* The dummy is a third of the switch, not half. About two thirds of the switch's charge leave
* through the low-impedance Y, and a half-size dummy put 12 mV of late offset on Y.
XMAZ Y AZ G VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ auto-zero switch
XMAZG G AZB1 G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third-size dummy

* set the node resistance
* A diode load makes the node settle within the CMP tick, so charge kicked in at the cell switch-over decays.
XMR Y Y VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 kOhm, Y recovers from the cell change within 3 ns

* park a cell's drain at the Y level
* A cell left open after its write pulls its drain to ground, and connecting it then kicks Y far
* enough to overload the gain stages. The parking load copies the memory and the Y load.
XMPP VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMP as a diode
XMPR VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMR

* sequence the auto-zero release, memory first then stage by stage
* Stage 1 lets go only after the follow switch has opened, so that switch's charge is zeroed out.
X1 AZ VSS VSS VDDE VDDE AZB1 sky130_fd_sc_hd__inv_1
X2 AZB1 VSS VSS VDDE VDDE AZ1 sky130_fd_sc_hd__inv_1
X3 AZ1 VSS VSS VDDE VDDE AZB2 sky130_fd_sc_hd__inv_1
X4 AZB2 VSS VSS VDDE VDDE AZ2 sky130_fd_sc_hd__inv_1
X5 AZ2 VSS VSS VDDE VDDE AZB3 sky130_fd_sc_hd__inv_1
X6 AZB3 VSS VSS VDDE VDDE AZ3 sky130_fd_sc_hd__inv_1
X7 AZ3 VSS VSS VDDE VDDE AZB4 sky130_fd_sc_hd__inv_1
X8 AZB4 VSS VSS VDDE VDDE AZ4 sky130_fd_sc_hd__inv_1
X9 AZ4 VSS VSS VDDE VDDE AZB5 sky130_fd_sc_hd__inv_1
X17 AZB5 VSS VSS VDDE VDDE AZ5 sky130_fd_sc_hd__inv_1
X18 AZ5 VSS VSS VDDE VDDE AZB6 sky130_fd_sc_hd__inv_1

* follow Y only in AZ and CMP
* Y is left out while the cells change in the gap before CMP, so the kick of the change never
* reaches the integrating gain stages.
X16 AZ CMP VSS VSS VDDE VDDE FOLLOW sky130_fd_sc_hd__or2_1
XMSY Y FOLLOW YC VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series switch, a few kOhm against 50 fF

* stage 1
XC1 YC A1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF coupling
XMA1 O1 A1 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain about 30 at 5 uA
XME1 O1 EN N1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN gate in the cascode place
XMS1 N1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA load
XMZ1 A1 AZ2 O1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD1 A1 AZB3 A1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* stage 2
XC2 O1 A2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF coupling
XMA2 O2 A2 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain about 30 at 5 uA
XME2 O2 EN N2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN gate in the cascode place
XMS2 N2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA load
XMZ2 A2 AZ3 O2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD2 A2 AZB4 A2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* stage 3
XC3 O2 A3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF coupling
XMA3 O3 A3 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain about 30 at 5 uA
XME3 O3 EN N3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN gate in the cascode place
XMS3 N3 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA load
XMZ3 A3 AZ4 O3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD3 A3 AZB5 A3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* stage 4
XC4 O3 A4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF coupling
XMA4 O4 A4 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain about 30 at 5 uA
XME4 O4 EN N4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN gate in the cascode place
XMS4 N4 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA load
XMZ4 A4 AZ5 O4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD4 A4 AZB6 A4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* convert to logic
* The auto-zeroed level of O4 is the gate voltage at which this replica stage carries its load current, so O5 rests mid-rail.
XMA5 O5 O4 VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of stage 4
XME5 O5 EN N5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN gate in the cascode place
XMS5 N5 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA load
XMU5 O5 EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ defines O5 when off
X10 O5 VSS VSS VDDE VDDE DEC sky130_fd_sc_hd__inv_1

* latch PEAK at the end of CMP
* BLANK holds the latch cleared while the comparison can still read a cell written before the event.
X11 BLANK VSS VSS VDDE VDDE BLANKB sky130_fd_sc_hd__inv_1
X12 BLANK EN VSS VSS VDDE VDDE CLEARB sky130_fd_sc_hd__nor2b_1
X13 DEC BLANKB PEAK VSS VSS VDDE VDDE SETD sky130_fd_sc_hd__a21o_1
X15 CMP VSS VSS VDDE VDDE CMPB sky130_fd_sc_hd__inv_1
X14 CMPB SETD CLEARB VSS VSS VDDE VDDE PEAK sky130_fd_sc_hd__dfrtp_1
.ends comparator
