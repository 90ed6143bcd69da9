# mackerel_phase

mackerel_phase is an eight-phase delay-locked loop that supplies the receive clock of a
four-lane 10 to 20 Gb/s serial macro. It takes one 2.5 to 5.0 GHz CML clock from the
lane-shared PLL and returns eight CMOS taps an eighth of a period apart (25 ps at 5 GHz).
The loop uses a mixing phase detector: an NMOS AND mixer averages tap 8 against the
reference behind a fixed offset delay, a StrongARM comparator with a 7-bit auto-zero trim
decides on each detector clock, and a current pump steps the control voltage. It is a
pre-layout design on the ASAP7 predictive FinFET models at 0.70 V ±5 % and -40 to 125 °C.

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
```

## 2. Results

The figures below are from the schematic (netlists drawn from the xschem cells, with the
0.15 fF wire loads and ideal R and C at the corner's scale). No layout exists yet. Each
table names the run that made it. Rows of the specification that are not met are listed,
with their reasons, in `signoff/pending`.

The line bench (`benches/line.py`) gives the band table at the ends of the usable vctrl
window, 0.36 and 0.82 of vdd, each point at the period that equals the line delay.

| corner | band 0 (ps) | band 1 (ps) | band 2 (ps) | band 3 (ps) | fmin (GHz) | fmax (GHz) | least overlap |
|---|---|---|---|---|---|---|---|
| tt | 159.1 to 258.0 | 214.4 to 374.8 | 312.4 to 531.3 | 387.5 to 669.0 | 1.49 | 6.29 | 39.5 % |
| ss | 214.2 to 318.1 | 283.0 to 448.4 | 418.3 to 652.2 | 534.3 to 834.1 | 1.20 | 4.67 | 18.7 % |
| ff | 115.8 to 194.3 | 155.8 to 270.0 | 219.1 to 380.2 | 275.6 to 484.6 | 2.06 | 8.63 | 44.5 % |

At ss band 0 starts at 214 ps, so 5 GHz is not covered there (fmax 4.67 GHz against 5.0).
The band table must move about 8 % faster before the stages are final; that row is pending.

The loop bench (`benches/loop.py`) at tt finds band 0, trim code 76 and a starting vctrl of
0.2967 V from its block benches with mismatch seed 7, then runs the whole macro on
transistors from tap 8 about 10 ps early.

The closing run (40 detector cycles, 131 ns, about 42 minutes of one core) gave these
figures at tt. The loop slewed from -9.5 ps through zero to +5.9 ps with every decision 1,
so it did not lock within the run; `doc/lock_transient.png` shows it.

| figure | value | limit |
|---|---|---|
| lock_ns | no lock in 131 ns | 250 ns |
| spe_ps | not measured (no lock) | 2 ps |
| duty_error_pct | 16.0 % (tap 8 at 34.0 %) | 3 % |
| power_mw | 3.92 mW | 12 mW |
| track_bw_mhz | 4.4 MHz | 15 MHz |

Duty cycle without mismatch reads 48 to 50 % on the line bench, so the tap duty error comes
with the mismatch draw. The lock and duty rows are open and listed in `signoff/pending`.

## 3. Use

Two commands do all the set-up on a machine with the tools of section 4:

| command | what it does |
|---|---|
| `make` | netlists the schematics, runs the loop bench at the typical corner and writes `doc/lock_transient.png` |
| `make test` | runs the project's tests (pytest) |
| `make line CORNER=ss` | runs the line bench at one corner |
| `make signoff` | runs `signoff run signoff/mackerel_phase.toml` |

Leaf cells are written as `cells/source/<cell>.sp` and drawn into xschem schematics and
symbols (`cells/<cell>.sch`, `cells/<cell>.sym`) by `tools/draw_schematic.py`; the netlists
that every bench simulates are made from the schematics by xschem. The levels above the
leaves are hand-written SPICE in `spice/`.

## 4. Tools

The project needs ngspice 45 with OSDI, xschem, the ASAP7 models under `$PDK_ROOT`, Python
3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off command of this
machine. `signoff run signoff/mackerel_phase.toml` judges every row of the specification,
and its last line is the verdict: only SIGNOFF PASS is signed off. Rows that are not met
yet are listed with their reasons in `signoff/pending`, which CI prints.
