Kit delay gate stopping ngspice at ss
=====================================

A scratch run of the comparator at ss, 1.7 V and 0 C stopped before its first time step.
ngspice's BSIM4 parameter check rejected the high-threshold PMOS inside the kit's
sky130_fd_sc_hd__dlygate4sd3_1 (negative Dsub and Pclm), and every deck that contains that
cell fails the same way at ss. The cell runs at tt and ff. The scratch run is not committed,
so it cannot be repeated from the tree.

The comparator and pd_core's connect, park and idle-load timing now use
sky130_fd_sc_hd__clkdlybuf4s50_1, which a scratch check ran at ss, tt and ff with 0.40 ns of
delay at tt against 0.41 ns for the delay gate. signoff's own deck runs set ng_nomodcheck and
would have passed the delay gate, but the command benches and the make targets start ngspice
themselves, and ``make tail_settling`` stopped at ss on the idle delay's delay gate until it
was replaced.
