* readback: one level written and read back from each cell in turn
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/pd_core.spice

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
* Each event writes a staircase rising 10 mV a phase and then drops by 10% plus 20 mV, so that the
* comparator freezes the cell written last before the drop: cell 1 in the first event of a level,
* cell 2 in the second and cell 3 in the third. The drop is far larger than a pulse's, so that the
* comparator's offset cannot miss it, and SHOUT returns to the frozen level one phase later, so
* that VOUT starts the hold near it. Every step falls in the middle of a gap between two writes of
* the clock at tt (Ts near 24.6 ns), so the staircase must be moved whenever the clock's timing
* changes. The next event's first level is set just after each read.
VSH SHS 0 PWL(
+ 0n 0.9000 50.0n 0.9000 51.0n 0.9410 161.4n 0.9410 162.4n 0.9169 186.0n 0.9169
+ 187.0n 0.9410 269.2n 0.9410 270.2n 0.9310 315.1n 0.9310 316.1n 0.9410 339.7n 0.9410
+ 340.7n 0.9169 364.4n 0.9169 365.4n 0.9410 447.5n 0.9410 448.5n 0.9210 493.4n 0.9210
+ 494.4n 0.9310 518.0n 0.9310 519.0n 0.9410 542.7n 0.9410 543.7n 0.9169 567.3n 0.9169
+ 568.3n 0.9410 650.5n 0.9410 651.5n 0.9683 696.4n 0.9683 697.4n 0.9415 721.0n 0.9415
+ 722.0n 0.9683 804.2n 0.9683 805.2n 0.9583 850.1n 0.9583 851.1n 0.9683 874.7n 0.9683
+ 875.7n 0.9415 899.4n 0.9415 900.4n 0.9683 982.5n 0.9683 983.5n 0.9483 1028.4n 0.9483
+ 1029.4n 0.9583 1053.0n 0.9583 1054.0n 0.9683 1077.7n 0.9683 1078.7n 0.9415 1102.3n 0.9415
+ 1103.3n 0.9683 1185.5n 0.9683 1186.5n 0.9957 1231.4n 0.9957 1232.4n 0.9661 1256.0n 0.9661
+ 1257.0n 0.9957 1339.2n 0.9957 1340.2n 0.9857 1385.1n 0.9857 1386.1n 0.9957 1409.7n 0.9957
+ 1410.7n 0.9661 1434.4n 0.9661 1435.4n 0.9957 1517.5n 0.9957 1518.5n 0.9757 1563.4n 0.9757
+ 1564.4n 0.9857 1588.0n 0.9857 1589.0n 0.9957 1612.7n 0.9957 1613.7n 0.9661 1637.3n 0.9661
+ 1638.3n 0.9957 1720.5n 0.9957 1721.5n 1.0230 1766.4n 1.0230 1767.4n 0.9907 1791.0n 0.9907
+ 1792.0n 1.0230 1874.2n 1.0230 1875.2n 1.0130 1920.1n 1.0130 1921.1n 1.0230 1944.7n 1.0230
+ 1945.7n 0.9907 1969.4n 0.9907 1970.4n 1.0230 2052.5n 1.0230 2053.5n 1.0030 2098.4n 1.0030
+ 2099.4n 1.0130 2123.0n 1.0130 2124.0n 1.0230 2147.7n 1.0230 2148.7n 0.9907 2172.3n 0.9907
+ 2173.3n 1.0230 2255.5n 1.0230 2256.5n 1.0503 2301.4n 1.0503 2302.4n 1.0153 2326.0n 1.0153
+ 2327.0n 1.0503 2409.2n 1.0503 2410.2n 1.0403 2455.1n 1.0403 2456.1n 1.0503 2479.7n 1.0503
+ 2480.7n 1.0153 2504.4n 1.0153 2505.4n 1.0503 2587.5n 1.0503 2588.5n 1.0303 2633.4n 1.0303
+ 2634.4n 1.0403 2658.0n 1.0403 2659.0n 1.0503 2682.7n 1.0503 2683.7n 1.0153 2707.3n 1.0153
+ 2708.3n 1.0503 2790.5n 1.0503 2791.5n 1.0777 2836.4n 1.0777 2837.4n 1.0399 2861.0n 1.0399
+ 2862.0n 1.0777 2944.2n 1.0777 2945.2n 1.0677 2990.1n 1.0677 2991.1n 1.0777 3014.7n 1.0777
+ 3015.7n 1.0399 3039.4n 1.0399 3040.4n 1.0777 3122.5n 1.0777 3123.5n 1.0577 3168.4n 1.0577
+ 3169.4n 1.0677 3193.0n 1.0677 3194.0n 1.0777 3217.7n 1.0777 3218.7n 1.0399 3242.3n 1.0399
+ 3243.3n 1.0777 3325.5n 1.0777 3326.5n 1.1050 3371.4n 1.1050 3372.4n 1.0645 3396.0n 1.0645
+ 3397.0n 1.1050 3479.2n 1.1050 3480.2n 1.0950 3525.1n 1.0950 3526.1n 1.1050 3549.7n 1.1050
+ 3550.7n 1.0645 3574.4n 1.0645 3575.4n 1.1050 3657.5n 1.1050 3658.5n 1.0850 3703.4n 1.0850
+ 3704.4n 1.0950 3728.0n 1.0950 3729.0n 1.1050 3752.7n 1.1050 3753.7n 1.0645 3777.3n 1.0645
+ 3778.3n 1.1050 3860.5n 1.1050 3861.5n 1.1323 3906.4n 1.1323 3907.4n 1.0891 3931.0n 1.0891
+ 3932.0n 1.1323 4014.2n 1.1323 4015.2n 1.1223 4060.1n 1.1223 4061.1n 1.1323 4084.7n 1.1323
+ 4085.7n 1.0891 4109.4n 1.0891 4110.4n 1.1323 4192.5n 1.1323 4193.5n 1.1123 4238.4n 1.1123
+ 4239.4n 1.1223 4263.0n 1.1223 4264.0n 1.1323 4287.7n 1.1323 4288.7n 1.0891 4312.3n 1.0891
+ 4313.3n 1.1323 4395.5n 1.1323 4396.5n 1.1597 4441.4n 1.1597 4442.4n 1.1137 4466.0n 1.1137
+ 4467.0n 1.1597 4549.2n 1.1597 4550.2n 1.1497 4595.1n 1.1497 4596.1n 1.1597 4619.7n 1.1597
+ 4620.7n 1.1137 4644.4n 1.1137 4645.4n 1.1597 4727.5n 1.1597 4728.5n 1.1397 4773.4n 1.1397
+ 4774.4n 1.1497 4798.0n 1.1497 4799.0n 1.1597 4822.7n 1.1597 4823.7n 1.1137 4847.3n 1.1137
+ 4848.3n 1.1597 4930.5n 1.1597 4931.5n 1.1870 4976.4n 1.1870 4977.4n 1.1383 5001.0n 1.1383
+ 5002.0n 1.1870 5084.2n 1.1870 5085.2n 1.1770 5130.1n 1.1770 5131.1n 1.1870 5154.7n 1.1870
+ 5155.7n 1.1383 5179.4n 1.1383 5180.4n 1.1870 5262.5n 1.1870 5263.5n 1.1670 5308.4n 1.1670
+ 5309.4n 1.1770 5333.0n 1.1770 5334.0n 1.1870 5357.7n 1.1870 5358.7n 1.1383 5382.3n 1.1383
+ 5383.3n 1.1870
+ )
RSH SHS SHOUT 6.2k
CSH SHOUT 0 30f

