* trim_point: hit threshold of the channel front end at every trim code
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference current
VDDA VDDA 0 {vdd}
IREF VDDA IREF 5u

* baseline, threshold and control levels through their source resistances
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
VTHS VTHS 0 0.9185
RTH VTHS VTHR 1k
VRST RSTS 0 0
RRST RSTS RST 1k
VCLAMP CLAMPS 0 0
RCLAMP CLAMPS CLAMP 1k
VT2 T2S 0 0
RT2 T2S TRIM2 1k
VT1 T1S 0 0
RT1 T1S TRIM1 1k
VT0 T0S 0 0
RT0 T0S TRIM0 1k

* detector, 1 fC drawn from IN from 10 ns
CDET IN 0 1p
IQ IN 0 PWL(0 0 10n 0 10.1n 0.5u 12n 0.5u 12.1n 0)

* front end
XBIAS VDDA 0 IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB bias
XCSA VDDA 0 IB_CSA IN CSAOUT RST csa
XSHA VDDA 0 IB_SHA VBL CSAOUT SHOUT CLAMP shaper
XDIS VDDA 0 IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRIM VDDA 0 IB_TRIM TRIM2 TRIM1 TRIM0 TRIMP TRIMN trim_dac

* control logic input on HIT
XLOAD HIT 0 0 VDDA VDDA HITB sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* read the baseline at rest
op
let baseline = v(shout)
let vsupply = v(vdda)
echo "baseline_v = $&baseline"
set vs = "$&vsupply"

* measure the gain with 1 fC
tran 0.2n 300n
meas tran peak MAX v(shout) FROM=10n TO=300n
echo "peak_v = $&peak"

* find the trip at each code by bisection on the baseline
* Operating points are used in place of a dc sweep, because in the kit's hsa mode every sweep
* point falls back to gmin stepping and a fine sweep takes minutes.
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  if bit2 = 1
    alter VT2 dc = $vs
  else
    alter VT2 dc = 0
  end
  if bit1 = 1
    alter VT1 dc = $vs
  else
    alter VT1 dc = 0
  end
  if bit0 = 1
    alter VT0 dc = $vs
  else
    alter VT0 dc = 0
  end

  * check that the search range brackets the trip
  set lo = 0.87
  set hi = 0.97
  alter VBLS dc = $lo
  op
  let level = v(shout)
  set shoutlo = "$&level"
  set bracket = 0
  if v(hit) lt 0.9
    set bracket = 1
  end
  alter VBLS dc = $hi
  op
  let level = v(shout)
  set shouthi = "$&level"
  if v(hit) lt 0.9
    set bracket = 0
  end

  * halve the range 12 times
  set steps = 0
  while $steps lt 12
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter VBLS dc = $mid
    op
    let level = v(shout)
    if v(hit) gt 0.9
      set hi = $mid
      set shouthi = "$&level"
    else
      set lo = $mid
      set shoutlo = "$&level"
    end
    let step = $steps + 1
    set steps = "$&step"
    destroy all
  end

  if $bracket = 1
    let trip = ($shoutlo + $shouthi) / 2
    echo "trip_v_code$code = $&trip"
  else
    echo "trip_v_code$code = out_of_range"
  end
end
.endc
.end
