.. ==============================================================================
.. design_notes.rst    Measurements, design failures and their fixes
.. ==============================================================================

====================
DAHLO design notes
====================

1. Scope
========

These notes keep the measurements that set the design and each design failure
with its cause and fix. Every figure names the command that made it. Runs named
``make NAME`` are the sweeps of the Makefile, which run the benches of
sweeps/sweeps.toml through ``signoff sim``. Runs named ``signoff sim`` are
single benches of signoff/dahlo.toml. All figures are at typical (tt, 1.20 V,
27 C) unless a section says otherwise. Since release 2 the core is simulated
from its extraction wherever signoff/dahlo.toml runs a bench, and a section
says where a figure comes from the schematic instead. Sections 2.2, 4.1, 4.2
and 4.4 keep the first cut's figures (commit 0c8bfad) and say so, and every
other figure was taken on commit dcd9071 unless its section names another
state.

2. Varactor and frequency plan
==============================

2.1 Choice of varactor
----------------------

An sg13_lv NMOS in inversion was tried first as the varactor. Its capacitance
rises steeply between 0.55 and 0.95 V of gate-to-channel bias, which gave a
gain ratio near 11 across the codes and left the current sources no headroom.
The design uses an sg13_lv PMOS in its own well instead, with the gate on the
tank and source, drain and well on vvar. The gate then sits above the channel
over the whole cycle, so the device moves between accumulation and depletion
and never inverts.

2.2 Large-signal capacitance
----------------------------

The capacitance that the tank sees is taken from the oscillation frequency
with vvar forced by a source, at the real swing, with the 2.9 mA tail of code
0, the buffer and the wire estimates in place (``make varactor``). The table
below gives one side of the tank, which holds 165 um2 of varactor gate and
about 0.46 pF of fixed capacitance.

.. list-table::
   :header-rows: 1

   * - vvar (V)
     - f (GHz)
     - Tank, one side (pF)
     - Differential amplitude (mV)
   * - 0.06
     - 4.832
     - 2.170
     - 639
   * - 0.10
     - 4.923
     - 2.090
     - 667
   * - 0.15
     - 5.055
     - 1.983
     - 706
   * - 0.20
     - 5.199
     - 1.874
     - 744
   * - 0.30
     - 5.508
     - 1.670
     - 816
   * - 0.40
     - 5.819
     - 1.496
     - 881
   * - 0.50
     - 6.114
     - 1.355
     - 943
   * - 0.60
     - 6.378
     - 1.246
     - 1002
   * - 0.70
     - 6.603
     - 1.162
     - 1059

Between the vvar of code 0 (0.12 V) and code 15 (0.55 V) the tank changes by
a ratio of 1.6 in large-signal terms, close to the plan's 1.73. The slope
df/dvvar stays between 2.3 and 3.1 GHz/V over 0.1 to 0.6 V, so the tuning
gain barely depends on the code and the resistor array needs little spread.
The same sweep on the first pair of 150 um2, without the buffer, put 0.425 pF
of fixed capacitance on each side, taken from a run with the varactors
removed that oscillated at 10.92 GHz.

2.3 Frequency plan
------------------

The first cut set f(code 0) at 5.00 GHz and f(code 15) at 6.22 GHz from a
cubic fit of the varactor sweep, with VVAR rising about 29 mV a code. Release
2 doubled the tail for the real tank loss (section 3.8), and the larger swing
changed the slope of frequency against VVAR, which now falls from 4.0 GHz/V
at mid-band to 2.9 GHz/V at code 0 and 3.3 GHz/V at code 15 (16-code grid at
typical, trim 4, fine input 0.2, 0.6 and 1.0 V, on the schematic). The plan
was set again from that grid. Code 0 moved up by 60 MHz, away from the flat
end of the varactor, and the VVAR of each code was read off its own curve for
equal frequency steps up to an unchanged code 15. The ladder's resistance was
then chosen so that the gain, the varactor's slope times R(code), is level
across codes, with 15 % more at code 0 tapering to 3 % more at code 4, since
the fast corner takes most gain from the low codes. After the first runs on
the extraction at fast, segment 2 grew from 10 to 550 ohm, which raises R(0)
to R(2) by a further 11 % (sections 3.11 and 3.14). The ladder can only lower R as the
code rises, so the mid-band codes, where the varactor is steepest, keep the
most gain.

The table below gives the array at trim 4 and fine input 0.6 V from ``make
dc-table`` (typical, schematic arrays), with R as the ladder's voltage over
its current.

.. list-table::
   :header-rows: 1

   * - Code
     - R (ohm)
     - I (uA)
     - VVAR (V)
   * - 0
     - 5374
     - 27.25
     - 0.1464
   * - 1
     - 4739
     - 37.94
     - 0.1798
   * - 2
     - 4309
     - 48.85
     - 0.2105
   * - 3
     - 4026
     - 59.49
     - 0.2395
   * - 4
     - 4018
     - 66.58
     - 0.2675
   * - 5
     - 4010
     - 73.47
     - 0.2946
   * - 6
     - 4002
     - 80.12
     - 0.3206
   * - 7
     - 3994
     - 86.69
     - 0.3462
   * - 8
     - 3986
     - 93.18
     - 0.3714
   * - 9
     - 3978
     - 99.64
     - 0.3963
   * - 10
     - 3970
     - 106.12
     - 0.4212
   * - 11
     - 3962
     - 112.64
     - 0.4462
   * - 12
     - 3954
     - 119.25
     - 0.4715
   * - 13
     - 3946
     - 126.01
     - 0.4972
   * - 14
     - 3938
     - 132.94
     - 0.5235
   * - 15
     - 3929
     - 140.13
     - 0.5506

Segments 3 to 14 are 10 ohm each, the least that keeps R falling, so from
code 3 up the band is set by the current alone.

3. Design failures
==================

3.1 Ripple on vvar
------------------

Cause. The varactors' charge is even in the tank voltage, so they pump about
4 mA into vvar at twice the oscillation frequency. With 2 pF on vvar the
ripple was 80 mV peak to peak, and its rectified mean moved code 0 from 5.00 to
5.24 GHz.

Fix. A PMOS decoupling capacitor of about 10 pF from vvar to vdd, in 5 um
fingers for a low channel resistance. The ripple fell to 12 mV peak to peak
and the mean moves by 8 mV. The capacitor also makes vdd - vvar hold at high
frequency. With the ladder it sets a time constant of about 50 ns.

3.2 Swing larger than planned
-----------------------------

Cause. With the planned 3.6 mA tail the differential tank swing was 0.90 V at
code 0 and 1.07 V at code 15, against the plan's 0.63 to 0.92 V, since the
tank's parallel resistance is higher than the plan's estimate. A 3.0 mA tail
still left 0.61 V of single-ended swing at typical, code 15, and 0.63 V at
fast, above the plan's 0.5 V budget.

Fix. The tail steps down with the code. It holds 100 bias units, and each of
15 groups of 3 units is switched off by one thermometer line, so the tail
runs from 2.9 mA at code 0 to 2.0 mA at code 15. The oscillation bench gives
a largest swing of 484 mV at fast, and the project row swing_stress holds it
below 500 mV at every corner.

The stepped tail costs start-up margin. With the flat 3.0 mA tail and a
1 uA kick the startup bench gave 3.7 ns at slow and -40 C. The sign-off run
on commit ffef99e, with the stepped tail and the 0.5 uA kick of section 4.4,
gives 11.5 ns there at code 15, against the 15 ns limit. At -40 C the
reference's coefficient leaves code 15 only 1.7 mA of tail, while vvar still
starts from 0 V, so the loop gain at the enable edge is small. A tail bias
with a flatter temperature coefficient than the reference's would restore
the margin and is the next step for this block.

3.3 Band too narrow
-------------------

Cause. The first arrays were sized from an older curve, and the first full
run gave 5.32 to 6.19 GHz, a ratio of 1.16 against the 1.24 needed.

Fix. The curve of section 2.2 was measured in the real circuit, and the
varactor grew from 150 to 165 um2 a side while vvar spans 0.12 to 0.55 V.

3.4 Resistor segments
---------------------

Cause. With the flat gain of section 2.2 the resistance falls little from
code 5 to code 15, and codes 9 to 15 would need segments of 0 ohm or a rising
resistance, which a shorting ladder cannot give.

Fix. Segments 9 to 14 are 10 ohm each, the least that keeps R falling. The
plan held each transmission gate to 2 % of its own segment, which for a 10 ohm
segment needs about 1.5 mm of gate width. The array instead holds the sum of
the closed gates to 2 % of R(code), which 240 um gates of 2.5 ohm meet with
1 % at code 15.

3.5 Fine span at fast
---------------------

Cause. With 77 kohm of degeneration in the fine V-I the span at fast was 1.38
steps, below the 1.5 of the band_span row, since trim raises the step there by
about 10 % and the fine current does not follow trim.

Fix. The degeneration resistors are 62 kohm, which raises the fine gain by
about 20 %. The span at fast is now 1.86 steps.

3.6 Buffer
----------

The buffer's first cut gained only 0.65, since its sink's drain capacitance sat
on the output and the divider's Miller capacitance was large. Its enable
switch was shrunk to 20 um so that it works as a cascode, and the bench's
divider load uses 200 ohm loads. The follower was widened to 48 um after its
output fell to 0.30 V at slow, which left the sink in triode, at a cost of
30 fF a side on the tank. Gating the sinks' gates for enable was rejected,
since each edge would take 0.6 pC from vbs, 15 ns of the bias block's 40 uA.
An isolated p-well under the follower was rejected, since its junction would
sit on the output.

The plan asks for 12 V/ns of falling slew into the divider. ``make
buffer-slew`` gives a differential slew of 17.2 V/ns with a 0.35 V input a
side at 5.6 GHz, with a gain of 0.71 and 1.30 mA a side. One side alone
reaches only 8.8 V/ns, since a follower's output cannot fall faster than its
input sine.

3.7 Command benches without the logic cells
-------------------------------------------

Cause. The netlist that the sign-off tool hands a command bench holds only
the listed cells, so the decoder's and the driver's kit cells were missing
and the tuning and vbias benches failed with an unknown subcircuit.

Fix. [spice] include loads the kit's standard-cell netlist for every run.
ngspice then ignores the copies of those cells in a deck's own netlist, with
a warning.

3.8 Oscillation lost with the tank loss
---------------------------------------

Cause. With the loss estimate of section 5.1 in place and the first cut's
tail of 2.9 mA at code 0, the tank's parallel resistance at code 0 fell to
about 45 % of the coil's, and ``signoff sim signoff/dahlo.toml oscillation
--corner typical`` gave 28 mV at the divider at code 0 against the 300 mV of
the oscillation_amplitude row.

Fix. The tail doubled to 5.4 mA at code 0 and 3.0 mA at code 15, 150 bias
units with 8 units a step, and its enable switch doubled with it. The supply
current at typical rose from 5.66 to about 7.9 mA, inside the 10 mA limit.

3.9 Kick capacitors on the decoder's cells
------------------------------------------

Cause. The kick capacitors of the current array were first hung on the
decoder's thermometer lines. The decoder's size-1 cells swing 0.48 pF in 5 to
8 ns, and lines of different logic depth arrive out of order, so vvar reached
its code's value only 10 ns after the enable edge.

Fix. A local inverter on the complementary line drives each capacitor, and
the capacitor grew to 0.52 pF. vvar then reaches 0.26, 0.38 and 0.51 V at
codes 5, 10 and 15 within 3 ns of the edge, against final values of 0.27,
0.41 and 0.555 V, on the schematic at typical.

3.10 Start-up of the tail reference at slow and cold
----------------------------------------------------

Cause. The Vgs / R reference of the tail first had an inverter start-up that
sensed the resistor's node. At ss and -40 C that node sits at 0.21 V, below
the sensing NMOS's threshold, so the start-up never let go and the reference
carried 256 uA instead of 20 uA.

Fix. A weak always-on NMOS of 0.15 um by 40 um leaks a fraction of a
microampere from the PMOS diode into the resistor, so the loop has no state
without current. The current then moves by 2 % across the three corners at
27 C. The project row bias_startup holds its start-up from a supply ramp.

3.11 Steps and gain at fast after the tail change
-------------------------------------------------

Cause. The doubled tail swings the tank further, and at fast the higher
supply also pushes the varactor deeper into accumulation at code 0. The
frequency steps of the low codes compressed, and the tuning bench on the
schematic at fast gave a step deviation of 24.3 % and a gain ratio of 1.70
against 20 % and 1.5.

Fix. The frequency plan was set again from a 16-code grid at typical (section
2.3). The VVAR steps now shrink from 34 mV at code 0 to 26 mV at code 15, so
that the frequency steps are equal, and the ladder gives codes 0 to 5 more
gain than typical needs, since fast takes most from the low codes. On the
extraction at fast the deviation fell to 8.2 % and the gain ratio to 1.52.
Segment 2 then grew from 10 to 286 ohm, which raises R(0) to R(2) by 5.4 %,
since segment 0 cannot grow in its slice of the drawn ladder, and the sign-off
run on the extraction at fast gave a gain ratio of 1.447.

3.12 Extracted netlist too slow
-------------------------------

Cause. Magic extracts every finger as a device of its own, about 1,040 PSP
instances against 250 in the schematic. One 25 ns transient then took 6 min
34 s against 1.5 min, which would have pushed CI past its two hours.

Fix. ``make extract`` joins the parallel fingers off the tank into
multi-finger devices with the junction areas summed on their nets, and keeps
every capacitor (layout/merge_fingers.py). The sign-off configurations name
the merged netlist as their extraction. A first merge that also joined the
varactor's fingers gave 6.537 GHz at code 15 against Magic's 6.226 GHz,
since the kit's cards divide the outer fringe capacitance by ng and the
varactor is drawn as 33 separate fingers a side. Devices on tankp and tankn
therefore stay as drawn. The merged netlist gives 6.229 GHz and 391 mV in
2 min 26 s, against Magic's 6.226 GHz and 393 mV.

3.13 Operating point of the start-up bench
------------------------------------------

Cause. The bias_startup bench ramps iref with the supply, so its operating
point at time zero had no iref. Once the tail took part of its current from
iref, the bench compared the transient's 13.2 uA with an operating point of
6.9 uA and failed, although the reference had started.

Fix. The bench takes its operating point with the full reference and ramps
iref only in the transient. The reference's own start-up was made firmer at
the same time, with an inverter that senses the copy device's gate, about
0.8 V when running at every corner, in place of the weak leak of section 3.10.

3.14 Amplitude at fast with the Vgs / R tail
--------------------------------------------

Cause. The first sign-off run of both configurations on the extraction gave
285.8 mV at the divider at fast, code 0, against the 300 mV of
oscillation_amplitude and core_oscillation (``signoff run
signoff/dahlo_core.toml`` on the working tree between commits fa93b76 and
dcd9071). At 125 C the tail on Vgs / R alone ran 10 % below its 27 C value,
and code 0 has the lossiest tank.

Fix. The tail now takes 15 of its 40 uA from iref and 25 uA from Vgs / R,
about +125 ppm/K, which raises it by about 12 % at 125 C and lowers it by
about 7 % at -40 C against the Vgs / R tail. The larger swing at fast costs
code 0 some varactor slope, so segment 2 grew again, from 286 to 550 ohm, and
the units 1 to 3 were resized to hold VVAR(0) to VVAR(3).

3.15 Characterisation deck of the model
---------------------------------------

The first runs of the model bench's block deck printed no conductance or
capacitance for vvar and then stopped on the trim loop. Three ngspice
behaviours caused it. ``ac lin 2 1e3 1e6`` ran a single point, so the deck
runs one .ac a frequency. A vector made with ``let`` while an analysis's plot
is current is lost at the next analysis, so the loops count with ``foreach``
or with vectors made before the first analysis. ngspice quotes an echoed
vector, so the bench's reader accepts a quoted line.

3.16 Fine-path pole of the model at every code
----------------------------------------------

The first run of the model's pole deck at all 16 codes printed no pole and
stopped the bench after 25 minutes. The deck set the fine input's .ac
magnitude once before its loop, and each ``reset`` in the loop reloaded the
circuit with a magnitude of 0. The deck now sets it after every ``reset``, and
a new deck is first run alone on a saved run folder before a bench run.

3.17 Swing charge drawn from the tank
-------------------------------------

The first form of the model's swing charge on vvar took the charge from the
tank's common mode. The tank's common mode holds only c_common and the wiring,
so at start-up the charge stepped it by 70 mV, vvar ran to -8 V and the tank
to 2.2 V. The charge is now drawn from vdd, where the coil's centre tap
returns it in the circuit.

3.18 Gate leakage on vbp hidden by the block deck
-------------------------------------------------

The block deck buffered vbp to the core with a B source, so that one run could
turn the array off. The model then carried 0.3 % more array current than the
transistors in the bench (vvar 1.7 mV high at code 15), since in the macro the
gate leakage of the array's PMOS sources flows through the bias filter's
8 Mohm and lifts vbp by 0.41 mV. The core now loads vbp through a 1 mohm
resistor, which the off run opens, and vvar of the block deck matches the
bench's operating point within 0.01 mV at codes 0 and 15.

3.19 Planted slip in the drawn core
-----------------------------------

A planted slip in the core's layout script (a wider unit source, a longer or
larger vvar decoupling) fails LVS or shorts nets in ``make extract``, because
the script places its rows from fixed pitches. A slip that keeps the layout
and its schematic in step cannot be typed into one number there, so the
planted circuit slip that the model bench catches sits in the schematic bias
(section 9.5).

3.20 Second stable state of the tail reference
----------------------------------------------

With the sign-off benches moved onto the static-line top (section 10.2), the
tuning bench at fast chose trim code 7 where release 3 had chosen 6. The
operating point of the run at trim 6, code 15 (ff, 27 C, 1.20 V) had landed
in a second state of the tail reference: the start-up inverter sensed
sense_d, the copy's gate, which sat at 67 mV with start at 1.19 V, so that
the start-up switch kept pouring the PMOS diode's current into the rppd. vbn
sat at 0.425 V against 0.400 V, the supply drew 6.88 mA against 6.10 mA, and
code 15 ran 0.93 % low at 6.210 GHz against 6.268 GHz. ngspice's own solver
had found the first state and KLU the second, so both are solutions, and a
part could power up in either. With a 1 kohm pull holding start high and
sense_d low for 1 us, the reference stayed in that state at typical (tail
unit 14.9 uA against 13.1 uA) and left it at slow and fast.