* ENABLE, SEQUENCE, BLANK and the hold buffer's enable through kit inverters
* SEQUENCE first runs the clock alone, as the reset sequence does, so that every cell holds a
* known level. ENABLE stays low for 15 ns between events, so that PEAK clears and the idle cells
* let go. BLANK covers the first two compares of each event, which see cells of the last one.
* The first hold starts with the hold buffer's idle read pair at rest, as a hold after an idle
* does on the chip, and every later one about 90 to 140 ns after the last hold, while that pair
* is still recovering. At the read, the first hold comes out about 20 uV higher for that reason.
VENI ENI 0 PWL(
+ 0n {vdd} 129.3n {vdd} 130.3n 0 267.5n 0 268.5n {vdd} 283.0n {vdd}
+ 284.0n 0 445.8n 0 446.8n {vdd} 461.3n {vdd} 462.3n 0 648.8n 0
+ 649.8n {vdd} 664.3n {vdd} 665.3n 0 802.5n 0 803.5n {vdd} 818.0n {vdd}
+ 819.0n 0 980.8n 0 981.8n {vdd} 996.3n {vdd} 997.3n 0 1183.8n 0
+ 1184.8n {vdd} 1199.3n {vdd} 1200.3n 0 1337.5n 0 1338.5n {vdd} 1353.0n {vdd}
+ 1354.0n 0 1515.8n 0 1516.8n {vdd} 1531.3n {vdd} 1532.3n 0 1718.8n 0
+ 1719.8n {vdd} 1734.3n {vdd} 1735.3n 0 1872.5n 0 1873.5n {vdd} 1888.0n {vdd}
+ 1889.0n 0 2050.8n 0 2051.8n {vdd} 2066.3n {vdd} 2067.3n 0 2253.8n 0
+ 2254.8n {vdd} 2269.3n {vdd} 2270.3n 0 2407.5n 0 2408.5n {vdd} 2423.0n {vdd}
+ 2424.0n 0 2585.8n 0 2586.8n {vdd} 2601.3n {vdd} 2602.3n 0 2788.8n 0
+ 2789.8n {vdd} 2804.3n {vdd} 2805.3n 0 2942.5n 0 2943.5n {vdd} 2958.0n {vdd}
+ 2959.0n 0 3120.8n 0 3121.8n {vdd} 3136.3n {vdd} 3137.3n 0 3323.8n 0
+ 3324.8n {vdd} 3339.3n {vdd} 3340.3n 0 3477.5n 0 3478.5n {vdd} 3493.0n {vdd}
+ 3494.0n 0 3655.8n 0 3656.8n {vdd} 3671.3n {vdd} 3672.3n 0 3858.8n 0
+ 3859.8n {vdd} 3874.3n {vdd} 3875.3n 0 4012.5n 0 4013.5n {vdd} 4028.0n {vdd}
+ 4029.0n 0 4190.8n 0 4191.8n {vdd} 4206.3n {vdd} 4207.3n 0 4393.8n 0
+ 4394.8n {vdd} 4409.3n {vdd} 4410.3n 0 4547.5n 0 4548.5n {vdd} 4563.0n {vdd}
+ 4564.0n 0 4725.8n 0 4726.8n {vdd} 4741.3n {vdd} 4742.3n 0 4928.8n 0
+ 4929.8n {vdd} 4944.3n {vdd} 4945.3n 0 5082.5n 0 5083.5n {vdd} 5098.0n {vdd}
+ 5099.0n 0 5260.8n 0 5261.8n {vdd} 5276.3n {vdd} 5277.3n 0 5463.8n 0
+ 5464.8n {vdd}
+ )
XIEN ENI 0 0 VDDD VDDD ENABLE sky130_fd_sc_hd__inv_1
VSQI SQI 0 PWL(0 {vdd} 4.5n {vdd} 5.5n 0 99.5n 0 100.5n {vdd})
XISQ SQI 0 0 VDDD VDDD SEQUENCE sky130_fd_sc_hd__inv_1
VBLI BLI 0 PWL(
+ 0n 0 186.5n 0 187.5n {vdd} 268.0n {vdd} 269.0n 0 340.2n 0
+ 341.2n {vdd} 446.3n {vdd} 447.3n 0 518.5n 0 519.5n {vdd} 649.3n {vdd}
+ 650.3n 0 721.5n 0 722.5n {vdd} 803.0n {vdd} 804.0n 0 875.2n 0
+ 876.2n {vdd} 981.3n {vdd} 982.3n 0 1053.5n 0 1054.5n {vdd} 1184.3n {vdd}
+ 1185.3n 0 1256.5n 0 1257.5n {vdd} 1338.0n {vdd} 1339.0n 0 1410.2n 0
+ 1411.2n {vdd} 1516.3n {vdd} 1517.3n 0 1588.5n 0 1589.5n {vdd} 1719.3n {vdd}
+ 1720.3n 0 1791.5n 0 1792.5n {vdd} 1873.0n {vdd} 1874.0n 0 1945.2n 0
+ 1946.2n {vdd} 2051.3n {vdd} 2052.3n 0 2123.5n 0 2124.5n {vdd} 2254.3n {vdd}
+ 2255.3n 0 2326.5n 0 2327.5n {vdd} 2408.0n {vdd} 2409.0n 0 2480.2n 0
+ 2481.2n {vdd} 2586.3n {vdd} 2587.3n 0 2658.5n 0 2659.5n {vdd} 2789.3n {vdd}
+ 2790.3n 0 2861.5n 0 2862.5n {vdd} 2943.0n {vdd} 2944.0n 0 3015.2n 0
+ 3016.2n {vdd} 3121.3n {vdd} 3122.3n 0 3193.5n 0 3194.5n {vdd} 3324.3n {vdd}
+ 3325.3n 0 3396.5n 0 3397.5n {vdd} 3478.0n {vdd} 3479.0n 0 3550.2n 0
+ 3551.2n {vdd} 3656.3n {vdd} 3657.3n 0 3728.5n 0 3729.5n {vdd} 3859.3n {vdd}
+ 3860.3n 0 3931.5n 0 3932.5n {vdd} 4013.0n {vdd} 4014.0n 0 4085.2n 0
+ 4086.2n {vdd} 4191.3n {vdd} 4192.3n 0 4263.5n 0 4264.5n {vdd} 4394.3n {vdd}
+ 4395.3n 0 4466.5n 0 4467.5n {vdd} 4548.0n {vdd} 4549.0n 0 4620.2n 0
+ 4621.2n {vdd} 4726.3n {vdd} 4727.3n 0 4798.5n 0 4799.5n {vdd} 4929.3n {vdd}
+ 4930.3n 0 5001.5n 0 5002.5n {vdd} 5083.0n {vdd} 5084.0n 0 5155.2n 0
+ 5156.2n {vdd} 5261.3n {vdd} 5262.3n 0 5333.5n 0 5334.5n {vdd} 5464.3n {vdd}
+ 5465.3n 0
+ )
XIBL BLI 0 0 VDDD VDDD BLANK sky130_fd_sc_hd__inv_1
VHOI HOI 0 PWL(0 {vdd} 4.5n {vdd} 5.5n 0)
XIHO HOI 0 0 VDDD VDDD HOLD sky130_fd_sc_hd__inv_1

