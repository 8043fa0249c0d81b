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

Run on 2026-12-25: ``signoff sim bench/crossings.toml startup frontend stability strobe --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 4 --out build/crossings/0`` ended with exit code 0.

::

    startup ss_hot_low: settle_us=1.2037, vx_v=0.52163, vbe_v=0.53222, ready_us=0.33536, collector_max_v=0.53232
    startup ff_cold_low: settle_us=0.45268, vx_v=0.31281, vbe_v=0.73165, ready_us=0.1713, collector_max_v=0.73745
    startup tt_passives_wcs: settle_us=0.64036, vx_v=0.37252, vbe_v=0.6805, ready_us=0.19567, collector_max_v=0.68737
    startup tt_passives_bcs: settle_us=0.71864, vx_v=0.37372, vbe_v=0.6717, ready_us=0.1959, collector_max_v=0.67309
    stability ss_hot_low: ugf=2.2956e+06..1.0453e+07, phu=-103.79..-76.53, glow=41.547..74.526, pm1_int0_deg=98.491, ugf1_int0_mhz=3.6416, pm1_int1_deg=103.47, ugf1_int1_mhz=3.8815, pm1_hold_deg=91.266, ugf1_hold_mhz=6.0281, pm1_gap_deg=76.207, ugf1_gap_mhz=10.453, pm1_store_deg=91.784, ugf1_store_mhz=2.2956, pm1_reset_deg=91.446, ugf1_reset_mhz=2.942, phase_margin1_deg=76.207, pm2_int_deg=92.403, ugf2_int_mhz=4.7439, pm2_hold_deg=76.395, ugf2_hold_mhz=10.314, pm2_gap_deg=76.394, ugf2_gap_mhz=10.314, pm2_store_deg=86.775, ugf2_store_mhz=4.4875, pm2_reset_deg=85.161, ugf2_reset_mhz=4.5165, phase_margin2_deg=76.394, dc_gain_db=74.752, ota_ugf_hz=4.2683e+06, ota_ugf_mhz=4.2683
    stability ff_cold_low: ugf=4.4919e+06..2.0061e+07, phu=-107.23..-79.967, glow=42.917..79.094, pm1_int0_deg=92.587, ugf1_int0_mhz=7.0082, pm1_int1_deg=100.03, ugf1_int1_mhz=7.5238, pm1_hold_deg=85.491, ugf1_hold_mhz=11.447, pm1_gap_deg=72.769, ugf1_gap_mhz=20.061, pm1_store_deg=89.877, ugf1_store_mhz=4.4919, pm1_reset_deg=90.318, ugf1_reset_mhz=5.6429, phase_margin1_deg=72.769, pm2_int_deg=87.165, ugf2_int_mhz=9.1106, pm2_hold_deg=73.074, ugf2_hold_mhz=19.702, pm2_gap_deg=73.073, ugf2_gap_mhz=19.702, pm2_store_deg=84.859, ugf2_store_mhz=8.6857, pm2_reset_deg=84.079, ugf2_reset_mhz=8.7606, phase_margin2_deg=73.073, dc_gain_db=79.302, ota_ugf_hz=8.6504e+06, ota_ugf_mhz=8.6504
    stability tt_passives_wcs: ugf=3.1663e+06..1.4808e+07, phu=-104.51..-78.859, glow=44.933..77.881, pm1_int0_deg=94.449, ugf1_int0_mhz=5.0145, pm1_int1_deg=101.14, ugf1_int1_mhz=5.3434, pm1_hold_deg=87.921, ugf1_hold_mhz=8.2965, pm1_gap_deg=75.488, ugf1_gap_mhz=14.807, pm1_store_deg=90.966, ugf1_store_mhz=3.1663, pm1_reset_deg=91.561, ugf1_reset_mhz=3.9955, phase_margin1_deg=75.488, pm2_int_deg=89.168, ugf2_int_mhz=6.5925, pm2_hold_deg=75.695, ugf2_hold_mhz=14.599, pm2_gap_deg=75.694, ugf2_gap_mhz=14.599, pm2_store_deg=86.586, ugf2_store_mhz=6.1725, pm2_reset_deg=85.723, ugf2_reset_mhz=6.2275, phase_margin2_deg=75.694, dc_gain_db=78.094, ota_ugf_hz=6.0773e+06, ota_ugf_mhz=6.0773
    stability tt_passives_bcs: ugf=4.3779e+06..1.9396e+07, phu=-107.03..-78.734, glow=42.264..78.449, pm1_int0_deg=94.196, ugf1_int0_mhz=6.8296, pm1_int1_deg=101.27, ugf1_int1_mhz=7.3841, pm1_hold_deg=86.638, ugf1_hold_mhz=11.136, pm1_gap_deg=72.972, ugf1_gap_mhz=19.396, pm1_store_deg=90.258, ugf1_store_mhz=4.3779, pm1_reset_deg=90.367, ugf1_reset_mhz=5.5413, phase_margin1_deg=72.972, pm2_int_deg=88.263, ugf2_int_mhz=8.8433, pm2_hold_deg=73.266, ugf2_hold_mhz=19.059, pm2_gap_deg=73.265, ugf2_gap_mhz=19.059, pm2_store_deg=85.035, ugf2_store_mhz=8.4666, pm2_reset_deg=83.972, ugf2_reset_mhz=8.543, phase_margin2_deg=73.265, dc_gain_db=78.65, ota_ugf_hz=8.3324e+06, ota_ugf_mhz=8.3324
    frontend ss_hot_low: crossing_c=143.77, vx_27_v=0.37222, vbe_27_v=0.68047
    frontend ff_cold_low: crossing_c=138.43, vx_27_v=0.37361, vbe_27_v=0.67169
    frontend tt_passives_wcs: crossing_c=143.63, vx_27_v=0.37252, vbe_27_v=0.6805
    frontend tt_passives_bcs: crossing_c=138.38, vx_27_v=0.37372, vbe_27_v=0.6717
    strobe ss_hot_low: run_held_v=9.0726e-08, idle_current_ua=0.0026955, reset_after_store_ns=5.005, join_after_reset_ns=6.219, strobe_delay_ns=6.326, gap_ns=25.498, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=6.408, strobe_fall_after_p1_ns=0.462, supply_current_ua=12.183
    strobe ff_cold_low: run_held_v=1.0444e-09, idle_current_ua=3.5235e-05, reset_after_store_ns=2.83, join_after_reset_ns=3.415, strobe_delay_ns=3.936, gap_ns=16.238, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=4.019, strobe_fall_after_p1_ns=0.267, supply_current_ua=12.155
    strobe tt_passives_wcs: run_held_v=3.8716e-10, idle_current_ua=1.5672e-05, reset_after_store_ns=4.247, join_after_reset_ns=4.795, strobe_delay_ns=5.473, gap_ns=23.401, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=5.582, strobe_fall_after_p1_ns=0.298, supply_current_ua=15.37
    strobe tt_passives_bcs: run_held_v=3.8716e-10, idle_current_ua=1.5647e-05, reset_after_store_ns=3.013, join_after_reset_ns=3.707, strobe_delay_ns=4.068, gap_ns=16.564, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=4.143, strobe_fall_after_p1_ns=0.307, supply_current_ua=13.098
    row startup, met: 1.203693 us (at most 5) at ss_hot_low; 4 values from 0.45268 to 1.2037
    row collector_voltage, met: 0.7374531 V (at most 1.5) at ff_cold_low; 4 values from 0.53232 to 0.73745
    row phase_margin_integrator1, met on the schematic: 72.7687 deg (at least 60) at ff_cold_low; 4 values from 72.769 to 76.207
    row phase_margin_integrator2, met on the schematic: 73.0731 deg (at least 60) at ff_cold_low; 4 values from 73.073 to 76.394
    row crossing, met: 143.7697 C (at least 130, at most 150) at ss_hot_low; 4 values from 138.38 to 143.77
    row strobe_delay, met on the schematic: 3.936 ns (at least 2) at ff_cold_low; 4 values from 3.936 to 6.326
    row strobe_while_run_low, met on the schematic: 0 (at most 0) at ss_hot_low; 4 values from 0 to 0
    Not a sign-off. Schematic of ota, ls_up, phase_gen; runs in build/crossings/0/spec

