# Crossings and frozen trim codes

The CI corners put every slow condition together (ss devices, 1.08 V, -40 C, worst-case passives) and every fast
one (ff devices, 1.32 V, 105 C, best-case passives). A circuit can still fail where the conditions pull against each
other, such as fast devices at the low supply, or a slow sense network against fast transistors. This page holds
two runs made outside CI at such points. `make crossings` runs each block's shortest bench once at every crossing
of the operating ranges, and `make trim-sweep` freezes each mismatch sample's trim code at typical and runs the loop
with it hot at the low supply and cold at the high supply. Each section names its run, and every figure in it comes
from the schematic (xschem leaves with estimated wire loads). A section is rewritten only by its own script.

Both runs below were made before the output drivers gained their cross-coupled first nodes, so their common-error
figures are those of the earlier drivers. A loop bench run of the nominal sample at tt devices, 105 C, 1.08 V,
2 GHz on the present circuit still does not lock, for the reason given in the design-failures page (hot, low supply
at 2 GHz).

<!-- crossings begin -->
## Block benches at the crossings

Each crossing runs the chain, pm and dacstep benches and the loop at 2 GHz with 40 and 60 % input duty, with the same
decks and scripts as CI. A figure is judged by the rows of the sign-off configuration that name it at the run's
frequency and input duty. Rows that name their own corners or mismatch samples are not judged here. Note that the slow
and cold crossing (ss devices, 1.08 V, -40 C, res and cap wcs) is CI's slow corner and runs in every CI run, so it is
not repeated.

Rows on these benches that no run here reaches: main_tt (corners tt only), duty_0g8 (0.8 GHz, 40 % or 60 %), power
(corners tt only).

Run: `make crossings`, 2026-12-24, commit 7a0bdc2, 30 runs, 8 at a time.

15 of 30 runs met every row that judges them.
Missed: ff_105c_1v08_wcs dacstep, ss_105c_1v08_wcs dacstep, ss_105c_1v08_wcs loop 2 GHz 40 %, ss_105c_1v08_wcs loop 2
GHz 60 %, ff_105c_1v08_wcs chain, ss_105c_1v08_wcs chain, ff_105c_1v08_wcs loop 2 GHz 40 %, ff_105c_1v08_wcs loop 2
GHz 60 %, ss_m40c_1v32_bcs loop 2 GHz 40 %, ss_m40c_1v32_bcs loop 2 GHz 60 %, ff_m40c_1v32_bcs loop 2 GHz 60 %,
tt_27c_1v20_wcs loop 2 GHz 40 %, ff_m40c_1v32_bcs loop 2 GHz 40 %, tt_27c_1v20_bcs loop 2 GHz 60 %, tt_27c_1v20_bcs
loop 2 GHz 40 %.

