Near-threshold RESET edge after FLAG
====================================

Each step of the channel bench's near-threshold staircase is meant to raise RESET after HIT
falls and before FLAG, where an accepted RESET once left FLAG high with the hold buffer off.
The edge was placed at a fixed 190 ns after the charge. In the ``signoff sim`` run of the
channel bench at tt on the circuits of this tree, the 0.52 fC step's HIT fell 146 ns after
the charge and FLAG rose at 176 ns, so the edge came after FLAG in every step and none of the
five steps tested the interlock. From 0.53 fC up, FLAG rose before HIT fell, so those steps
have no such window at all at tt.

Each step now runs on its own from an armed start. The run halts where HIT first falls and,
if FLAG is still low, adds a RESET pulse 5 ns later, then runs on to the step's clearing edge.
The bench finds that edge in the saved RESET. A run of channel_run.py at tt on the same
circuits placed the edge after HIT fell and before FLAG in 4 of the 5 steps (0.52 to
0.55 fC). A run at ff found FLAG before HIT fell in all 5 steps, so the case still fails
there. The staircase's charges must move closer to the threshold at ff, or start below it,
and ss has not been run.

With the blanking one phase longer and the front end's lower currents, the 0.52 to 0.56 fC
steps all raised FLAG before HIT fell at tt, so none of them tested the interlock (a scratch
run of the five steps on the tree's netlist). A 0.51 fC step did: its RESET edge came after HIT
fell and was accepted before FLAG. The staircase now runs 0.50 to 0.54 fC.
