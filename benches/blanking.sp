* blanking: PEAK held clear while the compare reads cells written before the event
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/pd_core.spice

* supplies and bias
VE VDDE 0 {vdd}
VD VDDD 0 {vdd}
VA VDDA 0 {vdd}
IBC VDDA IBC 5u

* follower output through its output resistance
* Each reset sequence writes the cells from a ramp, so the old cells are unequal in both orders
* when the event starts. The first falls and steps back up after the write of cell 2, so cell 3
* ends higher. The second falls steadily through the last three writes of its sequence, so the
* later of cells 2 and 3 ends lower, wherever the ring stood when the clock stopped at FLAG.
VSH SHS 0 PWL(
+ 0.0n 0.90000
+ 130.0n 0.90000
+ 290.0n 0.86000
+ 300.0n 0.90000
+ 400.0n 0.90000
+ 404.0n 0.91345
+ 408.0n 0.92611
+ 412.0n 0.93802
+ 416.0n 0.94922
+ 420.0n 0.95973
+ 424.0n 0.96958
+ 428.0n 0.97881
+ 432.0n 0.98744
+ 436.0n 0.99549
+ 440.0n 1.00301
+ 444.0n 1.01000
+ 448.0n 1.01650
+ 452.0n 1.02252
+ 456.0n 1.02809
+ 460.0n 1.03324
+ 464.0n 1.03797
+ 468.0n 1.04231
+ 472.0n 1.04628
+ 476.0n 1.04990
+ 480.0n 1.05319
+ 484.0n 1.05615
+ 488.0n 1.05881
+ 492.0n 1.06118
+ 496.0n 1.06328
+ 500.0n 1.06512
+ 504.0n 1.06671
+ 508.0n 1.06807
+ 512.0n 1.06920
+ 516.0n 1.07013
+ 520.0n 1.07086
+ 524.0n 1.07140
+ 528.0n 1.07176
+ 532.0n 1.07196
+ 536.0n 1.07200
+ 540.0n 1.07188
+ 544.0n 1.07163
+ 548.0n 1.07125
+ 552.0n 1.07075
+ 556.0n 1.07012
+ 560.0n 1.06939
+ 564.0n 1.06856
+ 568.0n 1.06763
+ 572.0n 1.06661
+ 576.0n 1.06550
+ 580.0n 1.06432
+ 584.0n 1.06307
+ 588.0n 1.06175
+ 592.0n 1.06037
+ 596.0n 1.05893
+ 600.0n 1.05744
+ 604.0n 1.05590
+ 608.0n 1.05432
+ 612.0n 1.05269
+ 616.0n 1.05103
+ 620.0n 1.04934
+ 624.0n 1.04761
+ 628.0n 1.04586
+ 632.0n 1.04409
+ 636.0n 1.04230
+ 640.0n 1.04048
+ 644.0n 1.03865
+ 648.0n 1.03681
+ 652.0n 1.03496
+ 656.0n 1.03310
+ 660.0n 1.03123
+ 664.0n 1.02936
+ 668.0n 1.02749
+ 672.0n 1.02561
+ 676.0n 1.02374
+ 680.0n 1.02187
+ 684.0n 1.02000
+ 688.0n 1.01814
+ 692.0n 1.01628
+ 696.0n 1.01443
+ 700.0n 1.01259
+ 704.0n 1.01076
+ 708.0n 1.00894
+ 712.0n 1.00714
+ 716.0n 1.00534
+ 720.0n 1.00356
+ 724.0n 1.00180
+ 728.0n 1.00004
+ 732.0n 0.99831
+ 736.0n 0.99659
+ 740.0n 0.99488
+ 744.0n 0.99320
+ 748.0n 0.99153
+ 752.0n 0.98988
+ 756.0n 0.98824
+ 770.0n 0.90000
+ 860.0n 0.90000
+ 1000.0n 0.94000
+ 1070.0n 0.90000
+ 1100.0n 0.90000
+ 1104.0n 0.91345
+ 1108.0n 0.92611
+ 1112.0n 0.93802
+ 1116.0n 0.94922
+ 1120.0n 0.95973
+ 1124.0n 0.96958
+ 1128.0n 0.97881
+ 1132.0n 0.98744
+ 1136.0n 0.99549
+ 1140.0n 1.00301
+ 1144.0n 1.01000
+ 1148.0n 1.01650
+ 1152.0n 1.02252
+ 1156.0n 1.02809
+ 1160.0n 1.03324
+ 1164.0n 1.03797
+ 1168.0n 1.04231
+ 1172.0n 1.04628
+ 1176.0n 1.04990
+ 1180.0n 1.05319
+ 1184.0n 1.05615
+ 1188.0n 1.05881
+ 1192.0n 1.06118
+ 1196.0n 1.06328
+ 1200.0n 1.06512
+ 1204.0n 1.06671
+ 1208.0n 1.06807
+ 1212.0n 1.06920
+ 1216.0n 1.07013
+ 1220.0n 1.07086
+ 1224.0n 1.07140
+ 1228.0n 1.07176
+ 1232.0n 1.07196
+ 1236.0n 1.07200
+ 1240.0n 1.07188
+ 1244.0n 1.07163
+ 1248.0n 1.07125
+ 1252.0n 1.07075
+ 1256.0n 1.07012
+ 1260.0n 1.06939
+ 1264.0n 1.06856
+ 1268.0n 1.06763
+ 1272.0n 1.06661
+ 1276.0n 1.06550
+ 1280.0n 1.06432
+ 1284.0n 1.06307
+ 1288.0n 1.06175
+ 1292.0n 1.06037
+ 1296.0n 1.05893
+ 1300.0n 1.05744
+ 1304.0n 1.05590
+ 1308.0n 1.05432
+ 1312.0n 1.05269
+ 1316.0n 1.05103
+ 1320.0n 1.04934
+ 1324.0n 1.04761
+ 1328.0n 1.04586
+ 1332.0n 1.04409
+ 1336.0n 1.04230
+ 1340.0n 1.04048
+ 1344.0n 1.03865
+ 1348.0n 1.03681
+ 1352.0n 1.03496
+ 1356.0n 1.03310
+ 1360.0n 1.03123
+ 1364.0n 1.02936
+ )
RSH SHS SHOUT 1k
VVO VOS 0 0.9
RVO VOS VOUT 1k

