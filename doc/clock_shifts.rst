Clock shifts
============

Each conversion below is one transient of ``bench/conversion.py`` with the logic in the loop,
the drawn core extracted and the other blocks from their schematics, with every clock edge
delayed by the shift. A stop of the transient at one shift and not at another is a property of
the circuit at those instants, so a change holds only where every shift finishes. The runs
share the machine, so their CPU times are those of a loaded machine.

Run on 2026-12-27 on commit 0a2e962: ``signoff sim bench/shifts.toml conversion --corner tt,ss_cold,ff_hot --samples 0 --at clk_shift_ns=0,0.25,0.5 -j 3 --out build/shifts`` ended with exit code 1.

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
     - 2939
     - 0.025469
     - 457.52
     - 62524
     - 24770
     - 734.65
   * - tt
     - 0.25
     - 2939
     - 0.025469
     - 457.44
     - 62529
     - 24761
     - 746.38
   * - tt
     - 0.5
     - 2939
     - 0.025469
     - 457.48
     - 62534
     - 24761
     - 700.48
   * - ss_cold
     - 0
     - 2450
     - 0.029759
     - 459
     - 62778
     - 25486
     - 825.62
   * - ss_cold
     - 0.25
     - 2450
     - 0.029759
     - 458.94
     - 62782
     - 25489
     - 803.06
   * - ss_cold
     - 0.5
     - 2450
     - 0.029759
     - 459.15
     - 62810
     - 25490
     - 803.68
   * - ff_hot
     - 0
     - 4146
     - 0.033195
     - 456.23
     - 62288
     - 25335
     - 658.49
   * - ff_hot
     - 0.25
     - 4146
     - 0.033195
     - 456.26
     - 62312
     - 25343
     - 671.73
   * - ff_hot
     - 0.5
     - 4146
     - 0.033195
     - 456.31
     - 62312
     - 25340
     - 665.75

Rows that ``signoff sim`` judged not met in this run, with each case of the shift as a
corner of its own:

- row supply_current, missed on the schematic: 158.454 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 80.409 to 158.45, 3 outside

Every line that ``signoff sim`` printed:

::

    conversion tt clk_shift_ns=0.0: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2939, code_d_logic=2939, decimation_difference=0, mu=0.35598, ones=46, density_error_pct=0.025469, supply_current_ua=104.72, int2_offset_residue_mv=-0.1779, int1_offset_residue_mv=-0.16665, points_per_cycle=457.52, accepted_points=62524, rejected_points=24770, cpu_s=734.65
    conversion tt clk_shift_ns=0.25: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2939, code_d_logic=2939, decimation_difference=0, mu=0.35598, ones=46, density_error_pct=0.025469, supply_current_ua=104.72, int2_offset_residue_mv=-0.17777, int1_offset_residue_mv=-0.16646, points_per_cycle=457.44, accepted_points=62529, rejected_points=24761, cpu_s=746.38
    conversion tt clk_shift_ns=0.5: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2939, code_d_logic=2939, decimation_difference=0, mu=0.35598, ones=46, density_error_pct=0.025469, supply_current_ua=104.72, int2_offset_residue_mv=-0.17796, int1_offset_residue_mv=-0.16536, points_per_cycle=457.48, accepted_points=62534, rejected_points=24761, cpu_s=700.48
    conversion ss_cold clk_shift_ns=0.0: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.409, int2_offset_residue_mv=0.0084419, int1_offset_residue_mv=-0.16817, points_per_cycle=459, accepted_points=62778, rejected_points=25486, cpu_s=825.62
    conversion ss_cold clk_shift_ns=0.25: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.409, int2_offset_residue_mv=0.0083255, int1_offset_residue_mv=-0.16846, points_per_cycle=458.94, accepted_points=62782, rejected_points=25489, cpu_s=803.06
    conversion ss_cold clk_shift_ns=0.5: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.029759, supply_current_ua=80.409, int2_offset_residue_mv=0.0082309, int1_offset_residue_mv=-0.16864, points_per_cycle=459.15, accepted_points=62810, rejected_points=25490, cpu_s=803.68
    conversion ff_hot clk_shift_ns=0.0: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.078584, int1_offset_residue_mv=-0.089631, points_per_cycle=456.23, accepted_points=62288, rejected_points=25335, cpu_s=658.49
    conversion ff_hot clk_shift_ns=0.25: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.078607, int1_offset_residue_mv=-0.089962, points_per_cycle=456.26, accepted_points=62312, rejected_points=25343, cpu_s=671.73
    conversion ff_hot clk_shift_ns=0.5: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.078626, int1_offset_residue_mv=-0.089377, points_per_cycle=456.31, accepted_points=62312, rejected_points=25340, cpu_s=665.75
    row density_typical, met on the schematic: 0.0331948 % (at most 0.2) at ff_hot clk_shift_ns=0.0; 9 values from 0.025469 to 0.033195
    row density, met on the schematic: 0.0331948 % (at most 0.2) at ff_hot clk_shift_ns=0.0; 9 values from 0.025469 to 0.033195
    row supply_current, missed on the schematic: 158.454 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 80.409 to 158.45, 3 outside
    row decimation, met on the schematic: 0 (at most 0) at tt clk_shift_ns=0.0; 9 values from 0 to 0
    row density_shifted, met on the schematic: 0.0331948 % (at most 0.2) at ff_hot clk_shift_ns=0.0; 9 values from 0.025469 to 0.033195
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/shifts/spec
