# Sign-off CPU and wall time

A clean-clone `.ci/run` of 21 December 2026 on 8 cores took 108 minutes of wall time (the
specification's rows 4422 s, the four planted faults 2019 s) and 672 CPU-minutes, against the
120 minutes that a landing allows. Its CPU by bench and corner, in CPU-seconds, was as follows.

| bench | tt | ss | ff |
|---|---|---|---|
| loop: tuning runs | 1756 | 1630 | 1881 |
| loop: trim search | 508 | 510 | 603 |
| loop: ten cycles | 1021 | 910 | 1017 |
| loop: two settling runs | 868 | 894 | 764 |
| loop: pump and detector | 434 | 457 | 459 |
| line | 1069 | 878 | 1052 |
| ripple | 1186 | 1027 | 1388 |
| model: noise decks | 376 | 326 | 313 |
| flow | 1093 | | |

## Causes

- Crowding. signoff starts a bench a core, and each bench ran its own pool of ngspice runs,
  so several times more simulator runs than cores shared the machine. The ten-cycle deck at tt took 141 CPU-s
  alone on the same machine and 1021 s inside the sign-off.
- The ripple bench was niced, so it ran alone at the end for about 20 minutes, at three
  corners.
- The session machines of 21 December ran a faster ngspice build than CI's. One tuning deck
  took 17.3 CPU-s there and 87.0 s with CI's build, so the bench budgets set there were about
  five times short. The machine of 22 December runs CI's build.
- Bench costs: every line run was a fresh power-up with the gear method and the band-table
  searches ran one after another; the loop bench ran its tuning points from power-up; the
  model bench's twelve line-curve runs each waited 6 ns before their first point; the taps
  bench ran two draws at a time, each run restarting 2.5 ns before its measured cycles; the
  planted monitor fault reran the whole model bench at three corners.

## Changes

- Machine-wide simulator slots (`benches/slots.py`): one lock file for each core of the
  process's affinity set, so `taskset` is honoured. Every ngspice run waits for a slot, and
  the flow holds two, so a sign-off never runs more simulator processes than cores. No bench
  is niced.
- Slot priority: a waiting run of a higher priority takes the next free slot first. The
  loop and ripple benches, whose runs form one long chain, rank first, the line bench
  second, the model bench third and the wide pools of the taps and logic benches last.
- Every bench prints its CPU by deck (`cpu_<deck>_s`) and in all (`cpu_s`), the model bench
  its block runs too, and `tools/cpu_table.py` prints the table at the end of CI.
- The supply-ripple row is judged at tt only. `make ripple CORNER=ss` and `CORNER=ff` stay.
- Line bench: trap at 2 ps at tt and ss, which reads within 0.1 % of a 1 ps step where gear at
  2 ps read 0.3 % long, and gear at ff, where trap stalls in some band 2 curve runs and in the
  planted band fault (`doc/failures/line_curve_timestep.md`). The eight band-table searches
  run side by side. The band table measures from 4.5 ns at tt and 3.5 ns at ff. The model's
  line curves measure their first point from the same settling time.
- Loop bench: tuning points restart from an earlier run's end state, and the start search
  begins from the lock search's points. The trim and ten-cycle runs take 2 ps steps, the
  settling runs are sized from the slewing time, and the pump, detector and reset runs go
  side by side.
- Model bench: the detector, pump and monitor decks step long between their breakpoints and
  fall back to the short step (`doc/failures/monitor_bench_timestep.md`), every block run
  goes in at once, and the noise decks start as soon as the line curves and monitor end.
- Taps bench: draws run side by side, one a slot, and a draw's later runs start from an
  operating point solved at the end state of its previous run, 2.0 ns before the measured
  cycles, with the drift check and the longer restarts behind them.
- Flow: one free site beside every cell, 0.65 placement density, a lighter M2 adjustment in
  global routing, and no metrics report.

Tried and dropped: the monitor and period faults were first caught by checks that stop the
line and flow benches early. A planted fault must move its row from pass to fail, and a bench
that stops gives no value, so signoff counted neither as caught (sign-off run of 22 December,
02:00). The faults are judged by their own rows again. The line bench keeps its check of the
monitor's senses.

## Result

Three clean-clone `.ci/run` runs of 22 December 2026 on 8 cores were green, with only the two
pending rows open. They differ in the slot priority alone, and are listed below.

| commit | slots | wall time | rows | faults | CPU |
|---|---|---|---|---|---|
| d2f841c | equal | 48 min 55 s | 1928 s | 983 s | 313 min |
| de4d5f6 | loop and ripple first, model second | 47 min 13 s | 1962 s | 843 s | 312 min |
| 3fc33f3 | loop and ripple, line, model, the rest | 45 min 22 s | 1687 s | 1009 s | 301 min |

Every figure that was met before is met in each, and each moved by less than its resolution
against the sign-off of 21 December (line delays 0.75 %, lock_ns one detector cycle, spe
0.1 ps): fmax at tt read 7.702 against 7.683 GHz, settle_error_pct at ff 0.57 against 0.39 %,
spe_raw_ps at tt 3.28 against 3.33 ps, and the rest within their last printed digit or two.
The CPU of each bench and corner of the last run, in CPU-seconds, is given below.

| bench | tt | ss | ff |
|---|---|---|---|
| line | 541 | 517 | 458 |
| loop | 1516 | 1491 | 1666 |
| model | 1045 | 1120 | 973 |
| taps (19 draws) | 2132 | | |
| ripple | 759 | | |
| flow | 569 | | |
| logic | 8 | | |
| fault band_step_decade, line | 561 | 557 | 492 |
| fault monitor_low_swapped, model | 909 | 939 | 901 |
| fault flow_period_ns, flow | 880 | | |
| fault lock_window_sign, logic | 13 | | |

The taps bench ran 19 of its 30 draws before it stopped at its first failing draw, at
105 CPU-s a draw, so all 30 draws add about 19 CPU-minutes and the sign-off counts about
320 CPU-minutes. The wall time is 22 s over the 45 minutes and the CPU about 7 % over the 300
CPU-minutes. A run under `taskset -c 0,1` of d2f841c was started and stopped after
11 minutes, when its line benches at tt and ss had taken 645 and 558 CPU-s, as many as on
8 cores. At about 300 CPU-minutes a two-core run needs some 2.5 hours, so none was run to
its end.

With the priorities, the loop benches ended after 17 to 22 minutes instead of 25 to 32, and
the ripple bench started after 6 minutes instead of 20, because the line benches are the
first jobs that signoff starts and end early. The taps and model benches now end last among
the rows. The faults took longer, because the line benches of the band fault now go before
the model bench of the monitor fault, and signoff gives each of the four faults a quarter of
the cores, so that model bench runs at two corners and then at the third, 17 minutes in all.
A bench's CPU changes by 10 to 20 % with the load around it (the line bench at tt took 541,
545 and 613 CPU-s in three sign-off runs of 22 December). The model bench's twelve line-curve
runs are its largest part at every corner and in that fault, 470 to 650 CPU-s a corner.

