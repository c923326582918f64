* readback events: each level written into one cell, frozen and read back

* supplies, bias lines and the baseline
VE VDDE 0 {vdd}
VD VDDD 0 {vdd}
VA VDDA 0 {vdd}
IBP VDDA IBP 5u
IBH VDDA IBH 5u
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
CBL VBL 0 100p

* follower output through its output resistance
* The run moves it between writes, at times taken from the clock's own phases.
VSH SHS 0 pwl(0 0.9)
RSH SHS SHOUT 6.2k
CSH SHOUT 0 30f

* ENABLE, SEQUENCE, BLANK and the hold buffer's enable through kit inverters
* SEQUENCE first runs the clock alone, as the reset sequence does, so that every cell holds a
* known level. The run raises ENABLE for each event and drops BLANK after the second write,
* and puts the hold buffer to sleep and wakes it before each event.
VENI ENI 0 pwl(0 {vdd})
XIEN ENI 0 0 VDDD VDDD ENABLE sky130_fd_sc_hd__inv_1
VSQI SQI 0 pwl(0 {vdd} 4.5n {vdd} 5.5n 0 99.5n 0 100.5n {vdd})
XISQ SQI 0 0 VDDD VDDD SEQUENCE sky130_fd_sc_hd__inv_1
VBLI BLI 0 pwl(0 0)
XIBL BLI 0 0 VDDD VDDD BLANK sky130_fd_sc_hd__inv_1
VHOI HOI 0 pwl(0 {vdd} 4.5n {vdd} 5.5n 0)
XIHO HOI 0 0 VDDD VDDD HOLD sky130_fd_sc_hd__inv_1

* pd_core, the hold buffer and their loads
XPD VDDE 0 IBP VBL ENABLE SEQUENCE BLANK PEAK SHOUT VOUT VI PEAK STROBE pd_core
XHB VDDE 0 IBH HOLD BLANK PEAK VBL VI VOUT VOUT hold_buffer
CVO VOUT 0 2p
XIHB HOLD 0 0 VDDD VDDD HOLDB sky130_fd_sc_hd__inv_1
XPKN VOUT HOLDB VBL 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKP VOUT HOLD VBL VDDE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTL STROBE 0 0 VDDD VDDD STROBEL sky130_fd_sc_hd__inv_1

* a v2i writing one cell all the time from the same follower output
* Between the steps of SHOUT it settles to its operating point, the reference for each write.
RRS SHS RSH 6.2k
CRS RSH 0 30f
XRV VDDE 0 VBL VDDE 0 RSH RSH 0 RVI RVC v2i
XRC VDDE 0 RVI RY VDDE 0 0 0 0 RVP RVC VDDE delay_cell
RRY VDDE RY 100k
RRP VDDE RVP 100k

* Tighten the tolerances: with the default reltol of 1e-3 the gate switch's turn-off was
* integrated differently from event to event, and identical cells read back up to 0.3 mV apart.
* The hold now starts from VBL and swings VI by up to 0.25 V, and with the default chgtol of
* 10 fC the lowest level read 41 uV away from a run at chgtol 1e-16, against 5 uV at 1e-15.
.option klu reltol=1e-4 chgtol=1e-15
.control
set num_threads=1
save v(vdde) v(shout) v(vout) v(peak) v(xpd.n1) v(xpd.n2) v(xpd.n3) v(xpd.rd1) v(xpd.rd2) v(xpd.rd3)
save v(xpd.xc1.g) v(xpd.xc2.g) v(xpd.xc3.g) v(xrc.g)
stop when time > 125n
tran 0.2n 20u
let vsup = v(vdde)[length(time) - 1]
let vh = 0.5*vsup
set vsup = "$&vsup"
set vh = "$&vh"

* take the phase from the sequence's clock, for the first event's wake
meas tran seqn1 when v(xpd.n1)=$vh rise=1
meas tran seqn2 when v(xpd.n2)=$vh rise=1
let phase = seqn2 - seqn1

* choose the levels, 1 to 7 fC at the follower, in mV above the baseline
compose levels values 41.0 123.0 205.0 287.0
let nlev = length(levels)
let written = vector(nlev)*0
let held = vector(nlev)*0
let wrong = vector(nlev)*0
let frozen = vector(nlev)*0
let tpeak = vector(nlev)*0
let tread = vector(nlev)*0
let tkeep = vector(nlev)*0
let twrite = vector(nlev)*0
let ts = vector(nlev)*0
let lost = 0

