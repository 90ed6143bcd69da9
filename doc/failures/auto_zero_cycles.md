# Auto-zero length

The lock budget gives auto-zero 64 detector cycles. The RTL takes 92 cycles from the release
of the reset to the multiplexer swapping back, read from the directed checks of dll_control
(`rtl/check/dll_control_check.sv`, toy loop without noise, Icarus). The budget is not met.

The cause is in the sequence itself. Seven bits of eight decisions and a closing vote of two
codes of eight decisions need 72 decisions before any settling, and every trim change drops
the decision in flight and one settling cycle, so each of the nine measurements costs ten
cycles.

Not fixed yet. The 28 extra cycles are 0.18 µs at 2.5 GHz against the 8 µs lock limit, so the
lock rows keep a wide margin, but the plan's auto-zero budget must be restated at about 92
cycles. Setting `settle_cycles` to 0 gives 83 cycles if the trim ladder proves to settle in
one cycle at ss.
