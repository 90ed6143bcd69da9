# Flow synthesis target

The first flow run of `dll_control` synthesised with no delay target. The stock flow takes
ABC's target from the SDC with a text pattern that looks for `set clk_period` or a number
after `-period`. `flow/constraint.sdc` holds the period in the Tcl variable `det_period`, so
the pattern found `$det_period`, and the flow wrote an empty `clock_period.txt` and ran ABC
without `-D`.

Fix: `flow/config.mk` sets `ABC_CLOCK_PERIOD_IN_PS` to 1600 ps, the span of the half-cycle
paths from the falling-edge flops. The mapping came out the same (2851 cells, 366.6 µm² after
synthesis, flow bench), because the logic met that target already. The setting keeps a
longer path from being mapped for area alone.

The first timing session also flagged `rst_n` as an input with no input delay, although a
false path covers it. The SDC now gives it a zero input delay against `det_clk` ahead of the
false path, and the bench fails on any input or output that check_setup reports as untimed.