The inverter now senses sense_g, the rppd's own voltage. That is the sense
device's Vgs, and the inverter's NMOS has the sense device's W/L, so it
carries about 10 uA against the pull-up's 0.2 uA whenever the loop carries
current, in either state. An operating point begun from the second state with
.nodeset now lands in the first, at the same vbn within 0.1 uV, and start sits
at 6 mV against 1.4 mV before. The bias_startup bench gained the 1 us hold
and its release, and the project row bias_restart holds the reference to
return within 10 us at every corner. The old inverter fails that row at
typical (``signoff sim signoff/dahlo.toml bias_startup`` with the inverter of
commit 6019e18), and the new one returns within 0.03 us at every corner.

3.21 Sign-off run over its time
-------------------------------

The clean-clone run of release 3 took 132 min on 8 cores against the 120 min
after which a run does not land. Each extracted transient took about 2.5 CPU
minutes, of which the decoder's cells took more than a third, and the tuning
bench's trim search, the carrier model's 36 s runs and the planted bias
fault's rerun of the whole model bench used most of the run. Section 10 gives
the cost of one transient, the cuts and the run that now measures them.

3.22 A figure line split by ngspice's notes
-------------------------------------------

Cause. The model bench's characterisation at ss, 27 C and 1.20 V failed with
a missing fine_vvar entry at code 15 (``signoff sim signoff/dahlo.toml
model_curve --corner slow`` on commit 11611bf). ngspice buffers its output
but not its notes, and both went to one file, so a note of gmin stepping
from the next analysis landed in the middle of the long echoed line.

Fix. dahlo/deck.py writes ngspice's output to NAME.log and its notes to
NAME.err, and reads both for the failure patterns.

3.23 Extraction that never finished
-----------------------------------

Cause. With unit 6 of the current array drawn as one finger of 5.7 um, the
units' row grew taller than the row's neighbours allowed, and Magic's
ext2spice ran for 11 min on the flattened core without finishing.

Fix. A unit wider than 4.8 um is drawn with two fingers, and the row keeps
its height (section 14.4).

4. Measurements for the plan
============================

4.1 Drift against supply and temperature
----------------------------------------

The drift of the band edges was measured with a flat reference current, at
trim 4 and fine input 0.6 V (``make drift``). The table below gives the
frequency of codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - f(code 0) (GHz)
     - f(code 15) (GHz)
   * - 1.14
     - 27
     - 5.154
     - 6.548
   * - 1.20
     - 27
     - 4.998
     - 6.391
   * - 1.26
     - 27
     - 4.863
     - 6.220
   * - 1.20
     - -40
     - 5.082
     - 6.531
   * - 1.20
     - 125
     - 4.912
     - 6.187

The supply moves both edges by about 2.5 GHz/V. The temperature moves code 0
by about -1.0 MHz/K and code 15 by about -2.1 MHz/K. A reference current
with a coefficient a raises vvar by a per kelvin, which moves code k by
K(k) * VVAR(k) * a. With K near 2.5 GHz/V, cancelling the drift of code 0
needs about +3100 ppm/K and that of code 15 about +1500 ppm/K. The reference
is set at +2000 ppm/K, between the two, which helps the low edge when cold
and the high edge when hot, the two edges that the corners squeeze. The
benches model it as I = 20 uA * (1 + 0.002 * (T - 27 C)).

4.2 Trim
--------

Trim scales the array's current and so vvar. Since vvar is small at code 0,
trim moves code 0 much less than code 15. From trim 0 to trim 7 the tuning
bench's search saw code 15 rise by about 750 MHz and code 0 by about 180 MHz.
Trim therefore centres the band and also changes its width.

4.3 VVAR settling
-----------------

``make settling`` runs vvar at typical after the enable edge and after band
code changes made while enabled, each given 2 us, with the tail's gate held
at vss so that the long run can take long steps (the oscillation's ripple on
vvar is therefore left out). The table below gives the time for vvar to stay
within 1 mV of its final value, on commit dcd9071 with the core from its
extraction.

.. list-table::
   :header-rows: 1

   * - Event
     - Within 1 mV (ns)
     - Final vvar (V)
     - Overshoot (mV)
   * - en rises at code 0
     - 0
     - 0.1469
     - 0.5
   * - code 0 to 15
     - 251
     - 0.5499
     - 23.1
   * - code 15 to 0
     - 397
     - 0.1469
     - 21.8
   * - en rises at code 15
     - 252
     - 0.5499
     - 23.2

Every event meets the 1 us target, against 2.6 us at code 15 in the first cut.
Since every unit source conducts always, the code change no longer kicks vbp.
What remains is the kick capacitors' overshoot. They were sized for the first
plan's step, and the new plan's VVAR(0) of 0.147 V shrank the step from code 0
to 15 to 403 mV against a kick of about 423 mV, and vvar then recovers with
the ladder's time constant of about 100 ns. On the earlier array, whose kick
matched the step, the same events settled in 3, 108 and 14 ns, so capacitors
about 5 % smaller would restore that.

4.4 Start-up kick
-----------------

``make kick`` integrates the tank's differential noise from 0.1 to 100 GHz
with en low, which gives 58 uV rms. The benches' kick of 0.5 uA for about
110 ps moves the tank by about 70 uV, near one rms of that noise.

4.5 Wall time of the benches
----------------------------

The first cut's benches ran on the schematic, where one 25 ns transient took
about 1.5 min and the whole ``signoff run signoff/dahlo.toml`` at three
corners took 15 min 52 s. With the core from its extraction, one transient
takes 2 min 26 s alone on the merged netlist and 6 min 34 s on Magic's own
(section 3.12), and up to 8 min when every core is busy, which is why the
decks that run their transients in series have an hour each.

The table below gives the steps of ``.ci/run`` on a clean clone of commit
f1781ab on this 8-core machine, with a few of the project's own sweeps
running beside it at low priority. That run exited 1, since signoff/dahlo.toml
ended SIGNOFF FAIL on gain_ratio at slow before the row was listed in
signoff/pending, and signoff/dahlo_core.toml ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - Environment, decoder netlist, 205 tests, layout, extraction and rules
     - 79 s
   * - ``signoff run signoff/dahlo.toml``, three corners
     - 43 min 6 s
   * - ``signoff run signoff/dahlo_core.toml``, with its two planted faults
     - 28 min 38 s
   * - Whole run
     - 73 min 4 s

The second table gives the same steps on a clean clone of commit d8b65c1,
which added the model bench (typical only, since only model_agreement uses it),
the decoder's bench and flow, and the decoder's planted fault. That run
exited 0, with signoff/dahlo.toml SIGNOFF OPEN and signoff/dahlo_core.toml
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - Environment, decoder netlist, 316 tests, layout, extraction and rules
     - 58 s
   * - ``signoff run signoff/dahlo.toml``, three corners
     - 43 min 5 s
   * - ``signoff run signoff/dahlo_core.toml``, with its two planted faults
     - 11 min 6 s
   * - Whole run
     - 55 min 9 s

The third table gives the same steps on a clean clone of commit d848e51,
where the model bench runs at every corner and its planted fault reruns it at
typical. That run exited 0, with the same verdicts.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - Environment, decoder netlist, 376 tests, layout, extraction and rules
     - 2 min 10 s
   * - ``signoff run signoff/dahlo.toml``, three corners, with its two planted faults
     - 98 min 0 s
   * - ``signoff run signoff/dahlo_core.toml``, with its two planted faults
     - 13 min 6 s
   * - Whole run
     - 113 min 16 s

The fourth table gives the same steps on a clean clone of commit 38b44f4,
which changed only how the tuning bench and the model runs take a window's
mean. That run exited 0 with the same verdicts, and it gave the same figure
in every row, the same model figures at every corner and the same
doc/model_curve.png, byte for byte.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - Environment, decoder netlist, 376 tests, layout, extraction and rules
     - 2 min 3 s
   * - ``signoff run signoff/dahlo.toml``, three corners, with its two planted faults
     - 115 min 24 s
   * - ``signoff run signoff/dahlo_core.toml``, with its two planted faults
     - 14 min 33 s
   * - Whole run
     - 132 min 0 s

In the first two runs the tuning bench set the length of the first
configuration. Its 22 to 25 transients a corner run on three workers each,
and the trim search waits on its own answers. In the third and fourth the model
bench sets it, since its three corners share the machine with the other
benches, and the faults took 28 min 37 s and 33 min 23 s, nearly all of it
the planted base-mirror fault's run of the model bench at typical.

Section 10 gives the cuts that brought the run of commit 1d025c8 to
20 min 37 s and 136 CPU-minutes, with the time of each bench.

4.6 Supply pushing
------------------

The supply moves vdd - vvar almost one for one, because the coil's tap and the
varactors' gates sit at vdd while vvar is referred to vss. ``make pushing``
measures the static pushing from transients at 1.14, 1.20 and 1.26 V, and the
pushing against ripple frequency from an .ac run of vdd to vdd - vvar times
the varactor's slope. The figures below come from that target run on commit
fa93b76 with the core from its extraction, before the last change of the
ladder's low segments and of the tail's reference. The table below gives them
at codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - Frequency at 1.14, 1.20 and 1.26 V (GHz)
     - 5.038, 4.891, 4.770
     - 6.387, 6.229, 6.052
   * - Static pushing (MHz/V)
     - -2232
     - -2792
   * - Pushing at 10 kHz (MHz/V)
     - 2470
     - 2571
   * - Pushing at 100 kHz (MHz/V)
     - 2458
     - 2542
   * - Pushing at 1 MHz (MHz/V)
     - 2066
     - 2276
   * - Pushing at 10 MHz (MHz/V)
     - 969
     - 500

From 1 kHz to 100 kHz, 86 to 93 % of a supply movement appears across the
varactor, since vvar is referred to vss while the tank sits at vdd. The
estimate against frequency leaves out the supply's pull on the tank's other
capacitances, on the swing and on the tail current, and the noise on the
supplies of the drivers, the reference and the fine input. A supply noise of
1 nV/sqrt(Hz) at 1 MHz gives about 2.1 to 2.3 Hz/sqrt(Hz) of frequency noise.
The datasheet of the next release derives the supply noise that the macro
needs from these figures.

4.7 Fine path
-------------

``make fine-path`` runs an .ac sweep from the fine input, behind the bench's
1 kohm and 2 pF, to vvar at every code with the oscillator held still. The
table below gives the low-frequency gain and the -3 dB frequency. The gain is
negative, since a rising fine input takes current out of the ladder. The pole
is set by R(code) against vvar's capacitance, 21 to 23 pF with the kick
capacitors, and stays above 1 MHz at every code.

.. list-table::
   :header-rows: 1

   * - Code
     - Gain (mV/V)
     - Pole (MHz)
   * - 0
     - -118.0
     - 1.25
   * - 1
     - -107.0
     - 1.41
   * - 2
     - -99.9
     - 1.55
   * - 3
     - -89.2
     - 1.76
   * - 4
     - -90.3
     - 1.78
   * - 5
     - -91.2
     - 1.80
   * - 6
     - -92.2
     - 1.81
   * - 7
     - -93.0
     - 1.83
   * - 8
     - -93.9
     - 1.84
   * - 9
     - -94.7
     - 1.86
   * - 10
     - -95.4
     - 1.88
   * - 11
     - -96.1
     - 1.90
   * - 12
     - -96.8
     - 1.91
   * - 13
     - -97.4
     - 1.93
   * - 14
     - -97.9
     - 1.96
   * - 15
     - -98.3
     - 1.98

4.8 VVAR noise budget
---------------------

``make noise-budget`` runs .noise on vvar at codes 0, 7 and 15 with the
oscillator held still, on the schematic (the extraction renumbers the
devices that the budget groups by name), and groups each device's
contribution at 1 MHz. The table below gives the largest groups in nV/sqrt(Hz)
with their share of the power.

.. list-table::
   :header-rows: 1

   * - Group
     - Code 0
     - Code 7
     - Code 15
   * - Base source
     - 12.3 (48 %)
     - 9.8 (20 %)
     - 9.7 (13 %)
   * - Unit sources
     - 0.1 (0 %)
     - 14.7 (45 %)
     - 19.9 (56 %)
   * - Fine V-I
     - 10.5 (35 %)
     - 9.9 (21 %)
     - 11.2 (18 %)
   * - Resistor ladder
     - 7.3 (17 %)
     - 7.0 (10 %)
     - 7.0 (7 %)
   * - vbp filter resistor
     - 1.6 (1 %)
     - 4.2 (4 %)
     - 6.7 (6 %)
   * - Total
     - 17.8
     - 21.8
     - 26.6

The first cut had 21.9, 37.2 and 57.0 nV/sqrt(Hz), more than half of it
through vbp. The filter's corner at about 2 kHz took that part down to the
filter resistor's own residue, and the rest is the sources' channel noise and
the ladder's thermal noise. Both are tied to the design's voltages. A unit's
noise current over its current falls only with a larger overdrive, which the
0.25 V of headroom at fast and 1.14 V does not leave, and the ladder's
4kTR is that of the resistance that sets the gain. The stretch row needs
2.3 nV/sqrt(Hz), so it stays open with this budget.

5. Release 2 repairs
====================

5.1 Tank loss estimate
----------------------

The kit's lv MOS cards have no gate or well resistance in the mode that the
design uses, and the extraction is capacitance only, so the tank's series
loss is estimated from the drawn geometry and added in dahlo_vco, outside the
drawn core. The varactor is a PMOS in its own well that never inverts, so its
charge flows between the accumulation layer under the gate and the n-well
ties through the well. Each side is drawn as 33 fingers of 5 um by 1 um, each
finger with an n-well tie on both sides and its gate contacted at both ends.

The table below gives the parts of the estimate for one side.

.. list-table::
   :header-rows: 1

   * - Part
     - Geometry
     - Sheet resistance
     - Resistance (ohm)
   * - Gate poly
     - 5 um fingers of 1 um, contacted at both ends, 33 in parallel
     - 7 ohm/sq, salicided poly (process specification, Rsil)
     - 0.09
   * - n-well path
     - L/6 under the gate, the 0.34 um S/D strip and the 0.21 um gap to the
       tie, 0.72 um, to ties on both sides of 165 um of gate
     - 1 kohm/sq, the kit's rf card's well term of 1 kohm.um per finger width
     - 2.18
   * - vvar straps
     - Metal straps between the varactor banks, from the drawn layout
     - metal
     - 0.10
   * - Total, varactor branch
     -
     -
     - 2.37
   * - Tank wiring in series with the coil
     - 0.13 ohm of the core's TopMetal spines and bars and 0.11 ohm from the
       core to the coil
     - 11 and 18 mohm/sq
     - 0.24

The process specification gives no sheet resistance for the n-well, so the
figure is taken from the kit's own rf model card, whose well resistance is
1 kohm.um divided by the finger width. The accumulation layer in parallel
with the well is left out, so the estimate errs towards more loss. The
varactor's series resistance acts on the tank as a parallel conductance of
w^2 * Cv^2 * Rs on each side. With Cv and f taken against vvar from the
large-signal table of section 2.2, the varactor's Q is 8.4 at code 0 and 12.8
at code 15. The coil's Q is 10.7 at code 0's 5.0 GHz, so at code 0 the tank's
Q falls from 10.7 to 4.7 and its parallel resistance by the same factor.

5.2 Start-up
------------

The first cut started in 11.5 ns at slow and -40 C and 6.93 ns at 125 C
without any tank loss (``signoff sim signoff/dahlo.toml startup --corner
slow`` on commit 0c8bfad). Three changes address it. The arrays stay biased
while en is low, with the decoder holding code 0, so vvar sits at VVAR(0)
when en rises. A 0.52 pF capacitor on each thermometer line, driven by a local
inverter, then kicks vvar by one code step for each line that rises (section
3.9), and the same capacitors move vvar after a code change. The tail doubled
for the loss and takes a reference of its own (section 5.4). With the loss
estimate in place, the startup row gives 2.66 ns at -40 C and 3.63 ns at
125 C, both at slow and 1.14 V on the extraction (``.ci/run`` on a clean clone
of commit f1781ab), against the target of 12 ns and the limit of 15 ns.

5.3 Tank peak
-------------

The lv devices on the tank take at most 1.6 V, and the tank's highest point
is its upward peak about vdd. The project rows tank_peak_oscillation and
tank_peak_tuning hold the highest tank voltage over every oscillation run and
every tuning run, the trim search's included, at every corner. The same
sign-off run gives 1.506 V over the oscillation runs and 1.551 V over the
tuning runs, both at fast, against 1.609 V in the first cut. The single-ended
swing of the swing_stress row is 360 mV at most.

5.4 Tail reference
------------------

The first cut's tail followed iref, +2000 ppm/K, so it was 13 % short at
-40 C and 20 % over at 125 C. The tail now takes 25 of its 40 uA from a Vgs / R
reference in dahlo_bias (a sense NMOS whose Vgs a follower copies onto a
42 kohm rppd, with a PMOS mirror closing the loop) and 15 uA from iref, about
+125 ppm/K overall. The reference is self-biased, so an inverter that senses
the follower's gate holds a start-up switch on until the loop carries current
(section 3.13). The project row bias_startup holds the time from the end of a
1 us supply ramp until a tail unit stays within 5 % of its DC current. It is
0 us at every corner in the same sign-off run: the tail unit is within 5 % of
its DC current by the end of the ramp.

6. Layout of the core
=====================

dahlo_core is drawn by layout/dahlo_core.py with the kit's PCells and built
by ``make layout`` into build/gds/dahlo_core.gds. The cell measures 270.9 um
by 80.1 um, 21,690 um2. The varactor banks sit on the tank's axis at the top
left with the centre capacitor between them, the pair, enable switch and
tail below them, and the current array, its kick capacitors and the ladder to
the right. The picture below is drawn by ``make layout-png``.

.. image:: dahlo_core_layout.png

The cell follows the matching plan. The pair is interdigitated in alternating
units with dummies at both ends, and is symmetric under a half turn rather
than a mirror, since a mirrored pair put both drain buses on one side and
added about 22 fF between tankp and tankn. The varactors are mirrored about
the axis, 33 fingers a side in three rows with an n-well tie beside every
finger. The unit sources form one row with dummies at both ends, and the
ladder's segments lie in one row in one orientation with dummies at both
ends, each beside its transmission gate. Substrate-tie rings surround the
pair, the tail and the ladder. The tank runs on TopMetal2 spines 3.0 um wide
and TopMetal1 bars 1.9 um wide, sized from the process specification's
16 mA/um and 15 mA/um for the tank's 15 mA peak.

