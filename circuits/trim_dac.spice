* trim_dac: 3-bit steered current DAC
.subckt trim_dac VDDA VSS IB TRIM2 TRIM1 TRIM0 TRIMP TRIMN

* bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA reference for 1:19 unit mirrors

* bit inverters
XMI2N TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum inverter
XMI2P TRIMB2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum inverter
XMI1N TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum inverter
XMI1P TRIMB1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum inverter
XMI0N TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum inverter
XMI0P TRIMB0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum inverter

* unit sinks, 2^k repeated units per bit
XMU20 S2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step
XMU21 S2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step
XMU22 S2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step
XMU23 S2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step
XMU10 S1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step
XMU11 S1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step
XMU00 S0 IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.58 L=8.5 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; long narrow unit, about 0.13 uA sets 3.6 mV per step

* steering switches, a set bit moves its units from TRIMP to TRIMN
XMSP2 TRIMP TRIMB2 S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, carries under 0.5 uA
XMSN2 TRIMN TRIM2 S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, carries under 0.5 uA
XMSP1 TRIMP TRIMB1 S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, carries under 0.5 uA
XMSN1 TRIMN TRIM1 S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, carries under 0.5 uA
XMSP0 TRIMP TRIMB0 S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, carries under 0.5 uA
XMSN0 TRIMN TRIM0 S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, carries under 0.5 uA
.ends trim_dac
