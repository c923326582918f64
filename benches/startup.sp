* startup: front end from a supply ramp, its first reset sequence after a wait, then a charge
.include header.spice
.include kit_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/discriminator.spice
.include ../circuits/trim_dac.spice
.include ../circuits/v2i.spice
.csparam phase={phase}
.csparam vdd={vdd}

* supplies, ramped from 0 V in 20 ns by the run
VA VDDA 0 PWL(0 {vdd})
VE VDDE 0 PWL(0 {vdd})
VD VDDD 0 PWL(0 {vdd})

* reference current, baseline and threshold through their source impedances, ramped with the supplies
IREF VDDA IREFS PWL(0 5u)
RREF IREFS IREF 1k
VBLS VBLS 0 PWL(0 0.9)
RBL VBLS VBL 1k
CBL VBL 0 100p
VTHS VTHS 0 PWL(0 0.9185)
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

* front end with the channel's loads on the follower: the discriminator at mid trim code and the
* asleep v2i, whose input switch passes SHOUT to its gate; the hold buffer does not load SHOUT
XBIAS VDDA 0 IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB bias
XCSA VDDA 0 IB_CSA IN CSAOUT CSA_RESET csa
XSHA VDDA 0 IB_SHA VBL CSAOUT SHOUT CLAMP shaper
XDIS VDDA 0 IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRM VDDA 0 IB_TRIM VDDD 0 0 TRIMP TRIMN trim_dac
XV2I VDDE 0 VBL 0 0 SHOUT VBL VDDE VI VC v2i
RVI VI VBL 100k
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

* reltol 1e-5 as the recovery bench, whose peaks move by up to 0.15% of reading at 1e-3
.option klu noinit reltol=1e-5
.control
set num_threads=1
save v(shout) v(hit) v(csaout) v(xcsa.xcore.vgf)
let high = vdd/2
let amps = 4.9*0.25u

* The first run starts from the DC operating point and resets at 1 us; the second ramps the
* supplies, IREF, VBL and VTHR from 0 V over 20 ns and resets after the wait that the README
* gives. Each RESET sequence closes the CSA's reset switch for 4 phases and clamps the shaper for
* 12, and 4.9 fC comes 50 us after the RESET edge. The second run's reading is compared with the
* first's, taken at the same step limit. That limit, 100 ns, serves the whole run: with
* nostepsizelimit set it is a fiftieth of the run, and ngspice merges breakpoints closer than 5e-5
* of it, so the charge's 1 ns corners were lost in runs over about 900 us. The sources take their
* corners as vectors, because $& prints six digits, too few for 1 ns at 1 ms; the measures take
* their times through $& and so move by up to 1 ns, where the follower is at rest or slow.
foreach wait_us 0 1000
  let ramped = $wait_us gt 0
  let tedge = $wait_us*1u + (1 - ramped)*1u
  let tend = tedge + 12*phase
  let tq = tedge + 50u
  let tstop = tq + 1u
  let from = (1 - ramped)
  if ramped
    echo "startup: supplies ramped from 0 V, RESET edge at $wait_us us, 4.9 fC 50 us later"
  else
    echo "startup: from the DC operating point, RESET edge at 1 us, 4.9 fC 50 us later"
  end

  * each supply and reference from its start to its level at 20 ns
  let ramp = vector(4)*0
  let ramp[2] = 20n
  let ramp[1] = from*vdd
  let ramp[3] = vdd
  alter @va[pwl] = ramp
  alter @ve[pwl] = ramp
  alter @vd[pwl] = ramp
  let ramp[1] = from*0.9
  let ramp[3] = 0.9
  alter @vbls[pwl] = ramp
  let ramp[1] = from*0.9185
  let ramp[3] = 0.9185
  alter @vths[pwl] = ramp
  let ramp[1] = from*5u
  let ramp[3] = 5u
  alter @iref[pwl] = ramp

  * CSA_RESET's drive low from the edge for 4 phases, CLAMP's for 12
  let drive = vector(12)*0
  let drive[1] = from*vdd
  let drive[2] = 20n
  let drive[3] = vdd
  let drive[4] = tedge - 0.5n
  let drive[5] = vdd
  let drive[6] = tedge + 0.5n
  let drive[8] = tedge + 4*phase - 0.5n
  let drive[10] = tedge + 4*phase + 0.5n
  let drive[11] = vdd
  alter @vrs[pwl] = drive
  let drive[8] = tend - 0.5n
  let drive[10] = tend + 0.5n
  alter @vcl[pwl] = drive

  * 4.9 fC in a 4 ns pulse
  let charge = vector(10)*0
  let charge[2] = tq + 1n
  let charge[4] = tq + 2n
  let charge[5] = amps
  let charge[6] = tq + 5n
  let charge[7] = amps
  let charge[8] = tq + 6n
  alter @iq[pwl] = charge
  tran 0.5n $&tstop 0 100n
  if ramped = 0
    let vgf_op = v(xcsa.xcore.vgf)[0]
    set vgf_op = "$&vgf_op"
    echo "settled_vgf_v = $&vgf_op"
  end

  * the start-up: VGF, the CSA's DC-feedback gate line, and the CSA output before the RESET
  let hit_high = v(hit) gt high
  set tag = settled
  if ramped
    set tag = startup
    let vgf_at = 0.99*$vgf_op
    meas tran vgf_time when v(xcsa.xcore.vgf)=$&vgf_at rise=1
    let vgf_us = 1e6*vgf_time
    echo "startup_vgf_99pct_us = $&vgf_us"
    let before = tedge - 10n
    meas tran csa_before find v(csaout) at=$&before
    echo "startup_csaout_before_reset_v = $&csa_before"
    meas tran hit_early integ hit_high from=20n to=$&tedge
    let early_ns = 1e9*hit_early
    echo "startup_hit_before_reset_ns = $&early_ns"
  end

  * after the sequence: HIT, the follower's drift and the 4.9 fC reading against the settled one
  let quiet = tend + 20n
  meas tran hit_after integ hit_high from=$&quiet to=$&tq
  let after_ns = 1e9*hit_after
  echo "{$tag}_hit_after_sequence_ns = $&after_ns"
  let settle = tend + 1u
  let pre = tq - 1n
  meas tran shout_settle find v(shout) at=$&settle
  meas tran shout_pre find v(shout) at=$&pre
  let drift_mv = 1000*(shout_pre - shout_settle)
  echo "{$tag}_follower_drift_mv = $&drift_mv"
  meas tran top max v(shout) from=$&tq to=$&tstop
  let peak = top - shout_pre
  let peak_mv = 1000*peak
  echo "{$tag}_peak_mv = $&peak_mv"
  if ramped
    let shift_mv = 1000*(shout_pre - $settled_pre)
    let peak_pct = 100*(peak - $settled_peak)/$settled_peak
    echo "startup_baseline_shift_mv = $&shift_mv"
    echo "startup_peak_shift_pct = $&peak_pct"
  else
    set settled_pre = "$&shout_pre"
    set settled_peak = "$&peak"
  end
  destroy all
end
.endc
.end
