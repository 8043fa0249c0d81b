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

Not run yet.

integrator1
-----------

Not run yet.

comparator and level shifters
-----------------------------

Not run yet.

operating point of the conversion circuit
-----------------------------------------

Not run yet.

conversion at the crossings of supply and temperature
-----------------------------------------------------

Run on 2026-12-27 on commit 4b43415 with uncommitted changes: ``signoff sim bench/crossings.toml conversion --corner tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low --samples 0 -j 6 --out build/crossings/4`` ended with exit code 1.

::

    conversion tt_cold_low: vx_v=0.31251, vbe_v=0.73448, ratio=0.29848, code_d=2463, code_d_logic=2463, decimation_difference=0, mu=0.29833, ones=38, density_error_pct=0.051562, supply_current_ua=88.194, int2_offset_residue_mv=-0.092771, int1_offset_residue_mv=-0.31824, points_per_cycle=454.1, accepted_points=62122, rejected_points=25347, cpu_s=961.13
    conversion tt_cold_high: vx_v=0.31289, vbe_v=0.7345, ratio=0.29873, code_d=2464, code_d_logic=2464, decimation_difference=0, mu=0.29845, ones=38, density_error_pct=0.094217, supply_current_ua=89.999, int2_offset_residue_mv=-0.34625, int1_offset_residue_mv=-0.37313, points_per_cycle=474.42, accepted_points=64847, rejected_points=25014, cpu_s=986.39
    conversion tt_hot_low: vx_v=0.52342, vbe_v=0.52469, ratio=0.49939, code_d=4118, code_d_logic=4118, decimation_difference=0, mu=0.49879, ones=64, density_error_pct=0.12129, supply_current_ua=141.16, int2_offset_residue_mv=0.093656, int1_offset_residue_mv=-0.706, points_per_cycle=431.95, accepted_points=59023, rejected_points=23452, cpu_s=908.98
    conversion tt_hot_high: vx_v=0.52396, vbe_v=0.52473, ratio=0.49963, code_d=4122, code_d_logic=4122, decimation_difference=0, mu=0.49927, ones=64, density_error_pct=0.072204, supply_current_ua=142.9, int2_offset_residue_mv=0.058777, int1_offset_residue_mv=-0.42494, points_per_cycle=455.72, accepted_points=62229, rejected_points=24499, cpu_s=982.67
    conversion ss_cold_high: vx_v=0.31238, vbe_v=0.73907, ratio=0.2971, code_d=2451, code_d_logic=2451, decimation_difference=0, mu=0.29688, ones=38, density_error_pct=0.074439, supply_current_ua=82.093, int2_offset_residue_mv=-0.21357, int1_offset_residue_mv=-0.40169, points_per_cycle=478.8, accepted_points=65448, rejected_points=26275, cpu_s=1046.6
    conversion ss_hot_low: vx_v=0.52163, vbe_v=0.53222, ratio=0.49498, code_d=4073, code_d_logic=4073, decimation_difference=0, mu=0.49334, ones=63, density_error_pct=0.33113, supply_current_ua=128.36, int2_offset_residue_mv=0.093706, int1_offset_residue_mv=-1.8209, points_per_cycle=434.36, accepted_points=59351, rejected_points=24212, cpu_s=948.46
    conversion ss_hot_high: vx_v=0.52217, vbe_v=0.53226, ratio=0.49522, code_d=4083, code_d_logic=4083, decimation_difference=0, mu=0.49455, ones=63, density_error_pct=0.13526, supply_current_ua=130.01, int2_offset_residue_mv=0.063606, int1_offset_residue_mv=-0.73447, points_per_cycle=459.88, accepted_points=62771, rejected_points=24310, cpu_s=943.24
    conversion ff_cold_low: vx_v=0.31282, vbe_v=0.73165, ratio=0.2995, code_d=2470, code_d_logic=2470, decimation_difference=0, mu=0.29918, ones=38, density_error_pct=0.10743, supply_current_ua=97.616, int2_offset_residue_mv=-0.25799, int1_offset_residue_mv=-0.38832, points_per_cycle=450.06, accepted_points=61570, rejected_points=24466, cpu_s=956.88
    conversion ff_cold_high: vx_v=0.31319, vbe_v=0.73167, ratio=0.29974, code_d=2472, code_d_logic=2472, decimation_difference=0, mu=0.29942, ones=38, density_error_pct=0.10765, supply_current_ua=99.567, int2_offset_residue_mv=-0.37317, int1_offset_residue_mv=-0.34358, points_per_cycle=473.56, accepted_points=64736, rejected_points=25465, cpu_s=986.89
    conversion ff_hot_low: vx_v=0.52443, vbe_v=0.52003, ratio=0.50211, code_d=4144, code_d_logic=4144, decimation_difference=0, mu=0.50194, ones=64, density_error_pct=0.034047, supply_current_ua=156.57, int2_offset_residue_mv=0.10415, int1_offset_residue_mv=-0.27126, points_per_cycle=429.37, accepted_points=58684, rejected_points=22981, cpu_s=895.75
    row density_typical, missed on the schematic: 0.331129 % (at most 0.2) at ss_hot_low; 10 values from 0.034047 to 0.33113, 1 outside
    row density, missed on the schematic: 0.331129 % (at most 0.2) at ss_hot_low; 10 values from 0.034047 to 0.33113, 1 outside
    row supply_current, missed on the schematic: 156.566 uA (at most 120) at ff_hot_low; 10 values from 82.093 to 156.57, 5 outside
    row decimation, met on the schematic: 0 (at most 0) at tt_cold_low; 10 values from 0 to 0
    row density_crossings, missed on the schematic: 0.331129 % (at most 0.2) at ss_hot_low; 10 values from 0.034047 to 0.33113, 1 outside
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/crossings/4/spec