The capacitance-only extraction (``make extract``, signoff's Magic deck)
holds 2,521 fF of wiring capacitance. The table below gives the nets that set
the band and the vvar node.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Largest part
   * - tankp
     - 96.1
     - 65.4 fF to vvar, from the varactor's gate heads and S/D strips
   * - tankn
     - 100.0
     - 68.0 fF to vvar
   * - vvar
     - 567.6
     - 206 fF to vdd
   * - vbp
     - 29.5
     - 13.4 fF to vss

The extraction lowers code 15 by about 4 % and code 0 by about 2.4 % against
the schematic, and trim then moves up by one or two codes to recentre the
band. DRC, LVS and the project's own rules (``layout/rules.py``, LU.b and the
wide-line spacing) are clean on the built GDS.

7. Crossings
============

``make crossings`` (sweeps/crossings.sh) runs each block's shortest bench
once at the crossings that the specification's ranges allow: the oscillation
bench for the whole VCO, headroom for the current array, and bias_dc for the
bias. It ran on the working tree between commits fa93b76 and dcd9071, with the
core from its extraction, before the tail took part of its current from iref.
The table below gives the oscillation and headroom figures, with frequency
and amplitude at codes 0, 8 and 15.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f (GHz)
     - Amplitude (mV)
     - Tank peak (V)
     - Smallest Vsd (V)
   * - ss, 125 C, 1.14 V
     - 5.064, 5.975, 6.576
     - 308.8, 387.3, 397.1
     - 1.414
     - 0.247, missed
   * - ff, -40 C, 1.26 V
     - 4.701, 5.231, 5.784
     - 375.1, 374.0, 355.1
     - 1.496
     - 0.609
   * - ff, 125 C, 1.14 V
     - 4.885, 5.650, 6.280
     - 284.6, missed, 338.5, 343.2
     - 1.370
     - 0.355
   * - ss with bcs passives, -40 C, 1.14 V
     - 5.162, 5.744, 6.236
     - 433.2, 432.0, 416.3
     - 1.410
     - 0.423
   * - ff with wcs passives, 125 C, 1.26 V
     - 4.731, 5.543, 6.247
     - 356.8, 426.0, 435.1
     - 1.537
     - 0.326

The headroom run at ff with wcs passives stopped the first time, because the
current array changed during the run, and its figure comes from a rerun on
commit dcd9071. bias_dc worked at every crossing, with a largest trim-scale
error of 0.81 % and trim scales of 0.695 to 0.698 at code 0 and 1.225 to 1.228
at code 7.

Two cases miss. The amplitude at ff, 125 C and 1.14 V is the case of section
3.14, which the tail's share of iref addresses. On the circuit of commit
f1781ab it gives 351.9, 395.6 and 395.3 mV at codes 0, 8 and 15 (``signoff sim
signoff/dahlo.toml oscillation --corner fast --at vdd=1.14``). The headroom at ss,
125 C and 1.14 V is 0.245 V on commit dcd9071 (``signoff sim
signoff/dahlo.toml headroom --corner slow --at temp=125``) against the 0.25 V
of the project row source_headroom, which holds the case at ff. The point is
code 15 at trim 7 and fine input 0.2 V, where vvar reaches 0.86 V. It is
listed in signoff/pending as crossing_headroom_ss_hot.

8. Decoder bench and flow
=========================

8.1 Self-checking bench
-----------------------

benches/decoder_bench.py synthesises the decoder afresh with rtl/synth.tcl
into its run folder and runs Icarus twice, once on the RTL and once on the
gate netlist with the kit's cell models. The bench (benches/decoder_tb.sv)
compares all 30 outputs against a reference model written apart from the RTL
(benches/decoder_reference.sv), which builds the lines with a shift. It first
holds en low from time zero with unknown code inputs and counts every output
that is not a known level, then checks every ordered pair of the 32 code and
en states, 992 transitions and 1984 checks. On the tree of commit e50fc40 it
gave 0 failures and 0 unknown outputs in both views, and the planted fault of
tests/faults/decoder_compare_off_by_one.patch, applied to a copy, gave 3720
failures (1860 in each view).

8.2 Flow
--------

flow/decoder_flow.py runs the kit's stock OpenROAD flow on the netlist of
rtl/synth.tcl (SYNTH_NETLIST_FILES), after checking that this netlist types
out the same SPICE as spice/dahlo_decoder.sp, so that ngspice and the flow use
the same synthesis. The flow repairs both corners (the kit's slow 1.08 V,
125 C and fast 1.32 V, -40 C Liberty, the nearest to the macro's supply
range) with a 5 % derate. The constraints in flow/decoder.sdc take a 25 ns
clock of a 40 MHz reference as the band-select machine's, 2 ns of input
delay, half the period for the arrays' settling, and 0.30 pF on each therm
line and 0.12 pF on each therm_b line for the array switches' gates and
wiring. On the tree of commit e50fc40 the routed decoder had no routing
violation, a worst slack of 0.802 ns at slow (hold) and 0.327 ns at fast
(hold), and setup slacks of 8.56 and 9.68 ns. The flow took 47 to 52 s on
2 cores. The flow adds 40 buffers that the netlist simulated by ngspice does
not hold.

9. Model
========

9.1 Characterisation and fit
----------------------------

benches/model.py characterises the extracted core with the schematic bias and
buffer at its corner, with the thermometer lines driven from static levels,
fits the parameters of model/dahlo_vco.va (dahlo/model_fit.py) and writes the
model card dahlo_vco_CORNER.sp into its run folder. It serves two benches,
each of which fits the model at its corner, since benches share no results.
The model bench compares the fit with the transistors (section 9.2), and the
model_curve bench runs the 16-code curve below. The VVAR law comes from an operating point and .ac runs at 1 kHz
and 1 MHz at every code, the fine law from a vfine sweep at codes 0 and 15,
the fine current alone from a run with the array sources off, and the trim
law from all 8 trim codes at codes 0 and 15. The coupling and kick capacitors
come from .ac runs of one kit MIM capacitor of each size. The tank
capacitance comes from 7 oscillating transients of 12 ns with VVAR held by a
source, measured over their last 6 ns,
as the capacitance a side that resonates with the tank network
(spice/dahlo_tank.sp, by .ac) at each measured frequency. The same held runs
give the charge that the swing moves onto VVAR, from the held source's
current. Two corrections follow, each from the model's own frequency and
amplitude at the held points. The first scales the capacitance by the square
of the frequency ratio, and the second scales the pair's drive by the
amplitude ratio.

The model_curve bench then chooses the trim from the model with the search of
dahlo/trim.py, runs all 16 codes at fine input 0.2, 0.6 and 1.0 V at that trim
and writes them to curve.csv. The model trims at its corner's own supply and
temperature, since a card holds its devices at that temperature, while
production trims at 27 C and 1.20 V. Only the typical corner's trim is
therefore the production procedure, and the model_trim_range row judges that
corner alone.

9.2 Agreement
-------------

The model_agreement row compares the model with the transistors at codes 0, 5,
10 and 15 at fine input 0.2, 0.6 and 1.0 V, trim 4, typical. Three attempts
are recorded.

1. The first fit gave 0.204 % at code 0 and fine input 1.0 V (clean-clone run
   of commit d8b65c1). Its fine law was one cubic for every code, which left
   VVAR up to 4.6 mV off at the ends of the fine range, and its iref pin left
   out the bench's 10 Mohm leak, which gave 0.36 % more array current than the
   transistors.
2. The second fit counted the leak and let the fine law's terms grow with
   VVAR. The DC of VVAR came within 0.15 mV of the block deck at codes 0 and
   15, but the errors ran from -0.264 to +0.030 % (``signoff sim
   signoff/dahlo.toml model --corner typical`` on the tree after commit
   d8b65c1).
3. VVAR was then recorded in six of the transistor runs. In the free-running
   oscillator it sat 1.7 to 3.1 mV above its operating point, because the
   varactors' mean charge on VVAR moves with the swing, and it carried a
   ripple of 4 to 7 mV at twice the oscillation frequency that falls as
   vd\ :sup:`2` rises. The held runs give both as charge per unit of
   vd\ :sup:`2`, 0.25 to 0.59 pF for the mean and -0.10 to -0.22 pF within the
   cycle. The model now moves a low-passed mean charge and an in-cycle charge
   onto VVAR (section 3.17), loads vbp as the macro
   does (section 3.18), and matches its amplitude to the held runs by the
   pair's drive. The largest error fell to 0.141 %, with errors from -0.135
   to +0.141 % (``signoff sim signoff/dahlo.toml model --corner typical -j 1
   --out build/sweeps/model_typical`` on the tree of this release).

With the held runs cut from 15 ns to 12 ns for the run's CPU budget (section
10.2), the largest error is 0.150 %, with errors from -0.137 to +0.150 %, in
the clean-clone run of commit 1d025c8.

The in-cycle charge alone moved the errors by about 0.04 %. A model that
injected the mean charge within the cycle, with the wrong phase of ripple,
gave up to 0.38 %, and the amplitude match costs about 0.03 %, which the
model keeps so that its swing and supply figures stay close to the
transistors'.

9.3 Step response
-----------------

``make model-step`` runs a 0.1 V fine-input step at codes 0 and 15 and an
enable edge at code 15 with the tank held at vdd, for the model and for the
transistors, with the typical card of model/params/. The fine-path pole from
the step is 1.222 MHz in the model against 1.213 MHz in the transistors at
code 0, and 1.936 against 1.868 MHz at code 15. With the kick capacitors in
the model, VVAR settles within 1 mV of its final value 234 ns after the enable
edge against 252 ns for the transistors (488 ns before the kick capacitors
were modelled). The model's 1.6 us transient took 8.1 to 9.1 s against 23.8
to 27.4 s for the transistors on a loaded machine, on the tree of this
release. doc/model_step.png is that run's plot.

9.4 Parameter sets
------------------

``make model-params`` runs the model_curve bench at typical, slow and fast
and copies each run's card into model/params/. The cards now committed were
copied from the model_curve bench of the clean-clone run of commit 1d025c8,
the first with the 12 ns held runs. The step response of section 9.3 and
doc/model_step.png came from the cards of release 3 and the model that read
the thermometer lines, and ``make model-step`` was not run again with these
cards.

9.5 Planted circuit slip
------------------------

tests/faults/base_mirror_length.patch types the bias mirror's base units as
4 um long for 8 um. Their current doubles, so at typical even trim code 0
leaves the array about 40 % above the current that the target needs, and the
model's trim search ends at code 0. The model_trim_range row must fail. A
signoff sim run of the model bench at fast on a patched copy ran through and
fitted 19.2 base units against 8.6, which confirmed the slip's size. In the
sign-off runs of ``.ci/run`` on clean clones of commits d848e51 and 38b44f4
the patched copy's model trimmed to code 0 at typical, 109.7 MHz above the
target, and the row failed. Since commit 1d025c8 the fault reruns the
model_curve bench at typical, which holds no free-running transistor
transient, and in that commit's clean-clone run it trimmed to code 0,
109.6 MHz above the target.

10. CPU budget of the sign-off run
==================================

10.1 Cost of one transient
--------------------------

