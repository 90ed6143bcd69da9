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

RESULTS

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
