gimtherm datasheet
==================

gimtherm is a temperature-to-digital converter for an image-sensor chip on IHP SG13G2. It wakes
from a sleep current under 100 nA, measures die temperature in one conversion of 128 clock cycles
and reports a 14-bit code, so dark-current correction and overheat shutdown can both read it at
little cost between samples.

A PTAT core of npn13G2 transistors at a 1:10 emitter ratio forces VT·ln(10) across R1. Twice that
current develops a PTAT voltage VX across RX, and a third npn13G2 gives a falling VBE. A second-order
incremental delta-sigma modulator balances the two, so the density of its bitstream is

.. math::

   \mu = \frac{V_X}{V_X + V_{BE}}

and a cascade of two counters reduces the 128 bits to a code D from 0 to 8256, with
:math:`\mu = D / 8256`. VX equals VBE near 140 °C, where :math:`\mu` is 0.5. Over the range of
−20 to 140 °C, :math:`\mu` runs from about 0.30 to 0.50.

.. code-block:: text

               e2, vx, vbe (currents)   vx, vbe          v1            v2 (+k·v1)
    enable --> ptat_core -----------> bjt_frontend --> integrator1 --> integrator2 --> comparator
      ^          | ready, ibias_ota1, ibias_ota2 ----------^---------------^             | bit (3.3 V)
      |          v                                                                       v
    ls_up <-- sequencer and decimator (1.2 V) <------------ ls_down (ready, bit) <-------+
    clk -> ls_clock, run -> ls_up --> phase_gen --> p1, p1e, p2, p2e, strobe, bit-steered switches

The analog part runs from vdda (3.0 to 3.6 V) with sg13_hv devices. The sequencer and decimator
run from vddd (1.2 V) in sg13g2_stdcell. Between samples every analog branch is off.

Changes from the source design
------------------------------

