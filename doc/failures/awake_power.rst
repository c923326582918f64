Awake power over the limit
==========================

``signoff sim signoff/julpeakchannel.toml power --corner tt`` printed 0.9201 mW against the
specification's 0.85 mW. VDDA drew 269.9 uA, VDDE 238.1 uA and VDDD 3.1 uA. The front end on
VDDA draws nearly the same current awake and idle, and it held most of the excess, so the
current was taken out there and the event-powered blocks were left as they were.

Where the current went
----------------------

The table gives the VDDA current of each block from an operating point of the front end at tt
and 27 C (the circuit of the ``noise`` testbench, with VTHR lowered so that the discriminator
is tripped as it is through the awake window). These operating points come from scratch decks
that are not committed. The bias row includes the two event-powered lines, which keep 5 uA
each.

=================================  ==========  =========
Block                              Before, uA  After, uA
=================================  ==========  =========
bias                               34.4        22.1
csa                                180.3       131.4
shaper follower                    15.8        17.1
discriminator, tripped             27.7        18.3
trim_dac                           0.0         0.0
IREF from the testbench            5.0         5.0
VDDA in total                      263.3       193.9
=================================  ==========  =========

The discriminator draws 14.4 uA at rest before the change and 11.6 uA after it.

Changes
-------

The CSA's input-branch sources went from 6 x 15.5 um (about 165 uA) to 4 x 16.5 um (about 120
uA), and its folding sinks from 3 x 15 um (about 60 uA) to 2 x 7 um (about 19 uA). The input
devices keep 100 uA of their 110 uA, so the follower gain and the peaking time move by about 1%
or less. The folding sinks made 16% of the output noise power at tt and 70 C, which is why the
ENC fell although the input devices lost 10% of their current. Scratch variants showed the
trade: about 85 uA in the input devices moved the peaking time to 143 ns, and a 14 uA fold left
66 degrees of margin with the reset switch closed.

The four front-end reference lines were halved to 2.5 uA, and every block's diode with them, so
the currents inside the blocks barely changed (see ``mirror_unit_width``). The discriminator's
output mirror copies 1.5 times its diode current instead of 3 times. In a scratch transient at
tt and 70 C, against the same front end with the 3x mirror, the HIT delay moved by less than
0.4 ns at 0.55, 0.7, 1.0 and 4.9 fC, and at 0.55 fC it stays near 26 ns.

Results
-------

Each figure after the change comes from ``signoff sim signoff/julpeakchannel.toml BENCH --corner
CORNER`` on the circuits as they are now, except the residual, which comes from ``make
csa_residual``. The earlier ss noise figure comes from a scratch copy of the ``noise`` deck with
the old front end, which is not committed.

==================================  ===============  ===============  ============
Figure                              Before           After            Bench
==================================  ===============  ===============  ============
awake power, tt                     0.9201 mW        0.7845 mW        power
VDDA, VDDE, VDDD at tt              269.9, 238.1,    197.2, 235.6,    power
                                    3.1 uA           3.0 uA
ENC, tt and 70 C                    185.5            174.3            noise
ENC, ss and 70 C                    181.4            171.3            noise
follower gain, tt and 70 C          40.83 mV/fC      40.64 mV/fC      noise
peaking time, tt and 70 C           136.7 ns         138.1 ns         noise
phase margin, tt                    72.7 degrees     69.0 degrees     csa_loop
phase margin, ss                    72.4 degrees     68.9 degrees     csa_loop
phase margin, ff                    74.6 degrees     71.1 degrees     csa_loop
CSA residual, tt                    0.0045%          0.0089%          csa_residual
threshold after trim, tt            0.461 to 0.537   0.464 to 0.531   trim
                                    fC               fC
pre-trim spread, tt                 0.097 fC         0.117 fC         trim
standby of VDDE, ff and 70 C                         0.29 uA          standby
==================================  ===============  ===============  ============

The phase margin in the table is the one with the reset switch closed, which is the smaller.
The pre-trim spread also moved because the added instances change every sample's mismatch
draw. With the old output mirror and the new instances the same 16 samples give 0.112 fC, in a
scratch run of the trim search that is not committed.

Kit cells without their capacitance
-----------------------------------

