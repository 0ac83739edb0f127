# Crossed corners

Result: FAIL

Written by scripts/crossings.py on 2026-12-20 22:08 UTC at commit fd12c25, with core extracted; lna, balun, logen, loopback, bias on the schematic. Every run is `signoff sim` with the sign-off's options ("reltol=1e-3 method=gear") through the scratch configuration build/records/crossings/crossings.toml, which adds the crossings of doc/crossed_corners.md as corners. The dc bench runs on the core's schematic, whose inner nets it probes.

The runs were not repeated for this record: it judges the run folders of an earlier run again, and its date is that of the judgement.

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
| ff_low_hot | rx | frf=1.75e+09 | gain_db | 36.02 | at least 30 | gain_1g75, plan margin | met |
| ff_low_hot | rx | frf=3.5e+09 | gain_db | 34.36 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.07716 | at most 3 | quadrature | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 30.21 | at least 20 | lo_pulse_width | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | on_min_pct | 36.04 | at least 22 | lo_on_time_min, plan margin | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | on_max_pct | 36.49 | at most 28 | lo_on_time_max, plan margin | missed |
| ff_low_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_low_hot | lna_loop | as the deck sets | phase_margin_deg | 75.54 | at least 45 | lna_stability | met |
| ff_low_hot | tia_loop | as the deck sets | phase_margin_deg | 55.3 | at least 45 | tia_stability | met |
| ff_low_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 51.64 | at least 45 | tia_cm_stability | met |
| ff_low_hot | tia_loop | as the deck sets | bandwidth_mhz | 49.15 | at least 20 | tia_bandwidth | met |
| ff_low_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_low_hot | s11 | as the deck sets | s11_db | -11.94 | at most -10 | s11 | met |
| ss_high_cold | rx | frf=1.75e+09 | gain_db | 38.15 | at least 30 | gain_1g75, plan margin | met |
| ss_high_cold | rx | frf=3.5e+09 | gain_db | 36.7 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.1158 | at most 3 | quadrature | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 30.9 | at least 20 | lo_pulse_width | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | on_min_pct | 35.48 | at least 22 | lo_on_time_min, plan margin | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | on_max_pct | 36.04 | at most 28 | lo_on_time_max, plan margin | missed |
| ss_high_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_high_cold | lna_loop | as the deck sets | phase_margin_deg | 65.34 | at least 45 | lna_stability | met |
| ss_high_cold | tia_loop | as the deck sets | phase_margin_deg | 66.04 | at least 45 | tia_stability | met |
| ss_high_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 63.63 | at least 45 | tia_cm_stability | met |
| ss_high_cold | tia_loop | as the deck sets | bandwidth_mhz | 34.69 | at least 20 | tia_bandwidth | met |
| ss_high_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_high_cold | s11 | as the deck sets | s11_db | -12.06 | at most -10 | s11 | met |
| sf | rx | frf=1.75e+09 | gain_db | 37.7 | at least 30 | gain_1g75, plan margin | met |
| sf | rx | frf=3.5e+09 | gain_db | 36.24 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| sf | quadrature | as the deck sets, no mismatch | error_deg | 0.09969 | at most 3 | quadrature | met |
| sf | quadrature | as the deck sets, no mismatch | pulse_width_pct | 31.83 | at least 20 | lo_pulse_width | met |
| sf | quadrature | as the deck sets, no mismatch | on_min_pct | 36.62 | at least 22 | lo_on_time_min, plan margin | met |
| sf | quadrature | as the deck sets, no mismatch | on_max_pct | 37.16 | at most 28 | lo_on_time_max, plan margin | missed |
| sf | dc | as the deck sets | 43 figures |  |  |  | ran |
| sf | lna_loop | as the deck sets | phase_margin_deg | 71.04 | at least 45 | lna_stability | met |
| sf | tia_loop | as the deck sets | phase_margin_deg | 61.19 | at least 45 | tia_stability | met |
| sf | tia_loop | as the deck sets | cm_phase_margin_deg | 58.68 | at least 45 | tia_cm_stability | met |
| sf | tia_loop | as the deck sets | bandwidth_mhz | 41.2 | at least 20 | tia_bandwidth | met |
| sf | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| sf | s11 | as the deck sets | s11_db | -12.28 | at most -10 | s11 | met |
| fs | rx | frf=1.75e+09 | gain_db | 37.46 | at least 30 | gain_1g75, plan margin | met |
| fs | rx | frf=3.5e+09 | gain_db | 36.15 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| fs | quadrature | as the deck sets, no mismatch | error_deg | 0.1016 | at most 3 | quadrature | met |
| fs | quadrature | as the deck sets, no mismatch | pulse_width_pct | 29.41 | at least 20 | lo_pulse_width | met |
| fs | quadrature | as the deck sets, no mismatch | on_min_pct | 34.55 | at least 22 | lo_on_time_min, plan margin | met |
| fs | quadrature | as the deck sets, no mismatch | on_max_pct | 35.07 | at most 28 | lo_on_time_max, plan margin | missed |
| fs | dc | as the deck sets | run |  |  |  | failed: signoff sim exit 1 |
| fs | lna_loop | as the deck sets | phase_margin_deg | 70.07 | at least 45 | lna_stability | met |
| fs | tia_loop | as the deck sets | phase_margin_deg | 60.48 | at least 45 | tia_stability | met |
| fs | tia_loop | as the deck sets | cm_phase_margin_deg | 58.15 | at least 45 | tia_cm_stability | met |
| fs | tia_loop | as the deck sets | bandwidth_mhz | 41.67 | at least 20 | tia_bandwidth | met |
| fs | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| fs | s11 | as the deck sets | s11_db | -11.95 | at most -10 | s11 | met |
| ss_bcs_hot | rx | frf=1.75e+09 | gain_db | 34.68 | at least 30 | gain_1g75, plan margin | met |
| ss_bcs_hot | rx | frf=3.5e+09 | gain_db | 32.9 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.0122 | at most 3 | quadrature | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 19.66 | at least 20 | lo_pulse_width | missed |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | on_min_pct | 15.98 | at least 22 | lo_on_time_min, plan margin | missed |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | on_max_pct | 25.57 | at most 28 | lo_on_time_max, plan margin | met |
| ss_bcs_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_bcs_hot | lna_loop | as the deck sets | phase_margin_deg | 76.12 | at least 45 | lna_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | phase_margin_deg | 54.45 | at least 45 | tia_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 53.27 | at least 45 | tia_cm_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | bandwidth_mhz | 48 | at least 20 | tia_bandwidth | met |
| ss_bcs_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_bcs_hot | s11 | as the deck sets | s11_db | -11.8 | at most -10 | s11 | met |
| ss_bcs_cold | rx | frf=1.75e+09 | gain_db | 34.37 | at least 30 | gain_1g75, plan margin | met |
| ss_bcs_cold | rx | frf=3.5e+09 | gain_db | 32.53 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.05665 | at most 3 | quadrature | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 29.58 | at least 20 | lo_pulse_width | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | on_min_pct | 33.27 | at least 22 | lo_on_time_min, plan margin | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | on_max_pct | 34.47 | at most 28 | lo_on_time_max, plan margin | missed |
| ss_bcs_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_bcs_cold | lna_loop | as the deck sets | phase_margin_deg | 70.54 | at least 45 | lna_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | phase_margin_deg | 57.93 | at least 45 | tia_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 54.04 | at least 45 | tia_cm_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | bandwidth_mhz | 50.95 | at least 20 | tia_bandwidth | met |
| ss_bcs_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_bcs_cold | s11 | as the deck sets | s11_db | -12.73 | at most -10 | s11 | met |
| ff_wcs_cold | rx | frf=1.75e+09 | gain_db | 39.35 | at least 30 | gain_1g75, plan margin | met |
| ff_wcs_cold | rx | frf=3.5e+09 | gain_db | 38.09 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.09511 | at most 3 | quadrature | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 28.09 | at least 20 | lo_pulse_width | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | on_min_pct | 32.08 | at least 22 | lo_on_time_min, plan margin | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | on_max_pct | 32.34 | at most 28 | lo_on_time_max, plan margin | missed |
| ff_wcs_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_wcs_cold | lna_loop | as the deck sets | phase_margin_deg | 64.5 | at least 45 | lna_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | phase_margin_deg | 65.69 | at least 45 | tia_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 63.03 | at least 45 | tia_cm_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | bandwidth_mhz | 34.79 | at least 20 | tia_bandwidth | met |
| ff_wcs_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_wcs_cold | s11 | as the deck sets | s11_db | -12.14 | at most -10 | s11 | met |
| ff_wcs_hot | rx | frf=1.75e+09 | gain_db | 40.31 | at least 30 | gain_1g75, plan margin | met |
| ff_wcs_hot | rx | frf=3.5e+09 | gain_db | 39 | at least 31 | gain_3g5, gain_3g5_margin, plan margin | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.1012 | at most 3 | quadrature | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 28.64 | at least 20 | lo_pulse_width | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | on_min_pct | 34.13 | at least 22 | lo_on_time_min, plan margin | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | on_max_pct | 34.64 | at most 28 | lo_on_time_max, plan margin | missed |
| ff_wcs_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_wcs_hot | lna_loop | as the deck sets | phase_margin_deg | 71.73 | at least 45 | lna_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | phase_margin_deg | 62.35 | at least 45 | tia_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 61.06 | at least 45 | tia_cm_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | bandwidth_mhz | 34.1 | at least 20 | tia_bandwidth | met |
| ff_wcs_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_wcs_hot | s11 | as the deck sets | s11_db | -11.19 | at most -10 | s11 | met |