One extracted transient of the tuning deck (code 8, trim 4, fine input 0.6 V,
typical, 25 ns) takes 12,531 time points, since the 2 ps step caps the
timestep, so its cost is the evaluation of the deck's devices at each point.
The table below gives the CPU time of that deck with one part changed in a
scratch copy at a time. The first seven decks ran at once on this 8-core
machine, the divider's pair ran at once beside other runs, and the last two
rows each ran alone. Each time is the user and system time of
``/usr/bin/time ngspice -b run.sp``, and each frequency comes from
dahlo/measure.py over the last 8 ns.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU (s)
     - Against the deck of release 3
     - Frequency change
   * - As release 3 ran it (macro top, tank fingers as drawn, ngspice's own solver)
     - 153.4
     -
     -
   * - Decoder's 39 cells replaced by static lines
     - 93.7
     - -39 %
     - -0.0041 %
   * - Tank fingers joined by m
     - 118.3
     - -23 %
     - 0.0000 %
   * - Extraction's 1,553 capacitors left out (share only)
     - 127.0
     - -17 %
     - +3.43 %
   * - reltol 1e-3 in place of 1e-4
     - 153.2
     - 0 %
     - -0.0006 %
   * - KLU in place of ngspice's own solver
     - stopped after 393 s
     -
     -
   * - Static lines, fingers joined and KLU
     - 56.7
     - -63 %
     - -0.0041 %
   * - Divider load replaced by its input capacitance and bias resistors (share only)
     - 161.9 against 167.7
     - -3 %
     -
   * - As release 3 ran it, alone
     - 148.6
     -
     -
   * - Static lines, fingers joined and KLU, alone
     - 53.5
     - -64 %
     -

The decoder's cells cost more than a third of the transient and the tank's
130 separate fingers nearly a quarter. The extraction's capacitors cost a
sixth, but leaving them out moves the frequency by 3.4 %, so they stay. The
timestep control costs nothing measurable: reltol 1e-3 ran the same 12,531
points in the same time. KLU ran more than twice as slow as ngspice's own
solver with the decoder's cells in the deck and was stopped, but it takes a
sixth off the deck without them.

10.2 Cuts
---------

The cuts below bring the run within its budget. None changes the timestep,
the tolerances or a row's corners.

1. Every run whose band code never changes and whose en is high from its
   operating point on uses benches/dahlo_vco_static.sp, where kit inverters
   from static levels drive the thermometer lines (benches/static_lines.sp)
   and KLU solves the deck. These are the tuning, oscillation, supply, noise
   (transients), headroom, model, model_curve and core_oscillation benches.
   The startup bench, with its enable edge, keeps the decoder, and so do the
   vbias bench, whose operating points cost little, and the noise bench's
   .noise deck, which fails with KLU. tests/test_static_top.py holds
   the static top equal to the macro's top but for its line drivers.
2. ``make extract`` joins identical fingers on the tank by m, which the kit's
   subcircuit hands to the model as mult. That is exact: the deck of section
   10.1 gave the same frequency to 0.0000 % and the same amplitude.
3. The tuning bench trims from code 4 by the trim law (section 10.3), as
   production does, and measures two or three trim codes where the bisection
   of release 3 measured four or five.
4. The carrier model decodes the code pins itself, so its deck holds no
   decoder. One 25 ns run of it takes 2.5 s against 36 s.
5. The model's held transistor runs last 12 ns in place of 15 ns, and the
   block deck uses the static lines, which takes it from 137 s to 87 s of CPU
   with the same table to five digits.
6. The model's 16-code curve, its trim, its poles and their rows run in a
   bench of their own, model_curve, at every corner, and the model bench
   compares the model with the transistors at typical only. The planted bias
   fault reruns model_curve at typical, which runs no free-running
   transistor transient.
7. The oscillation bench runs code 8 at typical only, where its row
   oscillates_typical holds, and codes 0 and 15 at every corner.
8. ``.ci/run`` runs both configurations at once.

Fewer held runs were tried as well. Six held runs of 12 ns gave
model_agreement 0.194 %, seven of 12 ns gave 0.150 % and seven of 15 ns, as
in release 3, gave 0.141 % (``signoff sim signoff/dahlo.toml model --corner
typical`` on the tree of this release). The model keeps seven runs of 12 ns.

10.3 Trim law
-------------

Trim scales the array current by (9 + code) / 13, and the midpoint of codes 0
and 15 moves by about 75 MHz a code (datasheet, section 10). The procedure
measures code 4, predicts the nearest code as 4 + (5.60 GHz - f(4)) / 75 MHz,
rounded, measures that code and then its neighbour on the target's side, and
walks on where the target is not yet bracketed. The table below gives the
midpoints that the tuning bench measured at 27 C and 1.20 V on each corner's
process in the timing run of section 10.5, with the law's residual, the
measured midpoint less f(4) + 75 MHz times the codes from 4.

.. list-table::
   :header-rows: 1

   * - Process
     - f(4) (GHz)
     - Predicted code
     - Codes measured, midpoint (GHz)
     - Residual (MHz)
     - Chosen
   * - typical
     - 5.5623
     - 5
     - 5: 5.6341
     - -3.2
     - 5
   * - slow
     - 5.6809
     - 3
     - 3: 5.6030, 2: 5.5176
     - -2.9, -13.3
     - 3
   * - fast
     - 5.4325
     - 6
     - 6: 5.5708, 7: 5.6319
     - -11.7, -25.6
     - 6

The step of one code runs from 61 MHz (fast, codes 6 to 7) to 85 MHz (slow,
codes 2 to 3), so the law errs by up to 26 MHz three codes from code 4. The
neighbour's measurement decides between the two codes that bracket the
target, so the choice is the nearest code, as the bisection's was, and all
three corners chose the codes of release 3.

10.4 Figures against release 3
------------------------------

``make static-lines`` runs codes 0, 8 and 15 at trim 4 and fine input 0.6 V
with the macro's own top and with the static top, both on the merged
extraction, at every corner. It ran on the same tree as the timing run of
section 10.5 and took 24.7 CPU-minutes. The table below gives the change that the
static top makes. The largest frequency change is 0.0084 % and the largest
amplitude change 0.077 %, inside the 0.01 % and 1 % that the cuts were held
to.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
     - Largest amplitude change
   * - typical
     - -0.0037 %
     - -0.0041 %
     - -0.0031 %
     - -0.059 %
   * - slow
     - -0.0048 %
     - -0.0064 %
     - -0.0084 %
     - -0.077 %
   * - fast
     - -0.0023 %
     - -0.0010 %
     - +0.0017 %
     - -0.025 %

Every row of the clean-clone run of section 10.5 gives release 3's verdict,
and the trims are release 3's codes 5, 3 and 6. Most figures are the same to
the README's digits. The figures that moved are listed below with the cause
of each.

1. model_agreement is 0.150 % against 0.141 %. The held runs last 12 ns in
   place of 15 ns (section 10.2), so the tank law is fitted over a window
   that starts earlier in the swing's rise. The largest error is still at
   code 5, fine input 1.0 V.
2. The model_curve figures at fast moved with the same fit: the overlap is
   0.63 against 0.65 steps, the largest 16-code step error 42.8 % against
   41.1 % and the 16-code gain ratio 2.80 against 2.65. Those at typical and
   slow moved by less than 0.01 in their last digit.
3. vbias_mismatch is 2.84 % against 3.57 %. The tank's 130 fingers are now 9
   instances joined by m, so every later device of the deck draws other
   numbers from the seeded stream, and the ten samples are ten other ones.
4. tank_peak_tuning at typical is 1.489 V against 1.505 V, and at slow
   1.473 V against 1.527 V. The bisection ran trim code 7 at 27 C and
   1.20 V, which production never chooses at these processes, and the law
   does not run it. At fast the peak is 1.550 V against 1.551 V, at the
   chosen trim 6, code 15 and fine input 0.2 V, as before.
5. swing_stress at slow is 337 mV against 349 mV, since code 8 no longer
   runs there. The row's worst, 360 mV at typical, is unchanged.
6. gain_ratio at slow reads 1.518 against 1.517, and coverage_high at fast
   6.278 GHz against 6.277 GHz. The static lines move the frequencies by
   less than 0.01 %, and the gain ratio, a ratio of frequency differences,
   magnifies that by about ten.

10.5 Clean-clone run
--------------------

``.ci/run`` ran once on a clean clone of commit 1d025c8 with an empty HOME, as
``/usr/bin/time -f "%U %S %e" bash .ci/run`` on this 8-core machine, with
nothing else running. It exited 0. signoff/dahlo.toml ended SIGNOFF OPEN with
gain_ratio at slow and the five band-select rows open in signoff/pending,
and signoff/dahlo_core.toml ended SIGNOFF PASS. All four planted faults were
caught, the base-mirror fault with the model trimmed to code 0, 109.6 MHz
above the target. The table below gives its steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - CPU time (user and system)
   * - Environment, decoder netlist, 384 tests, layout, extraction and rules
     - 68 s
     - 1.2 min
   * - ``signoff run signoff/dahlo.toml``, with its two planted faults
     - 19 min 29 s
     - 122.2 min
   * - ``signoff run signoff/dahlo_core.toml``, at the same time, with its
       two planted faults
     - 9 min 38 s
     - 12.7 min
   * - Whole run
     - 20 min 37 s
     - 136.1 min

signoff reports no CPU time by bench, so each bench was also run alone
through ``signoff sim`` at its rows' corners, all fourteen at once on this
machine, each as ``/usr/bin/time -f "%U %S %e" signoff sim CONFIG BENCH``, on
the tree that became commit 1d025c8, before its documents and minutes values
were written. With every bench at once the
machine was busier than in the clean-clone run, and the CPU times of the
benches of signoff/dahlo.toml, with its model fault estimated as below, add
up to 14 % more than that configuration's in the clean-clone run. The table
below gives them against the plan's budgets. The faults' times are those of the
runs that they repeat: model_curve at typical, which is about a third of
that bench, and core_oscillation at every corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - Wall (min)
     - Budget (CPU-min)
   * - tuning
     - 3 corners, 16 to 19 transients each
     - 60.2
     - 17.6
     - 80
   * - model
     - typical, 7 held and 12 free-running transients
     - 17.2
     - 14.7
     - 45, with the next two rows
   * - model_curve
     - 3 corners, 7 held transients each
     - 21.2
     - 10.8
     -
   * - model_curve at typical, planted fault
     - typical
     - about 7
     - 2.6 for both faults of the configuration, clean-clone run
     -
   * - oscillation
     - codes 0, 8, 15 at typical, 0 and 15 elsewhere
     - 7.7
     - 4.8
     - 35, with the next six rows
   * - startup
     - slow at -40 and 125 C, 4 transients each, with the decoder
     - 15.5
     - 18.0
     -
   * - supply
     - typical, 2 transients
     - 2.4
     - 8.5
     -
   * - noise
     - typical, 3 transients and the .noise deck
     - 3.6
     - 8.2
     -
   * - vbias
     - typical, 10 samples and their nominals, DC
     - 3.2
     - 2.9
     -
   * - headroom, bias_startup
     - DC and the bias block's transients
     - 0.4
     - 0.4
     -
   * - core_oscillation and its planted fault
     - 3 corners, 2 transients each, twice
     - 13.2
     - 8.3 each
     - 20
   * - decoder_bench, decoder_flow
     - no corner
     - 1.0
     - 2.9
     - 20, with the build
   * - Benches and faults
     -
     - about 153
     -
     -

The model benches and their fault come to about 45.5 CPU-minutes in this
loaded run against their budget of 45, and would come to about 40 at the
clean-clone run's 14 % lower cost. The held transistor runs are the part
that can still go, since six of them gave 0.194 % of model_agreement
(section 10.2). The startup bench is now the longest on the wall, since its
enable edge keeps the decoder's cells and its four transients run in series
at each temperature. A 2-core machine that stays busy would take the
clean-clone run's 136 CPU-minutes in about 70 min of wall time, within the
120 that CI allows.

``make curve``, the README's main job, took 5 min 28 s of wall time and
13.3 CPU-minutes on a fresh clone of commit 1d025c8 with an empty HOME,
with its Python environment, layout, extraction and the tuning bench at
typical.

11. Datasheet figures and their run
===================================

The datasheet's measured tables are taken from one sign-off run and checked
against it by a script, so that a figure can no longer drift from the run
that the text names. Release 3's datasheet gave a tuning gain of about
-180 MHz/V at every code, the plan's target, while the tuning bench of the
run that it named measured -302 and -230 MHz/V at codes 0 and 15 at typical.

11.1 Figures file
-----------------

``make run-figures RUN=build/signoff`` runs dahlo/run_figures.py on the
folders that ``signoff run`` left for each configuration of signoff/, and
writes doc/run/figures.csv. Each row holds the configuration, the bench, the
corner as the run names its folder (``slow_temp_-40``, ``fast_vdd_1.14``,
``typical_sample_3``), the figure and its value as the bench printed it. The
file's header holds the generator's line, the run's commit, the command that
made the run (``RUN_COMMAND``, by default ``.ci/run``) and the verdict of each
configuration.

The figures of a point come from its command.log, or from the deck's run.log
and the post script's post.log. A line is a figure line when the sign-off
tool would read it as one, and such a line must hold one finite number,
followed by nothing or by a measure's ``at=``, ``from=``, ``targ=``,
``trig=`` or ``with`` part. The generator fails on a configuration without
report.json (a run that did not finish), a bench without a corner, a corner
without a log or without a figure, a log that was started but is missing, a
figure line without one number, a figure printed twice with two values, and
a row of spec/values.csv whose value no log at its point prints. The run's
commit is the HEAD of the tree that holds the run, which must have no change
to a tracked file, or the one given by ``COMMIT``. Every file that report.json
lists as read and that the commit holds must have the commit's contents.

The generator adds the tuning gain of each band code over 0.2 to 1.0 V as
``gain_codeN_mhz_per_v``, from the bench's frequencies at the two ends of the
fine range. Its rows say that they are derived and from which figures.

11.2 Markup
-----------

The datasheet names its run in one comment below its banner,
``.. run figures: run/figures.csv of commit HASH``. Each list-table follows a
comment that starts with ``.. figures:`` and says where its numbers come
from, as the table below gives. Comments do not show in the rendered
datasheet.

.. list-table::
   :header-rows: 1

   * - First line
     - Meaning
   * - ``.. figures: run``
     - The table's numbers come from the run and are checked
   * - ``.. figures: outside the run, SOURCE``
     - The numbers come from a sweep or another run, named by SOURCE, and are counted but not checked
   * - ``.. figures: none, REASON``
     - The numbers are specification or design values

A run table's comment goes on with a ``columns`` line, which names each
column ``label``, ``specification``, ``design`` or a corner of the run, and a
``row LABEL = CELLS`` line for each row. LABEL is the start of the row's
first cell, and ``*`` serves every row that no other line matches. CELLS
gives the figures of one cell for every corner column, or one cell for each
corner column with ``|`` between them. A cell is ``-`` where it must hold no
number, or the figures of its numbers in order, with commas between them.
The forms of a figure are given below.

.. list-table::
   :header-rows: 1

   * - Form
     - Value
   * - ``oscillation.amplitude_mv``
     - The figure at the column's corner
   * - ``startup.time_ns@slow_temp_-40``
     - The figure at the named corner
   * - ``max(vbias.step_error_pct@typical_sample_*)``
     - The largest (or with min, the smallest) over the corners that match
   * - ``model_curve.pole_code{label}_mhz``
     - The figure named with the row's first cell
   * - ``1.14``
     - A condition printed beside a figure, which must read so

A ``decimals N`` line lets ``--fill`` write a cell that holds no number yet,
as the bare figures of its entry with N decimals.

A figure in running text is marked by a comment below its paragraph that
starts with ``.. figures in the paragraph above``, with one ``PHRASE =
FIGURE`` line for each. The phrase holds one number, stands exactly once in
the paragraph, and names its corner (``is 2.66 ns =
startup.time_ns@slow_temp_-40``). Running text also holds conditions and
figures of other runs, so an unmarked number there is not a failure.

11.3 Check and fill
-------------------

``make datasheet-check`` runs dahlo/datasheet_check.py. It fails on a table
without markup, a table other than a list-table, a row without a row line, a
count of numbers in a cell that differs from its figures, a number in a cell
marked ``-``, a figure that the run lacks, and a figures file of another
commit than the datasheet names. A printed number passes when the run's
value lies within half a unit of its last printed digit, so 4.829 GHz holds
4.82885 GHz and 4.83 GHz does too. A cell without a number, such as ``not
run``, fails where the run has its figure. The check prints how many numbers
it compared, how many are labels, specification or design values, and each
table outside the run with its source.

``make datasheet-fill`` writes the run's values into every marked number, at
its own precision and sign, and the run's commit into the run line. It
changes no other character, and it writes nothing when the markup names a
figure that the run lacks. The sentences that name the run's commit, and
every figure in running text, are updated by hand.

``make test`` holds the datasheet's markup to every number of its tables
without a run, and compares the datasheet with doc/run/figures.csv once that
file exists. Until then the comparison is a strict expected failure, listed
in signoff/pending, since the logs of the run of commit 1d025c8 are not kept.
The cases in tests/cases/ hold a figure that differs, a figure that the run
lacks, numbers and a table without markup, a cell that waits for its run,
and log lines that hold no number, each failing as it should, and a fixture
run cut from the logs of the benches that section 11.5 lists.

11.4 Figures that no bench prints
---------------------------------

The tables of settling (datasheet, section 7, ``make settling`` on commit
dcd9071) and of supply pushing (section 9, ``make pushing`` on commit
fa93b76) come from sweeps, and are marked outside the run. Their 10 and 13
numbers, row labels among them, are counted and not checked. The step
response of section 12.3 comes from ``make model-step``, the tuning curve's
picture of section 5 from the run of commit f1781ab, the area of section 11
from the layout, the pole's capacitance and phase of section 6 and the
model's cost of section 12.2 from the design notes, and no bench of the
sign-off run prints them.

The running text marks 18 figures of the run: the trim codes of sections 4
and 5, the start-up and restart times of section 8, the overlap at fast of
section 10, the model's agreement and pole errors of section 12.3, and the
gain ratio and phase noise of section 13. Its other figures of the run are
not marked, since no bench prints them as the text gives them: the model's
0.35 % from the tuning points (drawn by ``make model-curve``), the fast
corner's trim residual printed as a magnitude, the model's per-point errors,
and the transistors' held swing, whose figure in the model bench was not
confirmed here.

11.5 Runs made for the mechanism
--------------------------------

The generator and the checker were built against single benches at one
corner, on commit 944f1eb's benches and extracted core, each run by
``signoff sim signoff/dahlo.toml BENCH --corner CORNER --out build/dev/BENCH``:
supply, bias_dc, bias_startup and vbias (10 samples) at typical, oscillation
at slow, headroom at fast with ``--at vdd=1.14``, decoder_bench, and
core_oscillation of signoff/dahlo_core.toml at typical. The ten datasheet
figures that these runs print at those corners all agreed with the
datasheet at its printed precision, among them 352 mV, 337 mV and 1.395 V for
the slow corner's amplitude, swing and tank peak, and 2.84 % for the mismatch
row. The tuning, model, model_curve, noise, startup and decoder_flow benches
and a whole ``signoff run`` were not run, so the gain table of the
datasheet's section 6 holds no figure yet.

12. Records before the array change
===================================

The runs of this section were made on the tree of commit 2ae8167, whose
circuit is that of commit 944f1eb, unless a paragraph names another commit.
They are the figures of release 3's arrays before the arrays are resized,
and each ran once.

12.1 Sixteen codes on the transistors
-------------------------------------

``make curve16`` trims the extracted transistors as production does and as
the tuning bench does it, from codes 0 and 15 at fine input 0.6 V starting at
trim 4, with the static-line top. It then runs all 16 band codes at fine
input 0.2, 0.6 and 1.0 V at that trim, fits the model at typical as
benches/model.py does, runs the model at the same 48 points and writes both
to curve16.csv in its run folder. It ran once on two workers in 23 min of
wall time, with 50 transistor transients of about 45 s each, 7 held runs of
about 22 s and 62 model transients of about 2 s, about 43 CPU-minutes of
ngspice timed from the runs' files. doc/curve16_release3.csv is a copy of
that run's curve16.csv, written by sweeps/curve16.py. The search measured
trim 4 (4.8990 and 6.2255 GHz) and trim 5 (4.9305 and 6.3378 GHz) and chose trim 5,
34.2 MHz above the 5.60 GHz target. The table below gives the 16-code figures
of both views at that trim. Steps are taken at fine input 0.6 V, the gain
over 0.2 to 1.0 V, and overlap and span in mean steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - Mean step (MHz)
     - 93.81
     - 94.05
   * - Step error (%)
     - 32.42
     - 30.59
   * - Largest and smallest step (MHz)
     - 124.2 and 71.5
     - 122.8 and 72.7
   * - Gain ratio
     - 1.313
     - 1.342
   * - Smallest overlap (steps)
     - 1.118
     - 1.116
   * - Smallest fine span (steps)
     - 1.964
     - 1.954
   * - Lowest and highest frequency (GHz)
     - 4.8319 and 6.4346
     - 4.8339 and 6.4339

The largest and the smallest step of both views are those from code 1 to 2
and from code 2 to 3, the steps of the held-out run of the review. The
transistors' gain runs from 302 MHz/V at code 0 to 230 MHz/V at code 15,
falling steadily from code 7, and dips to 277 MHz/V at code 3. The model's
gain peaks at 308 MHz/V at codes 9 and 10, which gives its higher ratio.

The model's error against the transistors lies between -0.186 and +0.365 %
over the 48 points. The largest is at code 11 and fine input 0.2 V, and seven
points exceed 0.2 %, all at fine input 0.2 V from code 8 to 13 and at code 12
and 0.6 V. At fine input 1.0 V every error lies between -0.004 and +0.113 %.
The table below gives the error in percent at each point.

.. list-table::
   :header-rows: 1

   * - Code
     - 0.2 V
     - 0.6 V
     - 1.0 V
   * - 0
     - -0.186
     - -0.025
     - +0.041
   * - 1
     - -0.165
     - -0.011
     - +0.113
   * - 2
     - -0.156
     - -0.038
     - +0.097
   * - 3
     - -0.110
     - -0.016
     - +0.112
   * - 4
     - -0.066
     - -0.021
     - +0.094
   * - 5
     - -0.007
     - -0.009
     - +0.073
   * - 6
     - +0.064
     - +0.013
     - +0.061
   * - 7
     - +0.143
     - +0.046
     - +0.058
   * - 8
     - +0.218
     - +0.085
     - +0.060
   * - 9
     - +0.287
     - +0.126
     - +0.067
   * - 10
     - +0.343
     - +0.163
     - +0.078
   * - 11
     - +0.365
     - +0.193
     - +0.087
   * - 12
     - +0.351
     - +0.205
     - +0.092
   * - 13
     - +0.296
     - +0.185
     - +0.087
   * - 14
     - +0.185
     - +0.133
     - +0.055
   * - 15
     - -0.010
     - +0.035
     - -0.004

The model_agreement row compares codes 0, 5, 10 and 15 at trim 4 and read
0.150 % at most there (section 9.2). At trim 5, production's trim at
typical, code 10 at fine input 0.2 V reads 0.343 %, so the row does not hold
at the trim that the part is used at. The run's raw files split the error in
two parts. The model's vvar in the 17 to 25 ns window is 0.3 mV low at code 0
and rises with the code to 2.05 mV high at code 15. With each code's own
df/dVVAR from the transistors, that accounts for -0.016 to +0.082 % of the
error. Both the model's trim law and its fine law are fitted at codes 0 and
15 alone (section 9.1), and which of them carries the vvar error was not
separated. The rest, up to +0.293 % at code 11 and 0.2 V, is
a slope of frequency against vvar that differs between the views at a given
code. The model's gain is 4 to 6 % below the transistors' at codes 0 to 3 and
up to 7.7 % above it at code 11. The held runs that fit the tank law hold
each level at the code nearest it at trim 4 (benches/model.py), so the fit sees
each vvar with one code's tail and swing, while at trim 5 every code sits
higher on vvar. Whether that explains the slope was not tested.

The same sweep at trim 4, where the model is characterised (``signoff sim
sweeps/sweeps.toml curve16_trim4 --corner typical -j 1 --out
build/sweeps/curve16_trim4`` on the tree of commit c4f385f), separates the trim from the codes. It
fitted the same card, with the same drive of 1.16955, and took 27 min of wall
time on a busier machine. doc/curve16_release3_trim4.csv is a copy of its
curve16.csv. The table below sets its figures beside those at trim 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, trim 4
     - Model, trim 4
     - Transistors, trim 5
     - Model, trim 5
   * - Step error (%)
     - 27.37
     - 25.83
     - 32.42
     - 30.59
   * - Largest and smallest step (MHz)
     - 111.7 and 64.2
     - 110.5 and 65.2
     - 124.2 and 71.5
     - 122.8 and 72.7
   * - Gain ratio
     - 1.184
     - 1.215
     - 1.313
     - 1.342
   * - Smallest overlap (steps)
     - 1.390
     - 1.243
     - 1.118
     - 1.116
   * - Smallest fine span (steps)
     - 2.318
     - 2.301
     - 1.964
     - 1.954
   * - Largest model error (%)
     - 0.185
     -
     - 0.365
     -

At trim 4 every one of the 48 errors lies between -0.137 and +0.185 %, the
largest at code 3 and fine input 1.0 V, and the model's vvar is within
0.5 mV of the transistors' at codes 0, 5, 10 and 15. The largest error at
those four codes is 0.150 %, as in the model bench. The model's 16-code
error therefore grows with the trim code rather than between the four codes
that the model_agreement row sees, and a check of the model at production's
trim must run at that trim.

12.2 VVAR after start-up
------------------------

``make vvar-offset`` runs codes 0 and 15 at fine input 0.6 V and trim 4 on
the extracted transistors with the static-line top for 500 ns at the benches'
2 ps step. It compares vvar and the frequency over the benches' window, 17 to
25 ns, with the last 8 ns of the run. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - vvar at the operating point before start-up (V)
     - 0.14692
     - 0.55076
   * - vvar over 17 to 25 ns (V)
     - 0.14939
     - 0.55290
   * - vvar over 492 to 500 ns (V)
     - 0.14683
     - 0.55049
   * - vvar offset of the benches' window (mV)
     - 2.56
     - 2.40
   * - Frequency over 17 to 25 ns (GHz)
     - 4.89899
     - 6.22553
   * - Frequency over 492 to 500 ns (GHz)
     - 4.89176
     - 6.21866
   * - Frequency offset of the benches' window (MHz)
     - 7.23
     - 6.88
   * - Frequency offset of the benches' window (%)
     - 0.148
     - 0.111
   * - Time after 25 ns for the vvar offset to fall to 1/e (ns)
     - 119
     - 80
   * - Change of vvar over the last 100 ns (mV)
     - -0.069
     - -0.020
   * - Change of frequency over the last 100 ns (%)
     - -0.004
     - -0.0007

Every 25 ns figure of the benches therefore reads 0.11 to 0.15 %, or 6.9 to
7.2 MHz, above the steady frequency at typical. At the end of the run vvar
sits 0.09 and 0.27 mV below its operating point before start-up. Code 0 has
not quite settled, since its vvar still fell 0.069 mV over the last 100 ns,
so its steady offset may be a few thousandths of a percent larger than the
table's.

The whole run keeps the 2 ps step ceiling. The same 25 ns runs with a 4 ps
ceiling moved the frequency over the benches' window by -0.096 % at code 0
and -0.156 % at code 15, far beyond the 0.01 % that a cheaper step may move
it, and vvar by 0.04 mV. These changes follow the phase error of the
trapezoidal rule on a resonator, which grows with the square of the step.
Taken that way, the benches' own 2 ps step puts every frequency about
0.032 % (code 0) and 0.052 % (code 15) below its step-free value, in the
model's runs as in the transistors'. A ceiling raised after the first 30 ns
would move the end window against the benches' window by about as much as the
offset itself, so it was not used. The two long runs took 15.5 min of wall
time each, side by side, about 31 CPU-minutes. These transistor figures came
from sweeps/vvar_offset.py of commit 2ae8167, before it took the view as an
argument, which changed no deck but its title.

The same target then runs the model from its committed typical parameter set
(model/params/dahlo_vco_typical.sp) with the same decks, on the tree of
commit 2fae6c7, which took 1 min 5 s of wall time. The model copies the
transistors' relaxation closely, as the table below shows, and its 25 ns
figures carry nearly the same offset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - vvar offset of the benches' window (mV)
     - 2.40
     - 2.21
   * - Frequency offset of the benches' window (MHz)
     - 6.16
     - 6.67
   * - Frequency offset of the benches' window (%)
     - 0.126
     - 0.107
   * - Time after 25 ns for the vvar offset to fall to 1/e (ns)
     - 121
     - 80
   * - vvar over 492 to 500 ns less its operating point (mV)
     - +0.44
     - +0.01

12.3 vbp filter resistor
------------------------

``make vbp-filter`` holds the macro at its balanced operating point, with en
high, code 7 and trim 4, and measures the PMOS pseudo-resistor Xfilter_r of
spice/dahlo_bias.sp there. Its resistance comes from a 1 Hz test current into
vbp, and its corner and its attenuation at 1 MHz from the transfer of the
PMOS diode's node to vbp. A step of -1 to +1 nA of DC current into vbp, in a
copy of the same deck that is not committed, gave the same resistance within
0.4 % at all three corners. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vsg (V)
     - Resistance (Mohm)
     - Corner (kHz)
     - Attenuation at 1 MHz
   * - typical
     - 0.607
     - 3.27
     - 4.58
     - 187
   * - slow
     - 0.512
     - 7.60
     - 1.80
     - 354
   * - fast
     - 0.718
     - 2.37
     - 6.94
     - 133

The resistor's comment gives about 8 Mohm, which only slow approaches. The
review of release 3 gave 2.88, 6.69 and 1.19 Mohm. These runs reproduce
none of the three, and the largest difference is at fast, where they give twice
the review's resistance and about half its 13 kHz corner. The corners above
agree with the resistance and the 10 pF filter capacitor with the gates on
vbp (9.7 to 11.6 pF from corner and resistance).

``make noise-budget`` now runs at typical and at fast, both at trim 4, on the
schematic, and prints the filter resistor's share of the noise power of vvar
at 1 MHz and the share of every group that acts through vbp (the filter
resistor and capacitor, the PMOS diode, and the trim and reference mirrors).
The table below gives them with the total, in nV/sqrt(Hz).

.. list-table::
   :header-rows: 1

   * - Corner and code
     - Total
     - Filter resistor
     - Share of the filter resistor
     - Share through vbp
   * - typical, code 0
     - 17.8
     - 1.64
     - 0.8 %
     - 0.9 %
   * - typical, code 7
     - 21.8
     - 4.24
     - 3.8 %
     - 3.8 %
   * - typical, code 15
     - 26.6
     - 6.73
     - 6.4 %
     - 6.4 %
   * - fast, code 0
     - 20.3
     - 2.04
     - 1.0 %
     - 1.0 %
   * - fast, code 7
     - 24.1
     - 5.26
     - 4.8 %
     - 4.8 %
   * - fast, code 15
     - 28.8
     - 8.25
     - 8.2 %
     - 8.3 %

Removing the filter resistor's noise altogether would lower vvar's noise at
code 15 by 3.3 % at typical and 4.2 % at fast, about 0.3 and 0.4 dB, which
supports stating the spread of its value over the corners rather than
holding it. The
typical figures are those of section 4.8. Fast's production trim is 6, so
at trim 4 its vvar and unit currents are somewhat lower than in use.

13. Hot tank loss
=================

13.1 Failure
------------

The tank loss estimate of section 5.1 held its 27 C values at every
temperature. Its weakest point is ss, 125 C and 1.14 V at band code 0 and
fine input 1.0 V, at trim code 3, which production chooses for the slow
process. There vvar is lowest, so the varactor's capacitance and its loss
are highest, and the coil's Q is lowest at the lowest frequency. No bench ran
that point: the oscillation bench ran trim 4 at fine input 0.6 V, and the
startup bench ran codes 0 and 15 at the same trim and fine input.

One 25 ns transient of the oscillation bench's deck at that point (the static
top with the bench's merged extraction, run by dahlo/model_run.py outside the
bench on commit 944f1eb's circuit) gave 339 mV at the divider with the 27 C
estimate. With the temperature laws of section 13.2 the same deck gave 214 mV,
which settles by 16 ns and never reaches the 300 mV of oscillation_amplitude
and startup.

13.2 Temperature laws of the estimate
-------------------------------------

spice/dahlo_tank.sp now gives each part of the estimate its own law, written
with ngspice's temper, so the same netlist follows every corner and every
temperature that a bench sets. The wiring resistors take tc1 about the
default tnom of 27 C. The table below gives each part a side with its law and
its value at the ends of the range.

.. list-table::
   :header-rows: 1

   * - Part
     - 27 C (ohm)
     - Law
     - Source of the law
     - -40 C (ohm)
     - 125 C (ohm)
   * - Gate poly
     - 0.09
     - 1 + 3100 ppm/K (T - 27 C)
     - the kit's coefficient of salicided poly
     - 0.071
     - 0.117
   * - n-well path
     - 2.18
     - (T / 300.15 K)^1.5
     - lattice scattering of the electrons' mobility
     - 1.492
     - 3.331
   * - vvar straps
     - 0.10
     - 1 + 3530 ppm/K (T - 27 C)
     - the kit's metal coefficient
     - 0.076
     - 0.135
   * - Total, varactor branch
     - 2.37
     -
     -
     - 1.640
     - 3.583
   * - Tank wiring in series with the coil
     - 0.24
     - 1 + 3530 ppm/K (T - 27 C)
     - the kit's metal coefficient
     - 0.183
     - 0.323

The kit gives no temperature coefficient for the n-well, and its varactor
cards carry no well resistance at all (section 5.1). The lattice-scattering
law, mobility proportional to T^-1.5, is taken for the well, which is
+5000 ppm/K at 27 C. A doped well's mobility falls more slowly with
temperature, since impurity scattering takes a share, so the law errs
towards more loss when hot, where the weak point lies, and towards less loss
when cold. At 27 C every part keeps its value of section 5.1, so no figure
at typical moves with the laws alone. The coil's own series resistance
(spice/dahlo_coil.sp) is the lumped Q of 12 that the specification fixes,
and has no temperature law.

13.3 Weakest point in the benches
---------------------------------

dahlo/weak_point.py holds the point and the production trim. Benches share no
results, so each bench that runs the point finds the trim itself as
production does (section 10.3): from trim code 4 at 27 C and 1.20 V on the
corner's own process, band codes 0 and 15 at fine input 0.6 V, with
dahlo/trim.py's search. Its transients last 12 ns and read the frequency over
the last 6 ns, as the model bench's held runs do, in place of the tuning
bench's 25 ns and 8 ns.

1. The oscillation bench adds the point at the slow corner (the ss process)
   and takes its amplitude into oscillation.amplitude_mv with codes 0 and 15.
   It prints amplitude_hot_mv, freq_hot_ghz, hot_trim_code and the midpoint
   of each trim code that the search measured, and the point's swing and
   peak join largest_swing_mv and tank_peak_v.
2. The startup bench is now a command bench. Its runs are those of the old
   deck, codes 0 and 15 at trim 4 with both kick polarities. At 125 C on the
   ss process it adds the point with the kick's positive polarity only, to
   hold its cost, and takes its time into startup.time_ns. It prints
   time_hot_ns and the trim search's figures.

Both benches run two ngspice processes at once, one thread each.

The short transients must choose the same code as the tuning bench's. The
table below gives the midpoints of band codes 0 and 15 on the slow process at
27 C and 1.20 V, on the tree of commit fc8a299. The 12 ns column comes from
the oscillation bench's own search (``signoff sim signoff/dahlo.toml
oscillation --corner slow``). The 25 ns column comes from the same decks run
for 25 ns with an 8 ns window, the tuning bench's length, through
dahlo/model_run.py on the bench's netlist, outside any bench.

