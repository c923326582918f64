Gain stages too slow for the compare tick
=========================================

With the first comparator in a pd_core scratch deck at tt, the decision did not follow the
step between the samples. A later sample 1.4 mV above the earlier was judged smaller, and
one 0.25 mV below was judged larger, in a pattern that followed the last few decisions. The
four auto-zeroed inverters drew 1.7 uA each and drove 20 fF couplings, a unity-gain time of
about 0.8 ns, so in the 6 ns of CMP they raised a 30 uV input only to a few millivolts, and
their recovery from the previous decision decided instead. The scratch deck is not
committed, so these figures cannot be re-run from the tree.

The gain is now three differential pairs with cross-coupled loads and 5 fF couplings, each
storing its own offset, and a clocked regenerative latch that decides when CMP ends. A first
try with NMOS pairs under PMOS diode loads left the first tail at 0.15 V, in triode, because
the short-channel input pair's threshold was near 0.75 V. The pairs are now low-threshold
PMOS devices over NMOS loads, which keeps the tails above 0.35 V at ss and 1.7 V.