The sensor follows the classic bipolar overheat detector ("Overheat detection circuit built into
an IC", section "Answer"), in which a comparator with a hysteresis switch trips near 140 °C and
releases near 130 °C. Three changes adapt it to SG13G2 and to a digital output.

npn13G2 forms the pair, with sg13_hv cascodes
   The kit's only bipolar transistor is the SiGe HBT npn13G2, whose collector must stay low
   (the card's own vce_max is 1.6 V). NMOS cascodes of sg13_hv hold each collector of the core
   at the collector voltage of Q1 and below 1.5 V, start-up included. Q1 and Q3 are four units
   each and Q2 forty, every unit a separate instance, so the kit's 10 % area spread of one unit
   averages out.

sg13_hv PMOS mirrors replace the PNP mirrors
   SG13G2 has no vertical PNP worth using as a mirror. A common-centroid sg13_hv PMOS mirror
   forces equal collector currents in the pair and sources the copies into VX (twice the PTAT
   current), VBE (once) and the two OTA bias inputs. Enable switches cut every branch.

A modulator replaces the comparator and its hysteresis switch
   A second-order incremental delta-sigma modulator weighs VX against VBE. Its density is
   :math:`V_X/(V_X + V_{BE})`, so any trip point or hysteresis becomes a digital threshold on the
   code. The trip and release codes of the overheat flag are registers of the logic.

Ports
-----

The analog macro (circuit/gimtherm_analog.spice):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.2 V
     - logic supply of the level shifters
   * - vss
     - supply
     - 0 V
     - ground
   * - vcm
     - input
     - vdda/2
     - mid-rail bias, from a 1 kΩ source, decoupled by 10 pF inside
   * - clk
     - input
     - 1.2 V
     - 1 MHz clock, gated by the logic
   * - enable
     - input
     - 1.2 V
     - high to wake the PTAT core
   * - run
     - input
     - 1.2 V
     - high for the 128 convert cycles
   * - bit_out
     - output
     - 1.2 V
     - the bit held in the SR latch
   * - ready_out
     - output
     - 1.2 V
     - high once the PTAT loop conducts

The logic (rtl/, module gimtherm_logic):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - asynchronous reset, low active
   * - start
     - input
     - a rising edge in Sleep starts one conversion; a rise during Wake, Convert or Done is
       ignored
   * - continuous
     - input
     - converts back to back while high
   * - ready, bit_in
     - input
     - ready_out and bit_out of the analog macro
   * - trip_code[13:0], release_code[13:0]
     - input
     - overheat thresholds on D
   * - enable, run, clk_analog
     - output
     - to the analog macro
   * - result[13:0]
     - output
     - D of the last conversion
   * - done
     - output
     - high for one cycle when result is new
   * - fault
     - output
     - ready did not rise within 64 cycles
   * - overheat
     - output
     - set at D ≥ trip_code, cleared at D ≤ release_code

Operation and timing
--------------------

One sample takes 135 µs at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles of clk
     - What happens
   * - Sleep
     - any
     - enable and run low, clk_analog stopped, vdda current under 100 nA with vddd up
   * - Wake
     - 6, counted once ready is high
     - enable high, run low, the integrators at vcm and the bit held at 0; clk_analog runs once
       ready has been read
   * - Convert
     - 128
     - run high from a rising edge of clk, one bit a cycle into the two counters
   * - Done
     - 1
     - result and done registered, then Sleep, or Wake's last cycle in continuous mode

A cycle starts at the rising edge of clk with the sample phase p1 and ends with the integrate
phase p2 (clk low). At the end of a cycle p2e falls, p2 falls, the strobe rises, the SR latch
settles, and p1e and p1 rise, all within about 9 ns of the clock edge (strobe about 3 ns after
p2e falls, p1e about 2.3 ns after the strobe, strobe bench at tt). The bit held during
cycle n steers integrator1 in cycle n, and in cycle 1 it is the 0 that run held. The decimator
samples the bit at the falling edge of clk in each of the 128 convert cycles and does not count
the decision made at the end of cycle 128.

vcm is taken from the chip at vdda/2. integrator1 samples it onto 2 pF during p1e and holds it
through p2e, and its ota and summing-node reset refer to that held value, so the bottom plate of
Cs1 gives up its charge against the voltage it was charged against. A vcm that moves within a
cycle, as it does while vdda ramps, then adds no charge to integrator1 (ramp bench).

ready rises from the start-up detector of the PTAT core once the loop conducts and vdda gives the
mirror and the front end their headroom (on a 100 µs ramp at 2.58 V at tt, 2.76 V at ss_cold and
2.29 V at ff_hot, startup bench, extracted core). The sequencer passes it through two synchroniser
registers, starts clk_analog and counts Wake only from then, so run rises on the eighth rising clock
edge after ready. If ready has not risen within 64 cycles of enable, the sequencer raises fault, gives no
done and returns to Sleep, so a missing vdda never yields a code. Because ready rises below 3.0 V,
a conversion can start and give a code while a rising vdda is still below its range (ramp bench at
tt, CI run of 804e167: D = 2944, 0.145 % from the operating point at full vdda).

vddd must be up before enable rises. Keep vddd up whenever vdda is up. Without vddd, the enable
and run shifters (ls_up) hold enable and run low, but the clock shifter (ls_clock) has no defined
state, and at room temperature and below it and phase_gen can draw far more than the sleep current
from vdda: in the powerdown bench's vddd-absent window (130 to 150 µs) 83 µA at tt and 57 µA at
ss_cold, against 0.17 nA and 0.02 nA with vddd up (runs outside CI on d212d75, schematic with the
core extracted). The clock shifter carries no default of its own, because every one of its nodes is
driven while vddd is present. If vddd falls while enable is high, ls_up keeps enable and run at their
last levels until leakage lifts its vddd detector. In the same runs that had not happened 20 to 40 µs
after vddd reached 0 V: enable was still high and vdda drew 101 µA at tt and 78 µA at ss_cold.

Trim and readout
----------------

The readout turns the code into the ratio

.. math::

   r = \frac{V_X}{V_{BE}} = \frac{\mu}{1 - \mu}

scales it by a trim factor :math:`t` and reads temperature from a cubic,

.. math::

   T = c_0 + c_1 (t r) + c_2 (t r)^2 + c_3 (t r)^3

The four coefficients are fitted once to the front end at tt and are the same for every part.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
   * - c0
     - −248.336820453 °C
   * - c1
     - 691.362332019 °C
   * - c2
     - −408.679997438 °C
   * - c3
     - 106.160038702 °C

They are generated by model/fit_readout.py into model/readout_cubic.txt, and the fit's largest
residual is 0.14 °C over 33 points from −20 to 140 °C. The trim factor is found once per part at
27 °C, as the factor that makes the reading 27 °C. The model bench of the clean-clone CI run of
commit 804e167 found 1.00012 at tt, 1.01130 at ss_cold and 0.99328 at ff_hot. A ratio trim is used because a plain offset trim leaves over 1 °C at
the slow corner.

Electrical characteristics
--------------------------

Every row of the specification at each corner follows. tt is 3.3 V and 27 °C, ss_cold is ss
with wcs passives and HBT at 3.0 V and −20 °C, ff_hot is ff with bcs passives and HBT at 3.6 V
and 140 °C. "Extracted" rows ran on netlists extracted from the drawn core, "schematic, core
extracted" rows on those with every other block from its schematic, and model rows on the
real-number model fed by block simulations at the same corner. Rows that are not met are listed,
with their reasons, in signoff/pending.

.. include:: results.rst

The conversion was also run, outside CI, at the ten crossings of 3.0 and 3.6 V with −20 and 140 °C
at tt, ss and ff with their own passives (``make crossings`` on commit 0a2e962, schematic with the
core extracted, doc/crossings.rst). Its density error stayed between 0.00001 and 0.067 %, and the
supply current while converting rose to 128 to 157 µA at 140 °C.

The npn13G2 card is specified from −40 to 125 °C and for VBE from 0.65 to 0.96 V. Every npn13G2
figure above 125 °C is extrapolated in temperature. VBE of Q3 falls below 0.65 V above 44 to 51 °C
(frontend bench at the three corners), so from there on the figures are extrapolated in bias as
well.

Curves
------

.. figure:: vx_vbe.png

   VX and VBE over temperature at each corner (frontend bench, core extracted)

.. figure:: startup.png

   Start-up from enable at each corner (startup bench, core extracted)

.. figure:: trimmed_error.png

   Error after the one-point trim at 27 °C at each corner (model bench)

.. figure:: conversion.png

   v1, v2 and the bit over one conversion at tt (conversion bench, schematic with core extracted)

Layout
------

The PTAT core and the front end are drawn with the kit's PCells (layout/ptat_core.py and
layout/bjt_frontend.py). Q1 and Q2 form one common-centroid array with Q1 in the middle and
dummies around it, and the PMOS mirror is a common-centroid array with dummies. R1 and RX are
interleaved rppd units with dummies at both ends, and Q3 sits among dummies. ptat_core takes
142.3 µm by 139.7 µm and bjt_frontend 55.5 µm by 50.0 µm (``make layout``). Each NMOS row of
ptat_core has a substrate tie at each end and one near its middle, so that every part of an N+ area
outside a well lies within 20 µm of a tie (LU.b): measure/latchup.py, which CI runs on the drawn
cells, gives 17.33 µm at most in ptat_core and 2.60 µm in bjt_frontend.

.. figure:: ../layout/ptat_core.png

   ptat_core

.. figure:: ../layout/bjt_frontend.png

   bjt_frontend

The plots are made by ``make datasheet``, which runs the benches named in each caption through
``signoff sim`` (or reads the run folders of a finished sign-off run) and draws them with
doc/plots.py. The plots here were drawn from the run folders of the clean-clone CI run of commit
804e167 (``make datasheet FROM=build/signoff/gimtherm`` in that clone). The table is made by doc/results.py from the reports of the sign-off run that it
names.