.. list-table::
   :header-rows: 1

   * - Trim code
     - 12 ns, 6 ns window (GHz)
     - 25 ns, 8 ns window (GHz)
     - Difference (MHz)
     - From the 5.60 GHz target, 25 ns (MHz)
   * - 4
     - 5.7104
     - 5.7088
     - +1.6
     - +108.8
   * - 3
     - 5.6329
     - 5.6312
     - +1.7
     - +31.2
   * - 2
     - 5.5475
     - 5.5457
     - +1.8
     - -54.3

The short runs read 1.6 to 1.8 MHz higher, the F12 offset of vvar that has
had less time to relax, and the same for every code, so both lengths measure
codes 4, 3 and 2 and choose code 3, the slow process's production trim. The
choice would change only if the offset moved a midpoint by about 12 MHz
relative to its neighbour.

13.4 Fix
--------

The tail at code 0 was weighed first at the weak point with the hot loss,
by one 25 ns transient of the bench's deck for each size, with the steps
widened in a scratch copy of commit 944f1eb's netlist. The amplitude at the
divider rose faster than the tail, 214, 301, 367 and 423 mV at 5.4, 6.6, 7.8
and 9.0 mA (nominal), which shows that the pair's loop gain there is close
to one and that its transconductance, not the tail, sets the swing. Code 15
keeps its 3.0 mA, where the tank peak at fast is set.

The tail now carries 6.9 mA at code 0 and 3.0 mA at code 15, 260 uA less a
code, still a line in the code, so the carrier model's tail law and its fit
in benches/model.py are unchanged, while the fitted values change. A bias unit of 2 um by 0.5 um now carries 32.5 uA in place of
20 uA. The fixed part of the tail is 92 units in place of 150, and each step
keeps its 8 units, so the step rows of the drawn core stay as they were and
only the tail's rows shrink (layout/dahlo_core.py, TAIL). Wider steps of 13
units of 20 uA were tried first, but three of them no longer fit a row
inside the tie ring.

The tail reference now takes 20 uA from Vgs / R and 45 uA from iref, about
+1080 ppm/K in place of +125 ppm/K, so it is 7 % below its 27 C value at
-40 C and 11 % above it at 125 C. With the tail at 6.9 mA and the old law
(40 uA from Vgs / R and 25 uA from iref), ``signoff sim signoff/dahlo.toml
oscillation --corner slow`` on the working tree between commits 7c6bd52 and
fc8a299 gave 314 mV at the weak point, below the 340 mV target, and code 0
at slow and -40 C swung 494 mV below vdd against the 500 mV of
swing_stress. The new law gives 358 mV and 479 mV. The price is supply current when hot, since fast is
hot as well (section 13.5).

13.5 Figures before and after
-----------------------------

