Crossings
=========

The runs below were made by ``make crossings`` on the schematic benches of
``signoff/gimtherm.toml`` with the drawn core extracted, at the crossings of the specification's
ranges that the three sign-off corners do not reach. Every line is printed by ``signoff sim``;
a missed row says so in its own line.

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

core, front end, OTA and phase generator
----------------------------------------

Run on 2026-12-26 on commit 4f212c3 with uncommitted changes: ``signoff sim bench/crossings.toml startup frontend stability strobe --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 8 --out build/crossings/0`` ended with exit code 0.

::

    startup ss_hot_low: settle_us=1.0843, vx_v=0.52163, vbe_v=0.53222, ready_us=0.46174, collector_max_v=0.53242, settle_vdda_v=1.9976, ready_vdda_v=2.4574, ready_margin_v=0.45989, ready_fell=0
    startup ff_cold_low: settle_us=0.71666, vx_v=0.31281, vbe_v=0.73165, ready_us=0.2473, collector_max_v=0.77127, settle_vdda_v=1.9896, ready_vdda_v=2.5621, ready_margin_v=0.5725, ready_fell=0
    startup tt_passives_wcs: settle_us=0.81378, vx_v=0.37252, vbe_v=0.6805, ready_us=0.28162, collector_max_v=0.72363, settle_vdda_v=1.993, ready_vdda_v=2.5636, ready_margin_v=0.57056, ready_fell=0
    startup tt_passives_bcs: settle_us=0.63999, vx_v=0.37372, vbe_v=0.6717, ready_us=0.27788, collector_max_v=0.70243, settle_vdda_v=2.04, ready_vdda_v=2.6091, ready_margin_v=0.56903, ready_fell=0
    stability ss_hot_low: ugf=2.2031e+06..1.0419e+07, phu=-103.73..-76.558, glow=41.547..74.526, pm1_int0_deg=98.475, ugf1_int0_mhz=3.626, pm1_int1_deg=103.44, ugf1_int1_mhz=3.8631, pm1_hold_deg=91.916, ugf1_hold_mhz=6.0214, pm1_gap_deg=76.273, ugf1_gap_mhz=10.419, pm1_store_deg=88.739, ugf1_store_mhz=2.2031, pm1_reset_deg=87.916, ugf1_reset_mhz=2.692, phase_margin1_deg=76.273, pm2_int_deg=92.403, ugf2_int_mhz=4.7439, pm2_hold_deg=76.395, ugf2_hold_mhz=10.314, pm2_gap_deg=76.394, ugf2_gap_mhz=10.314, pm2_store_deg=86.775, ugf2_store_mhz=4.4875, pm2_reset_deg=85.161, ugf2_reset_mhz=4.5165, phase_margin2_deg=76.394, dc_gain_db=74.752, ota_ugf_hz=4.2683e+06, ota_ugf_mhz=4.2683
    stability ff_cold_low: ugf=4.4043e+06..1.9962e+07, phu=-107.11..-79.985, glow=42.917..79.094, pm1_int0_deg=92.6, ugf1_int0_mhz=6.9663, pm1_int1_deg=100.02, ugf1_int1_mhz=7.4719, pm1_hold_deg=86.207, ugf1_hold_mhz=11.41, pm1_gap_deg=72.886, ugf1_gap_mhz=19.962, pm1_store_deg=87.591, ugf1_store_mhz=4.4043, pm1_reset_deg=86.906, ugf1_reset_mhz=5.3825, phase_margin1_deg=72.886, pm2_int_deg=87.165, ugf2_int_mhz=9.1106, pm2_hold_deg=73.074, ugf2_hold_mhz=19.702, pm2_gap_deg=73.073, ugf2_gap_mhz=19.702, pm2_store_deg=84.859, ugf2_store_mhz=8.6857, pm2_reset_deg=84.079, ugf2_reset_mhz=8.7606, phase_margin2_deg=73.073, dc_gain_db=79.302, ota_ugf_hz=8.6504e+06, ota_ugf_mhz=8.6504
    stability tt_passives_wcs: ugf=3.1011e+06..1.4753e+07, phu=-104.43..-78.882, glow=44.933..77.881, pm1_int0_deg=94.449, ugf1_int0_mhz=4.9917, pm1_int1_deg=101.12, ugf1_int1_mhz=5.3147, pm1_hold_deg=88.62, ugf1_hold_mhz=8.2718, pm1_gap_deg=75.568, ugf1_gap_mhz=14.753, pm1_store_deg=88.551, ugf1_store_mhz=3.1011, pm1_reset_deg=87.97, ugf1_reset_mhz=3.7954, phase_margin1_deg=75.568, pm2_int_deg=89.168, ugf2_int_mhz=6.5925, pm2_hold_deg=75.695, ugf2_hold_mhz=14.599, pm2_gap_deg=75.694, ugf2_gap_mhz=14.599, pm2_store_deg=86.586, ugf2_store_mhz=6.1725, pm2_reset_deg=85.723, ugf2_reset_mhz=6.2275, phase_margin2_deg=75.694, dc_gain_db=78.094, ota_ugf_hz=6.0773e+06, ota_ugf_mhz=6.0773
    stability tt_passives_bcs: ugf=4.2613e+06..1.9308e+07, phu=-106.92..-78.755, glow=42.264..78.449, pm1_int0_deg=94.201, ugf1_int0_mhz=6.7891, pm1_int1_deg=101.25, ugf1_int1_mhz=7.335, pm1_hold_deg=87.417, ugf1_hold_mhz=11.114, pm1_gap_deg=73.082, ugf1_gap_mhz=19.308, pm1_store_deg=87.691, ugf1_store_mhz=4.2613, pm1_reset_deg=86.875, ugf1_reset_mhz=5.2073, phase_margin1_deg=73.082, pm2_int_deg=88.263, ugf2_int_mhz=8.8433, pm2_hold_deg=73.266, ugf2_hold_mhz=19.059, pm2_gap_deg=73.265, ugf2_gap_mhz=19.059, pm2_store_deg=85.035, ugf2_store_mhz=8.4666, pm2_reset_deg=83.972, ugf2_reset_mhz=8.543, phase_margin2_deg=73.265, dc_gain_db=78.65, ota_ugf_hz=8.3324e+06, ota_ugf_mhz=8.3324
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
    row phase_margin_integrator1, met on the schematic: 72.8858 deg (at least 60) at ff_cold_low; 4 values from 72.886 to 76.273
    row phase_margin_integrator2, met on the schematic: 73.0731 deg (at least 60) at ff_cold_low; 4 values from 73.073 to 76.394
    row ready_headroom, met: 0.4598852 V (at least 0) at ss_hot_low; 4 values from 0.45989 to 0.5725
    row ready_steady, met: 0 (at most 0) at ss_hot_low; 4 values from 0 to 0
    row crossing, met: 143.7697 C (at least 130, at most 150) at ss_hot_low; 4 values from 138.38 to 143.77
    row strobe_delay, met on the schematic: 2.589 ns (at least 2) at ff_cold_low; 4 values from 2.589 to 4.824
    row strobe_while_run_low, met on the schematic: 0 (at most 0) at ss_hot_low; 4 values from 0 to 0
    Not a sign-off. Schematic of ota, ls_clock, ls_up, phase_gen; runs in build/crossings/0/spec

