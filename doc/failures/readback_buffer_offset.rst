Hold buffer offset in the read-back
===================================

In the hold the buffer servoed VI to VBL through the v2i's 10 kOhm read-back load. Its input
offset left VI off VBL, the load carried that voltage over 10 kOhm, and VOUT settled where
the v2i supplied the load's current on top of the frozen cell's. The shift is the offset
over the load and the v2i's gm, and the gm falls at low levels, so the shift grew toward
1 fC, where the reading is smallest. A mismatch sample of the whole channel at tt held VI
12 mV under VBL and read the 1 fC event 2.1% off the line of the others, against the 1%
limit. In ``buffer_loop``'s operating points under eight mismatch samples VOUT sat -47.7 to
+5.9 mV from the written level at 1 fC (``signoff sim buffer_loop --corner tt --samples 8``
on the buffer of commit 811ddee).

``readback_offset`` gives the read pair's reference-side device a threshold 12 mV high and
reads the 41 mV level against the line of the three higher levels. On the buffer with the
resistive balance alone it read 1.023% of reading (``signoff sim`` at tt, commit 811ddee).

Fix
---

The buffer is auto-zeroed. Each gate of its input pair sits on a 0.4 pF capacitor. While
BLANK is high, through the reset sequence and the blanked phases after the wake, the
inverting gate is tied to VOUT and the other to VREF, with both bottom plates on VREF, so the
buffer follows VREF and the capacitors take its whole input offset, load mirror included.
In the hold the inverting gate's bottom plate moves to VI and the loop balances VI on VBL,
so the load carries no current from the offset. Each gate and each bottom plate has the same
switches as its twin, so their charge cancels to first order. The separate follower pair is
gone, and the buffer never touches SHOUT.

Every switch on the capacitors is a transmission gate of low-threshold devices, W=4, about
2.3 kOhm at 0.9 V at ss, 0 C and 1.7 V. The first cut had single NMOS switches on the bottom
plates and gates of W=1, 30 and 14 kOhm there. The wake swings VOUT, and so the gate, by
0.3 V, which pushed the bottom plate 150 mV off VREF through its switch, and at ss the zero
ended before it had come back. In the linearity bench at ss under mismatch sample 1 the
1 fC event read 69.0 mV against a follower peak of 34.7 mV (``signoff sim linearity --corner
ss``, a run stopped after its first charges), and in a scratch rerun of that sample's event
the bottom plate still stood 16 mV above VREF when the zero ended. With the wider gates the
bottom plate stayed within 15 mV of VREF in the same rerun and was back within 1 mV of it
50 ns before the end, and the stored offset came within about 0.5 mV of its final value by
the end of the blanking. Both reruns, from the same deck, latched no PEAK before 460 ns,
where the signoff run had, so they compare the zero and not the reading.

VOUT now waits near VBL until PEAK and the hold starts from there, so FLAG rises on the fifth
STROBE after PEAK instead of the third. The zero ends on a STROBE, not at PEAK, because the
buffer's wake leaves VOUT about 0.2 V low and its recovery had not ended at the earliest PEAK
at ss. Ended at a fixed point, whatever is left of it is the same in every event, where a
zero held to PEAK would leave each event a different remainder. With four blanked phases the
zero ended 85 ns after ENABLE at tt, while VOUT was still about 2 mV from its rest, and VI sat
1.4 to 2.1 mV off VBL in the holds of 1, 2 and 3 fC, nominal and at mismatch sample 3 alike
(``signoff sim linearity --corner tt --samples 5`` on the first cut with W=1 gates, with VI
saved in scratch reruns of its decks). The blanking is now five phases, so the zero runs
about 110 ns at tt.

The read-back bench now puts the buffer to sleep between events and wakes it 2.4 phases
before ENABLE, so that it zeroes from a parked VOUT until BLANK falls, as long as in the
channel. The hold's start from VBL swings VI by up to 0.25 V, and with the default chgtol
the first level read 33 to 45 uV away from runs at chgtol 1e-16 or reltol 1e-5 (scratch
copies of the read-back deck at tt on the first cut, not committed). The bench runs at
chgtol 1e-15, within 5 uV of those, and takes about twice as long: 26.9 minutes at tt in the
full run of commit 6b7496d.