* run each event: level e in cell e mod 3 + 1, its steps placed at the ends of the writes
* Phases before the cell's own write rise 10 mV each, the next write drops by 10% plus 20 mV,
* so that the comparator freezes this cell, and SHOUT then stands 5.5% under the level, as the
* follower does when PEAK latches.
let e = 0
while e < nlev
  let level = 0.9 + 1e-3*levels[e]
  let cell = e - 3*floor(e/3) + 1
  let frozen[e] = cell
  let now = time[length(time) - 1]
  let vnow = v(shout)[length(time) - 1]
  let first = level - 0.01*(cell - 1)
  if e > 0
    let phase = ts[e - 1]
  end

  * zero the hold buffer, park VOUT while it sleeps, and wake it 2.4 phases before ENABLE
  * The channel zeroes the buffer through the reset sequence, parks VOUT while it sleeps, wakes it
  * with ENABLE and zeroes it until the fifth STROBE, about 4.5 phases later. BLANK falls here
  * after the second write, about 2.1 phases after ENABLE, so the early wake gives the same zero.
  let sleep = now + 4*phase
  let wake = sleep + 30n
  let enable = wake + 2.4*phase
  let ta = now + 1n
  let tb = now + 2n
  let tc = enable - 2n
  let td = enable - 1n
  alter @vsh[pwl] = [ 0 $&vnow $&ta $&vnow $&tb 0.9 $&tc 0.9 $&td $&first ]
  let ha = sleep - 0.5n
  let hb = sleep + 0.5n
  let hc = wake - 0.5n
  let hd = wake + 0.5n
  alter @vhoi[pwl] = [ 0 0 $&ha 0 $&hb $&vsup $&hc $&vsup $&hd 0 ]
  let ea = now + 0.5n
  let eb = now + 1.5n
  let ec = enable - 0.5n
  let ed = enable + 0.5n

  * drop ENABLE and raise BLANK, both taken from where the last event left them
  let blanking = vsup
  if e = 0
    let blanking = 0
  end
  let enabling = vsup - blanking
  alter @veni[pwl] = [ 0 $&enabling $&ea $&enabling $&eb $&vsup $&ec $&vsup $&ed 0 ]
  alter @vbli[pwl] = [ 0 $&blanking $&ea $&blanking $&eb 0 ]
  let last = enable + 1n
  delete all
  stop when time > $&last
  resume

  * step SHOUT after each write up to the one after this cell's
  let k = 1
  let trise1 = 0
  let ok = 1
  while k <= cell + 1
    let m = k - 1 - 3*floor((k - 1)/3) + 1
    set m = "$&m"
    let limit = time[length(time) - 1] + 60n
    delete all
    stop when v(xpd.n$m) > $vh
    stop when v(peak) > $vh
    stop when time > $&limit
    resume
    let now = time[length(time) - 1]
    if v(peak)[length(time) - 1] > vh | now >= limit
      let ok = 0
      break
    end
    if k = 1
      let trise1 = now
    end
    if k = 2
      let ts[e] = now - trise1
    end
    delete all
    stop when v(xpd.n$m) < $vh
    stop when v(peak) > $vh
    stop when time > $&limit
    resume
    let now = time[length(time) - 1]
    if v(peak)[length(time) - 1] > vh | now >= limit
      let ok = 0
      break
    end
    if k = cell
      let twrite[e] = now
    end
    let vnow = v(shout)[length(time) - 1]
    let next = level - 0.01*(cell - k - 1)
    if k = cell
      let next = level - 1e-4*levels[e] - 0.02
    end
    if k = cell + 1
      let next = level - 5.5e-5*levels[e]
    end
    let ta = now + 2n
    let tb = now + 3n
    alter @vsh[pwl] = [ 0 $&vnow $&ta $&vnow $&tb $&next ]
    if k = 2
      let ea = now + 1n
      let eb = now + 2n
      alter @vbli[pwl] = [ 0 0 $&ea 0 $&eb $vsup ]
    end
    let k = k + 1
  end

  * wait for PEAK, then hold to the read, 4.2 phases and 50 ns after it, as FLAG and the reader
  * do in the channel, and hold the lowest and highest levels 300 ns to see them settle
  if ok = 1
    let limit = time[length(time) - 1] + 60n
    delete all
    stop when v(peak) > $vh
    stop when time > $&limit
    resume
    let now = time[length(time) - 1]
    if now >= limit
      let ok = 0
    end
  end
  if ok = 1
    let tpeak[e] = now
    let tread[e] = now + 4.2*ts[e] + 50n
    let tkeep[e] = tread[e] + 10n
    if e = 0 | e = nlev - 1
      let tkeep[e] = now + 300n
    end
    let hold_end = tkeep[e]
    delete all
    stop when time > $&hold_end
    resume
  else
    echo "readback: event $&e (cell $&cell) froze no sample where it should"
    let lost = lost + 1
    let hold_end = time[length(time) - 1] + 20n
    delete all
    stop when time > $&hold_end
    resume
  end
  echo "readback: event $&e simulated"
  let e = e + 1
end

