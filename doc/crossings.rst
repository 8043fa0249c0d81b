Crossings
=========

The runs below were made by ``make crossings`` on the schematic benches of
``signoff/gimtherm.toml`` with the drawn core extracted, at the crossings of the specification's
ranges that the three sign-off corners do not reach. Every line is printed by ``signoff sim``;
a missed row says so in its own line. ``signoff sim`` judges every row of the configuration at
every corner it runs, so density_typical and supply_current, which bind at tt alone (3.3 V and
27 °C), print as missed wherever a crossing's figure lies outside them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, passives, supply and temperature
   * - ss_hot_low
     - ss MOS, wcs passives and HBT, 3.0 V, vddd 1.08 V, 140 °C
   * - ff_cold_low
     - ff MOS, bcs passives and HBT, 3.0 V, vddd 1.08 V, -20 °C
   * - tt_passives_wcs
     - tt MOS, wcs passives and HBT, 3.3 V, vddd 1.2 V, 27 °C
   * - tt_passives_bcs
     - tt MOS, bcs passives and HBT, 3.3 V, vddd 1.2 V, 27 °C
   * - sf_cold_low
     - sf MOS, typical passives, 3.0 V, vddd 1.08 V, -20 °C
   * - fs_cold_low
     - fs MOS, typical passives, 3.0 V, vddd 1.08 V, -20 °C
   * - sf
     - sf MOS, typical passives, 3.3 V, vddd 1.2 V, 27 °C, and the bench's grid of -20 to 140 °C and 3.0 to 3.6 V
   * - fs
     - fs MOS, typical passives, 3.3 V, vddd 1.2 V, 27 °C, and the bench's grid of -20 to 140 °C and 3.0 to 3.6 V
   * - tt_cold_low
     - tt MOS, typical passives, 3.0 V, vddd 1.08 V, -20 °C
   * - tt_cold_high
     - tt MOS, typical passives, 3.6 V, vddd 1.32 V, -20 °C
   * - tt_hot_low
     - tt MOS, typical passives, 3.0 V, vddd 1.08 V, 140 °C
   * - tt_hot_high
     - tt MOS, typical passives, 3.6 V, vddd 1.32 V, 140 °C
   * - ss_cold_high
     - ss MOS, wcs passives and HBT, 3.6 V, vddd 1.32 V, -20 °C
   * - ss_hot_high
     - ss MOS, wcs passives and HBT, 3.6 V, vddd 1.32 V, 140 °C
   * - ff_cold_high
     - ff MOS, bcs passives and HBT, 3.6 V, vddd 1.32 V, -20 °C
   * - ff_hot_low
     - ff MOS, bcs passives and HBT, 3.0 V, vddd 1.08 V, 140 °C

core, front end, OTA and phase generator
----------------------------------------

Run on 2026-12-27 on commit 0a2e962 with uncommitted changes: ``signoff sim bench/crossings.toml startup frontend stability strobe --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 5 --out build/crossings/0`` ended with exit code 0.

