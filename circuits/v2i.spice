* v2i: degenerated transconductor with read-back input
.subckt v2i VDDE VSS VREF EN PEAK SHOUT VOUT IDLE VI VC

* select input
XMPI PEAKB PEAK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XMPP PEAKB PEAK VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
XMSN SHOUT PEAKB GIN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, low threshold so it passes 1.2 V at ss
XMSP SHOUT PEAK GIN VDDE sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, minimum L of the low-threshold PMOS
XMRN VOUT PEAK GIN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMRP VOUT PEAKB GIN VDDE sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only

* transconductor
* The mirror gives the output twice the input branch's current. Its ratio error is common to
* writing and reading, so it costs no accuracy and saves half of the input branch.
XMI ND GIN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=2 lifts Vgs, about 7 uA in the branch at the 0.9 V baseline
XRS NS VSS VSS sky130_fd_pr__res_high_po_0p35 L=16 $ 16 kOhm, output Gm near 60 uS, 15 to 33 uA over the range
XMC NM EN ND VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, EN gates the whole branch
XMD NM NM VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror diode, low threshold keeps the input drain above 0.75 V at ss
XMO1 NO NM VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror output, as the diode
XMO2 NO NM VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror output, as the diode
XMUP NM EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirror off when EN is low

* cascode the output
* The gate sits at VSS, so the cascode stays saturated for VI up to its own threshold. The
* high-threshold device lifts that edge above 1.05 V at ff and 70 C, and its width keeps the
* overdrive small, so that the mirror keeps about 0.34 V at ss, 0 C and 1.7 V.
XMK VI VSS NO VDDE sky130_fd_pr__pfet_01v8_hvt W=64 L=1.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ output moves about 0.012% for 0.1 V on VI at tt, ss and ff

* bias the cell cascodes
* The memory drains sit at the replica diode's level, near 0.45 V. The branch is low in impedance,
* so the cascode gate charge moved by each cell change has settled before the next sample.
XMBI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
XMBJ ENB EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
XMBS VB ENB VDDE VDDE sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN gates the branch
XRB VB VC VSS sky130_fd_pr__res_high_po_0p35 L=100 $ 100 kOhm, about 6 uA
XMBC VC VC VX VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the cell cascode near its current density
XMBX VX VX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion, sets the memory drain level

* bias the idle load's cascode on its own line
* IDLE switching the idle load kicked the shared line by 40 mV at ss, and the written and compared
* cells followed it through their cascodes, so the idle load gets a half-current copy of the bias.
XRBI VB VCI VSS sky130_fd_pr__res_high_po_0p35 L=200 $ 200 kOhm, about 3 uA
XMBCI VCI VCI VXI VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the cascode replica
XMBXI VXI VXI VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of the drain level device

* idle load, a replica of a cell's write path
* It holds VI at the level that a cell's write gives for the same current, at every corner, so
* each write starts near its answer. IDLE also opens the replica's source, so that none of its
* nodes moves while a cell is written. A replica left to sink its current from its own outer
* terminal dropped its cascode out of saturation, and each reconnection kicked VC by 0.1 V.
XMIS VI IDLE TI VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the write switch
XMIK TI VCI DI VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the cell cascode
XMIM DI GI SI VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the memory device
XMIG TI IDLE GI VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the replica's diode
XMIO SI IDLE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source switch, about 10 mV at the top current

* switch the read-back load to the baseline
* VREF is VBL, which the hold buffer also takes as its reference, so the load carries no current
* once the v2i current equals the frozen cell's. A bias diode there collapsed under the first
* mismatch of the hold, when VOUT starts far from the peak.
XMLS VI PEAK NR VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load switch, low threshold so it conducts at ss
XRL NR VREF VSS sky130_fd_pr__res_high_po_0p35 L=10 $ 10 kOhm read-back load, keeps the VI pole near 130 MHz
.ends v2i
