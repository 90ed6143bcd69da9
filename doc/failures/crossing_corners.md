# Crossing corners

## What failed

`make -j2 crossings` ran the shortest bench of each block once at the four crossings of
`benches/crossings.toml` (run of 21 December, schematic, no mismatch except the detector's seed
7 and the buffer bench's seeds 1 to 3). That run predates the bias reference, and the table
below gives its findings. The receiver, stages and bias (line bench), tap buffer
(buffer bench), detector, pump and divider benches ran at every crossing. Three crossings stop
the line bench, and one stops the monitor bench.

| crossing | line | buffer | detector | pump | monitor | divider |
|---|---|---|---|---|---|---|
| ss_cold (ss, 0.665 V, -40 C, R and C +15 %) | passes, fmin 1.135, fmax 5.738 GHz, overlap 44.5 % | passes | passes | passes | passes | passes |
| ff_hot_low (ff, 0.665 V, 125 C, R and C -15 %) | band 3 reaches 369.1 ps, fmin 2.709 GHz; band 2 stops a 5 GHz clock at vctrl_low | passes | passes | passes | passes | passes |
| ss_fast_passives (ss, 0.665 V, 125 C, R and C -15 %) | band 1 stops a 5 GHz clock at vctrl_low | passes | passes | passes | passes | passes |
| ff_slow_passives (ff, 0.735 V, -40 C, R and C +15 %) | band 2 passes no clock at vctrl_high in the band table search | passes | passes | passes | timestep too small | passes |

## Cause

At ff and 125 C with the low supply the stages' delay range shrinks to a span of 48 % in
band 3, against 67 % at ff (README band table), so the slowest band ends at 369 ps, 8 % short of 400 ps. At the
same crossing and at ss with fast passives, the stage at the vctrl_low threshold runs at a
current where its swing no longer steers the next stage at 5 GHz, the failure already noted
in `line_clock_at_ss.md`. Those cases lie beyond the lock point of the band that holds 5 GHz,
so the loop reaches them only after a band search that overshoots. The ff_slow_passives line
run failed inside the band table's period search rather than at a lock point, and the monitor
bench at the same crossing stopped on the time step at a det_clk edge, as the first monitor
bench did at ff (`monitor_bench_timestep.md`).

## On the present cells

With the bias reference and band step 3 at 5.4 fF the range is worse at two crossings. At
ff_hot_low band 3 falls well short of 400 ps at its vctrl_low threshold, so the low end of the
range is not covered. At ss_fast_passives band 3 falls short of 400 ps at its vctrl_low
threshold, so 2.5 GHz is not covered, and band 1 stops a 5 GHz clock at vctrl_low. The fast
passives raise the reference's current through its resistor and shrink the band capacitors.

## Not fixed

The cases stay listed here and in the datasheet. Covering 2.5 GHz at both crossings needs more
delay in band 3 without losing its overlap with band 2 at ss, which the present four bands
cannot give by a larger step capacitor alone. A fifth band, or a floor on the stage current
below the vctrl window, is the next step.

## Comparator offset over temperature

The detector bench at ss with seed 7 gives an input-referred offset of 12.65 mV at trim 64 at
125 C and 6.86 mV at -40 C (ss_cold), a drift of 5.8 mV, about four trim steps or 2 ps. A
trim set at one end of the range and kept would therefore use the whole static phase error
bar at the other end. The auto-zero refresh every 256 locked detector cycles re-trims long
before the temperature can move, and the logic bench's offset_drift_3mv case and the model's
16 refreshes cover it.