* read each event
* Both levels are taken against the ideal baseline, because the read-back load returns up to
* 0.3 uA into VBL through the bench's 1 kOhm. The written level is taken 1 ns before the write
* ends, clear of the kick of its own edge, and the stored gate 0.5 ns before, clear of the gate
* switch's turn-off.
let e = 0
let wrmax = 0
while e < nlev
  if tpeak[e] > 0
    let cell = frozen[e]
    set c = "$&cell"
    let tw = twrite[e]
    let tsample = tw - 1n
    let tstore = tw - 0.5n
    let rd = tread[e]
    meas tran sample find v(shout) at=$&tsample
    let stored = 0
    if cell = 1
      meas tran stored find v(xpd.xc1.g) at=$&tstore
    end
    if cell = 2
      meas tran stored find v(xpd.xc2.g) at=$&tstore
    end
    if cell = 3
      meas tran stored find v(xpd.xc3.g) at=$&tstore
    end
    meas tran gref find v(xrc.g) at=$&tstore
    meas tran vread find v(vout) at=$&rd
    meas tran rd1 find v(xpd.rd1) at=$&rd
    meas tran rd2 find v(xpd.rd2) at=$&rd
    meas tran rd3 find v(xpd.rd3) at=$&rd
    meas tran rdk find v(xpd.rd$c) at=$&rd
    if rdk < vh | rd1 + rd2 + rd3 - rdk > vh
      echo "readback: event $&e did not read cell $c alone"
      let lost = lost + 1
    end
    let written[e] = sample - 0.9
    let held[e] = vread - 0.9
    let wrong[e] = 1000*(stored - gref)
    if abs(wrong[e]) > wrmax
      let wrmax = abs(wrong[e])
    end
    let wmv = 1000*written[e]
    let hmv = 1000*held[e]
    let gmv = wrong[e]
    let after = 1e9*(rd - tpeak[e])
    echo "level $&e cell $c: written $&wmv mV, gate $&gmv mV from its operating point, VOUT $&hmv mV $&after ns after PEAK"
  end
  let e = e + 1
end

* find how long VOUT takes to settle within 0.05% of its final value at the ends of the range
foreach end 0 1
  let j = $end*(nlev - 1)
  if tpeak[j] > 0
    let tp = tpeak[j]
    let tk = tkeep[j]
    meas tran final find v(vout) at=$&tk
    meas tran start find v(vout) at=$&tp
    let cell = frozen[j]
    let gp = 0
    let gk = 0
    if cell = 1
      meas tran gp find v(xpd.xc1.g) at=$&tp
      meas tran gk find v(xpd.xc1.g) at=$&tk
    end
    if cell = 2
      meas tran gp find v(xpd.xc2.g) at=$&tp
      meas tran gk find v(xpd.xc2.g) at=$&tk
    end
    if cell = 3
      meas tran gp find v(xpd.xc3.g) at=$&tp
      meas tran gk find v(xpd.xc3.g) at=$&tk
    end
    let drift = 1e6*(gk - gp)
    let band = 5e-4*(final - 0.9)
    let miss = abs(v(vout) - final)
    let tin = tp
    meas tran tin when miss=$&band fall=last from=$&tp to=$&tk
    let settle = 1e9*(tin - tp)
    let startpct = 100*(start - final)/(final - 0.9)
    let lv = levels[j]
    echo "settling at $&lv mV: VOUT starts $&startpct % off at PEAK and stays within 0.05% from $&settle ns after it, the frozen gate moves $&drift uV in 300 ns"
    if j = 0
      echo "settle_low_ns = $&settle"
    else
      echo "settle_high_ns = $&settle"
    end
  end
end

* fit a line to VOUT against the written level
let n = nlev
let sx = n*mean(written)
let sy = n*mean(held)
let sxx = n*mean(written*written)
let sxy = n*mean(written*held)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let fitted = offset + slope*written
let error = 100*abs(held - fitted)/abs(fitted)
let error_pct = vecmax(error)

* compare the cells by their mean distance from the line
let residual = held - fitted
let spread = 0
let top = -1
let bottom = 1
foreach c 1 2 3
  let total = 0
  let count = 0
  let e = 0
  while e < nlev
    if frozen[e] = $c
      let total = total + residual[e]
      let count = count + 1
    end
    let e = e + 1
  end
  if count > 0
    let mid = total/count
    let top = max(top, mid)
    let bottom = min(bottom, mid)
  end
end
let spread_mv = 1000*(top - bottom)

* fit the other levels alone and take the lowest level against that line
let others = n - 1
let ox = vector(others)*0
let oy = vector(others)*0
let e = 0
while e < others
  let ox[e] = written[e + 1]
  let oy[e] = held[e + 1]
  let e = e + 1
end
let osx = others*mean(ox)
let osy = others*mean(oy)
let osxx = others*mean(ox*ox)
let osxy = others*mean(ox*oy)
let oslope = (others*osxy - osx*osy)/(others*osxx - osx*osx)
let ooffset = (osy - oslope*osx)/others
let low_level_error_pct = 100*abs(held[0] - ooffset - oslope*written[0])/abs(held[0])
let offset_mv = 1000*offset
echo "fit: slope $&slope, offset $&offset_mv mV"

* print the figures only when every event was read
if lost > 0
  echo "readback: $&lost events failed"
else
  echo "error_pct = $&error_pct"
  echo "spread_mv = $&spread_mv"
  echo "write_error_mv = $&wrmax"
  echo "low_level_error_pct = $&low_level_error_pct"
end
.endc
.end
