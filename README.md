# mackerel_phase

mackerel_phase is an eight-phase delay-locked loop that supplies the receive clock of a
four-lane 10 to 20 Gb/s serial macro. It takes one 2.5 to 5.0 GHz CML clock from the
lane-shared PLL and returns eight CMOS taps an eighth of a period apart (25 ps at 5 GHz).
The loop uses a mixing phase detector: two NMOS AND mixers with matched tails average tap 8
and the reference against the reference delayed by a fixed offset TD, a StrongARM comparator
with a 7-bit auto-zero trim decides on each detector clock, and a current pump steps the
control voltage. Two clocked comparators watch the control voltage at the guards of its
window, and the SystemVerilog logic `dll_control` runs auto-zero, band search, lock detection
and the register block. It is a pre-layout design on the ASAP7 predictive FinFET models at
0.70 V ±5 % and -40 to 125 °C.

## 1. Block diagram

```
clk_p/n --> receiver --> stage0 --> stage1 --> ... --> stage8 --> dummy
               |            |          |                  |
             divbuf       refbuf     tapbuf1 ... tapbuf8 (tap1..tap8 to lanes)
               |            | ref_b                       | tap8_b
            divider/16      +-- TD --+---------------+     |
               |            |        v               v     |
            det_clk         +--> replica mixer   track mixer <-- mux(ref_b | tap8_b)
               |                     |               |
               +------------> comparator (7-bit trim) --> decision
                                     |
                               charge pump --> vctrl --> replica bias --> stages
                                                 |
                                           vctrl_monitor --> vctrl_high, vctrl_low
        dll_control (det_clk, cfg_clk): sequencer, lock detector, registers
```

## 2. Results