The power bench simulated the kit's standard cells from the kit's SPICE netlists, whose
devices carry no junction areas and which have no wiring capacitance, so it read 0.8406 mW
with VDDE at 261.90 uA and VDDD at 7.84 uA (the full run of commit a65aded). The kit cells of
pd_core and of the control switch in every phase, and their real capacitance was missing. The
kit cells are now simulated as signoff extracts them from the kit's layouts with Magic
(``parasitics = "c"``), and ``signoff sim signoff/julpeakchannel.toml power --corner tt`` then
reads 0.8862 mW: VDDA 197.26 uA, VDDE 278.74 uA and VDDD 16.31 uA. The row was listed in
``signoff/pending`` until the repair at the end of this note.

That figure still runs 21 kinds of kit cell from the kit's schematic netlists. signoff gives a
deck bench the extracted netlists only of the kit cells that the deck instantiates (13 or 14
kinds, those that pd_core and the channel place themselves), and it refuses a deck's cell
list that names others. The kit cells inside the control, the phase clock and the comparator
come with signoff's netlists of those blocks, from the kit's own netlist: 36 of 59 instances
in the control, 15 of 38 in the phase clock and 5 of 13 in the comparator. ``make
power_extracted`` runs the power deck at tt with every kit cell extracted and placed ahead of
the kit's netlists, and read 0.9104 mW (VDDA 197.26, VDDE 291.58 and VDDD 16.92 uA), 33.5 uA
over the limit, on commit f9d9321. The command benches (channel, linearity, trim) name every
kit cell and get all of them extracted.

Where the awake current goes
----------------------------

A scratch copy of that deck on commit e2b076b, with a zero-volt source in series with each block's supply, gave these
currents over the power window at tt (26.1 ns a phase). The sources themselves moved VDDE by
-0.76 uA, and the sums match each supply within 0.8 uA.

==================================================  ======  ========
Block                                               Supply  uA
==================================================  ======  ========
csa                                                 VDDA    131.40
bias, 10 uA of it for the event-powered lines       VDDA    22.13
discriminator                                       VDDA    21.61
shaper                                              VDDA    17.12
IREF from the testbench                             VDDA    5.00
phase_clock, flops clocked every tick or phase      VDDE    39.76
phase_clock, oscillator latch and buffers           VDDE    17.86
phase_clock, RC timers                              VDDE    14.03
phase_clock, output decode                          VDDE    11.03
comparator, the connected cell's current in XMR     VDDE    27.60
comparator, stages, latch, park diode, kit cells    VDDE    30.61
v2i mirror and cascode bias                         VDDE    51.82
delay cells, keep loads and logic                   VDDE    34.32
pd_core's kit cells (connect, park, read, wake)     VDDE    19.56
hold_buffer                                         VDDE    44.81
channel_control, 17 flops and the gates             VDDD    17.62
==================================================  ======  ========

In the control, 14 flops take every STROBE, about 0.92 uA each at 26 ns a phase (43 fJ, as the
kit's Liberty gives for the dfrtp_1 clock pin). The sequence count and its two decodes are held
cleared while no sequence runs, and the FLAG count until PEAK, yet they are clocked. A scratch
copy of the control of commit 9684578 that clocked the sequence count and its decodes with STROBE and the
sequence request, and the FLAG count with STROBE and PEAK, read 0.8647 mW at tt in ``signoff
sim power`` (VDDD 6.0 uA against 16.31 uA). Its control reset test failed from the all-ones
start: the test forces the registers to one after time zero, and with the clock gated no edge
came while the FLAG count's clear was steady, so the model kept the forced ones until PEAK,
where the kit's flop clears on the level. A second copy also clocks each count while it holds
anything but zero, so a state left under a steady clear is cleared on the next STROBE as
before. It passed the reset test (3697 checks from each start, no failure) and read 0.8641 mW
(VDDD 5.83 uA, VDDE 276.95 uA). Neither is committed, and neither meets 0.85 mW alone. In the phase clock the flops
clocked every tick take 33.5 uA, and the cells' stored currents (about 92 uA with the keep
loads) and the hold buffer's output stage (35 uA) are the largest analog shares.

