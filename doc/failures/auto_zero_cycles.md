# Auto-zero length

The lock budget gives auto-zero 64 detector cycles. The RTL takes 112 cycles from the release
of the reset to the multiplexer swapping back, read from the directed checks of dll_control
(`rtl/check/dll_control_check.sv`, toy loop, Icarus). The budget is not met.

The cause is in the sequence itself. Seven bits of eight decisions need 56 decisions, and the
closing vote visits its two codes twice for 16 decisions a code, so that hysteresis cannot tie
it. Every trim change drops the decision in flight and one settling cycle, so each of the
eleven measurements costs ten cycles.

Not fixed yet. The 48 extra cycles are 0.31 µs at 2.5 GHz against the 8 µs lock limit, and the
logic bench locks from reset in 0.68 µs at 5 GHz and 1.74 µs at 2.5 GHz (model, tt case set,
seed 1), so the lock rows keep a wide margin. The plan's auto-zero budget must be restated at
about 112 cycles. Setting `settle_cycles` to 0 gives 101 cycles if the trim ladder proves to
settle in one cycle at ss.