### ss devices, 105 C, 1.08 V, res and cap wcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| chain | sign_kept | 1 / 1 | >= 1 (chain_sign) | met |
| chain | sign_worst_fall_pct | 0 / 0 | - | - |
| chain | range_dn_pct | 36.37 | <= 38 % (chain_range_dn) | met |
| chain | range_up_pct | 100 | >= 62 % (chain_range_up) | met |
| chain | vc_lock_0g8_40 | 0.725 | - | - |
| chain | gain_0g8_40_pct_per_v | 257.9 | - | - |
| chain | common_0g8_40_pct | 1.355 | - | - |
| chain | vc_lock_0g8_60 | 0.3474 | - | - |
| chain | gain_0g8_60_pct_per_v | 131.6 | - | - |
| chain | common_0g8_60_pct | 1.417 | - | - |
| chain | vc_lock_2g_40 | 0.6745 | - | - |
| chain | gain_2g_40_pct_per_v | 1339 | - | - |
| chain | common_2g_40_pct | 0.6229 | - | - |
| chain | vc_lock_2g_60 | 0.4383 | - | - |
| chain | gain_2g_60_pct_per_v | 831.3 | - | - |
| chain | common_2g_60_pct | 2.69 | - | - |
| chain | spread | 10.18 | <= 5 (chain_spread) | missed |
| chain | vc0 | 0.5692 | - | - |
| chain | vref | 0.5701 | - | - |
| chain | balance_err_mv | 0.937 | <= 20 mV (chain_balance) | met |
| chain | common_vc0_pct | 1.958 | - | - |
| chain | duty_p_vc0_pct | 51.96 | - | - |
| chain | duty_n_vc0_pct | 51.96 | - | - |
| chain | power_chain_mw | 0.6827 | - | - |
| chain | power_drv_mw | 0.5544 | - | - |
| pm | pm_deg | 67.32 | >= 55 deg (pm) | met |
| pm | gain_db | 87.68 | - | - |
| pm | vc_op | 0.3002 | - | - |
| dacstep | step_pct | 0.144 | 0.06 to 0.14 % (dacstep) | missed |
| loop 2 GHz 40 % | locked | 0 | >= 1 (main_corners) | missed |
| loop 2 GHz 40 % | vc_start | 0.5566 | - | - |
| loop 2 GHz 40 % | vbn | 0.5701 | - | - |
| loop 2 GHz 40 % | vc_start_err_mv | 13.54 | <= 20 mV (vc_start) | met |
| loop 2 GHz 40 % | overshoot_pct | not printed | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 40 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 40 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 200 ns (lock_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 100 ns (lock_100, stretch) | missed (stretch) |
| loop 2 GHz 60 % | locked | 0 | - | - |
| loop 2 GHz 60 % | vc_start | 0.5588 | - | - |
| loop 2 GHz 60 % | vbn | 0.5701 | - | - |
| loop 2 GHz 60 % | vc_start_err_mv | 11.31 | - | - |
| loop 2 GHz 60 % | overshoot_pct | not printed | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 60 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 60 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |

### ff devices, 105 C, 1.08 V, res and cap wcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| chain | sign_kept | 1 / 1 | >= 1 (chain_sign) | met |
| chain | sign_worst_fall_pct | 0 / 0 | - | - |
| chain | range_dn_pct | 38.92 | <= 38 % (chain_range_dn) | missed |
| chain | range_up_pct | 64.67 | >= 62 % (chain_range_up) | met |
| chain | vc_lock_0g8_40 | 0.7965 | - | - |
| chain | gain_0g8_40_pct_per_v | 183.4 | - | - |
| chain | common_0g8_40_pct | -0.0073 | - | - |
| chain | vc_lock_0g8_60 | 0.2995 | - | - |
| chain | gain_0g8_60_pct_per_v | 120.4 | - | - |
| chain | common_0g8_60_pct | 0.0146 | - | - |
| chain | vc_lock_2g_40 | 0.694 | - | - |
| chain | gain_2g_40_pct_per_v | 262.8 | - | - |
| chain | common_2g_40_pct | -0.7136 | - | - |
| chain | vc_lock_2g_60 | 0.4314 | - | - |
| chain | gain_2g_60_pct_per_v | 232.9 | - | - |
| chain | common_2g_60_pct | -0.6482 | - | - |
| chain | spread | 2.182 | <= 5 (chain_spread) | met |
| chain | vc0 | 0.5659 | - | - |
| chain | vref | 0.5667 | - | - |
| chain | balance_err_mv | 0.761 | <= 20 mV (chain_balance) | met |
| chain | common_vc0_pct | -0.1094 | - | - |
| chain | duty_p_vc0_pct | 49.89 | - | - |
| chain | duty_n_vc0_pct | 49.89 | - | - |
| chain | power_chain_mw | 0.7417 | - | - |
| chain | power_drv_mw | 0.6087 | - | - |
| pm | pm_deg | 66.23 | >= 55 deg (pm) | met |
| pm | gain_db | 87.78 | - | - |
| pm | vc_op | 0.3002 | - | - |
| dacstep | step_pct | 0.1722 | 0.06 to 0.14 % (dacstep) | missed |
| loop 2 GHz 40 % | locked | 0 | >= 1 (main_corners) | missed |
| loop 2 GHz 40 % | power_mw | 1.727 | - | - |
| loop 2 GHz 40 % | vc_start | 0.553 | - | - |
| loop 2 GHz 40 % | vbn | 0.5666 | - | - |
| loop 2 GHz 40 % | vc_lock | 0.6939 | - | - |
| loop 2 GHz 40 % | vc_ripple_mv | 0.065 | - | - |
| loop 2 GHz 40 % | vc_start_err_mv | 13.7 | <= 20 mV (vc_start) | met |
| loop 2 GHz 40 % | overshoot_pct | not printed | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 40 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 40 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 200 ns (lock_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 100 ns (lock_100, stretch) | missed (stretch) |
| loop 2 GHz 60 % | locked | 0 | - | - |
| loop 2 GHz 60 % | power_mw | 1.736 | - | - |
| loop 2 GHz 60 % | vc_start | 0.5538 | - | - |
| loop 2 GHz 60 % | vbn | 0.5666 | - | - |
| loop 2 GHz 60 % | vc_lock | 0.4325 | - | - |
| loop 2 GHz 60 % | vc_ripple_mv | 0.056 | - | - |
| loop 2 GHz 60 % | vc_start_err_mv | 12.87 | - | - |
| loop 2 GHz 60 % | overshoot_pct | not printed | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 60 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 60 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |

### ss devices, -40 C, 1.32 V, res and cap bcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| chain | sign_kept | 1 / 1 | >= 1 (chain_sign) | met |
| chain | sign_worst_fall_pct | 0 / 0 | - | - |
| chain | range_dn_pct | 0 | <= 38 % (chain_range_dn) | met |
| chain | range_up_pct | 100 | >= 62 % (chain_range_up) | met |
| chain | vc_lock_0g8_40 | 0.8499 | - | - |
| chain | gain_0g8_40_pct_per_v | 283.6 | - | - |
| chain | common_0g8_40_pct | 0.6737 | - | - |
| chain | vc_lock_0g8_60 | 0.5132 | - | - |
| chain | gain_0g8_60_pct_per_v | 177.8 | - | - |
| chain | common_0g8_60_pct | 0.7153 | - | - |
| chain | vc_lock_2g_40 | 0.7817 | - | - |
| chain | gain_2g_40_pct_per_v | 364.4 | - | - |
| chain | common_2g_40_pct | 1.852 | - | - |
| chain | vc_lock_2g_60 | 0.6041 | - | - |
| chain | gain_2g_60_pct_per_v | 312.5 | - | - |
| chain | common_2g_60_pct | 1.933 | - | - |
| chain | spread | 2.05 | <= 5 (chain_spread) | met |
| chain | vc0 | 0.6959 | - | - |
| chain | vref | 0.6963 | - | - |
| chain | balance_err_mv | 0.455 | <= 20 mV (chain_balance) | met |
| chain | common_vc0_pct | 2.332 | - | - |
| chain | duty_p_vc0_pct | 52.34 | - | - |
| chain | duty_n_vc0_pct | 52.33 | - | - |
| chain | power_chain_mw | 0.9506 | - | - |
| chain | power_drv_mw | 0.8845 | - | - |
| pm | pm_deg | 67.66 | >= 55 deg (pm) | met |
| pm | gain_db | 96.06 | - | - |
| pm | vc_op | 0.3001 | - | - |
| dacstep | step_pct | 0.0611 | 0.06 to 0.14 % (dacstep) | met |
| loop 2 GHz 40 % | locked | 0 | >= 1 (main_corners) | missed |
| loop 2 GHz 40 % | power_mw | 2.391 | - | - |
| loop 2 GHz 40 % | vc_start | 0.6854 | - | - |
| loop 2 GHz 40 % | vbn | 0.6963 | - | - |
| loop 2 GHz 40 % | vc_lock | 0.7831 | - | - |
| loop 2 GHz 40 % | vc_ripple_mv | 0.467 | - | - |
| loop 2 GHz 40 % | overshoot_pct | 9.71 | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 40 % | vc_start_err_mv | 10.96 | <= 20 mV (vc_start) | met |
| loop 2 GHz 40 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 40 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 200 ns (lock_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 100 ns (lock_100, stretch) | missed (stretch) |
| loop 2 GHz 60 % | locked | 0 | - | - |
| loop 2 GHz 60 % | power_mw | 2.402 | - | - |
| loop 2 GHz 60 % | vc_start | 0.6859 | - | - |
| loop 2 GHz 60 % | vbn | 0.6963 | - | - |
| loop 2 GHz 60 % | vc_lock | 0.6038 | - | - |
| loop 2 GHz 60 % | vc_ripple_mv | 0.451 | - | - |
| loop 2 GHz 60 % | overshoot_pct | 9.878 | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 60 % | vc_start_err_mv | 10.37 | - | - |
| loop 2 GHz 60 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 60 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |

### ff devices, -40 C, 1.32 V, res and cap bcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| chain | sign_kept | 1 / 1 | >= 1 (chain_sign) | met |
| chain | sign_worst_fall_pct | 0 / 0 | - | - |
| chain | range_dn_pct | 0 | <= 38 % (chain_range_dn) | met |
| chain | range_up_pct | 100 | >= 62 % (chain_range_up) | met |
| chain | vc_lock_0g8_40 | 0.8931 | - | - |
| chain | gain_0g8_40_pct_per_v | 190.8 | - | - |
| chain | common_0g8_40_pct | -0.2885 | - | - |
| chain | vc_lock_0g8_60 | 0.4769 | - | - |
| chain | gain_0g8_60_pct_per_v | 163.5 | - | - |
| chain | common_0g8_60_pct | -0.2632 | - | - |
| chain | vc_lock_2g_40 | 0.8022 | - | - |
| chain | gain_2g_40_pct_per_v | 273.8 | - | - |
| chain | common_2g_40_pct | 0.0703 | - | - |
| chain | vc_lock_2g_60 | 0.5779 | - | - |
| chain | gain_2g_60_pct_per_v | 253.9 | - | - |
| chain | common_2g_60_pct | 0.1169 | - | - |
| chain | spread | 1.675 | <= 5 (chain_spread) | met |
| chain | vc0 | 0.6921 | - | - |
| chain | vref | 0.6924 | - | - |
| chain | balance_err_mv | 0.342 | <= 20 mV (chain_balance) | met |
| chain | common_vc0_pct | 0.3227 | - | - |
| chain | duty_p_vc0_pct | 50.32 | - | - |
| chain | duty_n_vc0_pct | 50.32 | - | - |
| chain | power_chain_mw | 0.9869 | - | - |
| chain | power_drv_mw | 0.914 | - | - |
| pm | pm_deg | 66.27 | >= 55 deg (pm) | met |
| pm | gain_db | 96.82 | - | - |
| pm | vc_op | 0.3001 | - | - |
| dacstep | step_pct | 0.0767 | 0.06 to 0.14 % (dacstep) | met |
| loop 2 GHz 40 % | duty_pct | 49.73 / 49.72 | 49 to 51 % (duty_2g) | met |
| loop 2 GHz 40 % | duty_p_pct | 49.73 | - | - |
| loop 2 GHz 40 % | duty_n_pct | 49.72 | - | - |
| loop 2 GHz 40 % | common_pct | -0.2732 | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 40 % | lock_ns | 41.49 | <= 200 ns (lock_2g) | met |
| loop 2 GHz 40 % | lock_ns | 41.49 | <= 100 ns (lock_100, stretch) | met (stretch) |
| loop 2 GHz 40 % | locked | 1 | >= 1 (main_corners) | met |
| loop 2 GHz 40 % | power_mw | 2.538 | - | - |
| loop 2 GHz 40 % | vc_start | 0.6793 | - | - |
| loop 2 GHz 40 % | vbn | 0.6924 | - | - |
| loop 2 GHz 40 % | vc_lock | 0.8031 | - | - |
| loop 2 GHz 40 % | vc_ripple_mv | 0.436 | - | - |
| loop 2 GHz 40 % | overshoot_pct | 0.3444 | <= 2.5 % (overshoot) | met |
| loop 2 GHz 40 % | vc_start_err_mv | 13.11 | <= 20 mV (vc_start) | met |
| loop 2 GHz 60 % | duty_pct | 49.79 / 49.75 | 49 to 51 % (duty_2g) | met |
| loop 2 GHz 60 % | duty_p_pct | 49.79 | - | - |
| loop 2 GHz 60 % | duty_n_pct | 49.75 | - | - |
| loop 2 GHz 60 % | common_pct | -0.2345 | -0.25 to 0.25 % (common) | met |
| loop 2 GHz 60 % | lock_ns | 73.04 | - | - |
| loop 2 GHz 60 % | locked | 1 | - | - |
| loop 2 GHz 60 % | power_mw | 2.546 | - | - |
| loop 2 GHz 60 % | vc_start | 0.6799 | - | - |
| loop 2 GHz 60 % | vbn | 0.6924 | - | - |
| loop 2 GHz 60 % | vc_lock | 0.5779 | - | - |
| loop 2 GHz 60 % | vc_ripple_mv | 0.437 | - | - |
| loop 2 GHz 60 % | overshoot_pct | 2.791 | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 60 % | vc_start_err_mv | 12.54 | - | - |

### tt devices, 27 C, 1.20 V, res and cap wcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| chain | sign_kept | 1 / 1 | >= 1 (chain_sign) | met |
| chain | sign_worst_fall_pct | 0 / 0 | - | - |
| chain | range_dn_pct | 28.35 | <= 38 % (chain_range_dn) | met |
| chain | range_up_pct | 100 | >= 62 % (chain_range_up) | met |
| chain | vc_lock_0g8_40 | 0.8257 | - | - |
| chain | gain_0g8_40_pct_per_v | 227.4 | - | - |
| chain | common_0g8_40_pct | 0.2551 | - | - |
| chain | vc_lock_0g8_60 | 0.3989 | - | - |
| chain | gain_0g8_60_pct_per_v | 137.5 | - | - |
| chain | common_0g8_60_pct | 0.2941 | - | - |
| chain | vc_lock_2g_40 | 0.739 | - | - |
| chain | gain_2g_40_pct_per_v | 292.4 | - | - |
| chain | common_2g_40_pct | 0.4871 | - | - |
| chain | vc_lock_2g_60 | 0.5165 | - | - |
| chain | gain_2g_60_pct_per_v | 251.6 | - | - |
| chain | common_2g_60_pct | 0.5671 | - | - |
| chain | spread | 2.126 | <= 5 (chain_spread) | met |
| chain | vc0 | 0.6312 | - | - |
| chain | vref | 0.6319 | - | - |
| chain | balance_err_mv | 0.649 | <= 20 mV (chain_balance) | met |
| chain | common_vc0_pct | 1.023 | - | - |
| chain | duty_p_vc0_pct | 51.03 | - | - |
| chain | duty_n_vc0_pct | 51.02 | - | - |
| chain | power_chain_mw | 0.8365 | - | - |
| chain | power_drv_mw | 0.738 | - | - |
| pm | pm_deg | 67.3 | >= 55 deg (pm) | met |
| pm | gain_db | 91.07 | - | - |
| pm | vc_op | 0.3001 | - | - |
| dacstep | step_pct | 0.1174 | 0.06 to 0.14 % (dacstep) | met |
| loop 2 GHz 40 % | locked | 0 | >= 1 (main_corners) | missed |
| loop 2 GHz 40 % | power_mw | 2.012 | - | - |
| loop 2 GHz 40 % | vc_start | 0.6197 | - | - |
| loop 2 GHz 40 % | vbn | 0.6319 | - | - |
| loop 2 GHz 40 % | vc_lock | 0.7411 | - | - |
| loop 2 GHz 40 % | vc_ripple_mv | 0.078 | - | - |
| loop 2 GHz 40 % | overshoot_pct | 0.0773 | <= 2.5 % (overshoot) | met |
| loop 2 GHz 40 % | vc_start_err_mv | 12.16 | <= 20 mV (vc_start) | met |
| loop 2 GHz 40 % | common_pct | not printed | -0.25 to 0.25 % (common) | missed |
| loop 2 GHz 40 % | duty_pct | not printed | 49 to 51 % (duty_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 200 ns (lock_2g) | missed |
| loop 2 GHz 40 % | lock_ns | not printed | <= 100 ns (lock_100, stretch) | missed (stretch) |
| loop 2 GHz 60 % | duty_pct | 50.07 / 50 | 49 to 51 % (duty_2g) | met |
| loop 2 GHz 60 % | duty_p_pct | 50.07 | - | - |
| loop 2 GHz 60 % | duty_n_pct | 50 | - | - |
| loop 2 GHz 60 % | common_pct | 0.0336 | -0.25 to 0.25 % (common) | met |
| loop 2 GHz 60 % | lock_ns | 96.69 | - | - |
| loop 2 GHz 60 % | locked | 1 | - | - |
| loop 2 GHz 60 % | power_mw | 2.022 | - | - |
| loop 2 GHz 60 % | vc_start | 0.6204 | - | - |
| loop 2 GHz 60 % | vbn | 0.6319 | - | - |
| loop 2 GHz 60 % | vc_lock | 0.5157 | - | - |
| loop 2 GHz 60 % | vc_ripple_mv | 0.08 | - | - |
| loop 2 GHz 60 % | overshoot_pct | 0.0034 | <= 2.5 % (overshoot) | met |
| loop 2 GHz 60 % | vc_start_err_mv | 11.49 | - | - |

### tt devices, 27 C, 1.20 V, res and cap bcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| chain | sign_kept | 1 / 1 | >= 1 (chain_sign) | met |
| chain | sign_worst_fall_pct | 0 / 0 | - | - |
| chain | range_dn_pct | 16.33 | <= 38 % (chain_range_dn) | met |
| chain | range_up_pct | 100 | >= 62 % (chain_range_up) | met |
| chain | vc_lock_0g8_40 | 0.803 | - | - |
| chain | gain_0g8_40_pct_per_v | 242.1 | - | - |
| chain | common_0g8_40_pct | 0.3296 | - | - |
| chain | vc_lock_0g8_60 | 0.4297 | - | - |
| chain | gain_0g8_60_pct_per_v | 160.7 | - | - |
| chain | common_0g8_60_pct | 0.3638 | - | - |
| chain | vc_lock_2g_40 | 0.7248 | - | - |
| chain | gain_2g_40_pct_per_v | 339.9 | - | - |
| chain | common_2g_40_pct | 0.6338 | - | - |
| chain | vc_lock_2g_60 | 0.5306 | - | - |
| chain | gain_2g_60_pct_per_v | 296.6 | - | - |
| chain | common_2g_60_pct | 0.7164 | - | - |
| chain | spread | 2.115 | <= 5 (chain_spread) | met |
| chain | vc0 | 0.6305 | - | - |
| chain | vref | 0.6311 | - | - |
| chain | balance_err_mv | 0.537 | <= 20 mV (chain_balance) | met |
| chain | common_vc0_pct | 1.215 | - | - |
| chain | duty_p_vc0_pct | 51.22 | - | - |
| chain | duty_n_vc0_pct | 51.21 | - | - |
| chain | power_chain_mw | 0.8345 | - | - |
| chain | power_drv_mw | 0.738 | - | - |
| pm | pm_deg | 66.86 | >= 55 deg (pm) | met |
| pm | gain_db | 95.18 | - | - |
| pm | vc_op | 0.3001 | - | - |
| dacstep | step_pct | 0.0887 | 0.06 to 0.14 % (dacstep) | met |
| loop 2 GHz 40 % | duty_pct | 49.98 / 49.96 | 49 to 51 % (duty_2g) | met |
| loop 2 GHz 40 % | duty_p_pct | 49.98 | - | - |
| loop 2 GHz 40 % | duty_n_pct | 49.96 | - | - |
| loop 2 GHz 40 % | common_pct | -0.0299 | -0.25 to 0.25 % (common) | met |
| loop 2 GHz 40 % | lock_ns | 97.14 | <= 200 ns (lock_2g) | met |
| loop 2 GHz 40 % | lock_ns | 97.14 | <= 100 ns (lock_100, stretch) | met (stretch) |
| loop 2 GHz 40 % | locked | 1 | >= 1 (main_corners) | met |
| loop 2 GHz 40 % | power_mw | 2.041 | - | - |
| loop 2 GHz 40 % | vc_start | 0.6165 | - | - |
| loop 2 GHz 40 % | vbn | 0.6311 | - | - |
| loop 2 GHz 40 % | vc_lock | 0.7265 | - | - |
| loop 2 GHz 40 % | vc_ripple_mv | 0.218 | - | - |
| loop 2 GHz 40 % | overshoot_pct | 2.846 | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 40 % | vc_start_err_mv | 14.56 | <= 20 mV (vc_start) | met |
| loop 2 GHz 60 % | duty_pct | 50.11 / 50.05 | 49 to 51 % (duty_2g) | met |
| loop 2 GHz 60 % | duty_p_pct | 50.11 | - | - |
| loop 2 GHz 60 % | duty_n_pct | 50.05 | - | - |
| loop 2 GHz 60 % | common_pct | 0.0764 | -0.25 to 0.25 % (common) | met |
| loop 2 GHz 60 % | lock_ns | 86.94 | - | - |
| loop 2 GHz 60 % | locked | 1 | - | - |
| loop 2 GHz 60 % | power_mw | 2.05 | - | - |
| loop 2 GHz 60 % | vc_start | 0.6172 | - | - |
| loop 2 GHz 60 % | vbn | 0.6311 | - | - |
| loop 2 GHz 60 % | vc_lock | 0.5302 | - | - |
| loop 2 GHz 60 % | vc_ripple_mv | 0.218 | - | - |
| loop 2 GHz 60 % | overshoot_pct | 5.912 | <= 2.5 % (overshoot) | missed |
| loop 2 GHz 60 % | vc_start_err_mv | 13.84 | - | - |
<!-- crossings end -->

### What the crossings show

No crossing met every row that judges it, and four kinds of miss stand out. The crossings with slow devices at
2 GHz do not lock: at 105 C and 1.08 V the loop is in the same limit cycle as at CI's slow corner, and at -40 C and
1.32 V it rings with about 10 points of overshoot. Fast devices at 105 C and 1.08 V with res and cap wcs do not
lock at 2 GHz either (locked 0 at 40 and 60 % in), and their chain misses chain_range_dn (38.92 % against 38 %);
fast devices at -40 C and 1.32 V with bcs passives lock, but with a common error of -0.273 % at 40 % in and an
overshoot of 2.79 points at 60 % in. With typical devices, bcs passives (a smaller Rs Cf) make the loop faster and
it overshoots by 2.8 and 5.9 points, and wcs passives slow the 40 % case so that its window does not settle. At
105 C and 1.08 V the DAC step leaves its band (0.144 % with ss devices, 0.172 % with ff devices), since the unit
current does not follow VDD / Rs (DR11). None of these is mended yet; they stand in signoff/pending as
crossings-misses, next to the slow-corner items that CI reports.

The two crossings where the passives pull hardest against the transistors are also rows of their own in CI, on the
drawn core extracted (signoff/moidc_crossings.toml, loop bench, whole macro): ss devices at 1.08 V and -40 C with
bcs passives at 0.8 GHz, 40 % in, and ff devices at 1.32 V and 105 C with wcs passives at 2 GHz, 40 % in, each with
its judged window six time constants after EN. Their figures, from the CI run, are in the README's extracted-core
section.

<!-- trim-sweep begin -->
## Frozen trim codes

Each mismatch sample is trimmed at typical (tt, 1.2 V, 27 C) on the DC bench, and its code is frozen. The loop then
runs with that code on the same sample at 2 GHz with 40 % input duty, with typical devices at 105 C and 1.08 V and at
-40 C and 1.32 V. Each run is judged by the rows of the sign-off configuration for the loop at 2 GHz and 40 %: locked
>= 1 (main_corners), duty_pct 49 to 51 % (duty_2g), lock_ns <= 200 ns (lock_2g). The mismatch draw of each loop deck
is checked against the DC bench's for the same sample, and a draw that differs is an error.

Run: `make trim-sweep`, 2026-12-24, commit 93914e7, seeds 1 to 30, 7 at a time.

23 of 60 loop runs met every row.

Misses:

- seed 1 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) window quarters differ by
  0.0543 % (first 50.0695 %, last 50.0152 %, limit 0.05 %); locked 0, power_mw 1.671, vc_start 0.5584, vbn 0.5692,
  vc_lock 0.6681, vc_ripple_mv 0.057, overshoot_pct 6.141, unlocked window average CKP_OUT 49.871 %, CKN_OUT 50.031 %,
  common -0.049 % (not a duty figure)
- seed 2 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band last
  in the cycle at 313.778 ns (duty 47.7452 %), window starts at 214.284 ns; locked 0, power_mw 1.647, vc_start 0.5501,
  vbn 0.5701, vc_lock 0.685, vc_ripple_mv 0.396, overshoot_pct 49.83, unlocked window average CKP_OUT 47.233 %,
  CKN_OUT 48.945 %, common -1.911 % (not a duty figure)
- seed 3 (code -1) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band last
  in the cycle at 313.782 ns (duty 48.2297 %), window starts at 214.283 ns; locked 0, power_mw 1.646, vc_start 0.547,
  vbn 0.5683, vc_lock 0.6517, vc_ripple_mv 0.057, overshoot_pct 16.56, unlocked window average CKP_OUT 48.199 %,
  CKN_OUT 48.332 %, common -1.735 % (not a duty figure)
- seed 4 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band last
  in the cycle at 313.503 ns (duty 59.8113 %), window starts at 208.901 ns; locked 0, power_mw 1.626, vc_start 0.56,
  vbn 0.5706, vc_lock 0.6822, vc_ripple_mv 2.83, overshoot_pct 49.89, unlocked window average CKP_OUT 52.073 %,
  CKN_OUT 58.503 %, common +5.288 % (not a duty figure)
- seed 4 (code +0) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band last
  in the cycle at 313.808 ns (duty 52.6488 %), window starts at 214.308 ns; locked 0, power_mw 2.443, vc_start 0.6901,
  vbn 0.6987, vc_lock 0.81, vc_ripple_mv 0.271, unlocked window average CKP_OUT 52.683 %, CKN_OUT 52.650 %, common
  +2.667 % (not a duty figure)
- seed 5 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band last
  in the cycle at 313.777 ns (duty 48.4292 %), window starts at 214.278 ns; locked 0, power_mw 1.658, vc_start 0.553,
  vbn 0.5719, vc_lock 0.6711, vc_ripple_mv 0.061, overshoot_pct 36.45, unlocked window average CKP_OUT 48.366 %,
  CKN_OUT 48.640 %, common -1.497 % (not a duty figure)
- seed 6 (code -2) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band last
  in the cycle at 313.774 ns (duty 47.9868 %), window starts at 214.275 ns; locked 0, power_mw 1.658, vc_start 0.547,
  vbn 0.5676, vc_lock 0.6694, vc_ripple_mv 0.062, overshoot_pct 30.4, unlocked window average CKP_OUT 47.942 %,
  CKN_OUT 48.149 %, common -1.955 % (not a duty figure)
- seed 7 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band last
  in the cycle at 313.988 ns (duty 63.7958 %), window starts at 207.949 ns; locked 0, power_mw 1.576, vc_start 0.5507,
  vbn 0.5648, vc_lock 0.6675, vc_ripple_mv 26.73, overshoot_pct 49.79, unlocked window average CKP_OUT 47.338 %,
  CKN_OUT 53.398 %, common +0.368 % (not a duty figure)
- seed 7 (code +0) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band last
  in the cycle at 313.814 ns (duty 51.1714 %), window starts at 214.314 ns; locked 0, power_mw 2.44, vc_start 0.6817,
  vbn 0.6912, vc_lock 0.8289, vc_ripple_mv 0.273, unlocked window average CKP_OUT 51.072 %, CKN_OUT 51.173 %, common
  +1.122 % (not a duty figure)
- seed 8 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band last
  in the cycle at 313.930 ns (duty 77.6660 %), window starts at 155.011 ns; locked 0, power_mw 1.498, vc_start 0.5534,
  vbn 0.5704, vc_lock 0.6578, vc_ripple_mv 45.01, overshoot_pct 49.93, unlocked window average CKP_OUT 48.580 %,
  CKN_OUT 54.918 %, common +1.749 % (not a duty figure)
- seed 9 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band last
  in the cycle at 289.533 ns (duty 48.9969 %), window starts at 214.025 ns; locked 0, power_mw 1.653, vc_start 0.5521,
  vbn 0.5683, vc_lock 0.6822, vc_ripple_mv 0.236, overshoot_pct 49.73, unlocked window average CKP_OUT 48.725 %,
  CKN_OUT 49.828 %, common -0.723 % (not a duty figure)
- seed 10 (code -1) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.776 ns (duty 45.2185 %), window starts at 214.277 ns; locked 0, power_mw 1.644, vc_start
  0.5471, vbn 0.5656, vc_lock 0.6761, vc_ripple_mv 0.104, overshoot_pct 49.82, unlocked window average CKP_OUT 45.074
  %, CKN_OUT 45.582 %, common -4.672 % (not a duty figure)
- seed 10 (code -1) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.820 ns (duty 48.7016 %), window starts at 214.320 ns; locked 0, power_mw 2.425, vc_start
  0.6804, vbn 0.6919, vc_lock 0.7926, vc_ripple_mv 0.269, unlocked window average CKP_OUT 48.740 %, CKN_OUT 48.703 %,
  common -1.278 % (not a duty figure)
- seed 11 (code +1) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.778 ns (duty 47.8355 %), window starts at 214.279 ns; locked 0, power_mw 1.657, vc_start
  0.5498, vbn 0.5703, vc_lock 0.675, vc_ripple_mv 0.061, overshoot_pct 49.51, unlocked window average CKP_OUT 47.758
  %, CKN_OUT 47.920 %, common -2.161 % (not a duty figure)
- seed 12 (code -2) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) window quarters differ by
  0.0995 % (first 49.4881 %, last 49.5877 %, limit 0.05 %); locked 0, power_mw 1.67, vc_start 0.554, vbn 0.568,
  vc_lock 0.6763, vc_ripple_mv 0.057, overshoot_pct 13.61, unlocked window average CKP_OUT 49.561 %, CKN_OUT 49.820 %,
  common -0.309 % (not a duty figure)
- seed 13 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.931 ns (duty 78.8049 %), window starts at 191.060 ns; locked 0, power_mw 1.423, vc_start
  0.5569, vbn 0.5726, vc_lock 0.6586, vc_ripple_mv 66.9, overshoot_pct 49.96, unlocked window average CKP_OUT 54.212
  %, CKN_OUT 65.367 %, common +9.789 % (not a duty figure)
- seed 14 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.778 ns (duty 48.3517 %), window starts at 214.278 ns; locked 0, power_mw 1.674, vc_start
  0.5508, vbn 0.5674, vc_lock 0.663, vc_ripple_mv 0.056, overshoot_pct 3.87, unlocked window average CKP_OUT 48.343 %,
  CKN_OUT 48.536 %, common -1.560 % (not a duty figure)
- seed 15 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.778 ns (duty 48.0455 %), window starts at 214.279 ns; locked 0, power_mw 1.646, vc_start
  0.5515, vbn 0.5686, vc_lock 0.6671, vc_ripple_mv 0.07, overshoot_pct 49.59, unlocked window average CKP_OUT 47.929
  %, CKN_OUT 48.213 %, common -1.929 % (not a duty figure)
- seed 16 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.777 ns (duty 46.6986 %), window starts at 214.277 ns; locked 0, power_mw 1.656, vc_start
  0.5523, vbn 0.5675, vc_lock 0.6699, vc_ripple_mv 0.062, overshoot_pct 25.66, unlocked window average CKP_OUT 46.651
  %, CKN_OUT 46.915 %, common -3.217 % (not a duty figure)
- seed 17 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.534 ns (duty 51.6204 %), window starts at 214.003 ns; locked 0, power_mw 1.657, vc_start
  0.5532, vbn 0.5662, vc_lock 0.6769, vc_ripple_mv 0.863, overshoot_pct 49.83, unlocked window average CKP_OUT 49.579
  %, CKN_OUT 52.869 %, common +1.224 % (not a duty figure)
- seed 17 (code +0) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.817 ns (duty 51.0355 %), window starts at 214.317 ns; locked 0, power_mw 2.443, vc_start
  0.6833, vbn 0.6923, vc_lock 0.8105, vc_ripple_mv 0.273, unlocked window average CKP_OUT 51.129 %, CKN_OUT 51.037 %,
  common +1.083 % (not a duty figure)
- seed 18 (code +1) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 273.771 ns (duty 51.0024 %), window starts at 214.276 ns; locked 0, power_mw 1.66, vc_start
  0.5587, vbn 0.572, vc_lock 0.6862, vc_ripple_mv 0.263, overshoot_pct 49.73, unlocked window average CKP_OUT 49.889
  %, CKN_OUT 50.893 %, common +0.391 % (not a duty figure)
- seed 18 (code +1) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.810 ns (duty 51.2880 %), window starts at 214.310 ns; locked 0, power_mw 2.445, vc_start
  0.6931, vbn 0.6999, vc_lock 0.8137, vc_ripple_mv 0.272, unlocked window average CKP_OUT 51.217 %, CKN_OUT 51.289 %,
  common +1.253 % (not a duty figure)
- seed 19 (code -2) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.782 ns (duty 46.7043 %), window starts at 214.283 ns; locked 0, power_mw 1.653, vc_start
  0.5447, vbn 0.5699, vc_lock 0.6745, vc_ripple_mv 0.059, overshoot_pct 38.19, unlocked window average CKP_OUT 46.647
  %, CKN_OUT 46.889 %, common -3.232 % (not a duty figure)
- seed 20 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) window quarters differ by
  0.0514 % (first 50.3233 %, last 50.3747 %, limit 0.05 %); locked 0, power_mw 1.657, vc_start 0.5505, vbn 0.5665,
  vc_lock 0.6464, vc_ripple_mv 0.057, overshoot_pct 5.244, unlocked window average CKP_OUT 50.362 %, CKN_OUT 50.408 %,
  common +0.385 % (not a duty figure)
- seed 21 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.771 ns (duty 53.7539 %), window starts at 214.272 ns; locked 0, power_mw 1.662, vc_start
  0.5607, vbn 0.5693, vc_lock 0.6691, vc_ripple_mv 0.066, overshoot_pct 24.59, unlocked window average CKP_OUT 53.680
  %, CKN_OUT 53.960 %, common +3.820 % (not a duty figure)
- seed 21 (code +0) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.814 ns (duty 52.4046 %), window starts at 214.314 ns; locked 0, power_mw 2.455, vc_start
  0.6897, vbn 0.6962, vc_lock 0.7899, vc_ripple_mv 0.271, unlocked window average CKP_OUT 52.348 %, CKN_OUT 52.405 %,
  common +2.377 % (not a duty figure)
- seed 22 (code -1) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 287.040 ns (duty 48.9986 %), window starts at 214.037 ns; locked 0, power_mw 1.66, vc_start
  0.5504, vbn 0.567, vc_lock 0.673, vc_ripple_mv 0.087, overshoot_pct 49.72, unlocked window average CKP_OUT 48.912 %,
  CKN_OUT 49.285 %, common -0.901 % (not a duty figure)
- seed 23 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.775 ns (duty 48.0560 %), window starts at 214.299 ns; locked 0, power_mw 1.639, vc_start
  0.5625, vbn 0.573, vc_lock 0.6767, vc_ripple_mv 1.961, overshoot_pct 49.78, unlocked window average CKP_OUT 47.442
  %, CKN_OUT 53.165 %, common +0.303 % (not a duty figure)
- seed 24 (code +1) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.780 ns (duty 48.5066 %), window starts at 214.286 ns; locked 0, power_mw 1.659, vc_start
  0.5495, vbn 0.5651, vc_lock 0.6741, vc_ripple_mv 0.421, overshoot_pct 49.76, unlocked window average CKP_OUT 47.982
  %, CKN_OUT 49.526 %, common -1.246 % (not a duty figure)
- seed 25 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.778 ns (duty 48.1414 %), window starts at 214.278 ns; locked 0, power_mw 1.668, vc_start
  0.5506, vbn 0.5667, vc_lock 0.6566, vc_ripple_mv 0.057, overshoot_pct 6.17, unlocked window average CKP_OUT 48.130
  %, CKN_OUT 48.215 %, common -1.827 % (not a duty figure)
- seed 26 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.785 ns (duty 46.0986 %), window starts at 214.318 ns; locked 0, power_mw 1.641, vc_start
  0.5537, vbn 0.5727, vc_lock 0.6895, vc_ripple_mv 2.697, overshoot_pct 49.91, unlocked window average CKP_OUT 45.830
  %, CKN_OUT 51.451 %, common -1.360 % (not a duty figure)
- seed 27 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.777 ns (duty 48.2249 %), window starts at 214.278 ns; locked 0, power_mw 1.655, vc_start
  0.5478, vbn 0.5672, vc_lock 0.6746, vc_ripple_mv 0.069, overshoot_pct 49.65, unlocked window average CKP_OUT 48.137
  %, CKN_OUT 48.475 %, common -1.694 % (not a duty figure)
- seed 28 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.780 ns (duty 47.1060 %), window starts at 214.281 ns; locked 0, power_mw 1.651, vc_start
  0.5506, vbn 0.568, vc_lock 0.6706, vc_ripple_mv 0.081, overshoot_pct 49.82, unlocked window average CKP_OUT 46.963
  %, CKN_OUT 47.541 %, common -2.748 % (not a duty figure)
- seed 29 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.782 ns (duty 48.8202 %), window starts at 214.283 ns; locked 0, power_mw 1.656, vc_start
  0.5558, vbn 0.5709, vc_lock 0.6663, vc_ripple_mv 0.062, overshoot_pct 21.93, unlocked window average CKP_OUT 48.765
  %, CKN_OUT 48.996 %, common -1.120 % (not a duty figure)
- seed 30 (code +0) at tt devices, 105 C, 1.08 V, res and cap typ: not locked: v(ckp_out) left the 50 +-1.0 % band
  last in the cycle at 313.771 ns (duty 51.3306 %), window starts at 214.271 ns; locked 0, power_mw 1.662, vc_start
  0.555, vbn 0.569, vc_lock 0.6802, vc_ripple_mv 0.065, overshoot_pct 14.95, unlocked window average CKP_OUT 51.299 %,
  CKN_OUT 51.417 %, common +1.358 % (not a duty figure)
- seed 30 (code +0) at tt devices, -40 C, 1.32 V, res and cap typ: not locked: v(ckn_out) left the 50 +-1.0 % band
  last in the cycle at 313.805 ns (duty 51.2396 %), window starts at 214.305 ns; locked 0, power_mw 2.442, vc_start
  0.6832, vbn 0.6958, vc_lock 0.817, vc_ripple_mv 0.274, unlocked window average CKP_OUT 51.186 %, CKN_OUT 51.242 %,
  common +1.214 % (not a duty figure)

Conditions: tt_105c_1v08 is tt devices, 105 C, 1.08 V, res and cap typ; tt_m40c_1v32 is tt devices, -40 C, 1.32 V, res
and cap typ.

| seed | code | residual % | condition | CKP_OUT duty % | CKN_OUT duty % | common % | locked | lock ns | result |
|---|---|---|---|---|---|---|---|---|---|
| 1 | +0 | -0.092 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 1 | +0 | -0.092 | tt_m40c_1v32 | 50.406 | 50.593 | 0.499 | 1 | 90.3 | met |
| 2 | +0 | -0.054 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 2 | +0 | -0.054 | tt_m40c_1v32 | 49.860 | 50.032 | -0.054 | 1 | 74.0 | met |
| 3 | -1 | +0.001 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 3 | -1 | +0.001 | tt_m40c_1v32 | 50.142 | 50.136 | 0.139 | 1 | 73.3 | met |
| 4 | +0 | +0.018 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 4 | +0 | +0.018 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
| 5 | +0 | -0.082 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 5 | +0 | -0.082 | tt_m40c_1v32 | 50.049 | 50.223 | 0.136 | 1 | 80.3 | met |
| 6 | -2 | +0.008 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 6 | -2 | +0.008 | tt_m40c_1v32 | 49.900 | 49.842 | -0.129 | 1 | 76.0 | met |
| 7 | +0 | -0.037 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 7 | +0 | -0.037 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
| 8 | +0 | -0.053 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 8 | +0 | -0.053 | tt_m40c_1v32 | 50.503 | 50.656 | 0.580 | 1 | 96.8 | met |
| 9 | +0 | -0.038 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 9 | +0 | -0.038 | tt_m40c_1v32 | 50.183 | 50.275 | 0.229 | 1 | 76.8 | met |
| 10 | -1 | +0.008 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 10 | -1 | +0.008 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
| 11 | +1 | -0.047 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 11 | +1 | -0.047 | tt_m40c_1v32 | 50.156 | 50.295 | 0.225 | 1 | 79.8 | met |
| 12 | -2 | +0.015 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 12 | -2 | +0.015 | tt_m40c_1v32 | 50.804 | 50.812 | 0.808 | 1 | 108.8 | met |
| 13 | +0 | -0.025 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 13 | +0 | -0.025 | tt_m40c_1v32 | 50.400 | 50.452 | 0.426 | 1 | 79.3 | met |
| 14 | +0 | -0.085 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 14 | +0 | -0.085 | tt_m40c_1v32 | 50.191 | 50.373 | 0.282 | 1 | 91.3 | met |
| 15 | +0 | -0.006 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 15 | +0 | -0.006 | tt_m40c_1v32 | 50.112 | 50.137 | 0.125 | 1 | 68.8 | met |
| 16 | +0 | -0.042 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 16 | +0 | -0.042 | tt_m40c_1v32 | 49.566 | 49.719 | -0.358 | 1 | 79.5 | met |
| 17 | +0 | +0.100 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 17 | +0 | +0.100 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
| 18 | +1 | -0.006 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 18 | +1 | -0.006 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
| 19 | -2 | +0.011 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 19 | -2 | +0.011 | tt_m40c_1v32 | 49.800 | 49.732 | -0.234 | 1 | 81.0 | met |
| 20 | +0 | +0.022 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 20 | +0 | +0.022 | tt_m40c_1v32 | 50.925 | 50.971 | 0.948 | 1 | 146.3 | met |
| 21 | +0 | -0.001 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 21 | +0 | -0.001 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
| 22 | -1 | +0.033 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 22 | -1 | +0.033 | tt_m40c_1v32 | 50.470 | 50.433 | 0.452 | 1 | 84.8 | met |
| 23 | +0 | +0.013 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 23 | +0 | +0.013 | tt_m40c_1v32 | 50.760 | 50.779 | 0.769 | 1 | 92.8 | met |
| 24 | +1 | -0.036 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 24 | +1 | -0.036 | tt_m40c_1v32 | 50.452 | 50.536 | 0.494 | 1 | 83.3 | met |
| 25 | +0 | -0.026 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 25 | +0 | -0.026 | tt_m40c_1v32 | 50.312 | 50.395 | 0.354 | 1 | 82.8 | met |
| 26 | +0 | +0.043 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 26 | +0 | +0.043 | tt_m40c_1v32 | 50.977 | 50.952 | 0.965 | 1 | 129.8 | met |
| 27 | +0 | -0.010 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 27 | +0 | -0.010 | tt_m40c_1v32 | 49.856 | 49.921 | -0.111 | 1 | 75.0 | met |
| 28 | +0 | -0.031 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 28 | +0 | -0.031 | tt_m40c_1v32 | 49.478 | 49.655 | -0.433 | 1 | 83.5 | met |
| 29 | +0 | -0.022 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 29 | +0 | -0.022 | tt_m40c_1v32 | 50.182 | 50.267 | 0.225 | 1 | 73.8 | met |
| 30 | +0 | -0.026 | tt_105c_1v08 | - | - | - | 0 | - | missed |
| 30 | +0 | -0.026 | tt_m40c_1v32 | - | - | - | 0 | - | missed |
<!-- trim-sweep end -->
