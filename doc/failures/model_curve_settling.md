# Model line curves read while they move

The model bench fits its line from one curve run a band (`line.line_curve`), six points a band,
each read over three periods 1 ns after a vctrl step. Timing the model bench on 23 December
(cores 2 and 3, commit a98c34e, schematic) showed that those points still move when they are
read. The table gives the largest drift of a point after a vctrl step at each corner.

| corner | drift a cycle | where |
|---|---|---|
| tt | 0.33 ps | |
| ss | 6.4 ps | band 3, second point |
| ff | 0.13 ps | |

Points after a period step drift by 0.08 ps a cycle or less, since they wait 2 ns or eight
cycles. The first point of each band drifts by 0.002 to 0.363 ps a cycle at tt and up to
1.5 ps at ss.

The cause is the bench. A step of 1 ns is short of the line's settling after a vctrl step at ss,
where the tail current is least. The line bench's table now reads a point only once it moves by
0.01 ps a cycle or less (the design review's U4), but the model's
curves do not, so its fitted delay can be off by a few ps at ss in band 3. The model's lock
figures (lock_us_2g5, lock_us_5g) depend on those curves through the band search.

Not fixed yet. Reading every curve point as settled as the table's would lengthen the curves,
which already take about half of the model bench's CPU, so the fix comes with a cheaper curve
run (for example a restart of each point from a settled state).