Every figure below is from the schematic (netlists drawn from the xschem cells, with the
0.15 fF wire loads and ideal R and C at the corner's scale) or from the Python model fitted
to schematic block benches, as each table says. No layout exists. Rows of the specification
that are not met are listed, with their reasons, in `signoff/pending`, which CI prints.

### 2.1 Band table

The line bench (`benches/line.py`) reads the delay from ref to tap 8 at the period equal to
it, at the vctrl_high and vctrl_low thresholds of the monitor (0.76 and 0.42 of vdd), without
mismatch. The band table below is from the cells before the bias reference, in the line bench
runs made while the bands were set, before the tap buffer with its duty loop went in. The
present cells take their currents from the bias reference (section 2.4) and have band step 3 at
5.4 fF. Of their band ends only band 3 at ss is on record, 375.8 to 533.1 ps, overlapping band 2
by 19.6 % (line bench, 23 December 2026, schematic).

| corner | band 0 (ps) | band 1 (ps) | band 2 (ps) | band 3 (ps) | fmin (GHz) | fmax (GHz) | least overlap |
|---|---|---|---|---|---|---|---|
| tt | 130.9 to 207.7 | 173.9 to 293.7 | 243.3 to 405.5 | 348.1 to 575.9 | 1.74 | 7.64 | 35.8 % |
| ss | 173.3 to 249.7 | 222.6 to 347.9 | 315.2 to 492.8 | 460.7 to 707.9 | 1.41 | 5.77 | 18.7 % |
| ff | 95.6 to 151.9 | 126.6 to 211.2 | 173.4 to 290.9 | 243.5 to 405.7 | 2.47 | 10.46 | 40.8 % |

The range is given below. fmin at every corner and the least overlap at ss (bands 1 and 2) are
from the line bench runs of 23 December 2026 on the present cells, which set band step 3 at
5.4 fF (note "Bias reference corner behaviour", schematic, no mismatch). No run on the present
cells has given fmax, or the least overlap at tt and ff, so those figures are from the sign-off
of the two-core clean-clone `.ci/run` of commit 6f6844c (23 December 2026, `taskset -c 0,1`) on
the cells before the bias reference, and are marked so.

| corner | fmin (GHz) | fmax (GHz) | least overlap |
|---|---|---|---|
| tt | 1.868 | 7.695, cells before the bias reference | 35.0 %, cells before the bias reference |
| ss | 1.876 | 5.872, cells before the bias reference | 16.0 % |
| ff | 2.107 | 10.59, cells before the bias reference | 40.3 %, cells before the bias reference |

In the sign-off of 6f6844c the line bench's decks integrated with trap at 3 ps at tt and ss and
at 2 ps at ff, where a longer step stalls, and a run whose step failed ran again with gear at
2 ps (note "Sign-off CPU and wall time", section "Steps that follow the corner"). Every
band-table point is read only once its delay moves by 0.01 ps a cycle or less, continuing from
its own end state where it moves more, and the bench prints the worst drift that it read. That
run read a worst drift of 0.0068, 0.0089 and 0.0042 ps a cycle and took 215, 235 and 261 s of
CPU at tt, ss and ff.

Against the run of 92dee33, whose decks took trap at 2 ps at tt and ss and gear at ff, fmax moved
from 7.702 to 7.695 GHz at tt, from 5.875 to 5.872 at ss and from 10.552 to 10.588 at ff, where
gear read the delays about 0.3 % long, and fmin at ff from 2.4828 to 2.4833 GHz; fmin at tt and
ss and every overlap are unchanged to the printed digit. The worst drift differs because the
continued points differ with the step.

Before the drift check, band 3's slow end was read while it still moved, by up to 1.4 ps a
cycle at ss, where it read 696.5 ps against 695.1 ps settled (fmin 1.4358 against 1.4387 GHz).
At tt and ff fmin moved by less than 0.05 %.

### 2.2 Closed loop at 5 GHz

The loop bench (`benches/loop.py`, mismatch seed 7) takes the two-run form. Its block benches
find the band and the lock point from tuning runs of the macro's receiver, bias and line, the
pump steps of the macro's own bias and pump, and the trim code (the logic's binary search with
its closing vote, on the detector fed by the macro's receiver, stage 0 and buffers). Each
code of the search and the vote restarts from the previous code's end state and reads one
decision after the logic's wait, and only code 64 starts from power-up. The settling run
starts tap 8 10 ps early, with the line, its buffers and the divider behavioural and fitted
to the tuning runs, and the detector, pump, replica bias and vctrl_monitor on transistors.
A second settling run at trim 64 gives the error before auto-zero. Ten detector cycles of
the whole macro on transistors start at the lock point of the tuning runs. The model, fitted to the same block runs and the detector bench with the same draw, settles from
the same error for settle_error_pct.

The figures below come from the `signoff run` of the two-core clean-clone `.ci/run` of commit
6f6844c (23 December 2026, `taskset -c 0,1`, schematic), which ran the cells before the bias
reference and the logic before the bias wait, so they describe those cells and not the present
ones. Of the loop bench on the present cells only the tt settling run of the sign-off of commit
dfaeb6f is recorded (`doc/lock_transient.png`): it locked 92 ns after pump_enable rose, with a
static error of -0.04 ps. In the run of 6f6844c the tuning runs stepped 2 ps, as the
whole-macro decks, the settling runs 3 ps (trap at tt and ss, gear at ff) and the trim visits
3 ps at tt and ss and 2 ps at ff, where longer steps stall. The ten-cycle deck kept 2 ps
(datasheet section 7.3).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band, trim code | 1, 59 | 0, 56 | 2, 61 | |
| fine step at the lock point | 0.293 ps | 0.276 ps | 0.362 ps | |
| settling runs, detector cycles | 46, 23 | 54, 28 | 39, 20 | |
| lock_ns (settling run) | 98.4 | 114.4 | 82.4 | 250 |
| track_bw_mhz (settling run) | 3.13 | 2.60 | 4.15 | 15 |
| settle_error_pct (model against the settling run) | 0.35 | 0.51 | 0.58 | 20 |
| spe_ps (ten cycles) | 1.05 | 1.20 | 0.89 | 2 |
| spe_raw_ps (ten cycles and the settling runs) | 3.37 | 5.26 | 2.40 | stretch, printed |
| duty_error_pct (ten cycles) | 0.68 | 0.68 | 0.97 | 3 |
| power_mw (ten cycles) | 4.84 | 4.10 | 6.06 | 12 at tt |
| divide count and correction sign | 16, right | 16, right | 16, right | |
| CPU of the bench | 833 s | 840 s | 899 s | 1080 s share |

Against the run of 92dee33, whose tuning runs stepped 1 ps and whose settling runs and trim
visits stepped 2 ps, the band and trim code are the same at every corner. lock_ns at tt moved
by one detector cycle, from 95.2 to 98.4 ns, with the tuning runs' step: a loop run at tt with
only that change read 98.4 ns too, and so did the settling runs at 1 ps (datasheet section
7.3). At ss
the ten cycles now hold a whole dither cycle, so spe_ps there is a static error of 1.20 ps and
no longer the bound of 1.54 ps; the lock point of the tuning runs at 2 ps lies 0.2 mV from that
at 1 ps (0.3277 against 0.3275 V) and the ten cycles from it reversed once more. spe_ps at tt
moved from 1.07 to 1.05 ps and at ff from 0.91 to 0.89 ps. spe_raw_ps moved from 3.26 to 3.37 ps
at tt, from 5.62 to 5.26 at ss (from the bound to a static error) and from 2.15 to 2.40 at ff.
At ff the run at trim 64 now stops after its first 20 cycles, once its static error is read,
instead of running to 40 for a lock that it does not need, which moved spe_raw_ps there by
0.01 ps (2.392 against 2.402 ps, loop bench at ff on two cores beside other runs). The bench's CPU in this run was split
as tuning 142 to 175 s, ten cycles 263 to 298 s, the two settling runs 161 to 214 s together and
trim 114 to 166 s.

The full transistor closing run from 10 ps at tt is a make target outside CI (`make
closing`). Its run of 21 December (40 detector cycles, the whole macro on transistors, seed 7)
slewed from 9.4 ps early at 0.37 ps a cycle and dithered between +0.39 and +1.40 ps from cycle
28 on, with a static error of +0.89 ps, 3.16 MHz of tracking bandwidth, 0.68 % duty error and
4.86 mW. The run ended three cycles before ten cycles were held after the third reversal, so it
gave no lock_ns, and the target now runs 50 cycles. It took 2604 s of CPU for the macro run.
`doc/lock_transient.png` shows the tt settling run and `doc/closing_transient.png` the closing
run.

Each settling run lasts the time to slew from its start error at the smaller fine step in the
slewing direction, read from the bench's own pump rows at the lock point and the start and the
slope of the fitted line there, plus six cycles for three reversals and ten held cycles. The
run at trim 64 starts from the lock point, below its balance by the trim offset when the code
lies under 64. A run that ends undecided goes on from the node voltages at its end in blocks of
16 detector cycles, with its sources in phase, up to twice its first length, and the lock rule
reads the joined record. A run whose last dither cycle balances outside the 2 ps window, or
whose error grows without a reversal, is not continued. The run at trim 64 gives only its static
error, so it goes on only while that is undecided.

The loop bench was run at tt on two cores (`taskset -c 4,5`, seed 7, schematic) before this
rule, at 7acb231, and after it, at 7bfbe78. The table below gives both runs.

| figure | 7acb231 | 7bfbe78 |
|---|---|---|
| settling run length, detector cycles | 51 | 46 |
| settling run at trim 64, detector cycles | 25 | 23 |
| lock_ns | 95.2079 | 95.2079 |
| track_bw_mhz | 3.1369 | 3.1369 |
| settle_error_pct | 0.2652 | 0.2652 |
| spe_ps | 0.9992 | 0.9992 |
| spe_raw_ps | 3.2811 | 3.3062 |
| duty_error_pct | 0.6821 | 0.6821 |
| power_mw | 4.8315 | 4.8315 |
| CPU of both settling runs | 309.0 s | 261.7 s |
| CPU of the bench | 1282.9 s | 1087.9 s |

spe_raw_ps moved by 0.025 ps because the shorter runs average fewer whole dither cycles. The
static errors of the two settling runs read +0.140 and +2.422 ps before, and +0.130 and
+2.437 ps after. The settling runs hold 69 detector cycles against 76, 9 % fewer. The
ten-cycle, tuning and trim decks are unchanged, yet their CPU fell by 7 to 18 % between the two
runs, so most of the bench's fall is the load of the machine and not the shorter runs. The
run at trim 64 balances at +2.42 ps, outside the window, so it reads no lock in both runs and
is not continued. It gives only its static error.

A continued run was checked against one long run at tt on seed 7. The settling run at the
searched trim ran 24 detector cycles and was continued by 16, beside one run of 40 cycles. Over
the 16 continued cycles the errors agreed within 0.0004 ps, the det_clk edges within 0.012 ps
and every decision was the same.

`make loop_draws` runs the loop bench at tt on seeds 3, 11, 19, 23 and 29, one job a draw,
outside CI. Its run at commit 4d48c23 (23 December, `taskset -c 4-7 make -j4 loop_draws`,
one core a draw, schematic) is given below beside the two-core run of seed 7 above. That
commit has the faster trim ladder of the note "Trim ladder settling".

| figure | seed 7 | seed 3 | seed 19 | seed 23 | seed 11 | seed 29 |
|---|---|---|---|---|---|---|
| band, trim code | 1, 59 | 0, 53 | 0, 75 | 0, 52 | | |
| fine step up and down at the lock point | 0.761, 1.191 mV | 1.516, 0.672 mV | 1.842, 0.467 mV | 3.296, 2.562 mV | | |
| settling runs, detector cycles | 46, 23 | 55, 42 | 78, 30 | 27 and 16 more, 22 | | |
| start error of the run at trim 64 | -2.46 ps | -6.91 ps | +8.80 ps | -5.97 ps | | |
| lock_ns | 95.2 | 101.6 | 159.2 | 98.4 | none | none |
| spe_ps | 1.00 | 0.25 | 0.07 | 0.14 | none | none |
| spe_raw_ps | 3.31 | 6.45 | 5.52 | 9.13 | none | none |
| duty_error_pct | 0.68 | 0.73 | 1.86 | 0.52 | none | none |
| power_mw | 4.83 | 4.04 | 4.09 | 4.82 | none | none |
| track_bw_mhz | 3.14 | 2.76 | 1.84 | 9.48 | none | none |
| settle_error_pct | 0.27 | 1.23 | 1.84 | 1.05 | none | none |
| CPU of the bench | 1088 s | 1148 s | 1215 s | 1109 s | 164 s | 181 s |
| CPU of the settling runs | 262 s | 360 s | 403 s | 255 s | | |

Seeds 3, 19 and 23 met every row. Seed 3 steps 1.52 mV up and 0.67 mV down, and at the mean
fine step its run would have lasted 40 detector cycles and ended one cycle before its lock at
101.6 ns was held for ten. Seed 23, whose fine step is 1.20 ps, ran 27 cycles undecided and
locked in its first continuation of 16. Seed 19 locked at 159.2 ns, against 168.8 ns at
7bfbe78, where the slower trim ladder gave trim code 76 against 75 now. The runs at trim 64 of seeds 3, 19
and 23 balance at +6.41, -5.15 and +8.86 ps, outside the 2 ps window, so they read no lock
there, as seed 7 does, and give their static errors. Seeds 11 and 29 stopped in their first
tuning run, because the line passed no clock at the slow end of band 0, and gave no row. The
notes "Loop bench stopped by the line on mismatch seed 11" and "Loop bench stopped by the line
on mismatch seed 29" in `doc/failures/` give the cause, which is the design.

### 2.3 Model

The model bench (`benches/loop.py --model`) runs its own line, detector, pump and monitor
block benches at the corner, four at a time, fits the model, and runs it from reset with
`dll_control` under cocotb. The pump bench reads a step that repeats the last one apart from an
alternating one, because it is about a quarter larger.

The lock times below are from the model with `dll_control` under cocotb on the fitted sets of
`tests/cases/` ("Loop model", section 5), noise seed 1, with `bias_wait` at its reset
default, run on 24 December 2026 at commit 884759a. The sets are fitted to the schematic block
benches of the present cells. Each lock time includes the bias wait of 2.05 µs at 2.5 GHz and
1.02 µs at 5 GHz.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock_us_2g5 | 3.702 | 3.965 | 3.843 | 8 |
| lock_us_5g | 1.701 | 1.701 | 1.813 | 8 |
| band and trim code, 2.5 GHz | 2, 58 | 3, 55 | 3, 59 | |
| band and trim code, 5 GHz | 0, 58 | 0, 55 | 1, 59 | |
| worst static error over 16 refreshes | -0.19 ps | -0.19 ps | +0.30 ps | |

The sign-off of 6f6844c named in section 2.2 ran the model bench on the cells before the bias
reference and with the logic before the bias wait. It read lock_us_2g5 of 1.654, 1.450 and
1.757 µs, lock_us_5g of 0.677, 0.677 and 0.875 µs and a worst static error over 16 refreshes of
+0.30, -0.36 and +0.29 ps at tt, ss and ff, and the bench took 637, 605 and 664 s of CPU against
its share of 720 s.

Against the run of 92dee33, that run's lock_us_5g at ff moved from 0.773 to 0.875 µs, one
lock-detector window of 32 detector cycles (0.102 µs) later, in the same band 1 and at the same
trim code 60. Its line curves at ff integrated with trap at 2 ps, which reads their delays 0.1
to 0.6 ps shorter than gear did, as trap at 1 ps does, and the fitted lock point at 5 GHz moved
from 0.3269 to 0.3307 V. Its curves stepped 3 ps at tt and ss, the charge kicks' power-up 2 ps
there, and the detector's slope deck 1.5 ps (note "Sign-off CPU and wall time", section "Steps
that follow the corner"). lock_us_2g5 at every corner and lock_us_5g at tt and ss were
unchanged, and rj_ps moved by 0.011 ps or less.

### 2.4 Blocks

Every current of the macro mirrors `bias_n` from the bias reference (`cells/bias_reference.sch`),
a beta multiplier whose amplifier holds both halves of its PMOS mirror and both sides of its
8:1 pair at equal voltages, so that its current is set by the pair and one resistor alone. The
gate of its output copy is filtered at 1.6 MHz, and `bias_n` is the copy's diode. The reference
bench (`benches/reference.py`, `make reference`, outside CI) sweeps the supply from 0.665 to
0.735 V and the temperature from -40 to 125 °C, and powers the reference up with a 1 ns and a
10 µs supply ramp, without mismatch and with seeds 201 to 220. Its runs of 23 December 2026
give the figures below (schematic). The current is the copy's, 2 times each core branch.

| corner | current | worst change for 10 mV, 21 draws | current sigma | mirrored sigma | at -40 / 25 / 125 °C | 1 % settling after a 1 ns ramp, worst draw |
|---|---|---|---|---|---|---|
| tt | 92.35 uA | 0.0028 % | 3.68 % | 7.91 % | 72.8 / 92.4 / 118.5 uA | 0.66 us |
| ss | 104.64 uA | 0.0070 % | 3.12 % | 6.25 % | 63.6 / 80.8 / 104.6 uA | 0.81 us |
| ff | 85.15 uA | 0.0049 % | 4.67 % | 10.06 % | 85.2 / 108.0 / 137.6 uA | 0.50 us |

Every draw starts at both ramps, and with the 10 µs ramp every current is settled when the ramp
ends. The mirrored sigma is that of an 80-fin tail with its drain at vdd, which holds the
offset of the reference's own 160-fin diode. Such a tail moves 0.36 to 0.58 % for 10 mV through
its own output conductance. The reference draws about 0.2 mA. The first reference, 10 kOhm
into a diode, moved 2.0 % for 10 mV.

The reference is PTAT, so the tails carry more current at ss and less at ff than the first
reference gave (1.13 and 0.92 of tt at the corners' own temperatures, against 0.86 and 1.22).
The line's delay at ss and ff then lies closer to tt, fmin at ff moved from 2.48 to 2.11 GHz,
and band 3's slow end at ff from 403 to 475 ps. At ss the replica bias steers a smaller share of
the larger current over the window, so the bands' spans shrank and bands 2 and 3 overlapped by
2.3 %. Band step 3 is therefore 5.4 fF instead of 7.1 fF (note "Bias reference corner
behaviour"). The logic waits `bias_wait` detector cycles (320 by default, 1.02 µs at 5 GHz)
after reset before auto-zero, which covers the slowest settling above, and every power-up deck
of the benches starts the reference at its settled point (note "Bias reference in the benches").

The detector bench (`benches/detector.py`, no mismatch unless stated) gives these figures.
Hysteresis comes from a slow ramp up and then down, with the pump attached and enabled.

| corner | hysteresis | trim step | trim range | decision after det_clk | slope (seed 7) | noise estimate |
|---|---|---|---|---|---|---|
| tt | 0.11 mV | 1.56 mV | -97.9 to +100.4 mV | 126 ps | -2.94 mV/ps | 0.68 mV rms |
| ss | 0.08 mV | 1.46 mV | -92.6 to +93.0 mV | 177 ps | -2.67 mV/ps | 0.86 mV rms |
| ff | -0.07 mV | 1.66 mV | -104.8 to +106.2 mV | 93 ps | -3.10 mV/ps | 0.60 mV rms |

The hysteresis lies within the ramp's resolution at every corner. The noise figure is an
estimate from `.noise` of the comparator's input and trim pairs alone. The table predates the
detector decks that step long between their breakpoints. With those decks the model bench's
detector runs of the sign-off of 22 December (commit 3fc33f3, seed 7) read decisions 123.8, 176.5 and 88.6 ps
after det_clk at tt, ss and ff.

The buffer bench (`benches/buffer.py`) drives one tap buffer from a real stage at 5 GHz in
band 0, with mismatch on that stage and the buffer over seeds 1 to 20. The figures below are
from the present buffer (60 uA correction range, 100 fF hold). At ss the bench stops on its
settling check, because seeds 17 and 20 still drift 5 ns after power-up, and its row is read
from the other 18 seeds.

| corner | duty mean | duty sigma | worst duty error | tap to complement sigma | stage and buffer delay sigma | ten buffers |
|---|---|---|---|---|---|---|
| tt | 50.01 % | 0.35 % | 0.82 % | 0.12 ps | 4.32 ps | 3.26 mW |
| ss | 50.16 % | 0.39 % | 1.19 % | 0.17 ps | 2.07 ps | 2.84 mW |
| ff | 49.92 % | 0.45 % | 0.87 % | 0.08 ps | 4.37 ps | 3.89 mW |

### 2.5 Logic

The logic bench (`benches/logic.py`, no corners) runs `rtl/dll_control.sv` in Icarus under
cocotb against the model with 29 self-checking cases, and an Icarus reset test. Its run of
24 December 2026 at commit 884759a read 0 failures of 29 cases and 0 unknown outputs after
reset in 10.6 s of CPU. The sign-off of 6f6844c, before the bias wait and its case
bias_wait_first_code, read 0 failures of 28. The bench's parameter sets
(`tests/cases/params_*.json`) are the model's fit at tt, ss and ff, written by `make -j3 params`
from the block benches (schematic), and each file says so.

The flow bench (`benches/flow.py`, no corners) takes `dll_control` through the kit's stock
OpenROAD flow and times the routed layout at the kit's slow and fast libraries with a 5 %
derate, one corner a session. In the sign-off of 22 December 2026 (commit 3fc33f3) it gave 0.256 ns of setup
slack (slow) and 0.024 ns of hold slack (fast), no routing DRC marker and 412 µm² of cells on
a 30 µm core, and took 569 s of CPU on two threads, 368 s of them in detailed routing. `rtl/README.md` section 6 gives its settings and
constraints.

### 2.6 Tap position error

The taps bench (`benches/taps.py`, tt) draws mismatch on the receiver, band select, ten stages
and ten tap buffers for seeds 101 to 130 and brings each draw to its own lock point at 5 GHz in
band 1. The row is missed by far. In the run of 21 December 2026 with every draw (`make taps`,
schematic), 10 of the 30 draws stop the clock at tap 5 to 8, and the 20 that pass give 4.66 ps
sigma at tap 6 against 1.0 ps. In CI the bench runs its draws side by side, one a simulator
slot, and stops at its first failing draw, so it prints no figure. In the sign-off of
22 December (commit 3fc33f3) it ran 19 draws, 7 of which failed, at 105 CPU-s a draw. All 30
draws on two cores (`make taps` under `taskset -c 0,1`, commit d88a3b8, 22 December) took
2149 CPU-s, 68 s a draw and 36 CPU-minutes against the bench's share of 25, with the same 10
failing draws and 4.66 ps over the other 20. Fitted to the plan's Brownian bridge, stages and
buffers spread 2.76 and 1.96 ps each, against 0.38 ps. The stage part grows along the line, because the DC-coupled
stages amplify each other's offsets (`doc/failures/tap_sigma.md`).

### 2.7 Random jitter

The model bench estimates the random jitter added at tap 8 from `.noise` at the bias points of
the cycle and the impulse sensitivity of charge kicks in one transient, with the decision
noise acting through the model's own bang-bang tracking (`model/README.md` section 6). It is
an estimate, and the bench says so. The figures below are from the sign-off of 22 December (commit 3fc33f3)
2026 (model fitted to schematic block benches), in ps rms from 1 MHz to 2.5 GHz.
The row (0.5 ps) is missed by about four times (`doc/failures/random_jitter.md`).
`doc/phase_noise.png` shows the phase noise by source at tt.

| part | tt | ss | ff |
|---|---|---|---|
| line (receiver and stages) | 1.441 | 1.536 | 1.409 |
| tap 8 buffer | 0.809 | 1.358 | 0.519 |
| vctrl (replica bias and pump) | 0.936 | 0.869 | 0.850 |
| decisions through the loop | 0.574 | 0.411 | 0.743 |
| rj_ps | 1.984 | 2.265 | 1.879 |

### 2.8 Supply ripple

The ripple bench (`benches/ripple.py`) runs the whole macro on transistors in closed loop at
5 GHz, without mismatch and at trim 64, with 10 mV of 50 MHz ripple (amplitude) on the vdd
pin through 0.2 Ω and 20 pH of grid and 200 pF of decoupling. The run starts at the lock point
that the tuning runs found at its corner, and the line's delay on the last edges of the
lead-in, before the pump starts, must lie within 0.5 ps of the period. A run that misses is
tuned and run again, and a tuned run that still misses fails. The figure is the peak-to-peak
of the ripple's first two harmonics fitted to tap 8's rising-edge error against the input
clock over three ripple periods. The stretch row (1 ps) is judged at tt, as the specification
states its rows at the typical corner unless it names others, and is missed there, because
each tap buffer moves about 2 ps for 20 mV of supply (`doc/failures/supply_ripple.md`). The
ss and ff runs are make targets outside CI (`make ripple CORNER=ss`, `CORNER=ff`). The tt
figure below is from the sign-off run named in section 2.2, and the ss and ff figures from the
make targets' runs of 21 December 2026 (schematic).

| corner | dj_pp_ps against the input | against ref | run |
|---|---|---|---|
| tt | 3.43 | 1.99 | sign-off |
| ss | 4.48 | 2.68 | `make ripple CORNER=ss` |
| ff | 3.14 | 2.01 | `make ripple CORNER=ff` |

### 2.9 Power by block

The power bench (`benches/power.py`, `make power`, outside CI) runs the whole macro at 5 GHz
with a supply source for each block, at the lock point that the line table gives, the pump
held and trim 64, and averages over two whole detector cycles. The figures below are from
its runs of 21 December 2026 (schematic, mismatch seed 7), in mW. The sum of the blocks equals
the bench supply at every corner.

| block | tt | ss | ff | allocation |
|---|---|---|---|---|
| receiver and 10 delay stages | 0.804 | 0.829 | 1.078 | 3.5 |
| 10 tap buffers and their loads | 3.436 | 3.020 | 4.249 | 3.0 |
| detector, pump, replica bias, monitor | 0.438 | 0.417 | 0.575 | 0.5 |
| divider | 0.009 | 0.008 | 0.011 | 0.3 |
| whole macro | 4.687 | 4.274 | 5.913 | 12 |

The tap buffers exceed their allocation at every corner and the bias group at ff
(`doc/failures/power_by_block.md`). The loop bench's ten cycles read 3 to 4 % more in all.

### 2.10 Crossing corners

`make -j2 crossings` runs the shortest bench of each block (line, buffer, detector, pump,
monitor and divider) at the four crossings of `benches/crossings.toml`: ss at -40 °C, ff at
125 °C and 0.665 V, and each of ss and ff with the passives at the other end of their spread.
Its run of 21 December 2026 predates the bias reference. It passed every bench at ss_cold. At
ff_slow_passives the line bench's band search and the monitor bench stopped. The pump,
detector, buffer and divider benches passed at every crossing. On the present cells the line
fails at ff_hot_low, where band 3 falls well short of 400 ps at its vctrl_low threshold, so the
low end of the range is not covered. It fails at ss_fast_passives, where band 3 falls short of
400 ps at its vctrl_low threshold, so 2.5 GHz is not covered, and band 1 stops a 5 GHz clock at
vctrl_low. The fast passives raise the bias reference's current through its resistor and shrink
the band capacitors. These cases are not mended and are listed in
`doc/failures/crossing_corners.md`, with the comparator's offset drift of 5.8 mV from -40 to
125 °C at ss.

### 2.11 Doubled wire loads

`make wires` runs the benches again through `signoff sim` with `wire_scale` = 2, so that every
net but vdd and vss carries 0.30 fF, and `make wire_table` writes `doc/wire_table.md` (and the
datasheet's copy) from the last sign-off run and the doubled-wire runs. The runs of 21 December
2026 went in parts while the benches were finished: line, loop and logic first, the line and
flow again after the first line runs ran out of time behind the other runs, then the ripple
bench and the model bench. With doubled wires the loop bench stops at ss, because band 0's slow
end no longer passes the clock in its first tuning run, and the model bench stops at ff, because
its monitor block run ends on a time step too small. The taps bench gives no figure with or
without them. Every figure that was measured still meets its limit, and the rows that were
missed before are missed still. Both columns come from the cells before the bias reference, and
the lock_time_2g5 and lock_time_5g rows also predate the bias wait, so they lack its 2.05 µs at
2.5 GHz and 1.02 µs at 5 GHz. The table below is that file.

Written by tools/wire_table.py. Nominal figures from the sign-off run of a clean clone of commit 058b2cb; doubled wires from four signoff sim runs of 21 December 2026 with wire=2 (line, loop and logic; line and flow; ripple; model) on the same schematics.

| row | corner | nominal | doubled wires | shift | within limit |
|---|---|---|---|---|---|
| fmin | tt | 1.759 GHz | 1.698 GHz | -0.0613 | yes |
| fmin | ss | 1.429 GHz | 1.379 GHz | -0.05 | yes |
| fmin | ff | 2.483 GHz | 2.428 GHz | -0.0553 | yes |
| fmax | tt | 7.683 GHz | 7.421 GHz | -0.2625 | yes |
| fmax | ss | 5.865 GHz | 5.664 GHz | -0.2016 | yes |
| fmax | ff | 10.55 GHz | 10.18 GHz | -0.3685 | yes |
| band_overlap | tt | 35.72 % | 38.11 % | +2.39 | yes |
| band_overlap | ss | 20.43 % | 20.91 % | +0.48 | yes |
| band_overlap | ff | 40.31 % | 40.84 % | +0.53 | yes |
| lock_typical | tt | 95.21 ns | 79.21 ns | -16 | yes |
| lock_corners | tt | 95.21 ns | 79.21 ns | -16 | yes |
| lock_corners | ff | 76.01 ns | 72.81 ns | -3.2 | yes |
| static_phase_error | tt | 0.9575 ps | 0.9784 ps | +0.0209 | yes |
| static_phase_error | ff | 0.7874 ps | 0.641 ps | -0.1464 | yes |
| static_phase_error_raw | tt | 3.285 ps | 3.796 ps | +0.5114 | stretch, yes |
| static_phase_error_raw | ff | 2.278 ps | 2.381 ps | +0.1025 | stretch, yes |
| duty_cycle | tt | 0.6836 % | 0.6928 % | +0.0092 | yes |
| duty_cycle | ff | 0.9731 % | 0.9891 % | +0.016 | yes |
| power | tt | 4.83 mW | 4.576 mW | -0.2543 | yes |
| tracking_bandwidth | tt | 3.131 MHz | 4.049 MHz | +0.918 | yes |
| tracking_bandwidth | ff | 4.165 MHz | 4.965 MHz | +0.8001 | yes |
| model_agreement | tt | 0.3341 % | 0.9768 % | +0.6427 | yes |
| model_agreement | ff | 0.3853 % | 1.218 % | +0.8332 | yes |
| random_jitter | tt | 1.984 ps | 1.958 ps | -0.0259 | no |
| random_jitter | ss | 2.263 ps | 2.225 ps | -0.0385 | no |
| lock_time_2g5 | tt | 1.654 us | 1.654 us | +0 | yes |
| lock_time_2g5 | ss | 1.45 us | 1.45 us | +0 | yes |
| lock_time_5g | tt | 0.677 us | 0.677 us | +0 | yes |
| lock_time_5g | ss | 0.677 us | 0.677 us | +0 | yes |
| supply_ripple_jitter | tt | 3.432 ps | 3.249 ps | -0.1825 | stretch, no |
| supply_ripple_jitter | ss | 4.485 ps | 4.73 ps | +0.2449 | stretch, no |
| supply_ripple_jitter | ff | 3.136 ps | 3.826 ps | +0.6895 | stretch, no |
| logic_failures | tt | 0 | 0 | +0 | yes |
| logic_cases | tt | 28 | 28 | +0 | yes |
| reset_unknowns | tt | 0 | 0 | +0 | yes |
| setup_slack | tt | 0.258 ns | 0.258 ns | +0 | yes |
| hold_slack | tt | 0.023 ns | 0.023 ns | +0 | yes |
| route_violations | tt | 0 | 0 | +0 | yes |

Not measured with doubled wires: lock_corners at ss, static_phase_error at ss, static_phase_error_raw at ss, duty_cycle at ss, tracking_bandwidth at ss, model_agreement at ss, tap_sigma, tap_sigma_stretch, random_jitter at ff, lock_time_2g5 at ff, lock_time_5g at ff.

### 2.12 Plan budgets not met yet

These budgets of the plan are missed by the present cells. None of them is a row of the
specification by itself, and each has a note in `doc/failures/`.

| budget | figure | where |
|---|---|---|
| band span 70 % of its minimum, overlap 25 % | 35 to 49 %, overlap 16.0 % at ss | line bench, `line_span_at_ss.md`, `reference_corner_behaviour.md` |
| CML swing 2.5 times full steering | 1.47 times at ss, 1.80 at tt, 1.32 at ff | line bench, `line_span_at_ss.md` |
| line passes the clock down to the vctrl_low guard | not at vctrl = 0 in band 0 at ss | `line_clock_at_ss.md` |
| line delay against the bias's own mismatch | 8.6 % sigma at tt, seeds 1 to 10 | `replica_bias_mismatch.md` |
| stage and buffer delay 0.38 ps sigma each | 2.07 ps for a buffer, 2.70 ps for a stage, tt | `tap_buffer_mismatch.md` |
| ten tap buffers with their loads 3.0 mW | 3.44 mW at tt, 4.25 mW at ff | power bench, `power_by_block.md` |
| detector, pump, bias and monitor 0.5 mW | 0.58 mW at ff | power bench, `power_by_block.md` |
| buffer duty loop settled 5 ns after power-up | not for seeds 17 and 20 at ss | buffer bench, `tap8_duty_at_ff.md` |
| mixer gains matched | 5.1 % sigma | `mixer_gain_match.md` |
| auto-zero in 64 detector cycles | 112 cycles | `auto_zero_cycles.md` |

## 3. dll_control

`dll_control` runs on `det_clk` and keeps its register block on `cfg_clk`, which must run at
156 MHz or more. Its ports and registers are given in section 5 of the datasheet
(`doc/datasheet.rst`), and `rtl/README.md` describes its operation and timing.

## 4. Use

Two commands do all the set-up on a machine with the tools of section 5: `make` runs the
typical-corner loop bench and writes `doc/lock_transient.png`, and `make test` runs the
project's tests. The other targets are listed below.

| command | what it does |
|---|---|
| `make line CORNER=ss` | line bench at one corner |
| `make loop CORNER=ss` | loop bench at one corner |
| `make trim CORNER=ss` | trim ladder settling against the logic's wait at one corner, outside CI |
| `make -j3 reference` | bias reference against supply, temperature and power-up, 21 draws a corner, outside CI |
| `make -j5 loop_draws` | loop bench at tt on five mismatch draws besides seed 7, outside CI |
| `make -j2 step_check` | loop bench at tt with its own largest time steps and with 1 ps in its settling and ten-cycle decks, outside CI |
| `make model CORNER=ss` | model bench at one corner |
| `make logic` | logic bench, no corner |
| `make ripple CORNER=ss` | supply ripple bench at one corner |
| `make power CORNER=ss` | supply power of each block at one corner, outside CI |
| `make flow` | `dll_control` through the OpenROAD flow, timed at slow and fast |
| `make -j3 params` | the model's fitted sets for the logic bench, at tt, ss and ff |
| `make doc/tuning_curves.png` | tuning curves from the fitted sets |
| `make closing` | full transistor closing run from 10 ps at tt, outside CI |
| `make -j2 crossings` | the shortest bench of each block at the four crossings, outside CI |
| `make signoff` | `signoff run signoff/mackerel_phase.toml` |
| `make wires` | every bench again with doubled wire loads through `signoff sim`; `WIRE_BENCHES` runs a part |

Leaf cells are xschem schematics and symbols (`cells/<cell>.sch`, `cells/<cell>.sym`),
drawn and edited by hand, with the reason for each size beside the device. `make netlist`
netlists them with xschem, and `tools/wire_load.py` then adds the 0.15 fF wire estimate, scaled
by `wire_scale`, to every net but vdd and vss, so that no net can be missed. The levels above the
leaves are hand-written SPICE in `spice/`, and the logic is in `rtl/`. The loop model is the
package `model/`, described in `model/README.md`.

## 5. Tools

The project needs ngspice 45 with OSDI, xschem, the ASAP7 models under `$PDK_ROOT`, Icarus
Verilog 13, Verilator, Yosys, Python 3.11 with the packages of `requirements.txt` (cocotb
among them), and `signoff`, the sign-off command of this machine.
`signoff run signoff/mackerel_phase.toml` judges every row of the specification, and its last
line is the verdict: only SIGNOFF PASS is signed off. Rows that are not met yet are listed
with their reasons in `signoff/pending`, which CI prints.

`.ci/run` installs the Python packages, builds the netlists, runs `make test` and then the
sign-off, and prints the CPU of every bench, corner and fault at its end. Every ngspice run
waits for one of the machine's simulator slots (`benches/slots.py`), one a core of the
process's affinity set, so a sign-off never runs more simulator processes than cores, also
under `taskset`. Waiting runs are served in the order of their arrival, less a head start of
three minutes for each priority level. The logic bench ranks first, so that its few runs never wait
out its ten-minute time-out, then the loop and ripple benches, whose runs follow one another,
then the line bench, the model bench and the wide pool of the taps bench. A run that has waited
longer than the head start of the runs behind it goes first, so no run starves.

Each planted fault reruns one bench at one corner, or runs a command of its own, so that the
four together aim at their share of 20 CPU-minutes. The monitor fault is judged by the row
lock_time_5g_typical (lock_time_5g at tt alone) and the band-step fault by band_overlap_typical
(band_overlap at tt alone), two rows of the configuration's own with the specification's
limits. The band-step fault draws the gates of the band step 2 switches of delay_stage on
step3_b, so band 2 takes band 1's delays, and the line bench at tt reads a least overlap of
-52.9 % in 255 CPU-s (8 cores, 23 December 2026), where the clean bench reads 37.1 %. It
replaces the band step 3 capacitors written a decade small, judged by fmin at ff alone, whose
line bench at ff took 412 CPU-s in the run of 6f6844c below and left the faults 2 % over their
share. A first choice, the band-select decoder's step 2 taken from band0, swapped bands 1 and 2
and stopped the line bench on a line that passed no 5.7 GHz clock, without a figure (note
"Planted band switch fault"). The period fault runs `python3 benches/flow.py --timing`, which
times the routed logic of the flow bench again with the constraints as they stand, once on a
clean copy and once with the fault.

The sign-off's CPU is held to 180 CPU-minutes as a run on two cores counts them, so that two
cores end `.ci/run` within 100 minutes. Each bench has a share, in CPU-minutes: line 6 a corner,
loop 18 a corner, model 12 a corner, taps 25 with all 30 draws, ripple 10, logic 2, flow 10, the
four faults 20 together, and the build and unit tests 3. `tools/cpu_table.py` prints each
bench's CPU beside its share at the end of CI.

A clean clone of commit 6f6844c ran `.ci/run` under `taskset -c 0,1` with an empty HOME on 23
December 2026, the other six cores idle, in 69 min 33 s of wall time and 128.5 CPU-minutes. It
was green: SIGNOFF OPEN, with 20 of 22 rows met at every corner and only tap_sigma and
random_jitter pending, and all four faults caught. The benches take steps that follow the corner
(note "Sign-off CPU and wall time", section "Steps that follow the corner"). The CPU of each bench
in that run is given below, in CPU-seconds, beside its share.

| bench | tt | ss | ff | share a corner |
|---|---|---|---|---|
| line | 215 | 235 | 261 | 360 |
| loop | 833 | 840 | 898 | 1080 |
| model | 637 | 605 | 664 | 720 |
| taps (stops at its first failing draw) | 245 | | | 1500 |
| ripple | 532 | | | 600 |
| logic | 5 | | | 120 |
| flow | 477 | | | 600 |
| four faults together | 1228 | | | 1200 |

Every bench of the rows lies within its share, by 8 % (the model bench at ff) to 40 % (the line
bench at tt), and the whole run within its 180 CPU-minutes. The four faults together lie 28 CPU-s,
2 %, over their 20 CPU-minutes: the monitor fault's model bench at tt took 793 CPU-s, where the
clean model bench at tt took 637 in the same run, and its line curves, the same decks as the clean
bench's, 410 against 318; the band fault's line bench at ff took 412, where two of its band 3 runs
stalled with trap at 2 ps and ran again with gear. Both faults were caught (lock_time_5g_typical
16 µs, fmin_fast 3.2397 GHz).

A clean clone of the commit before it, d45ee0f, ran the same way until its faults began and was
then stopped: its line bench at ff took 360.1 CPU-s against its share of 360, and the clock passing
runs of the line bench, which waited eight cycles after their restart, now wait four. Every row
of that run read the figures of the run above.

A clean clone of commit 92dee33 ran `.ci/run` under `taskset -c 0,1` with an empty HOME on 23
December 2026 in 87 min 31 s of wall time and 163 CPU-minutes (9757 CPU-s of benches), and ended
red. Its rows ended SIGNOFF OPEN as before, 20 of 22 met with only tap_sigma and random_jitter
pending, but the planted band fault was not caught. With the band capacitors a decade small,
band 3 at its vctrl_low threshold at ff alternated by 0.026 ps from cycle to cycle, and the
band table's drift check, which then read the largest step from one cycle to the next, continued
it six times and stopped the bench without a figure. The check now reads the change of the mean
delay a cycle, as the tuning runs' check does. At commit 9df2548, which makes that change, the line bench at ff
on a copy with the fault planted read fmin 3.2395 GHz against the limit of 2.5 (its own run on two
cores, 424 CPU-s), where the clean bench reads 2.4828 GHz, and the clean line bench read the same
figures as this run at tt, ss and ff within 0.001 GHz. A whole `.ci/run` of that commit has not
been run. The CPU of each bench in the run of 92dee33 is given below,
in CPU-seconds, beside its share.

| bench | tt | ss | ff | share a corner |
|---|---|---|---|---|
| line | 413 | 400 | 409 | 360 |
| loop | 1332 | 1244 | 1290 | 1080 |
| model | 796 | 774 | 744 | 720 |
| taps (stops at its first failing draw) | 261 | | | 1500 |
| ripple | 560 | | | 600 |
| logic | 5 | | | 120 |
| flow | 478 | | | 600 |
| four faults together | 1053 | | | 1200 |

The line, loop and model benches lie over their shares by 3 to 23 % in this run. Alone on two
cores the same benches took less: the line bench 300 to 346 CPU-s, the loop bench 1088 to 1102
at tt and the model bench 653 to 708, so the two-core run adds 10 to 35 % to their decks (the
tt ten-cycle deck took 265 CPU-s alone and 327 in the run). The ripple bench now lies within its
share. The earlier runs follow.

A clean clone of commit ee55865 ran `.ci/run` under `taskset -c 0,1` with an empty HOME on
22 December 2026. It was green, with SIGNOFF OPEN and only tap_sigma and random_jitter pending,
in 90 min 30 s of wall time and 168 CPU-minutes, and caught all four faults. The CPU of each
bench in that run is given below, in CPU-seconds, beside its share.

| bench | tt | ss | ff | share a corner |
|---|---|---|---|---|
| line | 380 | 405 | 421 | 360 |
| loop | 1264 | 1214 | 1325 | 1080 |
| model | 847 | 752 | 747 | 720 |
| taps (stops at its first failing draw) | 309 | | | 1500 |
| ripple | 681 | | | 600 |
| logic | 6 | | | 120 |
| flow | 512 | | | 600 |
| four faults together | 1168 | | | 1200 |

The line, loop, model and ripple benches lie over their shares by 4 to 23 %, while the whole
run and the faults lie within theirs (`doc/failures/ci_cpu.md`). The ripple bench has since
dropped its tuning run where its lead-in agrees, and took 441 CPU-s at tt on two cores against
659 before, with the same dj_pp_ps of 3.4320 ps (Sign-off CPU and wall time, section Ripple
bench at its lock point). A clean clone of the following commit, 56546f7, which changes
documents and one constant's name, ran `.ci/run` green on 8 cores in 28 min 27 s and 193
CPU-minutes.