::

    startup ss_hot_low: settle_us=1.0843, vx_v=0.52163, vbe_v=0.53222, ready_us=0.46174, collector_max_v=0.53242, settle_vdda_v=1.9976, ready_vdda_v=2.4574, ready_margin_v=0.45989, ready_fell=0
    startup ff_cold_low: settle_us=0.71666, vx_v=0.31281, vbe_v=0.73165, ready_us=0.2473, collector_max_v=0.77127, settle_vdda_v=1.9896, ready_vdda_v=2.5621, ready_margin_v=0.5725, ready_fell=0
    startup tt_passives_wcs: settle_us=0.81378, vx_v=0.37252, vbe_v=0.6805, ready_us=0.28162, collector_max_v=0.72363, settle_vdda_v=1.993, ready_vdda_v=2.5636, ready_margin_v=0.57056, ready_fell=0
    startup tt_passives_bcs: settle_us=0.63999, vx_v=0.37372, vbe_v=0.6717, ready_us=0.27788, collector_max_v=0.70243, settle_vdda_v=2.04, ready_vdda_v=2.6091, ready_margin_v=0.56903, ready_fell=0
    stability ss_hot_low: ugf=1.2901e+06..1.0401e+07, phu=-103.74..-76.58, glow=41.547..74.526, pm1_int0_deg=98.46, ugf1_int0_mhz=3.6392, pm1_int1_deg=103.42, ugf1_int1_mhz=3.8783, pm1_hold_deg=91.862, ugf1_hold_mhz=6.0261, pm1_gap_deg=76.262, ugf1_gap_mhz=10.401, pm1_store_deg=87.411, ugf1_store_mhz=1.2901, pm1_reset_deg=89.462, ugf1_reset_mhz=1.459, phase_margin1_deg=76.262, pm2_int_deg=92.403, ugf2_int_mhz=4.7439, pm2_hold_deg=76.395, ugf2_hold_mhz=10.314, pm2_gap_deg=76.394, ugf2_gap_mhz=10.314, pm2_store_deg=86.775, ugf2_store_mhz=4.4875, pm2_reset_deg=85.161, ugf2_reset_mhz=4.5165, phase_margin2_deg=76.394, dc_gain_db=74.752, ota_ugf_hz=4.2683e+06, ota_ugf_mhz=4.2683
    stability ff_cold_low: ugf=2.6257e+06..1.9932e+07, phu=-107.12..-80.01, glow=42.917..79.094, pm1_int0_deg=92.579, ugf1_int0_mhz=6.9987, pm1_int1_deg=99.99, ugf1_int1_mhz=7.5106, pm1_hold_deg=86.159, ugf1_hold_mhz=11.428, pm1_gap_deg=72.882, ugf1_gap_mhz=19.932, pm1_store_deg=86.795, ugf1_store_mhz=2.6257, pm1_reset_deg=88.058, ugf1_reset_mhz=2.94, phase_margin1_deg=72.882, pm2_int_deg=87.165, ugf2_int_mhz=9.1106, pm2_hold_deg=73.074, ugf2_hold_mhz=19.702, pm2_gap_deg=73.073, ugf2_gap_mhz=19.702, pm2_store_deg=84.859, ugf2_store_mhz=8.6857, pm2_reset_deg=84.079, ugf2_reset_mhz=8.7606, phase_margin2_deg=73.073, dc_gain_db=79.302, ota_ugf_hz=8.6504e+06, ota_ugf_mhz=8.6504
    stability tt_passives_wcs: ugf=1.8377e+06..1.4729e+07, phu=-104.44..-78.897, glow=44.933..77.881, pm1_int0_deg=94.436, ugf1_int0_mhz=5.0095, pm1_int1_deg=101.1, ugf1_int1_mhz=5.3367, pm1_hold_deg=88.581, ugf1_hold_mhz=8.2798, pm1_gap_deg=75.565, ugf1_gap_mhz=14.729, pm1_store_deg=87.388, ugf1_store_mhz=1.8377, pm1_reset_deg=88.796, ugf1_reset_mhz=2.0595, phase_margin1_deg=75.565, pm2_int_deg=89.168, ugf2_int_mhz=6.5925, pm2_hold_deg=75.695, ugf2_hold_mhz=14.599, pm2_gap_deg=75.694, ugf2_gap_mhz=14.599, pm2_store_deg=86.586, ugf2_store_mhz=6.1725, pm2_reset_deg=85.723, ugf2_reset_mhz=6.2275, phase_margin2_deg=75.694, dc_gain_db=78.094, ota_ugf_hz=6.0773e+06, ota_ugf_mhz=6.0773
    stability tt_passives_bcs: ugf=2.5274e+06..1.9276e+07, phu=-106.92..-78.783, glow=42.264..78.449, pm1_int0_deg=94.18, ugf1_int0_mhz=6.8207, pm1_int1_deg=101.22, ugf1_int1_mhz=7.3724, pm1_hold_deg=87.364, ugf1_hold_mhz=11.129, pm1_gap_deg=73.076, ugf1_gap_mhz=19.276, pm1_store_deg=86.78, ugf1_store_mhz=2.5274, pm1_reset_deg=88.29, ugf1_reset_mhz=2.838, phase_margin1_deg=73.076, pm2_int_deg=88.263, ugf2_int_mhz=8.8433, pm2_hold_deg=73.266, ugf2_hold_mhz=19.059, pm2_gap_deg=73.265, ugf2_gap_mhz=19.059, pm2_store_deg=85.035, ugf2_store_mhz=8.4666, pm2_reset_deg=83.972, ugf2_reset_mhz=8.543, phase_margin2_deg=73.265, dc_gain_db=78.65, ota_ugf_hz=8.3324e+06, ota_ugf_mhz=8.3324
    frontend ss_hot_low: crossing_c=143.77, vx_27_v=0.37222, vbe_27_v=0.68047
    frontend ff_cold_low: crossing_c=138.43, vx_27_v=0.37361, vbe_27_v=0.67169
    frontend tt_passives_wcs: crossing_c=143.63, vx_27_v=0.37252, vbe_27_v=0.6805
    frontend tt_passives_bcs: crossing_c=138.38, vx_27_v=0.37372, vbe_27_v=0.6717
    strobe ss_hot_low: run_held_v=9.0726e-08, idle_current_ua=0.0035317, reset_after_store_ns=1.854, join_after_reset_ns=2.784, strobe_delay_ns=4.824, gap_ns=1.639, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=0.789, strobe_fall_after_p1e_ns=0.457, p1e_after_strobe_ns=3.739, supply_current_ua=4.6403
    strobe ff_cold_low: run_held_v=1.0444e-09, idle_current_ua=4.9331e-05, reset_after_store_ns=1.117, join_after_reset_ns=1.544, strobe_delay_ns=2.589, gap_ns=0.9298, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=0.473, strobe_fall_after_p1e_ns=0.256, p1e_after_strobe_ns=2.012, supply_current_ua=4.8668
    strobe tt_passives_wcs: run_held_v=3.8716e-10, idle_current_ua=2.0898e-05, reset_after_store_ns=1.195, join_after_reset_ns=1.781, strobe_delay_ns=2.973, gap_ns=1.064, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=0.533, strobe_fall_after_p1e_ns=0.293, p1e_after_strobe_ns=2.311, supply_current_ua=5.2814
    strobe tt_passives_bcs: run_held_v=3.8716e-10, idle_current_ua=2.0897e-05, reset_after_store_ns=1.194, join_after_reset_ns=1.782, strobe_delay_ns=2.973, gap_ns=1.0646, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=0.533, strobe_fall_after_p1e_ns=0.293, p1e_after_strobe_ns=2.311, supply_current_ua=5.2814
    row startup, met: 1.084318 us (at most 5) at ss_hot_low; 4 values from 0.63999 to 1.0843
    row collector_voltage, met: 0.7712662 V (at most 1.5) at ff_cold_low; 4 values from 0.53242 to 0.77127
    row phase_margin_integrator1, met on the schematic: 72.8823 deg (at least 60) at ff_cold_low; 4 values from 72.882 to 76.262
    row phase_margin_integrator2, met on the schematic: 73.0731 deg (at least 60) at ff_cold_low; 4 values from 73.073 to 76.394
    row ready_headroom, met: 0.4598852 V (at least 0) at ss_hot_low; 4 values from 0.45989 to 0.5725
    row ready_steady, met: 0 (at most 0) at ss_hot_low; 4 values from 0 to 0
    row crossing, met: 143.7697 C (at least 130, at most 150) at ss_hot_low; 4 values from 138.38 to 143.77
    row strobe_delay, met on the schematic: 2.589 ns (at least 2) at ff_cold_low; 4 values from 2.589 to 4.824
    row strobe_while_run_low, met on the schematic: 0 (at most 0) at ss_hot_low; 4 values from 0 to 0
    Not a sign-off. Schematic of ota, ls_clock, ls_up, phase_gen; runs in build/crossings/0/spec

