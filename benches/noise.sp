* noise: equivalent noise charge of csa and shaper with the 1 pF detector
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
XBIAS VDDA 0 IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB IB_REF bias
XCSA VDDA 0 IB_CSA IN OUT RST csa
XSHA VDDA 0 IB_SHA VBL OUT SHOUT CLAMP shaper

* follower load: discriminator with its trim DAC at mid code, the V2I switch, HIT into a buffer
XDIS VDDA 0 IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRIM VDDA 0 IB_TRIM VDDA 0 0 TRIMP TRIMN trim_dac
CSW SHOUT 0 10f
XHB HIT 0 0 VDDA VDDA HITB sky130_fd_sc_hd__buf_1
RPD IB_PD 0 100k
RHB IB_HB 0 100k
RRF IB_REF 0 100k

* poly body twin of the shaper network
* The kit's poly resistor body is a behavioural resistor, which ngspice treats as noiseless.
* Its thermal noise is taken from this linear copy of the shaper network, with the body
* values read from kit resistors of the same length. The CSA output is taken as AC ground.
VRDM RDM 0 1
XRDM RDM 0 0 sky130_fd_pr__res_high_po_0p35 L=500
VRIM RIM 0 1
XRIM RIM 0 0 sky130_fd_pr__res_high_po_0p35 L=350
CDT 0 AT 1.2p
RDT AT 0 500k
RIT AT BT 350k
CIT BT 0 90f

.control
set num_threads=1

* operating point and block currents
op
let rd_body = 1/abs(i(vrdm))
let ri_body = 1/abs(i(vrim))
alter RDT = rd_body
alter RIT = ri_body
echo "rd_body_kohm = $&rd_body"
let i_csa = @m.xcsa.xcore.xm2a.msky130_fd_pr__pfet_01v8[id]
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
display
let power = integ(onoise_spectrum^2)
let total = sqrt(power[length(power)-1])
let total_uv = 1e6*total
echo "noise_rms_uv = $&total_uv"

* add the body noise of the twin
noise v(bt) IQ dec 40 1k 1g 1
setplot noise3
let twin_power = integ(onoise_spectrum^2)
let body = sqrt(twin_power[length(twin_power)-1])
let body_uv = 1e6*body
echo "poly_body_noise_uv = $&body_uv"
let rdt_part = integ(onoise_rdt^2)
if rdt_part[length(rdt_part)-1] <= 0
  echo "error: the twin resistors gave no noise"
  let body = 1
end
let enc = sqrt(noise1.power[length(noise1.power)-1] + body^2)/tran1.step_volt_per_electron
let enc_devices = noise1.total/tran1.step_volt_per_electron
echo "enc_devices_electrons = $&enc_devices"
if tran1.ok > 0
  echo "enc_electrons = $&enc"
end
.endc
.end
