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

core, front end, OTA and phase generator
----------------------------------------

Run on 2026-12-25: ``signoff sim bench/crossings.toml startup frontend stability strobe --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 2 --out build/crossings/0`` ended with exit code 0.

::

    startup ss_hot_low: settle_us=1.2037, vx_v=0.52163, vbe_v=0.53222, ready_us=0.33536, collector_max_v=0.53232
    startup ff_cold_low: settle_us=0.45268, vx_v=0.31281, vbe_v=0.73165, ready_us=0.1713, collector_max_v=0.73745
    startup tt_passives_wcs: settle_us=0.64036, vx_v=0.37252, vbe_v=0.6805, ready_us=0.19567, collector_max_v=0.68737
    startup tt_passives_bcs: settle_us=0.71864, vx_v=0.37372, vbe_v=0.6717, ready_us=0.1959, collector_max_v=0.67309
    stability ss_hot_low: ugf=2.239e+06..1.0239e+07, phu=-105.47..-79.203, glow=50.226..83.186, pm1_int0_deg=95.774, ugf1_int0_mhz=3.5455, pm1_int1_deg=100.8, ugf1_int1_mhz=3.7405, pm1_hold_deg=89.121, ugf1_hold_mhz=5.8867, pm1_gap_deg=74.532, ugf1_gap_mhz=10.239, pm1_store_deg=90.508, ugf1_store_mhz=2.239, pm1_reset_deg=90.747, ugf1_reset_mhz=2.8531, phase_margin1_deg=74.532, pm2_int_deg=90.382, ugf2_int_mhz=4.6441, pm2_hold_deg=74.773, ugf2_hold_mhz=10.08, pm2_gap_deg=74.772, ugf2_gap_mhz=10.08, pm2_store_deg=85.431, ugf2_store_mhz=4.37, pm2_reset_deg=84.215, ugf2_reset_mhz=4.4075, phase_margin2_deg=74.772, dc_gain_db=83.843, ota_ugf_hz=4.2494e+06, ota_ugf_mhz=4.2494
    stability ff_cold_low: ugf=4.4257e+06..1.9472e+07, phu=-109.5..-82.143, glow=49.766..85.597, pm1_int0_deg=90.507, ugf1_int0_mhz=6.8937, pm1_int1_deg=97.857, ugf1_int1_mhz=7.3438, pm1_hold_deg=83.307, ugf1_hold_mhz=11.219, pm1_gap_deg=70.499, ugf1_gap_mhz=19.472, pm1_store_deg=88.341, ugf1_store_mhz=4.4257, pm1_reset_deg=88.902, ugf1_reset_mhz=5.5176, phase_margin1_deg=70.499, pm2_int_deg=85.276, ugf2_int_mhz=8.9335, pm2_hold_deg=70.876, ugf2_hold_mhz=19.08, pm2_gap_deg=70.875, ugf2_gap_mhz=19.08, pm2_store_deg=82.888, ugf2_store_mhz=8.5272, pm2_reset_deg=82.302, ugf2_reset_mhz=8.5944, phase_margin2_deg=70.875, dc_gain_db=86.045, ota_ugf_hz=8.5935e+06, ota_ugf_mhz=8.5935
    stability tt_passives_wcs: ugf=3.1156e+06..1.4465e+07, phu=-106.46..-80.948, glow=52.74..85.263, pm1_int0_deg=92.417, ugf1_int0_mhz=4.9353, pm1_int1_deg=99.052, ugf1_int1_mhz=5.2184, pm1_hold_deg=85.955, ugf1_hold_mhz=8.1532, pm1_gap_deg=73.538, ugf1_gap_mhz=14.465, pm1_store_deg=89.559, ugf1_store_mhz=3.1156, pm1_reset_deg=90.361, ugf1_reset_mhz=3.8981, phase_margin1_deg=73.538, pm2_int_deg=87.439, ugf2_int_mhz=6.4821, pm2_hold_deg=73.802, ugf2_hold_mhz=14.229, pm2_gap_deg=73.801, ugf2_gap_mhz=14.229, pm2_store_deg=84.888, ugf2_store_mhz=6.0578, pm2_reset_deg=84.263, ugf2_reset_mhz=6.108, phase_margin2_deg=73.801, dc_gain_db=85.771, ota_ugf_hz=6.0458e+06, ota_ugf_mhz=6.0458
    stability tt_passives_bcs: ugf=4.2968e+06..1.884e+07, phu=-109.18..-81.108, glow=49.853..85.65, pm1_int0_deg=91.872, ugf1_int0_mhz=6.6936, pm1_int1_deg=98.892, ugf1_int1_mhz=7.1673, pm1_hold_deg=84.386, ugf1_hold_mhz=10.903, pm1_gap_deg=70.818, ugf1_gap_mhz=18.84, pm1_store_deg=88.727, ugf1_store_mhz=4.2968, pm1_reset_deg=89.116, ugf1_reset_mhz=5.3956, phase_margin1_deg=70.818, pm2_int_deg=86.275, ugf2_int_mhz=8.6654, pm2_hold_deg=71.173, ugf2_hold_mhz=18.482, pm2_gap_deg=71.172, ugf2_gap_mhz=18.481, pm2_store_deg=83.149, ugf2_store_mhz=8.2853, pm2_reset_deg=82.365, ugf2_reset_mhz=8.3553, phase_margin2_deg=71.172, dc_gain_db=86.118, ota_ugf_hz=8.28e+06, ota_ugf_mhz=8.28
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
    row phase_margin_integrator1, met on the schematic: 70.4993 deg (at least 60) at ff_cold_low; 4 values from 70.499 to 74.532
    row phase_margin_integrator2, met on the schematic: 70.8747 deg (at least 60) at ff_cold_low; 4 values from 70.875 to 74.772
    row crossing, met: 143.7697 C (at least 130, at most 150) at ss_hot_low; 4 values from 138.38 to 143.77
    row strobe_delay, met on the schematic: 3.936 ns (at least 2) at ff_cold_low; 4 values from 3.936 to 6.326
    row strobe_while_run_low, met on the schematic: 0 (at most 0) at ss_hot_low; 4 values from 0 to 0
    Not a sign-off. Schematic of ota, ls_up, phase_gen; runs in build/crossings/0/spec

