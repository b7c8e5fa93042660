<!-- ========================================================================
     README.md    DAHLO LC VCO macro, set-up and results
     ======================================================================== -->

# DAHLO

DAHLO is a 5.2 to 6.0 GHz LC VCO hard macro with production trim on IHP
SG13G2, for the frequency synthesizer of an automotive and industrial
transceiver. Its band is set by a voltage-equivalent capacitance array: one
pair of sg13_lv MOS varactors biased by a switched PMOS current-source array
into a switched rppd resistor array. The core (pair, tail, varactors and both
arrays) is drawn with a klayout.db script, and every row is judged with its
extraction in place, at the typical, slow and fast corners. A Verilog-A
model of the core, bias and buffer is characterised from the extraction at
every corner, the production trim tool reads a tester's table or the model,
and the decoder has a self-checking bench and an OpenROAD flow.
doc/datasheet.rst is the macro's datasheet.

## 1. Block diagram

The diagram below shows the blocks and the signals between them. The drawn
cell dahlo_core holds the oscillator and both arrays. The coil, the bias, the
buffer and the decoder stay schematic.

```
                    vbp                       vvar
 iref ──► dahlo_bias ───► current array ───────┬───────► varactor pair ──┐
 trim[2:0]    │           (15 units, fine V-I) │                         │ tankp, tankn
              │                                ▼                         ├──────► coil (lumped, tap at vdd)
              │ vbn                      resistor array       NMOS pair, tail
              └────────────────────────────────────────────► stepped with the code
              │ vbs
              └────────────────────────────────────────────► dahlo_buffer ──► outp, outn ──► divider
 code[3:0], en ──► dahlo_decoder ──► therm[14:0], therm_b[14:0] to the arrays and the tail
```

## 2. Set-up

The project needs the `signoff` command, ngspice, OpenVAF, Yosys, Icarus
Verilog, KLayout, Magic, Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's
sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off.

On a fresh machine two commands do all the set-up. The first runs the main
job: it draws the core, extracts it, and runs the typical tuning curve of band
codes 0, 5, 10 and 15 at fine input 0.2, 0.6 and 1.0 V, which it prints as a
table and draws as build/tuning_curve.png. The second passes the tests.

```
make curve
make test
```

`make curve` took 5 min 28 s of wall time and 13.3 CPU-minutes on a fresh
clone of commit 1d025c8 with an empty HOME on an 8-core machine, most of it
the tuning bench's 16 transients on three workers. A 2-core machine runs
those transients two at a time.

CI runs `.ci/run`, which installs what it uses, builds the decoder netlist
from its RTL, runs `make test`, draws and extracts the core, measures the
project's own layout rules on it (`layout/rules.py`), then runs `signoff run`
on both configurations in signoff/ at once and prints their logs, their
times and signoff/pending. The configuration signoff/dahlo.toml holds every
row of the macro, and signoff/dahlo_core.toml judges the drawn core alone
(DRC, LVS and its oscillation in the whole VCO). The last lines give the CPU
time of the whole run, which is budgeted at 200 CPU-minutes so that a 2-core
machine finishes it within the 120 minutes that CI allows.

## 3. Results

The table below gives every row of signoff/dahlo.limits.toml and
signoff/dahlo_core.limits.toml and the rows that the project adds, each with
its limit, its figure at typical, its worst figure over the corners that it
runs at, and its status. All figures come from the sign-off runs of `.ci/run`
on a clean clone of commit 1d025c8 with an empty HOME (exit 0, 20 min 37 s,
136 CPU-minutes), with the core simulated from its capacitance extraction
(fingers off the tank joined by `make extract`) and the bias, buffer, coil and
decoder as schematics. Runs whose band code never changes drive the
thermometer lines from static levels through kit inverters (design notes,
section 10). In that run signoff/dahlo.toml ended SIGNOFF OPEN, with
gain_ratio at slow and the five band-select rows, which are not built yet,
open in signoff/pending, and signoff/dahlo_core.toml ended SIGNOFF PASS, with
DRC, LVS, extraction and core_oscillation at every corner. All four planted
faults failed the check that they aim at: the varactor's tie gap failed DRC,
the coupling capacitor failed core_oscillation, the decoder's off-by-one
compare failed decoder_function, and the bias mirror's base length failed
model_trim_range. Rows marked stretch gate nothing, and rows marked model are
judged on the Verilog-A model.

