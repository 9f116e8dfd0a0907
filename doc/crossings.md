# Crossings

We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges
allow: slow and cold at high supply (ss_cold_hv: ss, 0 C, 1.98 V), fast and hot at low supply (ff_hot_lv:
ff, 100 C, 1.62 V), and passives against transistors (ss devices with res and cap low, ff devices with res
and cap high, each at 0 and 100 C and at 1.62 and 1.98 V). The tc bench also ran at every device corner with
each resistor and capacitor corner at 1.8 V. The corners are in crossings/crossings.toml, which includes the
macro's configuration; CI does not run them.

The run is `make crossings` of 2026-12-24 (03:56 to 04:45 on 8 cores shared with other work), with the ring,
the restorers and the latches extracted from their layout and the other blocks schematic. The tables below
are the output of crossings/table.py on that run's logs: first the figures of each bench at each point, then
signoff's verdict for each row, at the worst point.

Every row holds at every crossing. Two margins are thin:
- resolution: 1727 steps at ff devices with high-resistance poly, 0 C, 1.98 V (limit 1600), where the
  reference gives its least current (1.39 uA);
- ring_tc: 0.253 %/C at ss devices with low-resistance poly at 1.62 V (limit 0.25), on the 90-100 C step,
  where the reference's current is highest (~3.8 uA) and its p-mirror and the ring's feed come near the
  edge of saturation.

The ready detector's trip stays at 0.47 of the reference's current or less (ff devices, res and cap high,
0 C, 1.98 V) and the bias-crossing configuration in signoff/ keeps those points as rows in CI.

The one-point residual of the ring's temperature curve is the largest error over 0-100 C after scaling the
curve at 50 C and mapping it through typical's quadratic fit. At nominal resistors every device corner is
within 0.84 C. With res and cap low or high it is 1.68-2.74 C, worst at ss devices with low-resistance poly,
against 2.08-3.52 C in the design review's run on the schematic (R24). The tc bench's 1 ns step quantises the ring's period
(typical against its own fit leaves 0.23 C here, and 0.45-1.06 C in the schematic runs of the attempts). doc/mrt_bias.md records
the attempts to bring the residual within 2 C.

