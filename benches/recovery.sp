* recovery: front end through CLAMP and the reset sequence
.include header.spice
.include kit_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/discriminator.spice
.include ../circuits/trim_dac.spice
.csparam phase={phase}
.csparam vdd={vdd}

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
save v(shout) v(hit)

* The channel's overload case: a charge at 20 ns, the reader's RESET edge at 470 ns and 7 fC at
* 1020 ns. CLAMP rises 1.5 phases after the follower's peak, where PEAK latches, and the sequence
* holds CSA_RESET for 4 phases from the edge and CLAMP for 8 more.
let t0 = 20n
let tedge = 470n
let tnext = 1020n
let tstop = 1400n
let topen = tedge + 4*phase
let tend = tedge + 12*phase
let high = vdd/2
echo "recovery: phase $&phase s, CSA_RESET until $&topen s, CLAMP until $&tend s"
set worst_fall = 0
set worst_hit = 0
set worst_shout = 0
set worst_peak = 0

* lone 7 fC
echo "recovery: lone 7 fC"
alter @iq[pwl] = [ 0 0 20n 0 21n 1.75u 24n 1.75u 25n 0 ]
tran 0.5n 500n 0 0.5n
meas tran base find v(shout) at=19n
meas tran top max v(shout) from=20n to=500n
let lone = top - base
set lone = "$&lone"
let lone_mv = 1000*lone
echo "lone_peak_mv = $&lone_mv"
destroy all

foreach q 1 7 20 0
  let amps = $q*0.25u

  * place CLAMP where PEAK would latch, or at the RESET edge with no charge
  let tclamp = tedge
  if $q > 0
    alter @iq[pwl] = [ 0 0 20n 0 21n $&amps 24n $&amps 25n 0 ]
    alter @vrs[pwl] = [ 0 $&vdd ]
    alter @vcl[pwl] = [ 0 $&vdd ]
    tran 0.5n 460n 0 0.5n
    meas tran tpeak max_at v(shout) from=20n to=460n
    let tclamp = tpeak + 1.5*phase
    destroy all
  end
  let tc0 = tclamp - 0.5n
  let tc1 = tclamp + 0.5n
  let te0 = tend - 0.5n
  let te1 = tend + 0.5n
  let tr0 = tedge - 0.5n
  let tr1 = tedge + 0.5n
  let to0 = topen - 0.5n
  let to1 = topen + 0.5n

  * charge, CLAMP, the reset sequence and 7 fC
  echo "recovery: $q fC, CLAMP from $&tclamp s, 7 fC at 1020 ns"
  alter @iq[pwl] = [ 0 0 20n 0 21n $&amps 24n $&amps 25n 0 1020n 0 1021n 1.75u 1024n 1.75u 1025n 0 ]
  alter @vrs[pwl] = [ 0 $&vdd $&tr0 $&vdd $&tr1 0 $&to0 0 $&to1 $&vdd ]
  alter @vcl[pwl] = [ 0 $&vdd $&tc0 $&vdd $&tc1 0 $&te0 0 $&te1 $&vdd ]
  tran 0.5n 1400n 0 0.5n
  meas tran base find v(shout) at=19n

  * follower and HIT after CLAMP rises
  if $q > 0
    foreach after 25 50 100 200
      let at = tclamp + $after*1n
      meas tran level find v(shout) at=$&at
      let level_mv = 1000*(level - base)
      echo "clamp_shout_mv_q{$q}_t{$after} = $&level_mv"
    end
    let hit_high = v(hit) gt high
    meas tran hit_time integ hit_high from=$&tclamp to=$&tedge
    let fall_ns = 1e9*hit_time
    echo "clamp_hit_ns_q{$q} = $&fall_ns"
    if fall_ns > $worst_fall
      set worst_fall = "$&fall_ns"
    end
  end

  * follower after CLAMP falls, and HIT before the next charge
  foreach after 0 50 100
    let at = tend + $after*1n
    meas tran level find v(shout) at=$&at
    let error_mv = 1000*(level - base)
    echo "shout_error_mv_q{$q}_t{$after} = $&error_mv"
  end
  meas tran level find v(shout) at=1019n
  let error_mv = 1000*(level - base)
  echo "shout_error_mv_q{$q}_before = $&error_mv"
  if abs(error_mv) > $worst_shout
    let worst = abs(error_mv)
    set worst_shout = "$&worst"
  end
  let hit_high = v(hit) gt high
  let hit_from = tedge + 20n
  meas tran hit_time integ hit_high from=$&hit_from to=1020n
  let hit_ns = 1e9*hit_time
  echo "sequence_hit_ns_q{$q} = $&hit_ns"
  if hit_ns > $worst_hit
    set worst_hit = "$&hit_ns"
  end

  * 7 fC against the lone one
  meas tran top max v(shout) from=1020n to=1400n
  let peak_error = 100*(top - base - $lone)/$lone
  echo "peak_error_pct_after_q{$q} = $&peak_error"
  if abs(peak_error) > $worst_peak
    let worst = abs(peak_error)
    set worst_peak = "$&worst"
  end
  destroy all
end

echo "clamp_hit_ns = $worst_fall"
echo "sequence_hit_ns = $worst_hit"
echo "shout_error_mv = $worst_shout"
echo "peak_error_pct = $worst_peak"
.endc
.end
