# Loop model

## 1. Model

The model steps the loop once a detector cycle (16 input periods). On the rising edge of
det_clk the comparator decides from the filtered mixer outputs, and vctrl_monitor compares
vctrl with its two thresholds. Each monitor output is asserted on the side of its threshold
that its measured sense gives. The logic's new band, multiplexer and trim then act for half a
cycle. In the low half of det_clk the pump steps vctrl, and the filters see the new line delay
for the rest of the cycle.

The line delay of each band is a least-squares fit of the line bench points against vctrl
(quadratic, or straight through two points), extended in a straight line beyond them. Tap 8's
error is e = D - T.

Each mixer averages the overlap of two windows of width (1 - d)·T, where d is the reference
duty. The track overlap is that of tap8_b against ref_b delayed by TD, a triangle in D that
peaks at D = TD modulo T, and the replica overlap is T - d·T - TD. Near lock the track
overlap is T - d·T - TD + e, so the difference is e. It is zero at D = T with a positive
slope, and again at D = 2·TD with a negative one. The difference in mV is the overlap difference
times the detector slope, which is given at 5 GHz and falls in proportion to the period. It
passes through the mixers' RC filter. In auto-zero both mixers see ref_b and the difference
is zero.

The comparator adds the input-referred offset of its trim code and a Gaussian noise sample
drawn from a seeded generator. Its threshold sits half the hysteresis on the side of its last
decision. A decision of 1 adds delay.

The mixers' tails mirror bias_n from the bias reference, which settles over about a
microsecond after power-up. The model assumes that the detector slope and the offset at
mid-scale both scale with the reference's fraction of its settled current at the model time,
while the trim steps of the comparator's ladder do not. Model time starts at reset release with
the reference just powered up, the worst case, and runs on through a stopped clock and any later
reset of the logic. Fine tracking in `model.settling` starts with the reference settled.

The pump steps vctrl down for a decision of 1 and up for 0 by the fine or coarse step at the
present vctrl. A step lasts half a detector cycle, so it grows with the period from its 5 GHz
value. A held vctrl drifts by the hold leakage, and vctrl_reset charges it towards the reset
voltage with the reset switch's time constant.

## 2. Parameters

A parameter set is a JSON file that `model.fit.from_blocks(folder, corner)` writes from the
line, detector, pump, monitor and reference block benches, or one of the case sets in
`tests/cases/`. Its groups are listed below.

| group     | keys                                                                      | source                               |
|-----------|---------------------------------------------------------------------------|--------------------------------------|
| line      | vctrl_v, delay_ps (4 bands)                                               | `line.line_curve`                    |
| detector  | slope_mv_per_ps, offset_mv, trim_step_mv, trim_codes_mv, hysteresis_mv, noise_mv_rms, decision_delay_ps | `detector.characterise` |
| pump      | vctrl_v, fine_up_mv, fine_down_mv, coarse_up_mv, coarse_down_mv, leak_mv_per_cycle, reset_v, reset_ps | `pump.characterise` |
| monitor   | high_threshold_v, high_sense, low_threshold_v, low_sense, delay_ps        | `monitor.characterise`               |
| mixer     | offset_delay_ps, filter_ps, reference_duty                                | cell design values                   |
| reference | time_ps, fraction, which scale the detector slope and mid-scale offset (assumed) | `reference.characterise`       |

The line points are six vctrl values spread evenly between the monitor divider's two shares.
They run in pairs, each pair at the input period that equals its expected delay from the fit's
`EXPECTED_DELAY_PS`, because the delay at one vctrl moves with the period. Each band's six
points are read in one run of `line.line_curve`. vctrl steps after each point, and between
pairs the clock period steps with it at the end of a cycle. A point is read 1 ns after a vctrl
step, or at least 2 ns and eight cycles after a period step, at the clock phase of the first
point after power-up. A point after a period step whose cycles spread by more than 0.1 ps is
read again, with the rest of its pair, in a run of its own from power-up.

Offsets are referred to the track minus replica difference, so a higher trim code must give
more decisions of 1, as the auto-zero search of dll_control expects. The fit refuses a set in
which it does not. Pump steps are stored as magnitudes. TD and the reset time constant take
their design values (35 ps and 21.5 ns) when the block benches give none, and the set's source
line says so.

