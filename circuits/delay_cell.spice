* delay_cell: switched-current memory cell
.subckt delay_cell VDDE VSS VI Y WR PEAK CONN RD PARK VP

* gate the write with PEAK
XMPN PEAKB PEAK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XMPP PEAKB PEAK VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XMA1 WGB WR NA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand stack
XMA2 NA PEAKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand stack
XMA3 WGB WR VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XMA4 WGB PEAKB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
XMGN WG WGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
XMGP WG WGB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic

* delay the drain switch so that the gate opens first
XMD1N WDB WG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
XMD1P WDB WG VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay
XMD2N WD WDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for delay
XMD2P WD WDB VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for delay

* storage
XM D G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 200 uS at 20 uA, settles in a tick on 250 fF
XCS G VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF storage
XMSW D WG G VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.5 for leakage at ff 70 C
XMDG G WGB G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy
XMDD D WGB D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy

* connect the drain
XMWD VI WD D VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ write switch, stays in triode at 40 uA with the body effect
XMRD VI RD D VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ read switch, same as write switch
XMCN Y CONN D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low kick on the comparator node
XMPK VP PARK D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the drain near the Y level between write and compare
.ends delay_cell