integrator1
-----------

Run on 2026-12-25: ``signoff sim bench/crossings.toml errcharge errcharge_strobing --corner ss_hot_low,ff_cold_low,tt_passives_wcs,tt_passives_bcs --samples 0 -j 4 --out build/crossings/1`` ended with exit code 0.

::

    errcharge ss_hot_low: start=1.4999..1.4999, stop=1.4999..1.5, p2e_end=4.0019e-06, p1e_begin=4.0277e-06..4.0277e-06, error_charge_bit0_fc=-0.0029, error_charge_bit1_fc=0.0015, error_charge_fc=-0.0029
    errcharge ff_cold_low: start=1.4999..1.4999, stop=1.4999..1.5001, p2e_end=4.0016e-06, p1e_begin=4.0184e-06, error_charge_bit0_fc=-0.0026, error_charge_bit1_fc=0.0205, error_charge_fc=0.0205
    errcharge tt_passives_wcs: start=1.6499..1.6499, stop=1.6499..1.65, p2e_end=4.0017e-06, p1e_begin=4.0257e-06, error_charge_bit0_fc=-0.0049, error_charge_bit1_fc=0.0111, error_charge_fc=0.0111
    errcharge tt_passives_bcs: start=1.6499..1.6499, stop=1.6497..1.6499, p2e_end=4.0017e-06, p1e_begin=4.0187e-06..4.0187e-06, error_charge_bit0_fc=-0.0162, error_charge_bit1_fc=0.0036, error_charge_fc=-0.0162
    errcharge_strobing ss_hot_low: start=1.4999..1.4999, stop=1.4999..1.4999, p2e_end=4.0019e-06, p1e_begin=4.0277e-06, error_charge_bit0_fc=-0.0037, error_charge_bit1_fc=0.0008, error_charge_fc=-0.0037, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing ff_cold_low: start=1.4999..1.4999, stop=1.4998..1.5, p2e_end=4.0016e-06, p1e_begin=4.0184e-06..4.0184e-06, error_charge_bit0_fc=-0.0103, error_charge_bit1_fc=0.0122, error_charge_fc=0.0122, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_wcs: start=1.6499..1.6499, stop=1.6498..1.65, p2e_end=4.0017e-06, p1e_begin=4.0257e-06..4.0257e-06, error_charge_bit0_fc=-0.0103, error_charge_bit1_fc=0.0055, error_charge_fc=-0.0103, strobes_bit0=20, strobes_bit1=20
    errcharge_strobing tt_passives_bcs: start=1.6499..1.6499, stop=1.6497..1.6499, p2e_end=4.0017e-06, p1e_begin=4.0187e-06..4.0187e-06, error_charge_bit0_fc=-0.0228, error_charge_bit1_fc=-0.0033, error_charge_fc=-0.0228, strobes_bit0=20, strobes_bit1=20
    row error_charge_integrator1, met on the schematic: 0.0205 fC (at least -0.1, at most 0.1) at ff_cold_low; 4 values from -0.0162 to 0.0205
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