The reference curve is the bias reference's mirrored current as a fraction of its settled value,
sampled evenly over 2.5 µs from the end of a 1 ns supply ramp (schematic, without mismatch). The
model interpolates it and takes 1.0 after its last point. The fit refuses a curve whose time
does not rise from 0, whose fraction is negative, or whose last point lies more than 1 % from 1.
A set assembled without a curve, as the loop bench's set of its locked band is, takes the
reference as settled from the start, and its source line says so.

The monitor bench (`benches/monitor.py`) steps vctrl up through both thresholds and back down,
in the low half of det_clk, onto the pump's 2.4 pF control capacitor through 1 kOhm. det_clk
comes from a 200 ohm source with 20 ps edges and carries 5 fF for the comparator, pump and
logic that share it, and each output drives one logic input. Steps
are 2 mV within 20 mV of the divider's nominal shares and 20 mV elsewhere. A threshold is the
mean of the switching points of the two ramps, and its sense is +1 when the output is asserted
above it. The delay is the worst time from det_clk crossing vdd/2 to an output edge. The bench
runs without mismatch and fails when an output does not switch exactly once on each ramp.

The detector ramps, the pump runs and the monitor bench let ngspice's step grow to 40 ps between
det_clk edges. At ff a clocked latch that regenerates during a step of more than about 3 ps stops
ngspice on a too-small step, so a source of breakpoints holds the step short after each edge,
as the table below gives. A run that stops anyway is repeated with a 2 ps step throughout,
and its first log is kept beside the second as `*.stopped.log`.

| deck           | breakpoints | after a det_clk rise | after a det_clk fall | also                           |
|----------------|-------------|----------------------|----------------------|--------------------------------|
| detector ramps | every 8 ps  | 300 ps               | 300 ps               |                                |
| pump steps     | every 4 ps  | 80 ps                | 80 ps                | 80 ps after each input change  |
| pump reset     | every 4 ps  | 80 ps                | 80 ps                | the first 2 ns                 |
| monitor        | every 4 ps  | 300 ps               | 80 ps                |                                |

## 3. Use

The functions below are the model's interface.

| function                                            | returns                                                      |
|-----------------------------------------------------|--------------------------------------------------------------|
| `model.fit.from_blocks(folder, corner=None)`        | a checked parameter set                                      |
| `model.load(path)`, `model.save(params, path)`      | a checked parameter set, or a file                           |
| `model.settling(params, period_ps, start_error_ps, band=None)` | times_ns, errors_ps, decisions of fine tracking from an error, the reference settled |
| `model.figures(params, folder)`                     | lock_us_2g5, lock_us_5g, refresh_worst_spe_ps, failures, notes |
| `model.bench.run(folder, corner=None)`              | the figures of a fit at one corner with rj_ps and its parts, the set under params |
| `model.noise.estimate(params, folder)`              | rj_ps and its parts, and the details behind them (section 6)  |
| `model.bench.lines(found)`                          | the printed lines of those figures                            |
| `model.bench.settle_error_pct(params, times_ns, errors_ps, period_ps, start_error_ps, band=None)` | model against transistors on a settling record, in % |

Each lock figure runs from reset for up to 16 µs, twice the bar. Without a true lock by then
the figure is the run length, and its reason is printed on its own line as "no lock within
16 us". A case that breaks, rather than fails, raises `ModelError`, as does a fit from missing
or garbled block figures, so a bench that prints these figures exits non-zero.

The settling comparison takes the time for tap 8's error to fall to 1/e of its first value,
the measure behind the loop bench's tracking bandwidth, once from the transistor record and
once from the model's fine tracking started at start_error_ps. It returns their difference in
% of the transistor figure, so a model twice as slow as the transistors reads 100 % and one
twice as fast reads 50 %. start_error_ps should be the record's first error. When one side
never falls to 1/e within its record, `SettlingUnmeasured` is raised, and its `least_pct` holds
the lower bound that the record proves, or None.

`python3 -m model --folder DIR [--params FILE | --corner CORNER] [--save FILE]` prints the
figures.

## 4. Logic bench

