.. ==============================================================================
.. datasheet.rst    DAHLO LC VCO macro datasheet
.. ==============================================================================

=================================================
DAHLO 5.2 to 6.0 GHz LC VCO with production trim
=================================================

1. Description
==============

DAHLO is an LC voltage-controlled oscillator hard macro on IHP SG13G2 for the
frequency synthesizer of an automotive and industrial transceiver. It covers
5.2 to 6.0 GHz in 16 bands with a fine tuning input from the loop filter, and
a 3-bit trim set once per part at 27 C and 1.20 V corrects the process.

The band is set by a voltage-equivalent capacitance array. One pair of
sg13_lv PMOS varactors is the only tuning capacitance. Their channel node,
VVAR, is driven by a thermometer-coded array of PMOS current sources into a
thermometer-coded array of rppd resistor segments shorted by transmission
gates, so that VVAR = R(code) (I(code, trim) + I(vfine)). The current sets the
band and the resistance sets the tuning gain. An NMOS cross-coupled pair with
a tail stepped by the band code sustains the oscillation, and a differential
source follower drives the divider through coupling capacitors.

The block diagram below shows the signals between the blocks. The drawn cell
dahlo_core holds the oscillator and both arrays.

::

                     vbp                       vvar
  iref ──► dahlo_bias ───► current array ───────┬───────► varactor pair ──┐
  trim[2:0]    │           (15 units, fine V-I) │                         │ tankp, tankn
               │                                ▼                         ├──────► coil (tap at vdd)
               │ vbn                      resistor array       NMOS pair, tail
               └────────────────────────────────────────────► stepped with the code
               │ vbs
               └────────────────────────────────────────────► dahlo_buffer ──► outp, outn ──► divider
  code[3:0], en ──► dahlo_decoder ──► therm[14:0], therm_b[14:0]

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - en
     - input
     - High enables the oscillator, the tail and the buffer. The arrays stay biased while en is low.
   * - code[3:0]
     - input
     - Band code, binary, 0 is the lowest band
   * - trim[2:0]
     - input
     - Scales the varactor-bias current in 8 steps, code 4 is nominal
   * - vfine
     - input
     - Fine tuning, 0.2 to 1.0 V, from the loop filter
   * - iref
     - input
     - Reference current into the pin
   * - outp, outn
     - output
     - Buffered differential output, AC-coupled to the divider

3. Operating conditions
=======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 125 C
   * - Reference current iref
     - 20 uA at 27 C, +2000 ppm/K
   * - Fine input vfine
     - 0.2 to 1.0 V, from a source of about 1 kohm
   * - Output load
     - CML divider input pair of about 40 fF a side (51 fF with Miller and bias)
   * - Supply noise
     - set by the loop's budget from the pushing of section 9

The reference's temperature coefficient lies between the two values that
cancel the drift of code 0 and code 15 (design notes, section 4.1), so a
reference with another coefficient costs edge margin at the temperature
extremes.

4. Electrical characteristics
=============================

The table below gives every row of the specification with its limit and its
figure at typical, slow and fast. The corners are typical (tt, 1.20 V, 27 C),
slow (ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 125 C, passives
bcs). Unless marked otherwise, each figure comes from the transistors with
the core simulated from its capacitance extraction (extracted), in the
sign-off run of ``.ci/run`` on a clean clone of commit d8b65c1, which
repeated the figures of the run on commit f1781ab. Rows after
trim use the trim code that the procedure of section 10 chose at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - Frequency, code 8, fine 0.6 V, trim 4
     - 5.2 to 6.0 GHz
     - 5.611 GHz
     - not run
     - not run
   * - Amplitude at the divider input, lower of codes 0 and 15
     - at least 300 mV
     - 368 mV
     - 352 mV
     - met
   * - Lowest frequency reached, code 0
     - at most 5.2 GHz
     - 4.832 GHz
     - 5.021 GHz
     - met
   * - Highest frequency reached, code 15
     - at least 6.0 GHz
     - 6.435 GHz
     - met
     - 6.277 GHz
   * - Fine span of codes 0, 5, 10, 15
     - at least 1.5 steps
     - 1.96 steps
     - met
     - 1.91 steps
   * - Step deviation, codes 0, 5, 10, 15
     - at most 20 %
     - 5.8 %
     - 11.1 %
     - met
   * - Gain ratio, codes 0, 5, 10, 15
     - at most 1.5
     - 1.313
     - 1.517 (missed)
     - 1.254
   * - Varactor-bias step deviation, 10 mismatch samples (schematic DC)
     - at most 15 %
     - 3.57 %
     - not run
     - not run
   * - Start-up to 300 mV, slow at -40 and 125 C
     - at most 15 ns
     - not run
     - 3.63 ns (125 C)
     - not run
   * - Supply current
     - at most 10 mA
     - 8.01 mA
     - not run
     - not run
   * - Model frequency error, codes 0, 5, 10, 15 at 0.2, 0.6, 1.0 V (model)
     - at most 0.2 %
     - 0.204 % (missed)
     - not run
     - not run
   * - Decoder outputs against the reference model (Icarus)
     - 0
     - 0
     - no corner
     - no corner
   * - Unknown decoder outputs with en low from time zero (Icarus)
     - 0
     - 0
     - no corner
     - no corner
   * - Routing violations of the decoder (OpenROAD flow)
     - 0
     - 0
     - no corner
     - no corner
   * - Decoder slack with a 5 % derate (OpenROAD flow)
     - at least 0 ns
     - no corner
     - 0.802 ns
     - 0.327 ns
   * - Phase noise at 1 MHz from 5.6 GHz, stretch (estimate)
     - at most -105 dBc/Hz
     - -85.1 dBc/Hz
     - not run
     - not run

