.. ==============================================================================
.. design_review.rst    Findings of the plan reviews and their cover
.. ==============================================================================

=====================
DAHLO design review
=====================

1. Scope
========

The plan of the macro was read twice against the specification, without
simulation, and the first cut was then read against its netlists, benches and
sign-off results. These tables carry each finding forward in the project's own
words, with its failing case, its severity, the fix that the design took and
the bench, run or test that now covers it. A finding that is not yet covered
says why.

2. First review
===============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Binary arrays tie R(5) + R(10) to R(0) + R(15), so the gain law cannot
       hold at codes 0, 5, 10 and 15 and the gain ratio reaches about 3.
     - high
     - Both arrays are thermometer-coded from a synthesised decoder. The
       varactor is a PMOS in accumulation, which never inverts over the cycle,
       so code 0 sits at 0.12 V rather than the 0.3 V that an inversion
       varactor needed.
     - ``make dc-table`` prints R, I and VVAR at all 16 codes. The tuning
       bench judges steps and gain at every corner.
   * - R2
     - A 2.4 mA tail gives only 0.30 V at the divider at typical and less at
       slow.
     - high
     - The tail is 2.9 mA at code 0 and steps down to 2.0 mA at code 15.
       The measured swing is larger than the plan's estimate, so the tail is
       below the planned 3.6 mA.
     - The oscillation bench at every corner, codes 0 and 15. The startup
       bench at slow.
   * - R3
     - A fully PTAT reference drives the sources into triode when hot and
       compresses the gain at code 15.
     - high
     - The reference coefficient is set from the measured drift, and every
       source keeps 0.25 V of Vsd.
     - The tuning bench prints the smallest Vsd. The project row
       source_headroom holds it at ff, 1.14 V and 125 C.
   * - R4
     - Drift and trim residue use up a 190 MHz edge margin.
     - high
     - Band targets of 5.00 and 6.22 GHz at fine input 0.6 V, with the fine
       span reaching beyond, and drift measured at codes 0 and 15.
     - The tuning bench prints both edge margins at every corner.
       ``make drift`` measures the drift.
   * - R5
     - A slow vbp filter sets the start-up, and a symmetric schematic starts
       only from round-off.
     - medium
     - The reference branches stay on while en is low. Every frequency and
       start-up run has a seeded kick, of both polarities in the startup
       bench.
     - The startup bench. ``make settling`` runs VVAR over 3 us and shows a
       slow tail set by the vbp filter, which stays open.
   * - R6
     - The fine PMOS is cut off above about 0.6 V at slow, which halves the
       fine span.
     - medium
     - The fine V-I pairs a PMOS input with an NMOS input whose current is
       turned round into a sink on vvar.
     - The tuning bench prints the gain in each 0.4 V half of the fine range.
   * - R7
     - The trim range is too narrow, and a plain binary search lands on one
       side of the target and hides an end code.
     - medium
     - Trim spans -30 to +23 % in 8 steps. The search compares both
       neighbours and flags an end code.
     - tests/test_trim.py, on tables with the target at a boundary and beyond
       both ends. The tuning bench prints the chosen code.
   * - R8
     - CI time is under-counted, and the tuning bench runs its transients in
       series.
     - medium
     - The tuning bench runs three workers and reuses identical runs.
     - The wall time of each bench is recorded in the design notes.
   * - R9
     - The pair at 30 um cannot reach a loop gain of 3, and the swing nears
       the 0.5 V stress limit at fast, code 15.
     - medium
     - The pair is 96 um, and the tail steps down with the code so that the
       swing stays level.
     - The oscillation bench prints the largest single-ended swing at every
       corner. The startup bench runs slow at 125 C.
   * - R10
     - Phase noise is overstated for the real swing.
     - low
     - Leeson's figure is computed from the circuit's own swing, Q and noise.
     - The noise bench.

3. Second review
================

The cases of the second review are listed below. Each was run at one corner
where that served.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Case
     - Outcome
     - Cover
   * - 1
     - At 1.14 V and 125 C the sources lose headroom at code 15, at a point
       that no corner of the specification holds.
     - Already handled. With the PMOS varactor, VVAR(15) is 0.55 V at
       typical, and the worst point (ff, 125 C, 1.14 V, trim 7, fine 0.2 V)
       leaves 0.39 V of Vsd.
     - The project row source_headroom, at least 0.25 V at ff, 1.14 V and
       125 C.
   * - 2
     - Sign-off judges only schematics, so added layout capacitance goes
       unseen.
     - Not built yet. The core is not drawn in this release.
     - signoff/pending lists the configuration of kind analog for
       dahlo_core.
   * - 3
     - The model is characterised at typical only, so lock-time studies at
       slow and fast have no parameters.
     - Not built yet. The model is a later release.
     - signoff/pending lists a parameter set for each corner from the
       extracted core.

