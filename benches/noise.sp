* noise: equivalent noise charge of csa and shaper with the 1 pF detector
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* reference current and baseline through their source impedances
IREF VDDA IREFS 5u
RREF IREFS IREF 1k
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
VTHS VTHS 0 0.918
RTH VTHS VTHR 10k

* detector: 1 pF and a 10 ns, 1 fC electron pulse
CDET IN 0 1p
IQ IN 0 dc 0 ac 1 PWL(0 0 100n 0 100.1n 0.1u 110n 0.1u 110.1n 0)

* RST and CLAMP held low by kit inverters
XIRST VDDD 0 0 VDDD VDDD RST sky130_fd_sc_hd__inv_1
XICL VDDD 0 0 VDDD VDDD CLAMP sky130_fd_sc_hd__inv_1

* channel front end
XBIAS VDDA 0 IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB bias
XCSA VDDA 0 IB_CSA IN OUT RST csa
XSHA VDDA 0 IB_SHA VBL OUT SHOUT CLAMP shaper

* follower load: discriminator with its trim DAC at mid code, the V2I switch, HIT into a buffer
XDIS VDDA 0 IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRIM VDDA 0 IB_TRIM VDDA 0 0 TRIMP TRIMN trim_dac
CSW SHOUT 0 10f
XHB HIT 0 0 VDDA VDDA HITB sky130_fd_sc_hd__buf_1
RPD IB_PD 0 100k
RHB IB_HB 0 100k

.control
set num_threads=1

* operating point and block currents
op
let shout_mv = 1000*v(shout)
echo "shout_baseline_mv = $&shout_mv"
let base_mv = 1000*(v(shout) - v(vbl))
echo "shout_offset_mv = $&base_mv"

* gain and peaking from the 1 fC transient
tran 0.2n 700n
meas tran base find v(shout) at=99n
meas tran peak max v(shout) from=100n to=600n
meas tran tpeak max_at v(shout) from=100n to=600n
let ok = 1
if base < 0.5
  let ok = 0
end
if peak < base
  let ok = 0
end
let gain = 1000*(peak - base)
let peaking = 1e9*(tpeak - 100n)
if ok > 0
  echo "gain_mv_per_fc = $&gain"
  echo "peaking_ns = $&peaking"
end
let step_volt_per_electron = (peak - base)/6241.5

* output noise from 1 kHz to 1 GHz
* This is a .noise estimate of a circuit that is static between events.
noise v(shout) IQ dec 40 1k 1g 1
setplot noise1
let power = integ(onoise_spectrum^2)
let total = sqrt(power[length(power)-1])
let total_uv = 1e6*total
echo "noise_rms_uv = $&total_uv"

* check that the shaper's poly resistors make noise
let body = integ(onoise_r.xsha.xrd.x0.rbody_thermal^2)
let ok_body = 1
if body[length(body)-1] <= 0
  echo "error: the poly resistor bodies gave no noise"
  let ok_body = 0
end
let enc = total/tran1.step_volt_per_electron
if tran1.ok > 0 & ok_body > 0
  echo "enc_electrons = $&enc"
end
.endc
.end