A line-curve deck that steps the clock period within one run, with 2 ns after each period step,
read the six delays of band 1 at tt within 0.02 ps of the three separate runs with about a
quarter fewer time points. With 1 ns after the step the first delay of a period read 0.26 ps
long (experiment of 22 December, schematic, not part of the benches).

The model's line curves now run that way, one run a band (`line.line_curve`). A point after a
period step waits 2 ns or eight cycles of the new period, whichever is longer, and then to the
clock phase of the first point after power-up, because a vctrl step met at another phase of
the line's ringing read band 3 at its fast end 0.07 ps long. The runs simulate 15 to 16 % less
time at every corner (75.7 against 89.8 ns at tt). At tt the curve decks took 425 CPU-s against
506 s when both ran side by side on two cores, and every delay read within 0.04 ps of the
twelve runs. At ss the points after a period step read 0.1 to 0.7 ps shorter than the twelve
runs, whose first points after 5 ns of power-up were still falling by up to 0.56 ps a cycle.
The model figures at tt and ff were unchanged to the printed digit, and at ss lock_us_2g5 and
lock_us_5g were unchanged and rj_ps read 2.2676 against 2.2645 ps (model bench, schematic,
22 December).

## Result of the second round

The clean-clone `.ci/run` of ade58e3 on 8 cores (22 December 2026, 10:05) was green with only
the two pending rows open. It took 35 min 29 s of wall time (rows 1225 s, faults 876 s) and
226 CPU-minutes. The taps bench ran 10 of its 30 draws at 54 CPU-s a draw, so all 30 draws add
about 18 CPU-minutes and the sign-off counts about 244 CPU-minutes. The changes of that round
were the model's line curves in one run a band, the line bench's own search starts and a
monitor deck that steps long between clock edges, the taps bench's first run of a draw from an
operating point solved at the nominal end state, the loop bench's solved tuning restarts of
16 cycles with a drift check, its pump and reset decks stepping long between edges, and
shorter trim decks. Slots now hold back lower priorities only on shared cores.