These figures are on release 3's arrays, before the arrays of section 14,
and the sign-off run of the release gives the figures of the whole macro.
The after column was measured on the tree of commit fc8a299, each bench run
alone with ``signoff sim signoff/dahlo.toml BENCH --corner CORNER --out
build/dev/NAME``, and the startup bench with ``--at temp=125`` and ``--at
temp=-40`` in two runs. The before column is the clean-clone run of commit
1d025c8 (README) unless the row says otherwise. The rows marked scratch are
single transients of the oscillation bench's deck through dahlo/model_run.py
on the bench's netlist, outside any bench. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Divider amplitude at the weak point (ss, 125 C, 1.14 V, code 0, fine
       input 1.0 V, trim 3)
     - 339 mV with the 27 C loss, 214 mV with the laws of section 13.2
       (scratch, commit 944f1eb's circuit)
     - 358 mV, trim 3 chosen by the bench
   * - oscillation_amplitude at slow
     - 352 mV, codes 0 and 15 only
     - 358 mV at the weak point, with 495 mV at code 0 and 433 mV at code 15
   * - oscillation_amplitude at typical
     - 368 mV
     - 403 mV
   * - oscillation_amplitude at fast
     - above 352 mV
     - 346 mV at code 15, with 388 mV at code 0
   * - startup at slow and 125 C
     - 3.63 ns
     - 4.34 ns at code 15, 3.86 ns at the weak point
   * - startup at slow and -40 C
     - below 3.63 ns
     - 2.50 ns
   * - supply_current at typical
     - 8.01 mA
     - 9.43 mA
   * - Supply current at fast (no row)
     - 9.18 mA (commit 944f1eb's circuit with the laws of section 13.2)
     - 11.29 mA
   * - swing_stress
     - 360 mV at typical
     - 479 mV at slow, code 0 (422 mV at typical, 317 mV at fast)
   * - tank_peak_oscillation
     - 1.506 V at fast
     - 1.509 V at fast (1.486 V at typical, 1.443 V at slow)
   * - oscillates_typical (code 8)
     - 5.611 GHz
     - 5.614 GHz
   * - Code 0 at typical, trim 4, fine input 0.6 V
     - 4.8990 GHz (scratch, commit 944f1eb's circuit)
     - 4.9515 GHz, +52.5 MHz or +1.07 %
   * - Code 15 at typical, trim 4, fine input 0.6 V
     - 6.2255 GHz (scratch, commit 944f1eb's circuit)
     - 6.2262 GHz, +0.7 MHz or +0.011 %

The weak point now meets oscillation_amplitude and startup with margin, and
its 358 mV meets the 340 mV target. Start-up is well inside the 10 ns target
at every run. The tank peak moved by 3 mV at fast, since code 15 keeps its
tail and the hot loss lowers the swing there as much as the tail's new law
raises it.

Two figures pay for it. The supply current at fast is 11.29 mA, above the
10 mA that the specification sets at typical, where it is 9.43 mA. Fast is
hot as well, so the tail's new law raises the current there, and the tail
at code 0 at ff is about 10 % above that at ss. With the tail's old law the
same tail gave 10.47 mA at fast and 9.26 mA at typical (the supply bench on
the same working tree as the 314 mV of section 13.4), and only 314 mV at the
weak point. No tail that holds 300 mV at the weak point stays below 10 mA at
fast: the ss corner needs about 6.4 mA of tail at code 0 at 125 C, which
becomes about 7 mA at ff and 1.26 V, beside about 3.4 mA that the buffer,
the arrays and the bias draw there. A larger pair at the same current, with
less of the fixed centre capacitance to hold the band, or a buffer bias that
does not rise with iref when hot, would lower it, and neither was tried.

The drawn core with its smaller tail is clean in DRC and LVS (``signoff run
signoff/dahlo_core.toml --only drc,lvs`` on commit fc8a299), and
core_oscillation gives 403 mV at typical, 433 mV at slow and 346 mV at fast
(``signoff sim signoff/dahlo_core.toml core_oscillation --corner CORNER``
for each corner). That configuration's planted faults were not rerun, but
their patches still apply.

Code 0 moved up by 52.5 MHz at typical, about half a code step, and code 15
by 0.7 MHz. The varactor's large-signal capacitance falls as the swing grows,
and code 0's tail rose by 28 % while code 15's stayed. The tails of codes 5
and 10 rose by 22 % and 13 %, and those codes were not run at typical.

13.6 Cost
---------

The runs of section 13.5 each ran alone beside the work of three other
sessions on this 8-core machine, timed with ``/usr/bin/time``. The table
below gives their CPU time (user and system) and wall time.

.. list-table::
   :header-rows: 1

   * - Run
     - Transients
     - CPU (min)
     - Wall (min)
   * - oscillation at slow
     - codes 0 and 15, six of 12 ns for the trim, the weak point
     - 5.3
     - 3.3
   * - oscillation at fast
     - codes 0 and 15
     - 1.9
     - 1.1
   * - oscillation at typical
     - codes 0, 8 and 15
     - 2.9
     - 2.0
   * - startup at slow and 125 C
     - four with the decoder, six of 12 ns for the trim, the weak point
     - 10.3
     - 6.1
   * - startup at slow and -40 C
     - four with the decoder
     - 7.9
     - 4.1

Against the same bench without the weak point, the oscillation bench adds
about 3.3 CPU-minutes at slow (its two runs cost about 2 at fast) and the
startup bench about 2.3 at 125 C (its four runs cost 7.9 at -40 C), about
5.6 CPU-minutes in all. The group of oscillation, startup, supply, noise and
the DC benches then comes to about 39 CPU-minutes against its budget of 35
(section 10.5). Both benches now hold at most two ngspice processes at once,
so the oscillation bench at typical runs its three transients on two
workers, where it ran them on three.

13.7 Not run
------------

These were not run for this change:

1. The whole sign-off run, ``signoff run signoff/dahlo.toml`` and
   ``.ci/run``. Every figure above comes from single benches.
2. The tuning bench at any corner through signoff, so coverage, band_span,
   step_uniformity, gain_ratio and tank_peak_tuning were not measured on
   the changed tail. Scratch runs at fast on the tuning bench's worst point
   of release 3, band code 15 and fine input 0.2 V, gave a tank peak of
   1.528 V at trim 6, the fast process's production trim, and 1.544 V at
   trim 7.
3. The model, model_curve, noise, vbias, headroom, bias_startup and
   bias_dc benches. The carrier model's tail law is still a line in the
   code, but its fitted tail_code0 and tail_step change with the tail, and
   the committed parameter sets (``make model-params``) were not made
   again.
4. The supply bench at slow after the change. Before it, ss at 125 C and
   1.14 V gave 8.15 mA.
5. The sweeps of sweeps/sweeps.toml and the crossings of section 7.

14. Sixteen codes
=================

14.1 Failure
------------

Release 3 sized its units and segments to place band codes 0, 5, 10 and 15,
and the codes between them were uneven. On the transistors at typical its
steps ran from 71.5 to 124.2 MHz against a mean of 93.8 MHz, a step error of
32.4 %, with a 16-code gain ratio of 1.313 (section 12.1). The model's
16-code sweep gave 30.6, 34.8 and 41.1 % and gain ratios of 1.34, 1.25 and
2.65 at typical, slow and fast, the last at trim 7, the model bench's trim
at 125 C, where codes 14 and 15 reached the end of the varactor's slope. The
ladder's segments could only close as the code rose, so R could not rise
again where the slope falls at the top codes, and gain_ratio stayed open at
slow.

14.2 Plan
---------

The gain at code k is R(k) times the fine V-I's transconductance times the
slope of frequency against vvar, which peaks mid-band. The plan was taken
from the model's parameter sets of release 3. The carrier model ran with
vvar held at 29 levels from 0.05 to 0.75 V at codes 0, 5, 10 and 15 at each
corner (12 ns held runs, 348 in all), which gave f(vvar) at each corner. The
code moved it by less than 10 MHz on release 3's tail. vvar at code k, trim t
and fine input v then follows from R(k) and I(k) as
vvar = R(k) rho (I(k) sigma (9 + t) / 13 + I_fine(v, vvar)), where rho and
sigma are the corner's ladder and current scales from its parameter set and
I_fine is the set's fine law.

The production trims were taken as 4 at typical, 2 at slow and 5 at fast,
one code below release 3's 5, 3 and 6, since the new arrays were to centre
typical at trim 4. The neighbouring trims, 3 and 5 at typical, 3 at slow and
6 at fast, were weighed as well, so that a trim one code off does not break
the curve. A Nelder-Mead search chose code 0's and code 15's frequencies at
typical, a cubic spread of the 15 steps, and R(k) as a line in log R
between codes 0, 3, 6, 9, 12 and 15. It minimised the worst over those seven
cases of the step error over 10 %, the gain ratio less one over 0.3, 1.9
steps over the smallest span, and the edges' distance past 5.05 and
6.15 GHz, with typical's midpoint at trim 4 held at 5.625 GHz and R(k) at
most 7.5 kohm for the fine-path pole.

The corners set the limit, not the ladder. Against typical, f(vvar) at slow
lies about 0.08 V lower and at fast about 0.15 V higher, since the tank's
level follows the supply and the varactor's flat band follows process and
temperature, while trim can only scale vvar. A code then sits on a
different part of the slope at each corner, and the best R(k) leaves a
16-code gain ratio of about 1.3 to 1.4 at slow and fast, close to the 1.29
that the review of the plan found. The search's best gave 1.22 at typical,
1.30 at slow and 1.35 at fast, with step errors of 7, 13 and 16 %, and 1.36
and 1.55 at the neighbouring trims of slow and fast.

14.3 Ladder
-----------

R(k) falls from code 0 to code 9 and rises again to code 15. Segments 0 to 8
close as the code rises, as before. Segments 9 to 14 open as it rises: their
gates take the complementary lines, so they are shorted while the code is
below theirs. They lie at the bottom of the ladder, where they are shorted
while vvar is low, and when open they lift the closed segments above them by
at most 0.12 V, where the NMOS halves still see over 1 V of gate drive. In
the drawn core, slices 9 to 14 take therm_b on the NMOS gate and therm on the
PMOS gate, with a second Metal2 strap from the therm track to the PMOS gate.
The three segments of 40 ohm near the slope's peak are 5 um wide at the
PCell's least length of 0.5 um. The carrier model keeps its ladder law,
since R(k - 1) - R(k) may be negative.

14.4 Units, steering and kick
-----------------------------

The units give each code the current that its vvar needs with the ladder's
R(k). Units 10 to 15 are small, 0.5 to 1.2 um, since the rising ladder
carries most of their steps. Units 5 and 6 are drawn with two fingers. With
unit 6 as one 5.7 um finger the units' row grew taller than its neighbours
allowed, and Magic's ext2spice never finished on the flattened core (it ran
for 11 min, against 6 s for the core). A unit narrower than 2 um takes its
drain contact at the middle of its finger.

The steering switches grew from 2 to 4 um (section 14.7). The kick
capacitors were first sized for the search's mean step of 26.5 mV and then
returned to 0.52 pF, release 3's size, when the centred arrays' mean step
came to 28 mV (section 14.5). Each line kicks vvar by the mean step, while
the steps run from 33 mV at code 1 to 26 mV mid-band, so a change that
spans only the low codes overshoots or falls short by up to about 11 mV
before the ladder settles it.

14.5 Centring on the raised tail
--------------------------------

The hot tank loss raised the tail at code 0 from 5.4 to 6.9 mA (section 13).
The larger swing lowers the varactor's mean capacitance, so code 0 rose by
49 MHz at trim 4 while code 15 stayed. The model bench at typical (``signoff
sim signoff/dahlo.toml model_curve --corner typical`` on commit adbbe65)
then trimmed to 3, with a step error of 24.1 % at that trim. The units were
solved again from the model's new typical set: the carrier model ran with
vvar held at five levels about each code's vvar, a quadratic through them
gave each code's f(vvar), and the model's own free-running curve at trim 3
gave each code's offset from it, 10 MHz at code 0 falling to -1 MHz at code
15. The targets were equal steps from 4.965 to 6.275 GHz at trim 4 and fine
input 0.6 V, and each unit was scaled by the change of its current. The same
bench on the result (commit 6dc0388) chose trim 4 with a midpoint 22.6 MHz
above 5.60 GHz, and gave a step error of 1.6 %, a gain ratio of 1.20, an
overlap of 1.56 steps and a smallest span of 2.52 steps at typical.

14.6 Settling after a code change
---------------------------------

The kick still adds vdd * C / C(vvar) on every line, so finding F10 of the
review stands: the step that it should match is I * R, which moves with
process, trim and iref. A replica of a unit's current in a replica segment,
driving the kick inverters' supply, would follow it. It was not built in
this release, since the replica's supply must stay below vdd at ss, 125 C
and trim 7, which at about half of vdd would double the kick capacitors.
``make settling`` records vvar after the enable edge and after code changes
at typical, slow and fast, at trim 4 (section 14.8), and the datasheet
states the time that a band select must wait.

14.7 Source headroom at ss and 125 C
------------------------------------

The crossings run of release 3 found the smallest source Vsd at ss, 125 C
and 1.14 V, band code 15, trim 7 and fine input 0.2 V at 0.245 V against
0.25 V, and the case is now the project row source_headroom_hot. The attempts
are recorded below, each with ``signoff sim signoff/dahlo.toml headroom
--corner slow --at temp=125``.

1. Release 3's arrays: 0.245 V with vvar at 0.86 V (commit dcd9071).
2. The new arrays with 2 um steering switches: 0.223 V with vvar at
   0.879 V (working tree after commit 11611bf). R(15) is higher, so the
   fine input's current at 0.2 V lifts vvar further, and unit 6's
   steering switch dropped 38 mV at its 21 uA.
3. 4 um steering switches: 0.236 V with vvar at 0.884 V and 20 mV across
   unit 6's switch (the same tree).

vvar alone leaves 0.256 V there, so the row needs a switch drop under 6 mV
at 21 uA, where the switch's source sits 0.9 V above vss with its well at
vdd, or a lower vvar. vvar there is set by trim 7, which is 23 % above
nominal as the specification's range needs, by the hot iref and by the wcs
ladder. The slow process's production trim is 2, so trim 7 is not reached
by a trimmed part. Section 15.2 continues the attempts to the fix.

14.8 Settling figures
---------------------

``signoff sim sweeps/sweeps.toml settling --corner typical,slow,fast -j 3``
on commit 6dc0388 ran the settling deck of section 4.3 at each corner, at
trim 4 with the tail's gate held at vss. The table below gives the time for
vvar to stay within 1 mV of its final value.

.. list-table::
   :header-rows: 1

   * - Event
     - Typical (ns)
     - Slow (ns)
     - Fast (ns)
   * - en rises at code 0
     - 0
     - 0
     - 0
   * - code 0 to 15
     - 134
     - 439
     - 387
   * - code 15 to 0
     - 279
     - 585
     - 479
   * - en rises at code 15
     - 138
     - 440
     - 387

The review's aim of 1 mV within 500 ns holds at typical and fast and is
missed at slow after the change from code 15 to 0. The step from code 0 to
15 is 422 mV at typical, 392 mV at slow and 470 mV at fast, while the kick
scales with vdd alone, and the wcs ladder at slow gives the longest time
constant. These runs hold trim 4, not the corners' production trims of 2
and 5, and the deck records no figure at 100 ns, so the review's 10 mV at
100 ns was not measured. F10 stays open in signoff/pending.

14.9 Model's tank law against the code
--------------------------------------

The first sign-off run of the new arrays and the raised tail (``.ci/run`` on
a clean clone of commit 6dc0388) gave a model_agreement of 0.322 %, at code
10 and fine input 0.2 V, with -0.290 % at code 15 and fine input 1.0 V. The
model's vvar was within 0.6 mV of the transistors' at both points, so the
error lay in the tank law. Its held runs each take the code whose vvar lies
nearest their level, so the law had seen each vvar at one code only, while
the steeper tail now moves the swing, and with it the varactors' mean
capacitance, by more from code to code. Held runs at one level and two codes
showed it: at vvar 0.275 V code 11 ran 47 MHz below code 4, and at 0.459 V
code 4 ran 77 MHz below code 11, so the code's effect changes sign with vvar.

Three attempts are recorded, each with ``signoff sim signoff/dahlo.toml
model --corner typical``.

1. The fine law fitted from sweeps at codes 0, 5, 10 and 15 in place of 0
   and 15: 0.332 %. The fine law was not the cause, and the four-code
   sweep stays, since it costs only DC points.
2. A term in the code with one coefficient, from two more held runs at
   levels 2 and 4 of seven, each at a code 7 away from its own: 0.569 %,
   since one coefficient cannot change sign with vvar.
3. The term as a quadratic in u, from three more held runs at levels 1, 3
   and 5: 0.202 %, at code 0 and fine input 0.2 V, with every held run
   within 0.07 %.
4. Nine held levels in place of seven, with the three runs at another code
   at levels 1, 4 and 7: 0.211 %, at code 5 and fine input 0.2 V. There
   the model's vvar was 1.0 mV high in the free-running transient while
   its fine law met the DC sweep within 0.4 mV, and its swing was 4 % high.
5. The drive factor as a line in the code, fitted at every held run in
   place of one mean: 0.203 %, at the same point, with the model's swing
   there 3.6 % high.
6. Four held runs at another code, at levels 1, 3, 5 and 7 of nine:
   0.172 %, at code 5 and fine input 0.2 V.
7. The code's distance taken from the path, the code whose own vvar at
   fine input 0.6 V and trim 4 lies at that level (a cubic in vvar from the
   characterisation), in place of its distance from code 7.5: 0.174 %. The
   term then acts only off the path, at the fine input's ends and at other
   trims. This is the model of the release.

The term brought the model within 0.2 % of the transistors at all 48 points
of ``make curve16`` at typical (section 14.10), where the model without it
was above 0.2 % at nine of them. Its 16-code step error rose, though: at
typical it reads 12.7 % against the transistors' 6.2 %, since its frequency
errors, within 0.18 %, run from +0.13 % at code 0 through -0.15 % mid-band
to +0.09 % at code 15, and a bow of 8 MHz across the band moves single
steps by a few MHz. At fast the same model gives 22.1 % against the 20 % of
model_step_error (``signoff sim signoff/dahlo.toml model_curve --corner
fast`` on the working tree before commit 327aca9). The model without the
term gave 19.0 % (``.ci/run`` on a clean clone of commit 6dc0388), and the
term from three held runs with the drive's line gave 17.6 % (the working
tree before commit e34bdae). No transistor run of all 16 codes was made at
fast. Section 15.1 gives the fix.

The model bench now makes 13 held runs where it made 7, which costs about
3 CPU-minutes more at each of its five fits in the sign-off run (model at
typical, model_curve at three corners and the planted fault at typical).
The production fits of model_curve at slow and fast make nine held runs and
no term in the code, since their trim reads codes 0 and 15 at fine input
0.6 V, which lie on the held runs' own path.

14.10 Sixteen codes on the transistors
--------------------------------------

``make curve16`` ran once on commit 6dc0388, whose circuit the release keeps
(``signoff sim sweeps/sweeps.toml curve16 --corner typical -j 1``, 51 min of
wall time and 66 CPU-minutes beside the first clean-clone run). The trim
search measured trim 3 (4.9296 and 6.1663 GHz) and trim 4 (4.9607 and
6.2902 GHz) and chose trim 4, 25.5 MHz above the 5.60 GHz target.
doc/curve16_release4.csv was a copy of that run's curve16.csv, written by
sweeps/curve16.py, until section 15.7 replaced it. Its model column is that of release 3's model law.
``make curve16-model`` then runs the release's model alone against those
transistor points, with the model fitted afresh at typical. The table below
gives the 16-code figures at trim 4. Steps are taken at fine input 0.6 V, the
gain over 0.2 to 1.0 V, and overlap and span in mean steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - Mean step (MHz)
     - 88.63
     - 88.57
   * - Step error (%)
     - 6.19
     - 12.72
   * - Largest and smallest step (MHz)
     - 94.12 and 85.67
     - 99.84 and 82.61
   * - Gain ratio
     - 1.244
     - 1.235
   * - Smallest overlap (steps)
     - 1.47
     - 1.51
   * - Smallest span (steps)
     - 2.45
     - 2.47
   * - Edges (GHz)
     - 4.8609 and 6.4142
     - 4.8648 and 6.4165

The model's largest error over the 48 points is -0.177 % (code 9, fine input 1.0 V),
and every point lies within the 0.2 % of model_agreement
(``make curve16-model`` on commit 327aca9, its log in
build/sweeps/curve16_model). Release 3's model law, without the term in the
code, was above 0.2 % at nine of the 48 points, at most 0.350 % at code 11
and fine input 0.2 V, in the run of commit 6dc0388.

14.11 Sign-off run of the release
---------------------------------

``.ci/run`` on a clean clone of commit 327aca9 with an empty HOME exited 0
in 32 min 49 s and used 215.2 CPU-minutes (``/usr/bin/time -f "%U %S %e"``),
with the sweeps of sections 14.10 and 12.2 running beside it for part of the
time. signoff/dahlo.toml ended SIGNOFF OPEN and signoff/dahlo_core.toml
SIGNOFF PASS, and all four planted faults failed their checks. That is over the 200 CPU-minutes of the budget (architecture,
section 6). The clean-clone run of commit 6dc0388 used 217 CPU-minutes and
that of commit 1a31767 249, the first beside two sweeps and the second alone
for most of its time. Against release 3's 136 CPU-minutes the release adds
the weak point's trim search and runs in the oscillation and startup benches,
the production fits of model_curve at slow and fast, and the held runs of
the model's term in the code, 13 where there were 7 at each of four fits.
The planted bias fault now reruns the headroom bench's one operating point
in place of the whole model_curve bench at typical. The budget is left
open in signoff/pending, and the next cuts are the weak point's trim search,
which the oscillation and startup benches both run, and the held runs.

14.12 VVAR offset of the release
--------------------------------

``make vvar-offset`` ran again on the circuit of commit 1a31767, which the
release keeps, beside the release's sign-off run. Against the end of the
500 ns runs, vvar in the benches' window of 17 to 25 ns sits 4.62 mV high at
code 0 and 2.50 mV high at code 15, and the frequency 12.2 MHz (0.246 %) and
6.8 MHz (0.108 %) high. The offset falls to 1/e in 124 and 98 ns. Code 0's
offset grew from release 3's 2.56 mV (section 12.2) with its tail and swing.
The datasheet gives these figures beside the tuning curve. The model's own
500 ns runs of that target were not read for this release.

15. Equal steps at every corner and the CPU budget
==================================================

15.1 Step error at fast
-----------------------

The model bench's step error at fast was 22.1 % against the 20 % of
model_step_error (section 14.9). Its steps rose from 74.7 MHz at code 1 to
111.7 MHz at code 15. The same tilt, smaller, showed at every corner and on
the transistors: the top three steps ran 6 to 18 % above the mean at
typical, slow and fast in the model, and on the transistors at typical
code 15's step was 6.2 % above the mean and code 1's 3.3 % below
(``make curve16`` on commit 6dc0388, section 14.10). At fast the varactor's curve lies higher, so
the low codes sit on the flatter part of the slope and the tilt is largest.

The units were tilted to share the error between the corners. Each step was
scaled by a factor that falls smoothly from code 1 to code 15, the factor
that best evens out all three corners raised to the power 0.7, which leaves
typical and the transistors near their old figures. From the model's steps
of the clean-clone run of commit 327aca9 and the transistor steps of make
curve16, the scaling predicted step errors of 4.8 % at typical, 7.8 % at
slow, 15.0 % at fast and 7.0 % on the transistors at typical, and with the
end levels of attempt 3 below 5.6, 7.3, 16.3 and 7.5 %. The targets
for vvar followed from the ladder's R(k), and each unit's width moved by its
change of current at 2.44 uA/um, the slope of the array's own widths
against their currents. Units 13 to 15 would need 0.25 um. They stop at
0.30 um, where the drain pad needs a taller Metal1 stub to meet the least
Metal1 area, and unit 12 takes the difference.

Three attempts are recorded, each with ``signoff sim signoff/dahlo.toml
model_curve`` or, after the benches merged (section 15.5), ``model`` at the
corner.

1. The tilt alone, with vvar(0) held: code 15 fell by 6.7 MHz at trim 5 at
   fast, and the model's production trim at fast moved from 5 to 6, whose
   midpoint lay 0.2 MHz nearer the target. There the model's top codes
   flattened, and its gain ratio read 1.58 against 1.5 with a step error of
   10.5 %. Slow gave 7.3 % and 1.31.
2. The tilt with vvar(15) held: fast trims to 5 again, but the source
   headroom at ss and 125 C fell to 0.2486 V (section 15.2).
3. The tilt with vvar(0) raised by 8 mV and vvar(15) lowered by 6 mV, which
   holds the trim midpoint within about 1 MHz at fast and typical. vvar(0)
   rises through the base source, 26.4 uA in place of 25.0, and unit 1
   takes 1.4 uA less, so code 0's R, gain and pole stay. This is the
   release's circuit (commit 9a1b3fb).

The table below gives the model bench's 16-code figures of attempt 3 at each
corner's production trim, from ``signoff sim signoff/dahlo.toml model`` on
commit 9a1b3fb, beside the clean-clone run of commit 327aca9. The release
run of commit ab7e243 gives the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Step error (%)
     - Gain ratio
     - Smallest overlap (steps)
     - Smallest span (steps)
   * - Typical
     - 4
     - 6.44, was 12.72
     - 1.254, was 1.235
     - 1.53, was 1.51
     - 2.51, was 2.47
   * - Slow
     - 2
     - 7.44, was 11.57
     - 1.308, was 1.301
     - 1.49, was 1.44
     - 2.45, was 2.40
   * - Fast
     - 5
     - 13.86, was 22.10
     - 1.279, was 1.294
     - 1.44, was 1.31
     - 2.19, was 2.08

The model's production trim at fast now has its midpoint 27.6 MHz below the
target and trim 6's 38.2 MHz above it. The model at typical agrees with the
transistors within 0.128 % (model_agreement, the same run). The tuning bench
at fast on the transistors chose trim 5 too, 27.2 MHz below the target
against 38.1 MHz above at trim 6, with a gain ratio of 1.268 and a step
error over codes 0, 5, 10 and 15 of 1.77 % (``signoff sim
signoff/dahlo.toml tuning --corner fast`` on commit 9a1b3fb).

Both searches read their midpoints early in runs that start with en high, the
model bench's over 17 to 25 ns and the tuning bench's over 6 to 12 ns (section
15.4), so they lie above their steady values by at least the offset of section
14.12. On a tester, whose steady frequencies lie that far below the search's
midpoints, the fast process itself trims to 6. There the model's fast set
flattens the top codes, as it did on the units of attempt 1. The transistors
keep code 15's gain near the other codes', so the model understates it at fast
and trim 6. The datasheet's fast column stays at trim 5, and the model's fast
set was not refitted for trim 6.

15.2 Source headroom at ss and 125 C, continued
-----------------------------------------------

The attempts of section 14.7 go on below, each with ``signoff sim
signoff/dahlo.toml headroom --corner slow --at temp=125``.

4. The tilted units of attempt 1 above with 4 um steering switches:
   0.2392 V with vvar at 0.8791 V.
5. Steering switches of three fingers of 4 um: 0.2500 V with vvar at
   0.8827 V. The switch dropped 7.4 mV, and the wider switch's lower drop
   lifts the sources' own Vsd and with it their current, so vvar rose by
   3.5 mV.
6. Four fingers of 4 um: 0.2513 V with vvar at 0.8831 V. With vvar(15)
   held (attempt 2 of section 15.1) the same switches gave 0.2486 V.
7. Four fingers with the units of attempt 3 of section 15.1: 0.2549 V with
   vvar at 0.8796 V and 5.6 mV across the worst switch. This meets the row
   (commit 9a1b3fb). At ff, 125 C and 1.14 V, source_headroom reads
   0.3532 V.

Each steering switch now has two drains on vvar, and the fine_pole row reads
1.079 MHz at slow in the release run against 1.080 MHz before (section
15.6). The planted bias-mirror fault still fails source_headroom, at
0.2084 V (``signoff run signoff/dahlo.toml --only faults`` on the tree of
commit 9a1b3fb).

15.3 Weakest trim code
----------------------

The oscillation and startup benches ran the weak point at the trim that
production would choose on the slow process, which cost each of them a trim
search of six 12 ns runs. The swing at the weak point rises steadily with
the trim code, since a lower trim lowers vvar and the frequency, where the
varactors' loss is highest. A scratch bench that ran the oscillation bench's
deck at the weak point on the circuit of commit 327aca9 gave 333.0 mV at
trim 0, 350.4 mV at trim 2 (the production trim), 377.8 mV at trim 5 and
396.4 mV at trim 7. Both benches now run trim 0, the first code of the
range, and ``make weak-trims`` runs all eight codes and fails if another
code is weaker. The table below gives its run on commit 9a1b3fb.

.. list-table::
   :header-rows: 1

   * - Trim code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Divider amplitude (mV)
     - 337.1
     - 346.3
     - 355.6
     - 365.2
     - 374.9
     - 384.7
     - 394.6
     - 404.0

The oscillation bench at slow on commit 9a1b3fb gives
337.1 mV at the weak point, with 499.4 mV at code 0 and 440.6 mV at code 15
(``signoff sim signoff/dahlo.toml oscillation --corner slow``). That meets
oscillation_amplitude's 300 mV and lies below the target of 340 mV of
section 13, which was set at the production trim, 2, where the swing is
355.6 mV.

15.4 Trim search on short runs
------------------------------

The tuning bench's trim search measures codes 0 and 15 at fine input 0.6 V
at 27 C and 1.20 V on each corner's process, at two or three trim codes.
Those runs now last 12 ns with a 6 ns window, as the model bench's held runs
do, in place of 25 ns with an 8 ns window. At typical the search's trim 4
and the grid's trim 4 run at the same conditions: the 12 ns runs gave a
midpoint of 5.62916 GHz against 5.62762 GHz from the 25 ns runs, 1.5 MHz or
0.027 % higher, where a shift of both trims' midpoints by 10 MHz would make
trim 3 the nearer (``signoff sim signoff/dahlo.toml tuning --corner
typical`` on commit 9a1b3fb). ``make search-length`` runs the whole search both ways at each
corner and fails if the chosen codes differ. On commit 9a1b3fb both ways
chose trim 4 at typical, 2 at slow and 5 at fast, and every midpoint of the
12 ns runs lay 1.4 to 1.7 MHz above that of the 25 ns runs.

The table below gives the tuning bench's figures on commit 9a1b3fb, each
corner from ``signoff sim signoff/dahlo.toml tuning --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Step error (%)
     - Untrimmed step error (%)
     - Gain ratio
     - Edges (GHz)
     - Smallest span (steps)
   * - Typical
     - 4
     - 5.84
     - 5.84
     - 1.099
     - 4.8799 and 6.3986
     - 2.56
   * - Slow
     - 2
     - 8.38
     - 14.04
     - 1.198
     - 5.1116 and 6.3969
     - 2.52
   * - Fast
     - 5
     - 1.77
     - 5.20
     - 1.268
     - 4.6643 and 6.2619
     - 2.16

The step error before trim at slow, at trim 4, rose from 8.1 % in the run
of commit 327aca9 to 14.0 %. Its stretch row is reported with no limit.

The startup bench at slow and 125 C gives 4.23 ns, at the weak point at
trim 0, with 3.26 to 4.02 ns at codes 0 and 15 (``signoff sim
signoff/dahlo.toml startup --corner slow --at temp=125`` on commit 9a1b3fb).

15.5 One model bench
--------------------

The model bench and the model_curve bench both characterised the blocks and
fitted the model at typical, with the same 13 held runs, since benches share
no results. They are now one bench, model, which runs at every corner. It
fits the corner's set and, at typical alone, compares it with the 12
transistor points of model_agreement. At slow and fast it fits a second set
at the corner's process, 27 C and 1.20 V, for production's trim. It then
trims and runs the 16 codes at every corner. The project rows on the 16-code
figures now read model.step_error_pct and the like, and ``make model-params``
copies each corner's card from the model bench's folder.

15.6 Sign-off run of the release
--------------------------------

``.ci/run`` on a clean clone of commit ab7e243 with an empty HOME and
CI=true exited 0 in 24 min 44 s and used 147.6 CPU-minutes (user 146.5,
system 1.1, ``/usr/bin/time -f "%U %S %e"``). signoff/dahlo.toml ended
SIGNOFF OPEN with only the five band-select rows open, and
signoff/dahlo_core.toml ended SIGNOFF PASS. All four planted faults failed
their checks. Two other simulations ran beside it the whole time, ``make
curve16`` on two workers (section 15.7) and the schematic runs of section
16 on two more, and the machine's load average stood near 23 on its 8
cores. The table below gives its steps from the run's own lines.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - CPU time (user and system)
   * - Environment, decoder netlist, tests, layout, extraction and rules
     - 63 s
     - about 1 min
   * - ``signoff run signoff/dahlo.toml``, with its two planted faults
     - 23 min 41 s
     - 133.6 min
   * - ``signoff run signoff/dahlo_core.toml``, at the same time, with its
       two planted faults
     - 13 min 54 s
     - 12.9 min
   * - Whole run
     - 24 min 44 s
     - 147.6 min

Against the 215.2 CPU-minutes of the run of commit 327aca9 (section 14.11),
signoff/dahlo.toml fell from 196.4 to 133.6 CPU-minutes. signoff reports no
CPU time by bench, and no bench was timed alone for this release. The cuts
are the weak point's trim searches, twelve 12 ns runs (section 15.3), the
second fit at typical, 13 held runs with their characterisation and
corrections (section 15.5), and the tuning bench's trim runs, now 12 ns,
16 of them over three corners (section 15.4). The startup bench's runs end at
18 ns in place of 20 ns. The run is within the budget of 200 CPU-minutes of
the plan, which a 2-core machine that stays busy would take in about 75 min
of wall time.

The same command on a clean clone of commit c714d00, which changes only
documents, the settling sweep and its make target, comments and the
committed cards against commit ab7e243, ran alone on the machine. It exited 0 in 20 min 31 s with
155.3 CPU-minutes (user 154.1, system 1.1), of which signoff/dahlo.toml
took 140.5 and signoff/dahlo_core.toml 13.8, and every row's figure in
spec/values.csv was the same as in the run of commit ab7e243. The two runs'
CPU times differ by 5 % with the machine's load, so the budget's margin is
read from the larger.

The same command on a clean clone of commit 31f5000, which changes only
documents and the trim tool's help against commit fe47ef1, ran alone on an
8-core AMD EPYC machine. It exited 0 in 25 min 44 s with 193.2 CPU-minutes
(user 191.7, system 1.4), of which signoff/dahlo.toml took 174.2 and
signoff/dahlo_core.toml 17.6. Every figure of its figures file was the same
as in the run of commit ab7e243, except the decoder flow's own wall time. The
same benches took 24 % more CPU time than in the run of commit c714d00, so
the budget's margin is read from this run and is 3.4 %.

15.7 Sixteen codes on the transistors
-------------------------------------

``make curve16`` ran again on commit 9a1b3fb, whose circuit the release
keeps (``signoff sim sweeps/sweeps.toml curve16 --corner typical -j 1``,
about 43 min of wall time beside the runs of section 15.6). The trim search
measured trim 3 (4.9490 and 6.1489 GHz) and trim 4 (4.9821 and 6.2731 GHz)
and chose trim 4, 27.6 MHz above the 5.60 GHz target. doc/curve16_release4.csv
is now a copy of that run's curve16.csv, written by sweeps/curve16.py, whose
model column is that of the release's model fitted afresh at typical. The
table below gives the 16-code figures at trim 4 beside those of commit
6dc0388 (section 14.10). Steps are taken at fine input 0.6 V, the gain over
0.2 to 1.0 V, and overlap and span in mean steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
     - Transistors, commit 6dc0388
   * - Mean step (MHz)
     - 86.07
     - 85.99
     - 88.63
   * - Step error (%)
     - 8.43
     - 6.44
     - 6.19
   * - Largest and smallest step (MHz)
     - 91.68 and 78.81
     - 89.72 and 80.46
     - 94.12 and 85.67
   * - Gain ratio
     - 1.264
     - 1.254
     - 1.244
   * - Smallest overlap (steps)
     - 1.50
     - 1.53
     - 1.47
   * - Smallest span (steps)
     - 2.49
     - 2.51
     - 2.45
   * - Edges (GHz)
     - 4.8799 and 6.3986
     - 4.8839 and 6.4000
     - 4.8609 and 6.4142

The model's largest error over the 48 points is -0.142 % (code 8, fine
input 1.0 V), and every point lies within the 0.2 % of model_agreement. The
transistors' steps now fall from 91.7 MHz at code 4 to 78.8 MHz at code 12,
where on commit 6dc0388 they rose towards code 15. Their step error lies
about a point above the 7.5 % that the scaling of section 15.1 predicted,
since the scaling held each code's slope of frequency against vvar fixed,
while model_step_error, which the model bench measures, fell at every
corner.

15.8 Settling on the release's circuit
--------------------------------------

The settling deck now takes the trim code as a parameter and prints vvar's
largest error from 100 ns after each event on, as on the commits of section
16, and ``make settling`` runs trim 4 at every corner and the production
trims of 2 at slow and 5 at fast. The table below gives its run on the
circuit of commit ab7e243, extracted, each entry the time to stay within
1 mV and then the error after 100 ns, for the change from code 0 to 15 and
for the change back.

.. list-table::
   :header-rows: 1

   * - Corner and trim
     - Code 0 to 15
     - Code 15 to 0
   * - typical, 4
     - 249 ns, 4.6 mV
     - 382 ns, -8.2 mV
   * - slow, 2
     - 538 ns, 48.0 mV
     - 697 ns, -55.2 mV
   * - slow, 4
     - 457 ns, 25.5 mV
     - 607 ns, -30.6 mV
   * - fast, 5
     - 408 ns, -30.0 mV
     - 511 ns, 31.4 mV
   * - fast, 4
     - 377 ns, -20.1 mV
     - 455 ns, 19.6 mV

Against commit a7bd1df (section 16.1) the times at typical grew from 134
and 279 ns, since the steps from code 0 to 15 now add up to about 3 % less
while the kick capacitors stayed, and the slow and fast cases moved by up to
24 ns. The kick was not resized, since finding F10 stays open and the
kick's sizing belongs with its replica.

15.9 Sweeps again on the release's circuit
------------------------------------------

``make pushing`` and ``make model-step`` ran again on the circuit of commit
ab7e243, the second with the committed typical parameter set of that run.
The table below gives the pushing against the run of commit fa93b76.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 15
   * - Static pushing, 1.14 to 1.26 V (MHz/V)
     - -2267, was -2232
     - -2648, was -2792
   * - Pushing at 100 kHz (MHz/V)
     - 2441, was 2458
     - 2372, was 2542
   * - Pushing at 1 MHz (MHz/V)
     - 1968, was 2066
     - 2018, was 2276
   * - Pushing at 10 MHz (MHz/V)
     - 964, was 969
     - 369, was 500

In ``make model-step`` the pole from a 0.1 V fine-input step is 1.169 MHz in
the model against 1.160 MHz in the transistors at code 0, and 1.573 against
1.527 MHz at code 15, and after the enable edge at code 15 the model
settles within 1 mV in 236 ns against the transistors' 250 ns. A model run
took 0.38 to 0.40 s of wall time against 11.3 to 13.1 s for the transistors.
``make vvar-offset`` on the same circuit gives vvar in the benches' window of
17 to 25 ns 4.79 mV above the end of the 500 ns run at code 0 and 2.49 mV at
code 15, and the frequency 12.8 MHz (0.258 %) and 6.9 MHz (0.110 %) high,
falling to 1/e in 124 and 98 ns. The model's own runs give 4.53 and
2.25 mV, 12.0 MHz (0.242 %) and 6.2 MHz (0.099 %).

15.10 Crossings
---------------

``make crossings`` ran on the circuit of commit ab7e243. Its script first
marked every oscillation run failed, since the oscillation bench runs code 8
at typical alone and the row oscillates_typical then has no value at a
crossing, so the script now leaves that row out of its check. The table
below gives the oscillation bench's figures at trim 4 and fine input 0.6 V,
at codes 0 and 15, and the headroom bench's smallest source Vsd at code 15,
trim 7 and fine input 0.2 V. The slow crossings add the weak point of
section 15.3.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f (GHz)
     - Amplitude (mV)
     - Largest swing (mV)
     - Tank peak (V)
     - Smallest Vsd (V)
   * - ss, 125 C, 1.14 V
     - 5.132, 6.598
     - 397.6, 409.4, weak point 337.1
     - 360.3
     - 1.422
     - 0.255
   * - ff, -40 C, 1.26 V
     - 4.802, 5.860
     - 518.0, 392.1
     - 465.1
     - 1.575
     - 0.637
   * - ff, 125 C, 1.14 V
     - 4.945, 6.316
     - 386.2, 361.3
     - 333.7
     - 1.386
     - 0.353
   * - ss with bcs passives, -40 C, 1.14 V
     - 5.232, 6.292
     - 510.2, 415.3, weak point 349.8
     - 511.8, missed
     - 1.463
     - 0.501
   * - ff with wcs passives, 125 C, 1.26 V
     - 4.766, 6.304
     - 399.1, 404.7
     - 343.6
     - 1.520
     - 0.323

At ss with bcs passives, -40 C and 1.14 V, code 0's single-ended swing is
511.8 mV against the 500 mV of the project row swing_stress, which CI holds
at the specification's corners, where slow reads 486.8 mV. With bcs
passives the tail reference's rppd gives more current than with the wcs
passives of the slow corner, so code 0's swing rises above the slow
corner's. No fix was made in this release,
and the case stands in signoff/pending. The largest
tank peak, 1.575 V at ff, -40 C and 1.26 V, stays within 1.6 V.

16. Kick that follows I * R, an attempt
=======================================

The work of this section was done on commits d99f8e2 to 3618f3d, from
commit a7bd1df, before the unit sources of section 15.1. The main line keeps
those commits in its history through commit 77880b2 without their changes,
since the core has no layout for the new capacitors, the model with its kick
law misses model_agreement, and the kick supply's noise would cost about
4 dB of phase noise at code 15. The file names and figures below are those
of those commits. The release keeps the kick of section 14.4, and finding
F10 stays open in signoff/pending.

16.1 Failure
------------

Each thermometer line that rises drove its kick capacitor from a local
inverter on vdd, so vvar jumped by vdd * C / C(vvar), while the step that it
must match is the array's I * R, which moves with process, trim and iref
(finding F10). The settling deck of section 4.3 now takes the trim code as a
parameter and prints the largest error of vvar from 100 ns after each event
on, beside the time to stay within 1 mV. The table below gives both for the
change from code 0 to 15 and back on commit a7bd1df with the core from its
extraction, each run by ``signoff sim sweeps/sweeps.toml settling --corner
CORNER --at trim_code=N``. The enable edge at code 15 gives the same figures
as the change from code 0 to 15 within 4 ns and 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Corner and trim
     - 0 to 15, 1 mV (ns)
     - 15 to 0, 1 mV (ns)
     - 0 to 15, after 100 ns (mV)
     - 15 to 0, after 100 ns (mV)
   * - typical, 4
     - 134
     - 279
     - 1.4
     - -3.8
   * - slow, 2
     - 529
     - 687
     - 45.4
     - -51.5
   * - slow, 4
     - 439
     - 585
     - 22.4
     - -26.4
   * - fast, 5
     - 414
     - 527
     - -33.1
     - 36.1
   * - fast, 4
     - 387
     - 479
     - -23.0
     - 24.0

The aim is 10 mV 100 ns after any code change and 1 mV by 500 ns, at each
corner's production trim and at trim 4. Only typical met it. The same deck
on the schematic of the same commit gave 136 and 276 ns at typical, 534 and
691 ns at slow and trim 2, and 443 and 588 ns at slow and trim 4, within
5 ns and 0.7 mV of the extraction.

16.2 Kick supply
----------------

dahlo_kick (spice/dahlo_kick.sp) holds the kick inverters' supply, vkick, at
twice the voltage of a replica. The replica is a PMOS on vbp of four bias
units' width, 40 uA at trim 4, into an rppd of 9.87 kOhm of the ladder base
segment's width, so it follows trim, iref, the PMOS process and the ladder's
sheet resistance and temperature. It was first one unit into 39.5 kOhm, and
section 16.9 gives the reason for four. A symmetrical OTA with a PMOS pair
compares half of vkick, from two equal rppd units, with the replica and drives
a PMOS pass device from vdd. The symmetrical form lets the pass device's gate
sit a Vsg below vdd at any supply while the inputs stay near 0.4 V. A first OTA
with a plain NMOS mirror load could not lift the gate high enough at fast and
1.26 V, where vkick was 4.5 % high. The pair's wells sit on its tail, so the
inputs work down to the replica's 0.32 V at slow and trim 2. An NMOS capacitor
of about 40 pF on vkick sets the loop's main pole and holds the droop of a kick
of all 15 lines to about 9 %, which the loop recovers within about 20 ns. Every
branch takes its bias from vbp, which stays on while en is low, so vkick is
ready at the enable edge. The block has no layout in this release and is
simulated from its schematic, as dahlo_bias is. spice/dahlo_vco.sp and the
static-line top include it.

The kick_loop bench (benches/kick_loop.sp, project rows kick_phase_margin
and kick_regulation_*) prints vkick against twice the replica's voltage, the
pass device's headroom and the loop's phase margin. The loop gain comes from
an AC current into the replica node, since the closed-loop ratio H of the
divider tap to the replica gives T = H / (1 - H). The load at code 15 is one
inverter of the fifteen PMOS's width and one capacitor of their summed
10.8 pF in series with 11 pF for the rest of vvar, and the PMOS is off for
code 0. The table below gives the figures of ``signoff sim
signoff/dahlo.toml kick_loop --corner typical,slow,fast`` on commit
874f376, the lower of the two loads, with the rows' production trims at
1.14 V.

.. list-table::
   :header-rows: 1

   * - Case
     - vkick (V)
     - Error against twice the replica (%)
     - Headroom (V)
     - Loop gain (dB)
     - Crossover (MHz)
     - Phase margin (degrees)
   * - typical, trim 4, 1.20 V
     - 0.801
     - 0.07
     - 0.399
     - 33.9
     - 13.3
     - 73.0
   * - slow, trim 4, 1.14 V
     - 0.747
     - -0.57
     - 0.393
     - 33.9
     - 13.3
     - 73.6
   * - fast, trim 4, 1.26 V
     - 0.894
     - 0.58
     - 0.366
     - 32.0
     - 13.0
     - 73.6
   * - typical, trim 4, 1.14 V
     - 0.797
     - -0.03
     - 0.343
     - 32.5
     - 12.6
     - 74.2
   * - slow, trim 2, 1.14 V
     - 0.636
     - -0.53
     - 0.504
     - 34.7
     - 12.8
     - 72.7
   * - fast, trim 5, 1.14 V
     - 0.947
     - 0.16
     - 0.193
     - 24.9
     - 11.3
     - 77.6
   * - fast, trim 7, 1.14 V
     - 1.060
     - -1.20
     - 0.080
     - 8.9
     - 6.0
     - 102.5

The trim 7 row was run with ``--at trim=7 --at vdd=1.14`` at fast. There the
pass device nears the edge of saturation with 80 mV of headroom, the loop
gain falls to 8.9 dB and vkick sits 1.2 % below twice the replica, which is
still regulation. Production never sets trim 7 at the fast process, whose
trim is 5. The table was run with the one-unit replica. With four units the
same command gave the same vkick, errors and margins within 0.01 % and
0.1 degree, and the block draws 124 uA at typical (kick_supply_current_ua),
90 to 160 uA over the production cases.

16.3 Kick capacitors and the vvar decoupling
--------------------------------------------

Each line's capacitor is sized for its own step at typical, trim 4 and fine
input 0.6 V, from the dc_table sweep: 33.4 mV for line 0, falling to
25.6 mV at line 10 and rising to 29.3 mV at line 14. With vkick at 0.860 V
against 22 pF the capacitors run from 0.85 pF (23.8 um square) to 0.65 pF
(20.8 um), 10.8 pF in all against release 3's 7.8 pF. vkick at typical can
be at most about 0.92 V, because the fast corner's step at trim 5 is 1.19
times typical's and the pass device needs about 40 mV of headroom at
1.14 V, and the capacitors grow as vkick falls.

The larger capacitors would have raised vvar's capacitance by 3 pF and
lowered the fine path's pole at slow, 1.080 MHz in the release, below its
1 MHz row. The vvar decoupling gave up the same capacitance. It was first a
PMOS of 770 um of width in place of 1000 um, and then a MIM capacitor of 7.7 pF
(71.6 um square), for the reason of section 16.4. The table below gives
the lowest fine-path pole over the 16 codes, which lies at code 0, from
``signoff sim sweeps/sweeps.toml fine_path --corner typical,slow,fast
--schematic`` on each commit.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Typical (MHz)
     - Slow (MHz)
     - Fast (MHz)
   * - Commit a7bd1df, PMOS decoupling of 1000 um
     - 1.179
     - 1.068
     - 1.321
   * - Commit 874f376, MIM decoupling of 7.7 pF
     - 1.263
     - 1.082
     - 1.493

16.4 Attempts
-------------

The kick was brought within the aim in four steps, each run on the
schematic with ``signoff sim sweeps/sweeps.toml settling --corner CORNER
--at trim_code=N --schematic``. The table below gives the worst of the two
code changes at each case, the time to 1 mV and then the error after 100 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Typical, 4
     - Slow, 2
     - Slow, 4
     - Fast, 5
   * - 1. vkick 0.86 V, PMOS decoupling (commit b830b79)
     - 101 ns, 1.0 mV
     - 485 ns, 24.3 mV
     - 512 ns, 18.6 mV
     - 429 ns, 15.5 mV
   * - 2. MIM decoupling, vkick 0.81 V
     - 220 ns, 3.5 mV
     - not run
     - 412 ns, 14.3 mV
     - 230 ns, 3.6 mV
   * - 3. Inverter wells on vkick, vkick 0.80 V
     - 123 ns, 1.3 mV
     - 413 ns, 14.2 mV
     - 372 ns, 10.2 mV
     - 276 ns, 5.3 mV
   * - 4. Inverter PMOS 12 um (commit 874f376)
     - 44 ns, 0.2 mV
     - 352 ns, 8.8 mV
     - 377 ns, 7.9 mV
     - 272 ns, 5.9 mV

In step 1 vkick followed the step to within 0.5 % at slow and fast, yet
the kick was 6.8 % too large at slow and 6.6 % too small at fast. The
small-signal capacitance of vvar moved by under 2.5 % over the corners, and
with every kick capacitor cut to 7 um vvar still lay 60 % and 59 % of the
step short 20 ns after the change at typical and slow, so the rest of the
response was alike. The cause is the capacitor corners. The MIM kick
capacitors move by 10 % at wcs and bcs while the PMOS decoupling and the
varactors do not, so the kick's share of vvar's capacitance moved with the
corner. With the decoupling a MIM capacitor too and vkick still at
0.86 V, the kick was 9.6 % too large at slow and 3.5 % at fast, a spread of
6 % against 13 %. vkick was then set 7 % lower, which left 3.9 % too large
at slow and 1.6 % too small at fast. The varactors, about a sixth of vvar's
capacitance, still set that spread.

Steps 3 and 4 cut the kick's own time. With the inverters' PMOS on vdd
wells and at 4 um, vkick's 0.63 V at slow and trim 2 drove them so weakly
that the kick took about 20 ns. The ladder then added charge while vvar was
still low, and vvar overshot by about 22 mV at 50 ns once the kick was
complete. Wells on vkick remove the body effect and three times the width
brings the kick to about 12 ns at slow.

16.5 Settling figures
---------------------

The table below gives the time to 1 mV and the error after 100 ns on the
schematic of commit 874f376, against the same deck on the schematic of
commit a7bd1df. Each entry gives the change from code 0 to 15 and then from
15 to 0. The enable edge at code 15 follows the change from 0 to 15 within
2 ns and 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Corner and trim
     - Before, 1 mV (ns)
     - Before, after 100 ns (mV)
     - After, 1 mV (ns)
     - After, after 100 ns (mV)
   * - typical, 4
     - 136, 276
     - 1.4, -3.6
     - 44, 6
     - 0.2, -0.2
   * - slow, 2
     - 534, 691
     - 46.0, -51.7
     - 352, 328
     - 8.8, -4.7
   * - slow, 4
     - 443, 588
     - 22.7, -26.5
     - 337, 377
     - 7.9, -6.5
   * - fast, 5
     - 421, 533
     - -33.6, 36.4
     - 252, 272
     - -5.8, 5.0
   * - fast, 4
     - 393, 484
     - -23.6, 24.4
     - 262, 289
     - -6.6, 5.8

The aim of 10 mV after 100 ns and 1 mV by 500 ns is met at every case run.

16.6 Supply, start-up and oscillation
-------------------------------------

``signoff sim signoff/dahlo.toml supply --corner typical --schematic``
gave a supply current of 9.512 mA on commit 874f376 against 9.418 mA on the
schematic of commit a7bd1df. The kick block's 94 uA with the one-unit
replica makes the difference. The four-unit replica adds 30 uA, about
9.54 mA by the kick_loop bench's current, which the supply bench did not
measure. Both stay within the specification's 10 mA.

``signoff sim signoff/dahlo.toml startup --corner slow --schematic`` on the
circuit of commit 874f376 gave 2.77 ns at -40 C (2.23 ns at code 0). The 125 C
point ran alone with ``--at temp=125`` and gave 3.96 ns at code 0, 3.55 ns at
code 15 and 5.14 ns at the weakest point, where the bench's trim search on the
schematic chose trim 1, as the oscillation bench on the schematic of commit
a7bd1df did. The release's extracted figures were 2.34 and 4.11 ns (datasheet).
The kick at the enable edge is slower than before. In the settling runs at slow
and trim 4 on the schematic, vvar lay 145 mV below its final value 5 ns after
en rose at code 15 and 39 mV below at 10 ns, against 71 mV below and 54 mV
above on commit a7bd1df. The start-up times above include that.

``signoff sim signoff/dahlo.toml oscillation --corner slow --schematic`` on the
circuit of commit 874f376 gave 348.2 mV at the divider at the weakest point, a
largest single-ended swing of 498.5 mV and a tank peak of 1.444 V, against
349.0 mV, 498.5 mV and 1.448 V on the schematic of commit a7bd1df. Code 0 ran
2.6 MHz lower and code 15 0.9 MHz lower. The swing stays within 1.5 mV of its
500 mV row on both commits, on the schematic.

16.7 Model
----------

The carrier model (model/dahlo_vco.va) drove ddt(c_kick * code * V(vdd)).
It now drives each line's own capacitor, c_kick1 to c_kick15, from a
supply of kick_ratio * scale * i_base * r_base, where scale is the model's
array-current scale from trim and iref and i_base and r_base are its base
current and base resistance at the corner. The supply is limited smoothly
at kick_drop below vdd. benches/model.py measures the 15 capacitors as it
measured c_kick, and takes kick_ratio from vkick in the block runs against
its own fit of i_base and r_base. kick_drop is 0.04 V, from the pass
device's 43 mV of headroom once vkick saturates (kick_loop at fast, trim 7
and 1.05 V). The model leaves out the supply's droop and recovery, about
9 % for 20 ns after a kick of all 15 lines.