| bench | point | figures |
|---|---|---|
| bias | ff_hot_lv | startup_ok 1, i_ref_ua 2.2977, t_start_us 2.7977, rdy_trip_ratio 0.12186, stuck_rdy_max_v 1.2045e-05 |
| bias | ff_rh_0c_hv | startup_ok 1, i_ref_ua 1.3903, t_start_us 2.9955, rdy_trip_ratio 0.46751, stuck_rdy_max_v 6.5364e-08 |
| bias | ff_rh_0c_lv | startup_ok 1, i_ref_ua 1.3565, t_start_us 2.8107, rdy_trip_ratio 0.28014, stuck_rdy_max_v 4.5123e-08 |
| bias | ff_rh_100c_hv | startup_ok 1, i_ref_ua 1.8265, t_start_us 2.6062, rdy_trip_ratio 0.24638, stuck_rdy_max_v 1.4264e-05 |
| bias | ff_rh_100c_lv | startup_ok 1, i_ref_ua 1.7868, t_start_us 2.4987, rdy_trip_ratio 0.1567, stuck_rdy_max_v 1.2045e-05 |
| bias | ss_cold_hv | startup_ok 1, i_ref_ua 2.0575, t_start_us 2.1987, rdy_trip_ratio 0.24787, stuck_rdy_max_v 2.144e-08 |
| bias | ss_rl_0c_hv | startup_ok 1, i_ref_ua 2.8031, t_start_us 0.66051, rdy_trip_ratio 0.18194, stuck_rdy_max_v 2.144e-08 |
| bias | ss_rl_0c_lv | startup_ok 1, i_ref_ua 2.726, t_start_us 2.2171, rdy_trip_ratio 0.11005, stuck_rdy_max_v 6.747e-09 |
| bias | ss_rl_100c_hv | startup_ok 1, i_ref_ua 4.0446, t_start_us 2.6056, rdy_trip_ratio 0.091481, stuck_rdy_max_v 5.0227e-07 |
| bias | ss_rl_100c_lv | startup_ok 1, i_ref_ua 3.7806, t_start_us 2.9813, rdy_trip_ratio 0.058192, stuck_rdy_max_v 4.7491e-07 |
| conv | ff_hot_lv temp=100.0 vdd=1.62 | code 3107, code_error_steps 0, t_wake_us 19.641, i_active_ua 12.137 |
| conv | ff_rh_0c_hv temp=0.0 vdd=1.98 | code 1727, code_error_steps 0, t_wake_us 19.391, i_active_ua 9.9917 |
| conv | ff_rh_0c_lv temp=0.0 vdd=1.62 | code 1767, code_error_steps 0, t_wake_us 19.641, i_active_ua 6.1952 |
| conv | ff_rh_100c_hv temp=100.0 vdd=1.98 | code 2469, code_error_steps 0, t_wake_us 19.641, i_active_ua 20.205 |
| conv | ff_rh_100c_lv temp=100.0 vdd=1.62 | code 2501, code_error_steps 0, t_wake_us 19.641, i_active_ua 10.429 |
| conv | ss_cold_hv temp=0.0 vdd=1.98 | code 2385, code_error_steps 1, t_wake_us 19.391, i_active_ua 9.7193 |
| conv | ss_rl_0c_hv temp=0.0 vdd=1.98 | code 3168, code_error_steps 0, t_wake_us 19.391, i_active_ua 12.459 |
| conv | ss_rl_0c_lv temp=0.0 vdd=1.62 | code 3209, code_error_steps 0, t_wake_us 19.641, i_active_ua 10.225 |
| conv | ss_rl_100c_hv temp=100.0 vdd=1.98 | code 4659, code_error_steps 0, t_wake_us 19.641, i_active_ua 18.524 |
| conv | ss_rl_100c_lv temp=100.0 vdd=1.62 | code 4496, code_error_steps 0, t_wake_us 19.641, i_active_ua 14.842 |
| pd | ff_hot_lv | i_pd_na 2.9886 |
| pd | ff_rh_0c_hv | i_pd_na 0.34401 |
| pd | ff_rh_0c_lv | i_pd_na 0.12402 |
| pd | ff_rh_100c_hv | i_pd_na 4.7318 |
| pd | ff_rh_100c_lv | i_pd_na 2.9886 |
| pd | ss_cold_hv | i_pd_na 0.33842 |
| pd | ss_rl_0c_hv | i_pd_na 0.33842 |
| pd | ss_rl_0c_lv | i_pd_na 0.12281 |
| pd | ss_rl_100c_hv | i_pd_na 0.44269 |
| pd | ss_rl_100c_lv | i_pd_na 0.22415 |
| tc | ff_hot_lv | tc_min_pct_per_c 0.30752, f0_mhz 4.4809, f100_mhz 6.4433 |
| tc | ff_rh | tc_min_pct_per_c 0.31223, f0_mhz 3.5918, f100_mhz 5.1352 |
| tc | ff_rh_0c_hv | tc_min_pct_per_c 0.31522, f0_mhz 3.5526, f100_mhz 5.1025 |
| tc | ff_rh_0c_lv | tc_min_pct_per_c 0.30753, f0_mhz 3.6391, f100_mhz 5.1844 |
| tc | ff_rh_100c_hv | tc_min_pct_per_c 0.31522, f0_mhz 3.5526, f100_mhz 5.1025 |
| tc | ff_rh_100c_lv | tc_min_pct_per_c 0.30753, f0_mhz 3.6391, f100_mhz 5.1844 |
| tc | ff_rl | tc_min_pct_per_c 0.32158, f0_mhz 5.7966, f100_mhz 8.5102 |
| tc | ff_rn | tc_min_pct_per_c 0.31502, f0_mhz 4.4294, f100_mhz 6.4022 |
| tc | fs_rh | tc_min_pct_per_c 0.29965, f0_mhz 3.9753, f100_mhz 5.6791 |
| tc | fs_rl | tc_min_pct_per_c 0.30858, f0_mhz 6.455, f100_mhz 9.4269 |
| tc | fs_rn | tc_min_pct_per_c 0.30769, f0_mhz 4.9157, f100_mhz 7.1029 |
| tc | sf_rh | tc_min_pct_per_c 0.3093, f0_mhz 3.6297, f100_mhz 5.1834 |
| tc | sf_rl | tc_min_pct_per_c 0.32687, f0_mhz 5.9348, f100_mhz 8.7267 |
| tc | sf_rn | tc_min_pct_per_c 0.31839, f0_mhz 4.4994, f100_mhz 6.5178 |
| tc | ss_cold_hv | tc_min_pct_per_c 0.31807, f0_mhz 4.9438, f100_mhz 7.2094 |
| tc | ss_rh | tc_min_pct_per_c 0.3047, f0_mhz 4.0194, f100_mhz 5.751 |
| tc | ss_rl | tc_min_pct_per_c 0.2997, f0_mhz 6.6025, f100_mhz 9.683 |
| tc | ss_rl_0c_hv | tc_min_pct_per_c 0.31147, f0_mhz 6.5436, f100_mhz 9.681 |
| tc | ss_rl_0c_lv | tc_min_pct_per_c 0.25317, f0_mhz 6.6162, f100_mhz 9.372 |
| tc | ss_rl_100c_hv | tc_min_pct_per_c 0.31147, f0_mhz 6.5436, f100_mhz 9.681 |
| tc | ss_rl_100c_lv | tc_min_pct_per_c 0.25317, f0_mhz 6.6162, f100_mhz 9.372 |
| tc | ss_rn | tc_min_pct_per_c 0.31363, f0_mhz 5.0014, f100_mhz 7.2546 |
| tc | tt | tc_min_pct_per_c 0.31704, f0_mhz 4.7049, f100_mhz 6.8091 |
| tc | tt_rh | tc_min_pct_per_c 0.3136, f0_mhz 3.7966, f100_mhz 5.4296 |
| tc | tt_rl | tc_min_pct_per_c 0.32527, f0_mhz 6.1796, f100_mhz 9.0895 |