The CPU of every bench and corner of that run, in CPU-seconds, is given below.

| bench | tt | ss | ff |
|---|---|---|---|
| line | 374 | 416 | 389 |
| loop | 1275 | 1205 | 1281 |
| model | 868 | 848 | 786 |
| taps (10 draws) | 654 | | |
| ripple | 671 | | |
| flow | 481 | | |
| logic | 5 | | |
| fault band_step_decade, line | 402 | 427 | 399 |
| fault monitor_low_swapped, model | 735 | 751 | 783 |
| fault flow_period_ns, flow | 776 | | |
| fault lock_window_sign, logic | 11 | | |

The worst figures against 3fc33f3: band_overlap 20.62 against 20.43 %, static_phase_error
1.0256 against 1.0229 ps, model_agreement 0.55 against 0.57 %, tracking_bandwidth 4.152
against 4.166 MHz and random_jitter 2.2676 against 2.2645 ps; the rest are unchanged.

A clean-clone run under `taskset -c 0,1` of 81e06d9 (before this round) took 2 h 27 min of wall
time and 270 CPU-minutes, green, while other work ran on cores 2 to 7, whose waiting runs
could then hold back its lower-priority runs. The present commit was not run on two cores.

## Saved vectors in the loop and ripple decks

The loop and ripple benches now keep only the vectors that their decks write (`spice.run`
with `written`), and their wrdata and state files are byte-identical to those of the decks
that kept every vector. At tt the loop bench wrote 35 identical files and printed identical
figures, and the ripple bench wrote 7 identical files and printed dj_pp_ps = 3.4320 both
times. Each bench's CPU on cores 2 and 3 of the 8-core machine of 22 December (evening) is given below, in CPU-seconds,
before (d88a3b8) and after (2376d24), while other work ran on the machine's other cores.

| run | tuning | trim | settling | ten cycles or ripple | detector, pump, reset | cpu_s |
|---|---|---|---|---|---|---|
| loop at tt, before | 353.5 | 197.6 | 328.8 | 336.8 | 127.1 | 1349.7 |
| loop at tt, after  | 424.8 | 234.3 | 322.6 | 314.0 | 127.0 | 1431.1 |
| ripple at tt, before | 115.5 | | | 523.7 | | 639.9 |
| ripple at tt, after  | 118.1 | | | 682.7 | | 802.8 |

The after runs shared the two cores with unit tests and each other, and the load on the rest
of the machine changed between the runs, so the totals move by more than the change itself.
Runs of the same deck side by side, one a core, measure the change alone. A 5 ns whole-macro
deck took 32.2 and 31.9 CPU-s with saved vectors against 32.5 and 34.1 s without, and a
15-cycle tuning deck 40.6 and 45.1 s against 40.9 and 47.0 s, a gain of 1 to 6 %. The loop
bench at tt stays over its 18-minute share on two cores, with its tuning runs, ten-cycle
run and two settling runs a quarter of its CPU each.

## Third round: faults on short benches and slots that serve every run

The clean clone of d88a3b8 ended red on two cores of another machine after 182.5 minutes, and
on 8 cores of that machine after 68.7 minutes. The four faults took 35 % of the CPU, because
the monitor fault reran the model bench at three corners and the band and period faults reran
the line bench at three corners and the whole flow. On 8 cores the logic bench of the
lock-window fault waited its whole ten-minute time-out for a simulator slot, because the runs
of the three other faults held every slot at higher priority.

