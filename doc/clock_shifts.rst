Clock shifts
============

Each conversion below is one transient of ``bench/conversion.py`` with the logic in the loop,
the drawn core extracted and the other blocks from their schematics, with every clock edge
delayed by the shift. A stop of the transient at one shift and not at another is a property of
the circuit at those instants, so a change holds only where every shift finishes. The runs
share the machine, so their CPU times are those of a loaded machine.

Run on 2026-12-26: ``signoff sim bench/shifts.toml conversion --corner tt,ss_cold,ff_hot --samples 0 --at clk_shift_ns=0,0.25,0.5 -j 9 --out build/shifts`` ended with exit code 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock shift (ns)
     - D
     - Density error (%)
     - Points a cycle
     - Accepted points
     - Rejected points
     - CPU (s)
   * - tt
     - 0
     - 2938
     - 0.059485
     - 503.53
     - 69272
     - 25912
     - 842.57
   * - tt
     - 0.25
     - 2938
     - 0.059485
     - 503.64
     - 69304
     - 25896
     - 848.77
   * - tt
     - 0.5
     - 2938
     - 0.059485
     - 503.54
     - 69285
     - 25896
     - 827
   * - ss_cold
     - 0
     - 2450
     - 0.029759
     - 503.48
     - 69304
     - 28306
     - 871.14
   * - ss_cold
     - 0.25
     - 2450
     - 0.029759
     - 503.59
     - 69324
     - 28265
     - 851.37
   * - ss_cold
     - 0.5
     - 2450
     - 0.029759
     - 503.53
     - 69314
     - 28309
     - 861.96
   * - ff_hot
     - 0
     - 4146
     - 0.033195
     - 502.41
     - 69143
     - 26956
     - 845.59
   * - ff_hot
     - 0.25
     - 4146
     - 0.033195
     - 502.44
     - 69151
     - 26971
     - 844.48
   * - ff_hot
     - 0.5
     - 4146
     - 0.033195
     - 502.34
     - 69138
     - 26978
     - 845.81

Rows that ``signoff sim`` judged not met in this run, with each case of the shift as a
corner of its own:

- row supply_current, missed on the schematic: 158.448 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 80.405 to 158.45, 3 outside

Every line that ``signoff sim`` printed:

::

    conversion tt clk_shift_ns=0.0: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=45, density_error_pct=0.059485, supply_current_ua=104.71, int2_offset_residue_mv=-0.19802, points_per_cycle=503.53, accepted_points=69272, rejected_points=25912, cpu_s=842.57
    conversion tt clk_shift_ns=0.25: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=45, density_error_pct=0.059485, supply_current_ua=104.71, int2_offset_residue_mv=-0.19859, points_per_cycle=503.64, accepted_points=69304, rejected_points=25896, cpu_s=848.77
    conversion tt clk_shift_ns=0.5: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=45, density_error_pct=0.059485, supply_current_ua=104.71, int2_offset_residue_mv=-0.19838, points_per_cycle=503.54, accepted_points=69285, rejected_points=25896, cpu_s=827
    conversion ss_cold clk_shift_ns=0.0: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.405, int2_offset_residue_mv=0.0028538, points_per_cycle=503.48, accepted_points=69304, rejected_points=28306, cpu_s=871.14
    conversion ss_cold clk_shift_ns=0.25: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.405, int2_offset_residue_mv=0.0027629, points_per_cycle=503.59, accepted_points=69324, rejected_points=28265, cpu_s=851.37
    conversion ss_cold clk_shift_ns=0.5: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.405, int2_offset_residue_mv=0.002791, points_per_cycle=503.53, accepted_points=69314, rejected_points=28309, cpu_s=861.96
    conversion ff_hot clk_shift_ns=0.0: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.078808, points_per_cycle=502.41, accepted_points=69143, rejected_points=26956, cpu_s=845.59
    conversion ff_hot clk_shift_ns=0.25: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.078801, points_per_cycle=502.44, accepted_points=69151, rejected_points=26971, cpu_s=844.48
    conversion ff_hot clk_shift_ns=0.5: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.078834, points_per_cycle=502.34, accepted_points=69138, rejected_points=26978, cpu_s=845.81
    row density_typical, met on the schematic: 0.0594853 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.029759 to 0.059485
    row density, met on the schematic: 0.0594853 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.029759 to 0.059485
    row supply_current, missed on the schematic: 158.448 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 80.405 to 158.45, 3 outside
    row decimation, met on the schematic: 0 (at most 0) at tt clk_shift_ns=0.0; 9 values from 0 to 0
    row density_shifted, met on the schematic: 0.0594853 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.029759 to 0.059485
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/shifts/spec
