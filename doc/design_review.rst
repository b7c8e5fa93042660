.. ==============================================================================
.. design_review.rst    Findings of the plan reviews and their cover
.. ==============================================================================

=====================
DAHLO design review
=====================

1. Scope
========

The plan of the macro was read twice against the specification, without
simulation. This table carries each finding forward in the project's own words,
with its failing case, its severity, the fix that the design took and the bench
or run that now covers it. A finding that is not yet covered says why.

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