4. Review of the first cut
==========================

The findings on the first cut (commit 0c8bfad) are listed below. None of them
was caught by a locked row of that cut. The figures of the fixes are in the
design notes, sections 5 and 6, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - Start-up passed on a cliff. vvar started from 0 V at the enable edge,
       code 15 had the smallest tail, and 0.1 ohm more coil loss a side moved
       start-up at slow and -40 C from 11.5 to 21 ns.
     - high
     - The arrays stay biased while en is low, so vvar sits at VVAR(0), and a
       capacitor on each thermometer line, driven by a local inverter, kicks
       vvar by one code step for each line that rises. At code 15 vvar is
       within 1 mV of its value 252 ns after the edge (``make settling``). The
       tail doubled for the real tank loss, and takes 25 of its 40 uA from a
       Vgs / R reference and 15 uA from iref, about +125 ppm/K against iref's
       +2000.
     - The startup row on the extracted core with the loss estimate, slow at
       -40 and 125 C. The project row bias_startup holds the new reference's
       start-up at every corner.
   * - F2
     - The tank had no varactor or wiring loss. The kit's card has no gate or
       well resistance and the extraction is capacitance only.
     - high
     - The varactor is drawn as 33 fingers a side with an n-well tie beside
       each finger and gates contacted at both ends. Its series resistance,
       2.37 ohm a side from the drawn geometry, and 0.24 ohm of tank wiring
       stand in dahlo_vco as marked estimates outside the core. The estimate
       gives a varactor Q of 7 to 13, so the tail doubled.
     - Every whole-VCO bench includes the estimate. Design notes, section 5.1,
       give the geometry and the figures used.
   * - F3
     - Supply pushing of 2.4 to 2.7 GHz/V, which the noise bench did not read.
     - high
     - No circuit change, since the PMOS sources feed a ladder referred to
       vss. The pushing is measured for the datasheet.
     - ``make pushing``, codes 0 and 15, static and against frequency, in the
       design notes.
   * - F4
     - The tank peaked at 1.609 V at fast, above the lv devices' 1.6 V, and
       no row held the upward peak.
     - medium
     - The tail's own reference gives less current when hot than iref alone.
     - Project rows tank_peak_oscillation and tank_peak_tuning, at most 1.6 V
       over every oscillation and tuning run at every corner.
   * - F5
     - The fine path has a pole set by R(code) and the vvar decoupling, which
       a static model would leave out.
     - medium
     - No circuit change in this release. The model of the next release
       carries the pole.
     - ``make fine-path`` gives the gain and the pole at every code, in the
       design notes.
   * - F6
     - vvar noise set the phase noise at -81 dBc/Hz, more than half of it
       through vbp.
     - medium
     - The vbp filter's corner moved from 250 kHz to about 2 kHz with an
       8 Mohm long-channel PMOS and 10 pF. vvar's noise at 1 MHz fell from
       21.9, 37.2 and 57.0 to 17.8, 21.8 and 26.6 nV/sqrt(Hz) at codes 0, 7 and
       15. The unit sources, the base source, the fine V-I and the ladder
       remain, and the stretch row stays open with its budget.
     - The noise bench and ``make noise-budget``, in the design notes.
   * - F7
     - Switching the array kicked vbp at every code change, so a band search
       read up to 0.37 of a step off.
     - medium
     - Current steering: every unit conducts into vvar or into vss through a
       PMOS pair, and the kick capacitors move vvar to the new code's value.
       vvar is within 1 mV in 251 ns after a change from code 0 to 15 and in
       397 ns after 15 to 0.
     - ``make settling`` after the enable edge and after code changes 0 to 15
       and 15 to 0, in the design notes.
   * - F8
     - The specification names transmission gates for the resistor array.
     - low
     - Every segment is shorted by an NMOS and a PMOS. The NMOS carries the
       current, since every shorted node sits within a few millivolts of
       vss, as the netlist's comment says.
     - LVS of the drawn core, which matches both halves of every gate.

5. Review of release 3
======================