The changes of this round were as follows.

- The monitor fault is judged by lock_time_5g_typical and the band-step fault by fmin_fast,
  rows of the configuration's own that hold the specification's limits for lock_time_5g at tt
  and for fmin at ff. Each fault reruns one bench at one corner. With the monitor fault the
  model bench at tt read lock_us_5g = 16.0 (no lock within 16 µs) in 814 CPU-s on two cores
  (run by hand on a patched clone of d88a3b8, 22 December).
- The period fault runs `python3 benches/flow.py --timing`, which times the flow bench's routed
  logic in `build/flow` again with the constraints as they stand. It took 9 CPU-s on a clean
  copy and on a patched one of ef826a6 (by hand, cores 6 and 7), where it read a setup slack of
  -1.407 ns at slow.
- Waiting runs are served by their arrival less a head start of 180 s a level, and the
  logic bench ranks first. A run that has waited longer than the head start of those behind it goes
  first, so none starves.
- The loop and ripple decks keep only the vectors that they write (section above), and the
  pump, monitor and detector ramp decks likewise, each with identical output. The model
  bench's kick runs restart from one power-up run's end state instead of each powering up,
  which moved rj_ps at tt from 1.9838 to 1.9840 ps (model bench at tt, d88a3b8 and 8fdd182 side by
  side on cores 4 and 5, schematic).
- The flow bench times its two corners side by side, which saves a few seconds of wall time.
  Its CPU is set by detailed routing (6 to 7 CPU-minutes), and the stock flow offers no thread
  setting that shortens its single-threaded steps.
- `patience` is 1.5, so that a fault's own run has 90 minutes.

The taps bench with all 30 draws on the present line (`make taps` under `taskset -c 0,1`,
commit d88a3b8, 22 December) took 2149 CPU-s, 68 s a draw, and 23 minutes of wall time, with
the same 10 failing draws and 4.66 ps over the other 20. That is 36 CPU-minutes against the
25 that bind the offset-free line.

## Result of the third round

A clean clone of ee55865 ran `.ci/run` under `taskset -c 0,1` with an empty HOME on the 8-core
machine of 22 December, with the other six cores idle. It was green, with SIGNOFF OPEN and only
tap_sigma and random_jitter in `signoff/pending`, in 90 min 30 s of wall time and 167.9
CPU-minutes (user and system time of the whole run). The rows took 4723 s and the faults 671 s.
Wall time was 1.08 times half the CPU. The faults were caught as follows.

| fault | caught by | figure |
|---|---|---|
| lock_window_sign | logic_failures | 2 failed cases |
| band_step_decade | fmin_fast | 3.2402 GHz at ff |
| flow_period_ns | its own command | exit 1 with the phrase |
| monitor_low_swapped | lock_time_5g_typical | 16 µs at tt |

Every bench's CPU in that run, in CPU-seconds beside its share, is given below.

| bench | tt | ss | ff | share a corner |
|---|---|---|---|---|
| line | 380 | 405 | 421 | 360 |
| loop | 1264 | 1214 | 1325 | 1080 |
| model | 847 | 752 | 747 | 720 |
| taps (stops at its first failing draw) | 309 | | | 1500 |
| ripple | 681 | | | 600 |
| logic | 6 | | | 120 |
| flow | 512 | | | 600 |
| faults: band_step_decade (line, ff) | | | 427 | |
| faults: monitor_low_swapped (model, tt) | 720 | | | |
| faults: lock_window_sign (logic) | 9 | | | |
| faults: flow_period_ns (command, clean and planted) | 6 and 6 | | | |
| faults together | 1168 | | | 1200 |

The whole run lies within its 180 CPU-minutes, and the faults within their 20. The line, loop,
model and ripple benches still lie over their shares, by 5 to 17 %, 12 to 23 %, 4 to 18 % and
13 %. The loop bench's CPU goes to its tuning runs (317 to 365 s), its settling runs (309 to
355 s), its ten-cycle run (257 to 356 s) and its trim search (161 to 177 s). The model bench's
goes to its line curves (357 to 472 s) and its kick runs (147 to 178 s), and the line bench's to
twelve line runs that each spend 4.5 ns of their 5 to 7 ns on power-up. The settling runs and
trim decks are due to change with the run lengths that follow each draw and the trim decks
that step from the search's previous code, so these benches are timed again with them.

