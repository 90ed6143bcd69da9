# Fine pump step above its range at tt

With a 1.5 pF control capacitor the fine step at the tt lock point of 5 GHz (band 0, vctrl
0.253 V, mismatch seed 7) was 3.07 mV up and 2.45 mV down a detector cycle, read by the pump
bench at tt. Through the line's slope there, 0.20 to 0.26 ps/mV from the loop bench's tuning
points, that is 0.55 to 0.72 ps against the 0.3 to 0.5 ps allowed. The settling run at tt
slewed 0.43 ps a cycle. The coarse step was 8.2 to 9.9 times the fine step across the
usable window, because the fine branches lose more current to their switches than the
coarse ones.

Fix: the control capacitor is now 2.4 pF, and the coarse sources are 23 fins (up) and 20
fins (down). The pump bench at tt then reads a fine step of 1.42 to 1.94 mV up and 1.53 to
1.85 mV down, and coarse steps of 7.7 to 8.7 times the fine step, from 0.25 to 0.57 V. All
figures are from the schematic.

With the redrawn line the tt lock point of 5 GHz moved to band 1 at vctrl 0.3007 V, where the
line's slope is 0.33 ps/mV (loop bench, tt, mismatch seed 7). The fine step there is 1.94 mV
up and 1.64 mV down, 0.59 ps, again above 0.5 ps. Not fixed yet. The next step is a control
capacitor near 3.6 pF, rechecked at ss for the 0.18 ps floor and at ff for the 6 MHz
bandwidth ceiling.