integrator1
-----------

Run on 2026-12-27 on commit 0a2e962 with uncommitted changes: ``signoff sim bench/crossings.toml errcharge errcharge_strobing --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 5 --out build/crossings/1`` ended with exit code 0.

::

    errcharge ss_hot_low: start=1.4997, stop=1.4997..1.4998, p2e_end=4.0015e-06, p1e_begin=4.0099e-06..4.0099e-06, error_charge_bit0_fc=-0.0044, error_charge_bit1_fc=0.0074, error_charge_fc=0.0074
    errcharge ff_cold_low: start=1.4995..1.4995, stop=1.4991..1.4995, p2e_end=4.0013e-06, p1e_begin=4.0057e-06, error_charge_bit0_fc=-0.0449, error_charge_bit1_fc=0.0032, error_charge_fc=-0.0449
    errcharge tt_passives_wcs: start=1.6496..1.6496, stop=1.6492..1.6496, p2e_end=4.0014e-06, p1e_begin=4.0065e-06, error_charge_bit0_fc=-0.0348, error_charge_bit1_fc=0.0016, error_charge_fc=-0.0348
    errcharge tt_passives_bcs: start=1.6495..1.6495, stop=1.6491..1.6495, p2e_end=4.0014e-06..4.0014e-06, p1e_begin=4.0065e-06..4.0065e-06, error_charge_bit0_fc=-0.0432, error_charge_bit1_fc=0.0007, error_charge_fc=-0.0432
    errcharge_strobing ss_hot_low: start=1.4997, stop=1.4997..1.4998, p2e_end=4.0015e-06, p1e_begin=4.0099e-06, error_charge_bit0_fc=-0.0027, error_charge_bit1_fc=0.0089, error_charge_fc=0.0089, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing ff_cold_low: start=1.4995..1.4995, stop=1.499..1.4995, p2e_end=4.0013e-06..4.0013e-06, p1e_begin=4.0057e-06..4.0057e-06, error_charge_bit0_fc=-0.0439, error_charge_bit1_fc=0.0045, error_charge_fc=-0.0439, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_wcs: start=1.6496..1.6496, stop=1.6492..1.6496, p2e_end=4.0014e-06, p1e_begin=4.0065e-06..4.0065e-06, error_charge_bit0_fc=-0.0326, error_charge_bit1_fc=0.0019, error_charge_fc=-0.0326, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_bcs: start=1.6495..1.6495, stop=1.6491..1.6495, p2e_end=4.0014e-06..4.0014e-06, p1e_begin=4.0065e-06..4.0065e-06, error_charge_bit0_fc=-0.0414, error_charge_bit1_fc=0.0022, error_charge_fc=-0.0414, strobes_bit0=20, strobes_bit1=20
    row error_charge_integrator1, met on the schematic: -0.0449 fC (at least -0.1, at most 0.1) at ff_cold_low; 4 values from -0.0449 to 0.0074
    row errcharge_strobing, met on the schematic: -0.0439 fC (at least -0.1, at most 0.1) at ff_cold_low; 4 values from -0.0439 to 0.0089
    Not a sign-off. Schematic of phase_gen, ota, comparator; runs in build/crossings/1/spec