Two faults in the benches kept the extracted cells out of some runs and had to be mended with
this change. The command benches' decks included the kit's netlists before the corner's
netlist, and ngspice keeps the first definition of a subcircuit, so the kit's netlists would
have won. signoff also gives a command bench the extracted cells only for the kit cells that
its ``cell`` list names, so the channel and linearity benches now name every kit cell that
the circuits and the control use. The armed start sets the control's flops on the kit
netlist's node names, which end in ``#``, while the extracted cell names them without it. The
armed state now takes the spelling from the first flop of the netlist that is simulated, and
the standby deck's start uses the extracted names.

A third scratch try
-------------------

The plan gives pd_core 160 uA awake, the control 5 uA and the CSA 180 uA. With the kit cells
extracted pd_core draws about 247 uA and the control 17 uA, and the CSA 131 uA. A scratch copy
of commit 92093ba, not committed, took current from both places that are quickest to change.
That commit's event bias lines were switched (``standby_bias_lines.rst``, taken back in commit
53c947e), and its chain takes 2.5 uA more from VDDA while awake than the circuit now.

- The control passes STROBE to each count only while it can move or holds anything but its
  rest state, through an enable that a latch takes while STROBE is low and holds while it is
  high, so a gated STROBE is never cut short and never rises inside a STROBE. Yosys maps the
  latches to ``dlxtn_1``, and the control then also uses ``a31o_1``, ``mux2i_1`` and
  ``o31ai_1``. ``make logic`` passed, 3778 checks from each start and no failure.
- The CSA's input-branch sources gave up a quarter of their width, about 120 uA to 90 uA.

``make power_extracted`` at tt, every kit cell extracted (commit 1e8b909 is the circuit of
commit 92093ba):

================================================  =======  =======  =======  =========
Copy                                              VDDA uA  VDDE uA  VDDD uA  mW
================================================  =======  =======  =======  =========
commit 1e8b909                                    199.75   292.78   17.03    0.9172
sources 4 x 14 um                                 182.19   291.46   16.60    0.8824
three of the four 16.5 um sources                 169.95   291.25   16.49    0.8598
three sources and the gated control               169.95   289.67   8.95     0.8434
================================================  =======  =======  =======  =========

With four 12.5 um sources (50 um, as the three of 16.5 um) ``signoff sim noise`` gave 189.0
electrons at tt and 70 C and 185.2 at ss (174.18 and 171.23 before), the peaking time 148.8 ns
at tt against 138.6 ns and the follower gain 39.43 against 40.59 mV/fC, ``signoff sim
csa_loop`` 87.2, 87.2 and 84.0 degrees, and ``signoff sim trim`` at tt without mismatch 0.5123
fC at its best code. ``make csa_residual`` gave 0.0197%, 0.0197% and 0.0619% at tt, ss and ff,
against the design review's 0.05% and 0.0087%, 0.0273% and 0.0354% on commit 53c947e: at ff the
7 fC follower peak falls 0.011% under the line. The copy meets the power row with 7 uW to spare
but misses the CSA's residual at ff, so it is a failed attempt as it stands. The channel,
linearity and recovery benches were not run on it.

The repair
----------

The third try landed in commit 8960459 on the circuit without the switched bias lines. The
control's latched enables are as described above, and the CSA's input-branch sources are four
of 12.5 um. The input devices now carry about 70 uA of the branch's 90 uA, and the folding
sinks keep their 19 uA.

==================================================  =======  =======  =======  =========
Run at tt                                           VDDA uA  VDDE uA  VDDD uA  mW
==================================================  =======  =======  =======  =========
``make power_extracted``, commit f9d9321            197.26   291.58   16.92    0.9104
``make power_extracted``, commit 8960459            169.16   289.14   8.91     0.8410
``make power_extracted``, commit 7b01412            169.16   289.34   7.22     0.8383
``signoff sim power``, full run of commit ff578c8   197.26   278.74   16.31    0.8862
``signoff sim power``, commit 8960459               169.16   275.54   8.24     0.8153
==================================================  =======  =======  =======  =========

The limit is 0.85 mW, so the channel meets it with 12 uW to spare when every kit cell is
extracted (commit 7b01412, which mends the sequence count below). The power deck stops at PEAK, so it gives no figure for the window from HIT to
FLAG.

