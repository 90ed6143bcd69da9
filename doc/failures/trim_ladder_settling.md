# Trim ladder settling

The logic sets a trim code on a rising det_clk edge and loads `settle_count` with
`settle_cycles` + 1. Each later edge counts the decision held from the edge before, once the
count has reached zero. With the reset value of 1, the first counted decision is the one made
on the second edge after the code, 6.4 ns later at 5 GHz, and a visit counts the decisions of
edges 2 to 9 before it sets the next code on edge 10.

The loop bench's trim decks started every code from rest and read three decisions 9 to 15 ns
after power-up, so the search did not see the ladder as the logic sees it. The trim bench
(`make trim`, seed 7, schematic, 5 GHz) holds codes 64, 32, 64 and 96 for eight det_clk cycles
each on the phase detector behind the macro's tap buffers. It reads the trim gate difference
at each rising det_clk edge, where the comparator starts to integrate, and places the last
crossing of half a step between two edges on an exponential.

The table gives the slowest of the three 32-code steps at each corner, on cores 6 and 7.

| corner | 400 kOhm legs | 160 kOhm legs | logic's wait |
|---|---|---|---|
| tt | 8.69 ns | 3.49 ns | 6.40 ns |
| ss | 11.34 ns | 4.57 ns | 6.40 ns |
| ff | 6.37 ns, from a run of six cycles a code | 2.55 ns | 6.40 ns |

With 400 kOhm legs and 25 fF on each trim gate, the ladder's time constant was about 2 ns at tt
and 2.7 ns at ss. Half a step after a 32-code step takes 4.2 time constants.

Fix: both ladders and both gate dividers are at 0.4 of their former resistance, with the same
ratios and the same 25 fF, so the ladder settles within the wait at every corner. The
`settle_cycles` reset value stays at 1, so auto-zero keeps its length.

The step read at the edges moved from 1.510 to 1.497 mV at tt, from 1.430 to 1.419 mV at ss
and from 1.590 to 1.572 mV at ff, although the ratios are unchanged. The edges read the gates
with the comparator's kickback on them, and the faster ladder leaves a different share of it
at the edge. This was not isolated further.

The logic's retry after no lock sets code 64 again from wherever the search stood, a step of up
to 63 codes. The trim bench now also steps from code 1 to 64 (codes 64, 32, 1, 64, 96, seed 7,
160 kOhm legs, cores 6 and 7). The table gives each corner's slowest 32-code step and the 63-code
step against the same wait.

| corner | 32-code step | 63-code step | logic's wait | CPU |
|---|---|---|---|---|
| tt | 3.49 ns | 4.04 ns | 6.40 ns | 143 s |
| ss | 4.57 ns | 5.30 ns | 6.40 ns | 137 s |
| ff | 2.55 ns | 2.96 ns | 6.40 ns | 147 s |

The ladders' drivers now weigh 2.5 times more against a leg. An operating point at tt without
mismatch reads a step of 1.03 mV from code 63 to 64 against a mean of 1.50 mV from 32 to 96,
where the note on comparator trim steps read 1.31 mV with 400 kOhm legs. The trim stays
monotonic, and the largest step near mid-scale (1.52 mV from 62 to 63) is unchanged, but the
major carry's differential error has grown from 0.13 to 0.31 of a step. Not fixed yet. The
next step is to size each bit leg with its driver's resistance counted in it.

The loop bench's trim search now steps each code from the previous code's end state and reads
the first decision after the wait. The table gives the searched code and the CPU of the trim
search before and after, on cores 6 and 7 at the lock points found on main (seed 7). Before is
main's search from rest with the 400 kOhm ladder, after is the restarted search with the 160
kOhm ladder.

| corner | code before | code after | trim CPU before | trim CPU after |
|---|---|---|---|---|
| tt | 59 | 59 | 159.9 s | 159.9 s |
| ss | 55 | 56 | 154.5 s | 154.7 s |
| ff | 61 | 61 | 167.8 s | 166.4 s |

At ss, code 56 read 2 of 3 ones from rest and reads 0 of 1 after the wait, so the search moves
up through 60, 58 and 57, and the vote splits exactly and keeps 56. The restarted search with the 400 kOhm ladder at tt also
ended at 59, with code 59 reading 0 of 3 where it read 1 of 3 from rest.
