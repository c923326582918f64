* buffer_loop: hold buffer loop gain with 2 pF, zeroing and in the read-back
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the buffer's bias line and the baseline
VE VDDE 0 {vdd}
VA VDDA 0 {vdd}
IBH VDDA IBH 5u
VRS VREFS 0 0.9
RRF VREFS VREF 1k
CRF VREF 0 100p

* controls and the follower output through source resistors
VEN ENS 0 {vdd}
REN ENS EN 1k
VBK BLANKS 0 {vdd}
RBK BLANKS BLANK 1k
VPK PEAKS 0 0
RPK PEAKS PEAK 1k
VWR WRS 0 {vdd}
RWR WRS WR 1k
VRD RDS 0 0
RRD RDS RD 1k
VSH SHS 0 1.05
RSH SHS SHOUT 6.2k

* hold buffer, the probe sits between its output and both of its feedback paths
XHB VDDE 0 IBH EN BLANK PEAK VREF VI VOUT VS hold_buffer
CL VOUT 0 2p
VPR VOUT VS dc 0 ac 0
IPR 0 VOUT dc 0 ac 0

* read-back path: the v2i and one cell written from SHOUT
XV VDDE 0 VREF EN PEAK SHOUT VS 0 VI VC v2i
XC VDDE 0 VI Y WR PEAK 0 RD 0 YP VC EN delay_cell
RY VDDE Y 100k
RYP VDDE YP 100k

* hold the stored gate in place
* The operating point sees no stored charge, so a 10 MOhm path from a source keeps the frozen
* gate where the write left it. A larger value let the switch leakage move it by 2 mV.
VHOLD HOLDS 0 0.9
RHOLD HOLDS XC.G 10Meg

* hold the stored offset in the read-back
* The gates of the buffer's input pair float on their capacitors in the hold, so a 10 GOhm path
* from a copy of each bottom plate keeps the difference that the zero left.
EG1 G1C 0 XHB.VIS 0 1
VG1 G1S G1C dc 0
RG1 G1S XHB.G1 10G
EG2 G2C 0 XHB.VIS2 0 1
VG2 G2S G2C dc 0
RG2 G2S XHB.G2 10G

.control
set num_threads=1
op
let vsup = v(vdde)
set vsup = "$&vsup"
set lowest = 1000
set crossed = 1

* zero the offset, then read back the 1 fC and 7 fC levels
foreach case 0 1 2
  alter VPK dc = 0
  alter VWR dc = $vsup
  alter VRD dc = 0
  alter VBK dc = $vsup
  alter VG1 dc = 0
  alter VG2 dc = 0
  if $case = 0
    alter VSH dc = 1.05
    op
  else
    if $case = 1
      alter VSH dc = 0.941
    else
      alter VSH dc = 1.187
    end
    op
    let vstored = v(xc.g)
    let zero1 = v(xhb.g1) - v(xhb.vis)
    let zero2 = v(xhb.g2) - v(xhb.vis2)
    alter VHOLD dc = $&vstored
    alter VG1 dc = $&zero1
    alter VG2 dc = $&zero2
    alter VBK dc = 0
    alter VWR dc = 0
    alter VPK dc = $vsup
    alter VRD dc = $vsup
    op
  end
  let vo = v(vout)
  let vin = v(shout)
  echo "case $case: SHOUT $&vin V, VOUT $&vo V"

  * inject voltage, then current, at the break (Tian)
  alter VPR acmag = 1
  alter IPR acmag = 0
  ac dec 40 1k 2g
  let vx1 = v(vout)
  let iv1 = i(vpr)
  set first = $curplot
  alter VPR acmag = 0
  alter IPR acmag = 1
  ac dec 40 1k 2g
  let vx2 = v(vout)
  let iv2 = i(vpr)
  alter IPR acmag = 0
  let tloop = -1/(1-1/(2*({$first}.iv1*vx2-{$first}.vx1*iv2)+{$first}.vx1+iv2))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let tdc = tdb[0]

  * find the crossover and the phase there
  let fu = -1
  let pu = -1000
  meas ac fu when tdb=0 fall=1
  meas ac pu find tph when tdb=0 fall=1
  if fu < 0 | pu < -900
    echo "buffer_loop: case $case found no crossover"
    set crossed = 0
  else
    let pm = 180 + pu
    let fu_mhz = fu/1e6
    echo "case $case: loop gain $&tdc dB, crossover $&fu_mhz MHz, margin $&pm degrees"
    if $case = 0
      echo "zero_margin_deg = $&pm"
    end
    if $case = 1
      echo "readback_1fc_margin_deg = $&pm"
    end
    if $case = 2
      echo "readback_7fc_margin_deg = $&pm"
    end
    if pm < $lowest
      set lowest = "$&pm"
    end
  end
end

* print the lowest margin only when every case crossed over
if $crossed = 1
  echo "phase_margin_deg = $lowest"
end
.endc
.end
