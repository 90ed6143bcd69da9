# Tuning delay counted from rest

The tuning bench of the loop bench starts its clock from rest and pairs the k-th tap 8 edge
with the k-th reference edge, so that a delay outside half to one and a half periods is
seen. With the redrawn line and bias at tt (mismatch seed 7, band 1, vctrl 0.294 V), the
line swallowed its first edge and the reference spacing still moved by 10 % four edges
after the clock started at 1 ns, so the count read 396 ps for a delay of 202 ps.

Fix: the clock starts at 2 ns, the delay is read within one period on the last settled
edges, and the count only tells a delay below half a period from one above, as at the fast
end of band 0 at ff (98.7 ps at 0.6027 V). A count one period above the settled reading is
taken as a swallowed edge, so a delay beyond one and a half periods is not told apart. The
figures are from the schematic.
