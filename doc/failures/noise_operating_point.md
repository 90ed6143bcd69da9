# Operating point of the noise decks at ff

The model bench at ff stopped in its random jitter estimate twice on 22 December 2026. First
the replica-bias deck, with the ten stage loads held at the lock point, met a singular matrix
in gmin stepping before ngspice's transient operating point converged. The bench reads any
singular matrix as a failed run. Then the pump deck failed its operating point outright,
with its gmin and source stepping and its transient operating point all stopping, although
it carried a 1 TΩ shunt on every node. The lock point was band 1 at 0.328 V, as in the run
of 21 December that converged, and had moved by a fraction of a millivolt with the line
curves of the present line decks.

Fix: both decks start the replica bias from a `.nodeset` of vbn, vbp and bias_n at the
levels that the lock point's transient holds. The pump deck then converges by gmin stepping
without the shunt, and the shunt was removed. A noise deck whose operating point still fails
is run again with the shunt on every node, which the bias deck at ff needs. Where the decks
converged before, at tt and ss, their spectra moved by 0.06 % or less (decks of the sign-off
run of 22 December, schematic).
