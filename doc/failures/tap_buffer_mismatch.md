# Tap buffer delay mismatch

The first tap_buffer, a pair of mirror converters with a duty latch, showed a delay sigma of
1.5 ps in a 16-draw mismatch run at tt (delvtrand sigma 25 mV/sqrt(nfin) on every device).
The plan allocates 0.38 ps. The present buffer, one wide mirror converter with larger
diode loads and tail, reads 0.98 ps for the tap rise and 0.38 ps for the true-to-complement
skew in the same run. The 0.38 ps delay allocation is still not met; the tap_sigma row
stays pending until the mismatch bench and a buffer that meets it exist.