The limits are the rows of signoff/jujra.toml and its locked file that hold at every corner (stretch rows and rows kept to some corners left out), with the quadrature error held without mismatch, and the plan's margins: 31 dB at 3.5 GHz, and every LO pulse on for 22 to 28% of the period at the switch turn-on level.

| Run | CPU (s) | Wall (s) | Run log |
|---|---|---|---|
| rx_1g75 at ff_low_hot | 202.6 | 310 | build/records/crossings/ff_low_hot_rx_1g75/spec/rx/ff_low_hot_frf_1750000000.0/run.log |
| rx_3g5 at ff_low_hot | 215.7 | 327 | build/records/crossings/ff_low_hot_rx_3g5/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| quadrature at ff_low_hot | 45.6 | 46 | build/records/crossings/ff_low_hot_quadrature/spec/quadrature/ff_low_hot/run.log |
| dc at ff_low_hot | 3.3 | 5 | build/records/crossings/ff_low_hot_dc/spec/dc/ff_low_hot/run.log |
| lna_loop at ff_low_hot | 6.2 | 8 | build/records/crossings/ff_low_hot_lna_loop/spec/lna_loop/ff_low_hot/run.log |
| tia_loop at ff_low_hot | 12.0 | 21 | build/records/crossings/ff_low_hot_tia_loop/spec/tia_loop/ff_low_hot/run.log |
| startup at ff_low_hot | 12.2 | 16 | build/records/crossings/ff_low_hot_startup/spec/startup/ff_low_hot/run.log |
| s11 at ff_low_hot | 12.1 | 15 | build/records/crossings/ff_low_hot_s11/spec/s11/ff_low_hot/run.log |
| rx_1g75 at ss_high_cold | 273.3 | 413 | build/records/crossings/ss_high_cold_rx_1g75/spec/rx/ss_high_cold_frf_1750000000.0/run.log |
| rx_3g5 at ss_high_cold | 271.1 | 398 | build/records/crossings/ss_high_cold_rx_3g5/spec/rx/ss_high_cold_frf_3500000000.0/run.log |
| quadrature at ss_high_cold | 43.8 | 47 | build/records/crossings/ss_high_cold_quadrature/spec/quadrature/ss_high_cold/run.log |
| dc at ss_high_cold | 10.9 | 15 | build/records/crossings/ss_high_cold_dc/spec/dc/ss_high_cold/run.log |
| lna_loop at ss_high_cold | 6.8 | 11 | build/records/crossings/ss_high_cold_lna_loop/spec/lna_loop/ss_high_cold/run.log |
| tia_loop at ss_high_cold | 13.0 | 19 | build/records/crossings/ss_high_cold_tia_loop/spec/tia_loop/ss_high_cold/run.log |
| startup at ss_high_cold | 12.5 | 18 | build/records/crossings/ss_high_cold_startup/spec/startup/ss_high_cold/run.log |
| s11 at ss_high_cold | 15.9 | 27 | build/records/crossings/ss_high_cold_s11/spec/s11/ss_high_cold/run.log |
| rx_1g75 at sf | 251.4 | 356 | build/records/crossings/sf_rx_1g75/spec/rx/sf_frf_1750000000.0/run.log |
| rx_3g5 at sf | 233.0 | 345 | build/records/crossings/sf_rx_3g5/spec/rx/sf_frf_3500000000.0/run.log |
| quadrature at sf | 48.6 | 54 | build/records/crossings/sf_quadrature/spec/quadrature/sf/run.log |
| dc at sf | 3.8 | 5 | build/records/crossings/sf_dc/spec/dc/sf/run.log |
| lna_loop at sf | 6.0 | 9 | build/records/crossings/sf_lna_loop/spec/lna_loop/sf/run.log |
| tia_loop at sf | 11.9 | 17 | build/records/crossings/sf_tia_loop/spec/tia_loop/sf/run.log |
| startup at sf | 12.1 | 17 | build/records/crossings/sf_startup/spec/startup/sf/run.log |
| s11 at sf | 15.1 | 24 | build/records/crossings/sf_s11/spec/s11/sf/run.log |
| rx_1g75 at fs | 240.3 | 347 | build/records/crossings/fs_rx_1g75/spec/rx/fs_frf_1750000000.0/run.log |
| rx_3g5 at fs | 233.6 | 350 | build/records/crossings/fs_rx_3g5/spec/rx/fs_frf_3500000000.0/run.log |
| quadrature at fs | 45.7 | 46 | build/records/crossings/fs_quadrature/spec/quadrature/fs/run.log |
| dc at fs | 1103.5 | 1263 | build/records/crossings/fs_dc/spec/dc/fs/run.log |
| lna_loop at fs | 10.6 | 22 | build/records/crossings/fs_lna_loop/spec/lna_loop/fs/run.log |
| tia_loop at fs | 12.4 | 25 | build/records/crossings/fs_tia_loop/spec/tia_loop/fs/run.log |
| startup at fs | 10.6 | 19 | build/records/crossings/fs_startup/spec/startup/fs/run.log |
| s11 at fs | 14.9 | 28 | build/records/crossings/fs_s11/spec/s11/fs/run.log |
| rx_1g75 at ss_bcs_hot | 195.5 | 286 | build/records/crossings/ss_bcs_hot_rx_1g75/spec/rx/ss_bcs_hot_frf_1750000000.0/run.log |
| rx_3g5 at ss_bcs_hot | 186.6 | 267 | build/records/crossings/ss_bcs_hot_rx_3g5/spec/rx/ss_bcs_hot_frf_3500000000.0/run.log |
| quadrature at ss_bcs_hot | 42.7 | 43 | build/records/crossings/ss_bcs_hot_quadrature/spec/quadrature/ss_bcs_hot/run.log |
| dc at ss_bcs_hot | 4.3 | 7 | build/records/crossings/ss_bcs_hot_dc/spec/dc/ss_bcs_hot/run.log |
| lna_loop at ss_bcs_hot | 6.8 | 11 | build/records/crossings/ss_bcs_hot_lna_loop/spec/lna_loop/ss_bcs_hot/run.log |
| tia_loop at ss_bcs_hot | 12.4 | 20 | build/records/crossings/ss_bcs_hot_tia_loop/spec/tia_loop/ss_bcs_hot/run.log |
| startup at ss_bcs_hot | 12.2 | 19 | build/records/crossings/ss_bcs_hot_startup/spec/startup/ss_bcs_hot/run.log |
| s11 at ss_bcs_hot | 14.4 | 25 | build/records/crossings/ss_bcs_hot_s11/spec/s11/ss_bcs_hot/run.log |
| rx_1g75 at ss_bcs_cold | 222.9 | 228 | build/records/crossings/ss_bcs_cold_rx_1g75/spec/rx/ss_bcs_cold_frf_1750000000.0/run.log |
| rx_3g5 at ss_bcs_cold | 187.7 | 188 | build/records/crossings/ss_bcs_cold_rx_3g5/spec/rx/ss_bcs_cold_frf_3500000000.0/run.log |
| quadrature at ss_bcs_cold | 43.3 | 43 | build/records/crossings/ss_bcs_cold_quadrature/spec/quadrature/ss_bcs_cold/run.log |
| dc at ss_bcs_cold | 6.3 | 6 | build/records/crossings/ss_bcs_cold_dc/spec/dc/ss_bcs_cold/run.log |
| lna_loop at ss_bcs_cold | 5.3 | 5 | build/records/crossings/ss_bcs_cold_lna_loop/spec/lna_loop/ss_bcs_cold/run.log |
| tia_loop at ss_bcs_cold | 11.4 | 11 | build/records/crossings/ss_bcs_cold_tia_loop/spec/tia_loop/ss_bcs_cold/run.log |
| startup at ss_bcs_cold | 13.3 | 14 | build/records/crossings/ss_bcs_cold_startup/spec/startup/ss_bcs_cold/run.log |
| s11 at ss_bcs_cold | 16.0 | 16 | build/records/crossings/ss_bcs_cold_s11/spec/s11/ss_bcs_cold/run.log |
| rx_1g75 at ff_wcs_cold | 363.6 | 370 | build/records/crossings/ff_wcs_cold_rx_1g75/spec/rx/ff_wcs_cold_frf_1750000000.0/run.log |
| rx_3g5 at ff_wcs_cold | 467.4 | 475 | build/records/crossings/ff_wcs_cold_rx_3g5/spec/rx/ff_wcs_cold_frf_3500000000.0/run.log |
| quadrature at ff_wcs_cold | 51.6 | 52 | build/records/crossings/ff_wcs_cold_quadrature/spec/quadrature/ff_wcs_cold/run.log |
| dc at ff_wcs_cold | 15.3 | 16 | build/records/crossings/ff_wcs_cold_dc/spec/dc/ff_wcs_cold/run.log |
| lna_loop at ff_wcs_cold | 7.0 | 7 | build/records/crossings/ff_wcs_cold_lna_loop/spec/lna_loop/ff_wcs_cold/run.log |
| tia_loop at ff_wcs_cold | 123.5 | 130 | build/records/crossings/ff_wcs_cold_tia_loop/spec/tia_loop/ff_wcs_cold/run.log |
| startup at ff_wcs_cold | 12.5 | 13 | build/records/crossings/ff_wcs_cold_startup/spec/startup/ff_wcs_cold/run.log |
| s11 at ff_wcs_cold | 16.2 | 16 | build/records/crossings/ff_wcs_cold_s11/spec/s11/ff_wcs_cold/run.log |
| rx_1g75 at ff_wcs_hot | 329.5 | 331 | build/records/crossings/ff_wcs_hot_rx_1g75/spec/rx/ff_wcs_hot_frf_1750000000.0/run.log |
| rx_3g5 at ff_wcs_hot | 365.2 | 366 | build/records/crossings/ff_wcs_hot_rx_3g5/spec/rx/ff_wcs_hot_frf_3500000000.0/run.log |
| quadrature at ff_wcs_hot | 54.6 | 55 | build/records/crossings/ff_wcs_hot_quadrature/spec/quadrature/ff_wcs_hot/run.log |
| dc at ff_wcs_hot | 4.4 | 4 | build/records/crossings/ff_wcs_hot_dc/spec/dc/ff_wcs_hot/run.log |
| lna_loop at ff_wcs_hot | 6.3 | 6 | build/records/crossings/ff_wcs_hot_lna_loop/spec/lna_loop/ff_wcs_hot/run.log |
| tia_loop at ff_wcs_hot | 15.4 | 16 | build/records/crossings/ff_wcs_hot_tia_loop/spec/tia_loop/ff_wcs_hot/run.log |
| startup at ff_wcs_hot | 12.9 | 13 | build/records/crossings/ff_wcs_hot_startup/spec/startup/ff_wcs_hot/run.log |
| s11 at ff_wcs_hot | 15.4 | 16 | build/records/crossings/ff_wcs_hot_s11/spec/s11/ff_wcs_hot/run.log |

CPU is the whole process tree of each `signoff sim` run, one thread, with at most 4 runs at a time on this machine.

10 checks failed or were missed.
