# Loop bench stopped by the line on mismatch seed 11

The loop bench at tt on mismatch seed 11 (`make loop_draws`, commits 7bfbe78 and 4d48c23, schematic, one
core) stopped in its first tuning run, band 0 at the slow end of the usable window (vctrl 0.252
V), with "a quarter of the line took over a period". In that run tap 6 rose only every 400 ps
and tap 8 stayed below 0.35 V after the first 4 ns, so the line passed no 5 GHz clock to its
end. The bench gave no row, and its block benches took 164 s of CPU.

The cause is the design. The line at its least tail current settles to a swing that the next
stage no longer steers, as "Line that stops the clock at ss" records for band 0 at vctrl = 0
without mismatch, and this draw's mismatch brings that inside the usable window at tt. The
bench's stop follows from it, since the band search reads each band's slow end first and a line
that stops there gives no delay. Not fixed yet. The stage that passes the clock at the least
tail current, named for the ss case, would answer this draw as well.
