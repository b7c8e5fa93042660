.. ==============================================================================
.. datasheet.rst    DAHLO LC VCO macro datasheet
.. ==============================================================================

.. run figures: run/figures.csv of commit ab7e243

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

.. figures: none, the pins' functions and the specification's ranges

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
     - High enables the oscillator, the tail and the buffer. The arrays stay biased while en is low, with VVAR at code 0's value.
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

.. figures: none, the specification's conditions and the design's reference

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
bcs). Unless marked otherwise, each figure comes from the transistors with the
core simulated from its capacitance extraction (extracted), in the sign-off
run of ``.ci/run`` on a clean clone of commit ab7e243. Rows after trim use the
trim code that the procedure of section 10 chose at 27 C and 1.20 V on each
corner's process, which was 4 at typical, 2 at slow and 5 at fast. The search
reads the frequencies early in the run, where they lie above their steady
values by at least the offset of section 5. On a tester's steady frequencies
the fast process trims to 6, and the fast column is at trim 5. The rows of
frequency, amplitude and gain come from runs that start with en high from the
operating point, as section 5 describes. The amplitude at slow is that of the
weakest point, ss at 125 C and 1.14 V, band code 0 and fine input 1.0 V, at
trim 0, the weakest code of the trim range. Comments in this file's source
name the run's figure behind every number of the tables of sections 4, 6 and
10 and behind the run's figures in the text, and ``make datasheet-check``
compares them with that run's figures file, doc/run/figures.csv.

.. figures in the paragraph above
   was 4 at typical = tuning.trim_code@typical
   2 at slow = tuning.trim_code@slow
   5 at fast = tuning.trim_code@fast

.. figures: run
   columns label, specification, typical, slow, fast
   row Frequency, code 8 = oscillation.freq_ghz
   row Amplitude at the divider input = oscillation.amplitude_mv
   row Lowest frequency reached = tuning.low_edge_ghz
   row Highest frequency reached = tuning.high_edge_ghz
   row Fine span = tuning.span_steps
   row Step deviation, codes = tuning.step_error_pct
   row Step deviation before trim = tuning.untrimmed_step_error_pct
   row Gain ratio = tuning.gain_ratio
   row Varactor-bias step deviation = max(vbias.step_error_pct@typical_sample_*) | - | -
   row Start-up to 300 mV = - | startup.time_ns@slow_temp_-40, startup.time_ns@slow_temp_125 | -
   row Supply current = supply.current_ma
   row Model frequency error = model.freq_error_pct
   row Decoder outputs = decoder_bench.failures | - | -
   row Unknown decoder outputs = decoder_bench.unknown_outputs | - | -
   row Routing violations = decoder_flow.violations | - | -
   row Decoder slack = - | decoder_flow.slack_slow_ns@typical | decoder_flow.slack_fast_ns@typical
   row Phase noise = noise.phase_noise_dbc

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - Frequency, code 8, fine 0.6 V, trim 4
     - 5.2 to 6.0 GHz
     - 5.699 GHz
     - not run
     - not run
   * - Amplitude at the divider input, lower of codes 0 and 15
     - at least 300 mV
     - 413 mV
     - 337 mV
     - 356 mV
   * - Lowest frequency reached, code 0
     - at most 5.2 GHz
     - 4.880 GHz
     - 5.112 GHz
     - 4.664 GHz
   * - Highest frequency reached, code 15
     - at least 6.0 GHz
     - 6.399 GHz
     - 6.397 GHz
     - 6.262 GHz
   * - Fine span of codes 0, 5, 10, 15
     - at least 1.5 steps
     - 2.56 steps
     - 2.52 steps
     - 2.16 steps
   * - Step deviation, codes 0, 5, 10, 15
     - at most 20 %
     - 5.8 %
     - 8.4 %
     - 1.8 %
   * - Step deviation before trim, stretch
     - reported
     - 5.8 %
     - 14.0 %
     - 5.2 %
   * - Gain ratio, codes 0, 5, 10, 15
     - at most 1.5
     - 1.099
     - 1.198
     - 1.268
   * - Varactor-bias step deviation, 10 mismatch samples (schematic DC)
     - at most 15 %
     - 2.49 %
     - not run
     - not run
   * - Start-up to 300 mV, slow at -40 and 125 C
     - at most 15 ns
     - not run
     - 2.26 ns, 4.23 ns
     - not run
   * - Supply current
     - at most 10 mA
     - 9.40 mA
     - not run
     - not run
   * - Model frequency error, codes 0, 5, 10, 15 at 0.2, 0.6, 1.0 V (model)
     - at most 0.2 %
     - 0.128 %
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
     - -85.9 dBc/Hz
     - not run
     - not run