integrator1
-----------

Run on 2026-12-25: ``signoff sim bench/crossings.toml errcharge errcharge_strobing --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 4 --out build/crossings/1`` ended with exit code 0.

::

    errcharge ss_hot_low: start=1.4999..1.4999, stop=1.4999..1.5, p2e_end=4.0019e-06, p1e_begin=4.0277e-06..4.0277e-06, error_charge_bit0_fc=-0.003, error_charge_bit1_fc=0.0015, error_charge_fc=-0.003
    errcharge ff_cold_low: start=1.4999..1.4999, stop=1.4999..1.5001, p2e_end=4.0016e-06, p1e_begin=4.0184e-06, error_charge_bit0_fc=-0.002, error_charge_bit1_fc=0.0205, error_charge_fc=0.0205
    errcharge tt_passives_wcs: start=1.6499..1.6499, stop=1.6499..1.65, p2e_end=4.0017e-06, p1e_begin=4.0257e-06..4.0257e-06, error_charge_bit0_fc=-0.0049, error_charge_bit1_fc=0.0112, error_charge_fc=0.0112
    errcharge tt_passives_bcs: start=1.6499..1.6499, stop=1.6497..1.6499, p2e_end=4.0017e-06, p1e_begin=4.0187e-06..4.0187e-06, error_charge_bit0_fc=-0.0161, error_charge_bit1_fc=0.0035, error_charge_fc=-0.0161
    errcharge_strobing ss_hot_low: start=1.4999, stop=1.4999..1.4999, p2e_end=4.0019e-06, p1e_begin=4.0277e-06..4.0277e-06, error_charge_bit0_fc=-0.0038, error_charge_bit1_fc=0.0009, error_charge_fc=-0.0038, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing ff_cold_low: start=1.4999..1.4999, stop=1.4998..1.5, p2e_end=4.0016e-06, p1e_begin=4.0184e-06..4.0184e-06, error_charge_bit0_fc=-0.0102, error_charge_bit1_fc=0.0122, error_charge_fc=0.0122, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_wcs: start=1.6499..1.6499, stop=1.6498..1.65, p2e_end=4.0017e-06, p1e_begin=4.0257e-06..4.0257e-06, error_charge_bit0_fc=-0.0105, error_charge_bit1_fc=0.0057, error_charge_fc=-0.0105, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_bcs: start=1.6499..1.6499, stop=1.6497..1.6499, p2e_end=4.0017e-06, p1e_begin=4.0187e-06..4.0187e-06, error_charge_bit0_fc=-0.0228, error_charge_bit1_fc=-0.0029, error_charge_fc=-0.0228, strobes_bit0=20, strobes_bit1=20
    row error_charge_integrator1, met on the schematic: 0.0205 fC (at least -0.1, at most 0.1) at ff_cold_low; 4 values from -0.0161 to 0.0205
    row errcharge_strobing, met on the schematic: -0.0228 fC (at least -0.1, at most 0.1) at tt_passives_bcs; 4 values from -0.0228 to 0.0122
    Not a sign-off. Schematic of phase_gen, ota, comparator; runs in build/crossings/1/spec

