# Convergence of the sign-off settings

Result: FAIL

Written by scripts/convergence.py on 2026-12-20 22:25 UTC at commit 7c72944, with core extracted; lna, balun, logen, loopback, bias on the schematic. Every case ran `signoff sim` with the sign-off's options ("reltol=1e-3 method=gear") at each reltol, through scratch configurations in build/records/convergence. The crossings are those of doc/crossed_corners.md.

This is a partial record: cases left out: loopback_slow_cold.

| Case | Corner | Settings | Figure | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 | Finest two | Sign-off less finest | Status |
|---|---|---|---|---|---|---|---|---|---|
| rx_3g5_slow_cold | slow_cold | frf=3.5e+09 | gain_db (dB) | 31.267 | 33.002 | 32.911 | +0.091 | -1.644 | sign-off setting off by 1.64 dB |
| rx_3g25_slow_cold | slow_cold | frf=3.25e+09 | gain_db (dB) | 34.167 | 34.233 | 34.245 | -0.011 | -0.077 | met |
| rx_3g5_ff_low_hot | ff_low_hot | frf=3.5e+09 | gain_db (dB) | 34.357 | 34.421 | 34.430 | -0.009 | -0.073 | met |
| rx_3g5_ss_bcs_hot | ss_bcs_hot | frf=3.5e+09 | gain_db (dB) | 32.905 | 32.965 | 32.967 | -0.002 | -0.062 | met |
| noise_slow_cold | slow_cold | as the deck sets | nf_db (dB) | 8.244 | 8.246 | 8.253 | -0.007 | -0.009 | met |
| noise_slow_cold | slow_cold | as the deck sets | conversion_gain_db (dB) | 28.637 | 28.670 | 28.681 | -0.011 | -0.044 | met |
| quadrature_slow_cold | slow_cold | as the deck sets, no mismatch | error_deg (deg) | 0.047 | 0.047 | 0.046 | +0.001 | +0.001 | met |
| model_receiver_slow_cold | slow_cold | as the deck sets | receiver_gain_db (dB) | 34.661 | 34.691 | 34.701 | -0.011 | -0.041 | met |
| startup_slow_cold | slow_cold | as the deck sets | started (flag) | 1.000 | 1.000 | 1.000 | +0.000 | +0.000 | met |

The limits are 0.1 dB between the finest two levels for every gain, loopback level and the noise estimate, and 0.2 dB (0.1 degree for the quadrature error) between the sign-off's setting and the finest. started must read the same at every level.

Other figures of the same runs, not judged:

| Case | Figure | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 |
|---|---|---|---|---|
| rx_3g5_slow_cold | power_mw | 22.09 | 22.3 | 22.3 |
| rx_3g25_slow_cold | power_mw | 22.73 | 22.71 | 22.7 |
| rx_3g5_ff_low_hot | power_mw | 38.54 | 38.42 | 38.41 |
| rx_3g5_ss_bcs_hot | power_mw | 32.36 | 32.35 | 32.35 |
| noise_slow_cold | tail_ratio | 0.357 | 0.353 | 0.3526 |
| quadrature_slow_cold | pulse_width_pct | 29.78 | 29.78 | 29.78 |
| quadrature_slow_cold | on_min_pct | 36.9 | 36.9 | 36.88 |
| quadrature_slow_cold | on_max_pct | 39.91 | 39.91 | 39.88 |
| quadrature_slow_cold | skew_ps | 1.49 | 1.491 | 1.49 |
| model_receiver_slow_cold | receiver_tail_ratio | 0.3586 | 0.3531 | 0.3525 |
| startup_slow_cold | tia_i_cm_error_mv | -5.489 | -5.489 | -5.489 |
| startup_slow_cold | tia_q_cm_error_mv | -5.489 | -5.489 | -5.489 |

