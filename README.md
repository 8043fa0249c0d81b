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

This first cut holds the whole analog circuit at transistor level (schematic, not drawn). The
sequencer and decimator, the real-number model, the layout and the flow are not built yet; until the
logic lands the benches drive clk, enable and run as 1.2 V signals through 1 kΩ with 1 ns edges, and
the measurement code (measure/) decimates the recorded bit the way the counter cascade will.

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
phase_gen, ls_up, ls_down, and the parents modulator and gimtherm_analog.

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

The project needs the sign-off command ``signoff``, which is installed on the machine, with ngspice
and the ihp-sg13g2 kit under ``PDK_ROOT``. ``signoff run`` judges every row of the specification;
only its last line ``SIGNOFF PASS`` is signed off. Today it ends ``SIGNOFF OPEN``: what is not met
or not built yet stands in ``signoff/pending``, which CI prints.

One transistor-level conversion at 27 °C (tt, 3.3 V), printing VX, VBE, the ratio, D, mu and the
density error:

    make conversion

The tests: pytest on the measurement code, ``signoff run`` on each configuration in ``signoff/``,
then the pending list. ``.ci/run`` calls this:

    make test

Any other bench at one corner: ``make bench BENCH=startup CORNER=ss_cold``.

ngspice stops the transient of the whole circuit with "timestep too small" every few tens of
microseconds, at a clock or phase edge (the runs that looked for the cause are in
doc/design_log.rst). The conversion bench, ``bench/conversion.py``, therefore runs the 130 µs in
segments: a segment that stops is followed by one that starts from the last quiet moment before the
stop, with every node voltage of that moment as its initial condition. It prints how many restarts
it made and the largest difference of v1 and v2 between two segments where both ran
(``restart_mismatch_mv``).

Times, measured on 2026-12-25 on an 8-core machine with other runs beside it: one conversion at tt
on one thread takes about 17 minutes (seven restarts), against an aim of 5; at ss_cold about 44
minutes; the ss_cold run with the latch preset to 1 crawls in its first segment and is stopped by
the bench limit. The whole of CI (``.ci/run`` on a clean clone) took 57 minutes (3435 s, 2026-12-25) and ended SIGNOFF OPEN, against an aim of 30.

Layout of the project
---------------------

- circuit/: one SPICE subcircuit a file, the reason for each size beside the device
- bench/: ngspice decks, one for each transistor row and for the project's own rows
- measure/: Python measurement package (bit capture, counter cascade, density error, currents)
- signoff/: the configuration, the copy of the specification's limits, and the pending list
- doc/: design_review.rst (faults found in the plan and what covers them), design_log.rst
- tests/: pytest for the measurement code
