# Comparator trim steps

The first comparator trimmed with binary-weighted capacitors on the integrating nodes. The
0.15 fF wire load on every net was larger than a trim step, so the code was not monotonic at
the carries, and splitting each bit into unit cells took the cell to 169 instances. Its step
also moved from 1.0 to 2.0 mV as the input common mode went from 0.35 to 0.60 V.

The second trim drove one R-2R ladder from the trim bits onto a 6-fin trim gate that swung
from 0.5 to 1.0 of vdd, against a fixed mid-scale gate at 0.75 of vdd. On the detector
bench's ramp deck at tt without mismatch (schematic) the thresholds were +14.1, +8.5, -16.3
and -136.1 mV at codes 0, 48, 80 and 127. The step near mid-scale was 0.78 mV against the
1.5 mV needed, and the range reached only +14 mV on one side. While the pair integrates its
tail node rides about 0.25 V above ground, so a trim gate below about 0.45 V leaves its
device nearly off while a gate near vdd conducts strongly.

Fix: two R-2R ladders now drive the two trim gates in opposite directions about 0.76 of vdd,
which is where the mixer outputs sit near lock. The second ladder takes the inverted bits and
has its termination on vdd, so it reads 128 - code and the gates meet exactly at code 64.
The trim pair is a 16-fin copy of the input pair, so a gate difference is an input
difference and the step stays linear over the whole range.

The first version of this pair of ladders drove the complement ladder from 1-fin inverters
and the true ladder straight from the trim inputs, with 100 kOhm legs. An operating-point
sweep of all 128 codes at tt (schematic, no mismatch) read a gate difference of -1.1 mV at
code 64 and a step of -0.57 mV from code 63 to 64, so the trim was not monotonic at its
major carry. The inverters' resistance was a few percent of a ladder leg. Both ladders are
now driven by on-cell inverters of 6 and 4 fins with 400 kOhm legs, and the same sweep reads
a step of 1.31 mV at that carry against a mean of 1.50 mV at tt (1.20 against 1.43 mV at
ss), about 0.15 LSB of differential error.

The trim case of the detector bench (`benches/detector.py trim`, no mismatch, schematic)
reads the thresholds below after both changes. The step is the slope of a line through the
four codes, and the range is taken from that line's value at code 64. Each threshold is
resolved to 1.3 mV at codes 32 and 96 and to 2.6 mV at codes 0 and 127.

| corner | code 0 (mV) | code 32 (mV) | code 96 (mV) | code 127 (mV) | step (mV) | range (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 100.7 | 49.8 | -50.2 | -97.6 | 1.56 | -97.9 to +100.4 | 234 |
| ss | 92.5 | 46.7 | -46.8 | -93.2 | 1.46 | -92.6 to +93.0 | 251 |
| ff | 106.3 | 52.7 | -52.3 | -104.7 | 1.66 | -104.8 to +106.2 | 232 |

The step stays within 1.9 mV and the range beyond ±70 mV at every corner.