`benches/logic.py` runs dll_control in Icarus under cocotb against the model, one model step
for each det_clk cycle. The decision reaches the logic the comparator's decision delay after
the rising edge, the monitor outputs the monitor's delay after it, and cfg_clk runs on its own
at 200 MHz. Every case runs with `bias_wait` at its reset default of 320 detector cycles, so
each lock from reset and each relock after a reset of the logic includes the wait. Each case
checks itself, and a lock counts only when `locked` holds with the mean error of the last 64
cycles within 2 ps plus one fine step. The bench then runs the Icarus reset test and prints
`failures`, `cases` and `reset_unknowns`.

| case                                  | set | checks                                                          |
|---------------------------------------|-----|-----------------------------------------------------------------|
| lock_2g5, lock_5g                     | tt  | lock from reset within 8 µs                                     |
| band_3_only                           | ff  | lock in band 3 between band 2's reach and the nearer of band 3's reach and 2.5 GHz |
| guard_ss, guard_ff                    | ss, ff | lock point 2 % of vdd inside a band's vctrl_low guard locks in the next band |
| guard_last_band                       | ff  | lock point 2 % of vdd inside band 3's vctrl_low guard locks in band 3 |
| step_10ps                             | tt  | locked and the band held through a 10 ps step                   |
| drift_to_slow_end, drift_to_fast_end  | tt  | line drift after lock moves one band and locks again            |
| offset_drift_3mv                      | tt  | refreshes follow 3 mV of offset to within one trim step         |
| pump_mismatch_5pct                    | tt  | 5 % up-step excess for 20 µs keeps lock, band and static error  |
| no_lock_too_slow, no_lock_too_fast    | tt  | 15 % beyond band 3's reach at vctrl 0 or band 0's at reset: no_lock, then lock once the input is in range |
| retry_after_no_lock                   | tt  | a slow line sets no_lock, and the retry timer locks once it clears |
| auto_zero_up_0p95_lsb, auto_zero_down_0p95_lsb | tt | balance 0.95 of a step from a code, residual within half a step and half the hysteresis |
| bias_wait_first_code                  | ss  | first auto-zero after the bias wait ends at the code of a settled reference, and with `bias_wait` 0 at another code |
| az_fail_high, az_fail_low             | tt  | ±250 mV of offset sets az_fail at the end of the trim range nearest balance |
| stop_and_double                       | tt  | 6 µs stop after lock at 2.5 GHz, true lock at 5 GHz              |
| gapless and gap_100ns rate changes    | tt  | 2.5 to 5 GHz and 5 to 4 GHz, before and after lock, true lock   |
| register_access                       | tt  | reset values, write and read back, status unchanged by a write  |

The case bias_wait_first_code runs at ss, where the reference settles slowest and the fitted
offset is the largest of the three corners. It runs auto-zero three times from reset at 5 GHz:
with the model's reference settled, from power-up after the default wait, and from power-up
with `bias_wait` written to 0 under the hold bit. The first two must end on the same code and
the third on another. With the ss set the codes are 55, 55 and 60, and the run without the wait
ends auto-zero with the reference at 0.82 of its settled current.

With the fitted case sets, noise seed 1 and the present dll_control, all 29 cases pass, in
about 9 s of CPU.

## 5. Figures

The case sets in `tests/cases/` are the model's own fit at each corner, written by
`make -j3 params` from the line, detector, pump, monitor and reference block benches (schematic,
detector mismatch seed 7), about 21 CPU-minutes a corner. They are fits of the present cells:
band 3 reaches 525.6, 528.3 and 466.9 ps at the vctrl_low threshold at tt, ss and ff, within
2 % of the line bench runs of 23 December 2026 on the same cells, against 568.4, 702.1 and
396.8 ps in the sets fitted before the bias reference and band step 3 at 5.4 fF. The figures
below are from the model with dll_control under cocotb on these sets (`python3 -m model
--params`), noise seed 1, with `bias_wait` at its default, run on 24 December 2026 at commit
884759a. Each lock time includes the wait of 1.02 µs at 5 GHz and
2.05 µs at 2.5 GHz.

| corner | lock_us_2g5 | lock_us_5g | refresh_worst_spe_ps |
|--------|-------------|------------|----------------------|
| tt     | 3.702       | 1.701      | -0.186               |
| ss     | 3.965       | 1.701      | -0.187               |
| ff     | 3.843       | 1.813      | 0.299                |

Band 3 ends only when the decisions also keep asking for more delay (`band_end_votes`), so a
lock point inside band 3's vctrl_low guard is held in band 3, and the case guard_last_band
checks that lock.

