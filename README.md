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

The figures below come from the whole ``signoff run`` of ``signoff/gimtherm.toml`` and
``signoff/gimtherm_core.toml`` that ``.ci/run`` made on a clean clone of commit 56fe6c5 on
2026-12-25 (reports: build/signoff/gimtherm/report.json and build/signoff/gimtherm_core/report.json
there). Rows marked extracted ran on the netlists that signoff extracted from the drawn core alone,
rows marked "schematic, core extracted" on those netlists with the other blocks from their
schematics, and rows marked schematic on schematics alone. Corners: tt
is 3.3 V and 27 °C, ss_cold ss with wcs passives at 3.0 V and -20 °C, ff_hot ff with bcs passives at
3.6 V and 140 °C.

| Row (bench) | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| density_typical, density, density_latch_preset, density_mismatch (conversion) | ≤ 0.2 % | stops at 5.5 µs (preset 1: 27.5 µs, samples: 4.5 to 17.5 µs) | stops at 4.5 µs (preset 1: 9.5 µs) | stops at 14.5 µs | schematic, core extracted | pending |
| supply_current (conversion) | ≤ 120 µA, tt | not measured | | | schematic, core extracted | pending |
| powerdown_current (powerdown) | ≤ 100 nA, ff_hot | | | 49.0 nA | schematic, core extracted | met |
| startup (startup) | ≤ 5 µs | 0.696 µs | 0.623 µs | 0.907 µs | extracted | met |
| startup_extracted (startup, gimtherm_core) | ≤ 5 µs | 0.696 µs | 0.623 µs | 0.907 µs | extracted | met |
| collector_voltage (startup) | ≤ 1.5 V | 0.677 V | 0.740 V | 0.523 V | extracted | met |
| phase_margin_integrator1 (stability, worst state) | ≥ 60° | 74.3° | 75.8° | 72.6° | schematic | met |
| phase_margin_integrator2 (stability, worst state) | ≥ 60° | 74.6° | 76.0° | 72.9° | schematic | met |
| crossing (frontend, own row) | 130 to 150 °C | 140.4 °C | 143.8 °C | 138.3 °C | extracted | met |
| error_charge_integrator1 (errcharge, own row) | ±0.1 fC | -0.010 fC | +0.014 fC | -0.040 fC | schematic | met |
| errcharge_strobing (errcharge_strobing, own row) | ±0.1 fC | -0.016 fC | +0.010 fC | -0.046 fC | schematic | met |
| strobe_delay (strobe, own row) | ≥ 2 ns | 4.74 ns | 5.61 ns | 4.19 ns | schematic | met |
| strobe_while_run_low (strobe, own row) | 0 | 0 | 0 | 0 | schematic | met |
| op_failures (operating_point, own row) | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| ratio_sigma (operating_point, own stretch row, five samples at tt) | σ ≤ 0.002 | 0.00705 | | | schematic, core extracted | missed, printed |
| DRC, LVS (gimtherm_core) | clean, matched | | | | drawn | met |

No conversion finishes as one transient yet. ngspice stops it with "timestep too small" a few
microseconds in, because a Newton iteration of the kit's PSP103 (loaded as OSDI, with no voltage
limiting) runs away to NaN at a high-impedance node, and ngspice starts every retry from that
iterate; doc/design_log.rst holds the runs that found it and the attempts at a fix. The model,
logic and flow rows are not built. Every open item and its reason stands in signoff/pending.
The drawn core takes 139.6 µm by 127.8 µm (ptat_core) and 55.5 µm by 50.0 µm (bjt_frontend).

The crossings of the ranges that the corners miss (ss at 140 °C and 3.0 V, ff at -20 °C and
3.0 V, tt with wcs and with bcs passives, sf and fs at 3.0 V and -20 °C) are recorded in
doc/crossings.rst. Every row met there. The comparator's own bench, which
feeds no row, counts 4 wrong decisions at ±1 mV around vcm at tt and at both sf and fs crossings.
Its schematic has an input offset of 3.25 mV at tt and 2.75 mV at both crossings (found in 0.5 mV
steps by the same bench, ``signoff sim bench/crossings.toml comparator --corner tt --samples 0`` on
2026-12-25 for tt), so the
four decisions on the offset's side of vcm are the ones that go the other way; at ±1 mV around its
own trip point it makes none (wrong_at_trip = 0). In the loop the comparator follows both
integrators, whose gain divides that offset before it reaches the density.

Times of the clean-clone run of ``.ci/run`` on 2026-12-25, on an 8-core machine with no other
simulation beside it: 9 minutes of wall time (533 s) and 64 minutes of CPU time (user plus system).
Because no conversion finishes, the CPU time of one conversion at tt and at ss_cold is not known.
In that run ngspice reported 64 s of transient analysis at tt before the stop at 5.5 µs (1,694
accepted and 727 rejected points) and 414 s at ss_cold before the stop at 4.5 µs, most of it in
factoring the 3846 equations of the circuit with the extracted core. The phase generator with
inverter-chain delays, which ran furthest (56 µs), projects to about 20 CPU minutes a conversion at
tt and 100 at ss_cold, which a whole CI run of ten conversions could not afford
(doc/design_log.rst).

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
