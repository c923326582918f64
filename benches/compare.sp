* compare: decision threshold of the pd_core comparator at three levels
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/pd_core.spice

* supplies and bias
VE VDDE 0 {vdd}
VD VDDD 0 {vdd}
VA VDDA 0 {vdd}
IBC VDDA IBC 5u
VBS VBS 0 0.9
RBL VBS VBL 1k
VVO VOS 0 0.9
RVO VOS VOUT 1k

* follower output through its output resistance
* Each window is a cosh-shaped top, so the step from one sample to the next falls through zero
* in steps of about 0.03 mV near the top and in coarser steps out to about +0.2 mV before it
* and -0.1 mV after it. A threshold outside that reach finds no flip, and the bench then fails.
* The windows are kept that short because every nanosecond costs about 0.3 s at reltol 1e-4.
* The judged compares start settle after a window opens, so that the ramp into it has settled,
* and the run goes on for tail after the last window, so that its last compares are decided.
* Steep ramps between the windows keep the later sample well above the earlier one there.
* The shaper's follower has 6 to 7 kOhm of output resistance up to 10 MHz at tt.
.param vbl=0.9 kslope=5e3 x0=100n rise=175n fall=100n ramp=15n settle=25n tail=50n
.param level1=0.040 level2=0.150 level3=0.290 start1=60n
.param end1={start1+rise+fall}
.param start2={end1+ramp}
.param end2={start2+rise+fall}
.param start3={end2+ramp}
.param end3={start3+rise+fall}
.param finish={end3+tail}
.param before={kslope*x0*(cosh(rise/x0)-1)}
.param after={kslope*x0*(cosh(fall/x0)-1)}
.func crest(t, c, l) {vbl + l - kslope*x0*(cosh((t-c)/x0)-1)}
.func climb(t, t0, t1, v0, v1) {v0 + (v1-v0)*(t-t0)/(t1-t0)}
BSH SHS 0 V = time < 30n ? vbl :
+ time < start1 ? climb(time, 30n, start1, vbl, vbl+level1-before) :
+ time < end1 ? crest(time, start1+rise, level1) :
+ time < start2 ? climb(time, end1, start2, vbl+level1-after, vbl+level2-before) :
+ time < end2 ? crest(time, start2+rise, level2) :
+ time < start3 ? climb(time, end2, start3, vbl+level2-after, vbl+level3-before) :
+ crest(time, start3+rise, level3)
RSH SHS SHOUT 6k
.csparam start1={start1} start2={start2} start3={start3}
.csparam end1={end1} end2={end2} end3={end3} finish={finish}
.csparam level1={level1} level2={level2} level3={level3}
.csparam settle={settle}

* ENABLE and SEQUENCE through kit inverters, BLANK held high so that PEAK never latches
VENI ENI 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
XIEN ENI 0 0 VDDD VDDD ENABLE sky130_fd_sc_hd__inv_1
XISQ VDDD 0 0 VDDD VDDD SEQUENCE sky130_fd_sc_hd__inv_1
XIBL 0 0 0 VDDD VDDD BLANK sky130_fd_sc_hd__inv_1

XPD VDDE 0 IBC VBL ENABLE SEQUENCE BLANK SHOUT VOUT VI PEAK STROBE pd_core

* The decision is a difference of tens of microvolts on Y, below the default tolerances.
.option klu reltol=1e-4
.control
set num_threads=1
save v(vdde) v(shs) v(xpd.n1) v(xpd.n2) v(xpd.n3) v(xpd.cmp) v(xpd.xcmp.dec)
tran 0.5n $&finish 0 0.2n
echo "simulated past the end of the third window"

* count the writes and the compares
let vh = 0.5*v(vdde)[0]
let nwr = v(xpd.n1) + v(xpd.n2) + v(xpd.n3)
let npt = length(nwr)
let above = nwr gt vh
let ends = above[0,npt-2] and not(above[1,npt-1])
let nwrite = floor(mean(ends)*length(ends) + 0.5)
let above = v(xpd.cmp) gt vh
let ends = above[0,npt-2] and not(above[1,npt-1])
let ncmp = floor(mean(ends)*length(ends) + 0.5)
echo "found $&nwrite writes and $&ncmp compares"
let ok = 1
if nwrite < 20 | ncmp < 20
  let ok = 0
end

