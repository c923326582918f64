* pd_core: event-clocked sampled peak detector
.subckt pd_core VDDE VSS IB_CMP VBL ENABLE RESET_SEQUENCE BLANK FLAG SHOUT VOUT VI PEAK STROBE

* hold the sequence until its last write ends
* The sequence ends on a STROBE, which is where a write opens. Cut short, that write moved its
* cell's gate by up to 30 mV, so SEQUENCE_HELD keeps the clock running to the end of the phase,
* and SEQUENCE, which also keeps the transconductor awake, falls three delay cells later.
XWRT N1 N2 N3 VSS VSS VDDE VDDE WRITING sky130_fd_sc_hd__or3_1
XSQH SEQUENCE_HELD WRITING RESET_SEQUENCE VSS VSS VDDE VDDE SEQUENCE_HELD sky130_fd_sc_hd__a21o_1
XSQ1 SEQUENCE_HELD VSS VSS VDDE VDDE SEQUENCE_LATE1 sky130_fd_sc_hd__clkdlybuf4s50_1
XSQ2 SEQUENCE_LATE1 VSS VSS VDDE VDDE SEQUENCE_LATE2 sky130_fd_sc_hd__clkdlybuf4s50_1
XSQ3 SEQUENCE_LATE2 VSS VSS VDDE VDDE SEQUENCE_LATE3 sky130_fd_sc_hd__clkdlybuf4s50_1
XSQO SEQUENCE_HELD SEQUENCE_LATE3 VSS VSS VDDE VDDE SEQUENCE sky130_fd_sc_hd__or2_1

* run the clock from ENABLE until FLAG, and through the sequence
* Once the sequence has stopped the clock, CLR clears the ring for two delay cells before an
* ENABLE that came meanwhile may start it again, so that every event starts with N1.
XIFL FLAG VSS VSS VDDE VDDE FLAGB sky130_fd_sc_hd__inv_1
XENC SEQUENCE ENABLE VSS VSS VDDE VDDE ENABLE_CLOCK sky130_fd_sc_hd__and2b_1
XRUN ENABLE_CLOCK FLAGB SEQUENCE_HELD VSS VSS VDDE VDDE RUN sky130_fd_sc_hd__a21o_1
XCLR ENABLE_CLOCK SEQUENCE_HELD SEQUENCE_LATE1 VSS VSS VDDE VDDE CLR sky130_fd_sc_hd__nor3_1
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
* the delay of SEL after every phase step. PEAK clears the connections, so that no cell reaches
* Y while the clock runs on to FLAG.
XDAY SEL VSS VSS VDDE VDDE AZD sky130_fd_sc_hd__clkdlybuf4s50_1
XDAN AZD VSS VSS VDDE VDDE AZDB sky130_fd_sc_hd__inv_1
XIPK PEAK VSS VSS VDDE VDDE PEAKB sky130_fd_sc_hd__inv_1
XRNC ENABLE_CLOCK PEAKB SEQUENCE_HELD VSS VSS VDDE VDDE RUN_CONNECT sky130_fd_sc_hd__a21o_1
XCF1 AZDB P2 RUN_CONNECT VSS VSS VDDE VDDE CONN1 sky130_fd_sc_hd__dfrtp_1
XCF2 AZDB P3 RUN_CONNECT VSS VSS VDDE VDDE CONN2 sky130_fd_sc_hd__dfrtp_1
XCF3 AZDB P1 RUN_CONNECT VSS VSS VDDE VDDE CONN3 sky130_fd_sc_hd__dfrtp_1

* read the frozen cell, the earlier one of the phase that latched PEAK
* The phase is latched as PEAK rises, a tick before the ring steps, so that the read select
* stays on the frozen cell while the clock runs on.
XPL1 P1 PEAK VSS VSS VDDE VDDE PL1 sky130_fd_sc_hd__dlxtn_1
XPL2 P2 PEAK VSS VSS VDDE VDDE PL2 sky130_fd_sc_hd__dlxtn_1
XPL3 P3 PEAK VSS VSS VDDE VDDE PL3 sky130_fd_sc_hd__dlxtn_1
XRD1 PEAK PL3 VSS VSS VDDE VDDE RD1 sky130_fd_sc_hd__and2_1
XRD2 PEAK PL1 VSS VSS VDDE VDDE RD2 sky130_fd_sc_hd__and2_1
XRD3 PEAK PL2 VSS VSS VDDE VDDE RD3 sky130_fd_sc_hd__and2_1

* park cell k-1 from just after its write until it is connected, and never from PEAK on
* The park starts two delay cells after the write ends, so that the cell's gate switch is open
* before its outer terminal moves, and ends only once the connection has closed.
XDAX AZD VSS VSS VDDE VDDE AZD2 sky130_fd_sc_hd__clkdlybuf4s50_1
XDAW AZD2 VSS VSS VDDE VDDE AZD3 sky130_fd_sc_hd__clkdlybuf4s50_1
XPEN AZD2 AZD3 PEAKB VSS VSS VDDE VDDE PARKEN sky130_fd_sc_hd__o21a_1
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
CWPB PEAKB VSS 4f
CWFB FLAGB VSS 2f
CWWR WRITING VSS 3f
CWSH SEQUENCE_HELD VSS 4f
CWSQ SEQUENCE VSS 4f
CWS1 SEQUENCE_LATE1 VSS 2f
CWS2 SEQUENCE_LATE2 VSS 2f
CWS3 SEQUENCE_LATE3 VSS 2f
CWEC ENABLE_CLOCK VSS 4f
CWRN RUN VSS 4f
CWRC RUN_CONNECT VSS 4f
CWL1 PL1 VSS 2f
CWL2 PL2 VSS 2f
CWL3 PL3 VSS 2f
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