Open: the 1 fC event at ff
--------------------------

In the full run of commit bda2b29 the channel bench at ff read the lone 1 fC event 45.55 mV
against a follower peak of 47.27 mV, 3.6% against the bench's 3%, and stopped there, so
``function_corners`` missed at ff and ``flag_delay`` had no figure there. ``signoff sim
channel --corner ff`` repeats it. PEAK latched in the eighth phase after ENABLE (212.5 ns),
where the buffer of commit 811ddee, in the same bench, latched it in the sixth (174.5 ns),
and the frozen sample lay 2.5 phases past the follower's maximum. The old buffer followed
the follower while sampling. This one holds VOUT near VBL, swings it 0.3 V as it wakes and
steps it when the zero ends, and the v2i's input node, which the follower drives while
sampling, sees VOUT through the open VOUT switch. With four blanked phases (a scratch copy
of the control) PEAK came earlier and the event read 47.10 mV, but the bench's follower peak
read 49.00 mV. That figure is the follower's level at PEAK: the follower takes a kick there,
and the old buffer's run shows it too (48.66 mV at PEAK against a maximum of 47.27 mV before
it in the new run), so the bench's 3% is judged against a peak about 1.5 mV high when PEAK
comes early. With W=1 gates the event read 46.10 against 47.89 mV. A zero held until PEAK
(ZERO from EN and not PEAK, a scratch copy) latched PEAK in the sixth phase as the old buffer
did, so the zero's end was what delayed the decision, but it read 46.56 against 48.99 mV,
0.6 mV under the frozen sample: a remainder that depends on when PEAK comes. The row stays
listed in ``signoff/pending`` after these three attempts.

Figures
-------

``signoff sim`` of one bench at one corner on the circuits of the commit that brought the
auto-zero, with the W=4 gates:

- ``readback_offset`` at tt: 0.0480% of reading for the 41 mV level, against 1.023% before.
- ``readback`` at ss: 0.349% and 0.473 mV, against 0.312% and 0.434 mV before. The 287 mV
  cell's gate stands 0.226 mV off what was written, the top write that still rings
  (``write_settling_ss.rst``), and it tilts the line.
- ``buffer_loop``: 75.5 degrees at tt, 78.0 at ss and 68.4 at ff, lowest of the zero and the
  read-back at 1 and 7 fC.
- ``linearity`` at ss: 0.471% of reading; at ff: 0.096%.

On the first cut with the W=1 gates, ``readback`` at tt gave 0.00903% and 0.00806 mV and at
ff 0.0387% and 0.0327 mV (0.0144% and 0.0131 mV, 0.0407% and 0.0976 mV before), and
``linearity`` at tt 0.544% with 0.068 to 0.611% at the five mismatch samples, every charge
flagged. With four blanked phases its sample 3 had read 1.055%: VI stood as far off VBL as in
the nominal run, and the miss was the comparator's, which froze 80.48 mV at 2 fC after an
81.32 mV sample. ``power`` at tt gave 0.8391 mW and ``standby`` at ff 0.322 uA, as before.
Under eight mismatch samples at tt ``buffer_loop`` put VOUT -0.7 to +0.8 mV from the written
level at 1 fC in its operating points, against -47.7 to +5.9 mV before.

The full run of commit 6b7496d (``.ci/run`` on a clean clone) gave ``readback`` 0.0111%,
0.3488% and 0.0354% of reading at tt, ss and ff with spreads of 0.0063, 0.4732 and
0.0306 mV, ``readback_offset`` 0.0480%, ``linearity`` 0.5397%, 0.4711% and 0.0963% and
0.1929 to 0.4993% at the five mismatch samples at tt, ``buffer_loop`` 75.5, 78.0 and 68.4
degrees and ``power`` 0.8406 mW. The channel bench missed at ff as described above.