``signoff sim signoff/dahlo.toml model --corner typical --schematic`` gave
a model_agreement of 0.220 % on commit c3369aa, above the specification's
0.2 %, against 0.182 % for the same command on the schematic of commit
a7bd1df. Both runs used two workers in place of the bench's four, to keep to
two simulations at once, which changes no figure. The error grew at code 0,
from 0.163 to 0.220 % at fine input 0.2 V and from 0.133 to 0.191 % at
0.6 V, and fell slightly at codes 5 and 10. No transistor point has a code
change in it, so the kick law does not enter them. The same command with
the decoupling put back to a PMOS of 770 um, and the rest of commit 874f376,
gave 0.191 % (0.191 and 0.162 % at code 0), so the MIM decoupling adds
about 0.03 % at code 0 and the rest of the change about 0.01 %. That cause
was not taken further, and the row is missed on this branch. The release's
0.174 % is on the extraction, which was not run.

16.8 Not run
------------

The following were not run on this circuit.

1. The layout. layout/dahlo_core.py still draws release 3's kick
   capacitors, the kick inverters with 4 um PMOS in the array's vdd well,
   the PMOS decoupling and no vkick pin. The extraction, the core's DRC and
   LVS and every bench that simulates the extraction therefore fail until
   the core is redrawn. The fifteen kick capacitors need about 7,200 um2
   of MIM against release 3's 5,200 um2, and the decoupling 5,100 um2 of
   MIM in place of a PMOS of 1,000 um2 of gate, so the capacitors no
   longer fit over the slices as drawn.
