# Crossed corners

Result: FAIL

Written by scripts/crossings.py on 2026-12-21 03:53 UTC at commit 3eaaea3, with core extracted; lna, balun, logen, loopback, bias on the schematic. Every run is `signoff sim` with the sign-off's options ("reltol=1e-3 method=gear") through the scratch configuration build/records/crossings/crossings.toml, which adds the crossings of doc/crossed_corners.md as corners. The dc bench runs on the core's schematic, whose inner nets it probes.

| Crossing | Process | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ff_low_hot | ff | bcs | 1.08 | 85 |
| ss_high_cold | ss | wcs | 1.32 | -20 |
| sf | sf | typical | 1.2 | 27 |
| fs | fs | typical | 1.2 | 27 |
| ss_bcs_hot | ss | bcs | 1.08 | 85 |
| ss_bcs_cold | ss | bcs | 1.08 | -20 |
| ff_wcs_cold | ff | wcs | 1.32 | -20 |
| ff_wcs_hot | ff | wcs | 1.32 | 85 |

| Crossing | Bench | Settings | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|---|---|
| ff_low_hot | rx | frf=1.75e+09 | gain_db | 35.74 | at least 30 | gain_1g75, plan margin | met |
| ff_low_hot | rx | frf=3.5e+09 | gain_db | 33.55 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.02958 | at most 3 | quadrature | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 35.61 | at least 20 | lo_pulse_width | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | on_min_pct | 37.76 | at least 22 | lo_on_time_min, plan margin | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | on_max_pct | 38.27 | at most 28 | lo_on_time_max, plan margin | missed |
| ff_low_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_low_hot | lna_loop | as the deck sets | phase_margin_deg | 75.54 | at least 45 | lna_stability | met |
| ff_low_hot | tia_loop | as the deck sets | phase_margin_deg | 54.26 | at least 45 | tia_stability | met |
| ff_low_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 52.64 | at least 45 | tia_cm_stability | met |
| ff_low_hot | tia_loop | as the deck sets | bandwidth_mhz | 53.43 | at least 20 | tia_bandwidth | met |
| ff_low_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_low_hot | s11 | as the deck sets | s11_db | -11.94 | at most -10 | s11 | met |
| ss_high_cold | rx | frf=1.75e+09 | gain_db | 38.06 | at least 30 | gain_1g75, plan margin | met |
| ss_high_cold | rx | frf=3.5e+09 | gain_db | 36.4 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.09622 | at most 3 | quadrature | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 36.76 | at least 20 | lo_pulse_width | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | on_min_pct | 37.45 | at least 22 | lo_on_time_min, plan margin | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | on_max_pct | 37.81 | at most 28 | lo_on_time_max, plan margin | missed |
| ss_high_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_high_cold | lna_loop | as the deck sets | phase_margin_deg | 65.34 | at least 45 | lna_stability | met |
| ss_high_cold | tia_loop | as the deck sets | phase_margin_deg | 62.3 | at least 45 | tia_stability | met |
| ss_high_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 65.01 | at least 45 | tia_cm_stability | met |
| ss_high_cold | tia_loop | as the deck sets | bandwidth_mhz | 35.32 | at least 20 | tia_bandwidth | met |
| ss_high_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_high_cold | s11 | as the deck sets | s11_db | -12.06 | at most -10 | s11 | met |
| sf | rx | frf=1.75e+09 | gain_db | 37.51 | at least 30 | gain_1g75, plan margin | met |
| sf | rx | frf=3.5e+09 | gain_db | 35.66 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| sf | quadrature | as the deck sets, no mismatch | error_deg | 0.1045 | at most 3 | quadrature | met |
| sf | quadrature | as the deck sets, no mismatch | pulse_width_pct | 37.61 | at least 20 | lo_pulse_width | met |
| sf | quadrature | as the deck sets, no mismatch | on_min_pct | 38.72 | at least 22 | lo_on_time_min, plan margin | met |
| sf | quadrature | as the deck sets, no mismatch | on_max_pct | 39.23 | at most 28 | lo_on_time_max, plan margin | missed |
| sf | dc | as the deck sets | 43 figures |  |  |  | ran |
| sf | lna_loop | as the deck sets | phase_margin_deg | 71.04 | at least 45 | lna_stability | met |
| sf | tia_loop | as the deck sets | phase_margin_deg | 59.41 | at least 45 | tia_stability | met |
| sf | tia_loop | as the deck sets | cm_phase_margin_deg | 59.87 | at least 45 | tia_cm_stability | met |
| sf | tia_loop | as the deck sets | bandwidth_mhz | 43.31 | at least 20 | tia_bandwidth | met |
| sf | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| sf | s11 | as the deck sets | s11_db | -12.28 | at most -10 | s11 | met |
| fs | rx | frf=1.75e+09 | gain_db | 37.36 | at least 30 | gain_1g75, plan margin | met |
| fs | rx | frf=3.5e+09 | gain_db | 35.78 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| fs | quadrature | as the deck sets, no mismatch | error_deg | 0.009311 | at most 3 | quadrature | met |
| fs | quadrature | as the deck sets, no mismatch | pulse_width_pct | 34.56 | at least 20 | lo_pulse_width | met |
| fs | quadrature | as the deck sets, no mismatch | on_min_pct | 35.71 | at least 22 | lo_on_time_min, plan margin | met |
| fs | quadrature | as the deck sets, no mismatch | on_max_pct | 36.12 | at most 28 | lo_on_time_max, plan margin | missed |
| fs | dc | as the deck sets | 43 figures |  |  |  | ran |
| fs | lna_loop | as the deck sets | phase_margin_deg | 70.07 | at least 45 | lna_stability | met |
| fs | tia_loop | as the deck sets | phase_margin_deg | 58.48 | at least 45 | tia_stability | met |
| fs | tia_loop | as the deck sets | cm_phase_margin_deg | 59.31 | at least 45 | tia_cm_stability | met |
| fs | tia_loop | as the deck sets | bandwidth_mhz | 43.92 | at least 20 | tia_bandwidth | met |
| fs | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| fs | s11 | as the deck sets | s11_db | -11.95 | at most -10 | s11 | met |
| ss_bcs_hot | rx | frf=1.75e+09 | gain_db | 34.04 | at least 30 | gain_1g75, plan margin | met |
| ss_bcs_hot | rx | frf=3.5e+09 | gain_db | 31.89 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | error_deg | 1.194 | at most 3 | quadrature | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 31.91 | at least 20 | lo_pulse_width | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | on_min_pct | 29.46 | at least 22 | lo_on_time_min, plan margin | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | on_max_pct | 36.2 | at most 28 | lo_on_time_max, plan margin | missed |
| ss_bcs_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_bcs_hot | lna_loop | as the deck sets | phase_margin_deg | 76.12 | at least 45 | lna_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | phase_margin_deg | 53.74 | at least 45 | tia_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 53.99 | at least 45 | tia_cm_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | bandwidth_mhz | 52.42 | at least 20 | tia_bandwidth | met |
| ss_bcs_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_bcs_hot | s11 | as the deck sets | s11_db | -11.8 | at most -10 | s11 | met |
| ss_bcs_cold | rx | frf=1.75e+09 | gain_db | 34.22 | at least 30 | gain_1g75, plan margin | met |
| ss_bcs_cold | rx | frf=3.5e+09 | gain_db | 32.02 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.2929 | at most 3 | quadrature | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 37.7 | at least 20 | lo_pulse_width | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | on_min_pct | 35.09 | at least 22 | lo_on_time_min, plan margin | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | on_max_pct | 36.82 | at most 28 | lo_on_time_max, plan margin | missed |
| ss_bcs_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_bcs_cold | lna_loop | as the deck sets | phase_margin_deg | 70.54 | at least 45 | lna_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | phase_margin_deg | 56.06 | at least 45 | tia_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 54.98 | at least 45 | tia_cm_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | bandwidth_mhz | 54.72 | at least 20 | tia_bandwidth | met |
| ss_bcs_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_bcs_cold | s11 | as the deck sets | s11_db | -12.73 | at most -10 | s11 | met |
| ff_wcs_cold | rx | frf=1.75e+09 | gain_db | 39.3 | at least 30 | gain_1g75, plan margin | met |
| ff_wcs_cold | rx | frf=3.5e+09 | gain_db | 37.88 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.119 | at most 3 | quadrature | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 31.7 | at least 20 | lo_pulse_width | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | on_min_pct | 32.94 | at least 22 | lo_on_time_min, plan margin | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | on_max_pct | 33.2 | at most 28 | lo_on_time_max, plan margin | missed |
| ff_wcs_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_wcs_cold | lna_loop | as the deck sets | phase_margin_deg | 64.5 | at least 45 | lna_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | phase_margin_deg | 62.48 | at least 45 | tia_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 64.95 | at least 45 | tia_cm_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | bandwidth_mhz | 35.14 | at least 20 | tia_bandwidth | met |
| ff_wcs_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_wcs_cold | s11 | as the deck sets | s11_db | -12.14 | at most -10 | s11 | met |
| ff_wcs_hot | rx | frf=1.75e+09 | gain_db | 40.09 | at least 30 | gain_1g75, plan margin | met |
| ff_wcs_hot | rx | frf=3.5e+09 | gain_db | 38.52 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.1124 | at most 3 | quadrature | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 32.83 | at least 20 | lo_pulse_width | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | on_min_pct | 35.17 | at least 22 | lo_on_time_min, plan margin | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | on_max_pct | 35.5 | at most 28 | lo_on_time_max, plan margin | missed |
| ff_wcs_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_wcs_hot | lna_loop | as the deck sets | phase_margin_deg | 71.73 | at least 45 | lna_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | phase_margin_deg | 60.91 | at least 45 | tia_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 62.38 | at least 45 | tia_cm_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | bandwidth_mhz | 35.43 | at least 20 | tia_bandwidth | met |
| ff_wcs_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_wcs_hot | s11 | as the deck sets | s11_db | -11.19 | at most -10 | s11 | met |