The decoder flow reads the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty with a 25 ns clock of a 40 MHz reference.

The project adds the rows below, from the same run. The source headroom row
runs at fast process and 125 C with the supply at 1.14 V, and the model's
trim row at typical alone (section 10).

.. figures: run
   columns label, specification, typical, slow, fast
   row Smallest source Vsd, code 15 = - | - | headroom.smallest_vsd_v@fast_vdd_1.14, 1.14
   row Smallest source Vsd at 125 C = - | headroom.smallest_vsd_v@slow_temp_125, 125 | -
   row Largest single-ended swing = oscillation.largest_swing_mv
   row Highest tank voltage, oscillation runs = oscillation.tank_peak_v
   row Highest tank voltage, tuning runs = tuning.tank_peak_v
   row Tail reference start = bias_startup.start_time_us
   row Tail reference return = bias_startup.restart_time_us
   row Lowest fine-path pole = model.transistor_pole_lowest_mhz
   row Model's pole error = model.pole_error_pct
   row Smallest overlap = model.overlap_steps
   row Model's step error = model.step_error_pct
   row Model's gain ratio = model.gain_ratio
   row Model's trim at an end code = model.trim_at_end | - | -

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - Smallest source Vsd, code 15, trim 7, fine 0.2 V
     - at least 0.25 V
     - not run
     - not run
     - 0.353 V (1.14 V)
   * - Smallest source Vsd at 125 C, the same point
     - at least 0.25 V
     - not run
     - 0.255 V (125 C, missed)
     - not run
   * - Largest single-ended swing, codes 0 and 15, and code 8 at typical
     - at most 500 mV
     - 440 mV
     - 487 mV
     - 325 mV
   * - Highest tank voltage, oscillation runs, the same codes
     - at most 1.6 V
     - 1.489 V
     - 1.446 V
     - 1.514 V
   * - Highest tank voltage, tuning runs
     - at most 1.6 V
     - 1.502 V
     - 1.491 V
     - 1.542 V
   * - Tail reference start after a supply ramp
     - at most 10 us
     - 0 us
     - 0 us
     - 0 us
   * - Tail reference return from start high and sense_d low
     - at most 10 us
     - 0.008 us
     - 0.016 us
     - 0.005 us
   * - Lowest fine-path pole, 16 codes (extracted blocks)
     - at least 1 MHz
     - 1.192 MHz
     - 1.079 MHz
     - 1.334 MHz
   * - Model's pole error, 16 codes (model)
     - at most 5 %
     - 0.59 %
     - 0.52 %
     - 0.36 %
   * - Smallest overlap of neighbouring codes, 16 codes (model)
     - at least 0.5 steps
     - 1.53 steps
     - 1.49 steps
     - 1.44 steps
   * - Model's step error, 15 single-code steps at 0.6 V (model)
     - at most 20 %
     - 6.4 %
     - 7.4 %
     - 13.9 % (missed)
   * - Model's gain ratio, 16 codes (model)
     - at most 1.5
     - 1.254
     - 1.308
     - 1.279
   * - Model's trim at an end code (model)
     - 0
     - 0
     - not run
     - not run

5. Tuning curve
===============

The curve below gives the frequency of codes 0, 5, 10 and 15 at fine input
0.2, 0.6 and 1.0 V after trim, from the typical tuning run of the sign-off run
that section 4 names (extracted, trim 4).

.. image:: tuning_curve.png

