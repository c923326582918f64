* pd_core: event-clocked sampled peak detector
.subckt pd_core VDDE VSS IB_CMP VBL ENABLE SEQUENCE BLANK SHOUT VOUT VI PEAK STROBE

* run and clear the clock
* A PEAK stops the clock in the phase that froze the cell, so the read select below stays on it.
XIPK PEAK VSS VSS VDDE VDDE PEAKB sky130_fd_sc_hd__inv_1
XRUN ENABLE PEAKB SEQUENCE VSS VSS VDDE VDDE RUN sky130_fd_sc_hd__a21o_1
XCLR ENABLE SEQUENCE VSS VSS VDDE VDDE CLR sky130_fd_sc_hd__nor2_1
XCLK VDDE VSS VSS RUN CLR N1 N2 N3 P1 P2 P3 SEL AZ MZ CMP STROBE Z3 phase_clock

* transconductor, idle while no cell is written
* The reset sequence runs it too, so that every cell holds the clamped baseline when the next event starts.
* The idle load waits for the written cell's drain switch to open, because pulling VI while the
* gate switch is still closing moved the stored gate by 0.1 to 0.3 mV, differently in each cell.
XIDL N1 N2 N3 PEAK VSS VSS VDDE VDDE IDLEN sky130_fd_sc_hd__nor4_1
XDID IDLEN VSS VSS VDDE VDDE IDLE sky130_fd_sc_hd__clkdlybuf4s50_1
XAWK ENABLE SEQUENCE VSS VSS VDDE VDDE AWAKE sky130_fd_sc_hd__or2_1
XV2I VDDE VSS VBL AWAKE PEAK SHOUT VOUT IDLE VI VC v2i

* connect cell k-1 from the end of SEL in phase k to the end of SEL in phase k+1
* Each connection is a flop that takes its phase when the delayed SEL falls, so exactly one cell
* change per phase reaches Y. A select taken from the phase ring glitched to the other cell for
* the delay of SEL after every phase step.
XDAY SEL VSS VSS VDDE VDDE AZD sky130_fd_sc_hd__clkdlybuf4s50_1
XDAN AZD VSS VSS VDDE VDDE AZDB sky130_fd_sc_hd__inv_1
XCF1 AZDB P2 RUN VSS VSS VDDE VDDE CONN1 sky130_fd_sc_hd__dfrtp_1
XCF2 AZDB P3 RUN VSS VSS VDDE VDDE CONN2 sky130_fd_sc_hd__dfrtp_1
XCF3 AZDB P1 RUN VSS VSS VDDE VDDE CONN3 sky130_fd_sc_hd__dfrtp_1

* read the frozen cell, the earlier one of the phase that latched PEAK
XRD1 PEAK P3 VSS VSS VDDE VDDE RD1 sky130_fd_sc_hd__and2_1
XRD2 PEAK P1 VSS VSS VDDE VDDE RD2 sky130_fd_sc_hd__and2_1
XRD3 PEAK P2 VSS VSS VDDE VDDE RD3 sky130_fd_sc_hd__and2_1

* park cell k-1 from just after its write until it is connected
* The park starts two delay cells after the write ends, so that the cell's gate switch is open
* before its outer terminal moves, and ends only once the connection has closed.
XDAX AZD VSS VSS VDDE VDDE AZD2 sky130_fd_sc_hd__clkdlybuf4s50_1
XDAW AZD2 VSS VSS VDDE VDDE AZD3 sky130_fd_sc_hd__clkdlybuf4s50_1
XPEN AZD2 AZD3 VSS VSS VDDE VDDE PARKEN sky130_fd_sc_hd__or2_1
XPK1 CONN1 P2 PARKEN VSS VSS VDDE VDDE PARK1 sky130_fd_sc_hd__and3b_1
XPK2 CONN2 P3 PARKEN VSS VSS VDDE VDDE PARK2 sky130_fd_sc_hd__and3b_1
XPK3 CONN3 P1 PARKEN VSS VSS VDDE VDDE PARK3 sky130_fd_sc_hd__and3b_1

* delay line
XC1 VDDE VSS VI Y N1 PEAK CONN1 RD1 PARK1 VP VC AWAKE delay_cell
XC2 VDDE VSS VI Y N2 PEAK CONN2 RD2 PARK2 VP VC AWAKE delay_cell
XC3 VDDE VSS VI Y N3 PEAK CONN3 RD3 PARK3 VP VC AWAKE delay_cell

* compare later against earlier
XCMP VDDE VSS IB_CMP ENABLE Y SEL AZ MZ Z3 CMP BLANK PEAK VP comparator

* estimated wire loads
CWVI VI VSS 20f
CWY Y VSS 15f
CWN1 N1 VSS 5f
CWN2 N2 VSS 5f
CWN3 N3 VSS 5f
CWC1 CONN1 VSS 4f
CWC2 CONN2 VSS 4f
CWC3 CONN3 VSS 4f
CWR1 RD1 VSS 4f
CWR2 RD2 VSS 4f
CWR3 RD3 VSS 4f
CWAZ AZ VSS 6f
CWMZ MZ VSS 4f
CWSL SEL VSS 4f
CWCM CMP VSS 6f
CWZ3 Z3 VSS 4f
CWPK PEAK VSS 8f
CWST STROBE VSS 4f
CWID IDLE VSS 3f
CWIN IDLEN VSS 2f
CWVC VC VSS 10f
CWAW AWAKE VSS 4f
CWVP VP VSS 10f
CWAD AZD VSS 4f
CWDB AZDB VSS 3f
CWA2 AZD2 VSS 2f
CWA3 AZD3 VSS 2f
CWPE PARKEN VSS 3f
CWK1 PARK1 VSS 3f
CWK2 PARK2 VSS 3f
CWK3 PARK3 VSS 3f
.ends pd_core
