# Crossed corners

Result: FAIL

Written by scripts/crossings.py on 2026-12-20 20:16 UTC at commit fec41c8, with core extracted; lna, balun, logen, loopback, bias on the schematic. Every run is `signoff sim` with the sign-off's options ("reltol=1e-3 method=gear") through the scratch configuration build/records/crossings/crossings.toml, which adds the crossings of doc/crossed_corners.md as corners. The dc bench runs on the core's schematic, whose inner nets it probes.

This is a partial record: benches left out: rx_1g75.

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
| ff_low_hot | rx | frf=3.5e+09 | gain_db | 29.86 | at least 31 | gain_3g5, plan margin | missed |
| ff_low_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.07565 | at most 3 | quadrature | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 30.1 | at least 20 | lo_pulse_width | met |
| ff_low_hot | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| ff_low_hot | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| ff_low_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_low_hot | lna_loop | as the deck sets | phase_margin_deg | 75.54 | at least 45 | lna_stability | met |
| ff_low_hot | tia_loop | as the deck sets | phase_margin_deg | 65.17 | at least 45 | tia_stability | met |
| ff_low_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 51.45 | at least 45 | tia_cm_stability | met |
| ff_low_hot | tia_loop | as the deck sets | bandwidth_mhz | 40.64 | at least 20 | tia_bandwidth | met |
| ff_low_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_low_hot | s11 | as the deck sets | s11_db | -11.92 | at most -10 | s11 | met |
| ss_high_cold | rx | frf=3.5e+09 | run |  |  |  | failed: not run |
| ss_high_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.1155 | at most 3 | quadrature | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 30.79 | at least 20 | lo_pulse_width | met |
| ss_high_cold | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| ss_high_cold | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| ss_high_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_high_cold | lna_loop | as the deck sets | phase_margin_deg | 65.34 | at least 45 | lna_stability | met |
| ss_high_cold | tia_loop | as the deck sets | phase_margin_deg | 75.96 | at least 45 | tia_stability | met |
| ss_high_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 63.3 | at least 45 | tia_cm_stability | met |
| ss_high_cold | tia_loop | as the deck sets | bandwidth_mhz | 30.7 | at least 20 | tia_bandwidth | met |
| ss_high_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_high_cold | s11 | as the deck sets | s11_db | -12.04 | at most -10 | s11 | met |
| sf | rx | frf=3.5e+09 | run |  |  |  | failed: not run |
| sf | quadrature | as the deck sets, no mismatch | error_deg | 0.09907 | at most 3 | quadrature | met |
| sf | quadrature | as the deck sets, no mismatch | pulse_width_pct | 31.72 | at least 20 | lo_pulse_width | met |
| sf | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| sf | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| sf | dc | as the deck sets | 43 figures |  |  |  | ran |
| sf | lna_loop | as the deck sets | phase_margin_deg | 71.04 | at least 45 | lna_stability | met |
| sf | tia_loop | as the deck sets | phase_margin_deg | 69.25 | at least 45 | tia_stability | met |
| sf | tia_loop | as the deck sets | cm_phase_margin_deg | 58.41 | at least 45 | tia_cm_stability | met |
| sf | tia_loop | as the deck sets | bandwidth_mhz | 35.31 | at least 20 | tia_bandwidth | met |
| sf | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| sf | s11 | as the deck sets | s11_db | -12.25 | at most -10 | s11 | met |
| fs | rx | frf=3.5e+09 | run |  |  |  | failed: not run |
| fs | quadrature | as the deck sets, no mismatch | error_deg | 0.1004 | at most 3 | quadrature | met |
| fs | quadrature | as the deck sets, no mismatch | pulse_width_pct | 29.28 | at least 20 | lo_pulse_width | met |
| fs | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| fs | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| fs | dc | as the deck sets | 43 figures |  |  |  | ran |
| fs | lna_loop | as the deck sets | phase_margin_deg | 70.07 | at least 45 | lna_stability | met |
| fs | tia_loop | as the deck sets | phase_margin_deg | 69.39 | at least 45 | tia_stability | met |
| fs | tia_loop | as the deck sets | cm_phase_margin_deg | 57.88 | at least 45 | tia_cm_stability | met |
| fs | tia_loop | as the deck sets | bandwidth_mhz | 35.83 | at least 20 | tia_bandwidth | met |
| fs | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| fs | s11 | as the deck sets | s11_db | -11.92 | at most -10 | s11 | met |
| ss_bcs_hot | rx | frf=3.5e+09 | gain_db | 28.09 | at least 31 | gain_3g5, plan margin | missed |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.00366 | at most 3 | quadrature | met |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 19.95 | at least 20 | lo_pulse_width | missed |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| ss_bcs_hot | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| ss_bcs_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_bcs_hot | lna_loop | as the deck sets | phase_margin_deg | 76.12 | at least 45 | lna_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | phase_margin_deg | 63.12 | at least 45 | tia_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 53.63 | at least 45 | tia_cm_stability | met |
| ss_bcs_hot | tia_loop | as the deck sets | bandwidth_mhz | 39.84 | at least 20 | tia_bandwidth | met |
| ss_bcs_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_bcs_hot | s11 | as the deck sets | s11_db | -11.77 | at most -10 | s11 | met |
| ss_bcs_cold | rx | frf=3.5e+09 | run |  |  |  | failed: not run |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.05054 | at most 3 | quadrature | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 29.47 | at least 20 | lo_pulse_width | met |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| ss_bcs_cold | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| ss_bcs_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ss_bcs_cold | lna_loop | as the deck sets | phase_margin_deg | 70.54 | at least 45 | lna_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | phase_margin_deg | 66.77 | at least 45 | tia_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 54.31 | at least 45 | tia_cm_stability | met |
| ss_bcs_cold | tia_loop | as the deck sets | bandwidth_mhz | 43.17 | at least 20 | tia_bandwidth | met |
| ss_bcs_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ss_bcs_cold | s11 | as the deck sets | s11_db | -12.7 | at most -10 | s11 | met |
| ff_wcs_cold | rx | frf=3.5e+09 | run |  |  |  | failed: not run |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | error_deg | 0.09333 | at most 3 | quadrature | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | pulse_width_pct | 28 | at least 20 | lo_pulse_width | met |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| ff_wcs_cold | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| ff_wcs_cold | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_wcs_cold | lna_loop | as the deck sets | phase_margin_deg | 64.5 | at least 45 | lna_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | phase_margin_deg | 76.01 | at least 45 | tia_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | cm_phase_margin_deg | 62.2 | at least 45 | tia_cm_stability | met |
| ff_wcs_cold | tia_loop | as the deck sets | bandwidth_mhz | 30.99 | at least 20 | tia_bandwidth | met |
| ff_wcs_cold | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_wcs_cold | s11 | as the deck sets | s11_db | -12.11 | at most -10 | s11 | met |
| ff_wcs_hot | rx | frf=3.5e+09 | run |  |  |  | failed: not run |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | error_deg | 0.1006 | at most 3 | quadrature | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | pulse_width_pct | 28.55 | at least 20 | lo_pulse_width | met |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | on_min_pct |  | at least 22 | plan margin | missing |
| ff_wcs_hot | quadrature | as the deck sets, no mismatch | on_max_pct |  | at most 28 | plan margin | missing |
| ff_wcs_hot | dc | as the deck sets | 43 figures |  |  |  | ran |
| ff_wcs_hot | lna_loop | as the deck sets | phase_margin_deg | 71.73 | at least 45 | lna_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | phase_margin_deg | 71.08 | at least 45 | tia_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | cm_phase_margin_deg | 60.66 | at least 45 | tia_cm_stability | met |
| ff_wcs_hot | tia_loop | as the deck sets | bandwidth_mhz | 29.41 | at least 20 | tia_bandwidth | met |
| ff_wcs_hot | startup | as the deck sets | started | 1 | at least 1 | startup | met |
| ff_wcs_hot | s11 | as the deck sets | s11_db | -11.17 | at most -10 | s11 | met |