## 6. Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
jitter of a transient is never random jitter. `rj_ps` is therefore an estimate from `.noise`
and simulated impulse sensitivities, and the model bench prints a note line that says so.
`model.noise.estimate(params, folder)` makes it at the 5 GHz lock point of the fitted set,
the band and vctrl that the model's band search picks, with the decks of `benches/noise.py`.
Its kick and `.noise` decks need only that band and vctrl, which the line curves and the
monitor thresholds fix, so they start as soon as the line and monitor block benches have
ended, beside the detector and pump benches. The rest of the estimate waits for the fitted set.

### 6.1 Impulse sensitivity

The kick deck is the loop bench's tuning deck without mismatch, as the line curves of the fit
are. It holds the replica bias, receiver, line and detector of the macro and the eight tap
loads, with the clock from 50 ohm and 20 ps edges, and vctrl held through 1 kOhm. One run
powers the deck up, lets the clock run for 17 cycles and writes its end state. The two runs
below both restart from that state, with every node held for the operating point and three
quiet cycles before the first edge they count, so the power-up is simulated once. A short
kick-free run gives each node's crossing lead on tap 8's rising edge and the node voltages of
the cycle. A second run injects a triangular current pulse of 4 ps base into one node on each
tap 8 edge after settling, at leads spread around that node's crossing. Gamma(u), in s/C, is
the shift of the kicked edge from the kick-free edge divided by the charge, where u is the
kick's lead on the edge.

Successive kicks change sign, because a kick also moves later edges by a few hundredths of a
ps through the bias lines and the buffer's duty loop, and alternate signs keep that remainder
from building up. The edge before the first kick and the three after the last show what is
left, and the details keep it as `untouched_shift_ps`. The stage and conv nodes are kicked
once more at twice the charge, and the details keep the change of Gamma as `linearity`.

| node     | net in the deck           | charge (fC) | kicks |
|----------|---------------------------|-------------|-------|
| receiver | line_p                    | 0.03        | 4     |
| stage    | xline.s4_p                | 0.03        | 9     |
| load_p   | xline.xbuffer8.load_p     | 0.025       | 4     |
| load_n   | xline.xbuffer8.load_n     | 0.025       | 4     |
| fold     | xline.xbuffer8.fold       | 0.025       | 4     |
| conv     | xline.xbuffer8.conv       | 0.025       | 5     |
| drive    | xline.xbuffer8.drive      | 0.05        | 2     |
| tap      | tap8                      | 0.2         | 2     |

The buffer's converter nodes keep a charge from the falling edge before, which moves the
next rising edge almost as much as a kick at the rising edge itself. They are kicked twice
near each of the two edges. The complementary loads of taps 1 to 7 are left out of the deck,
since they hang on buffers that do not drive tap 8, which saves a fifth of its devices.

### 6.2 Sources

At the instant of each kick, the kick-free run's voltages give a bias point. Stage 4, the
receiver or the tap 8 buffer is set there by DC sources on its inputs, and the kicked node
and its neighbours are held by DC sources, so `.noise` gives the node's short-circuit noise
current S(f) in A²/Hz, one-sided, from 1 MHz to 2.5 GHz. The buffer's duty integrator and
its amplifier output are held too, because at a DC point they rail. A fit of
S(f) = W + K/f gives the white level W and the flicker coefficient K.

### 6.3 Jitter of one edge

The code reads these equations, for one node with kicks at leads u, loop bandwidth b, edge
rate f_e = 5 GHz and the band f1 = 1 MHz to f2 = 2.5 GHz.

    sigma_w^2 = share * integral of Gamma(u)^2 * W(u) / 2 du
    share     = [(f2 - f1) - b * (atan(f2 / b) - atan(f1 / b))] / (f_e / 2)
    sigma_f^2 = (integral of Gamma(u) * sqrt(K(u)) du)^2 * ln((f2^2 + b^2) / (f1^2 + b^2)) / 2

W/2 is the two-sided level of the one-sided W. Each edge samples the white noise once, so
its jitter spreads evenly up to half the edge rate, which is the band's top. The loop follows
any delay change below its bandwidth, so every source is weighted by f²/(f² + b²), where
b = 1/(2π·tau) and tau is the model's decay time from a 10 ps step. The integrals are
trapezoids over the kicks' leads.