Each run starts from the operating point with en high and the band code set,
so VVAR starts at its steady value, and frequency is measured over 17 to
25 ns. After an enable edge or a code change VVAR first settles as section 7
gives, and frequencies read within that time differ from the tables. In the
window the swing's own charge still holds VVAR a few mV above its steady
value, and it relaxes with about 100 ns, so the steady frequency lies up to
0.26 % below the curve, most at code 0, whose tail and swing are largest.
``make vvar-offset`` runs codes 0 and 15 at trim 4 and fine input 0.6 V for
500 ns and gives the offset in the table below.

.. figures: outside the run, make vvar-offset on the circuit of commit ab7e243

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - VVAR above its steady value at 17 to 25 ns
     - 4.79 mV
     - 2.49 mV
   * - Frequency above its steady value at 17 to 25 ns
     - 12.8 MHz, 0.26 %
     - 6.9 MHz, 0.11 %
   * - Time for the offset to fall to 1/e after 25 ns
     - 124 ns
     - 98 ns

The curves below give all 16 codes at three corners from the model, each at
the trim that production chooses for the corner's process, with the
transistor points of the tuning bench at its trim on them. Both come from
the sign-off run that section 4 names, and ``make model-curve`` draws them
from a sign-off run's folder. ``make curve16`` runs all 16 codes on the
transistors at typical beside the model (section 12.3).

.. image:: model_curve.png

6. Tuning gain and fine path
============================

The tuning gain is negative. A rising fine input takes current out of the
ladder, so VVAR falls and the varactors' capacitance rises. The gain is the
ladder's resistance times the fine input's transconductance times the
varactors' slope, which peaks mid-band, so the ladder's resistance falls from
code 0 to code 9 and rises again to code 15 to hold the gain level. The gain
still changes with the band code, the corner and over the fine range, so a
synthesizer loop must be sized from the tables below and not from one
value. The ratio of the largest
to the smallest gain over 0.2 to 1.0 V, over codes 0, 5, 10 and 15, is the
gain ratio of section 4.

The table below gives the gain of every code that the tuning bench measures,
at every corner after trim, from the sign-off run that section 4 names, with
en high from the operating point as in section 5. Each entry gives the gain
over 0.2 to 1.0 V, which follows from the frequencies at the two ends of the
range, and then the gains over 0.2 to 0.6 V and over 0.6 to 1.0 V that the
bench prints.

.. figures: run
   columns label, typical, slow, fast
   decimals 0
   row * = tuning.gain_code{label}_mhz_per_v, tuning.gain_code{label}_low_mhz_per_v, tuning.gain_code{label}_high_mhz_per_v

.. list-table::
   :header-rows: 1

   * - Code
     - Typical (MHz/V)
     - Slow (MHz/V)
     - Fast (MHz/V)
   * - 0
     - -302, -349, -256
     - -273, -325, -221
     - -250, -285, -215
   * - 5
     - -293, -321, -264
     - -243, -277, -208
     - -300, -317, -284
   * - 10
     - -275, -294, -256
     - -228, -254, -202
     - -296, -302, -290
   * - 15
     - -301, -314, -288
     - -258, -280, -237
     - -317, -302, -332


The table below gives the model's gain over 0.2 to 1.0 V at all 16 codes and
every corner, at the trim that production chooses for each corner's process,
from the model bench of the same run. The model agrees with the
transistors within 0.2 % in frequency at codes 0, 5, 10 and 15 at typical
(section 4), and ``make curve16`` compares it with the transistors at all 16
codes at typical (section 12.3).

.. figures: run
   columns label, typical, slow, fast
   decimals 0
   row * = model.gain_code{label}_mhz_per_v

