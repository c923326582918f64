* comparator: current-memory comparator with peak latch
.subckt comparator VDDE VSS IB EN Y AZ CMP BLANK PEAK VP

* terminate the bias
* The self-biased stages need no bias current, so the line only ends in its diode.
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the line at its usual level

* store the earlier current
XMP Y G VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm 250 uS, settles in the AZ tick
XCG G VDDE sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF against switch injection
* The dummy is a third of the switch, not half. About two thirds of the switch's charge leave
* through the low-impedance Y, and a half-size dummy put 12 mV of late offset on Y.
XMAZ Y AZM G VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ auto-zero switch
XMAZG G AZMB G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third-size dummy

* set the node resistance
* A diode load makes the node settle within the CMP tick, so charge kicked in at the cell switch-over decays.
XMR Y Y VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 kOhm, Y recovers from the cell change within 3 ns

* park a cell's drain at the Y level
* A cell left open after its write pulls its drain to ground, and connecting it then kicks Y far
* enough to overload the gain stages. The parking load copies the memory and the Y load.
XMPP VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMP as a diode
XMPR VP VP VDDE VDDE sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMR

* sequence the auto-zero release: follow switch, stage by stage, then the memory
* The follow switch opens first, so the memory switch's kick on Y never reaches the stages.
X23 AZ VSS VSS VDDE VDDE AZM sky130_fd_sc_hd__dlygate4sd3_1
X24 AZM VSS VSS VDDE VDDE AZMB sky130_fd_sc_hd__inv_1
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
X20 AZB6 VSS VSS VDDE VDDE AZ6 sky130_fd_sc_hd__inv_1
X21 AZ6 VSS VSS VDDE VDDE AZB7 sky130_fd_sc_hd__inv_1

* follow Y only in AZ and CMP
* Y is left out while the cells change in the gap before CMP, so the kick of the change never
* reaches the integrating gain stages.
X16 AZ CMP VSS VSS VDDE VDDE FOLLOW sky130_fd_sc_hd__or2_1
XMSY Y FOLLOW YC VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series switch, a few kOhm against 50 fF
* No dummy here: a half-size one put 16 mV back on YC, as the switch's charge leaves mostly through Y.

* stage 1
XC1 YC A1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, large against the switch charge of the first stage
XMP1 O1 A1 VDDE VDDE sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ inverter biased at its trip point, a few uA
XMN1 O1 A1 S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the trip near 0.75 V and the current
XME1 S1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN cuts the stage current
XMZ1 A1 AZ3 O1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD1 A1 AZB4 A1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* stage 2
XC2 O1 A2 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 $ 20 fF, small so that the stage integrates fast
XMP2 O2 A2 VDDE VDDE sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ inverter biased at its trip point, a few uA
XMN2 O2 A2 S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the trip near 0.75 V and the current
XME2 S2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN cuts the stage current
XMZ2 A2 AZ4 O2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD2 A2 AZB5 A2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* stage 3
XC3 O2 A3 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 $ 20 fF, small so that the stage integrates fast
XMP3 O3 A3 VDDE VDDE sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ inverter biased at its trip point, a few uA
XMN3 O3 A3 S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the trip near 0.75 V and the current
XME3 S3 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN cuts the stage current
XMZ3 A3 AZ5 O3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD3 A3 AZB6 A3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* stage 4
XC4 O3 A4 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 $ 20 fF, small so that the stage integrates fast
XMP4 O4 A4 VDDE VDDE sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ inverter biased at its trip point, a few uA
XMN4 O4 A4 S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the trip near 0.75 V and the current
XME4 S4 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN cuts the stage current
XMZ4 A4 AZ6 O4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ auto-zero switch
XMD4 A4 AZB7 A4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* convert to logic
* The inverter stages swing rail to rail within the compare tick, so kit inverters can take O4.
XMU4 O4 EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds O4 high when off
X10 O4 VSS VSS VDDE VDDE O4B sky130_fd_sc_hd__inv_1
X19 O4B VSS VSS VDDE VDDE DEC sky130_fd_sc_hd__inv_1

* latch PEAK at the end of CMP
* BLANK holds the latch cleared while the comparison can still read a cell written before the event.
X11 BLANK VSS VSS VDDE VDDE BLANKB sky130_fd_sc_hd__inv_1
X12 BLANK EN VSS VSS VDDE VDDE CLEARB sky130_fd_sc_hd__nor2b_1
X13 DEC BLANKB PEAK VSS VSS VDDE VDDE SETD sky130_fd_sc_hd__a21o_1
X15 CMP VSS VSS VDDE VDDE CMPB sky130_fd_sc_hd__inv_1
X14 CMPB SETD CLEARB VSS VSS VDDE VDDE PEAK sky130_fd_sc_hd__dfrtp_1
.ends comparator
