Design review
=============

The plan was broken against concrete cases before any circuit was drawn: headroom, range, stability
and start-up at the worst corner with real loads, the sequences of the logic, and the CPU time of the
longest run. Each finding below was fixed in the plan. The last column names the bench, test or run
that covers it, or says plainly that it has not been run yet.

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
     - ``density_latch_preset`` row (conversion bench at tt and ss_cold, latch preset to 0 and 1);
       ``tests/test_measure.py`` for the capture edge. The RTL cases are not run yet (no RTL).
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
     - Complementary switches with half-size dummies, bottom-plate switch opened first at vcm,
       0.1 fC budgeted.
     - ``error_charge_integrator1`` row (errcharge bench, inputs grounded, bit fixed) at every corner;
       met at tt and ss_cold, missed at ff_hot (-0.263 fC) and listed in signoff/pending
   * - R4
     - A strobe at the rising clk edge could change the bit, or kick v1 through the feed-forward
       pair, before p2e opened, about 0.26 % of mu at -20 °C.
     - medium
     - The strobe is derived from the falling p2e, inside the non-overlap gap.
     - ``strobe_delay`` and ``strobe_while_run_low`` rows (strobe bench) at every corner. The
       error-charge bench with the comparator strobing is not run yet.
   * - R5
     - An offset d at integrator2's input shifts mu by 2d/(a1·(VX+VBE)·129), 0.09 % at -20 °C for
       10 mV.
     - medium
     - integrator2 stores its offset or keeps it under 2 mV at 3σ, and both resets leave v1 and v2
       at vcm.
     - ``density_mismatch`` row (five samples): four samples find no operating point, so the row is
       listed in signoff/pending. The model sweep over the offset is not run yet.
   * - R6
     - With vddd absent the ls_up latches have both pull-downs off, so enable and enable_b can both be
       high and the core is undefined.
     - medium
     - Every ls_up output defaults low without vddd. vddd must be up first.
     - powerdown bench at ff_hot: vddd held at 0 through the vdda ramp, and vddd falling while enabled
   * - R7
     - Wake counted cycles from enable rather than from a working analog side, so a ramping or
       absent vdda gave codes far below -20 °C and overheat never tripped.
     - medium
     - ptat_core raises ready through ls_down, and the sequencer counts Wake from ready and flags a
       fault after 64 cycles without it.
     - not run yet: the sequencer is not built, so neither the ramped-vdda conversion deck nor the RTL
       case with ready held low exists
   * - R8
     - The start-up row was held to the schematic. A schematic that settles in 4.5 µs can miss 5 µs
       once wiring capacitance on the mirror gate and e2 is drawn, and no configuration checked the
       drawn core's DRC or LVS.
     - medium
     - The drawn core gets a configuration of its own, of kind analog, holding ptat_core and
       bjt_frontend together. Its start-up and collector-voltage rows run on the extracted netlist
       at every corner.
     - not run yet: the core is not drawn, so the analog configuration stands in signoff/pending

The npn13G2 card covers VBE from 0.65 to 0.96 V and temperatures up to 125 °C. At 140 °C the pair runs
near 0.48 to 0.57 V, so every figure there is extrapolated in bias and temperature. A plain offset trim
leaves up to 1.3 °C at the slow corner against about 0.05 °C for a trim of the VX/VBE ratio, so the
ratio is trimmed. The power-down budget of 50 nA is decided by the powerdown bench.
