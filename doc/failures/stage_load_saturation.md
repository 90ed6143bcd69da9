# Delay stage swing collapse at low current

The first delay stage used 36-fin lvt PMOS loads. At the slow end of band 0 the replica
bias raised vbp to 0.45 V, the loads left triode and acted as current sources, and the
single-ended swing fell to 0.12 V against the 0.25 V held by the replica. The line then
barely tuned (delay ratio 1.43 for a current ratio of 3).

Fix: 12-fin slvt loads, so vbp sits at 0.31 to 0.42 V and the loads stay in triode over the
tuning range, and a tail current span of 2.6 from the tuning pair. Found on the scratch line
runs at tt; the line bench now reads a ratio of 1.84 to 1.97 in each band.
