Front-end first cut
===================

The first CSA and shaper had never been simulated together, and four faults showed up
at tt. The DC feedback replica fed about 40 nA, which gave about 0.2 GOhm of feedback,
so four series mirror devices now feed about 5 nA. The bias lines copied their noise
into the input branch about 30 times, which gave an ENC near 1100 electrons, so each
gate line now has an RC filter of 3 MOhm and 3.4 pF. The shaper's first values loaded
the CSA output with about 100 kOhm, which cut the loop gain, so the network is now
1.2 pF and 500 kOhm, then 350 kOhm and 90 fF. The follower's PMOS loads were widened to
bring the baseline within 2 mV of VBL.

The figures above come from scratch decks of the CSA and shaper that are not committed,
so they cannot be re-run from the tree. The ``noise`` and ``csa_loop`` benches cover the
front end as it is now.