comparator and level shifters
-----------------------------

Run on 2026-12-27 on commit 0a2e962 with uncommitted changes: ``signoff sim bench/crossings.toml comparator strobe --corner sf_cold_low,fs_cold_low --samples 0 -j 5 --out build/crossings/2`` ended with exit code 0.

::

    strobe sf_cold_low: run_held_v=1.9137e-10, idle_current_ua=7.9351e-06, reset_after_store_ns=1.148, join_after_reset_ns=1.684, strobe_delay_ns=2.84, gap_ns=0.993, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=0.524, strobe_fall_after_p1e_ns=0.285, p1e_after_strobe_ns=2.182, supply_current_ua=4.6156
    strobe fs_cold_low: run_held_v=3.6675e-12, idle_current_ua=-3.9811e-08, reset_after_store_ns=1.153, join_after_reset_ns=1.695, strobe_delay_ns=2.829, gap_ns=1.09, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=0.528, strobe_fall_after_p1e_ns=0.298, p1e_after_strobe_ns=2.137, supply_current_ua=4.5787
    comparator sf_cold_low: bit_while_run_low_v=0.0072243, wrong_decisions=4, decision_time_ns=0, offset_mv=2.75, balance_small_mv=-18.75, k_small=1.4533, balance_large_mv=-182, k_large=1.0838, kickback_inp_mv=2.382, kickback_inn_mv=0.606, current_1mhz_ua=0.14483, wrong_at_trip=0, decision_time_trip_ns=1.212
    comparator fs_cold_low: bit_while_run_low_v=0.0066807, wrong_decisions=4, decision_time_ns=0, offset_mv=2.75, balance_small_mv=-18.75, k_small=1.4533, balance_large_mv=-186, k_large=1.0605, kickback_inp_mv=2.574, kickback_inn_mv=0.654, current_1mhz_ua=0.14418, wrong_at_trip=0, decision_time_trip_ns=1.199
    row strobe_delay, met on the schematic: 2.829 ns (at least 2) at fs_cold_low; 2 values from 2.829 to 2.84
    row strobe_while_run_low, met on the schematic: 0 (at most 0) at sf_cold_low; 2 values from 0 to 0
    Not a sign-off. Schematic of comparator, ls_clock, ls_up, phase_gen; runs in build/crossings/2/spec