Release 3 (commit 6019e18) was read against its netlists, benches and the raw
files of a clean-clone run, and the plan for the next releases was then
reviewed again. The findings and the fixes of releases 4 are listed below.
F15, the carrier model's speed for loop studies, and the plan's A1, A4 and
A5 belong to the band select and the frequency view of the next release,
and the band-select rows stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Cover
   * - F9
     - The tank loss estimate held its 27 C values at 125 C. At ss, 125 C,
       1.14 V, band code 0 and fine input 1.0 V, at the slow process's
       production trim, the divider got 214 mV with the loss scaled to
       125 C, and no bench ran that point.
     - high
     - Each part of the estimate follows its law (salicided poly
       +3100 ppm/K and metal +3530 ppm/K from the kit, the n-well path as
       T^1.5). The oscillation and startup benches run the weak point at
       trim 0, the weakest code of the range, which ``make weak-trims``
       checks against all eight codes (design notes, section 15.3). The
       tail is 6.9 mA at code
       0 and 3.0 mA at code 15, and its reference follows temperature at
       about +1080 ppm/K (design notes, section 13).
     - oscillation_amplitude and startup at slow, whose benches add the weak
       point at 125 C.
   * - F10
     - The kick capacitors add vdd * C / C(vvar), while the step that they
       should match is I * R, which moves with process, trim and iref, so
       vvar overshot by 95 mV at slow and undershot by 109 mV at fast after
       a change from code 0 to 15.
     - medium
     - Not mended in this release. The capacitors are sized for the plan's
       mean step of 28 mV at typical. A kick supply that follows a replica's
       I * R met the settling aim on the schematic at every corner, but it
       has no layout, its model law missed model_agreement and its noise
       would cost about 4 dB at code 15, so the release keeps the old kick
       (design notes, section 16). The settling after code changes at the
       production trims is stated in the datasheet from ``make settling``,
       for the band select to wait on.
     - ``make settling`` at three corners, recorded. Open in
       signoff/pending.
   * - F11
     - The vbp filter's pseudo-resistor was said to be 8 Mohm at every
       corner.
     - low
     - Its measured value is stated, 3.3 Mohm at typical, 7.6 at slow and
       2.4 at fast, and the noise budget adds fast, where the filter
       resistor carries at most 8.2 % of vvar's noise power at 1 MHz
       (design notes, section 12.3).
     - ``make vbp-filter`` and ``make noise-budget`` at typical and fast.
   * - F12
     - After the swing builds up, vvar sits a few mV above its operating
       point and relaxes with about 100 ns, so the 25 ns figures read above
       the steady frequency.
     - low
     - The offset is stated beside the tuning curve in the datasheet, from
       one 500 ns run at codes 0 and 15 (design notes, section 12.2).
     - ``make vvar-offset``, recorded (design notes, sections 12.2 and 14.12).
   * - F13
     - The units and segments placed codes 0, 5, 10 and 15 only, and the
       model's 16-code step error was 30.6 to 41.1 % with a gain ratio up to
       2.65. The ladder could only fall with the code.
     - high
     - Every code is sized. The ladder falls to code 9 and rises again to
       code 15 through segments whose gates take the complementary lines,
       and the units give steps tilted to share the error between the
       corners. The model bench trims as production does, from a second fit
       at 27 C and 1.20 V (design notes, sections 14 and 15.1).
     - model_step_error and model_gain_ratio on all 16 codes at every
       corner, gain_ratio on the extraction, and ``make curve16`` against
       the transistors at typical.
   * - A2
     - A smaller kick, or none, would leave vvar near code 2's value 15 ns
       after an enable at code 15, with about 200 mV at the divider at
       slow.
     - high
     - The kick stays, sized for the mean step, and the arrays stay biased
       at code 0 while en is low.
     - startup at slow, codes 0 and 15 at -40 and 125 C.
   * - F14
     - The clean-clone run took 132 min on 8 cores, over the 120 min after
       which a run does not land, and about 850 CPU-minutes when run beside
       two other simulations, so a 2-core machine could not finish it. One
       extracted transient took about 2.5 CPU-minutes, the tuning bench's
       trim search ran its own transients, the carrier model's deck held the
       decoder's transistors, and the planted bias fault reran the whole
       model bench at typical.
     - medium
     - Static thermometer lines and KLU in every run whose band code never
       changes, the tank's fingers joined by m, the trim from code 4 by its
       law, a model deck that decodes the code pins itself, shorter held
       runs, the model's 16-code curve in a bench of its own that the bias
       fault reruns without the transistor grid, the code 8 run at typical
       only, and both configurations at once (design notes, section 10).
       Release 4 runs the weak point at trim 0, fits the model at typical
       once in one model bench, and trims the tuning bench on 12 ns runs
       (design notes, sections 15.3 to 15.5).
     - The clean-clone run's CPU and wall time, 147.6 CPU-minutes for
       commit ab7e243 against the budget of 200 (design notes, sections
       10.5 and 15.6).
   * - A3
     - The first budget of 45 min could not be met with the listed means.
       About 113 extracted transients and 216 carrier-model runs needed
       49 min on 8 perfectly loaded cores, and the two configurations ran
       one after the other.
     - high
     - A budget in CPU-minutes for each bench, both configurations at once,
       a carrier-model deck without the decoder's transistors, and the trim
       from code 4 and the few codes that its law asks for.
     - The same table of the clean-clone run, design notes, section 10.5.
   * - F16
     - The datasheet gave a tuning gain of about -180 MHz/V at every code,
       the plan's target, while the tuning bench of the run that it named
       measured -302 and -230 MHz/V at codes 0 and 15 over 0.2 to 1.0 V at
       typical. No script compared the datasheet with a run.
     - high
     - The datasheet's tables carry markup that names the run's figure of
       each number, ``make run-figures`` writes every figure of a finished
       sign-off run to doc/run/figures.csv, and ``make datasheet-check``
       compares them at the printed precision (design notes, section 11).
       The -180 MHz/V statement gave way to a table of the gain of codes 0,
       5, 10 and 15 at every corner and one of the model's 16 codes, filled
       from the release run of commit 327aca9.
     - ``make test``, which checks the markup of every table and every
       marked figure against doc/run/figures.csv.
   * - F15
     - The carrier model takes about 2.5 s of CPU for 25 ns, so a lock-time
       study of tens of microseconds is too slow on it.
     - medium
     - The next release's work, a frequency view for loop studies.
     - Not covered yet.
   * - A1
     - The band select could not reach its resolution in 10 us with the
       fine spans and step spread of release 3.
     - high
     - The next release's work. The arrays of this release give every code
       a fine span above 1.9 steps in the model at every corner, which that
       design needs.
     - model_overlap and the model bench's span figure. The band select's
       rows stand in signoff/pending.
   * - A4
     - A stopped fdiv would stop the handshake that reports it.
     - medium
     - The next release's work, with the band select.
     - Not covered yet.
   * - A5
     - A frequency view fitted to the 25 ns sweep would carry its offset
       into every lock study.
     - medium
     - The next release's work, with the frequency view.
     - Not covered yet.