2. ``make settling`` and every figure above on the extraction. Every
   settling, start-up and supply figure of this section is from the
   schematic.
3. ``signoff run`` on either configuration, and the tuning, model_curve,
   noise, vbias, headroom and core_oscillation benches. The fine_pole row's
   own bench, model_curve, was not run, and the poles above come from the
   fine_path sweep on the schematic only.
4. The noise bench with vkick in it (section 16.9).
5. Mismatch of the replica and the OTA, which moves vkick and so every
   kick by the same share.
6. The crossings of section 7, and trims other than those in the tables.
7. The committed parameter cards in model/params/, which ``make
   model-params`` writes from the extraction. They still hold c_kick.

16.9 Noise of the kick supply
-----------------------------

The kick_loop bench also prints vkick's noise at 1 MHz with the code 15 load.
``signoff sim signoff/dahlo.toml kick_loop --corner typical,slow,fast`` with
that print, on the circuit of commit 874f376, gave 178, 167 and 195 nV/sqrt(Hz)
at typical, slow and fast. A .noise run of the same deck with one point per
summary put 132 nV/sqrt(Hz) of the 178 on the replica PMOS, 52 and 49 on the
OTA's PMOS turn-around pair, 49 on the replica rppd and 35 on each input
device. The lines that are on pass vkick to vvar through their capacitors,
high-passed by the ladder, about 0.49 * (f / fp) / sqrt(1 + (f / fp)^2) at code
15 with fp the fine path's pole. At 1 MHz and fp of 1.6 MHz that is about 0.26,
or about 46 nV/sqrt(Hz) on vvar at code 15 by hand, against the 26.6
nV/sqrt(Hz) of vvar's own noise there (section 4.8), and nothing at code 0.
That would raise the phase noise at code 15 by about 6 dB.

The replica then took four units' width and a quarter of the resistance,
which halves its share of the noise for 30 uA more. The same command gave
130, 118 and 146 nV/sqrt(Hz) at typical, slow and fast, about 34 nV/sqrt(Hz)
on vvar at code 15 by the same hand estimate and 4 dB more phase noise
there, with vkick unchanged. The
settling deck at typical and trim 4 and at slow and trim 2 moved by under
3 ns and 0.3 mV. The OTA's turn-around pair and input devices are the next
contributors, and a quieter OTA or a capacitor on the replica node, which
sets vkick's level only at DC, would cut the rest. Neither was built, and
the noise bench was not run. vkick's noise must come down to about
20 nV/sqrt(Hz) at 1 MHz before the kick costs under 0.2 dB at code 15, and
this is the largest open item of the kick.