Every worst figure equals that of the run of ade58e3 but random_jitter, 2.2653 against
2.2676 ps at ss, which moved with the kick runs' shared power-up, and model_agreement, 0.5525
against 0.55 %, which moved within its resolution.

A clean clone of 56546f7, which differs from ee55865 in documents and one constant's name,
ran `.ci/run` on all 8 cores with an empty HOME. It was green, with the same two rows open and
all four faults caught, in 28 min 27 s of wall time and 193 CPU-minutes. On 8 cores the taps
bench runs more draws before its first failure is read (1117 CPU-s), the benches crowd each
other, and the faults took 1437 CPU-s, so the CPU is counted on two cores.

## Ripple bench at its lock point

The ripple bench took 681 CPU-s at tt in the two-core run above, against its share of 600.
Its tuning runs took 111 s of that, two runs from power-up, and the ripple run 569 s. The
first 8 ns of the ripple deck took 52.5 CPU-s on one core, so its 6 ns lead-in costs about
40 s. The bench now starts its ripple run at the lock point that its tuning runs found at
each corner, and checks the start in lock on the lead-in itself. Over the last six edges
before the pump starts the line delayed 200.235 ps at tt, against 200.22 ps in the tuning
run at the same vctrl. Only a run whose lead-in misses the period by 0.5 ps or more is tuned
and run again, and its tuning runs after the first restart from the nearest earlier point's
end state.

The runs below were made under `taskset -c 0,1` on the 8-core machine of 23 December, with
other work on cores 2 to 7, and are given in CPU-seconds. The ripple deck is identical in
all three, and the last run wrote the same waveforms byte for byte as the first, so the
spread of the ripple column is the machine's load. The first run shared its cores for about
three minutes with two short trial decks.

| run | commit | tuning | ripple | cpu_s | dj_pp_ps |
|---|---|---|---|---|---|
| before | 7acb231 | 116.1 | 542.2 | 659.1 | 3.4320 |
| one tuning run | a613b15 | 48.5 | 467.9 | 517.0 | 3.4320 |
| lead-in check | this section's | | 440.2 | 440.9 | 3.4320 |

A lead-in from a tuning run's end state saves little. Each output of the comparator's trim
ladder sees about 80 kΩ and 25 fF and starts from 0 V in either start. From the end state
(uic, with the line, bias, receiver and mixers held) the two outputs came within 0.024 mV
of each other, as close as at the pump's start after power-up, about 0.5 ns sooner than
after power-up. Both outputs still rose by 25 to 33 mV between 6 and 8 ns in both starts. A
start that solves the operating point with the end state held did not converge on the whole
macro, as gmin and source stepping both failed. The lead-in therefore stays at 6 ns.

The bench at tt now lies 27 % inside its share in these runs, and the full CI run on two
cores is still to be timed with it.

## Model bench alone on two cores

The model bench ran alone on cores 2 and 3 of the 8-core machine on 23 December (`taskset -c 2,3`),
at cceffa0 and at a98c34e, where the line-curve runs and the restarted kick runs keep only the
vectors that they write. Its CPU by deck, in CPU-seconds, is given below.

| run         | curve | kick  | pump | ramp | slope | monitor | reset | bias and noise | cpu_s |
|-------------|-------|-------|------|------|-------|---------|-------|----------------|-------|
| tt, cceffa0 | 354.4 | 139.9 | 66.9 | 49.1 | 30.8  | 25.5    | 5.1   | 0.7            | 677.8 |
| tt, a98c34e | 351.6 | 139.2 | 67.1 | 47.7 | 31.9  | 26.1    | 5.0   | 0.7            | 676.1 |
| ss, a98c34e | 382.2 | 142.4 | 69.6 | 48.8 | 30.9  | 22.1    | 5.3   | 0.8            | 708.2 |
| ff, a98c34e | 325.9 | 139.9 | 70.6 | 45.9 | 30.9  | 22.4    | 5.4   | 6.0            | 653.0 |

