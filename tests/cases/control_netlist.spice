* channel_control in the generator's format, cut to its flops and a few gates
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X21 a_1283_21# a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X11 a_1462_47# a_1108_47# a_1283_21# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt channel_control VDDD VSS HIT RESET PEAK STROBE ENABLE HOLD_ON FLAG CLAMP CSA_RESET RESET_SEQUENCE BLANK
X0 RESET_SEQUENCE VSS VSS VDDD VDDD n_not_request sky130_fd_sc_hd__inv_1
X1 STROBE VSS VSS VDDD VDDD n_not_strobe sky130_fd_sc_hd__inv_1
XQ_n_count_0 STROBE n_count_next_0 n_count_keep VSS VSS VDDD VDDD n_count_0 sky130_fd_sc_hd__dfrtp_1
XQ_n_start RESET n_start_next n_not_strobe VSS VSS VDDD VDDD n_start sky130_fd_sc_hd__dfrtp_1
XQ_n_blank_count_0 STROBE n_blank_next ENABLE VSS VSS VDDD VDDD n_blank_count_0 sky130_fd_sc_hd__dfrtp_1
XQ_RESET_SEQUENCE RESET n_request_next n_request_keep VSS VSS VDDD VDDD RESET_SEQUENCE sky130_fd_sc_hd__dfrtp_1
XQ_ENABLE HIT n_tie_high n_not_request VSS VSS VDDD VDDD ENABLE sky130_fd_sc_hd__dfrtp_1
X9 ENABLE VSS VSS VDDD VDDD HOLD_ON sky130_fd_sc_hd__buf_2
.ends channel_control
