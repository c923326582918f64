* clock_start: phase clock started by ENABLE inside its pd_core
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/pd_core.spice

* supplies and bias
VPD VDDE 0 {vdd}
VLOG VDDD 0 {vdd}
VBIAS VDDA 0 {vdd}
IBC VDDA IBC 5u

* follower output and VOUT stand-ins through their source impedances
VSH SHS 0 0.9
RSH SHS SHOUT 1k
VVO VOS 0 0.9
RVO VOS VOUT 1k

* ENABLE through a kit inverter, BLANK held high so that PEAK stays clear
* ENABLE stays high for 300 ns, so that three N1 edges fit at ss, where Ts is near 33 ns.
VENI ENI 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 310n 0 310.2n {vdd})
XIEN ENI 0 0 VDDD VDDD ENABLE sky130_fd_sc_hd__inv_1
XISQ VDDD 0 0 VDDD VDDD SEQUENCE sky130_fd_sc_hd__inv_1
XIBL 0 0 0 VDDD VDDD BLANK sky130_fd_sc_hd__inv_1

* pd_core with the clock under test, STROBE into a logic input
XPD VDDE 0 IBC VOS ENABLE SEQUENCE BLANK 0 SHOUT VOUT VI PEAK STROBE pd_core
XSTL STROBE 0 0 VDDD VDDD STROBEL sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* A 50 ps step keeps the timing and the awake current within 0.3% of a 20 ps run at tt and ss.
* A 0.1 ns step moved the non-overlap by 1.3% at tt.
tran 50p 400n

* find the edges, every figure starts as a failure marker
let vh = 0.5*v(vdde)[0]
let vl = 0.1*v(vdde)[0]
let t_run = -1
let n1r1 = -1
let n1r2 = -1
let n1r3 = -1
let n1f1 = -1
let n1f2 = -1
let n2r1 = -1
let n2f1 = -1
let n2r2 = -1
let n3r1 = -1
let n3f1 = -1
let n1l = -1
let n2l = -1
let n3l = -1
let n1lr = -1
let n2lr = -1
let n3lr = -1
let n1lf = -1
let n2lf = -1
let n3lf = -1
let n1lr2 = -1
let n1lf2 = -1
let n2lr2 = -1
let n1count = -1
let i_run = 1
let i_stop = 1
meas tran t_run when v(xpd.run)=vh rise=1
meas tran n1r1 when v(xpd.n1)=vh rise=1
meas tran n1r2 when v(xpd.n1)=vh rise=2
meas tran n1r3 when v(xpd.n1)=vh rise=3
meas tran n2r1 when v(xpd.n2)=vh rise=1
meas tran n3r1 when v(xpd.n3)=vh rise=1
meas tran n1lf when v(xpd.n1)=vl fall=1
meas tran n2lr when v(xpd.n2)=vl rise=1
meas tran n2lf when v(xpd.n2)=vl fall=1
meas tran n3lr when v(xpd.n3)=vl rise=1
meas tran n3lf when v(xpd.n3)=vl fall=1
meas tran n1lr2 when v(xpd.n1)=vl rise=2
meas tran n1lf2 when v(xpd.n1)=vl fall=2
meas tran n2lr2 when v(xpd.n2)=vl rise=2
meas tran i_run avg i(vpd) from=40n to=300n
meas tran i_stop avg i(vpd) from=360n to=400n

* judge the start: N1 first, then N2, N3, N1, each gap 1.5 ns or more
let gap1 = n2lr - n1lf
let gap2 = n3lr - n2lf
let gap3 = n1lr2 - n3lf
let gap4 = n2lr2 - n1lf2
let gapmin = gap1
if gap2 < gapmin
  let gapmin = gap2
end
if gap3 < gapmin
  let gapmin = gap3
end
if gap4 < gapmin
  let gapmin = gap4
end
let ok = 1
if t_run < 0 | n1r1 < 0 | n1r2 < 0 | n1r3 < 0 | n2r1 < 0 | n3r1 < 0
  let ok = 0
end
if n1lf < 0 | n2lr < 0 | n2lf < 0 | n3lr < 0 | n3lf < 0 | n1lr2 < 0 | n1lf2 < 0 | n2lr2 < 0
  let ok = 0
end
if n1r1 > n2r1 | n2r1 > n3r1 | n3r1 > n1r2
  let ok = 0
end
if gapmin < 1.5e-9
  let ok = 0
end
echo "started = $&ok"

* print the timing only when every edge was found
if ok > 0
  let ts_ns = (n1r3 - n1r2)/3e-9
  let nonoverlap_ns = gapmin/1e-9
  let first_n1_ns = (n1r1 - t_run)/1e-9
  echo "ts_ns = $&ts_ns"
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "first_n1_ns = $&first_n1_ns"
end
let awake_ua = -i_run/1e-6
let idle_ua = -i_stop/1e-6
echo "pd_core_awake_ua = $&awake_ua"
echo "pd_core_idle_ua = $&idle_ua"
.endc
.end
