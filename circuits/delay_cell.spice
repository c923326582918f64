* delay_cell: cascoded switched-current memory cell
.subckt delay_cell VDDE VSS VI Y WR PEAK CONN RD PARK VP VC AWAKE

* gate the write with PEAK
XMPN PEAKB PEAK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMPP PEAKB PEAK VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMA1 WGB WR NA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMA2 NA PEAKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMA3 WGB WR VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMA4 WGB PEAKB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMGN WG WGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMGP WG WGB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* delay the write switch so that the gate opens first
XMD1N WDB WG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for delay
XMD1P WDB WG VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L for delay
XMD2N WD WDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for delay
XMD2P WD WDB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L for delay

* storage
* The gate switch closes around the cascode, so the memory drain D sits at the cascode level in
* write, compare and read alike, and only the outer terminal T follows the node it is connected to.
XM D G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm near 190 uS, settles in a tick on 230 fF
XCS G VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF storage
XK T VC D VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, W/L 32 for headroom, short L keeps its gate charge small
XMSW T WG G VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate switch, low threshold so it still closes at ss with G near 0.9 V
XMDG G WGB G VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy

* connect the outer terminal
XMWD VI WD T VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ write switch, low threshold and wide so that it passes the top current at ss with T near 0.87 V and VI stays under 0.95 V
XMRD VI RD T VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ read switch, VI sits at the 0.9 V read level
XMCN Y CONN T VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low kick on the comparator node
XMPK VP PARK T VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the outer terminal near the Y level between write and compare

* keep the cell conducting while awake and otherwise unconnected
* A cell left open collapses its drain, which moves its frozen gate through the memory's drain
* capacitance and pulls tens of fC from the cascode bias line when it recovers. The keep load
* holds the outer terminal near the 0.9 V read level instead. Asleep, the cell draws nothing.
XKG CONN RD PARK WD VSS VSS VDDE VDDE OPEN sky130_fd_sc_hd__nor4_1
XKA OPEN AWAKE VSS VSS VDDE VDDE KEEP sky130_fd_sc_hd__and2_1
XMKP VK KEEP T VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keep switch, as the read switch so both drop alike
XMKD VK VK VDDE VDDE sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ keep load, wide so that the outer terminal waits near its write level at ss, where W=4 left it near 0.6 V and each write started 30 mV off
.ends delay_cell