* pd_core, the hold buffer and their loads
XPD VDDE 0 IBP VBL ENABLE SEQUENCE BLANK PEAK SHOUT VOUT VI PEAK STROBE pd_core
XHB VDDE 0 IBH HOLD PEAK SHOUT VBL VI VOUT VOUT hold_buffer
CVO VOUT 0 2p
XSTL STROBE 0 0 VDDD VDDD STROBEL sky130_fd_sc_hd__inv_1

* Tighten the tolerance: with the default of 1e-3 the gate switch's turn-off was integrated
* differently from event to event, and identical cells read back up to 0.3 mV apart.
.option klu reltol=1e-4
.control
set num_threads=1
save v(vdde) v(shout) v(vout) v(vbls) v(peak) v(xpd.n1) v(xpd.n2) v(xpd.n3) v(xpd.rd1) v(xpd.rd2) v(xpd.rd3)
tran 0.5n 5463.3n 0 0.2n

* list the event starts and read times, 10 levels with cells 1, 2 and 3 each
compose starts values 130.0e-9 283.7e-9 462.0e-9 665.0e-9 818.7e-9 997.0e-9 1200.0e-9 1353.7e-9 1532.0e-9 1735.0e-9 1888.7e-9 2067.0e-9 2270.0e-9 2423.7e-9 2602.0e-9 2805.0e-9 2958.7e-9 3137.0e-9 3340.0e-9 3493.7e-9 3672.0e-9 3875.0e-9 4028.7e-9 4207.0e-9 4410.0e-9 4563.7e-9 4742.0e-9 4945.0e-9 5098.7e-9 5277.0e-9
compose reads values 265.0e-9 443.3e-9 646.3e-9 800.0e-9 978.3e-9 1181.3e-9 1335.0e-9 1513.3e-9 1716.3e-9 1870.0e-9 2048.3e-9 2251.3e-9 2405.0e-9 2583.3e-9 2786.3e-9 2940.0e-9 3118.3e-9 3321.3e-9 3475.0e-9 3653.3e-9 3856.3e-9 4010.0e-9 4188.3e-9 4391.3e-9 4545.0e-9 4723.3e-9 4926.3e-9 5080.0e-9 5258.3e-9 5461.3e-9
let written = vector(30)*0
let held = vector(30)*0
let lost = 0
let vh = 0.5*v(vdde)[0]