At tt the curve and kick waveform files are byte-identical and every printed figure is unchanged,
so the saved vectors gain about 1 %. Alone on two cores the bench lies within its 720 CPU-s at
every corner, with 2 % to spare at ss, and the clean-clone run of ee55865 took 6 to 25 % more. An
earlier run at ss with the unit tests beside it took 740.5 CPU-s, 405.3 of them in the curves. The
curve decks take 4.6 CPU-s a simulated ns at tt, 4.4 at ss and 5.5 at ff, which runs gear, and the
kick decks 6.7. A 10 ns slice of band 1's curve deck at tt took 47 to 50 CPU-s.

The following ways to shorten the curves were timed and dropped.

- A curve that starts from an earlier run's end state. Bands 1, 2 and 3, restarted at their first
  point from the end state of a band 0 run with vctrl, vbp and the band set anew, came within
  0.01 ps a cycle after 12, 10 and 10 cycles (3.5, 4.1 and 5.8 ns), against 4.5 ns of power-up.
  Band 0 restarted from its own state took 4 cycles, but no run of the bench ends at a band's
  first point.
- A shorter first settling. Held at each band's first point from power-up at tt, the delay moved
  by 0.01 ps a cycle or less from 4.2 ns in band 0, 5.3 ns in band 1 and 5.0 ns in band 2, and
  band 3 still moved by 0.16 ps a cycle at 6.4 ns. The first points of the curves drift by 0.002,
  0.018, 0.095 and 0.363 ps a cycle at tt and by up to 1.5 ps at ss, so no band's first settling
  is shortened.
- The KLU solver. In three pairs of runs side by side it took 11, 5 and 2 % less CPU than Sparse
  on the curve deck and 3 % more on a kick deck, within the spread between runs, so the decks
  keep Sparse.

No curve point ran again from power-up at any corner, so the curves hold no power-up run to save.
The kick runs' power-up (about 29 CPU-s at tt) could restart from the end state of the lock
band's curve instead, whose node names cover 322 of the kick deck's 326 nodes, with a drift check
on the restart. That has not been tried.

The points after a vctrl step are not settled when they are read. They drift by up to 0.33 ps a
cycle at tt, 6.4 ps at ss (band 3, second point) and 0.13 ps at ff, where the points after a
period step drift by 0.08 ps a cycle or less. Reading them as settled as the band table's points
would lengthen the curves.

## Two-core run of 92dee33

A clean clone of 92dee33 ran `.ci/run` under `taskset -c 0,1` with an empty HOME on 23 December,
the other six cores idle for most of it. It took 87 min 31 s of wall time and 9757 CPU-s of
benches (163 CPU-minutes), and its rows took 4589 s. It ended SIGNOFF FAIL, because the planted
band fault gave no figure ("Planted band fault stopped by the drift check"). The table gives the
benches over their shares, with their CPU alone on two cores in the runs of the same day.

| bench | in the run | alone on two cores | share |
|---|---|---|---|
| line | 400 to 413 | 300 to 346 | 360 |
| loop | 1244 to 1332 | 1088 to 1102 at tt | 1080 |
| model | 744 to 796 | 653 to 708 | 720 |

The same decks cost 10 to 35 % more in the run than alone. The tt ten-cycle deck took 265 CPU-s
alone and 327 in the run, and the loop bench's tuning runs 278 and 361. A pair of small decks on
cores 2 and 3, 2 and 4, and 4 and 5 took the same CPU as one alone, so the two cores are not
siblings of one physical core, and the excess was not isolated. The ripple bench took 560 CPU-s,
within its share of 600, and the faults 1053 of their 1200.

## Steps that follow the corner

In the run of 92dee33 the line bench's table and passing runs, the model bench's line curves
and the loop bench's tuning runs, settling runs and trim visits all stepped at most 1 or 2 ps,
and most of their time points lay at that limit (649 points over 1.2 ns of a tt table run).
Each deck below was run alone from the decks of that run with only its method or largest step
changed, two to six at a time on cores of their own of the 8-core machine of 23 December
(schematic, seed 7 where the deck has mismatch). Pairs that are compared ran side by side.

