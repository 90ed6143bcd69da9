# dll_control

`dll_control` is the control logic of mackerel_phase. It runs on the detector clock `det_clk`
and keeps its register block on a host clock `cfg_clk`. After reset it waits for the bias
reference to settle, trims the comparator offset, searches the four bands for the one that holds
the lock point, acquires lock with the coarse pump step and tracks with the fine step. While
locked it refreshes the trim every 256 detector cycles and moves to a neighbouring band when
vctrl drifts into a guard.

## 1. Operation

The comparator's `decision` and the monitor's `vctrl_high` and `vctrl_low` are each taken in one
flop on the falling edge of `det_clk`, because they resolve inside the capture window of the
rising edge that clocks them. Every counter works from these flops.

Every release of the `det_clk` reset starts a wait of `bias_wait` detector cycles before
auto-zero, so that the comparator offset is trimmed on settled currents. The mixers' tails and
every other current of the macro mirror `bias_n` from the bias reference, whose filtered output
comes within 1 % of its settled current 0.81 µs after power-up at ss (0.66 µs at tt, 0.50 µs at
ff). The reset default of 320 cycles lasts 1.02 µs at 5 GHz (2.05 µs at 2.5 GHz), which also
covers the 0.95 µs of ss at -40 °C. During the wait the outputs hold as at the start of auto-zero: the pump is disabled,
`vctrl_reset` is asserted, the multiplexer is in auto-zero and the trim is 64. A value of 0 waits
one cycle, as 1 does. A retry after `no_lock` starts at auto-zero without the wait, because the
reference has settled by then.

Auto-zero swaps the track mixer to the reference and runs a 7-bit binary search from code 64,
with a majority of eight decisions a bit. A closing vote then visits the final code and the next
twice each and keeps the upper code when the ones of both fall short of half their decisions.
A code that ends at 0 or 127 sets `az_fail`. Each trim, multiplexer or band change discards the
decision in flight and `settle_cycles` more. Auto-zero takes 112 detector cycles.

Every band entry asserts `vctrl_reset` and clears the counts. Decisions are counted in windows
of 32. A window whose net count lies within `lock_window` ends coarse acquisition, and a second
one asserts `locked`. Lock is lost after `unlock_count` consecutive windows beyond
`unlock_window`, and the loop returns to coarse in the same band. `vctrl_low` held for
`band_end_hold` cycles takes the next band below band 3. In band 3, `band_end_votes` decisions
of a window that ask for more delay with `vctrl_low` set mean the input is too slow, so a lock
point inside band 3's guard still locks. In band 0 before the first coarse lock,
`band_end_votes` decisions of a window that ask for less delay with `vctrl_high` set mean the
input is too fast. Either case sets `no_lock`, holds the pump
and restarts from auto-zero after `retry_interval` cycles. Once locked, `vctrl_high` held for
`band_end_hold` cycles takes the band before, never below band 0. A band change clears `locked`
and disarms that rule until `locked` rises again.

A refresh holds the pump, counts eight decisions at the present code and eight at its neighbour
on the side the first count leans to, and ends with the closing vote over both codes, 16
decisions a code. `locked` stays set through it.

A heartbeat of `det_clk` divided by 64 is timed in `cfg_clk` cycles. No heartbeat for
`clock_timeout` cycles, or an interval that differs from the one stored at the end of auto-zero
by more than `stored >> rate_tolerance`, resets the `det_clk` domain at once (`locked` 0,
`pump_enable` 0, `vctrl_reset` 1). The release is synchronised to `det_clk`, the sequencer starts
again with the bias wait, and the interval is taken again at the next auto-zero. `cfg_clk` must
give at least 32 counts a heartbeat at 5 GHz, so it must run at 156 MHz or more. The logic bench
uses 200 MHz.

## 2. Ports

The ports, with their directions, widths and meanings, are listed in section 5.1 of the
datasheet (`doc/datasheet.rst`).

## 3. Registers

The registers and the sequencer states read at address 12 are listed in section 5.2 of the
datasheet. Configuration is quasi-static. It should be written while the control bit `hold`
keeps the `det_clk` domain in reset. Status crosses to `cfg_clk` through two-flop
synchronisers. `refresh_interval` counts locked detector cycles, and `bias_wait` counts detector
cycles from the release of the `det_clk` reset.

## 4. Timing

The half-cycle paths from the three falling-edge flops to the rising-edge logic are the only
ones in the design. The inputs `decision`, `vctrl_high` and `vctrl_low` arrive up to 0.5 ns
after `det_clk` rises. The schematic block benches put them at 179 ps and 61 ps at ss, and
section 6 constrains them there. The two clocks are asynchronous. Status, the heartbeat and the
sequencer reset request cross through synchronisers, and the configuration registers are read
by the `det_clk` logic without them.

## 5. Checks

`tests/test_rtl.py` runs the Verilator lint, the directed checks of `rtl/check/` around a toy
loop, and the Icarus reset test of `benches/reset_test/`, which prints `reset_unknowns`. The
logic bench (`benches/logic.py`) closes the loop around the fitted model.

## 6. Implementation

The flow bench (`benches/flow.py`) takes the logic through the kit's stock OpenROAD flow
under `$FLOW_HOME` to the routed and filled layout, with its work folders under `build/flow/`,
and skips the flow's LVS. It then times `6_final.odb` with the flow's extracted parasitics
and `flow/constraint.sdc` in one OpenROAD session a corner (`flow/timing.tcl`), so that each
session holds one corner's Liberty alone. It counts the markers of the detailed router's DRC
report and prints `setup_slack_ns`, `hold_slack_ns`, `violations` and `area_um2`.

