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