.. list-table::
   :header-rows: 1

   * - Code
     - Typical (MHz/V)
     - Slow (MHz/V)
     - Fast (MHz/V)
   * - 0
     - -305
     - -277
     - -255
   * - 1
     - -320
     - -282
     - -283
   * - 2
     - -331
     - -286
     - -307
   * - 3
     - -339
     - -287
     - -326
   * - 4
     - -317
     - -265
     - -315
   * - 5
     - -294
     - -243
     - -300
   * - 6
     - -271
     - -223
     - -283
   * - 7
     - -272
     - -222
     - -288
   * - 8
     - -272
     - -221
     - -290
   * - 9
     - -270
     - -220
     - -290
   * - 10
     - -277
     - -226
     - -298
   * - 11
     - -283
     - -232
     - -305
   * - 12
     - -288
     - -237
     - -309
   * - 13
     - -293
     - -244
     - -311
   * - 14
     - -296
     - -250
     - -308
   * - 15
     - -296
     - -254
     - -298

The fine input reaches VVAR through a pole set by R(code) against VVAR's
capacitance, 21 to 23 pF. A synthesizer loop must take this pole's phase
into account, about 40 degrees at 1 MHz at code 0 at typical. The table
below gives the pole at every code and corner at trim 4, from an .ac run of
the extracted blocks from vfine to VVAR and from the same run of the model,
in the model bench of the sign-off run that section 4 names. The
fine_pole row holds the lowest pole at or above 1 MHz at every corner, and
the model_pole row holds the model within 5 % of the blocks.

Each entry gives the blocks' pole and then the model's.

.. figures: run
   columns label, typical, slow, fast
   row * = model.transistor_pole_code{label}_mhz, model.pole_code{label}_mhz

.. list-table::
   :header-rows: 1

   * - Code
     - Typical (MHz)
     - Slow (MHz)
     - Fast (MHz)
   * - 0
     - 1.192, 1.192
     - 1.079, 1.081
     - 1.334, 1.330
   * - 1
     - 1.222, 1.225
     - 1.109, 1.112
     - 1.361, 1.361
   * - 2
     - 1.253, 1.258
     - 1.140, 1.144
     - 1.392, 1.395
   * - 3
     - 1.287, 1.292
     - 1.172, 1.176
     - 1.425, 1.431
   * - 4
     - 1.436, 1.440
     - 1.310, 1.311
     - 1.587, 1.591
   * - 5
     - 1.604, 1.604
     - 1.465, 1.462
     - 1.770, 1.771
   * - 6
     - 1.791, 1.787
     - 1.636, 1.630
     - 1.974, 1.973
   * - 7
     - 1.822, 1.816
     - 1.662, 1.657
     - 2.008, 2.007
   * - 8
     - 1.853, 1.845
     - 1.688, 1.683
     - 2.043, 2.042
   * - 9
     - 1.884, 1.875
     - 1.715, 1.711
     - 2.079, 2.077
   * - 10
     - 1.844, 1.834
     - 1.674, 1.672
     - 2.036, 2.032
   * - 11
     - 1.803, 1.796
     - 1.635, 1.634
     - 1.992, 1.988
   * - 12
     - 1.764, 1.760
     - 1.595, 1.596
     - 1.950, 1.946
   * - 13
     - 1.709, 1.709
     - 1.541, 1.545
     - 1.888, 1.885
   * - 14
     - 1.655, 1.661
     - 1.489, 1.495
     - 1.829, 1.828
   * - 15
     - 1.605, 1.614
     - 1.442, 1.450
     - 1.774, 1.774

7. Settling
===========

Every unit source conducts always, into VVAR or into a dump, and a kick
capacitor on each thermometer line moves VVAR by about one mean code step
when the line switches. The kick does not follow the array's current, so
the rest settles through the ladder. The table below gives the time for VVAR
to stay within 1 mV of its final value and VVAR's largest error from 100 ns
after the event on, from ``make settling`` on the circuit of commit ab7e243
(extracted). Each corner runs at its production trim, 4 at typical, 2 at
slow and 5 at fast. A band select must wait this long after a code change
before it counts.

.. figures: outside the run, make settling at typical, slow and fast on the circuit of commit ab7e243

.. list-table::
   :header-rows: 1

   * - Event
     - Typical, trim 4
     - Slow, trim 2
     - Fast, trim 5
   * - en rises at code 0
     - 0 ns
     - 0 ns
     - 0 ns
   * - en rises at code 15
     - 251 ns, 4.6 mV
     - 538 ns, 48.2 mV
     - 408 ns, -29.8 mV
   * - Code 0 to 15
     - 249 ns, 4.6 mV
     - 538 ns, 48.0 mV
     - 408 ns, -30.0 mV
   * - Code 15 to 0
     - 382 ns, -8.2 mV
     - 697 ns, -55.2 mV
     - 511 ns, 31.4 mV

