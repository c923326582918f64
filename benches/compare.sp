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
* The source is set once per write, just after the write before it ends, so every sample is
* exactly the level that the bench chose. The shaper's follower has 6 to 7 kOhm of output
* resistance up to 10 MHz at tt.
VSH SHS 0 dc 0.94
RSH SHS SHOUT 6k

* ENABLE and SEQUENCE through kit inverters, BLANK held high so that PEAK never latches
VENI ENI 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
XIEN ENI 0 0 VDDD VDDD ENABLE sky130_fd_sc_hd__inv_1
XISQ VDDD 0 0 VDDD VDDD SEQUENCE sky130_fd_sc_hd__inv_1
XIBL 0 0 0 VDDD VDDD BLANK sky130_fd_sc_hd__inv_1

XPD VDDE 0 IBC VBL ENABLE SEQUENCE BLANK 0 SHOUT VOUT VI PEAK STROBE pd_core

* search settings
* Each pair of cells has its own bisection, because the three cells store with slightly
* different errors under mismatch. The mean over the three pairs is the comparator's own
* threshold, since the cells' errors cancel around the ring. Each level's brackets are
* centred on the threshold found at the level below.
.param vbl=0.9 level1=0.040 level2=0.150 level3=0.290 reach=0.6m probes=4 settle=3
.csparam vdd={vdd} vbl={vbl} reach={reach} probes={probes} settle={settle}
.csparam level1={level1} level2={level2} level3={level3}

* The decision is a difference of tens of microvolts on Y, below the default tolerances.
.option klu reltol=1e-4
.control
set num_threads=1
save v(xpd.n1) v(xpd.n2) v(xpd.n3) v(xpd.xcmp.dec) v(xpd.xcmp.decb)

* lay out the writes: a settled start, then per level one jump and three probes per round
let vh = 0.5*vdd
let levels = vector(3)
let levels[0] = level1
let levels[1] = level2
let levels[2] = level3
let block = 3*probes + 1
let nwrite = settle + 3*block + 1
let value = vector(nwrite)
let decision = vector(nwrite)
let low = vector(9)
let high = vector(9)
let flips = vector(9)
let center = 0
let value[0] = vbl + level1
let v0 = value[0]
alter vsh dc = $&v0
let tstop = 60e-9*nwrite + 100e-9
let failed = 0

* run write by write, stopping as each write opens and as it ends
let cell = 1
stop when v(xpd.n1) > $&vh
tran 0.2n $&tstop 0 0.2n
let j = 0
while j < nwrite
  delete all
  if cell eq 1
    stop when v(xpd.n1) < $&vh
  end
  if cell eq 2
    stop when v(xpd.n2) < $&vh
  end
  if cell eq 3
    stop when v(xpd.n3) < $&vh
  end
  resume
  let last = length(time) - 1
  if time[last] >= tstop - 1e-9
    echo "compare: the run ended before write $&j closed"
    let failed = 1
    break
  end

  * read the decision on the last two samples, later minus earlier
  let dec = v(xpd.xcmp.dec)[last]
  let decb = v(xpd.xcmp.decb)[last]
  let decision[j] = -1
  if dec > vh & decb < vh
    let decision[j] = 1
  end
  if decb > vh & dec < vh
    let decision[j] = 0
  end

  * narrow the bracket of the probe that this decision judged
  let probe = j - 1
  if probe >= settle
    let m = floor((probe - settle)/block)
    let slot = probe - settle - m*block
    if slot > 0
      if decision[j] < 0
        echo "compare: no decision at write $&j"
        let failed = 1
      end
      let idx = 3*m + probe - 3*floor(probe/3)
      let step = value[probe] - value[probe - 1]
      if decision[j] eq 1
        let low[idx] = step
        let flips[idx] = flips[idx] + 1
      else
        let high[idx] = step
      end
    end
  end

  * choose the next sample
  let next = j + 1
  if next < nwrite
    let value[next] = value[j]
    if next >= settle
      let m = floor((next - settle)/block)
      if m > 2
        let m = 2
      end
      let slot = next - settle - m*block
      if slot eq 0
        let value[next] = vbl + levels[m]
        let lv = 1000*levels[m]
        echo "compare: level $&lv mV from write $&next"
      end
      if slot eq 1
        if m > 0
          let center = 0
          let p = 0
          while p < 3
            let center = center + (low[3*m - 3 + p] + high[3*m - 3 + p])/6
            let p = p + 1
          end
        end
        let p = 0
        while p < 3
          let low[3*m + p] = center - reach
          let high[3*m + p] = center + reach
          let flips[3*m + p] = 0
          let p = p + 1
        end
      end
      if slot > 0 & next < nwrite - 1
        let idx = 3*m + next - 3*floor(next/3)
        let value[next] = value[j] + 0.5*(low[idx] + high[idx])
      end
    end
    let vnext = value[next]
    alter vsh dc = $&vnext
  end

  * wait for the next write to open
  let cell = cell + 1
  if cell > 3
    let cell = 1
  end
  delete all
  if cell eq 1
    stop when v(xpd.n1) > $&vh
  end
  if cell eq 2
    stop when v(xpd.n2) > $&vh
  end
  if cell eq 3
    stop when v(xpd.n3) > $&vh
  end
  if next < nwrite
    resume
  end
  let j = j + 1
end
let tend = time[length(time) - 1]
echo "compare: $&j writes simulated up to $&tend s"

* take each pair's threshold as the middle of its last bracket
* A bracket that never saw both decisions has no threshold within reach.
let thr = vector(3)
let spread = vector(3)
let m = 0
while m < 3 & failed eq 0
  let lo3 = vector(3)
  let p = 0
  while p < 3
    let idx = 3*m + p
    if flips[idx] eq 0 | flips[idx] eq probes
      let lv = 1000*levels[m]
      echo "compare: pair $&p at $&lv mV saw one decision only, no threshold within reach"
      let failed = 1
    end
    let lo3[p] = 500*(low[idx] + high[idx])
    let p = p + 1
  end
  let thr[m] = mean(lo3)
  let spread[m] = vecmax(lo3) - vecmin(lo3)
  let tv = thr[m]
  let sv = spread[m]
  let lv = 1000*levels[m]
  echo "compare: level $&lv mV, threshold $&tv mV, pairs $&sv mV apart"
  let m = m + 1
end

* fit th = offset + g * level and print the figures
if failed eq 0
  let threshold_40_mv = thr[0]
  let threshold_150_mv = thr[1]
  let threshold_290_mv = thr[2]
  let pair_spread_mv = vecmax(spread)
  echo "threshold_40_mv = $&threshold_40_mv"
  echo "threshold_150_mv = $&threshold_150_mv"
  echo "threshold_290_mv = $&threshold_290_mv"
  echo "pair_spread_mv = $&pair_spread_mv"
  let lm = 1000*mean(levels)
  let tm = mean(thr)
  let lx = 1000*levels - lm
  let g = mean(lx*(thr - tm))/mean(lx*lx)
  let offset_mv = abs(tm - g*lm)
  let gain_mismatch_pct = abs(g)*100
  echo "offset_mv = $&offset_mv"
  echo "gain_mismatch_pct = $&gain_mismatch_pct"
  echo "compare: targets 0.15 mV and 0.2 %, stretch 0.05 mV and 0.05 %"
else
  echo "compare failed: a pair has no threshold within reach, a decision is missing, or the run ended early"
end
.endc
.end