comparator and level shifters
-----------------------------

Run on 2026-12-25: ``signoff sim bench/crossings.toml comparator strobe --corner sf_cold_low,fs_cold_low --samples 0 -j 2 --out build/crossings/2`` ended with exit code 0.

::

    strobe sf_cold_low: run_held_v=1.9137e-10, idle_current_ua=5.5682e-06, reset_after_store_ns=3.633, join_after_reset_ns=4.23, strobe_delay_ns=4.577, gap_ns=19.256, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=4.688, strobe_fall_after_p1_ns=0.296, supply_current_ua=12.047
    strobe fs_cold_low: run_held_v=3.6468e-12, idle_current_ua=-3.4544e-07, reset_after_store_ns=3.435, join_after_reset_ns=4.129, strobe_delay_ns=4.894, gap_ns=20.407, strobes_while_run_low=0, strobe_count=4, p2_delay_ns=4.979, strobe_fall_after_p1_ns=0.301, supply_current_ua=12.014
    comparator sf_cold_low: bit_while_run_low_v=0.0072243, wrong_decisions=4, decision_time_ns=0, offset_mv=2.75, balance_small_mv=-18.75, k_small=1.4533, balance_large_mv=-182, k_large=1.0838, kickback_inp_mv=2.382, kickback_inn_mv=0.606, current_1mhz_ua=0.14483, wrong_at_trip=0, decision_time_trip_ns=1.212
    comparator fs_cold_low: bit_while_run_low_v=0.0066807, wrong_decisions=4, decision_time_ns=0, offset_mv=2.75, balance_small_mv=-18.75, k_small=1.4533, balance_large_mv=-186, k_large=1.0605, kickback_inp_mv=2.574, kickback_inn_mv=0.654, current_1mhz_ua=0.14418, wrong_at_trip=0, decision_time_trip_ns=1.199
    row strobe_delay, met on the schematic: 4.577 ns (at least 2) at sf_cold_low; 2 values from 4.577 to 4.894
    row strobe_while_run_low, met on the schematic: 0 (at most 0) at sf_cold_low; 2 values from 0 to 0
    Not a sign-off. Schematic of comparator, ls_up, phase_gen; runs in build/crossings/2/spec

operating point of the conversion circuit
-----------------------------------------

Run on 2026-12-26: ``signoff sim bench/crossings.toml operating_point --corner sf,fs --samples 0 -j 2 --out build/crossings/3`` ended with exit code 1.

::

    operating_point sf: op_failures=0, op_from_neighbour=1, vx_v=0.37332, vbe_v=0.67507, ratio=0.35609
    operating_point fs: the command of bench operating_point had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/3/spec/operating_point/fs/command.log
    row op_failures, not measured: 1 of 2 runs gave no value: at fs, the command of bench operating_point had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/3/spec/operating_point/fs/command.log
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/crossings/3/spec