* take each write's sample instant and the follower's source there
let twr = vector(nwrite)
let swr = vector(nwrite)
let j = 0
while j < nwrite
  let k = j + 1
  let tx = -1
  meas tran tx when nwr=vh fall=$&k > /dev/null
  let sx = -1
  meas tran sx find v(shs) at=$&tx > /dev/null
  if tx < 0 | sx < 0
    let ok = 0
  end
  let twr[j] = tx
  let swr[j] = sx
  let j = j + 1
end

* read each decision with its step, later minus earlier
* The latch decides when CMP ends and holds DEC until the next CMP has begun.
let ndec = ncmp - 1
let ddec = vector(ndec)
let step = vector(ndec)
let late = vector(ndec)
let i = 0
let w = 0
while i < ndec
  let k = i + 1
  let k2 = i + 2
  let tr = -1
  meas tran tr when v(xpd.cmp)=vh rise=$&k > /dev/null
  let tn = -1
  meas tran tn when v(xpd.cmp)=vh rise=$&k2 > /dev/null
  let dx = -1
  meas tran dx find v(xpd.xcmp.dec) at=$&tn > /dev/null
  if tr < 0 | tn < 0 | dx < -0.5
    let ok = 0
  end
  while w < nwrite
    if twr[w] > tr
      break
    end
    let w = w + 1
  end
  let ddec[i] = dx gt vh
  let late[i] = w - 1
  let step[i] = 0
  if w >= 2
    let step[i] = 1000*(swr[w-1] - swr[w-2])
  end
  let i = i + 1
end

* find the threshold in each window, where the decisions turn from later larger to smaller
* The step falls monotonically through a window, so the threshold lies between the n-th and
* the next step, n being the number of compares judged later larger. Near the threshold the
* simulator's own scatter of about 0.03 mV can flip a decision or two, which this count absorbs.
* A compare belongs to a window when both its samples were taken settle or more into it.
print step ddec > decisions.txt
let starts = vector(3)
let stops = vector(3)
let starts[0] = start1 + settle
let starts[1] = start2 + settle
let starts[2] = start3 + settle
let stops[0] = end1
let stops[1] = end2
let stops[2] = end3
let level = vector(3)
let level[0] = 1000*level1
let level[1] = 1000*level2
let level[2] = 1000*level3
let thr = vector(3)
let res = vector(3)
let inwin = vector(ndec)
let m = 0
while m < 3
  let n = 0
  let nlarger = 0
  let flips = 0
  let first = -1
  let last = -1
  let i = 0
  while i < ndec
    let e = late[i] - 1
    if e >= 0
      if twr[e] > starts[m] & twr[late[i]] < stops[m]
        let inwin[n] = step[i]
        if first < 0
          let first = ddec[i]
        end
        if last >= 0
          if ddec[i] ne last
            let flips = flips + 1
          end
        end
        let last = ddec[i]
        if ddec[i] eq 0
          let nlarger = nlarger + 1
        end
        let n = n + 1
      end
    end
    let i = i + 1
  end
  let lv = level[m]
  if first ne 0 | last ne 1 | nlarger < 1 | nlarger >= n | flips > 5
    echo "window at $&lv mV: $&n compares, $&flips flips, first decision $&first, last $&last, no threshold"
    let ok = 0
  else
    let thr[m] = 0.5*(inwin[nlarger-1] + inwin[nlarger])
    let res[m] = inwin[nlarger-1] - inwin[nlarger]
    let tv = thr[m]
    let rv = res[m]
    echo "window at $&lv mV: threshold $&tv mV from $&n compares with $&flips flips, steps $&rv mV apart there"
  end
  let m = m + 1
end

* fit th = offset + g * level and print the figures
if ok > 0
  let threshold_40 = thr[0]
  let threshold_150 = thr[1]
  let threshold_290 = thr[2]
  echo "threshold_40_mv = $&threshold_40"
  echo "threshold_150_mv = $&threshold_150"
  echo "threshold_290_mv = $&threshold_290"
  let lm = mean(level)
  let tm = mean(thr)
  let g = mean((level - lm)*(thr - tm))/mean((level - lm)*(level - lm))
  let offset = abs(tm - g*lm)
  let gain = abs(g)*100
  echo "offset_mv = $&offset"
  echo "gain_mismatch_pct = $&gain"
else
  echo "compare failed: a window has no single flip, or a measure found no event"
end
.endc
.end