* find each event's frozen sample and read it 65 ns after PEAK
* Both levels are taken against the baseline source and not VBL, because the read-back load
* returns up to 0.3 uA into VBL, which moves it by up to 0.1 mV through the bench's 1 kOhm. The
* v2i takes SHOUT and VOUT against ground, so that movement is not part of the read-back.
let event = 0
foreach level 1 2 3 4 5 6 7 8 9 10
  foreach cell 1 2 3
    let start = starts[event]
    let read = reads[event]
    let tpeak = -1
    let twrite = -1
    meas tran tpeak when v(peak)=vh rise=1 td=$&start
    meas tran twrite when v(xpd.n$cell)=vh fall=1 td=$&start
    if tpeak < start | tpeak > read - 50e-9 | twrite < start | twrite > tpeak
      echo "readback: event $&event (cell $cell) found no frozen sample"
      let lost = lost + 1
    else
      * take the written level 1 ns before the write ends, clear of the kick of its own edge
      let tsample = twrite - 1e-9
      meas tran sample find v(shout) at=$&tsample
      meas tran base find v(vbls) at=$&twrite
      meas tran vread find v(vout) at=$&read
      meas tran vbase find v(vbls) at=$&read
      meas tran rd1 find v(xpd.rd1) at=$&read
      meas tran rd2 find v(xpd.rd2) at=$&read
      meas tran rd3 find v(xpd.rd3) at=$&read
      meas tran rdk find v(xpd.rd$cell) at=$&read
      if rdk < vh | rd1 + rd2 + rd3 - rdk > vh
        echo "readback: event $&event did not read cell $cell alone"
        let lost = lost + 1
      end
      let written[event] = sample - base
      let held[event] = vread - vbase
      let wmv = 1000*written[event]
      let hmv = 1000*held[event]
      echo "level $level cell $cell: written $&wmv mV, VOUT $&hmv mV"
    end
    let event = event + 1
  end
end

* fit a line to VOUT against the written level
let n = 30
let sx = n*mean(written)
let sy = n*mean(held)
let sxx = n*mean(written*written)
let sxy = n*mean(written*held)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let fitted = offset + slope*written
let error = 100*abs(held - fitted)/abs(fitted)
let error_pct = vecmax(error)

* compare the three cells at each level
let spread = 0
let event = 0
foreach level 1 2 3 4 5 6 7 8 9 10
  let a = held[event]
  let b = held[event + 1]
  let c = held[event + 2]
  let top = max(max(a, b), c)
  let bottom = min(min(a, b), c)
  if top - bottom > spread
    let spread = top - bottom
  end
  let event = event + 3
end
let spread_mv = 1000*spread
let offset_mv = 1000*offset
echo "fit: slope $&slope, offset $&offset_mv mV"
* print the figures only when every event was read
if lost > 0
  echo "readback: $&lost events failed"
else
  echo "error_pct = $&error_pct"
  echo "spread_mv = $&spread_mv"
end
.endc
.end

