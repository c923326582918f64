Latch reset lifting the last stage
==================================

With the clocked latch of the first rebuild hung directly on the last gain stage, the decision
was "later larger" at every step in a scratch pd_core run at tt (not committed). When CMP rose,
the latch pulled its internal nodes to VDDE, its tail node followed through the 2 um by 1 um
input pair, and the gates' capacitance lifted the stage outputs from 1.14 V to 2.05 and 2.29 V.
Above VDDE the stage's PMOS storage switch conducted, the stored inputs moved by up to 0.2 V,
and the stage output stayed 680 mV off zero.

The latch now resets by shorting its outputs while a 1.25 uA tail keeps conducting, so its tail
node moves little, and a switched tail takes over once CMP ends. It hangs on a plain buffer stage
with diode loads and no storage switch, which recovers from what is left of the kick well
within the compare window, and the latch is reset at the start of tick B rather than when the
last stage lets go.
