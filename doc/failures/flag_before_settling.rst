FLAG before VOUT had settled
============================

FLAG was PEAK gated by ENABLE, so it rose at the moment the read-back started. The hold buffer
follows the follower until PEAK, and PEAK latches late in its phase, when the follower is
already 2 to 5.5% below the peak, so VOUT still had that step to settle when a reader was told
to take it. In a scratch copy of the event deck with the cell gates and the clock saved (not
committed), run at tt on commit 26feabd, VOUT was 2.3 mV (1.2% of the 198.8 mV step) below its
held value 0.3 ns after PEAK. The design review records VOUT 1.8% low 50 ns after FLAG for 7 fC
at ss.

Fix
---

channel_control counts STROBEs from PEAK in a three-flop thermometer and raises FLAG on the
third, so FLAG follows Ts at every corner. The thermometer moves one bit on each STROBE, so FLAG
cannot glitch between counts. PEAK, ENABLE low and SEQUENCE each hold the count clear as a level.

The phase clock now runs on from PEAK until FLAG. pd_core latches the phase as PEAK rises, so the
read select stays on the frozen cell while the ring steps, and PEAK clears the connections and
the park, so no cell reaches Y. Each cell already gates its write with PEAK. FLAG stops the
clock, so a hold costs no clock edges.

In the scratch run above PEAK rose at 671.7 ns, the three STROBEs after it at 685.6, 710.3 and
735.1 ns, and FLAG at 735.4 ns, 63.7 ns (2.58 Ts) after PEAK. VOUT had settled by 700 ns and was
within 0.03 mV of its held value at FLAG. The frozen gate moved 2 uV from 680 ns to the end of the
run while the clock ran on.

================================ =============== ===============
``signoff sim ... event`` at tt  a6d9fa4         26feabd
================================ =============== ===============
flag_delay_ns                    196.35          235.39
vout_step_mv                     198.08          198.84
================================ =============== ===============

The channel bench (``signoff sim signoff/julpeakchannel.toml channel --corner CORNER``, at commit
ae988f8 for tt and b892a4f for ss and ff) gives these FLAG times, read from its saved waveforms. At ss the bench stopped after its
first two runs on faults of other blocks, so the ss row is the 1 fC event.

====== ========== =================== ====================== ==================
Corner Ts         Event               PEAK to FLAG           Charge to FLAG
====== ========== =================== ====================== ==================
tt     24.7 ns    4.9 fC              63.7 ns (2.58 Ts)      234.9 ns
ss     33.1 ns    1 fC                84.7 ns (2.56 Ts)      308.5 ns
ff     18.8 ns    4.9 fC              48.5 ns (2.58 Ts)      220.1 ns
====== ========== =================== ====================== ==================

At ss VOUT was 0.08 mV above its held value 28 ns before FLAG and within 0.01 mV of it at FLAG.

PEAK came one phase earlier in the second run, which froze the sample before the one frozen in
the first. At 4.9 fC the samples around the top differ by less than the comparator's
resolution, so small changes of timing move the decision by a phase.
