# Loop bench stopped by the line on mismatch seed 29

The loop bench at tt on mismatch seed 29 (`make loop_draws`, commit 4d48c23, schematic, one
core) stopped in its first tuning run, band 0 at the slow end of the usable window (vctrl 0.252
V), with "a quarter of the line took over a period". After the first 4 ns taps 2, 4 and 6
passed all 30 clock edges of the run, while tap 8 rose on only 15 of them, 360 to 640 ps apart.
The line dropped every other edge between tap 6 and tap 8, so it passed no 5 GHz clock to its
end. The bench gave no row, and its block benches took 181 s of CPU.

The cause is the design, as on seed 11 ("Loop bench stopped by the line on mismatch seed 11"),
where the clock stopped earlier along the line, before tap 6. Each DC-coupled stage amplifies
the offsets before it ("Tap position error with mismatch"), so at the least tail current of the usable
window the late stages of a far draw no longer steer. The taps bench stops the clock at taps 5
to 8 in 10 of its 30 draws for the same reason. Not fixed yet. The offset-free line, whose
stages pass no DC offset on, is the fix.
