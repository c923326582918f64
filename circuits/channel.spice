* channel: julpeakchannel readout channel
.subckt channel VDDA VDDE VDDD VSS IN IREF VBL VTHR TRIM2 TRIM1 TRIM0 RESET FLAG VOUT

* bias
XBIAS VDDA VSS IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB bias

* front end
XCSA VDDA VSS IB_CSA IN CSAOUT CSA_RESET csa
XSHA VDDA VSS IB_SHA VBL CSAOUT SHOUT CLAMP shaper

* hit discriminator
XDIS VDDA VSS IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRM VDDA VSS IB_TRIM TRIM2 TRIM1 TRIM0 TRIMP TRIMN trim_dac

* peak detector and read-back
* The hold buffer zeroes its offset while BLANK is high and holds VOUT at VBL until PEAK, then
* servos VI to VBL, where the read-back balances.
XPD VDDE VSS IB_PD VBL ENABLE SEQUENCE BLANK FLAG SHOUT VOUT VI PEAK STROBE pd_core
XHB VDDE VSS IB_HB HOLD_EN BLANK PEAK VBL VI VOUT VOUT hold_buffer

* park VOUT on VBL between events
* An idle VOUT floated to about 1.7 V, and the wake from there took the whole zero. The buffer
* zeroes through the reset sequence with VOUT on VBL, so VOUT is already there when the park
* switch closes.
XHEN HOLD_ON SEQUENCE VSS VSS VDDE VDDE HOLD_EN sky130_fd_sc_hd__or2_1
XHEI HOLD_EN VSS VSS VDDE VDDE HOLD_ENB sky130_fd_sc_hd__inv_1
XPKN VOUT HOLD_ENB VBL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VOUT is idle
XPKP VOUT HOLD_EN VBL VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes 0.9 V at ss with the n device

* control
XCTL VDDD VSS HIT RESET PEAK STROBE ENABLE HOLD_ON FLAG CLAMP CSA_RESET SEQUENCE BLANK channel_control

* estimated wire loads
CWCO CSAOUT VSS 15f
CWSH SHOUT VSS 30f
CWTP TRIMP VSS 5f
CWTN TRIMN VSS 5f
CWHT HIT VSS 8f
CWEN ENABLE VSS 10f
CWHO HOLD_ON VSS 8f
CWHE HOLD_EN VSS 4f
CWSQ SEQUENCE VSS 8f
CWBL BLANK VSS 6f
CWCL CLAMP VSS 8f
CWCR CSA_RESET VSS 6f
CWPK PEAK VSS 8f
CWST STROBE VSS 8f
CWVI VI VSS 10f
CWVO VOUT VSS 10f
CWBC IB_CSA VSS 10f
CWBS IB_SHA VSS 10f
CWBD IB_DIS VSS 10f
CWBT IB_TRIM VSS 10f
CWBP IB_PD VSS 15f
CWBH IB_HB VSS 15f
.ends channel
