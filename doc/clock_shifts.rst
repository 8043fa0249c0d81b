Clock shifts
============

Each conversion below is one transient of ``bench/conversion.py`` with the logic in the loop,
the drawn core extracted and the other blocks from their schematics, with every clock edge
delayed by the shift. A stop of the transient at one shift and not at another is a property of
the circuit at those instants, so a change holds only where every shift finishes.

Run on 2026-12-26: ``signoff sim bench/shifts.toml conversion --corner tt,ss_cold,ff_hot --samples 0 --at clk_shift_ns=0,0.25,0.5 -j 6 --out build/shifts`` ended with exit code 1.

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
     - 0.059486
     - 503.62
     - 69255
     - 25905
     - 834.12
   * - tt
     - 0.25
     - 2938
     - 0.059486
     - 503.61
     - 69273
     - 25931
     - 835.59
   * - tt
     - 0.5
     - 2938
     - 0.059486
     - 503.52
     - 69256
     - 25865
     - 823.55
   * - ss_cold
     - 0
     - 2450
     - 0.02976
     - 503.51
     - 69275
     - 28284
     - 888.94
   * - ss_cold
     - 0.25
     - 2450
     - 0.02976
     - 503.48
     - 69283
     - 28324
     - 843.62
   * - ss_cold
     - 0.5
     - 2450
     - 0.02976
     - 503.46
     - 69280
     - 28312
     - 880.1
   * - ff_hot
     - 0
     - 4146
     - 0.033195
     - 502.31
     - 69100
     - 26945
     - 785.45
   * - ff_hot
     - 0.25
     - 4146
     - 0.033195
     - 502.34
     - 69110
     - 26960
     - 802.22
   * - ff_hot
     - 0.5
     - 4146
     - 0.033195
     - 502.31
     - 69106
     - 26951
     - 774.67

Every line that ``signoff sim`` printed:

::

    conversion tt clk_shift_ns=0.0: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=45, density_error_pct=0.059486, supply_current_ua=103.15, int2_offset_residue_mv=-0.19342, points_per_cycle=503.62, accepted_points=69255, rejected_points=25905, cpu_s=834.12
    conversion tt clk_shift_ns=0.25: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=45, density_error_pct=0.059486, supply_current_ua=103.15, int2_offset_residue_mv=-0.1931, points_per_cycle=503.61, accepted_points=69273, rejected_points=25931, cpu_s=835.59
    conversion tt clk_shift_ns=0.5: vx_v=0.37329, vbe_v=0.67506, ratio=0.35607, code_d=2938, code_d_logic=2938, decimation_difference=0, mu=0.35586, ones=45, density_error_pct=0.059486, supply_current_ua=103.15, int2_offset_residue_mv=-0.18486, points_per_cycle=503.52, accepted_points=69256, rejected_points=25865, cpu_s=823.55
    conversion ss_cold clk_shift_ns=0.0: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.02976, supply_current_ua=79.202, int2_offset_residue_mv=0.0044361, points_per_cycle=503.51, accepted_points=69275, rejected_points=28284, cpu_s=888.94
    conversion ss_cold clk_shift_ns=0.25: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.02976, supply_current_ua=79.202, int2_offset_residue_mv=0.0050679, points_per_cycle=503.48, accepted_points=69283, rejected_points=28324, cpu_s=843.62
    conversion ss_cold clk_shift_ns=0.5: vx_v=0.31199, vbe_v=0.73904, ratio=0.29684, code_d=2450, code_d_logic=2450, decimation_difference=0, mu=0.29675, ones=38, density_error_pct=0.02976, supply_current_ua=79.202, int2_offset_residue_mv=0.004467, points_per_cycle=503.46, accepted_points=69280, rejected_points=28312, cpu_s=880.1
    conversion ff_hot clk_shift_ns=0.0: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=156.12, int2_offset_residue_mv=0.081641, points_per_cycle=502.31, accepted_points=69100, rejected_points=26945, cpu_s=785.45
    conversion ff_hot clk_shift_ns=0.25: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=156.12, int2_offset_residue_mv=0.081622, points_per_cycle=502.34, accepted_points=69110, rejected_points=26960, cpu_s=802.22
    conversion ff_hot clk_shift_ns=0.5: vx_v=0.52497, vbe_v=0.52007, ratio=0.50235, code_d=4146, code_d_logic=4146, decimation_difference=0, mu=0.50218, ones=64, density_error_pct=0.033195, supply_current_ua=156.12, int2_offset_residue_mv=0.081621, points_per_cycle=502.31, accepted_points=69106, rejected_points=26951, cpu_s=774.67
    row density_typical, met on the schematic: 0.0594858 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.02976 to 0.059486
    row density, met on the schematic: 0.0594858 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.02976 to 0.059486
    row supply_current, missed on the schematic: 156.121 uA (at most 120) at ff_hot clk_shift_ns=0.0; 9 values from 79.202 to 156.12, 3 outside
    row decimation, met on the schematic: 0 (at most 0) at tt clk_shift_ns=0.0; 9 values from 0 to 0
    row density_shifted, met on the schematic: 0.0594858 % (at most 0.2) at tt clk_shift_ns=0.0; 9 values from 0.02976 to 0.059486
    Not a sign-off. Schematic of ota, comparator, phase_gen, ls_clock, ls_up and 1 more; runs in build/shifts/spec