| deck | method and step | CPU-s | reading |
|---|---|---|---|
| line, band 1 at vctrl_low, tt, 8.1 ns | trap 2 ps | 51.0 | tap 8 292.236 ps |
| | trap 3 ps | 37.9 | 292.315 ps |
| line, band 3 at vctrl_low, ss, 8.4 ns | trap 2 ps | 52.9 | 694.914 ps |
| | trap 3 ps | 33.2 | 694.939 ps |
| line, band 2 at vctrl_low, ff, 6.7 ns | gear 2 ps | 49.6 | 289.031 ps |
| | trap 2 ps | 43.0 | 288.945 ps |
| | trap 3, gear 3, trap 2.5 ps | | stall on vctrl at 1.18, 1.28 and 2.89 ns |
| line curve, band 2, ff, 15.5 ns | gear 2 ps | 89.7 | |
| | trap 2 ps | | stall at 9.77 ns |
| | trap 2 ps, xmu 0.45 | 82.8 | tap 8 0.96 ps earlier than gear |
| | trap 2 ps, xmu 0.40 | 88.8 | 1.69 ps earlier than gear |
| line curves, bands 0 and 3, ff | trap 2 ps, xmu 0.45 | 93.4 and 102.7 | run through |
| line curve, band 1, ff | trap 2 ps | | runs through |
| | trap 2 ps, xmu 0.45 | | stalls, rerun with gear |
| tuning run from power-up, band 0 slow end, tt, 7.6 ns | trap 1 ps | 76.8 | tap 8 196.040 ps |
| | trap 2 ps | 41.1 | 196.072 ps |
| ten-cycle deck, tt, 37 ns | trap 3 ps | 270.4 | no gain: its step follows the truncation error |
| ten-cycle deck, ff | trap 3 ps | | stall on clk_p at 0.25 ns |
| settling run, tt, 153.8 ns | trap 2 ps | 220.9 | 48 decisions |
| | trap 3 ps | 155.1 | the same first 36 decisions and slew |
| settling run, ff, 131.4 ns | trap 3 ps | | stall at 17.1 ns |
| | gear 3 ps | 138.7 | slew within 0.01 ps of trap at 2 ps |
| trim visit, tt, 9.6 ns | trap 2 ps | 17.4 | decisions 0 0 0 |
| | trap 3 ps | 12.5 | decisions 0 0 0 |
| trim visit, ff | trap 3, trap 2.5, gear 3, gear 2.5 ps | | stalls at 0.17 to 3.37 ns |
| kick power-up, tt, 4.4 ns | trap 1 ps | 41.2 | |
| | trap 2 ps | 24.6 | end state within 3 mV |
| kick power-up, ff | trap 1 ps | 41.5 | |
| | gear 2 ps | 26.5 | within 25 mV, but a stall at another lock point 0.4 mV away |
| slope deck, tt, 14.7 ns | trap 1 ps | 46.6 | -2.9975 mV/ps |
| | trap 1.5 ps | 27.9 | -3.0005 mV/ps |
| | trap 2 ps | 25.2 | -2.9545 mV/ps |
| slope deck, ff | trap 1 ps | 45.0 | -3.041 mV/ps |
| | trap 1.5 ps | 29.1 | -3.0096 mV/ps |
| | trap 2 ps | 25.6 | -3.1225 mV/ps |

At ff a step over 2 ps stalls on its first few nanoseconds in every deck with the line's cells
or the detector. The trim visit stalled at 3 ps with the ff models also at 25 °C, with unscaled
passives, at 0.70 V, and with 100 fF or 2.4 pF added on vctrl, so the stall comes with the ff
model card and not with the temperature, the passives or the vctrl node that ngspice names.
With xmu at 0.45 or 0.3 (backward-Euler damping of trap) it stalled later, but it stalled. With
trap at 2 ps the supply current of the line changed the sign of its slope on 32 % of the steps
at ff, against 10 % with gear and 14 % with trap at tt, so trap rings there.

The benches now take the following steps.

