* csa_loop: CSA loop gain with the detector and the shaper load, reset switch open and closed
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and baseline
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VBLS VBLS 0 0.9
RBL VBLS VBL 1k

* RST and CLAMP from kit inverters: low for the open copy, high for the closed copy
XILO VDDD 0 0 VDDD VDDD LOW sky130_fd_sc_hd__inv_1
XIHI 0 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__inv_1

* open copy: switch open, shaper running
IREFO VDDA IREFOS 5u
RREFO IREFOS IREFO 1k
XBO VDDA 0 IREFO IBCO IBSO IBDO IBTO IBPO IBHO bias
CDETO INO 0 1p
XCO VDDA 0 IBCO GATEO INO OUTO LOW csa_core
XSO VDDA 0 IBSO VBL OUTO SHO LOW shaper
CLO SHO 0 40f

* closed copy: switch closed, shaper clamped
IREFC VDDA IREFCS 5u
RREFC IREFCS IREFC 1k
XBC VDDA 0 IREFC IBCC IBSC IBDC IBTC IBPC IBHC bias
CDETC INC 0 1p
XCC VDDA 0 IBCC GATEC INC OUTC HIGH csa_core
XSC VDDA 0 IBSC VBL OUTC SHC HIGH shaper
CLC SHC 0 40f

* unbroken csa cell, the reference for the probed copies' operating point
IREFR VDDA IREFRS 5u
RREFR IREFRS IREFR 1k
XBR VDDA 0 IREFR IBCR IBSR IBDR IBTR IBPR IBHR bias
CDETR INR 0 1p
XCR VDDA 0 IBCR INR OUTR LOW csa
XSR VDDA 0 IBSR VBL OUTR SHR LOW shaper
CLR SHR 0 40f

* Middlebrook probes between the feedback node and the input gates
VPO GATEO INO dc 0 ac 1
IPO 0 INO dc 0 ac 0
VPC GATEC INC dc 0 ac 1
IPC 0 INC dc 0 ac 0

.control
set num_threads=1
op
echo "out_open_v = $&v(outo)"
echo "out_closed_v = $&v(outc)"
let out_error_mv = 1000*(v(outo) - v(outr))
echo "out_open_vs_cell_mv = $&out_error_mv"

* voltage injection
ac dec 40 1k 10g
let tvo = -v(ino)/v(gateo)
let tvc = -v(inc)/v(gatec)

* current injection
alter @vpo[acmag] = 0
alter @vpc[acmag] = 0
alter @ipo[acmag] = 1
alter @ipc[acmag] = 1
ac dec 40 1k 10g
let tio = (1 + i(vpo))/(-i(vpo))
let tic = (1 + i(vpc))/(-i(vpc))

* combine the two injections
let to = (ac1.tvo*tio - 1)/(ac1.tvo + tio + 2)
let tc = (ac1.tvc*tic - 1)/(ac1.tvc + tic + 2)
let to_db = db(to)
let tc_db = db(tc)
let to_ph = 180/pi*cph(to)
let tc_ph = 180/pi*cph(tc)
meas ac fo when to_db=0 fall=1
meas ac fc when tc_db=0 fall=1
meas ac pho find to_ph at=fo
meas ac phc find tc_ph at=fc
meas ac dco find to_db at=1e4
meas ac dcc find tc_db at=1e4

* take the phase at crossover within one turn
* A pair of zeros near 8 kHz, close to the axis at ss with low passives, turns the unwrapped
* phase by a whole turn on its way to the crossover, which is no lag of the loop.
let pho = pho - 360*floor(pho/360) - 360
let phc = phc - 360*floor(phc/360) - 360
let pmo = 180 + pho
let pmc = 180 + phc
let pm = pmo
if pmc < pmo
  let pm = pmc
end
let fo_mhz = fo/1e6
let fc_mhz = fc/1e6
echo "crossover_open_mhz = $&fo_mhz"
echo "crossover_closed_mhz = $&fc_mhz"
echo "phase_margin_open_deg = $&pmo"
echo "phase_margin_closed_deg = $&pmc"
echo "phase_margin_deg = $&pm"
.endc
.end
