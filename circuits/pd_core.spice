* pd_core: event-clocked sampled peak detector
.subckt pd_core VDDE VSS IB_CMP VBL ENABLE SEQUENCE BLANK SHOUT VOUT VI PEAK STROBE

* run and clear the clock
* A PEAK stops the clock in the phase that froze the cell, so the read select below stays on it.
XIPK PEAK VSS VSS VDDE VDDE PEAKB sky130_fd_sc_hd__inv_1
XRUN ENABLE PEAKB SEQUENCE VSS VSS VDDE VDDE RUN sky130_fd_sc_hd__a21o_1
XCLR ENABLE SEQUENCE VSS VSS VDDE VDDE CLR sky130_fd_sc_hd__nor2_1
XCLK VDDE VSS VSS RUN CLR N1 N2 N3 P1 P2 P3 SEL AZ CMP STROBE phase_clock

* transconductor, idle while no cell is written
* The reset sequence runs it too, so that every cell holds the clamped baseline when the next event starts.
XIDL N1 N2 N3 PEAK VSS VSS VDDE VDDE IDLE sky130_fd_sc_hd__nor4_1
XAWK ENABLE SEQUENCE VSS VSS VDDE VDDE AWAKE sky130_fd_sc_hd__or2_1
XV2I VDDE VSS VBL AWAKE PEAK SHOUT VOUT IDLE VI v2i

* connect cell k-1 from the end of SEL in phase k to the end of SEL in phase k+1
* It is the later sample in the compare of phase k and the earlier one in the auto-zero that
* follows, so it stays on Y without a break and only one cell change per phase kicks Y.
* The change waits for a delayed SEL, so that the comparator has let Y go before it.
XDAZ SEL VSS VSS VDDE VDDE SELD sky130_fd_sc_hd__dlygate4sd3_1
XDAY SELD VSS VSS VDDE VDDE AZD sky130_fd_sc_hd__dlygate4sd3_1
XCN1 P2 P3 AZD VSS VSS VDDE VDDE CONS1 sky130_fd_sc_hd__mux2_1
XCN2 P3 P1 AZD VSS VSS VDDE VDDE CONS2 sky130_fd_sc_hd__mux2_1
XCN3 P1 P2 AZD VSS VSS VDDE VDDE CONS3 sky130_fd_sc_hd__mux2_1
XCR1 CONS1 RUN VSS VSS VDDE VDDE CONN1 sky130_fd_sc_hd__and2_1
XCR2 CONS2 RUN VSS VSS VDDE VDDE CONN2 sky130_fd_sc_hd__and2_1
XCR3 CONS3 RUN VSS VSS VDDE VDDE CONN3 sky130_fd_sc_hd__and2_1

* read the frozen cell, the earlier one of the phase that latched PEAK
XRD1 PEAK P3 VSS VSS VDDE VDDE RD1 sky130_fd_sc_hd__and2_1
XRD2 PEAK P1 VSS VSS VDDE VDDE RD2 sky130_fd_sc_hd__and2_1
XRD3 PEAK P2 VSS VSS VDDE VDDE RD3 sky130_fd_sc_hd__and2_1

* park cell k-1 in the auto-zero of phase k, between its write and its compare
XPK1 AZD P2 VSS VSS VDDE VDDE PARK1 sky130_fd_sc_hd__and2_1
XPK2 AZD P3 VSS VSS VDDE VDDE PARK2 sky130_fd_sc_hd__and2_1
XPK3 AZD P1 VSS VSS VDDE VDDE PARK3 sky130_fd_sc_hd__and2_1

* delay line
XC1 VDDE VSS VI Y N1 PEAK CONN1 RD1 PARK1 VP delay_cell
XC2 VDDE VSS VI Y N2 PEAK CONN2 RD2 PARK2 VP delay_cell
XC3 VDDE VSS VI Y N3 PEAK CONN3 RD3 PARK3 VP delay_cell

* compare later against earlier
XCMP VDDE VSS IB_CMP ENABLE Y AZ CMP BLANK PEAK VP comparator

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
CWSL SEL VSS 4f
CWSD SELD VSS 2f
CWCM CMP VSS 6f
CWPK PEAK VSS 8f
CWST STROBE VSS 4f
CWID IDLE VSS 3f
CWAW AWAKE VSS 4f
CWVP VP VSS 10f
CWAD AZD VSS 4f
CWK1 PARK1 VSS 3f
CWK2 PARK2 VSS 3f
CWK3 PARK3 VSS 3f
.ends pd_core