At trim 4 the same sweep gives 457 and 607 ns at slow and 377 and 455 ns at
fast for the changes from code 0 to 15 and back. Against the circuit of
commit 6dc0388 at typical, 134 and 279 ns, the kick now overshoots a little,
since this release's steps from code 0 to 15 add up to about 3 % less while
the kick capacitors stayed.

8. Start-up
===========

The arrays stay biased while en is low, with every thermometer line off, so
VVAR sits at code 0's value. At the enable edge the kick capacitors move it
toward the code's value, and it settles as section 7 gives. The tail's
reference is a Vgs/R loop with its own start-up. The slow corner's start-up
to 300 mV at the divider input is 2.26 ns at -40 C and 4.23 ns at 125 C
(extracted, with the tank loss estimate), and the tail reference starts
within 10 us of a 1 us supply ramp at every corner. Its start-up senses the
reference's own current, so the reference has one operating point. Held for
1 us with its start-up engaged and then released, it returns to that point
within 0.02 us at every corner.

.. figures in the paragraph above
   is 2.26 ns = startup.time_ns@slow_temp_-40
   and 4.23 ns = startup.time_ns@slow_temp_125
   within 0.02 us = max(bias_startup.restart_time_us@*)

VVAR, and with it every band's frequency, follows the vbp filter after
power-up (design notes, section 12.3) and settles over hundreds of
microseconds, longest at slow. A band search after power-up must wait for
it.

9. Supply pushing
=================

The coil's tap and the varactors' gates sit at vdd while VVAR is referred to
vss, so a supply movement appears almost whole across the varactors. The
table below gives the pushing from ``make pushing`` on the circuit of
commit ab7e243 (extracted, typical), with en high from the operating point
as in section 5.

.. figures: outside the run, make pushing on the circuit of commit ab7e243

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - Static pushing, 1.14 to 1.26 V
     - -2267 MHz/V
     - -2648 MHz/V
   * - Pushing at 100 kHz
     - 2441 MHz/V
     - 2372 MHz/V
   * - Pushing at 1 MHz
     - 1968 MHz/V
     - 2018 MHz/V
   * - Pushing at 10 MHz
     - 964 MHz/V
     - 369 MHz/V

A supply noise of 1 nV/sqrt(Hz) at 1 MHz gives about 2.0 Hz/sqrt(Hz) of
frequency noise. The supply that feeds the macro must be filtered to that
level, or the loop must suppress it.

10. Trim procedure
==================

The trim is set once per part at 27 C and 1.20 V. The tester measures the
frequency of band codes 0 and 15 at fine input 0.6 V for the trim codes that
the procedure asks for, and ``python -m dahlo.trim TABLE.csv`` chooses the
trim code whose midpoint of the two frequencies is nearest 5.60 GHz. The
procedure starts at trim code 4. Each trim code moves the midpoint by about
75 MHz, so the midpoint at code 4 predicts the code nearest the target, and
the procedure then asks for that code and for its neighbour on the target's
side. Where the prediction falls short it walks on one code at a time. Two
or three trim codes usually settle the choice. It reports a code at either
end of the range when the target lies beyond it. The table is a CSV file with the header
``trim,band_code,fine_v,frequency_hz``, and a malformed file, a missing trim
code or a midpoint that does not rise with the trim code stops the tool with
an error and no code.

``python -m dahlo.trim --model CORNER`` runs the same search on the model at
a corner of the specification, with the parameter set of model/params/, and
prints the same report.

