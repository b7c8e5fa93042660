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
27 C) on the schematic unless a section says otherwise, and all were taken on
the design as committed with these notes.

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

A cubic fit of the 150 um2 sweep set the varactor at 165 um2 a side, so that
f(code 0) is 5.00 GHz at vvar 0.12 V and f(code 15) is 6.22 GHz near 0.55 V
with the buffer's 30 fF of gate load. The current of each code is VVAR(k)
divided by R(k), less the fine input's own current at 0.6 V. The table below
gives the array at trim 4 and fine input 0.6 V from ``make dc-table``, with R
as the ladder's voltage over its current.

.. list-table::
   :header-rows: 1

   * - Code
     - R (ohm)
     - I (uA)
     - VVAR (V)
   * - 0
     - 5676
     - 21.75
     - 0.1234
   * - 1
     - 5311
     - 29.11
     - 0.1546
   * - 2
     - 4974
     - 37.12
     - 0.1847
   * - 3
     - 4665
     - 45.88
     - 0.2140
   * - 4
     - 4379
     - 55.40
     - 0.2426
   * - 5
     - 4116
     - 65.76
     - 0.2706
   * - 6
     - 4060
     - 73.58
     - 0.2987
   * - 7
     - 4018
     - 81.27
     - 0.3265
   * - 8
     - 3991
     - 88.74
     - 0.3542
   * - 9
     - 3980
     - 95.92
     - 0.3817
   * - 10
     - 3972
     - 103.05
     - 0.4093
   * - 11
     - 3964
     - 110.23
     - 0.4369
   * - 12
     - 3956
     - 117.49
     - 0.4648
   * - 13
     - 3948
     - 124.89
     - 0.4930
   * - 14
     - 3940
     - 132.47
     - 0.5219
   * - 15
     - 3932
     - 140.28
     - 0.5515

The first cut set R(0) at 4620 ohm for a flat gain, and the tuning bench then
gave a gain ratio of 1.60 at fast, with code 0 the weakest. R(0) to R(4) were
raised by 23 % to 5 % and their currents cut to hold VVAR, which brought the
ratio to 1.30 at fast and 1.07 at typical
(``signoff sim signoff/dahlo.toml tuning --corner fast`` and
``--corner typical``).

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

``make settling`` runs vvar for 3 us after the enable edge, with the tail held
off so that the run can take long steps. Code 0 settles within 1 mV in
740 ns and code 15 in 2630 ns. At code 15 vvar overshoots by 45 mV at
0.4 us and then decays with a time constant near 0.7 us, that of the vbp
filter. The array's switching kicks vbp through the sources' gate-drain
capacitance. This does not touch the start-up row, which judges amplitude,
but a synthesizer must wait for it before it trusts a band. The fix, current
steering that holds each source's drain, stays open in signoff/pending.

4.4 Start-up kick
-----------------

``make kick`` integrates the tank's differential noise from 0.1 to 100 GHz
with en low, which gives 58 uV rms. The benches' kick of 0.5 uA for about
110 ps moves the tank by about 70 uV, near one rms of that noise.

4.5 Wall time of the benches
----------------------------

The wall time of each bench at typical was taken with ``time`` around
``signoff sim signoff/dahlo.toml BENCH``, on this 8-core machine while other
runs shared its cores, so the figures are indicative. The supply, startup,
tuning and noise figures come from runs on earlier cuts of the circuit than
the one committed, with the same benches and the same number of transients.
The table below gives them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Transients
     - Wall time
   * - oscillation
     - 3, in series
     - 3 min 28 s
   * - tuning
     - 22, on 3 workers
     - 8 min 55 s
   * - startup (slow, both temperatures side by side)
     - 4 a temperature
     - 4 min 16 s
   * - supply
     - 2, in series
     - 2 min 23 s
   * - noise
     - 3, and one .noise deck
     - 2 min 19 s
   * - vbias (10 samples)
     - none, 8 operating points a sample
     - 20 s
   * - headroom
     - none
     - 2 s

The whole ``signoff run signoff/dahlo.toml`` at three corners took 15 min
52 s on the cut before the last change of the resistor array.
