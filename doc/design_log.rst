Design log
==========

Each entry records a design failure met while the circuit was built, with its cause and the fix.

Start-up at ss_cold stopped on a time step too small, and ready glitched
------------------------------------------------------------------------

*Failure.* The startup bench at ss_cold (3.0 V, -20 °C, schematic) ended with ngspice's "timestep
too small" while vdda ramped, and in the runs that finished ready pulsed high before the core had
its current.

*Cause.* The detector's fixed sink was a long NMOS stack whose gates took their drive from enable.
While enable came up through the level shifter the sink was not yet defined, so the sense node could
follow the mirror copy up, and the stack's near-zero current gave the solver a stiff node.

*Fix.* The stack gates sit on vdda, so the sink is defined as soon as vdda is, and a small
enable-gated NMOS in series switches it. The detector's clear transistor holds sense low while
disabled.

ready rose at vdda of about 1.0 V
---------------------------------

*Failure.* On the vdda ramp of the startup bench, ready rose while vdda was near 1.0 V, far below the
point where the cascoded mirror and the front end have their headroom, so ready announced a core that
could not yet hold its current.

*Cause.* The detector only compared the mirror copy against the sink. With vdda low the copy PMOS ran
in triode and its current still beat the 0.8 µA sink.

*Fix.* A headroom PMOS (XMPH) in series with the copy, its gate on the cascode bias, conducts only
once vdda exceeds the cascode bias by a threshold, so sense cannot rise before the mirror is in
saturation.

VX crossed VBE near 131.7 °C instead of 140 °C
-----------------------------------------------

*Failure.* With RX at 14 units the front end's VX crossed the simulated npn13G2 VBE at 131.7 °C
(operating-point sweep of the front end at tt).

*Cause.* RX had been sized from the textbook VBE slope, not from the simulated card, whose VBE at
140 °C is extrapolated beyond its 125 °C range and runs lower.

*Fix.* RX is 13 units in series with a parallel pair, 13.5 units, which moves the crossing to 140 °C
in the same sweep.

The latch preset of the conversion bench had no effect
-------------------------------------------------------

*Failure.* The first conversion deck started from the unpowered circuit and ramped the supplies, so the
.ic on the SR latch was set before the latch had a supply and was lost in the ramp: the runs with the
latch preset to 0 and to 1 were the same run, and the density_latch_preset row tested nothing.

*Cause.* The powered operating point has a zero-current state that the first deck had avoided by
starting unpowered.

*Fix.* The deck holds constant supplies and starts from the awake operating point with run low, which
converges with the start-up and has the PTAT current on. The preset is applied there: with the latch
preset to 1 the bit output starts at 1.2 V and run low clears it within about 21 ns, before cycle 1.
The wake itself is the startup bench's.

The conversion transient stopped with "timestep too small"
----------------------------------------------------------

*Failure.* Every transient of the whole circuit at tt stopped between 1 µs and 61 µs of the 130 µs
conversion with ngspice's "timestep too small", most often naming npn13G2 Q1 of ptat_core, at other
times the node vdda or the node clk. The stops fell on the start of a clock edge or 5, 14 or 23 ns
after it, where phase_gen and the comparator switch.

*Cause.* Not found. The runs that were made, each from the same operating point, and what they
showed:

- reltol 1e-2, 3e-3, 1e-3 and 1e-4, trtol 1 and 3, chgtol 1e-13 to 1e-18, abstol and vntol relaxed,
  gmin 1e-9 to 1e-15, rshunt 1e12, itl4 50 and 100, bypass off, node damping on, KLU instead of
  Sparse, a smaller pivrel, trapezoidal and backward-Euler integration, tmax 2 to 10 ns: each moved
  the stop to another edge, and none of the runs that ended passed 130 µs (two backward-Euler runs
  were stopped unfinished after 12 minutes). Tighter tolerances stopped later (trtol 1 at 61 µs),
  looser ones sooner (reltol 1e-2 at 2 µs). The clock edge at 36 µs stopped many of them, among
  them node damping with trtol 1 for clock edges shifted by 0, 0.25 and 0.5 ns.
- The stop is not Q1's: listing Q1 after the Q2 units made ngspice name Q2a, and with the core and
  front end replaced by sources (no npn13G2 at all) the run stopped at 16 µs on the node vdda.
- Changing one block (wire estimates on the comparator's inner nodes, linear capacitors in place of
  the MOS gate loads, series devices in place of the 50 µm channels, 2 fF on the stack nodes, a
  separate supply for the core, 1 mΩ supply resistance, a buffered clock) moved the stop as well;
  some single runs passed 40 µs, and the same change with the clock shifted by 0.25 to 0.75 ns failed.

*Fix.* None that holds. The segmented bench that restarted a stopped transient from the last quiet
moment was removed, because where two segments overlapped v1 and v2 differed by up to 4.9 mV, about
10 fC on Cf1. The cause was found later (the entry on the redesigned phase generator below).

The operating point of the mismatch samples fails
-------------------------------------------------

*Failure.* In the full sign-off run, the conversion bench found no operating point for four of the
five mismatch samples at tt: gmin stepping, source stepping and the transient operating point all
failed, ngspice reported singular matrices at the internal emitters of the all-vss dummy npn13G2
of bjt_frontend, and the comparator's set_n came out as nan. The fifth sample converted.

*Cause.* Not found yet. The singular-matrix warnings name internal nodes of the dummies, whose
terminals all sit on vss, in both ptat_core and bjt_frontend; they are the first lead, for this
failure and for the stops of the transient above.

*Fix.* The conversion bench gives every node of the nominal operating point of the same corner as a
nodeset. That made four of the five samples converge at tt; sample 4 still failed, because ngspice
applies a nodeset only in the first Newton pass (see the operating-point entry below).

VX crossed VBE at 121.9 °C after the npn13G2 units were multiplied
------------------------------------------------------------------

*Failure.* With Q1 and Q3 of four npn13G2 units each and Q2 of forty, and RX still at 13.5 units, the
frontend bench (schematic, tt) put the crossing of VX and VBE at 121.9 °C.

*Cause.* Q3 of four units runs at a quarter of the current density, so its VBE is about
VT·ln(4) = 36 mV lower at every temperature.

*Fix.* RX is 12 units in series with a parallel group of four (12.25 units), which moves the
crossing to 140.3 °C at tt, 143.8 °C at ss_cold and 138.2 °C at ff_hot. The bench sweeps to 160 °C,
because at 140 °C the crossing at tt had not yet been reached.

The detector sink drew 1.2 µA in place of 0.8 µA
------------------------------------------------

*Failure.* The detector sink, rebuilt from devices inside the geometry range of the hv MOS card
(0.3 µm by 10 µm in series), drew 1.22 µA with eight devices in a test run of the start-up bench.

*Cause.* At 0.3 µm the narrow-channel effect of the card gives more current per square than the
0.5 µm by 50 µm devices it replaced.

*Fix.* Twelve devices in series, about 0.8 µA.

The drawn core failed DRC in five rules
---------------------------------------

*Failure.* The first drafts of the two layout scripts failed the kit's KLayout deck in M1.b, Cnt.b,
TGO.a, M1.d and LU.a.

*Cause and fix.* The first wiring track above the npn13G2 rows sat too close to the collector strip
(moved 0.4 µm). A 2 µm ptap1 PCell had bad contact spacing (the default size is used). The thick
oxide was sized from the MOS rows and missed the taller substrate ties (sized from the whole row).
The shared nodes of the 0.3 µm stacks were under the Metal1 minimum area (strips widened). The
mirror rows needed an N-well tie every two or three halves.

The circuit fault stopped failing once the core was simulated as extracted
---------------------------------------------------------------------------

*Failure.* A planted fault that shorted one R1 unit in the schematic no longer failed any row once
the gimtherm benches simulated the extracted core.

*Cause.* With a layout key, signoff simulates the netlist extracted from the layout, so a
schematic-only change never reaches the benches.

*Fix.* The circuit fault (a mirror half wired to vx) is planted in both the schematic and the
layout script, and the fault's build remakes the layout.

The redesigned phase generator did not end the stops
----------------------------------------------------