One trim step scales the array current by about 8 % and moves the midpoint by
about 80 MHz at typical. The table below gives the model's curve of all 16
codes at each corner from the model bench of the sign-off run that section 4
names. The bench fits a second parameter set at each corner's process at 27 C
and 1.20 V, finds the trim on it as production would, and then runs the
corner's own set at that trim, so every column is at the trim that the search
chooses. The residual is the midpoint's error from 5.60 GHz at the chosen
code, at 27 C and 1.20 V, read over 17 to 25 ns of runs that start with en
high, as in section 5. Section 4 gives the trim that a tester's steady
frequencies choose at fast. Steps are taken at fine input 0.6 V, and the gain,
overlap and span over 0.2 to 1.0 V.

.. figures: run
   columns label, typical, slow, fast
   row Trim code = model.trim_code
   row Residual = model.trim_error_mhz
   row Lowest frequency = model.low_edge_ghz
   row Highest frequency = model.high_edge_ghz
   row Largest step error = model.step_error_pct
   row Smallest overlap = model.overlap_steps
   row Smallest fine span = model.span_steps
   row Gain ratio = model.gain_ratio

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Trim code
     - 4
     - 2
     - 5
   * - Residual (MHz)
     - +33.1
     - -39.3
     - -27.6
   * - Lowest frequency, code 0 at 1.0 V (GHz)
     - 4.884
     - 5.119
     - 4.666
   * - Highest frequency, code 15 at 0.2 V (GHz)
     - 6.400
     - 6.396
     - 6.261
   * - Largest step error, 16 codes (%)
     - 6.4
     - 7.4
     - 13.9
   * - Smallest overlap of neighbours (steps)
     - 1.53
     - 1.49
     - 1.44
   * - Smallest fine span (steps)
     - 2.51
     - 2.45
     - 2.19
   * - Gain ratio, 16 codes
     - 1.254
     - 1.308
     - 1.279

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

12.1 Equations
--------------

model/dahlo_vco.va is a Verilog-A model for OpenVAF that replaces dahlo_core,
dahlo_bias, dahlo_buffer and the decoder's function between the same pins,
with ddt as its only operator of time. It reads the code pins and en itself
and turns on unit k from band code k with en high, as the decoder's
thermometer lines do, so the model's deck holds none of the decoder's
transistors. model/dahlo_vco_model.sp wraps it, with the tank network, as a
subcircuit named dahlo_vco, so that a deck includes it in place of
spice/dahlo_vco.sp and keeps its sources, coil and divider load. The
model's equations are given below.

* VVAR is a node with the array current s(trim) I(code), the fine current
  I(vfine), the ladder R(code) and a capacitance to vdd that depends on VVAR.
  The fine path therefore keeps its pole at R(code) C.
* Each unit that turns on lifts a kick capacitor from vss to vdd on VVAR, so
  VVAR starts each band near its final value, as in the circuit.
* Each side of the tank holds a capacitance C(u), where u is the tank's
  common level less VVAR, so the supply's pull on the varactors is kept. A
  term in the band code, a quadratic in u times the code's distance from
  the code whose own VVAR lies at that level, carries the change of the
  varactors' mean capacitance with the tail's swing off that path, which
  the tail's step of 260 uA a code makes large.
* The swing moves varactor charge onto VVAR. A mean part, k_swing(u) times
  vd\ :sup:`2` low-passed with 0.3 ns, lifts VVAR by 1 to 3 mV while the
  ladder lets it relax, and an in-cycle part, k_ripple(u) times the rest of
  vd\ :sup:`2`, gives VVAR's ripple at twice the oscillation frequency.
* The pair is a tanh of the differential tank voltage on the code's tail
  current, whose share from iref follows the iref pin, scaled by a drive
  factor, a line in the code, that matches the transistors' swing.
* The buffer is a follower gain, an output resistance and the coupling
  capacitor.

12.2 Parameters and use
-----------------------

