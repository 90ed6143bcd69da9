# Comparator trim steps

The first comparator trimmed with binary-weighted capacitors on the integrating nodes. The
0.15 fF wire load on every net was larger than a trim step, so the code was not monotonic at
the carries, and splitting each bit into unit cells took the cell to 169 instances. Its step
also moved from 1.0 to 2.0 mV as the input common mode went from 0.35 to 0.60 V.

Fix: a resistor ladder driven by the trim bits sets the gate of a small trim pair beside the
input pair, against a mid-scale reference of the same source resistance. Code 64 is exactly
the reference, and the step follows the ratio of the two pairs.