The limits are the rows of signoff/jujra.toml and its locked file that hold at every corner (stretch rows and rows kept to some corners left out), with the quadrature error held without mismatch, and the plan's margins: 31 dB at 3.5 GHz, and every LO pulse on for 22 to 28% of the period at the switch turn-on level.

| Run | CPU (s) | Wall (s) | Run log |
|---|---|---|---|
| rx_3g5 at ff_low_hot | 380.9 | 381 | build/records/crossings/ff_low_hot_rx_3g5/spec/rx/ff_low_hot_frf_3500000000.0/run.log |
| quadrature at ff_low_hot | 46.3 | 47 | build/records/crossings/ff_low_hot_quadrature/spec/quadrature/ff_low_hot/run.log |
| dc at ff_low_hot | 2.2 | 2 | build/records/crossings/ff_low_hot_dc/spec/dc/ff_low_hot/run.log |
| lna_loop at ff_low_hot | 6.7 | 7 | build/records/crossings/ff_low_hot_lna_loop/spec/lna_loop/ff_low_hot/run.log |
| tia_loop at ff_low_hot | 13.3 | 14 | build/records/crossings/ff_low_hot_tia_loop/spec/tia_loop/ff_low_hot/run.log |
| startup at ff_low_hot | 12.4 | 13 | build/records/crossings/ff_low_hot_startup/spec/startup/ff_low_hot/run.log |
| s11 at ff_low_hot | 10.8 | 11 | build/records/crossings/ff_low_hot_s11/spec/s11/ff_low_hot/run.log |
| rx_3g5 at ss_high_cold | none | none | none |
| quadrature at ss_high_cold | 38.4 | 39 | build/records/crossings/ss_high_cold_quadrature/spec/quadrature/ss_high_cold/run.log |
| dc at ss_high_cold | 8.7 | 9 | build/records/crossings/ss_high_cold_dc/spec/dc/ss_high_cold/run.log |
| lna_loop at ss_high_cold | 5.1 | 5 | build/records/crossings/ss_high_cold_lna_loop/spec/lna_loop/ss_high_cold/run.log |
| tia_loop at ss_high_cold | 10.8 | 11 | build/records/crossings/ss_high_cold_tia_loop/spec/tia_loop/ss_high_cold/run.log |
| startup at ss_high_cold | 10.4 | 11 | build/records/crossings/ss_high_cold_startup/spec/startup/ss_high_cold/run.log |
| s11 at ss_high_cold | 11.1 | 11 | build/records/crossings/ss_high_cold_s11/spec/s11/ss_high_cold/run.log |
| rx_3g5 at sf | none | none | none |
| quadrature at sf | 37.2 | 37 | build/records/crossings/sf_quadrature/spec/quadrature/sf/run.log |
| dc at sf | 2.7 | 3 | build/records/crossings/sf_dc/spec/dc/sf/run.log |
| lna_loop at sf | 5.2 | 5 | build/records/crossings/sf_lna_loop/spec/lna_loop/sf/run.log |
| tia_loop at sf | 12.4 | 13 | build/records/crossings/sf_tia_loop/spec/tia_loop/sf/run.log |
| startup at sf | 11.5 | 12 | build/records/crossings/sf_startup/spec/startup/sf/run.log |
| s11 at sf | 9.9 | 10 | build/records/crossings/sf_s11/spec/s11/sf/run.log |
| rx_3g5 at fs | none | none | none |
| quadrature at fs | 43.8 | 44 | build/records/crossings/fs_quadrature/spec/quadrature/fs/run.log |
| dc at fs | 4.2 | 4 | build/records/crossings/fs_dc/spec/dc/fs/run.log |
| lna_loop at fs | 6.7 | 7 | build/records/crossings/fs_lna_loop/spec/lna_loop/fs/run.log |
| tia_loop at fs | 12.5 | 13 | build/records/crossings/fs_tia_loop/spec/tia_loop/fs/run.log |
| startup at fs | 11.6 | 12 | build/records/crossings/fs_startup/spec/startup/fs/run.log |
| s11 at fs | 12.6 | 13 | build/records/crossings/fs_s11/spec/s11/fs/run.log |
| rx_3g5 at ss_bcs_hot | 283.6 | 285 | build/records/crossings/ss_bcs_hot_rx_3g5/spec/rx/ss_bcs_hot_frf_3500000000.0/run.log |
| quadrature at ss_bcs_hot | 39.9 | 40 | build/records/crossings/ss_bcs_hot_quadrature/spec/quadrature/ss_bcs_hot/run.log |
| dc at ss_bcs_hot | 2.4 | 2 | build/records/crossings/ss_bcs_hot_dc/spec/dc/ss_bcs_hot/run.log |
| lna_loop at ss_bcs_hot | 4.4 | 4 | build/records/crossings/ss_bcs_hot_lna_loop/spec/lna_loop/ss_bcs_hot/run.log |
| tia_loop at ss_bcs_hot | 10.3 | 10 | build/records/crossings/ss_bcs_hot_tia_loop/spec/tia_loop/ss_bcs_hot/run.log |
| startup at ss_bcs_hot | 9.0 | 9 | build/records/crossings/ss_bcs_hot_startup/spec/startup/ss_bcs_hot/run.log |
| s11 at ss_bcs_hot | 8.5 | 9 | build/records/crossings/ss_bcs_hot_s11/spec/s11/ss_bcs_hot/run.log |
| rx_3g5 at ss_bcs_cold | none | none | none |
| quadrature at ss_bcs_cold | 39.4 | 39 | build/records/crossings/ss_bcs_cold_quadrature/spec/quadrature/ss_bcs_cold/run.log |
| dc at ss_bcs_cold | 4.1 | 4 | build/records/crossings/ss_bcs_cold_dc/spec/dc/ss_bcs_cold/run.log |
| lna_loop at ss_bcs_cold | 5.8 | 6 | build/records/crossings/ss_bcs_cold_lna_loop/spec/lna_loop/ss_bcs_cold/run.log |
| tia_loop at ss_bcs_cold | 10.9 | 11 | build/records/crossings/ss_bcs_cold_tia_loop/spec/tia_loop/ss_bcs_cold/run.log |
| startup at ss_bcs_cold | 10.7 | 11 | build/records/crossings/ss_bcs_cold_startup/spec/startup/ss_bcs_cold/run.log |
| s11 at ss_bcs_cold | 14.4 | 15 | build/records/crossings/ss_bcs_cold_s11/spec/s11/ss_bcs_cold/run.log |
| rx_3g5 at ff_wcs_cold | none | none | none |
| quadrature at ff_wcs_cold | 49.7 | 51 | build/records/crossings/ff_wcs_cold_quadrature/spec/quadrature/ff_wcs_cold/run.log |
| dc at ff_wcs_cold | 2.9 | 3 | build/records/crossings/ff_wcs_cold_dc/spec/dc/ff_wcs_cold/run.log |
| lna_loop at ff_wcs_cold | 6.8 | 7 | build/records/crossings/ff_wcs_cold_lna_loop/spec/lna_loop/ff_wcs_cold/run.log |
| tia_loop at ff_wcs_cold | 106.6 | 109 | build/records/crossings/ff_wcs_cold_tia_loop/spec/tia_loop/ff_wcs_cold/run.log |
| startup at ff_wcs_cold | 11.3 | 11 | build/records/crossings/ff_wcs_cold_startup/spec/startup/ff_wcs_cold/run.log |
| s11 at ff_wcs_cold | 10.8 | 11 | build/records/crossings/ff_wcs_cold_s11/spec/s11/ff_wcs_cold/run.log |
| rx_3g5 at ff_wcs_hot | none | none | none |
| quadrature at ff_wcs_hot | 38.5 | 39 | build/records/crossings/ff_wcs_hot_quadrature/spec/quadrature/ff_wcs_hot/run.log |
| dc at ff_wcs_hot | 4.3 | 4 | build/records/crossings/ff_wcs_hot_dc/spec/dc/ff_wcs_hot/run.log |
| lna_loop at ff_wcs_hot | 5.7 | 6 | build/records/crossings/ff_wcs_hot_lna_loop/spec/lna_loop/ff_wcs_hot/run.log |
| tia_loop at ff_wcs_hot | 11.1 | 11 | build/records/crossings/ff_wcs_hot_tia_loop/spec/tia_loop/ff_wcs_hot/run.log |
| startup at ff_wcs_hot | 9.7 | 10 | build/records/crossings/ff_wcs_hot_startup/spec/startup/ff_wcs_hot/run.log |
| s11 at ff_wcs_hot | 9.4 | 9 | build/records/crossings/ff_wcs_hot_s11/spec/s11/ff_wcs_hot/run.log |

CPU is the whole process tree of each `signoff sim` run, one thread, with at most 4 runs at a time on this machine.

25 checks failed or were missed.