| bench | row | worst figure | at | verdict |
|---|---|---|---|---|
| bias | powerdown_current | 4.73185 nA (at most 200) | ff_rh_100c_hv | met on the schematic |
| bias | bias_startup | 1 (at least 1) | ss_cold_hv | met on the schematic |
| bias | ready_stuck | 1.42636e-05 V (at most 0.3) | ff_rh_100c_hv | met on the schematic |
| bias | ready_margin | 0.467509 (at most 0.6) | ff_rh_0c_hv | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ff_hot_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | function | 0 steps (at most 2) | ff_hot_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | active_current | 12.137 uA (at most 40) | ff_hot_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | wake_time | 19.641 us (at most 25) | ff_hot_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | resolution | 3107 steps (at least 1600) | ff_hot_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ff_rh_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | function | 0 steps (at most 2) | ff_rh_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | active_current | 9.99173 uA (at most 40) | ff_rh_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | wake_time | 19.391 us (at most 25) | ff_rh_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | resolution | 1727 steps (at least 1600) | ff_rh_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ff_rh_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | function | 0 steps (at most 2) | ff_rh_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | active_current | 6.1952 uA (at most 40) | ff_rh_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | wake_time | 19.641 us (at most 25) | ff_rh_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | resolution | 1767 steps (at least 1600) | ff_rh_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ff_rh_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | function | 0 steps (at most 2) | ff_rh_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | active_current | 20.2051 uA (at most 40) | ff_rh_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | wake_time | 19.641 us (at most 25) | ff_rh_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | resolution | 2469 steps (at least 1600) | ff_rh_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ff_rh_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | function | 0 steps (at most 2) | ff_rh_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | active_current | 10.4292 uA (at most 40) | ff_rh_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | wake_time | 19.641 us (at most 25) | ff_rh_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | resolution | 2501 steps (at least 1600) | ff_rh_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | function_tt | 1 steps (at most 2) | ss_cold_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | function | 1 steps (at most 2) | ss_cold_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | active_current | 9.71933 uA (at most 40) | ss_cold_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | wake_time | 19.391 us (at most 25) | ss_cold_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | resolution | 2385 steps (at least 1600) | ss_cold_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ss_rl_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | function | 0 steps (at most 2) | ss_rl_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | active_current | 12.459 uA (at most 40) | ss_rl_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | wake_time | 19.391 us (at most 25) | ss_rl_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | resolution | 3168 steps (at least 1600) | ss_rl_0c_hv temp=0.0 vdd=1.98 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ss_rl_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | function | 0 steps (at most 2) | ss_rl_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | active_current | 10.2245 uA (at most 40) | ss_rl_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | wake_time | 19.641 us (at most 25) | ss_rl_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | resolution | 3209 steps (at least 1600) | ss_rl_0c_lv temp=0.0 vdd=1.62 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ss_rl_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | function | 0 steps (at most 2) | ss_rl_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | active_current | 18.524 uA (at most 40) | ss_rl_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | wake_time | 19.641 us (at most 25) | ss_rl_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | resolution | 4659 steps (at least 1600) | ss_rl_100c_hv temp=100.0 vdd=1.98 | met on the schematic |
| conv | function_tt | 0 steps (at most 2) | ss_rl_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | function | 0 steps (at most 2) | ss_rl_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | active_current | 14.8419 uA (at most 40) | ss_rl_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | wake_time | 19.6413 us (at most 25) | ss_rl_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| conv | resolution | 4496 steps (at least 1600) | ss_rl_100c_lv temp=100.0 vdd=1.62 | met on the schematic |
| tc | ring_tc | 0.253167 %/C (at least 0.25) | ss_rl_0c_lv | met on the schematic |

One-point residual of the ring's temperature curve (C), tc bench at 1.8 V:

| devices | res and cap low | nominal | res and cap high |
|---|---|---|---|
| tt | 2.41 | 0.23 | 1.68 |
| ss | 2.74 | 0.60 | 1.71 |
| ff | 1.97 | 0.29 | 2.00 |
| sf | 2.55 | 0.47 | 1.85 |
| fs | 1.85 | 0.84 | 1.82 |
