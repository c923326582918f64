* a channel netlist in the project's format, cut to the instances the wake bench rewires
.subckt channel VDDA VDDE VDDD VSS IN IREF VBL VTHR TRIM2 TRIM1 TRIM0 RESET FLAG VOUT
XCSA VDDA VSS IB_CSA IN CSAOUT CSA_RESET csa
XSHA VDDA VSS IB_SHA VBL CSAOUT SHOUT CLAMP shaper
XDIS VDDA VSS IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XPD VDDE VSS IB_PD VBL ENABLE SEQUENCE BLANK FLAG SHOUT VOUT VI PEAK STROBE pd_core
XCTL VDDD VSS HIT RESET PEAK STROBE ENABLE HOLD_ON FLAG CLAMP CSA_RESET SEQUENCE BLANK channel_control
CWHT HIT VSS 8f
.ends channel
