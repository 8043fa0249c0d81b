Clock shifts
============

Each conversion below is one transient of ``bench/conversion.py`` with the logic in the loop,
the drawn core extracted and the other blocks from their schematics, with every clock edge
delayed by the shift. A stop of the transient at one shift and not at another is a property of
the circuit at those instants, so a change holds only where every shift finishes. The runs
share the machine, so their CPU times are those of a loaded machine.

Run on 2026-12-26 on commit c9e921e, whose circuits and conversion decks c2ab8fc keeps unchanged: ``signoff sim bench/shifts.toml conversion --corner tt,ss_cold,ff_hot --samples 0 --at clk_shift_ns=0,0.25,0.5 -j 9 --out build/shifts`` ended with exit code 1.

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
     - 457.49
     - 62523
     - 24776
     - 864.24
   * - tt
     - 0.25
     - 2938
     - 0.059485
     - 457.77
     - 62579
     - 24802
     - 878.36
   * - tt
     - 0.5
     - 2938
     - 0.059485
     - 457.49
     - 62542
     - 24777
     - 846.12
   * - ss_cold
     - 0
     - 2449
     - 0.070563
     - 459.02
     - 62783
     - 25467
     - 891.34
   * - ss_cold
     - 0.25
     - 2449
     - 0.070563
     - 458.96
     - 62789
     - 25426
     - 899.17
   * - ss_cold
     - 0.5
     - 2449
     - 0.070563
     - 458.97
     - 62789
     - 25441
     - 882.69
   * - ff_hot
     - 0
     - 4146
     - 0.033195
     - 456.13
     - 62275
     - 25307
     - 878.05
   * - ff_hot
     - 0.25
     - 4146
     - 0.033195
     - 456.27
     - 62311
     - 25345
     - 877.07
   * - ff_hot
     - 0.5
     - 4146
     - 0.033195
     - 456.12
     - 62289
     - 25316
     - 858.69

Rows that ``signoff sim`` judged not met in this run, with each case of the shift as a
corner of its own:

- row supply_current, missed on the schematic: 158.454 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 80.409 to 158.45, 3 outside

Every line that ``signoff sim`` printed:

::

    conversion tt clk_shift_ns=0.0: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=46, density_error_pct=0.059485, supply_current_ua=104.72, int2_offset_residue_mv=-0.18054, points_per_cycle=457.49, accepted_points=62523, rejected_points=24776, cpu_s=864.24
    conversion tt clk_shift_ns=0.25: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=46, density_error_pct=0.059485, supply_current_ua=104.72, int2_offset_residue_mv=-0.18031, points_per_cycle=457.77, accepted_points=62579, rejected_points=24802, cpu_s=878.36
    conversion tt clk_shift_ns=0.5: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=46, density_error_pct=0.059485, supply_current_ua=104.72, int2_offset_residue_mv=-0.17927, points_per_cycle=457.49, accepted_points=62542, rejected_points=24777, cpu_s=846.12
    conversion ss_cold clk_shift_ns=0.0: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2449, code_d_logic=2449, decimation_difference=0, mu=0.29663, ones=38, density_error_pct=0.070563, supply_current_ua=80.409, int2_offset_residue_mv=0.0006594, points_per_cycle=459.02, accepted_points=62783, rejected_points=25467, cpu_s=891.34
    conversion ss_cold clk_shift_ns=0.25: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2449, code_d_logic=2449, decimation_difference=0, mu=0.29663, ones=38, density_error_pct=0.070563, supply_current_ua=80.409, int2_offset_residue_mv=0.0006736, points_per_cycle=458.96, accepted_points=62789, rejected_points=25426, cpu_s=899.17
    conversion ss_cold clk_shift_ns=0.5: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2449, code_d_logic=2449, decimation_difference=0, mu=0.29663, ones=38, density_error_pct=0.070563, supply_current_ua=80.409, int2_offset_residue_mv=0.00062186, points_per_cycle=458.97, accepted_points=62789, rejected_points=25441, cpu_s=882.69
    conversion ff_hot clk_shift_ns=0.0: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.087027, points_per_cycle=456.13, accepted_points=62275, rejected_points=25307, cpu_s=878.05
    conversion ff_hot clk_shift_ns=0.25: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.087057, points_per_cycle=456.27, accepted_points=62311, rejected_points=25345, cpu_s=877.07
    conversion ff_hot clk_shift_ns=0.5: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=158.45, int2_offset_residue_mv=0.086989, points_per_cycle=456.12, accepted_points=62289, rejected_points=25316, cpu_s=858.69
    row density_typical, met on the schematic: 0.0705633 % (at most 0.2) at ss_cold clk_shift_ns=0.0; 9 values from 0.033195 to 0.070563
    row density, met on the schematic: 0.0705633 % (at most 0.2) at ss_cold clk_shift_ns=0.0; 9 values from 0.033195 to 0.070563
    row supply_current, missed on the schematic: 158.454 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 80.409 to 158.45, 3 outside
    row decimation, met on the schematic: 0 (at most 0) at tt clk_shift_ns=0.0; 9 values from 0 to 0
    row density_shifted, met on the schematic: 0.0705633 % (at most 0.2) at ss_cold clk_shift_ns=0.0; 9 values from 0.033195 to 0.070563
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/shifts/spec