A "met" entry was judged by that run at that corner, and the table of
README.md gives only the worst corner's figure. The decoder figures come from
the same run, whose decoder flow reads the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
with a 25 ns clock of a 40 MHz reference.

5. Tuning curve
===============

The curve below gives the frequency of codes 0, 5, 10 and 15 at fine input
0.2, 0.6 and 1.0 V after trim, from the typical tuning run of the sign-off run
on commit f1781ab (extracted). The curve of all 16 codes at three corners from
the model, with the transistor points on it, is not drawn yet (section 13).

.. image:: tuning_curve.png

6. Tuning gain and fine path
============================

The tuning gain is negative. A rising fine input takes current out of the
ladder, so VVAR falls and the varactors' capacitance rises. Over 0.2 to 1.0 V
the gain is about -180 MHz/V at every code, and the ratio of the largest to
the smallest gain over codes 0, 5, 10 and 15 is the gain ratio of section 4.
The incremental gain, taken over each half of the fine range, runs from about
-184 to -366 MHz/V over the corners (design review, row F5).

The fine input reaches VVAR through a pole set by R(code) against VVAR's
capacitance, 21 to 23 pF. The table below gives the DC gain from vfine to
VVAR and the pole at every code, from ``make fine-path`` on commit dcd9071
(extracted, typical). A synthesizer loop must take this pole's phase into
account, 30 degrees at 1 MHz at code 0.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 3
     - 5
     - 8
     - 10
     - 12
     - 15
   * - Gain (mV/V)
     - -118.0
     - -89.2
     - -91.2
     - -93.9
     - -95.4
     - -96.8
     - -98.3
   * - Pole (MHz)
     - 1.25
     - 1.76
     - 1.80
     - 1.84
     - 1.88
     - 1.91
     - 1.98

7. Settling
===========

Every unit source conducts always, into VVAR or into a dump, and a kick
capacitor on each thermometer line moves VVAR by about one code step when
the line switches. The table below gives the time for VVAR to stay within
1 mV of its final value, from ``make settling`` on commit dcd9071 (extracted,
typical).

.. list-table::
   :header-rows: 1

   * - Event
     - Within 1 mV
   * - en rises at code 0
     - 0 ns
   * - en rises at code 15
     - 252 ns
   * - Code 0 to 15
     - 251 ns
   * - Code 15 to 0
     - 397 ns

8. Start-up
===========

The arrays stay biased while en is low, so VVAR sits at its code's value at
the enable edge, and the tail's reference is a Vgs/R loop with its own
start-up. The slow corner's start-up to 300 mV at the divider input is
2.66 ns at -40 C and 3.63 ns at 125 C (extracted, with the tank loss
estimate), and the tail reference starts within 10 us of a 1 us supply ramp
at every corner.

9. Supply pushing
=================

The coil's tap and the varactors' gates sit at vdd while VVAR is referred to
vss, so a supply movement appears almost whole across the varactors. The
table below gives the pushing from ``make pushing`` on commit fa93b76
(extracted, typical), before the last change of the ladder and of the tail's
reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - Static pushing, 1.14 to 1.26 V
     - -2232 MHz/V
     - -2792 MHz/V
   * - Pushing at 100 kHz
     - 2458 MHz/V
     - 2542 MHz/V
   * - Pushing at 1 MHz
     - 2066 MHz/V
     - 2276 MHz/V
   * - Pushing at 10 MHz
     - 969 MHz/V
     - 500 MHz/V

A supply noise of 1 nV/sqrt(Hz) at 1 MHz gives 2.1 to 2.3 Hz/sqrt(Hz) of
frequency noise. The supply that feeds the macro must be filtered to that
level, or the loop must suppress it.

10. Trim procedure
==================