The bench keeps its work folders in the project's `build/flow/` whatever run folder the
sign-off gives it, so that a copy of the project carries the routed layout. With `--timing`
it only times the layout already there again, at slow and fast with `flow/constraint.sdc` as
it now stands, and prints the slacks. A negative setup or hold slack ends it with a non-zero
code and the phrase `negative slack in the routed logic`. A missing routed layout, a missing
or garbled report and an untimed point fail with their own messages. The planted fault of a
detector period written in ns runs this mode on a clean and on a planted copy, instead of the
whole flow. On two cores it takes about 9 s of CPU and 5 s of wall time, and the planted copy
reads -1.407 ns of setup slack at slow.

The flow settings of `flow/config.mk` are these.

| setting | value | reason |
|---|---|---|
| front end | read_slang | SystemVerilog as written |
| synthesis library | WC (ASAP7 SS NLDM, 0.63 V, 100 °C) | slow corner |
| repair and timing corners | slow (WC NLDM), fast (BC NLDM, 0.77 V, 0 °C) | both ends of the kit's libraries |
| synthesis target | 1600 ps | the half-cycle paths |
| die, core | 34 µm square, 30 µm square | 46 % of the core filled after repair |
| place density | 0.65 | the padded cells fill 58.5 % of the core |
| cell padding | one site each side, global and detailed placement | pin access of neighbouring cells kept apart |
| global routing | M2 adjusted by 0.8, the other layers by 0.25 (`flow/fastroute.tcl`) | fewer pin access conflicts left to the detailed router |
| setup and hold margin | 20 ps | repairs made with both corners loaded |
| stage metrics and drop analysis | skipped | the bench times the routed layout in its own sessions |
| threads | 2 | the router's result can depend on the thread count |
| timing sessions | one thread each, slow and fast side by side in their own slots | the corners share nothing |

On two cores (6 and 7, commit d88a3b8) the flow ran at 1.56 cores on average. Detailed
routing took 194 s of the 328 s at 1.86 cores and global routing ran at 1.57. Sixteen other
steps ran at about one core for 82 s, and about 3.4 s of each OpenROAD step went into reading
both corners' Liberty, which no thread setting of the stock flow spreads.

The kit's libraries are not the analog corners of the macro (0.665 V at 125 °C and 0.735 V
at -40 °C). They are the slow and fast views that the kit gives.

The constraints of `flow/constraint.sdc` are in ps and fF.

| clock or port | constraint | reason |
|---|---|---|
| det_clk | 3200 ps | 5 GHz divided by 16, the fastest detector clock |
| cfg_clk | 5000 ps | 200 MHz, the logic bench's host clock, above the 156 MHz least |
| every path | derate 0.95 early, 1.05 late | the specification's derate |
| decision | 85 ps min, 180 ps max after det_clk rises | the comparator decides 87.7 ps (ff) to 178.6 ps (ss) after det_clk |
| vctrl_high, vctrl_low | 35 ps min, 65 ps max after det_clk rises | the monitor resolves 36.2 ps (ff) to 60.6 ps (ss) after det_clk |
| band, autozero, trim, coarse, pump_enable, vctrl_reset, status | 640 ps max (20 % of det_clk), 0 min | valid well before the next detector cycle |
| cfg_write, cfg_address, cfg_write_data | 1000 ps max (20 % of cfg_clk), 0 min | host flops on cfg_clk |
| cfg_read_data | 1000 ps max (20 % of cfg_clk), 0 min | read back combinationally |
| rst_n | false path | reaches the reset pins of synchronisers alone |
| cfg_clk to det_clk and back | 3200 ps max, no hold check | synchronised, or quasi-static while `hold` is set |
| inputs, outputs | BUFx2 drive, 5 fF load | |

The comparator and monitor delays are the schematic figures of the detector and monitor block
benches held in the model's parameter sets (`tests/cases/params_*.json`). The comparator's
slowest decision in the detector bench's ramp case is 177 ps at ss.

The flow bench's run in the sign-off of 22 December 2026 (commit 3fc33f3, `python3 benches/flow.py`, routed
layout, extracted parasitics) gave the figures below. It took 388 s of wall time and 569 s of
CPU on two threads, 368 s of them in detailed routing.

| figure | slow | fast |
|---|---|---|
| setup slack | 0.256 ns | 0.955 ns |
| hold slack | 0.053 ns | 0.024 ns |
| routing DRC markers | 0 | |
| cell area | 412 µm² | |
| cells besides fill and tap cells | 3382, of them 341 flops | |

The worst setup path at slow is a half-cycle path through the trim search, 1285 ps from the
clock pin of `decision_held`, on the falling edge, to the data pin of `trim[1]`.

The logic with `bias_wait` and the wait state, not yet part of a sign-off run, was taken
through the same bench once more (`python3 benches/flow.py`, two threads on cores 5 to 7). It
took 304 s of wall time and 495 s of CPU, 357 s of them in detailed routing, and gave the
figures below.

| figure | slow | fast | change from the sign-off run |
|---|---|---|---|
| setup slack | 0.296 ns | 0.977 ns | +0.040 ns, +0.022 ns |
| hold slack | 0.051 ns | 0.023 ns | -0.002 ns, -0.001 ns |
| routing DRC markers | 0 | | none |
| cell area | 420 µm² (47 % of the core) | | +8 µm² |
| cells besides fill and tap cells | 3425, of them 361 flops | | +43, of them 20 flops |

The 20 added flops are the `bias_wait` register and its counter. The worst setup path at slow
is again a half-cycle path from `decision_held`, 1250 ps through the closing vote to the data
pin of `az_fail`.
