* recovery: front end after the reset sequence
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/discriminator.spice
.include ../circuits/trim_dac.spice
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0
.param corner_factor=1 process_mc_factor=1 mismatch_factor=1
.temp 27
.param vdd=1.8

* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vdd}

* reference current, baseline and threshold through their source impedances
IREF VDDA IREFS 5u
RREF IREFS IREF 1k
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
CBL VBL 0 100p
VTHS VTHS 0 0.9185
RTH VTHS VTHR 10k
CTH VTHR 0 10p

* detector
CDET IN 0 1p
IQ IN 0 PWL(0 0)

* CSA_RESET and CLAMP through kit inverters, so a high drive holds them low
VRS RSTB 0 PWL(0 {vdd})
XIRS RSTB 0 0 VDDD VDDD CSA_RESET sky130_fd_sc_hd__inv_1
VCL CLAMPB 0 PWL(0 {vdd})
XICL CLAMPB 0 0 VDDD VDDD CLAMP sky130_fd_sc_hd__inv_1

* front end with its follower load: the discriminator at mid trim code and the v2i input switch
XBIAS VDDA 0 IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB bias
XCSA VDDA 0 IB_CSA IN CSAOUT CSA_RESET csa
XSHA VDDA 0 IB_SHA VBL CSAOUT SHOUT CLAMP shaper
XDIS VDDA 0 IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRM VDDA 0 IB_TRIM VDDD 0 0 TRIMP TRIMN trim_dac
CSW SHOUT 0 10f
XHB HIT 0 0 VDDA VDDA HITB sky130_fd_sc_hd__buf_1
RPD IB_PD 0 100k
RHB IB_HB 0 100k

* estimated wire loads
CWCO CSAOUT 0 15f
CWSH SHOUT 0 30f
CWCL CLAMP 0 8f
CWCR CSA_RESET 0 6f
CWBC IB_CSA 0 10f
CWBS IB_SHA 0 10f

* The default reltol of 1e-3 moves a peak by up to 0.15% of reading, more than the
* error asked for here.
.option klu noinit reltol=1e-5
.control
set num_threads=1
save v(shout) v(csaout)

* Times in ns. The first charge arrives at 200, the RESET edge 450 later, CLAMP rises at 500
* where FLAG would. CSA_RESET is high for 4 phases of 24.7 ns, CLAMP for 8 more.
let tq = 200n
let trs = 650n
let tend = 946.4n
let tlate = 1200n

* lone 7 fC pulse
echo "recovery: lone 7 fC at 1200 ns"
alter @iq[pwl] = [ 0 0 1200n 0 1201n 1.75u 1204n 1.75u 1205n 0 ]
tran 0.5n 1500n 0 0.5n
meas tran base find v(shout) at=1199n
meas tran top max v(shout) from=1200n to=1500n
let lone_mv = 1000*(top - base)
set lone_mv = "$&lone_mv"
echo "lone_peak_mv = $lone_mv"
destroy all

* sequence alone, then after 7 and 20 fC
alter @vrs[pwl] = [ 0 1.8 649.5n 1.8 650.5n 0 748.3n 0 749.3n 1.8 ]
alter @vcl[pwl] = [ 0 1.8 499.5n 1.8 500.5n 0 945.9n 0 946.9n 1.8 ]
foreach q 0 7 20
  let amps = $q*0.25u
  alter @iq[pwl] = [ 0 0 200n 0 201n $&amps 204n $&amps 205n 0 ]
  echo "recovery: $q fC at 200 ns, sequence from 650 ns"
  tran 0.5n 1950n 0 0.5n
  meas tran base find v(shout) at=199n
  meas tran csabase find v(csaout) at=199n
  foreach after 0 100 200 500 1000
    let at = 946.4n + $after*1n
    meas tran level find v(shout) at=$&at
    meas tran csalevel find v(csaout) at=$&at
    let error_mv = 1000*(level - base)
    let csa_mv = 1000*(csalevel - csabase)
    echo "shout_error_mv_q{$q}_t{$after} = $&error_mv"
    echo "csaout_error_mv_q{$q}_t{$after} = $&csa_mv"
  end
  destroy all
end

* 7 fC pulse 1 us after 7 and 20 fC
foreach q 7 20
  let amps = $q*0.25u
  alter @iq[pwl] = [ 0 0 200n 0 201n $&amps 204n $&amps 205n 0 1200n 0 1201n 1.75u 1204n 1.75u 1205n 0 ]
  echo "recovery: $q fC at 200 ns, sequence, 7 fC at 1200 ns"
  tran 0.5n 1500n 0 0.5n
  meas tran base find v(shout) at=199n
  meas tran top max v(shout) from=1200n to=1500n
  let peak_error = 100*(1000*(top - base) - $lone_mv)/$lone_mv
  echo "peak_error_pct_after_q{$q} = $&peak_error"
  destroy all
end
.endc
.end