The limits are the rows of signoff/jujra.toml and its locked file that hold at every corner (stretch rows and rows kept to some corners left out), with the quadrature error held without mismatch, and the plan's margins: 31 dB at 3.5 GHz, and every LO pulse on for 22 to 28% of the period at the switch turn-on level.

| Run | CPU (s) | Wall (s) | Run log |
|---|---|---|---|
| rx_1g75 at ff_low_hot | 129.9 | 130 | build/records/crossings/ff_low_hot_rx_1g75/spec/rx/ff_low_hot_frf_1750000000.0/run.log |
| rx_3g5 at ff_low_hot | 120.1 | 120 | build/records/crossings/ff_low_hot_rx_3g5/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| quadrature at ff_low_hot | 45.0 | 45 | build/records/crossings/ff_low_hot_quadrature/spec/quadrature/ff_low_hot/run.log |
| dc at ff_low_hot | 3.7 | 4 | build/records/crossings/ff_low_hot_dc/spec/dc/ff_low_hot/run.log |
| lna_loop at ff_low_hot | 6.3 | 6 | build/records/crossings/ff_low_hot_lna_loop/spec/lna_loop/ff_low_hot/run.log |
| tia_loop at ff_low_hot | 12.7 | 13 | build/records/crossings/ff_low_hot_tia_loop/spec/tia_loop/ff_low_hot/run.log |
| startup at ff_low_hot | 11.0 | 11 | build/records/crossings/ff_low_hot_startup/spec/startup/ff_low_hot/run.log |
| s11 at ff_low_hot | 12.8 | 13 | build/records/crossings/ff_low_hot_s11/spec/s11/ff_low_hot/run.log |
| rx_1g75 at ss_high_cold | 164.8 | 165 | build/records/crossings/ss_high_cold_rx_1g75/spec/rx/ss_high_cold_frf_1750000000.0/run.log |
| rx_3g5 at ss_high_cold | 156.1 | 156 | build/records/crossings/ss_high_cold_rx_3g5/spec/rx/ss_high_cold_frf_3500000000.0/run.log |
| quadrature at ss_high_cold | 45.6 | 46 | build/records/crossings/ss_high_cold_quadrature/spec/quadrature/ss_high_cold/run.log |
| dc at ss_high_cold | 10.9 | 11 | build/records/crossings/ss_high_cold_dc/spec/dc/ss_high_cold/run.log |
| lna_loop at ss_high_cold | 6.4 | 7 | build/records/crossings/ss_high_cold_lna_loop/spec/lna_loop/ss_high_cold/run.log |
| tia_loop at ss_high_cold | 12.8 | 13 | build/records/crossings/ss_high_cold_tia_loop/spec/tia_loop/ss_high_cold/run.log |
| startup at ss_high_cold | 11.7 | 12 | build/records/crossings/ss_high_cold_startup/spec/startup/ss_high_cold/run.log |
| s11 at ss_high_cold | 13.9 | 14 | build/records/crossings/ss_high_cold_s11/spec/s11/ss_high_cold/run.log |
| rx_1g75 at sf | 150.3 | 151 | build/records/crossings/sf_rx_1g75/spec/rx/sf_frf_1750000000.0/run.log |
| rx_3g5 at sf | 134.6 | 135 | build/records/crossings/sf_rx_3g5/spec/rx/sf_frf_3500000000.0/run.log |
| quadrature at sf | 42.3 | 42 | build/records/crossings/sf_quadrature/spec/quadrature/sf/run.log |
| dc at sf | 4.3 | 4 | build/records/crossings/sf_dc/spec/dc/sf/run.log |
| lna_loop at sf | 6.4 | 6 | build/records/crossings/sf_lna_loop/spec/lna_loop/sf/run.log |
| tia_loop at sf | 12.9 | 13 | build/records/crossings/sf_tia_loop/spec/tia_loop/sf/run.log |
| startup at sf | 10.7 | 11 | build/records/crossings/sf_startup/spec/startup/sf/run.log |
| s11 at sf | 15.4 | 15 | build/records/crossings/sf_s11/spec/s11/sf/run.log |
| rx_1g75 at fs | 140.2 | 140 | build/records/crossings/fs_rx_1g75/spec/rx/fs_frf_1750000000.0/run.log |
| rx_3g5 at fs | 125.3 | 125 | build/records/crossings/fs_rx_3g5/spec/rx/fs_frf_3500000000.0/run.log |
| quadrature at fs | 42.7 | 43 | build/records/crossings/fs_quadrature/spec/quadrature/fs/run.log |
| dc at fs | 21.6 | 22 | build/records/crossings/fs_dc/spec/dc/fs/run.log |
| lna_loop at fs | 8.5 | 9 | build/records/crossings/fs_lna_loop/spec/lna_loop/fs/run.log |
| tia_loop at fs | 12.7 | 13 | build/records/crossings/fs_tia_loop/spec/tia_loop/fs/run.log |
| startup at fs | 12.5 | 13 | build/records/crossings/fs_startup/spec/startup/fs/run.log |
| s11 at fs | 15.8 | 16 | build/records/crossings/fs_s11/spec/s11/fs/run.log |
| rx_1g75 at ss_bcs_hot | 118.2 | 118 | build/records/crossings/ss_bcs_hot_rx_1g75/spec/rx/ss_bcs_hot_frf_1750000000.0/run.log |
| rx_3g5 at ss_bcs_hot | 109.8 | 110 | build/records/crossings/ss_bcs_hot_rx_3g5/spec/rx/ss_bcs_hot_frf_3500000000.0/run.log |
| quadrature at ss_bcs_hot | 38.9 | 39 | build/records/crossings/ss_bcs_hot_quadrature/spec/quadrature/ss_bcs_hot/run.log |
| dc at ss_bcs_hot | 3.6 | 4 | build/records/crossings/ss_bcs_hot_dc/spec/dc/ss_bcs_hot/run.log |
| lna_loop at ss_bcs_hot | 6.3 | 6 | build/records/crossings/ss_bcs_hot_lna_loop/spec/lna_loop/ss_bcs_hot/run.log |
| tia_loop at ss_bcs_hot | 12.9 | 13 | build/records/crossings/ss_bcs_hot_tia_loop/spec/tia_loop/ss_bcs_hot/run.log |
| startup at ss_bcs_hot | 11.1 | 11 | build/records/crossings/ss_bcs_hot_startup/spec/startup/ss_bcs_hot/run.log |
| s11 at ss_bcs_hot | 12.4 | 13 | build/records/crossings/ss_bcs_hot_s11/spec/s11/ss_bcs_hot/run.log |
| rx_1g75 at ss_bcs_cold | 105.5 | 106 | build/records/crossings/ss_bcs_cold_rx_1g75/spec/rx/ss_bcs_cold_frf_1750000000.0/run.log |
| rx_3g5 at ss_bcs_cold | 117.7 | 118 | build/records/crossings/ss_bcs_cold_rx_3g5/spec/rx/ss_bcs_cold_frf_3500000000.0/run.log |
| quadrature at ss_bcs_cold | 37.9 | 38 | build/records/crossings/ss_bcs_cold_quadrature/spec/quadrature/ss_bcs_cold/run.log |
| dc at ss_bcs_cold | 2.8 | 3 | build/records/crossings/ss_bcs_cold_dc/spec/dc/ss_bcs_cold/run.log |
| lna_loop at ss_bcs_cold | 5.3 | 5 | build/records/crossings/ss_bcs_cold_lna_loop/spec/lna_loop/ss_bcs_cold/run.log |
| tia_loop at ss_bcs_cold | 13.5 | 14 | build/records/crossings/ss_bcs_cold_tia_loop/spec/tia_loop/ss_bcs_cold/run.log |
| startup at ss_bcs_cold | 9.0 | 9 | build/records/crossings/ss_bcs_cold_startup/spec/startup/ss_bcs_cold/run.log |
| s11 at ss_bcs_cold | 9.1 | 9 | build/records/crossings/ss_bcs_cold_s11/spec/s11/ss_bcs_cold/run.log |
| rx_1g75 at ff_wcs_cold | 223.3 | 224 | build/records/crossings/ff_wcs_cold_rx_1g75/spec/rx/ff_wcs_cold_frf_1750000000.0/run.log |
| rx_3g5 at ff_wcs_cold | 232.6 | 233 | build/records/crossings/ff_wcs_cold_rx_3g5/spec/rx/ff_wcs_cold_frf_3500000000.0/run.log |
| quadrature at ff_wcs_cold | 47.7 | 48 | build/records/crossings/ff_wcs_cold_quadrature/spec/quadrature/ff_wcs_cold/run.log |
| dc at ff_wcs_cold | 12.4 | 12 | build/records/crossings/ff_wcs_cold_dc/spec/dc/ff_wcs_cold/run.log |
| lna_loop at ff_wcs_cold | 4.9 | 5 | build/records/crossings/ff_wcs_cold_lna_loop/spec/lna_loop/ff_wcs_cold/run.log |
| tia_loop at ff_wcs_cold | 111.9 | 112 | build/records/crossings/ff_wcs_cold_tia_loop/spec/tia_loop/ff_wcs_cold/run.log |
| startup at ff_wcs_cold | 12.1 | 12 | build/records/crossings/ff_wcs_cold_startup/spec/startup/ff_wcs_cold/run.log |
| s11 at ff_wcs_cold | 16.4 | 17 | build/records/crossings/ff_wcs_cold_s11/spec/s11/ff_wcs_cold/run.log |
| rx_1g75 at ff_wcs_hot | 188.7 | 189 | build/records/crossings/ff_wcs_hot_rx_1g75/spec/rx/ff_wcs_hot_frf_1750000000.0/run.log |
| rx_3g5 at ff_wcs_hot | 187.7 | 188 | build/records/crossings/ff_wcs_hot_rx_3g5/spec/rx/ff_wcs_hot_frf_3500000000.0/run.log |
| quadrature at ff_wcs_hot | 51.4 | 52 | build/records/crossings/ff_wcs_hot_quadrature/spec/quadrature/ff_wcs_hot/run.log |
| dc at ff_wcs_hot | 4.8 | 5 | build/records/crossings/ff_wcs_hot_dc/spec/dc/ff_wcs_hot/run.log |
| lna_loop at ff_wcs_hot | 6.0 | 6 | build/records/crossings/ff_wcs_hot_lna_loop/spec/lna_loop/ff_wcs_hot/run.log |
| tia_loop at ff_wcs_hot | 14.2 | 14 | build/records/crossings/ff_wcs_hot_tia_loop/spec/tia_loop/ff_wcs_hot/run.log |
| startup at ff_wcs_hot | 12.0 | 12 | build/records/crossings/ff_wcs_hot_startup/spec/startup/ff_wcs_hot/run.log |
| s11 at ff_wcs_hot | 16.6 | 17 | build/records/crossings/ff_wcs_hot_s11/spec/s11/ff_wcs_hot/run.log |

CPU is the whole process tree of each `signoff sim` run, one thread, with at most 7 runs at a time on this machine.

8 checks failed or were missed.
