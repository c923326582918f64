* v2i: degenerated transconductor with read-back input
.subckt v2i VDDE VSS VREF EN PEAK SHOUT VOUT IDLE VI

* select input
XMPI PEAKB PEAK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
XMPP PEAKB PEAK VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
XMSN SHOUT PEAKB GIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, small for low kick
XMSP SHOUT PEAK GIN VDDE sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, small for low kick
XMRN VOUT PEAK GIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMRP VOUT PEAKB GIN VDDE sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only

* transconductor
XMI ND GIN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=2 lifts Vgs, so the cell gets about 14 uA at the 0.9 V baseline
XRS NS VSS VSS sky130_fd_pr__res_high_po_0p35 L=8 $ 7.3 kOhm, Gm about 90 uS, 40 uA at 1.2 V
XMC NM EN ND VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, EN gates the whole branch
XMD NM NM VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, long L for gds
XMO VI NM VDDE VDDE sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror output, long L for gds
XMUP NM EN VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off when EN is low

* idle load
XMIS VI IDLE NL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMIL NL NL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the cell device

* switch the read-back load to the baseline
* VREF is VBL, which the hold buffer also takes as its reference, so the load carries no current
* once the v2i current equals the frozen cell's. A bias diode there collapsed under the first
* mismatch of the hold, when VOUT starts far from the peak.
XMLS VI PEAK NR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load switch, 1 kOhm in series with 20 kOhm
XRL NR VREF VSS sky130_fd_pr__res_high_po_0p35 L=20 $ 20 kOhm read-back load
.ends v2i
