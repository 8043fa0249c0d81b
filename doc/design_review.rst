Design review
=============

The plan was broken against concrete cases before any circuit was drawn: headroom, range, stability
and start-up at the worst corner with real loads, the sequences of the logic, and the CPU time of the
longest run. Findings R1 to R7 were fixed in the plan. Findings R8 to R15 came from the review of the
first transistor-level conversion, where netlists, benches and single-block simulations were read the
same way, and R16 to R21 from the review of the model, the logic and the whole circuit converting
with its logic. The last column names the bench, test or run that covers each finding, or says plainly
that it has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The first convert cycle integrated whatever the SR latch held when run rose, and counting
       decisions 1 to 128 instead of the integrated bits moved D by about 128 times (mu minus the
       first bit), +1.6 % or -2.7 % of mu at 27 °C.
     - high
     - run holds the latch at 0 and blocks the strobe, and the count takes the bit held in each of
       the 128 convert cycles at its falling clk edge. The last decision is dropped.
     - ``latch_clear`` row (latch_clear bench at tt, ss_cold and ff_hot: the comparator decides 1,
       strobed by phase_gen through ls_clock, with run through ls_up; run falls, rises again three
       cycles later, and no convert cycle may start with bit 1); ``tests/test_measure.py`` for the
       capture edge; ``logic_bench`` row (rtl bench: the model's latch held at 0 and at 1 in cycle
       1, and four back-to-back continuous conversions, every D against the model's own counter
       cascade); ``decimation`` row (the decimator's D against the measurement code's count of the
       recorded bit in the transistor conversion, every corner)
   * - R2
     - Phase margin was budgeted in the integrate phase only. In hold, reset or offset storage the
       feedback factor nears 1 and the load drops, so 65° in integrate falls to 30 to 50°.
     - high
     - The stability bench reports the worst of every switch state.
     - stability bench, every state, at tt, ss_cold and ff_hot
   * - R3
     - Switch charge at integrator1 was not budgeted. One minimum bottom-plate switch leaves 0.4 to
       0.6 fC a cycle, 0.13 % of mu at -20 °C.
     - high
     - Bottom-plate switch opened first at vcm, half-size dummies, 0.1 fC budgeted. The switches on
       the bottom plate, the summing node and the offset-storage node are NMOS alone, because a PMOS
       drain leaks into its well about a hundred times more than an NMOS at 140 °C.
     - ``error_charge_integrator1`` row (errcharge bench, inputs grounded, bit fixed) at every corner
   * - R4
     - A strobe at the rising clk edge could change the bit, or kick v1 through the feed-forward
       pair, before p2e opened, about 0.26 % of mu at -20 °C.
     - medium
     - The strobe is derived from the falling p2e, inside the non-overlap gap.
     - ``strobe_delay`` and ``strobe_while_run_low`` rows (strobe bench) and ``errcharge_strobing``
       row (integrator1's error charge with the comparator strobing every cycle) at every corner
   * - R5
     - An offset d at integrator2's input shifts mu by 2d/(a1·(VX+VBE)·129), 0.09 % at -20 °C for
       10 mV.
     - medium
     - integrator2 stores its offset or keeps it under 2 mV at 3σ, and both resets leave v1 and v2
       at vcm.
     - ``density_mismatch`` row (five samples at tt, each one transient from its own operating
       point), met in the CI runs of the README. The conversion bench prints integrator2's stored
       offset residue. ``make model_sweep`` (model/offset_sweep_tt.txt): at 27 °C an offset of
       20 mV moves mu by 6.1e-4 against 5.9e-4 from the formula, within one code
   * - R6
     - With vddd absent the ls_up latches have both pull-downs off, so enable and enable_b can both be
       high and the core is undefined.
     - medium
     - Every ls_up output is low without vddd: a plain cross-coupled shifter feeds NOR output gates
       driven by a vddd detector whose node a vddd stack holds low while vddd is present. With vdda
       up first a coupling capacitor lifts the detector at once. When vddd falls while enabled only
       leakage lifts it, within about 5 µs at ff and 140 °C but milliseconds at 27 °C, and until
       then enable and run keep their last levels driven rail to rail with no crowbar current.
       vddd must be up first and stay up while enabled.
     - powerdown bench at ff_hot: vddd held at 0 through the vdda ramp, and vddd falling while
       enabled (enable ends low, vdda current 100 nA or less)
   * - R7
     - Wake counted cycles from enable rather than from a working analog side, so a ramping or
       absent vdda gave codes far below -20 °C and overheat never tripped.
     - medium
     - ptat_core raises ready through ls_down, and the sequencer counts Wake from ready and flags a
       fault after 64 cycles without it.
     - ``logic_bench`` row (rtl bench: ready held low gives a fault and no done, ready late by 40 and
       60 cycles converts from ready); ramp bench (``bench/conversion_ramp.sp``, vdda ramped over
       100 µs with start high from t = 0, the host asking again after the fault), rows
       ``ramp_done_before_ready`` (met) and ``ramp_first_code`` (met, 0.145 %, once integrator1
       holds vcm through each integrate phase and its offset store is 4 pF: the first conversion
       starts while vdda and vcm still ramp, and the moving vcm had put 4.1 mV into v1 each cycle,
       0.655 % before);
       ``ready_headroom`` and ``ready_steady`` rows (startup bench, slow vdda ramp with enable high,
       every corner)
   * - R8
     - The start-up row was held to the schematic. A schematic that settles in 4.5 µs can miss 5 µs
       once wiring capacitance on the mirror gate and e2 is drawn, and no configuration checked the
       drawn core's DRC or LVS.
     - medium
     - The drawn core gets a configuration of its own, of kind analog, holding ptat_core and
       bjt_frontend together, whose start-up row runs on the extracted netlists at every corner.
       In gimtherm the two cells carry layout keys, so collector_voltage runs on the extracted core.
     - ``signoff run signoff/gimtherm_core.toml``: DRC, LVS and ``startup_extracted`` at tt, ss_cold
       and ff_hot; ``startup`` and ``collector_voltage`` of gimtherm on the extracted core
   * - R9
     - The conversion ran as up to nine restarted segments, and v1 and v2 differed by up to 4.9 mV
       where two segments overlapped, about 10 fC on Cf1.
     - high
     - One transient per conversion, with no restart and no initial condition from another run.
     - conversion bench (``bench/conversion.py``), one transient for every corner, preset and sample
   * - R10
     - phase_gen alone stopped with "timestep too small", and in the whole circuit its slow chains
       took 370 of the 427 points of a cycle, so one conversion cost 17 minutes.
     - high
     - A phase generator with a few gate stages per phase (first with RC delay elements of rppd
       and cap_cmim, now with gate delays, R17), the integrators' run chains replaced by one run sequence in phase_gen,
       and on-chip decoupling of vdda.
     - CPU time of one conversion at tt and ss_cold, and of the whole of CI, recorded in the README
   * - R11
     - Four of five mismatch samples found no operating point.
     - high
     - The conversion bench sets a nodeset of every node from the nominal operating point of the
       same corner, computed in the same bench.
     - ``density_mismatch`` row, five samples at tt
   * - R12
     - With Q1 and Q3 one npn13G2 unit each, the kit's 10 % area sigma spread VX/(VX+VBE) by 0.012,
       about 10 °C.
     - medium
     - Q1 and Q3 are four units each and Q2 forty, in common-centroid arrays, and RX is re-sized
       for the crossing at 140 °C.
     - stretch row ``ratio_sigma`` (operating_point bench, five samples at tt, sigma of
       VX/(VX+VBE) at most 0.002) and stretch row ``untrimmed_error`` (model_mismatch bench, ten
       samples at tt), both missed and printed
   * - R13
     - phase_gen started from its operating point with run low could hold its run latch midway.
     - low
     - run low clears the run latch directly, so the operating point has one solution.
     - strobe bench: latch state and vdda current before the first clock, every corner
   * - R14
     - Without mismatch, the operating point of the conversion circuit failed at points inside the
       ranges that the corners miss.
     - high
     - The same robust operating point as R11, shown over the ranges, with Newton updates of more
       than 10 V damped in the operating point (ngspice's nodedamping), because PSP103 as OSDI limits
       no voltage.
     - ``op_failures`` row (operating_point bench, -20 to 140 °C in 20 °C steps at 3.0, 3.3 and
       3.6 V, every corner)
   * - R15
     - Devices lay outside the geometry range of the kit's hv MOS card (50 µm channels in ls_up and
       the core's detector sink, the 15 µm injector, 16 µm folding sources).
     - medium
     - Series stacks and fingers within the range.
     - ``tests/test_device_range.py``, which reads circuit/ and fails on any sg13_hv device outside
       the range
   * - R16
     - The conversion at ff_hot stopped with "timestep too small" at 36.0026 µs in every run, 2.6 ns
       after a rising clock edge, where the clock passed ls_up, whose weak stack and both-high
       detector held nodes in subthreshold.
     - high
     - The clock has its own plain shifter, ls_clock, whose every node is driven in both states.
       enable and run keep a shifter with a default (R6, R20).
     - ``density`` and ``decimation`` rows at tt, ss_cold and ff_hot; ``make shifts``, the
       conversion at every corner with the clock shifted by 0, 0.25 and 0.5 ns
       (doc/clock_shifts.rst)
   * - R17
     - A conversion cost 22 CPU minutes at tt and over 45 at ss_cold, 757 accepted points a cycle,
       and CI about 300 CPU minutes, which a two-core machine cannot finish in CI's time. Sparse
       factored the matrix 38 times slower at -20 °C.
     - high
     - KLU in the conversion transient, the operating points on Sparse. phase_gen timed by gate
       delays with no RC delay element, and integrator1's steering gates on the early phases.
     - the conversion bench prints points_per_cycle and cpu_s; the CPU time of one conversion and of
       the whole of CI in the README. The budget of 250 points a cycle is not met (about 457 at tt:
       ngspice lowers trtol from 7 to 1 in a deck with an XSPICE device, and no looser setting
       finished every whole conversion, doc/design_log.rst), and CI's CPU time is over 200 minutes
       (signoff/pending, ci_cpu_time)
   * - R18
     - density_latch_preset preset the SR latch by .ic, but run low forces the bit to 0, so a preset
       of 1 contradicted the circuit.
     - medium
     - The latch-preset conversions are gone. R1 is covered by its mechanism.
     - ``latch_clear`` row at every corner (see R1)
   * - R19
     - On the 100 µs vdda ramp ready rose with vdda near 0.65 V and fell 3 µs later.
     - medium
     - ready is the NAND of the start-up sense and a headroom check against a replica of the Q1
       branch, so it rises only once the mirror and the front end are in saturation. The
       sequencer clocks the analog side only once ready has been read in Wake.
     - ``ready_headroom`` and ``ready_steady`` rows (startup bench, every corner); ramp rows at tt;
       rtl bench (no clk_analog edge in Wake before ready)
   * - R20
     - The operating point of the whole circuit failed at a process skew corner, every node NaN,
       and the weak stack and keeper of ls_up broke it.
     - high
     - ls_up has every node driven while vddd is present. Points that still find no solution from
       zero are solved from a nodeset of the nearest solved point of the grid, and the bench prints
       how many.
     - ``op_failures`` row at every corner; the operating_point bench at sf and fs with
       ``make crossings`` (doc/crossings.rst)
   * - R21
     - The schematic set selft=0 on every npn13G2 while the extracted core took the kit's default.
     - low
     - The schematic takes the kit's default.
     - frontend bench at tt on the schematic and on the extracted core: the same VX, VBE and
       crossing (doc/design_log.rst)
   * - R28
     - At ss, 3.0 V and 140 °C the reset left integrator1's summing node 1.5 mV below vcmh when
       store opened, so the density read 0.331 %.
     - high
     - Both reset switches four times wider.
     - ``density_crossings`` row (``make crossings``, doc/crossings.rst)
   * - R29
     - The datasheet promised no code from a ramping vdda, sleep current without vddd, and a
       conversion for every start.
     - low
     - The datasheet states each case as run.
     - ramp rows; powerdown bench at tt; ``logic_bench`` row (start case)

The npn13G2 card covers VBE from 0.65 to 0.96 V and temperatures up to 125 °C. At 140 °C the pair runs
near 0.48 to 0.57 V, so every figure there is extrapolated in bias and temperature. A plain offset trim
leaves up to 1.3 °C at the slow corner against about 0.05 °C for a trim of the VX/VBE ratio, so the
ratio is trimmed. The power-down budget of 50 nA is decided by the powerdown bench.