*Failure.* phase_gen was rebuilt with a few gate stages a phase and RC delay elements of rppd and
cap_cmim (p1e to p1 and p2e to p2 through 20 kΩ into 0.2 pF, hold-offs through 40 kΩ into 0.45 pF),
the integrators' run chains became one run sequence in phase_gen (store, reset, join), and vdda got
10 pF of cap_cmim beside phase_gen and 5 pF beside the comparator. The conversion at tt still
stopped with "timestep too small" at the strobe fall, at 12.5, 22.0 and 5.0 µs for clock shifts of
0, 0.25 and 0.5 ns. The variants tried, each at two or three shifts: vntol 10 µV, itl4 40, both
together, a separate ideal supply for phase_gen and ls_up, an ideal clk_hv, 1 kΩ in series with the
strobe, an RC-shaped or slow strobe fall, a dummy source with breakpoints 12 and 16.5 ns after the
edges, and a strobe held through p1. Each moved the stop, and none finished. With the comparator's
strobe taken from a pulse source through 1 kΩ (a diagnostic, never the product) the whole 130 µs ran
at tt (D = 3029, 0.003 %, 41,331 accepted and 15,694 rejected points, 519 CPU s).

*Cause.* Found with a Verilog-A probe that prints every node at every Newton iteration, attached to
all 251 plain nodes without moving the stops. Within one ordinary step of 0.45 to 1.2 ns, Newton
runs away at a high-impedance node: the comparator's decide_zero and stage_p while the strobe falls,
phase_gen's strobe stack (stb_top, strobe_n, stb_mid1, stb_mid2) at the start of the p1 fall, or
integrator1's steering gates (na, gvss). The kit's PSP103 is loaded as OSDI and has no voltage
limiting, so the node jumps tens of volts in two or three iterations and reaches NaN within 25 to 55.
ngspice's OSDI load evaluates at the last iterate and makes no prediction, so every retry at a
shorter step starts from the NaN, and the step falls to 2.5e-20 s. After a step rejected for
truncation error the retry also starts from the rejected, later solution. npn13G2 Q1 is named only
because VBIC is the first model with a current convergence check.

*Fix.* None found yet. Capping the step at 1 ns cut the rejected points from 29 % to 8.5 % and
finished one clock shift (130.1 µs, D = 3029, 1080 CPU s) but stopped at another (60.0 µs), and a
shunt capacitance on every node of 0.01, 1 and 10 fF (cshunt) moved the stop at a clock shift of
0.25 ns to 3.5, 6.5 and 19.5 µs. The conversion rows stay in signoff/pending with this evidence. The most promising next
attempt is a phase generator whose regenerative transitions all fall within about a nanosecond of a
clock edge, where the step is still short, and a stronger strobe pull-down.

The operating point of the conversion circuit fails over temperature and supply
-------------------------------------------------------------------------------

*Failure.* The operating_point bench found no plain operating point at 5 of the 27 points of
temperature and supply at tt, 4 at ss_cold and 1 at ff_hot (first phase generator), and 7 at tt
with the present one. Every point, even a converging one, needs gmin stepping, and the nominal
nodeset did not rescue mismatch sample 4 at tt, because ngspice applies a nodeset only in the first
Newton pass.

*Cause.* Each half converges alone (the core and front end, or the modulator with the core replaced
by resistors), and so does the whole circuit with the integrators' OTA replaced by a stand-in. The
OTA alone never converges on its first Newton pass, while its bias network alone does at once.
Deriving its NMOS cascode gate from a divider gave 0 failures at tt and still failed at ff_hot.

*Fix.* Partial. Each folding source of the OTA carried exactly the tail current, so a fully steered
input pair left one cascode branch with no current and its node (mira or out) on the leakage of off
devices, which Newton passes through from zero. The folding sources now carry 1.25 times the tail
current, which cut the failures at tt from 6 to 3 (1 at ss_cold, 1 at ff_hot) and left 77 to 79 dB
of DC gain. A smaller tail (0.75 ibias) gave 2, 1 and 1 but only 0.3 dB of gain margin at ff_hot and
was not kept. Every point still starts from a direct Newton pass that ends in NaN before gmin
stepping, and op_failures stays in signoff/pending.

Integrator1's error charge grew at 140 °C and with the new phase generator
--------------------------------------------------------------------------

*Failure.* With the redesigned phase generator the errcharge bench gave -0.126 fC a cycle at tt and
-0.391 fC at ff_hot against ±0.1 fC, bit 0 the worse case, and the strobing comparator added under
0.005 fC.

*Cause.* Two causes, found by probing v1, the summing node, the offset-storage node and both plates
of Cs1 at each edge. The store dummy took back more charge than the store switch left on the
storage node, because the OTA output takes more than half of the channel charge on the slow store
edge, so the summing node sat 57 µV below vcm through the run and the bottom plate carried Cs1 times
that every cycle. At 140 °C every PMOS drain leaks about 14 pA for each micrometre of width into its
well, a hundred times an NMOS, and the complementary switches on the summing node, the bottom plate
and the storage node drifted v1 through the run.

*Fix.* NMOS-only switches, each with a half-size NMOS dummy, on the bottom plate, the summing node
and the storage node of both integrators (the feedback-plate switches stay complementary), and the
store switch at 0.68 µm against its 0.3 µm dummy. A store switch of 0.6 µm left -0.12 fC at ff_hot
and one of 0.8 µm +0.08 fC at tt. The rows now read -0.010 fC at tt, +0.014 fC at ss_cold and
-0.040 fC at ff_hot, and -0.016, +0.010 and -0.046 fC with the comparator strobing.

The extracted core keeps npn13G2 self-heating
---------------------------------------------

*Failure.* In the whole sign-off run the operating_point bench failed at 2 of 28 points at each
corner, with singular matrices at internal nodes (emitter, baseBI, collCI) of npn13G2 instances of
the extracted core, at other points than in the runs on the schematic core.