The parameters come from the model bench (``signoff sim signoff/dahlo.toml
model``), which runs at every corner in CI and is described in section 9 of
the design notes. ``make model-params`` writes a parameter set for typical,
slow and fast into model/params/. A deck that runs the model alone compiles it
with ``make model``, loads build/model/dahlo_vco.osdi in its .spiceinit, and
includes the kit's models at the corner, model/dahlo_vco_model.sp and one card
of model/params/. ``python -m dahlo.trim --model CORNER`` is such a deck,
written by dahlo/model_run.py. Drive the model's vdd pin from a voltage
source. A series resistance in its supply without added decoupling stops its
transient at the top codes. A 25 ns transient of the model takes about 2.5 s
of CPU against about 53 s for the extracted transistors on the static lines of
the sign-off benches (design notes, section 10). Before the model decoded the
code pins itself, a 1.6 us transient of VVAR with the tank held took 8 to 9 s
against 24 to 27 s.

12.3 Accuracy
-------------

The model's largest frequency error against the transistors at the 12 points
of the model_agreement row (codes 0, 5, 10, 15 at fine input 0.2, 0.6 and
1.0 V, trim 4, typical, with en high from the operating point) is 0.128 %
in the sign-off run that section 4 names. Within section 7's settling after
an enable edge the model's VVAR follows the transistors' less closely, and
its frequency error there exceeds 0.2 % at code 5.
``make curve16`` compares the model with the transistors at all 16 codes and
the three fine inputs at typical, at the trim that production chooses. On
the circuit of commit 9a1b3fb, which this release keeps, the model lies
within 0.142 % of the transistors at all 48 points (design notes, section
15.7). The model's fine-path pole lies within 0.59 %, 0.52 % and 0.36 % of
the extracted blocks' at typical, slow and fast over all 16 codes
(section 6). Its swing on the tank is matched to the transistors' with VVAR
held, by a drive factor that is a line in the code. Its amplitude at the
divider input lies above the transistors', so take that figure from
section 4.

.. figures in the paragraph above
   is 0.128 % = model.freq_error_pct@typical
   within 0.59 % = model.pole_error_pct@typical
   0.52 % and = model.pole_error_pct@slow
   0.36 % of = model.pole_error_pct@fast

The plot below, from ``make model-step`` on the circuit of commit ab7e243
with the committed typical parameter set, gives VVAR after a 0.1 V
fine-input step at codes 0 and 15 and after the enable edge at code 15, with
the tank held at vdd. The pole from the step is 1.169 MHz in the model
against 1.160 MHz in the transistors at code 0, and 1.573 against
1.527 MHz at code 15. After the enable edge the model settles within 1 mV in
236 ns against the transistors' 250 ns.

.. image:: model_step.png

13. Open items
==============

The items below are open in this release, each with its reason. signoff/pending
lists them, and CI prints that list.

* The phase noise stretch row stays open at -85.9 dBc/Hz. The noise of the
  unit sources and of the ladder on VVAR sets the phase noise (design notes,
  section 4.8).
* The kick capacitors do not follow the array's current, so VVAR settles
  more slowly at slow and fast than the 1 mV within 500 ns that the review
  of release 3 asked for (section 7). A kick supply that follows the array's
  I * R met that aim on the schematic at every corner, but it has no layout
  yet, its model law missed model_agreement and its noise would raise the
  phase noise at code 15 (design notes, section 16).
* The supply current is 9.40 mA at typical, the specification's only
  corner for it. The supply bench gives 11.26 mA at fast on commit 9a1b3fb,
  whose circuit this release keeps, since the tail that holds the hot tank
  loss at slow grows further when hot (design notes, section 13.5).
* At fast the search trims to 5, with its midpoint about 27 MHz below
  5.60 GHz and trim 6's about 38 MHz above. On a tester, whose steady
  frequencies lie below the search's midpoints by at least the offset of
  section 5, the fast process itself trims to 6. There the model's fast set flattens
  the top codes. The transistors keep code 15's gain near the other codes',
  so the model understates it at fast and trim 6 (design notes, section
  15.1).
* At ss with bcs passives, -40 C and 1.14 V, a crossing outside the
  specification's corners, code 0's single-ended swing reaches 511.8 mV
  against the 500 mV that the project holds for the thin-oxide pair and
  varactors (design notes, section 15.10).
* The band-select state machine and its five rows are not built yet.

.. figures in the paragraph above
   open at -85.9 dBc/Hz = noise.phase_noise_dbc@typical
   is 9.40 mA at = supply.current_ma@typical
