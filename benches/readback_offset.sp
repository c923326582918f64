* readback_offset: the read-back with the hold buffer's reference input 12 mV off
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/pd_core.spice

* the read pair's reference-side device 12 mV higher in threshold
* A mismatch sample left VI 12 mV under VBL in the hold. The threshold shift gives the buffer's
* own input pair that offset, wherever the design takes its reference.
.control
let shifted = @m.xhb.xm2r.msky130_fd_pr__nfet_01v8_lvt[delvto] + 12m
alter @m.xhb.xm2r.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
.endc
.include readback_run.inc
