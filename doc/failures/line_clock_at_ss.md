# Line that stops the clock at ss

At ss and 5 GHz the line passed no clock in band 0 at vctrl = 0, because the stages at the
least current settle to a swing that the next stage no longer steers. The line bench now
checks, at every corner, each band whose delays all lie below the period at vctrl = 0, and
the first band that holds the lock point at its vctrl_low threshold, for periods of 200 and
400 ps. All of these pass at tt, ss and ff (line bench, schematic, no mismatch).

Band 0 at vctrl = 0 and a 200 ps period still passes no clock at ss, while it passes at tt
and ff (line bench clock check, run outside the bench's own cases). Band 0 holds the 5 GHz
lock point at ss. The band is left only after vctrl_low has held for 8 cycles, and 8 coarse
steps of about 26 mV can take vctrl from the 0.28 V threshold to near 0.07 V, where the line
may already stop. A stopped line gives the mixer a constant input, and the decisions then
keep pushing vctrl down. Not fixed yet. The next steps are a stage that passes the clock at
the least tail current at ss, or a floor on the tail current below the window.