The trim is set once per part at 27 C and 1.20 V. The tester measures the
frequency of band codes 0 and 15 at fine input 0.6 V for the trim codes that
the procedure asks for, and ``python -m dahlo.trim TABLE.csv`` chooses the
trim code whose midpoint of the two frequencies is nearest 5.60 GHz. It
measures both ends of the range first, then halves the interval and compares
both neighbours of the final interval. It reports a code at either end of the
range when the target lies beyond it. The table is a CSV file with the header
``trim,band_code,fine_v,frequency_hz``, and a malformed file, a missing trim
code or a midpoint that does not rise with the trim code stops the tool with
an error and no code.

One trim step scales the array current by about 8 %. Between trim codes 3 and
4 at typical, VVAR moves by 11.5 mV at code 0 and 41.6 mV at code 15 (model
bench characterisation in the clean-clone run of commit d8b65c1), which with the varactor's
slope of 2.3 to 3.1 GHz/V moves the midpoint by about 70 MHz. The residual
error after trim is therefore at most about half of that, 35 MHz, as an
estimate. The residual at each corner from the model is not computed yet
(section 13).

11. Layout
==========

dahlo_core is drawn by layout/dahlo_core.py with the kit's PCells and
measures 270.9 x 80.1 um (21,690 um2). It is clean in the kit's DRC and
matches its schematic in LVS, and the project's rule script finds no LU.b or
wide-line spacing violation on it. Every port is labelled on metal in the top
cell with the schematic's name. The picture below is drawn by
``make layout-png``.

.. image:: dahlo_core_layout.png

12. Model
=========

model/dahlo_vco.va is a Verilog-A model for OpenVAF that replaces dahlo_core,
dahlo_bias and dahlo_buffer between the same pins. model/dahlo_vco_model.sp
wraps it, with the decoder and the tank network, as a subcircuit named
dahlo_vco, so that a deck includes it in place of spice/dahlo_vco.sp and keeps
its sources, coil and divider load. The model's equations are given below.

* VVAR is a node with the array current s(trim) I(code), the fine current
  I(vfine), the ladder R(code) and a capacitance to vdd that depends on VVAR.
  The fine path therefore keeps its pole at R(code) C.
* Each side of the tank holds a capacitance C(u), where u is the tank's
  common level less VVAR, so the supply's pull on the varactors is kept.
* The pair is a tanh of the differential tank voltage on the code's tail
  current, whose share from iref follows the iref pin.
* The buffer is a follower gain, an output resistance and the coupling
  capacitor.

The parameters come from the model bench (``signoff sim signoff/dahlo.toml
model``), which runs at every corner in CI. It simulates the extracted core
with the schematic bias and buffer: the DC of both arrays at all 16 codes and
8 trim codes, the fine V-I, VVAR's conductance and capacitance, the tail
current and the pair's transconductance of every code, and the oscillation
frequency with VVAR held at seven points. The tank capacitance at each held
point is the one that resonates with the tank network at the measured
frequency, corrected once by the model's own frequency at the same points.
At typical the bench also runs the 12 transistor points of codes 0, 5, 10, 15
at fine input 0.2, 0.6 and 1.0 V and prints the largest frequency error.
``make model-params`` writes a parameter set for typical, slow and fast into
model/params/, whose cards come from that command's runs on the tree after
commit d8b65c1.

The model's largest frequency error against the transistors at the 12 points
is 0.264 % at typical (0.204 % for its first fit in the sign-off run of
d8b65c1), so it misses the 0.2 % of the specification and stays open. Its
fine-path pole agrees with an .ac run of the transistors within 1 % at codes 0
and 15 at every corner (design notes, section 9.2). The plot below, from
``make model-step``, gives VVAR after a 0.1 V fine-input step at codes 0 and
15 and after the enable edge at code 15, with the tank held at vdd. The model
has no kick capacitors, so it settles after the enable edge in 488 ns against
the transistors' 252 ns. Its 1.6 us transient took about 5 s against about
15 s for the transistors.

.. image:: model_step.png

13. Open items
==============

The items below are open in this release, each with its reason. signoff/pending
lists them, and CI prints that list.

* The gain ratio misses its limit at slow (1.517 against 1.5) after three
  recorded attempts. A ladder segment 2 near 420 ohm is expected to balance
  slow and fast.
* The model misses its agreement with the transistors (0.204 % against
  0.2 %), and the model bench runs in CI at typical only.
* The 16-code tuning curve at three corners from the model and the residual
  after trim from the model are not built.
* The trim tool reads a tester's table. Its source from the model is not built.
* The planted circuit slip that a figure of the model bench catches is not
  built.
* The phase noise stretch row stays open at -85.1 dBc/Hz. The noise of the
  unit sources and of the ladder on VVAR sets it (design notes, section 4.8).
* At ss, 125 C and 1.14 V the smallest source Vsd is 0.245 V against 0.25 V.
