# Convergence of the sign-off settings

Result: FAIL

Written by scripts/convergence.py on 2026-12-20 20:35 UTC at commit c194a10, with core extracted; lna, balun, logen, loopback, bias on the schematic. Every case ran `signoff sim` with the sign-off's options ("reltol=1e-3 method=gear") at each reltol, through scratch configurations in build/records/convergence. The crossings are those of doc/crossed_corners.md.

This is a partial record: cases left out: rx_3g25_slow_cold, rx_3g5_ss_bcs_hot, loopback_slow_cold.

The runs were not repeated for this record: it judges the run folders of an earlier run again, and its date is that of the judgement.

| Case | Corner | Settings | Figure | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 | Finest two | Sign-off less finest | Status |
|---|---|---|---|---|---|---|---|---|---|
| rx_3g5_slow_cold | slow_cold | frf=3.5e+09 | gain_db (dB) | 30.440 | 32.931 | 32.836 | +0.095 | -2.396 | sign-off setting off by 2.4 dB |
| rx_3g5_ff_low_hot | ff_low_hot | frf=3.5e+09 | gain_db (dB) | 29.859 | 29.942 | none |  |  | missing |
| noise_slow_cold | slow_cold | as the deck sets | nf_db (dB) | 8.423 | 8.425 | 8.431 | -0.006 | -0.008 | met |
| noise_slow_cold | slow_cold | as the deck sets | conversion_gain_db (dB) | 28.730 | 28.774 | 28.784 | -0.010 | -0.054 | met |
| quadrature_slow_cold | slow_cold | as the deck sets, no mismatch | error_deg (deg) | 0.042 | 0.042 | 0.041 | +0.001 | +0.001 | met |
| model_receiver_slow_cold | slow_cold | as the deck sets | receiver_gain_db (dB) | 34.756 | 34.795 | 34.804 | -0.010 | -0.048 | met |
| startup_slow_cold | slow_cold | as the deck sets | started (flag) | 1.000 | 1.000 | 1.000 | +0.000 | +0.000 | met |

The limits are 0.1 dB between the finest two levels for every gain, loopback level and the noise estimate, and 0.2 dB (0.1 degree for the quadrature error) between the sign-off's setting and the finest. started must read the same at every level.

Other figures of the same runs, not judged:

| Case | Figure | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 |
|---|---|---|---|---|
| rx_3g5_slow_cold | power_mw | 22.01 | 22.58 | 22.52 |
| rx_3g5_ff_low_hot | power_mw | 38.61 | 38.49 | none |
| noise_slow_cold | tail_ratio | 0.5452 | 0.5438 | 0.5435 |
| quadrature_slow_cold | pulse_width_pct | 29.62 | 29.63 | 29.65 |
| quadrature_slow_cold | skew_ps | 1.492 | 1.503 | 1.5 |
| model_receiver_slow_cold | receiver_tail_ratio | 0.5467 | 0.5438 | 0.5434 |
| startup_slow_cold | tia_i_cm_error_mv | -10.09 | -10.09 | -10.09 |
| startup_slow_cold | tia_q_cm_error_mv | -10.09 | -10.09 | -10.09 |

| Case | reltol | CPU (s) | Wall (s) | Run log |
|---|---|---|---|---|
| rx_3g5_slow_cold | 1e-3 | 279.2 | 279 | build/records/convergence/rx_3g5_slow_cold_reltol_1e-3/spec/rx/slow_cold_frf_3500000000.0/run.log |
| rx_3g5_slow_cold | 1e-4 | 828.0 | 828 | build/records/convergence/rx_3g5_slow_cold_reltol_1e-4/spec/rx/slow_cold_frf_3500000000.0/run.log |
| rx_3g5_slow_cold | 1e-5 | 1607.6 | 1613 | build/records/convergence/rx_3g5_slow_cold_reltol_1e-5/spec/rx/slow_cold_frf_3500000000.0/run.log |
| rx_3g5_ff_low_hot | 1e-3 | 380.9 | 381 | build/records/convergence/rx_3g5_ff_low_hot_reltol_1e-3/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| rx_3g5_ff_low_hot | 1e-4 | 937.0 | 938 | build/records/convergence/rx_3g5_ff_low_hot_reltol_1e-4/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| rx_3g5_ff_low_hot | 1e-5 | none | none | none |
| noise_slow_cold | 1e-3 | 193.0 | 193 | build/records/convergence/noise_slow_cold_reltol_1e-3/spec/noise/slow_cold/run.log |
| noise_slow_cold | 1e-4 | 448.0 | 447 | build/records/convergence/noise_slow_cold_reltol_1e-4/spec/noise/slow_cold/run.log |
| noise_slow_cold | 1e-5 | 873.0 | 874 | build/records/convergence/noise_slow_cold_reltol_1e-5/spec/noise/slow_cold/run.log |
| quadrature_slow_cold | 1e-3 | 46.0 | 47 | build/records/convergence/quadrature_slow_cold_reltol_1e-3/spec/quadrature/slow_cold/run.log |
| quadrature_slow_cold | 1e-4 | 50.0 | 50 | build/records/convergence/quadrature_slow_cold_reltol_1e-4/spec/quadrature/slow_cold/run.log |
| quadrature_slow_cold | 1e-5 | 87.0 | 87 | build/records/convergence/quadrature_slow_cold_reltol_1e-5/spec/quadrature/slow_cold/run.log |
| model_receiver_slow_cold | 1e-3 | 180.0 | 180 | build/records/convergence/model_receiver_slow_cold_reltol_1e-3/spec/model_receiver/slow_cold/run.log |
| model_receiver_slow_cold | 1e-4 | 495.0 | 495 | build/records/convergence/model_receiver_slow_cold_reltol_1e-4/spec/model_receiver/slow_cold/run.log |
| model_receiver_slow_cold | 1e-5 | 828.0 | 828 | build/records/convergence/model_receiver_slow_cold_reltol_1e-5/spec/model_receiver/slow_cold/run.log |
| startup_slow_cold | 1e-3 | 10.0 | 10 | build/records/convergence/startup_slow_cold_reltol_1e-3/spec/startup/slow_cold/run.log |
| startup_slow_cold | 1e-4 | 14.0 | 14 | build/records/convergence/startup_slow_cold_reltol_1e-4/spec/startup/slow_cold/run.log |
| startup_slow_cold | 1e-5 | 14.0 | 14 | build/records/convergence/startup_slow_cold_reltol_1e-5/spec/startup/slow_cold/run.log |

CPU is the whole process tree of each `signoff sim` run, one thread, with at most 4 runs at a time on this machine.

The record supports no setting for the sign-off.

Failures:

- rx_3g5_slow_cold: gain_db sign-off setting off by 2.4 dB
- rx_3g5_ff_low_hot at reltol 1e-5: not run
- rx_3g5_ff_low_hot: no gain_db at reltol 1e-5