Stage 4's output stands for all nine stages and both sides of each, 18 nodes, since the two
sides are alike half a cycle apart. The receiver's output counts twice and each buffer node
once. The noise currents of the two sides are taken as independent, which overstates the
share of the tail, whose noise is common to both.

### 6.4 vctrl and bias

The pump's noise current into a held vctrl comes from `.noise` of the pump with its replica
bias, with det_clk high (hold) and low with the decision at 0 (up) and 1 (down), weighted
1/2, 1/4 and 1/4. It integrates on the control capacitor C, and the line turns vctrl into
delay by the fitted curve's slope G.

    S_t(f) = G^2 * S_i(f) / (2 pi f C)^2 * f^2 / (f^2 + b^2)

The replica bias is loaded by ten stages held at stage 4's inputs. Its vbn output noise,
divided by its low-frequency gain from vctrl, is the vctrl change that moves vbn alike. It
reaches the edge through G, the loop's weight and sinc²(f·T), because an edge takes one
period to cross the line and averages the bias over it. The vbp output, taken the same way,
is kept in the details. As in A High-Speed Delay-Locked Loop for RF Applications, section 6.5,
the pump's noise is shaped by the control capacitor and matters little, and the delay
elements set the line's own noise.

### 6.5 Decisions

The model tracks at the lock point for 8192 detector cycles with the detector's measured
noise (`noise_mv_rms` of `detector.characterise`) drawn at each decision. The error record
loses everything below 1 MHz, and its rms is `rj_decision_ps`. The noise turns the loop's
dither into a random walk, so this figure holds both. The details keep the same run without
noise, whose fixed dither is deterministic jitter and is not counted, and the budget's
relation sqrt(0.63 × step × detector noise) for comparison.

### 6.6 Output

`rj_ps` is the root sum of squares of `rj_line_ps` (receiver and stages), `rj_buffer_ps`
(tap 8 buffer), `rj_vctrl_ps` (pump and replica bias) and `rj_decision_ps`. The model bench
prints each as `name = value` and writes them, with the kicks, sources and CPU, under `noise`
in model.json. Note lines say that the figure is an estimate, give the CPU of the noise runs,
and name each budget part over its 0.3 ps and each node whose Gamma changed by over 5 % from
one kick size to twice it. `noise/phase_noise.json` holds the timing PSD of each part, from which
`tools/plot_phase_noise.py` draws `doc/phase_noise.png`. The decisions' PSD is a Welch
estimate of the record, sampled once a detector cycle, so it ends at half that rate.

### 6.7 Figures

The figures below are from the model bench at each corner in the sign-off of 22 December (commit 3fc33f3)
2026, with the kick and `.noise` decks on the schematic and the model fitted to its block
benches. All are over the bar of 0.5 ps, and `doc/failures/random_jitter.md` gives the causes.

| corner | rj_ps | rj_line_ps | rj_buffer_ps | rj_vctrl_ps | rj_decision_ps | noise CPU (s) |
|--------|-------|------------|--------------|-------------|----------------|---------------|
| tt     | 1.984 | 1.441      | 0.809        | 0.936       | 0.574          | 205           |
| ss     | 2.265 | 1.536      | 1.358        | 0.869       | 0.411          | 213           |
| ff     | 1.879 | 1.409      | 0.519        | 0.850       | 0.743          | 211           |

The same runs give the checks below. The loop bandwidth and fine step are the model's at the
lock point, linearity is the change of Gamma from one kick size to twice it, and the
untouched shift is the largest on an edge that no kick owns. The conv node is past 5 % at tt
and ff.

| corner | band, vctrl (V) | bandwidth (MHz) | fine step (ps) | noiseless dither (ps) | budget relation (ps) | linearity stage, conv | untouched (ps) |
|--------|-----------------|-----------------|----------------|-----------------------|----------------------|-----------------------|----------------|
| tt     | 0, 0.306        | 6.2             | 0.73           | 0.50                  | 0.32                 | 1 %, 29 %             | 0.016          |
| ss     | 0, 0.394        | 3.7             | 0.46           | 0.31                  | 0.28                 | 1 %, 7 %              | 0.022          |
| ff     | 1, 0.328        | 9.2             | 1.10           | 0.71                  | 0.37                 | 6 %, 32 %             | 0.008          |