operating point of the conversion circuit
-----------------------------------------

Run on 2026-12-27 on commit 0a2e962 with uncommitted changes: ``signoff sim bench/crossings.toml operating_point --corner sf,fs --samples 0 -j 5 --out build/crossings/3`` ended with exit code 0.

::

    operating_point sf: op_failures=0, op_from_neighbour=0, vx_v=0.37332, vbe_v=0.67507, ratio=0.35609
    operating_point fs: op_failures=0, op_from_neighbour=14, vx_v=0.37326, vbe_v=0.67506, ratio=0.35606
    row op_failures, met on the schematic: 0 (at most 0) at sf; 2 values from 0 to 0
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/crossings/3/spec

conversion at the crossings of supply and temperature
-----------------------------------------------------

Run on 2026-12-27 on commit 0a2e962: ``signoff sim bench/crossings.toml conversion --corner tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low --samples 0 -j 5 --out build/crossings/4`` ended with exit code 1.

::

    conversion tt_cold_low: vx_v=0.31251, vbe_v=0.73448, ratio=0.29848, code_d=2464, code_d_logic=2464, decimation_difference=0, mu=0.29845, ones=38, density_error_pct=0.010982, supply_current_ua=88.193, int2_offset_residue_mv=-0.094554, int1_offset_residue_mv=-0.15439, points_per_cycle=453.89, accepted_points=62099, rejected_points=25330, cpu_s=770.73
    conversion tt_cold_high: vx_v=0.31289, vbe_v=0.7345, ratio=0.29873, code_d=2465, code_d_logic=2465, decimation_difference=0, mu=0.29857, ones=38, density_error_pct=0.053671, supply_current_ua=90, int2_offset_residue_mv=-0.34426, int1_offset_residue_mv=-0.17875, points_per_cycle=474, accepted_points=64770, rejected_points=24912, cpu_s=789
    conversion tt_hot_low: vx_v=0.52342, vbe_v=0.52469, ratio=0.49939, code_d=4123, code_d_logic=4123, decimation_difference=0, mu=0.49939, ones=64, density_error_pct=1.446e-05, supply_current_ua=141.15, int2_offset_residue_mv=0.089787, int1_offset_residue_mv=-0.034618, points_per_cycle=430.87, accepted_points=58910, rejected_points=23392, cpu_s=710.19
    conversion tt_hot_high: vx_v=0.52396, vbe_v=0.52473, ratio=0.49963, code_d=4124, code_d_logic=4124, decimation_difference=0, mu=0.49952, ones=64, density_error_pct=0.023719, supply_current_ua=142.9, int2_offset_residue_mv=0.054931, int1_offset_residue_mv=-0.12356, points_per_cycle=455.38, accepted_points=62184, rejected_points=24527, cpu_s=739.03
    conversion ss_cold_high: vx_v=0.31238, vbe_v=0.73907, ratio=0.2971, code_d=2452, code_d_logic=2452, decimation_difference=0, mu=0.297, ones=38, density_error_pct=0.033669, supply_current_ua=82.093, int2_offset_residue_mv=-0.20648, int1_offset_residue_mv=-0.21199, points_per_cycle=478.62, accepted_points=65425, rejected_points=26265, cpu_s=798.53
    conversion ss_hot_low: vx_v=0.52163, vbe_v=0.53222, ratio=0.49498, code_d=4085, code_d_logic=4085, decimation_difference=0, mu=0.49479, ones=63, density_error_pct=0.037481, supply_current_ua=128.35, int2_offset_residue_mv=0.082405, int1_offset_residue_mv=-0.13962, points_per_cycle=434.34, accepted_points=59367, rejected_points=24272, cpu_s=766.05
    conversion ss_hot_high: vx_v=0.52217, vbe_v=0.53226, ratio=0.49522, code_d=4087, code_d_logic=4087, decimation_difference=0, mu=0.49503, ones=63, density_error_pct=0.037423, supply_current_ua=130.01, int2_offset_residue_mv=0.057552, int1_offset_residue_mv=-0.1366, points_per_cycle=459.73, accepted_points=62766, rejected_points=24326, cpu_s=783
    conversion ff_cold_low: vx_v=0.31282, vbe_v=0.73165, ratio=0.2995, code_d=2471, code_d_logic=2471, decimation_difference=0, mu=0.2993, ones=38, density_error_pct=0.066987, supply_current_ua=97.616, int2_offset_residue_mv=-0.20333, int1_offset_residue_mv=-0.18556, points_per_cycle=449.98, accepted_points=61559, rejected_points=24372, cpu_s=772.69
    conversion ff_cold_high: vx_v=0.31319, vbe_v=0.73167, ratio=0.29974, code_d=2473, code_d_logic=2473, decimation_difference=0, mu=0.29954, ones=38, density_error_pct=0.067236, supply_current_ua=99.567, int2_offset_residue_mv=-0.3809, int1_offset_residue_mv=-0.16685, points_per_cycle=473.79, accepted_points=64744, rejected_points=25462, cpu_s=825.31
    conversion ff_hot_low: vx_v=0.52443, vbe_v=0.52003, ratio=0.50211, code_d=4145, code_d_logic=4145, decimation_difference=0, mu=0.50206, ones=64, density_error_pct=0.0099239, supply_current_ua=156.57, int2_offset_residue_mv=0.10198, int1_offset_residue_mv=-0.044186, points_per_cycle=429.48, accepted_points=58692, rejected_points=22995, cpu_s=724.22
    row density_typical, met on the schematic: 0.0672357 % (at most 0.2) at ff_cold_high; 10 values from 1.446e-05 to 0.067236
    row density, met on the schematic: 0.0672357 % (at most 0.2) at ff_cold_high; 10 values from 1.446e-05 to 0.067236
    row supply_current, missed on the schematic: 156.568 uA (at most 120) at ff_hot_low; 10 values from 82.093 to 156.57, 5 outside
    row decimation, met on the schematic: 0 (at most 0) at tt_cold_low; 10 values from 0 to 0
    row density_crossings, met on the schematic: 0.0672357 % (at most 0.2) at ff_cold_high; 10 values from 1.446e-05 to 0.067236
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/crossings/4/spec
