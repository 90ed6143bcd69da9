# Tap duty cycle with mismatch

In the tt closing run with mismatch seed 7 the taps read 34.0 to 49.9 % duty (tap 8 at
34.0 %, tap 1 at 40.3 %), while the line bench without mismatch reads 48 to 50 % at ref and
tap 8. The error does not grow along the line, so it comes from each stage and buffer pair
rather than from accumulation. The tap_buffer's own 16-draw mismatch run gave 1.0 % sigma,
far less than this. Not fixed yet: a mismatch run of one stage with its buffer is next.
