Clock shifts
============

Each conversion below is one transient of ``bench/conversion.py`` with the logic in the loop,
the drawn core extracted and the other blocks from their schematics, with every clock edge
delayed by the shift. A stop of the transient at one shift and not at another is a property of
the circuit at those instants, so a change holds only where every shift finishes. The runs
share the machine, so their CPU times are those of a loaded machine.

Run on 2026-12-27 on commit f38170e: ``signoff sim bench/shifts.toml conversion --corner tt,ss_cold,ff_hot --samples 0 --at clk_shift_ns=0,0.25,0.5 -j 3 --out build/shifts`` ended with exit code 1.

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
     - 457.5
     - 62527
     - 24724
     - 995.81
   * - tt
     - 0.25
     - 2938
     - 0.059485
     - 457.39
     - 62532
     - 24728
     - 987.08
   * - tt
     - 0.5
     - 2938
     - 0.059485
     - 457.37
     - 62529
     - 24749
     - 981.66
   * - ss_cold
     - 0
     - 2450
     - 0.029759
     - 459.12
     - 62794
     - 25406
     - 1029.8
   * - ss_cold
     - 0.25
     - 2450
     - 0.029759
     - 459.23
     - 62826
     - 25435
     - 1054.5
   * - ss_cold
     - 0.5
     - 2450
     - 0.029759
     - 459.11
     - 62805
     - 25395
     - 1051.3
   * - ff_hot
     - 0
     - 4146
     - 0.033195
     - 456.09
     - 62264
     - 25292
     - 861.63
   * - ff_hot
     - 0.25
     - 4146
     - 0.033195
     - 456.22
     - 62293
     - 25263
     - 870.87
   * - ff_hot
     - 0.5
     - 4146
     - 0.033195
     - 456.09
     - 62275
     - 25286
     - 876.85

Rows that ``signoff sim`` judged not met in this run, with each case of the shift as a
corner of its own:

- row supply_current, missed on the schematic: 158.455 uA (at most 120) at ff_hot clk_shift_ns=0.25; 9 values from 80.409 to 158.46, 3 outside

Every line that ``signoff sim`` printed:

::

    conversion tt clk_shift_ns=0.0: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=46, density_error_pct=0.059485, supply_current_ua=104.72, int2_offset_residue_mv=-0.1792, int1_offset_residue_mv=-0.32407, points_per_cycle=457.5, accepted_points=62527, rejected_points=24724, cpu_s=995.81
    conversion tt clk_shift_ns=0.25: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=46, density_error_pct=0.059485, supply_current_ua=104.72, int2_offset_residue_mv=-0.1792, int1_offset_residue_mv=-0.32671, points_per_cycle=457.39, accepted_points=62532, rejected_points=24728, cpu_s=987.08
    conversion tt clk_shift_ns=0.5: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=46, density_error_pct=0.059485, supply_current_ua=104.72, int2_offset_residue_mv=-0.17894, int1_offset_residue_mv=-0.3264, points_per_cycle=457.37, accepted_points=62529, rejected_points=24749, cpu_s=981.66
    conversion ss_cold clk_shift_ns=0.0: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.409, int2_offset_residue_mv=0.0013474, int1_offset_residue_mv=-0.28566, points_per_cycle=459.12, accepted_points=62794, rejected_points=25406, cpu_s=1029.8
    conversion ss_cold clk_shift_ns=0.25: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.409, int2_offset_residue_mv=0.0013336, int1_offset_residue_mv=-0.28544, points_per_cycle=459.23, accepted_points=62826, rejected_points=25435, cpu_s=1054.5
    conversion ss_cold clk_shift_ns=0.5: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.409, int2_offset_residue_mv=0.0013548, int1_offset_residue_mv=-0.28574, points_per_cycle=459.11, accepted_points=62805, rejected_points=25395, cpu_s=1051.3
    conversion ff_hot clk_shift_ns=0.0: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.084269, int1_offset_residue_mv=-0.1826, points_per_cycle=456.09, accepted_points=62264, rejected_points=25292, cpu_s=861.63
    conversion ff_hot clk_shift_ns=0.25: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.46, int2_offset_residue_mv=0.085084, int1_offset_residue_mv=-0.17861, points_per_cycle=456.22, accepted_points=62293, rejected_points=25263, cpu_s=870.87
    conversion ff_hot clk_shift_ns=0.5: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.084366, int1_offset_residue_mv=-0.18219, points_per_cycle=456.09, accepted_points=62275, rejected_points=25286, cpu_s=876.85
    row density_typical, met on the schematic: 0.0594853 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.029759 to 0.059485
    row density, met on the schematic: 0.0594853 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.029759 to 0.059485
    row supply_current, missed on the schematic: 158.455 uA (at most 120) at ff_hot clk_shift_ns=0.25; 9 values from 80.409 to 158.46, 3 outside
    row decimation, met on the schematic: 0 (at most 0) at tt clk_shift_ns=0.0; 9 values from 0 to 0
    row density_shifted, met on the schematic: 0.0594853 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.029759 to 0.059485
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/shifts/spec
