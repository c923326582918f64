* buffer_loop: read-back loop gain of the hold buffer with 2 pF
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the buffer's bias line and the baseline
VE VDDE 0 {vdd}
VA VDDA 0 {vdd}
IBH VDDA IBH 5u
VREF VREF 0 0.9

* controls and the follower output through source resistors
VPK PEAKS 0 0
RPK PEAKS PEAK 1k
VWR WRS 0 {vdd}
RWR WRS WR 1k
VRD RDS 0 0
RRD RDS RD 1k
VSH SHS 0 1.05
RSH SHS SHOUT 1k

* read-back loop, the probe sits between the buffer output and the v2i input
XHB VDDE 0 IBH VDDE VREF VI VOUT hold_buffer
CL VOUT 0 2p
VPR VOUT VG dc 0 ac 0
IPR 0 VOUT dc 0 ac 0
XV VDDE 0 VREF VDDE PEAK SHOUT VG 0 VI v2i
XC VDDE 0 VI YC WR PEAK 0 RD 0 VPX delay_cell
RY VDDE YC 100k

* hold the stored gate in place
* The operating point sees no stored charge, so a 1 GOhm path from a source keeps the frozen gate where the write left it.
VHOLD HOLDS 0 0.9
RHOLD HOLDS XC.G 1G

.control
set num_threads=1

* write the cell from the v2i at SHOUT
op
let vsup = v(vdde)
let vstored = v(xc.g)
echo "stored_gate_v = $&vstored"

* freeze it and close the read-back loop
alter VHOLD dc = $&vstored
alter VWR dc = 0
alter VPK dc = $&vsup
alter VRD dc = $&vsup
op
let vout_hold = v(vout)
let vi_hold = v(vi)
let vref_hold = v(vref)
echo "vout_hold_v = $&vout_hold"
echo "vi_v = $&vi_hold"
echo "vref_v = $&vref_hold"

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
let tloop = -1/(1-1/(2*({$first}.iv1*vx2-{$first}.vx1*iv2)+{$first}.vx1+iv2))
let tmag = abs(tloop)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let tdc = tmag[0]
echo "loop_gain_dc = $&tdc"

* find the crossover and the phase there
let fu = -1
let pm = -1
meas ac fu when tdb=0 fall=1
if fu > 0
  meas ac pu find tph when tdb=0 fall=1
  let pm = 180 + pu
  let fu_mhz = fu/1e6
  echo "unity_gain_mhz = $&fu_mhz"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