| Row | Limit | Typical | Worst, where | Status |
|---|---|---|---|---|
| oscillates_typical | 5.2 to 6.0 GHz | 5.611 GHz | typical only | met |
| oscillation_amplitude | at least 300 mV | 368 mV | 352 mV, slow | met |
| coverage_low | at most 5.2 GHz | 4.832 GHz | 5.021 GHz, slow | met |
| coverage_high | at least 6.0 GHz | 6.435 GHz | 6.278 GHz, fast | met |
| band_span | at least 1.5 steps | 1.96 steps | 1.91 steps, fast | met |
| step_uniformity | at most 20 % | 5.8 % | 11.1 %, slow | met |
| step_uniformity_untrimmed (stretch) | reported | 1.0 % | 15.8 %, slow | reported |
| gain_ratio | at most 1.5 | 1.313 | 1.518, slow | missed at slow, pending |
| gain_ratio_stretch (stretch) | at most 1.3 | 1.313 | 1.518, slow | missed |
| vbias_mismatch | at most 15 % | 2.84 %, worst of 10 samples | typical only | met |
| startup | at most 15 ns | not run there | 3.63 ns, slow at 125 C | met |
| supply_current | at most 10 mA | 8.01 mA | typical only | met |
| model_agreement (model) | at most 0.2 % | 0.150 % | typical only | met |
| decoder_function, decoder_reset (Icarus) | 0 | 0 and 0 | no corner | met |
| decoder_routing (OpenROAD flow) | 0 | 0 | no corner | met |
| decoder_slack_slow, decoder_slack_fast | at least 0 ns | 0.802 ns, 0.327 ns | no corner | met |
| band_select_function, band_select_reset, band_select_routing, band_select_slack_slow, band_select_slack_fast | 0, 0, 0, at least 0 ns | not built yet | not built yet | pending |
| phase_noise (stretch) | at most -105 dBc/Hz | -85.1 dBc/Hz | typical only | missed |
| core_oscillation (drawn core) | at least 300 mV | 368 mV | 352 mV, slow | met |
| source_headroom (project) | at least 0.25 V | not run there | 0.352 V, fast at 1.14 V | met |
| swing_stress (project) | at most 500 mV | 360 mV | 360 mV, typical | met |
| tank_peak_oscillation (project) | at most 1.6 V | 1.454 V | 1.506 V, fast | met |
| tank_peak_tuning (project) | at most 1.6 V | 1.489 V | 1.550 V, fast | met |
| bias_startup (project) | at most 10 us | 0 us | 0 us | met |
| bias_restart (project) | at most 10 us | 0.017 us | 0.026 us, slow | met |
| fine_pole (project, extracted blocks) | at least 1 MHz | 1.251 MHz | 1.131 MHz, slow | met |
| model_pole (project, model) | at most 5 % | 0.30 % | 0.52 %, fast | met |
| model_overlap (project, model) | at least 0.5 steps | 1.12 steps | 0.63 steps, fast | met |
| model_trim_range (project, model) | 0 | 0 | typical only | met |

Against release 3's run of commit 38b44f4, every row gives the same verdict,
and the design notes (section 10.4) compare each figure. The static lines
move no frequency by more than 0.0084 % at codes 0, 8 and 15 at any corner.
The figures that moved more are these. The model's agreement is 0.150 %
against 0.141 %, since its held runs are shorter, and the fast corner's model
overlap is 0.63 against 0.65 steps for the same reason. The mismatch samples
draw other numbers, since the tank's fingers are now fewer instances, and
give 2.84 % against 3.57 %. The tank peak of the tuning runs at typical is
1.489 V against 1.505 V, since the trim no longer runs code 7 there. The gain
ratio at slow reads 1.518 against 1.517 and the highest frequency at fast
6.278 GHz against 6.277 GHz, the frequency changes seen through a ratio and
through rounding.

The drawn core is clean in the kit's DRC and matches its schematic in LVS
(183 devices, 39 ports), and the project's own rule script finds no LU.b or
wide-line spacing violation on it. Its area is 21,690 um2.

The tuning curve below comes from the typical tuning run of the sign-off run
on commit f1781ab, at trim code 5, whose figures the run on d8b65c1 repeated.
`make curve` draws it again from a fresh run into build/, and `make curve-png`
copies that run's picture here.

![Tuning curve at typical](doc/tuning_curve.png)

The model's curves of all 16 codes at three corners, with the transistor
points on them, are in section 5 of the datasheet.

The datasheet's tables name the run's figure of each of their numbers.
`make run-figures RUN=build/signoff` writes every figure of a finished
sign-off run to doc/run/figures.csv, `make datasheet-check` compares the
datasheet with it at the precision that the datasheet prints, and
`make datasheet-fill` writes the run's values into the marked numbers
(design notes, section 11). The logs of the run of commit 1d025c8 are not
kept, so that file and the datasheet's table of the tuning gain at every
code and corner wait for the next sign-off run.

Every row not met, and every part of the specification not built yet, stands
in signoff/pending with its reason.

## 4. Files

The project's files are laid out as the table below gives.

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a file, and the generated decoder netlist with its generator |
| layout/ | The core's klayout.db script, the rule script, and the finger merge of its extraction |
| rtl/ | The band decoder in SystemVerilog and its Yosys script |
| benches/ | The sign-off benches, their post scripts and the divider load |
| sweeps/ | The plan measurements and crossings run outside sign-off, as make targets |
| model/ | The Verilog-A model, its wrapper as dahlo_vco, and its parameter sets |
| flow/ | The decoder's OpenROAD flow script, its configuration and constraints |
| dahlo/ | Measurement, trim search and tool, model runs and fit, Leeson's formula, the tuning plots, the run's figures file and the datasheet check |
| signoff/ | The locked limits, the configuration and the open items |
| doc/ | Datasheet, design notes, the design review, and the plots of the tuning curves, the model's step response and the layout |
| tests/ | pytest, with the project's own inputs in tests/cases/ and the planted faults in tests/faults/ |