| Case | reltol | CPU (s) | Wall (s) | Run log |
|---|---|---|---|---|
| rx_3g5_slow_cold | 1e-3 | 161.2 | 161 | build/records/convergence/rx_3g5_slow_cold_reltol_1e-3/spec/rx/slow_cold_frf_3500000000.0/run.log |
| rx_3g5_slow_cold | 1e-4 | 474.2 | 479 | build/records/convergence/rx_3g5_slow_cold_reltol_1e-4/spec/rx/slow_cold_frf_3500000000.0/run.log |
| rx_3g5_slow_cold | 1e-5 | 845.3 | 854 | build/records/convergence/rx_3g5_slow_cold_reltol_1e-5/spec/rx/slow_cold_frf_3500000000.0/run.log |
| rx_3g25_slow_cold | 1e-3 | 174.8 | 176 | build/records/convergence/rx_3g25_slow_cold_reltol_1e-3/spec/rx/slow_cold_frf_3250000000.0/run.log |
| rx_3g25_slow_cold | 1e-4 | 483.9 | 484 | build/records/convergence/rx_3g25_slow_cold_reltol_1e-4/spec/rx/slow_cold_frf_3250000000.0/run.log |
| rx_3g25_slow_cold | 1e-5 | 912.1 | 920 | build/records/convergence/rx_3g25_slow_cold_reltol_1e-5/spec/rx/slow_cold_frf_3250000000.0/run.log |
| rx_3g5_ff_low_hot | 1e-3 | 228.9 | 230 | build/records/convergence/rx_3g5_ff_low_hot_reltol_1e-3/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| rx_3g5_ff_low_hot | 1e-4 | 566.7 | 568 | build/records/convergence/rx_3g5_ff_low_hot_reltol_1e-4/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| rx_3g5_ff_low_hot | 1e-5 | 989.5 | 997 | build/records/convergence/rx_3g5_ff_low_hot_reltol_1e-5/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| rx_3g5_ss_bcs_hot | 1e-3 | 181.7 | 183 | build/records/convergence/rx_3g5_ss_bcs_hot_reltol_1e-3/spec/rx/ss_bcs_hot_frf_3500000000.0/run.log |
| rx_3g5_ss_bcs_hot | 1e-4 | 475.5 | 476 | build/records/convergence/rx_3g5_ss_bcs_hot_reltol_1e-4/spec/rx/ss_bcs_hot_frf_3500000000.0/run.log |
| rx_3g5_ss_bcs_hot | 1e-5 | 815.7 | 824 | build/records/convergence/rx_3g5_ss_bcs_hot_reltol_1e-5/spec/rx/ss_bcs_hot_frf_3500000000.0/run.log |
| noise_slow_cold | 1e-3 | 183.8 | 185 | build/records/convergence/noise_slow_cold_reltol_1e-3/spec/noise/slow_cold/run.log |
| noise_slow_cold | 1e-4 | 403.8 | 405 | build/records/convergence/noise_slow_cold_reltol_1e-4/spec/noise/slow_cold/run.log |
| noise_slow_cold | 1e-5 | 721.6 | 730 | build/records/convergence/noise_slow_cold_reltol_1e-5/spec/noise/slow_cold/run.log |
| quadrature_slow_cold | 1e-3 | 44.2 | 45 | build/records/convergence/quadrature_slow_cold_reltol_1e-3/spec/quadrature/slow_cold/run.log |
| quadrature_slow_cold | 1e-4 | 45.5 | 46 | build/records/convergence/quadrature_slow_cold_reltol_1e-4/spec/quadrature/slow_cold/run.log |
| quadrature_slow_cold | 1e-5 | 88.3 | 90 | build/records/convergence/quadrature_slow_cold_reltol_1e-5/spec/quadrature/slow_cold/run.log |
| model_receiver_slow_cold | 1e-3 | 123.5 | 124 | build/records/convergence/model_receiver_slow_cold_reltol_1e-3/spec/model_receiver/slow_cold/run.log |
| model_receiver_slow_cold | 1e-4 | 371.6 | 373 | build/records/convergence/model_receiver_slow_cold_reltol_1e-4/spec/model_receiver/slow_cold/run.log |
| model_receiver_slow_cold | 1e-5 | 713.6 | 721 | build/records/convergence/model_receiver_slow_cold_reltol_1e-5/spec/model_receiver/slow_cold/run.log |
| startup_slow_cold | 1e-3 | 12.3 | 13 | build/records/convergence/startup_slow_cold_reltol_1e-3/spec/startup/slow_cold/run.log |
| startup_slow_cold | 1e-4 | 11.3 | 11 | build/records/convergence/startup_slow_cold_reltol_1e-4/spec/startup/slow_cold/run.log |
| startup_slow_cold | 1e-5 | 13.3 | 16 | build/records/convergence/startup_slow_cold_reltol_1e-5/spec/startup/slow_cold/run.log |

CPU is the whole process tree of each `signoff sim` run, one thread, with at most 7 runs at a time on this machine.

The record supports reltol 1e-4 with "method=gear" for the sign-off, which runs at reltol 1e-3.

Failures:

- rx_3g5_slow_cold: gain_db sign-off setting off by 1.64 dB
