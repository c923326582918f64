* phase_clock: relaxation oscillator and phase sequencer
.subckt phase_clock VDDE VSS IB RUN CLR N1 N2 N3 P1 P2 P3 SEL AZ MZ CMP STROBE Z3

* terminate the bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps the line at its usual level, the oscillator itself needs no bias

* buffer the controls
XBR RUN VSS VSS VDDE VDDE RUNI sky130_fd_sc_hd__buf_2
XBC CLR VSS VSS VDDE VDDE CLRB sky130_fd_sc_hd__inv_2

* time the body of each tick, S high
XGM RUNI S VSS VSS VDDE VDDE GM sky130_fd_sc_hd__nand2_1
XMPM RM GM VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on-resistance far below the resistor
XRM RM CM VSS sky130_fd_pr__res_high_po_0p35 L=360 ; about 360 kOhm, Ts near 25 ns so that the comparator's steps fit a phase at ff, same resistor kind as the shaper so that Ts tracks its RC
XCM CM VSS sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 ; 15 fF, five times the inverter input, small for power
XMNM CM GM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empties the capacitor within 0.2 ns

* time the gap at the end of each tick, S low
* The gap timer takes the inverse of S rather than SB, because with SB both timers could sit
* charged with S and SB high, a state that a transient started with RUN high never leaves.
XIS S VSS VSS VDDE VDDE SN sky130_fd_sc_hd__inv_1
XGG RUNI SN VSS VSS VDDE VDDE GG sky130_fd_sc_hd__nand2_1
XMPG RG GG VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on-resistance far below the resistor
XRG RG CG VSS sky130_fd_pr__res_high_po_0p35 L=180 ; about 180 kOhm, gap near 1.5 ns
XCG CG VSS sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 ; 8 fF, the gap needs no close tracking
XMNG CG GG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empties the capacitor within 0.2 ns

* hold S in a latch, RUN low forces the gap state
XIM CM VSS VSS VDDE VDDE CMB sky130_fd_sc_hd__inv_1
XIG CG VSS VSS VDDE VDDE SETB sky130_fd_sc_hd__inv_1
XRS CMB RUNI VSS VSS VDDE VDDE RSTB sky130_fd_sc_hd__and2_1
XLS SETB SB VSS VSS VDDE VDDE S sky130_fd_sc_hd__nand2_1
XLSB RSTB S VSS VSS VDDE VDDE SB sky130_fd_sc_hd__nand2_1
XCK S VSS VSS VDDE VDDE CK sky130_fd_sc_hd__buf_1

* count ticks A B C at each rise of S
* CLR leaves the ring at tick C of phase 3, so the first rise of S opens phase 1.
* Tick A is loaded with neither A nor B, so a ring that powers up empty or doubled recovers in three ticks.
XNT TA TB VSS VSS VDDE VDDE NTA sky130_fd_sc_hd__nor2_1
XTA CK NTA CLRB VSS VSS VDDE VDDE TA sky130_fd_sc_hd__dfrtp_1
XTB CK TA CLRB VSS VSS VDDE VDDE TB sky130_fd_sc_hd__dfrtp_1
XTC CK TB CLRB VSS VSS VDDE VDDE TC sky130_fd_sc_hd__dfstp_1

* step the phase ring at the start of tick A
XNQ Q1 Q2 VSS VSS VDDE VDDE NQ1 sky130_fd_sc_hd__nor2_1
XQ1 TA NQ1 CLRB VSS VSS VDDE VDDE Q1 sky130_fd_sc_hd__dfrtp_1
XQ2 TA Q1 CLRB VSS VSS VDDE VDDE Q2 sky130_fd_sc_hd__dfrtp_1
XQ3 TA Q2 CLRB VSS VSS VDDE VDDE Q3 sky130_fd_sc_hd__dfstp_1

* mark tick B of the first phase
* F masks P3 and STROBE of the start state, and rises long after both have gone.
XF TB VDDE CLRB VSS VSS VDDE VDDE F sky130_fd_sc_hd__dfrtp_1