- Line bench: trap at 3 ps at tt and ss, trap at 2 ps at ff, gear at 2 ps where a step stalls.
  Model line curves: the same at tt and ss, and at ff trap at 2 ps in bands 0 and 1 and trap at
  2 ps with xmu 0.45 in bands 2 and 3, whose curves stalled with plain trap; band 1 stalled with
  that damping. The curve decks are the same in every run at a corner, so these choices hold
  for the present cells, and a curve that stalls runs again with gear.
- Loop bench: tuning runs at 2 ps, as the whole-macro decks; settling runs with trap at 3 ps at
  tt and ss and gear at 3 ps at ff; trim visits with trap at 3 ps at tt and ss and 2 ps at ff;
  a run that stalls runs again with trap at 2 ps. The ten-cycle deck keeps 2 ps.
- The settling run at trim 64 gives only its static error, so it goes on from its end state only
  while that is undecided, not until a lock that it does not need. At ff it had run to twice its
  first length (20, 16 and 4 cycles) for want of a lock, and now stops after its first 20.
- Kick power-up at 2 ps at tt and ss and 1 ps at ff, again at 1 ps where it stalls; the detector's
  slope deck at 1.5 ps.

The benches were run with these steps at each corner on two cores of their own while other
benches ran on the other six (schematic). Their figures against the run of 92dee33 are given
below; the CPU of those runs is not comparable with a sign-off, since the load of the other
cores moved the same decks by 10 to 45 %.

| bench, corner | figures | 92dee33 |
|---|---|---|
| line, tt | fmin 1.7670, fmax 7.6952 GHz, overlap 35.02 % | 1.7670, 7.7026, 35.02 |
| line, ss | 1.4387, 5.8716, 20.71 | 1.4387, 5.8745, 20.71 |
| line, ff | 2.4833, 10.5876, 40.34 | 2.4828, 10.5523, 40.31 |
| loop, tt | lock_ns 98.41, spe 1.052, spe_raw 3.370, track 3.125 MHz, settle error 0.351 % | 95.21, 1.069, 3.263, 3.134, 0.354 |
| loop, ss | 114.41, 1.195, 5.262, 2.597, 0.507 | 114.41, 1.539 (a bound), 5.619, 2.596, 0.507 |
| loop, ff | 82.41, 0.895, 2.402, 4.149, 0.576 | 82.41, 0.908, 2.150, 4.151, 0.560 |
| model, tt | lock_us 1.654 and 0.677, rj 1.9880 ps | 1.654, 0.677, 1.9887 |
| model, ss | 1.450, 0.677, 2.2622 | 1.450, 0.677, 2.2671 |

The loop runs at tt and ss above ran before the run at trim 64 stopped on its static error, and
the loop run at ff and the model runs before the slope deck took 1.5 ps, and the model runs
with the line curves at ff in gear.

## Two-core run with the corner's steps

A clean clone of 6f6844c ran `.ci/run` under `taskset -c 0,1` with an empty HOME on 23 December,
the other six cores idle. It took 69 min 33 s of wall time and 128.5 CPU-minutes, and its rows took
3463 s. It was green: SIGNOFF OPEN, with 20 of 22 rows met at every corner and only
tap_sigma and random_jitter pending, and all four faults caught. Every bench's CPU in that run, in
CPU-seconds beside its share, is given below.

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

A clean clone of d45ee0f, the commit before it, ran the same way up to its faults and was then
stopped, with the same figures at every row. Its line bench at ff took 360.1 CPU-s against the
share of 360: 55.1 ns of line runs at 6.2 CPU-s a simulated ns, as gear had taken over 62.2 ns in
the run of 92dee33, so in a sign-off trap at ff saved continuations and not time a step.
Its six clock passing runs at ff, eight cycles after their restart and four read, were 24 of those
55 ns. Restarted at vctrl 0 with a 400 ps clock at ff, tap 8 in bands 0 and 3 swung 0.747 and
0.744 V from the first cycle on and rose once a cycle, within 0.4 ps of its settled place from
the fourth, so the passing runs now wait four cycles, which takes 8 ns off the line bench at ff
and 5.6 ns at tt and ss.
