gimtherm
========

gimtherm is a duty-cycled BJT temperature-to-digital converter for an image-sensor chip on IHP
SG13G2. A PTAT core of npn13G2 transistors at a 1:10 emitter ratio, a bipolar front end, a
second-order incremental delta-sigma modulator (two switched-capacitor integrators with
folded-cascode OTAs and a StrongARM comparator) and level shifters into the 1.2 V sg13g2_stdcell
domain weigh a PTAT voltage VX against a falling VBE. The bitstream density over one conversion of
128 clock cycles is

    mu = VX / (VX + VBE)

and a cascade of two counters turns the 128 bits into D = 0 to 8256, mu = D / 8256. VX equals VBE at
140 °C. The analog side runs from vdda (3.0 to 3.6 V) with sg13_hv devices, wakes in microseconds
and sleeps with every branch off.

The whole analog circuit is at transistor level. The PTAT core and the bipolar front end are drawn
(layout/, klayout.db scripts that place the kit's PCells), DRC-clean and LVS-matched, and every bench
of ``signoff/gimtherm.toml`` simulates them from their extracted netlists; the other blocks are
simulated from their schematics. The sequencer and decimator, the real-number model and the flow are
not built yet. Until the logic lands the benches drive clk, enable and run as 1.2 V signals through
1 kΩ with 1 ns edges, and the measurement code (measure/) decimates the recorded bit the way the
counter cascade will.

Block diagram
-------------

```
              e2, vx, vbe (currents)   vx, vbe          v1            v2 (+k·v1)
   enable --> ptat_core -----------> bjt_frontend --> integrator1 --> integrator2 --> comparator
     ^          | ready, ibias_ota1, ibias_ota2 ----------^---------------^             | bit (3.3 V)
     |          v                                                                       v
   ls_up <-- sequencer and decimator (1.2 V, not built) <-- ls_down (ready, bit) <------+
   clk, run -> ls_up --> phase_gen --> p1, p1e, p2, p2e, strobe, bit-steered input switches
```

One block a file in circuit/: ptat_core, bjt_frontend, ota, integrator1, integrator2, comparator,
phase_gen, ls_up, ls_down, and the parents modulator and gimtherm_analog. Q1 is four npn13G2 units,
Q2 forty and Q3 four, each a separate instance, so the kit's 10 % area spread of one unit averages
out. R1 is 4 rppd units (about 10.6 kΩ) and RX 12.25 units (about 32.5 kΩ), which puts the crossing
of VX and VBE at 140.3 °C at tt. phase_gen makes every phase in a few gate stages with RC delay
elements of rppd and cap_cmim, and one run sequence (store, reset, join) serves both integrators.

Results
-------

Every figure below is from the schematic (transistor level, the kit's models, ngspice), made by the
whole ``signoff run signoff/gimtherm.toml`` of 2026-12-25 that ``.ci/run`` made on a clean clone of
commit df259f0 (report: build/signoff/gimtherm/report.json there). Corners: tt is 3.3 V and 27 °C, ss_cold
3.0 V and -20 °C, ff_hot 3.6 V and 140 °C.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| density_typical (conversion) | ≤ 0.2 % | 0.036 % | | | met |
| density (conversion) | ≤ 0.2 % | 0.036 % | 0.026 % | 0.086 % | met |
| density_latch_preset, preset 0 / 1 (conversion, own row) | ≤ 0.2 % | 0.036 % / 0.036 % | 0.026 % / not finished within the bench limit of 55 minutes | | pending |
| density_mismatch, 5 samples at tt (conversion) | ≤ 0.2 % | 0.034 % in sample 5; no operating point in samples 1 to 4 | | | pending |
| supply_current (conversion) | ≤ 120 µA, tt | 98.7 µA | (75.8 µA) | (148 µA) | met |
| powerdown_current (powerdown) | ≤ 100 nA, ff_hot | | | 47.2 nA | met |
| startup (startup) | ≤ 5 µs | 0.712 µs | 0.535 µs | 0.884 µs | met |
| collector_voltage (startup) | ≤ 1.5 V | 0.713 V | 0.778 V | 0.575 V | met |
| phase_margin_integrator1 (stability, worst state) | ≥ 60° | 72.0° | 73.5° | 70.4° | met |
| phase_margin_integrator2 (stability, worst state) | ≥ 60° | 72.3° | 73.8° | 70.8° | met |
| error_charge_integrator1 (errcharge, own row) | ±0.1 fC | -0.041 fC | -0.012 fC | -0.263 fC | pending |
| strobe_delay (strobe, own row) | ≥ 2 ns | 3.49 ns | 3.61 ns | 4.11 ns | met |
| strobe_while_run_low (strobe, own row) | 0 | 0 | 0 | 0 | met |

The conversion at tt: VX 0.41259 V, VBE 0.71202 V, ratio 0.36687, D = 3030, mu = 0.36701, seven
restarts of the segmented transient (restart_mismatch_mv 4.9). Supply currents in brackets are
printed by the bench but bound only at tt. The model, logic and flow rows are not built; every open
item and its reason stands in signoff/pending.

Commands
--------

The project needs the sign-off command ``signoff``, which is installed on the machine, with ngspice,
KLayout, Magic and Netgen and the ihp-sg13g2 kit under ``PDK_ROOT``. ``signoff run`` judges every row
of the specification; only its last line ``SIGNOFF PASS`` is signed off. Today
``signoff/gimtherm.toml`` ends ``SIGNOFF OPEN``: what is not met or not built yet stands in
``signoff/pending``, which CI prints. ``signoff/gimtherm_core.toml`` judges the drawn core alone.

| Command | What it does |
|---|---|
| ``make test`` | pytest, the layout, ``signoff run`` on each configuration in ``signoff/``, then the pending list (``.ci/run`` calls this) |
| ``make conversion`` | one transistor-level conversion at tt (3.3 V, 27 °C, no mismatch, latch preset to 0), printing VX, VBE, the ratio, D, mu and the density error |
| ``make bench BENCH=startup CORNER=ss_cold`` | any bench at one corner |
| ``make layout`` | both drawn cells into build/layout/ (``make layout_png`` remakes the PNGs in layout/) |
| ``make crossings`` | each block's shortest bench at the crossings the corners miss, outside CI, into doc/crossings.rst |

The conversion bench, ``bench/conversion.py``, runs one transient from the operating point to the end
of cycle 128. Under mismatch it first solves the operating point of the same corner without
mismatch and gives every node of it as a nodeset. It also prints integrator2's stored offset
residue and the accepted and rejected time points.

Layout of the project
---------------------

- circuit/: one SPICE subcircuit a file, the reason for each size beside the device
- layout/: klayout.db scripts of the drawn core and their PNGs
- bench/: ngspice decks and command benches, one for each transistor row and for the project's own rows
- measure/: Python measurement package (bit capture, counter cascade, density error, currents)
- signoff/: the configurations, the copies of the specification's limits, and the pending list
- doc/: design_review.rst (faults found in the plan and what covers them), design_log.rst, crossings.rst
- tests/: pytest for the measurement code, the benches' own code and the device geometry range;
  tests/cases/ holds their inputs, tests/faults/ the planted faults