The smaller branch costs the front end some speed and noise. These figures come from single
runs of ``signoff sim BENCH --corner CORNER --samples 0`` and of the make targets named, on
commit 8960459, whose front end is that of commit 7b01412, and on commit a221287, whose
circuits are those of commit ff578c8. The channel figures are from full runs. The phase
margins before are from the full run of commit ff578c8, and the residual before from commit
53c947e, which has the same circuits.

====================================  ======================  ======================
Figure                                Before                  After
====================================  ======================  ======================
ENC, tt and 70 C (``noise``)          174.11 electrons        188.90 electrons
follower gain, tt and 70 C            40.59 mV/fC             39.43 mV/fC
peaking time, tt and 70 C             138.55 ns               148.75 ns
``csa_loop``, tt, ss and ff           82.3, 80.8, 78.9 deg    87.2, 87.2, 84.0 deg
``make csa_residual``, tt, ss, ff     0.0087, 0.0273,         0.0197, 0.0197,
                                      0.0354%                 0.0619%
``make recovery``, follower after a   0.72, 0.73, 1.83 mV     1.89, 1.96, 3.22 mV
sequence with no charge, tt, ss, ff
``make recovery``, 7 fC there         0.18, 0.45, 0.41%       0.65, 1.28, 0.69%
``make recovery``, 7 fC after 20 fC   -0.092, -0.046,         -0.046, -0.077,
                                      +0.088%                 +0.31%
``make startup``, 4.9 fC 50 us after  -0.095, +0.009,         -0.146, -0.096,
the first RESET, tt, ss, ff           +0.061%                 -0.077%
``channel`` at ff, lone 1 fC          46.50 against           44.60 against
                                      48.49 mV (full run)     46.26 mV (full run)
====================================  ======================  ======================

The ENC stays well inside its 300 electrons. The residual at ff misses the 0.05% that the
design review gives the CSA and shaper out of the 1% of the stored-peak row. At ff the 1 fC
follower peak lies 0.028 mV under the fitted line and the 7 fC one 0.035 mV under it. The
channel's 1 fC case at ff was already missed (4.1% against 3%) and now reads 3.6% in the full
run of commit 7b01412.

The recovery after a reset sequence is slower. With the reset switch closed the CSA output
sits at IN, about 4 mV under its rest, and it climbs back after the switch opens. A scratch
copy of the recovery deck at tt with the CSA's nodes saved, not committed, shows that IN comes
back from the switch's release with a time constant near 100 ns in both circuits. The output
still rose 2.8 mV from CLAMP's fall to the next charge, against 0.95 mV with the 120 uA branch,
and the shaper passes that motion. The target for this is the project's own (``front_end_recovery`` in
``signoff/pending``), and it was missed before the repair too. The reading 50 us after the
first RESET now misses the design review's 0.1% at tt (``startup_settling``).

A sequence one phase short
--------------------------

The full run of commit 8960459 failed ``blanking_both_orders`` at tt (blank_ok = 0), met
before. Both PEAKs still latched after the follower's maximum (50.06 and 50.82 ns), but the
second event's old cells stood in the same order as the first event's (0.15 and 9.81 mV), so
the bench no longer tested both orders. A scratch copy of the blanking deck with the control's
nodes saved, not committed, showed why. The STROBE that clears the mark of the accepted RESET
edge also reached the sequence count, through its latched enable and AND gate, about 0.3 ns
later. By then the count's clear had already let go, so the count took its first step on that
STROBE, one phase early. Every reset sequence was 11 phases long, and the CSA's reset switch
opened after 3. The Icarus reset test passed because its model has no gate delays.

The sequence count's enable now also needs the mark to be clear, so the STROBE that clears it
never reaches the count, whatever the delays. The control then also uses ``or4_1``. In the
same scratch deck on commit 7b01412 the count first steps on the second STROBE after each
RESET edge, the switch opens 4 phases later and SEQUENCE falls on the thirteenth STROBE.
``signoff sim blanking`` at tt then gives 0.187 and -3.4494 mV and blank_ok = 1, and ``make
power_extracted`` gives 0.8383 mW (VDDA 169.16, VDDE 289.34 and VDDD 7.22 uA).

The power row is a limit of the specification, and the residual share and the recovery and
start-up targets are budgets of this design, so the repair stands and the misses are listed in
``signoff/pending``.