* HIT and RESET through kit inverters
VHI HITB 0 PWL(0 {vdd} 404.5n {vdd} 405.5n 0 620n 0 621n {vdd} 1104.5n {vdd} 1105.5n 0 1320n 0 1321n {vdd})
XHI HITB 0 0 VDDD VDDD HIT sky130_fd_sc_hd__inv_1
VRS RESETB 0 PWL(0 {vdd} 19.5n {vdd} 20.5n 0 39.5n 0 40.5n {vdd} 759.5n {vdd} 760.5n 0 779.5n 0 780.5n {vdd})
XRS RESETB 0 0 VDDD VDDD RESET sky130_fd_sc_hd__inv_1

* pd_core and its control
XPD VDDE 0 IBC VOS ENABLE SEQUENCE BLANK FLAG SHOUT VOUT VI PEAK STROBE pd_core
XCTL VDDD 0 HIT RESET PEAK STROBE ENABLE HOLD_ON FLAG CLAMP CSA_RESET SEQUENCE BLANK channel_control

.option klu
.control
set num_threads=1
stop when time > 1100n
tran 0.5n 1360n 0 0.2n

* end the run when PEAK latches in the second event, 120 ns after its maximum at the latest
let halted = time[length(time) - 1]
if halted < 1.359e-06
  delete all
  stop when v(peak) > 0.9
  resume
end

* old cells in both orders: the cell written last in each sequence against the one before it
meas tran old_last_1 FIND v(xpd.xc3.g) AT=395n
meas tran old_prev_1 FIND v(xpd.xc2.g) AT=395n
meas tran old_last_2 FIND v(xpd.xc3.g) AT=1095n
meas tran old_prev_2 FIND v(xpd.xc2.g) AT=1095n
let order_1 = 1000 * (old_last_1 - old_prev_1)
let order_2 = 1000 * (old_last_2 - old_prev_2)
echo "old_cells_mv_first = $&order_1"
echo "old_cells_mv_second = $&order_2"

* PEAK of each event against the follower's maximum at 535 ns and 1235 ns
let peak_1 = -1
let peak_2 = -1
meas tran peak_1 WHEN v(peak)=0.9 RISE=1
meas tran peak_2 WHEN v(peak)=0.9 RISE=2
let after_1 = 1e9 * peak_1 - 535
let after_2 = 1e9 * peak_2 - 1235
echo "peak_after_max_ns_first = $&after_1"
echo "peak_after_max_ns_second = $&after_2"

* blank_ok: the old cells were unequal in opposite orders and neither event froze before its maximum
let ok = 1
if order_1 * order_2 >= 0
  let ok = 0
end
if after_1 < -25 | after_1 > 120 | after_2 < -25 | after_2 > 120
  let ok = 0
end
echo "blank_ok = $&ok"
.endc
.end