integrator1
-----------

Run on 2026-12-26 on commit 4f212c3 with uncommitted changes: ``signoff sim bench/crossings.toml errcharge errcharge_strobing --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 8 --out build/crossings/1`` ended with exit code 0.

::

    errcharge ss_hot_low: start=1.5..1.5, stop=1.5..1.5001, p2e_end=4.0015e-06, p1e_begin=4.0099e-06, error_charge_bit0_fc=-0.0018, error_charge_bit1_fc=0.0091, error_charge_fc=0.0091
    errcharge ff_cold_low: start=1.5..1.5, stop=1.4998..1.5002, p2e_end=4.0013e-06..4.0013e-06, p1e_begin=4.0057e-06..4.0057e-06, error_charge_bit0_fc=-0.0226, error_charge_bit1_fc=0.021, error_charge_fc=-0.0226
    errcharge tt_passives_wcs: start=1.65, stop=1.6498..1.6501, p2e_end=4.0014e-06, p1e_begin=4.0065e-06, error_charge_bit0_fc=-0.0205, error_charge_bit1_fc=0.0138, error_charge_fc=-0.0205
    errcharge tt_passives_bcs: start=1.65..1.65, stop=1.6498..1.6502, p2e_end=4.0014e-06..4.0014e-06, p1e_begin=4.0065e-06..4.0065e-06, error_charge_bit0_fc=-0.0236, error_charge_bit1_fc=0.0179, error_charge_fc=-0.0236
    errcharge_strobing ss_hot_low: start=1.5..1.5, stop=1.5..1.5001, p2e_end=4.0015e-06, p1e_begin=4.0099e-06, error_charge_bit0_fc=0.0014, error_charge_bit1_fc=0.0122, error_charge_fc=0.0122, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing ff_cold_low: start=1.5..1.5, stop=1.4998..1.5003, p2e_end=4.0013e-06..4.0013e-06, p1e_begin=4.0057e-06..4.0057e-06, error_charge_bit0_fc=-0.018, error_charge_bit1_fc=0.0275, error_charge_fc=0.0275, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_wcs: start=1.65, stop=1.6498..1.6502, p2e_end=4.0014e-06, p1e_begin=4.0065e-06, error_charge_bit0_fc=-0.0161, error_charge_bit1_fc=0.0163, error_charge_fc=0.0163, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_bcs: start=1.65..1.65, stop=1.6498..1.6502, p2e_end=4.0014e-06..4.0014e-06, p1e_begin=4.0065e-06..4.0065e-06, error_charge_bit0_fc=-0.0183, error_charge_bit1_fc=0.0202, error_charge_fc=0.0202, strobes_bit0=20, strobes_bit1=20
    row error_charge_integrator1, met on the schematic: -0.0236 fC (at least -0.1, at most 0.1) at tt_passives_bcs; 4 values from -0.0236 to 0.0091
    row errcharge_strobing, met on the schematic: 0.0275 fC (at least -0.1, at most 0.1) at ff_cold_low; 4 values from 0.0122 to 0.0275
    Not a sign-off. Schematic of phase_gen, ota, comparator; runs in build/crossings/1/spec

comparator and level shifters
-----------------------------

Run on 2026-12-26 on commit 4f212c3 with uncommitted changes: ``signoff sim bench/crossings.toml comparator strobe --corner sf_cold_low,fs_cold_low --samples 0 -j 8 --out build/crossings/2`` ended with exit code 0.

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

Run on 2026-12-26 on commit de14325: ``signoff sim bench/crossings.toml operating_point --corner sf,fs --samples 0 -j 8 --out build/crossings/3`` ended with exit code 0.

::

    operating_point sf: op_failures=0, op_from_neighbour=1, vx_v=0.37332, vbe_v=0.67507, ratio=0.35609
    operating_point fs: op_failures=0, op_from_neighbour=12, vx_v=0.37326, vbe_v=0.67506, ratio=0.35606
    row op_failures, met on the schematic: 0 (at most 0) at sf; 2 values from 0 to 0
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/crossings/3/spec