*Cause.* The schematic sets selft=0 on every npn13G2, and the netlist that signoff extracts from
the layout carries no instance parameter, so there every npn13G2 has the model's default
self-heating. A probe on every node showed the plain Newton pass from zero moving nodes by 1e3 to
3e10 V in its second solve (ready_load, ready_out, integrator1's gvss and top, vx), because PSP103
as OSDI limits no voltage, and every node was NaN after the fourth solve. The temperature limiter
of the self-heating npn13G2 sets a NaN back to zero only once in a run (the message "The temperature
limiting function received NaN" is printed then), so a later NaN, in gmin stepping, passes through
and every stepping method fails. The all-vss dummy npn13G2 of ptat_core take part: one npn13G2
with every terminal at 0 V prints the message on its own, and with every dummy removed from a copy
of the netlist the plain pass converged at once at a point where the whole circuit did not.

*Fix.* ``.option nodedamping`` in bench/conversion.sp, which the operating_point and conversion
benches both use. In operating-point iterations only, it scales down a Newton update that moves a
node by more than 10 V. Every node of the circuit lies between 0 and 3.6 V, so such an update never
leads to the solution. VX and VBE at 27 °C and 3.3 V agree to nine digits with and without it (the
largest node difference was 4.7 nV). ``signoff sim signoff/gimtherm.toml operating_point`` then gave
0 failures at tt (28 points), ss_cold and ff_hot (27 each), 0 at 32 more points between the grid
points at tt, and all five mismatch samples at tt converged. Two other attempts were not kept: each
grid point seeded with its solved neighbour as nodeset, starting from 27 °C and 3.3 V, left 2
failures at tt and 1 at ss_cold, and the same with noopiter also 2 and 1. Their outcome hung on
seed values 0.3 mV apart. noopiter alone moved the failures to the ss_cold and ff_hot corner
points.

Floating stack nodes set off the runaway
----------------------------------------

*Failure.* After the cause of the stops was found, the phase generator, the comparator's bit latch
and integrator1's steering gates were changed one step at a time, each step run as one conversion at
tt with clock shifts of 0, 0.25 and 0.5 ns. Two-deep strobe gates and a comparator reset through a
NOR stopped at 6.5, 6.5 and 3.5 µs. Pass-gate multiplexers for integrator1's steering gates stopped
at 11.5, 3.5 and 3.0 µs. Inverter chains with 30 fF of cap_cmim a stage in place of the RC delays
from p1e to p1 and p2e to p2 stopped at 1.5, 4.0 and 9.5 µs, and inverter chains in place of the
hold-offs at 38.5, 14.5 and 0.5 µs.

*Cause.* A Verilog-A probe on every node showed each stop starting at a node that nothing drives
for part of the cycle. The RC ramp on p1_delay switched its inverter inside one 1.1 ns step, that
step converged to a half-switched strobe and was rejected, and the retry from that solution drove
strobe_int to 18 V and decide_zero to 84 V. With the inverter chains the runaway moved to the inner
nodes of series PMOS pull-ups (p2_go_mid, open_mid), where both devices are off while the clock is
high, which jumped to 9 to 37 V.

*Fix.* Not kept yet. Small PMOS keepers to vdda on p1_go_mid, p2_go_mid and open_mid, gated by the
inverse of the lower input, let the conversion run to 56.0, 39.0 and 44.0 µs (549, 375 and 419 CPU s)
and stop exactly on a rising clock edge, which has not been probed yet. Keepers on more inner nodes
broke the operating point (gmin stepping, source stepping and the transient operating point all
failed). In the whole sign-off run this variant stopped at 56.0 µs at tt, 34.0 µs at ss_cold (after
about 27 minutes) and 20.0 µs at ff_hot, its nominal operating point failed at tt so no mismatch
sample started, its non-overlap gap fell to 13.5 ns at ff_hot, and the whole of CI took 235 CPU
minutes, over the 200 that a two-core machine allows within CI's time. The circuit therefore keeps
the phase generator of RC delay elements until the stop on the clock edge is found.

The conversion stops on a rising clock edge
-------------------------------------------

*Failure.* The phase generator with inverter-chain delays and kept stack nodes (the last entry)
stopped exactly on a rising clock edge, at 56.0 µs for a clock shift of 0 and 39.0 µs for 0.25 ns
at tt. The last accepted point is the edge itself, the step before it is a quiet 17.4 ns (or
5.2 ns) in which nothing switches, and the first step after the edge, at most 0.1 ns long, is cut
to 2.5e-20 s. So this stop is not the long-step runaway of the earlier entries.

*Cause.* Not found. The Verilog-A probe that prints every node moves this stop (the run then goes
past it), so its iterations could not be seen. A probe that prints nothing, and a saved dump of
every node of ls_up, phase_gen and the comparator, reproduce the run point for point. The dump
showed nodes that nothing drives before the edge: set_top at 3.46 V (above vdda), stb_mid and
store_mid in phase_gen, qb_mid and the tail in the comparator, and both_mid in the clock ls_up.
These runs, each one conversion at tt for clock shifts of 0, 0.25 and 0.5 ns, were made:

- A driven path for set_top, see_top, stb_mid, store_mid, q_mid and qb_mid stopped on a rising edge
  at 36.0 µs (shift 0). With the clock ls_up's stack swapped so that both_mid sits at 0 V before the
  rising edge, it stopped at 31.0, 46.0 and 34.0 µs, and with a comparator tail precharge added at
  31.0, 44.0 and 31.0 µs, about 300 CPU s each. That variant's non-overlap gap was 14.73 ns at tt.
- Drivers on ls_up's both_mid, or on every stack node of the comparator and phase_gen together,
  broke the operating point.
- A hold-off by a slow ramp (a long-L NMOS discharging 150 fF into an inverter) stopped at 1.0 and
  8.5 µs, where one 4.5 ns step had to switch a whole cascade of gates at the ramp's threshold.
- The schematic core (selft=0, no extraction) in place of the extracted one stopped the same way:
  at 36.0, 46.0 and 31.0 µs with the swapped ls_up stack, at 46.0 µs for the branch's starting point,
  and at 8.5 µs (the strobe fall) with the phase generator of RC delay elements. So neither the
  extracted core nor npn13G2 self-heating is the cause.

*Fix.* None. No variant was kept, and the circuit keeps the phase generator of RC delay elements.
The cost is a second obstacle: the inverter-chain generator takes about 574 accepted and 250
rejected points a cycle at tt, 529 of them in the 60 ns after the clock edges, at about 11 ms a
point, which projects to about 20 CPU minutes for a conversion at tt and about 100 at ss_cold. The
clock ls_up's slow falling output alone takes 170 to 190 points a cycle. KLU in place of Sparse 1.3
cut the factor time of the ss_cold transient from 341 s to 5 s (v1 and v2 agreed to 1 µV over four
cycles), but with KLU the operating_point bench failed at 4, 1 and 2 points at tt, ss_cold and
ff_hot, so it was not kept.

The clock gate's latch timed the reset against the falling clock edge
---------------------------------------------------------------------

*Failure.* In the first flow run OpenSTA reported a hold slack of −299.8 ns on the clock gate, hold
repair added 176 buffers, and clock-tree synthesis stopped with RSZ-0060 (maximum buffer count).

*Cause.* The clock gate's latch had an asynchronous reset. Synthesis folded the reset into the
latch's gate, so rst_n was timed as data against the falling edge of clk.

*Fix.* The latch has no reset. enable is reset low and the latch takes it in the first low phase of
clk, which also means that a reset never cuts a clk_analog pulse short. The flow then routes with no
violation (flow bench).

The clock tree's root buffer drove 16 cells
-------------------------------------------

*Failure.* With CTS_BUF_DISTANCE 100 the root buffer of the clock tree drove 16 cells against the
Liberty fanout limit of 8, one violation in the flow's final report.

*Fix.* CTS_BUF_DISTANCE 50, which leaves no violation.

The ota gain of the model bench had no operating point at ss_cold
-----------------------------------------------------------------

*Failure.* The model bench's ota gain run, biased from ptat_core, found no operating point at
ss_cold. ngspice fell back to a transient operating point that left the ota output at 2.97 V, which
the bench's own range check caught.

*Fix.* The ota is biased by the rppd stand-in of the error-charge bench, with noopiter, as that bench
does. Its gain is therefore taken at the stand-in's current, not at the current from ptat_core.

The ratio trim hides a constant error charge
--------------------------------------------

*Failure.* The first planted circuit fault for the model, a larger error charge at integrator1, did
not fail temperature_error: 8 fC a cycle still left only 0.73 °C after the trim at 27 °C.

*Cause.* A constant error charge moves mu almost in proportion, and the ratio trim scales it out.

*Fix.* The planted fault swaps the drains of the comparator's feed-forward pair, so k becomes about
−1.5. The patched copy printed temperature_error_c = 9.62 °C at tt against 0.156 °C on the clean
tree (model bench). The model bench's comparator search accepts either sign of k, so that it
measures the slip instead of failing on it.

A command bench that exits non-zero has none of its figures judged
------------------------------------------------------------------

*Failure.* While the transistor conversion at 27 °C stopped, the model bench printed
temperature_error_c at every corner (0.156, 1.38 and 0.98 °C) but exited non-zero, and signoff
reported temperature_error as not measured. A throwaway configuration confirmed that signoff
judges no printed figure of a command bench that exits non-zero.

*Fix.* None needed in the tool: a bench whose simulation fails must exit non-zero. The row is judged
once the conversion at 27 °C finishes (the entry below).

The conversion finishes with the logic in the loop
--------------------------------------------------

*Failure.* Every transient of the whole conversion circuit driven from bench sources stopped with
"timestep too small" (the entries above), so no density row could be judged.

*What changed.* The conversion bench now runs the sequencer and decimator as RTL through d_cosim.
clk, enable and run reach the level shifters from sg13g2_buf_2 drivers, as the logic drives them on
the chip, instead of through 1 kΩ from 1 ns source ramps, and the transient starts from the
sleeping circuit instead of the awake one. With that deck the whole conversion ran to the end as one
transient at tt for clock shifts of 0, 0.25 and 0.5 ns (D = 2939 from the decimator each time, equal
to the measurement code's count, 0.025 % against the operating-point ratio), and at ff_hot (D = 4146,
0.033 %). One conversion at tt takes about 105,000 accepted and 43,600 rejected points and
1,450 CPU s. Those ff_hot and first tt runs still gave the SR latch nodes by .ic at the operating
point. In the clean-clone CI runs of 20102fc and f920ed8, with the final deck and no .ic, tt and all five
mismatch samples finished (0.017 to 0.034 %), but ff_hot stopped at 36.0 µs, 2.6 ns after a rising
clock edge, and the same deck at ff_hot with the clock shifted by 0.25 ns stopped at 61.0 µs, 2.9 ns
after a rising edge. The rising-edge stop is rarer with the logic's drivers but not gone. Which of the two
changes makes it rarer was not separated by a run of its own.

*Operating point.* With vdda up and the core off, the operating point of the sleeping circuit at
ss_cold found no solution (gmin and source stepping failed, NaN in npn13G2's temperature limiter),
and so did the same circuit with both supplies at 0 V. The schematic core failed the same way, so
self-heating is not the cause. The deck therefore powers vdda up over 2 µs while the logic sleeps.
The operating point is taken with vdda at 0 V, where it converged at tt and ff_hot. At ss_cold only
ngspice's transient operating point finds it. No latch of the analog side is powered there, so that
point cannot be metastable, and the bench accepts it only when ngspice says it finished and every
recorded node starts within 50 mV of 0 V. The latch-preset runs need a powered latch, so they start
asleep with vdda up.

*Cost.* KLU in place of Sparse was tried in the logic-driven deck. It was no faster at tt (16 CPU
minutes had not reached the end, against 24 for the whole run with Sparse). At ss_cold it failed
at the initial time point of the sleeping circuit, as Sparse did. The deck keeps Sparse.

The ramped-vdda conversion stops before ready rises
---------------------------------------------------

*Failure.* The ramp bench (vdda from 0 to 3.3 V over 100 µs, start high from t = 0, tt) stopped with
"timestep too small" at 28.5 µs, with vdda near 0.94 V, naming an npn13G2 unit of the extracted
front end. The sequencer had raised enable at 1 µs, so the core was starting up on a supply below
its headroom. ready had not risen, and no result had been reported.

*Cause.* Not found. The startup bench ramps vdda with enable low and enables the core only once vdda
is up, so this is the first run in which the core starts while vdda is still rising. The same bench
with the schematic core (``--schematic``, npn13G2 without self-heating) stopped at the same
28.512 µs, 12 ns after a falling clock edge, now naming Q1, so neither the extraction nor
self-heating sets the stop. In that run ready rose at 19.8 µs, with vdda near 0.65 V, and fell again
at 22.8 µs: on a slow ramp the start-up detector can announce a core that has no headroom yet, which
the next design of the detector must cover.

*Fix.* The entries "ready pulsed on a slow vdda ramp below a volt" and "The ramped-vdda conversion
stopped at the clock level shifter" below.

The source-driven deck stops at the clock level shifter
-------------------------------------------------------

*Failure.* Before the logic joined the loop, nine more variants of phase_gen, the comparator and
ls_up were run as one conversion each at tt for clock shifts of 0, 0.25 and 0.5 ns, with the clock
from 1.2 V through 1 kΩ with 1 ns edges. None finished. Letting the strobe fall with p1e instead of
p1 took the first stop from 5.5 to 37 µs but broke the operating point at ss_cold. Long-channel
inverter chains with a pulsed pull-up in ls_up stopped exactly on rising clock edges between 31 and
46 µs, and so did the same with ls_up's weak chain gated on vss.

*Cause.* With the clock ls_up (Xls_clk) replaced by 3.3 V through 1 kΩ with 1 ns edges, the rest of
the loop finished at all three shifts at tt and at ff_hot, so the stop lies where the clock ls_up
joins the loop. Saved nodes at the rising-edge stop showed both_mid and s_pulse_mid of the clock
ls_up at 2.56 V, held only by devices in subthreshold. ngspice cuts a failed step by 8 and restarts
Newton from the failed iterate, and PSP103 as OSDI limits no voltage step, so an update of about
I·h/C at such a node (100 µA for 1 ns into 10 fF is 10 V) runs away. No documented option changes
the starting point of a retry (read in ngspice's dctran.c, niiter.c and osdiload.c).

*Fix.* The logic-driven deck of the entry above, whose sg13g2_buf_2 driver gives ls_up a sharp
input edge, finishes with the present ls_up. A clock level shifter with no node held in
subthreshold stays the next design step.

The clock gets a plain shifter, and the transient runs on KLU
-------------------------------------------------------------

*Failure.* In every clean-clone CI run of the logic-driven deck the conversion at ff_hot stopped with
"timestep too small" at exactly 36.0026 µs, 2.6 ns after a rising clock edge, and ss_cold ran out of
its 45-minute limit.

*Cause.* The stop is where the clock passes ls_up, whose weak pull-up stack and both-high detector
hold nodes that only subthreshold devices drive (the entries above). Those devices exist only for
the vddd-absent default of enable and run (R6), which the clock does not need. The ss_cold run is
slow for another reason. It has as many time points as tt, but Sparse 1.3 factors the matrix about
38 times slower at -20 °C.

*Fix.* The clock has its own shifter, ls_clock: an inverter at vddd, pull-downs of two NMOS in
series with the lower gate on vddd, the 0.3/1.5 µm cross-coupled PMOS and the output inverters, so
every node is driven in both states. The conversion transient uses KLU and the operating points stay
on Sparse. With both, one conversion at each corner (``signoff sim signoff/gimtherm.toml conversion
--samples 0 -j 3``, schematic with the core extracted, three runs side by side on an eight-core
machine under load) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - D (decimator and recorded bit)
     - Density error
     - Accepted, rejected points
     - CPU time
   * - tt
     - 2940
     - 0.0085 %
     - 103,014, 42,203
     - 1,768 s
   * - ss_cold
     - 2451
     - 0.011 %
     - 103,640, 44,403
     - 1,968 s
   * - ff_hot
     - 4147
     - 0.0091 %
     - 100,980, 41,869
     - 1,811 s

D at tt was 2939 with the clock through ls_up and Sparse, one code from 2940. The cost per conversion
is still about 30 CPU minutes under load, so the time points a cycle are the next thing to cut.

ready pulsed on a slow vdda ramp below a volt
---------------------------------------------

*Failure.* The core alone (schematic) was ramped from 0 V to vdda over 100 µs with enable high, with
ready read through ls_down's input stage. ls_down read ready high at 0.62 V (tt), 0.78 V (ss_cold)
and 0.77 V (ff_hot), and low again 1 to 4 µs later. The final rise came at 2.45, 2.74 and 1.82 V.
At ff_hot that is below the 1.96 V where the PTAT current comes within 1 % of its final value.

*Cause.* The fixed sink is twelve long devices in series with their gates on vdda, and below about
1 V it conducts almost nothing, so the detector nodes sit near mid-rail on leakage. XMPH checked only
the voltage above cas, against a sink that does not follow the loop current. The injector also stays
on until ready, which overdrives the loop (vx 0.72 V against 0.373 V at 2.4 V, tt).

*Fix.* The detector has two paths. One half of the mirror copy feeds sense against the 0.8 µA stack,
which only releases the injector. The other half feeds headroom through XMPH (4/1 µm, gate on cas)
against a quarter-size replica of the Q1 branch on the same cascode gate (XMNK and one diode-connected
npn13G2 unit, QK), so both currents follow the loop current and the comparison holds in
subthreshold too. ready is the NAND of headroom and sense, and its series pull-down keeps ready low
while both inputs float near mid-rail below about 0.9 V. With XMPH at 8/1 µm and a sink npn whose base
was on c1, ready still pulsed once at 0.80 V at ff_hot. QK replaces the bottom-middle dummy of the
npn array. On the extracted startup bench (``signoff sim signoff/gimtherm.toml startup``) ready
rises at 2.583, 2.755 and 2.291 V at tt, ss_cold and ff_hot, after the PTAT current has settled at
2.013, 2.066 and 1.954 V, and never falls again within the ramp. Start-up from enable takes 0.726,
0.816 and 0.713 µs. The rows ready_headroom and ready_steady hold these figures.

ready's rise moved vx by 1.3 % through the trunk beside pg
----------------------------------------------------------

*Failure.* On the extracted startup bench the first headroom detector gave ready_margin_v of
-0.0057 V (tt) and -0.0065 V (ss_cold), and vx dipped from 0.3732 V to 0.3683 V for about 0.5 µs as
ready rose.

*Cause.* The trunks were placed in alphabetical order, which put ready next to pg. The extracted
netlist has 5.3 fF between them, so the 2.6 V step of ready lifted the mirror gate.

*Fix.* The trunks are ordered with the quiet nets next to the array and vdda between them and the
switching nets. The margin at tt became 0.570 V.

The ramped-vdda conversion stopped at the clock level shifter
-------------------------------------------------------------

*Failure.* With the new detector, the ramp bench at tt still stopped at 28.5192 µs with vdda at
0.941 V, naming an npn13G2 unit of the extracted core, after 6,964 accepted and 2,392 rejected
points.

*Cause.* The same deck was run again with every node saved. In the last 30 ns only the clock
shifter's nodes moved. set_b had been kicked to -0.26 V by the falling clk and rose through the
cross-coupled PMOS, which had only 0.94 V of VSG, reaching 0.29 V in a final 7.2 ns step where the
output inverter starts to switch, and the next step failed. No core node moved more than 3 mV. The
analog clock ran from enable, so the shifter and phase_gen switched every cycle on a supply far below
their range.

*Fix.* The sequencer clocks the analog side only once ready has been read in Wake (clock_on is enable
and, in Wake, the synchronised ready). The rtl bench checks that clk_analog never rises in Wake
before ready, which the old RTL fails 164 times. Three runs of the ramp bench at tt were recorded:

1. New detector, analog clock from enable: stop at 28.5192 µs.
2. Analog clock from ready: the transient ran to 215 µs (21,544 accepted and 3,218 rejected points).
   The sequencer timed out at 65.0 µs, before ready at 78.3 µs, and start held high gave no second
   request, so there was no code.
3. The host drops start from 66.25 to 68.25 µs after the fault: ready at 78.29 µs (vdda 2.58 V), run
   from 86.0 µs, done at 214.0 µs, no result before ready, D = 2960 from the decimator and the
   recorded bit alike, 109,850 accepted and 42,805 rejected points, 1,660 CPU s.

The first code after the vdda ramp reads 0.69 % high
----------------------------------------------------

*Failure.* In run 3 above, D = 2960 against 2939.7 from the operating point at full vdda, an error of
0.689 % against 0.2 %.

*Cause.* The conversion starts at 86 µs, while vdda (2.84 V) and the bench's vcm (vdda/2) still rise
for the first 14 of the 128 cycles. vcm moves by about 8 mV between the sample and integrate phases
of those cycles, and the bottom plate of Cs1 carries that step into integrator1. A scratch copy of
the deck with vcm ramped to 1.65 V by 80 µs and then held gave D = 2926 (-0.468 %), so the moving vcm
accounts for about +34 codes and the rest of the ramp for about -14.

*Fix.* None at first; the entry below gives the fix. The held-vcm run above was misleading: it
held vcm at 1.65 V while vdda was still below 3.3 V, and it is not used as evidence.

The moving vcm enters integrator1 once a cycle
----------------------------------------------

*Failure.* The second look at the ramp run of b7b0da0 (``ramp`` bench, tt, D = 2959, 0.655 %) read
v1 - vcm at the end of each integrate phase. In the 14 cycles while vcm still rose, v1 moved by
+0.1911 V for a 0 and -0.3333 V for a 1; after the ramp by +0.1870 V and -0.3371 V, which are
a1 VX and a1 VBE of the operating point (0.5 x 0.3733 V and 0.5 x 0.6751 V). Both steps were 4.1 mV
high, with the same sign for either bit.

*Cause.* The bottom plate of Cs1 takes its charge against vcm at the end of p1e and gives it up
against the summing node, which the ota holds at vcm, at the end of p2e, about half a cycle later.
vcm rose at 16.5 mV/µs, so Cs1 carried 8.25 mV x 1 pF into Cf1 each cycle, a1 x 8.25 mV = 4.1 mV of
v1, an input error of 0.78 % of a1 (VX + VBE) in those cycles. The counter cascade weighs the first
14 cycles by 1,701 of its 8,256, so this alone gives about +13 codes.

*Fix.* integrator1 holds vcm: a switch on p1e (and one on reset, while run is low) charges 2 pF
(vcmh), and the ota's non-inverting input and the summing-node reset take vcmh, so the sample and
the transfer see one voltage. A half-size dummy on p1e_b takes back the switch's channel charge on
vcmh. Runs on the change (commit dff12e7 with gear integration, ``signoff sim`` at tt):

- ramp: D = 2945, 0.179 % (ramp_first_code met), ramp_done_before_ready 0; the steps of v1 in the
  ramp cycles were +0.1870 to +0.1875 V and -0.3371 to -0.3373 V.
- errcharge: -0.0216 fC at tt, +0.0143 fC at ss_cold, -0.0337 fC at ff_hot (before: +0.0298,
  +0.028 and +0.0301 fC), against +-0.1 fC.
- stability at tt: phase margins 74.4° and 74.6°, as before.
- a 16-cycle run at tt: the same bits, and v1 24 µV a cycle lower at the end of each cycle, 0.05 fC
  on Cf1.

The row is met with 0.021 % to spare, and the counter cascade's quantization alone moves a code by
one or two counts (0.03 to 0.07 %), so the figure of a later run can land either side of the limit.

The schematic core took no npn13G2 self-heating
-----------------------------------------------

*Failure.* The schematic set selft=0 on every npn13G2, while the netlists that signoff extracts from
the drawn core carry no instance parameters and take the kit's default selft=1.

*Fix.* selft=0 is removed from ptat_core and bjt_frontend. The frontend bench at tt gives vx_27_v =
0.373292 V, vbe_27_v = 0.675063 V and crossing_c = 140.356 °C on the schematic (``--schematic``) and
on the extracted core alike, and both print the self-heating limiter's NaN notice once.

A leakage-driven keeper stopped the power-down transient
--------------------------------------------------------

*Failure.* The first enable and run shifter with a vddd detector had a keeper on the detector node
(absent). The powerdown bench at ff_hot stopped with "timestep too small" at 234.45 µs, naming an
npn13G2 of the extracted core. A keeper of L = 10 µm, a balanced inverter and larger capacitors
stopped at the keeper's onset too (234.65, 239.95 and 243.4 µs), and so did the schematic core.
Without the core and front end the deck finished.

*Cause.* Leakage of a few nA lifted absent into a keeper loop with µA of gain, so the flip happened
inside one time step. The Newton iterates then went far enough to trip the rppd vmax warnings and put
NaN into the self-heating of an extracted npn13G2.

*Fix.* absent has no keeper. The pull-up of the inverter after it is cut by off, so the regeneration
stays in the present and off pair, and a vddd stack on off undoes the cut when vddd returns.
powerdown then met 53.19 nA at ff_hot.

The vddd detector drew current while absent was between the rails
-----------------------------------------------------------------

*Failure.* On ls_up alone, with vddd absent after the vdda ramp, the vdda current was 411 nA at tt,
and after vddd fell at ff_hot it was 0.8 µA from 250 to 270 µs.

*Cause.* absent coupled up to only 0.76 of vdda and the leakage ramp was slow, so the following
inverter conducted through both devices the whole time.

*Fix.* The pull-up cut by off described above. ls_up alone then drew 2 nA or less in every window
at tt, ss_cold, ff_hot, sf and fs.

The clock shifter drew 25 µA with vddd absent
---------------------------------------------

*Failure.* With the first ls_clock the powerdown bench at ff_hot measured 24,591 nA in the
vddd-absent window.

*Cause.* The vdda ramp coupled both latch nodes of ls_clock up through the gates of its output PMOS.
reset_b stayed at 0.88 V because its off stacks leak too little, so its output inverter conducted
through both devices.

*Fix.* Always-off NMOS leakers on set_b and reset_b. The powerdown windows then read 38.5 nA (vddd
absent), 53.2 nA (vddd present) and 51.0 nA (vddd fallen).

The operating point of the whole circuit fails from zero at scattered points
----------------------------------------------------------------------------

*Failure.* With the reworked enable and run shifters, gmin stepping, source stepping and the
transient operating point all ended with every node at NaN ("The temperature limiting function
received NaN") at some points of the operating_point grid: 5 of 28 at sf and 4 at ff_hot. With the
plain clock shifter in all three places 3 points failed at sf, and with the schematic core 1 of the
5 failing sf points still failed.

*Cause.* Not found. Which points fail changes with any edit of the netlist. Taking out the
detector's leakers moved the ff_hot failures to one other point and gave 6 at sf.

*Fix.* The operating_point bench solves a point that finds no solution from zero again from a
nodeset of its nearest solved neighbour, the same starting guess that the conversion bench takes
from the nominal point for a mismatch sample. The nodeset only starts Newton, and the point must
converge and is judged as any other. The bench prints how many points needed it
(op_from_neighbour): 0 at tt, 3 at ss_cold, 4 at ff_hot, 7 at sf and 9 at fs, with op_failures 0 at
all five. The fragility from zero is open, and a circuit whose every point converges from zero has
not been found.

The first gate-delay run sequence was inverted
----------------------------------------------

*Failure.* In the first phase generator with gate delays in place of the RC delay elements, reset
followed run instead of its complement. Through Wake, store sat low and join high, and the strobe
bench found no falling edge of reset after run rose.

*Cause.* Each long-channel inverter that replaced an RC delay adds an inversion that the RC did not.

*Fix.* The first delay is driven from run_b_int and the second from reset_b. The strobe bench then
gave reset 1.2 ns after store and join 1.8 ns after reset at tt.

The gate-delay phase generator misses the points budget
-------------------------------------------------------

*Failure.* With every RC delay of phase_gen replaced by gate delays, a 16-cycle run at tt (to
28.1 µs, Wake included) fell from 745 to 501 accepted points a cycle, and one whole conversion at tt
from 757 to 476 a cycle and 767 CPU s, against 250 a cycle and 600 s.

*Cause.* The time step stays at 10 to 20 ps while any node moves faster than about 10 V/ns, so each
gate stage in series costs about 8 points whatever its slope. Loading the matrix takes 166 of the
201 s of a 16-cycle run, about 12 ms a point. The histograms below are points a cycle in 1 ns bins
from the source clock edge, over the 16 cycles.

.. list-table:: Before, RC delay elements (745 a cycle)
   :header-rows: 1

   * - Edge and time
     - Points
     - Event
   * - rising, 0 ns
     - 16.4
     - the logic's clock pin buffer
   * - rising, 2 to 4 ns
     - 86.4
     - clk, clock shifter, clk_hv, p2e falls
   * - rising, 7 to 10 ns
     - 69.2
     - p2 delay (RC), p2 falls, strobe, comparator, bit, bit_out
   * - rising, 22 to 24 ns
     - 52.6
     - p2 hold-off (RC), p1e rises
   * - rising, 27 to 28 ns
     - 40.5
     - p1 delay (RC), p1 rises, steering gates
   * - rising, 40 to 43 ns
     - 22.6
     - p1 hold-off (RC)
   * - falling, 0 to 5 ns
     - 114.6
     - clock pin, clk, clock shifter, clk_hv, p1e falls
   * - falling, 9 to 11 ns
     - 58.7
     - p1 delay (RC), p1 falls, strobe falls, comparator precharge
   * - falling, 25 to 30 ns
     - 88.0
     - p1 hold-off, p2e rises, p2 delay (RC), p2 rises
   * - falling, 42 to 45 ns
     - 22.8
     - p2 hold-off (RC)

.. list-table:: After, gate delays (501 a cycle)
   :header-rows: 1

   * - Edge and time
     - Points
     - Event
   * - rising, 0 ns
     - 16.5
     - the logic's clock pin buffer
   * - rising, 2 ns
     - 19.0
     - clk from the logic's driver
   * - rising, 3 to 4 ns
     - 69.9
     - clock shifter, clk_hv rises, p2e falls, p2 falls, steering gates
   * - rising, 5 to 7 ns
     - 61.3
     - strobe delay, strobe rises, comparator decides, bit, bit_out
   * - rising, 8 to 9 ns
     - 63.2
     - p1e delay, p1e rises, p1 rises, steering gates
   * - falling, 0 ns
     - 13.6
     - the logic's clock pin buffer
   * - falling, 2 to 4 ns
     - 56.1
     - clk, clock shifter
   * - falling, 5 to 6 ns
     - 103.7
     - clk_hv falls, p1e and p1 fall, strobe falls, delays reset, p2e and p2 rise, comparator precharge

Of the 501, about 80 come from the bench's logic clock path, about 33 from the clock shifter's slow
set_b rise, and 37 from steps held at the transient's 20 ns step limit.

*Fix.* Partial. p2e is a NOR of clk_hv and the driven p1 line, so it falls straight from the rising
clock edge, and p2 and p1 follow p2e and p1e through an inverter that senses the driven line. The
strobe rises about 3 ns after p2e falls and p1e about 2.3 ns after the strobe, each delay one
0.3/10 µm NMOS and an inverter, both reset by the falling clock. The strobe falls with p1e. The
steering gates of integrator1 take p1e and p2e, so they switch with the late-phase drivers instead
of after them. Widening the p2e pull-up changed nothing (496 a cycle). Variants, 16-cycle runs at
tt with the clock shifted by 0, 0.25 and 0.5 ns:

.. list-table::
   :header-rows: 1

   * - Variant
     - Points a cycle
     - CPU s at the three shifts
     - Finished
   * - RC delay elements
     - 745
     - 343 at shift 0
     - shift 0
   * - gate delays of two stages
     - 566
     - 231, 243
     - shifts 0 and 0.25 (run sequence inverted, the entry above)
   * - NOR for p2e, one slow stage a delay, steering on the early phases
     - 498
     - 214, 202
     - shifts 0 and 0.25
   * - delays reset by the clock, strobe falling with p1e
     - 496
     - 201, 179, 183
     - all three
   * - one 10 µm NMOS a delay (kept)
     - 501
     - 148, 158, 170
     - all three

The operating point at ss_cold depended on the order of series devices
----------------------------------------------------------------------

*Failure.* With two long NMOS in series a delay, op_failures was 1 at ss_cold (20 °C and 3.3 V, the
self-heating limiter's NaN, then a singular emitter node of an extracted npn13G2). With one 10 µm
NMOS a delay it failed at -20 °C and 3.0 V instead. The RC phase generator converged at both points.

*Cause.* Not found. Logically equal circuits converge or fail at different points, as in the entry
on the operating point from zero above.

*Fix.* One NMOS a delay, and the p1e gate with its clock device next to vss. op_failures is then 0 at
tt, ss_cold and ff_hot. Swapping the strobe gate's stack instead also converged at both points, so
this fix rests on Newton's path and not on a found cause.

The planted mirror fault no longer applied to the drawn core
------------------------------------------------------------

*Failure.* The first clean-clone CI run after the headroom detector ended SIGNOFF FAIL: the patch of
the planted fault mirror_half_on_vx failed on layout/ptat_core.py.

*Cause.* The detector split the mirror copy unit into sense and copy halves, so the row of mirror
halves that the patch changes reads differently.

*Fix.* The patch makes the same slip against the new row (the first ibias_ota1 half on vx, in the
schematic and the layout alike).

Short decks held every step at their print step
-----------------------------------------------

*Failure.* In the same CI run the latch_clear, strobe, errcharge and errcharge_strobing decks took
about 52 CPU minutes over the three corners, a fifth of the whole run, and CI took 248 CPU minutes.

*Cause.* Their tran lines gave no step limit, so ngspice took the print step (0.1 or 1 ns) as the
largest step and held every quiet stretch at it (125,000 points for the 12.5 µs of latch_clear).

*Fix.* Each deck caps the step at 20 ns, as the conversion does. At tt latch_clear and strobe gave
the same figures (strobe_delay 2.973 ns), and the error charge moved by 0.0012 fC (errcharge, 0.0313
to 0.0301 fC) and 0.0014 fC (errcharge_strobing, 0.0348 to 0.0334 fC).

Trapezoidal integration stops on an npn13G2 in whole conversions
----------------------------------------------------------------

*Failure.* To cut the CPU time of a conversion, the conversion transient was run with trapezoidal
integration (``method=trap``). In 16-cycle runs at tt, ss_cold and ff_hot and clock shifts of 0,
0.25 and 0.5 ns it gave the same bits as gear with 27 % fewer accepted points (8,570 against 11,674
a run at tt) and about 16 % less CPU time. In whole conversions (``make shifts`` on commit dff12e7)
the runs at tt with the clock shifted by 0.25 and 0.5 ns stopped with "timestep too small" at
42.006 µs and 118.006 µs, naming npn13G2 x39 of the front end. Damped trapezoidal integration
(``xmu=0.4``) stopped at 73.006 µs and 131.006 µs at tt (x39 again) and at 74.0066 µs at ss_cold
(x54 of the core), and finished ff_hot (D = 4146); with ``xmu=0.3`` both tt runs finished (D = 2938)
at 370 points a cycle.

*Cause.* Not found. Every stop falls 6 ns after a rising clock edge, where the strobe rises and the
comparator decides, and names an extracted npn13G2, which carries the kit's self-heating network.

*Fix.* The conversion transient stays on gear, which finished every whole conversion so far. A
16-cycle run finishing is no evidence for an integration method here; only whole conversions at
every shift are.

Gear at reltol 1e-4 stops on the clock shifter
----------------------------------------------

*Failure.* A 16-cycle run with gear at reltol 1e-4 was made as the reference for the trapezoidal
runs. At tt it stopped at 14.0027 µs on ls_clock's in_b, and at ff_hot at 7.5026 µs on its set_b;
the runs at tt with the held vcm and at ss_cold finished. With a 50 ns step limit it stopped at
19.0027 µs on in_b, and so did trapezoidal integration at 1e-4.

*Cause.* Not found. The stops fall 2.5 to 2.7 ns after the rising edge of the source clock, where the
logic's clock driver has switched and ls_clock's input inverter, an sg13_hv pair on the 1.2 V vddd,
follows. At reltol 1e-3 no conversion has stopped there.

*Fix.* None; the conversion stays at reltol 1e-3 (the comment in bench/conversion_circuit.sp says
why). The clock shifter's input stage is the place to look next.

The conversion still misses the points budget
---------------------------------------------

*Failure.* CI on a clean clone of b7b0da0 took 212 CPU minutes against 200, 168 of them in the
twelve transistor-level conversions (conversion, model and ramp benches), at 503 accepted points a
cycle at tt.

*Cause.* The histogram of that tt run (points a cycle in 1 ns bins from each source clock edge,
cycles 20 to 130) showed 15.7 and 14.0 points in the first bin after each edge, where the stdcell
buffer in front of the logic's clock pin switched, and 54 points a cycle outside the first 40 ns
after the edges, most of them steps held at the 20 ns step limit through the quiet half cycles.

*Fix.* The bench drives the logic's clock input through its 1 kΩ source resistance with 3 fF of pin
load, without the bench's own buffer (the clock that the analog side sees still comes from the
logic's output driver), and the conversion transient's step limit is 50 ns. Whole conversions at tt
(gear, clock shifts 0 and 0.25 ns) then gave D = 2938 as before at 457.5 points a cycle, and 296,797
Newton iterations against 333,384:

.. list-table:: Points a cycle at tt after the change, 1 ns bins with one point or more
   :header-rows: 1

   * - Edge
     - Bins from the edge (ns: points)
   * - rising
     - 0: 4.0, 1: 5.9, 2: 17.7, 3: 43.8, 4: 30.7, 5: 8.0, 6: 35.9, 7: 16.9, 8: 34.9, 9: 28.7,
       10: 1.9, 11: 1.4, 12: 1.0
   * - falling
     - 0: 4.0, 1: 5.8, 2: 19.0, 3: 24.0, 4: 8.0, 5: 44.0, 6: 58.9, 7: 6.1, 8: 1.7, 9: 1.5, 10: 1.2

33.9 points a cycle fall outside the first 40 ns after the edges. The budget of 250 points a cycle
is still missed: about 400 of the 457 fall in the 10 ns after each edge, where the logic's clock
driver, the clock shifter, phase_gen and the comparator switch.

An input bridge doubles the points of every clock edge
------------------------------------------------------

*Failure.* CI on a clean clone of c2ab8fc took 224 CPU minutes (223.1 user and 1.4 system) against
200, more than the 212 of b7b0da0, although the conversions took 11 % fewer Newton iterations
(296,797 against 333,384 at tt). ngspice's load time a Newton iteration was 2.40 ms in that run
against 1.88 ms in the run of b7b0da0. The same 16-cycle deck run twice gave 110.8 and 131.9 s of
load time, and eight copies side by side took 164 to 186 CPU s against 160 s alone and 191 to
205 s for four copies, so the CPU time of a run on this machine moves by about a fifth from hour
to hour whatever the project does.

*Cause.* Of what the project can change, the logic's place in the transient. The source-driven deck
(``bench/conversion.sp``, clock and run from sources through 1 kΩ, no logic), run for 18 µs at tt,
took 198 accepted points a convert cycle; with a stdcell buffer driving the clock, 208. The same deck
with one ``adc_bridge`` reading a copy of the clock into a digital node that nothing reads took 416,
and with the whole logic beside it, idle, 416 as well. The whole-circuit deck with the logic in the
loop takes 457. With the bridge present the steps through each edge are two to three times
shorter (10 to 30 ps against 30 to 100 ps in the first 40 ns after the rising edge at 10 µs), and
trtol 14 changes no point, while without it trtol 14 lengthens the steps (and the run stopped on an
npn13G2 of the core at 5.5 µs). So with an event-driven instance in the circuit something other than
the truncation error sets the step. A public copy of ngspice's source, not necessarily that of
version 45, was read (the transient loop, CKTtrunc, MIFtrunc and the adc_bridge model) without
finding what. Neither a threshold band on the bridge,
nor 1 ps clock edges at its input, nor leaving the bit out of it changed the points, and a bridge
reading the DC vddd doubled them as well, so the bridge's presence and not its events is what
counts. The options noopalter, convstep and convabsstep (1e3) and maxevtiter changed nothing.

*Fix.* None yet. The sequencer and decimator must run in the conversion transient, so the next step
is to find which part of ngspice's event handling shortens the steps, with a debug build or its
step trace, before any change to the circuit is made for CPU time. Until then CI's CPU time stays
over its budget, and the README gives the measured figure.

ngspice lowers trtol to 1 in a deck with an XSPICE device, and no looser setting finishes
-----------------------------------------------------------------------------------------

*Failure.* The entry above left open why one event-driven bridge doubled the accepted points of the
source-driven deck. Whatever the cause, CI's CPU time stays over its 200 minutes while each
conversion takes about 460 points a cycle.

*Cause.* ngspice sets trtol, the multiple of the Newton tolerance that the truncation error may
reach, from its default of 7 down to 1 for the whole circuit as soon as the deck holds one XSPICE
"A" device; every conversion log says "Reducing trtol to 1 for xspice 'A' devices", and the control
variable ``xtrtol`` sets another value. That is why ``.option trtol`` changed no point with the bridge
present. The device's kind does not matter: in the 18 µs source-driven run at tt an analog-only
``gain`` code model and a digital-only pull-up and inverter each gave 7,656 accepted points, as the
bridge did, against 3,649 with none.

*Attempts.* Each is a set of whole conversions (``make shifts``: tt, ss_cold and ff_hot at clock
shifts of 0, 0.25 and 0.5 ns, and the ramp bench at tt), made on c9340f9 with the one change.

1. ``set xtrtol=7`` in the conversion transient, the tolerance of every block bench. A 16-cycle run at
   tt took 215 accepted points a cycle against 457 with every bit the same, v1 drifting 25 µV a
   cycle from the trtol 1 run. In whole conversions five of nine runs stopped with "timestep too
   small" naming an npn13G2 of the core or the front end (at 4.4, 38.0, 49.0, 61.0 and 114.0 µs), and
   the ramp stopped at 163.0 µs. Every run logged "time reversal in Icarus Shim VPI" 3 to 43
   times: a rejected analog step handed the co-simulated logic a time it had already passed, so the
   logic's record no longer belongs to the analog one. The three that finished gave D = 2939 at tt
   (0.25 and 0.5 ns) and 2450 at ss_cold at 213 points a cycle and about 450 CPU s; the ninth,
   ff_hot at 0.5 ns, was ended unfinished after 19 reversals.
2. ``set xtrtol=2``. No time reversal in ten runs, 359 to 364 points a cycle, and the same D as at
   trtol 1 in every run that finished (2938, 2449 and 4146), at 685 to 774 CPU s on a loaded machine.
   tt at shift 0 stopped at 31.006 µs (front-end npn13G2 x39), and the ramp ran to its end with
   ramp_first_code at 0.213 % against 0.179 % at trtol 1 and the limit of 0.2 %.
3. The source-driven deck (``bench/conversion.sp``, no XSPICE device) for the mismatch samples and
   the model's transistor conversion, which need no logic. At tt and 27 °C it stopped at 31.000 µs
   at ngspice's own trtol of 7 and at 39.000 µs with ``.option trtol=1``, so it cannot stand in.

At trtol 1 the options abstol 1e-10 and 1e-11 and vntol 1e-5 left the accepted points of a 16-cycle
run unchanged (10,391, 10,393 and 10,390 against 10,390), and vntol 1e-5 moved v1 by 1.2 mV over 16
cycles.

The stop of the source-driven deck at 31.000 µs repeats in two CPU minutes, and it stays with Sparse
in place of KLU (31.000 µs), with selft=0 on every npn13G2 (31.004 µs), with gmin 1e-10 (34.0 µs),
rshunt 1e12 (21.004 µs), cshunt 1e-17 (4.004 µs), and with the schematic ptat_core and
bjt_frontend in place of the extracted ones (34.000 µs, naming node vdda). Each falls on the first
step after a rising clock edge in a quiet half cycle, Newton fails at every step from 100 ps down to
6.25e-20 s, and the record up to it holds no NaN, so the device that ngspice names is not the cause.
ngspice's ten warnings of a node at NaN (``set ngdebug``) are spent on the gmin stepping of the
operating point, which passes through NaN at vdda and converges all the same. Started instead with
``uic`` from the node voltages of a converged operating point, the deck stopped at 12.004 µs right
after "The temperature limiting function received NaN" and ten warnings of vdda at NaN: the Newton
solution turns NaN on that step, and every later try inherits it. Leaving out the 45 npn13G2 dummies
whose every terminal is vss left the stop at 12.004 µs; leaving out the four PMOS dummies whose every
terminal is vdda moved it to 34.000 µs, with the same NaN.

*Fix.* None for the CPU budget. The conversion keeps trtol 1, as ngspice sets it: every whole
conversion at trtol 1 has finished (every CI run, ``make shifts`` nine of nine, ``make crossings``),
and no looser setting finished at every shift. The conversion bench now fails a run whose log holds a
time reversal of the co-simulation. The next step is to find the device whose evaluation first
returns NaN on the first step after a clock edge, starting from the one-minute ``uic`` stop of the
source-driven deck. Even with the stops gone, trtol 2 moved ramp_first_code over its limit and
trtol 7 sent the logic back in time, so a looser trtol alone would not meet the CPU budget.

Later, on d212d75 (4 pF offset store, 2.4 µm reset switches, the circuit of a45288f), the ramp bench
at tt with ``set xtrtol=2`` gave D = 2944 and 0.1446 %, the same as at trtol 1 in CI, at 53,219
accepted points and 614 CPU s, so the ramp's first code no longer rules trtol 2 out; the stop of tt
at shift 0 was not run again.

The operating-point bench spent its time on a transient it discards
-------------------------------------------------------------------

*Failure.* The operating_point bench took 482 CPU s at ss_cold and 355 at ff_hot against 131 at tt
in the clean-clone CI run of 9f9433a. Each point that found no solution from zero cost about
110 CPU s, against 3 to 14 s for a point that converged.

*Cause.* After gmin and source stepping fail, ngspice runs a transient operating point (10 µs at
100 ns steps), and the bench counts a point found that way as failed from zero all the same, then
solves it again from its nearest neighbour. The transient was time spent on an answer never used.

*Fix.* The operating-point decks switch that transient off (``optran 1 1 1 0 10u 0``, which keeps the
direct try, gmin stepping and source stepping). ss_cold's point at 0 °C and 3.0 V then failed from
zero in 36 CPU s, and its point at 20 °C and 3.0 V gave the same record as before, node for node.
In the clean-clone CI run of f0b1d4b the bench took 186 CPU s at ss_cold and 136 at ff_hot, with
the same three and two points from a neighbour and no failure, and CI took 215.0 CPU minutes against
224.5 in the run of 9f9433a.

Integrator1's summing node sat below the held vcm at slow, hot, low supply
--------------------------------------------------------------------------

*Failure.* The conversion at the ten crossings of 3.0 and 3.6 V with −20 and 140 °C (``make
crossings`` on commit 4b43415, schematic with the core extracted) missed the density row at ss with
wcs passives and HBT, 3.0 V and 140 °C (ss_hot_low): D = 4073 against 4086.5 from the operating
point, 0.331 % against 0.2 %. Its summing node read 1.82 mV below vcmh at the end of the integrate
phases, for either bit. The other nine crossings met the row (0.034 to 0.135 %) with the summing
node 0.27 to 0.73 mV below vcmh, the most at 140 °C.

*Cause.* While run is low the bit is 0, so every Wake cycle samples VX on Cs1 in p1 and dumps
Cs1·VX into the summing node in p2. The reset switch to vcmh (0.6 µm NMOS) and vcmh's own reset
switch to vcm must carry that charge back before the next rising edge, and the summing node holds
about 5 pF (Cs1, the offset store towards the driven inn, and Cf1 towards the reset feedback
plate). With its source at vcm the switch has little overdrive at 3.0 V, and a probe of the last
Wake cycle at ss_hot_low showed a time constant of about 146 ns: 10 ns before store opened, the
summing node was still 1.52 mV below vcmh and vcmh 1.9 mV below vcm. The offset store kept
inn − sum = 1.71 mV against an ota offset of 0.08 mV, so Cs1 carried about 1.6 fC of error charge
into Cf1 every cycle. At tt the same node had settled to 0.08 mV. The errcharge bench grounds vx,
so its Wake cycles dump nothing and it read +0.009 fC at that crossing.

*Fix.* Both reset switches are 2.4 µm wide instead of 0.6 µm, and the summing-node dummy 1.2 µm.
In the same probe the summing node came within 0.002 mV of vcmh before store opened and read
+0.04 mV at the end of the first integrate phases, at ss_hot_low and at tt alike. ``make crossings``
on commit f38170e then gave D = 4085 (0.037 %) at ss_hot_low and 0.00001 to 0.108 % at the ten
crossings, the most at ff with −20 °C. With the 4 pF offset store of the next entry, ``make
crossings`` on commit 0a2e962 gave 0.037 % at ss_hot_low and 0.00001 to 0.067 % at the ten
crossings (doc/crossings.rst).

The summing node still drifts against vcmh through the conversion, by about −5.6 µV a µs at tt
with the 2 pF store, before and after the change, so the conversion bench's int1_offset_residue_mv,
a mean over the 128 cycles, read −0.06 to −0.39 mV at the crossings and −0.32 mV at tt. The
stored voltage across the offset capacitor grows at that rate. A DC run of the store switch's
junction and of the ota's input device found under 0.1 pA at 140 °C against the 11 pA that the
drift needs, and an abstol of 1e-14 in place of 1e-12 left the drift as it was, so its cause is not
found. Weighted by the counter cascade it acted as about −0.19 fC a cycle at tt, which lowers mu by
about 2e-4, 0.05 % of the ratio, more than the error charge's share of the density budget (0.1 fC,
0.035 %). With the 4 pF store the drift fell to −3.1 µV a µs at tt, the residue read −0.03 to
−0.21 mV at the crossings and −0.17 mV at tt, and D at tt rose from 2938 to 2939 (0.025 %).

The first code after the vdda ramp read 0.247 % once the summing node settled
--------------------------------------------------------------------------------

*Failure.* In the clean-clone CI run of 5eb4041, with the wider reset switches, ramp_first_code
read 0.247 % (D = 2947) against 0.2 %, where it had read 0.179 % (D = 2945).

*Cause.* The conversion of the ramp bench starts with vdda near 2.87 V, and vdda and vcm still rise
through its first 14 cycles. In those cycles the summing node rose from +0.13 to +0.95 mV against
vcmh, 0.8 mV for the 0.215 V that vcm rose. inn floats once store opens and has about 7.5 fF to
nodes that do not follow vcm (its wire, the store switch's junction and the ota's input gate), and
that capacitance takes its charge from the 2 pF store as inn follows vcm up. Weighted by the counter
cascade the residue averaged +0.70 mV, about 0.19 % of the ratio. Before the change the reset had
left the summing node below vcmh at 2.87 V as well, which cancelled part of it.

*Fix.* The offset store is 4 pF (four units), which halves the share of the parasitic. The ramp bench
then read 0.145 % (D = 2944) at tt. The errcharge rows read −0.039, −0.016 and −0.052 fC at tt,
ss_cold and ff_hot and the phase margins of integrator1 74.4°, 75.9° and 72.7°
(``signoff sim`` on the circuit that a45288f commits).

The power-down transient stopped at ff_hot on the vddd detectors' edge
----------------------------------------------------------------------

*Failure.* In the same CI run the powerdown bench stopped at ff_hot with "timestep too small" at
155.597 µs, naming a front-end npn13G2, and powerdown_current had no value. The deck had run to its
end before the change of integrator1, with the same sources.

*Cause.* At 155.69 µs, with vddd rising through about 0.75 V, the vddd detectors of both ls_up
shifters resolve and enable_hv_b and run_hv_b rise by 3.6 V at about 2 V/ns. The tran line gave no
step limit, so ngspice stepped at the print step of 100 ns, straight across that edge, and Newton
found no solution at any smaller step. The npn13G2 that ngspice names sits at zero current with the
core off. Before the change of integrator1 the steps happened to pass that edge.

*Fix.* The deck caps the step at 20 ns, as the other short decks do. The run at ff_hot then finished
with 35.9, 50.6 and 48.5 nA in the vddd-absent, present and fallen windows (50.6 nA before the
change), and in the clean-clone CI run of a45288f, with the 4 pF offset store, powerdown_current
read 50.6 nA.

Parts of ptat_core's NMOS rows lay more than 20 µm from a substrate tie
-----------------------------------------------------------------------

*Failure.* On the layout of b45eead, 7 parts of N+ area in ptat_core's NMOS rows lay more than
20 µm from a substrate tie (LU.b), up to 32.89 µm (measure/latchup.py), while signoff's drc passed.

*Cause.* Each NMOS row had ties only at its two ends, 56 µm apart in the first row and 66 µm
in each row of the sink stack. The kit's KLayout deck flags an N+ area only where no part of it
lies within 20 µm of a tie, so a long row with ties at its ends passes there.

*Fix.* A third tie sits near the middle of each NMOS row, and the sink stack's two rows are each
split at their middle node (leak3, leak9), which a Metal2 track joins. The largest distance is
17.33 µm in ptat_core, and ``make rules`` measures it in CI.