* hold TA through each gap
* The latch is open only in the gap, and TA moves after it has closed, so TA and not TAE never glitches.
* The cell change on Y follows SEL, so it falls in the gap of tick A, after the comparator has stored.
XAZE TA CK VSS VSS VDDE VDDE TAE sky130_fd_sc_hd__dlxtn_1

* gate the outputs with RUN
* Cell k is written in ticks B and C, so the sample is taken at the end of phase k. PEAK is
* latched in the middle of tick C and has half a tick and tick A to stop the next write.
XON1 TA Q1 RUNI VSS VSS VDDE VDDE N1 sky130_fd_sc_hd__and3b_1
XON2 TA Q2 RUNI VSS VSS VDDE VDDE N2 sky130_fd_sc_hd__and3b_1
* F keeps N3 low in the start state, where Q3 is already high.
XON3 TA Q3 RUNI F VSS VSS VDDE VDDE N3 sky130_fd_sc_hd__and4b_1

* hold the phase while stopped, so that the frozen cell stays selected
XOP1 Q1 VSS VSS VDDE VDDE P1 sky130_fd_sc_hd__buf_1
XOP2 Q2 VSS VSS VDDE VDDE P2 sky130_fd_sc_hd__buf_1
XOP3 Q3 F VSS VSS VDDE VDDE P3 sky130_fd_sc_hd__and2_1

* select the earlier cell in tick A, up to its gap
XOSL TAE TA RUNI VSS VSS VDDE VDDE SEL sky130_fd_sc_hd__and3b_1

* time the middle and three quarters of each tick body
* Two more timers of the resistor and capacitor kinds of the body timer, at a half and three
* quarters of its resistance, mark points inside each body, so the comparator's steps follow Ts
* from ss to ff.
XMPH RH GM VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on-resistance far below the resistor
XRH RH CH VSS sky130_fd_pr__res_high_po_0p35 L=180 ; half of XRM
XCH CH VSS sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 ; as XCM
XMNH CH GM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empties the capacitor within 0.2 ns
XIH CH VSS VSS VDDE VDDE HDB sky130_fd_sc_hd__inv_1
XMPQ RQ GM VDDE VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on-resistance far below the resistor
XRQ RQ CQT VSS sky130_fd_pr__res_high_po_0p35 L=270 ; three quarters of XRM
XCQ CQT VSS sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 ; as XCM
XMNQ CQT GM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empties the capacitor within 0.2 ns
XIQ CQT VSS VSS VDDE VDDE QDB sky130_fd_sc_hd__inv_1

* mark those points in the ticks that need them
* CEB is low from the middle of tick C to the middle of tick B. CA is high from the middle of
* tick A to the middle of tick B, CQ from three quarters of tick A to three quarters of tick B.
XCE HDB TB CLRB VSS VSS VDDE VDDE CEB sky130_fd_sc_hd__dfrtn_1
XCA HDB TA CLRB VSS VSS VDDE VDDE CA sky130_fd_sc_hd__dfrtn_1
XCQF QDB TA CLRB VSS VSS VDDE VDDE CQ sky130_fd_sc_hd__dfrtn_1

* compare from tick B to the middle of tick C, PEAK is latched when it ends
XOCM TB CEB VSS VSS VDDE VDDE CMP sky130_fd_sc_hd__or2_1

* store the comparator's offsets from the middle of tick C
* The first stage stores up to tick A, the second up to the middle of tick A and the third up
* to three quarters of it. The last one stores up to the end of SEL.
XOAZ CEB TC VSS VSS VDDE VDDE AZ sky130_fd_sc_hd__and2b_1
XOMZ CEB CA TAE VSS VSS VDDE VDDE MZ sky130_fd_sc_hd__nor3_1
XOZ3 CEB CQ TAE VSS VSS VDDE VDDE Z3 sky130_fd_sc_hd__nor3_1

* count phases on tick B
XOST TB F RUNI VSS VSS VDDE VDDE STROBE sky130_fd_sc_hd__and3_1
.ends phase_clock
