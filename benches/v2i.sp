* v2i: output current against VI
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply
VE VDDE 0 {vdd}

* v2i with three cells on VI, its output held by the sweep source
* The sweep source and the read-back load's return into VREF carry the whole output current.
VIN INS 0 0.94
RIN INS IN 6.2k
VPK PEAKS 0 0
RPK PEAKS PEAK 1k
VRS VREFS 0 0.9
RRF VREFS VREF 1k
XV VDDE 0 VREF VDDE PEAK IN IN 0 VI VC v2i
XC1 VDDE 0 VI Y 0 PEAK 0 0 0 YP VC VDDE delay_cell
XC2 VDDE 0 VI Y 0 PEAK 0 0 0 YP VC VDDE delay_cell
XC3 VDDE 0 VI Y 0 PEAK 0 0 0 YP VC VDDE delay_cell
RY VDDE Y 100k
RYP VDDE YP 100k
VVI VI 0 0.9

* The current is compared to a few parts in 1e5, below the default tolerances.
.option reltol=1e-6 abstol=1e-15
.control
set num_threads=1
op
let vsup = v(vdde)
set vsup = "$&vsup"
set worst = 0
set found = 1

* sweep VI at each level, writing and in hold
foreach level 0.94 1.05 1.19
  alter VIN dc = $level
  foreach mode 0 1
    alter VPK dc = $vsup*$mode
    dc VVI 0.75 1.05 0.005
    let iout = i(vvi) + i(vrs)
    let n = length(iout)
    if n < 61
      set found = 0
    end
    let base = iout[30]
    let largest = 0
    let at = 0
    let k = 0
    while k < n - 20
      let step = 100*abs(iout[k+20] - iout[k])/abs(iout[k])
      if step > largest
        let largest = step
        let at = v(vi)[k]
      end
      let k = k + 1
    end
    let ua = 1e6*base
    let above = 1000*($level - 0.9)
    set name = write
    if $mode = 1
      set name = hold
    end
    echo "$name at $&above mV: $&ua uA at VI 0.9 V, largest change $&largest % for 0.1 V from VI $&at V"
    if largest > $worst
      set worst = "$&largest"
    end
  end
end

* print the figure only when every sweep ran
if $found = 0
  echo "v2i: a sweep did not run"
else
  echo "vi_sensitivity_pct = $worst"
end
.endc
.end