6. Review of the release 4 documents
====================================

The finding on the documents of release 4 is listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - The datasheet took en-high runs for enable-edge starts and VVAR at en
       low for the code's value, and left out power-up settling, the model's
       supply and the fast process's steady trim.
     - medium
     - Datasheet, sections 4 to 13.
     - Documents only.

7. Planted faults and open items
================================

Each planted fault is a patch in tests/faults/ that CI applies to a copy of
the project, and each must fail the check named beside it. The table below
lists them with the configuration that holds them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Patch
     - Slip
     - Check that must fail
   * - varactor_tie_gap.patch
     - A gap in the varactor's n-well ties in layout/dahlo_core.py
     - DRC, in signoff/dahlo_core.toml
   * - coupling_capacitor.patch
     - A dropped digit in the buffer's coupling capacitors, 6.3 um for 16.3 um
     - core_oscillation, in signoff/dahlo_core.toml
   * - decoder_compare_off_by_one.patch
     - The decoder's compare written as code >= line in place of code > line
     - decoder_function, in signoff/dahlo.toml
   * - base_mirror_length.patch
     - The bias mirror's base units drawn 4 um long for 8 um, which doubles
       their current
     - source_headroom, in signoff/dahlo.toml, through the headroom bench's
       one operating point at fast, since the model bench's curve that it
       reran before costs held runs

The items below remain open. Each stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - The five band-select rows
     - Not built yet. The band-select state machine, its benches and its flow
       come in the next release
   * - A failing trim test case
     - With a flat pair of trim codes outside the codes that the search from
       code 4 measures, the search cannot raise. The case stays in as a strict
       expected failure, and a tester's table is checked whole when it is read
   * - phase_noise stretch row
     - Set by the sources' and the ladder's noise on vvar
   * - Kick that follows I * R (F10)
     - Built and run on the schematic only, with no layout, a model law
       that missed model_agreement and noise that would cost about 4 dB at
       code 15 (design notes, section 16). Settling at slow and trim 2 takes
       up to 697 ns against 500 ns
   * - Swing at ss with bcs passives, -40 C and 1.14 V
     - 511.8 mV at code 0 against swing_stress's 500 mV, at a crossing
       outside CI's corners (design notes, section 15.10)
   * - Top codes at trim 6 at fast (F13)
     - The search trims the fast process to 5, but on a tester's steady
       frequencies it trims to 6. There the model's fast set flattens the top
       codes and understates code 15's gain (design notes, section 15.1)
