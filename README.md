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
the tuning bench's 16 transients on three workers. It was not timed again
for this release, whose tuning bench at typical runs 14 transients. A 2-core machine runs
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
on a clean clone of commit ab7e243 with an empty HOME (exit 0, 24 min 44 s, 148 CPU-minutes), with the
core simulated from its capacitance extraction (fingers off the tank joined
by `make extract`) and the bias, buffer, coil and decoder as schematics. Runs
whose band code never changes drive the thermometer lines from static levels
through kit inverters (design notes, section 10). In that run
signoff/dahlo.toml ended SIGNOFF OPEN, with the five band-select rows, which
are not built yet, open in signoff/pending, and signoff/dahlo_core.toml ended
SIGNOFF PASS, with
DRC, LVS, extraction and core_oscillation at every corner. All four planted
faults failed the check that they aim at: the varactor's tie gap failed DRC,
the coupling capacitor failed core_oscillation, the decoder's off-by-one
compare failed decoder_function, and the bias mirror's base length failed
source_headroom. Rows marked stretch gate nothing, and rows marked model are
judged on the Verilog-A model.

| Row | Limit | Typical | Worst, where | Status |
|---|---|---|---|---|
| oscillates_typical | 5.2 to 6.0 GHz | 5.699 GHz | typical only | met |
| oscillation_amplitude | at least 300 mV | 413 mV | 337 mV, slow (the weak point at 125 C, trim 0) | met |
| coverage_low | at most 5.2 GHz | 4.880 GHz | 5.112 GHz, slow | met |
| coverage_high | at least 6.0 GHz | 6.399 GHz | 6.262 GHz, fast | met |
| band_span | at least 1.5 steps | 2.56 steps | 2.16 steps, fast | met |
| step_uniformity | at most 20 % | 5.8 % | 8.4 %, slow | met |
| step_uniformity_untrimmed (stretch) | reported | 5.8 % | 14.0 %, slow | reported |
| gain_ratio | at most 1.5 | 1.099 | 1.268, fast | met |
| gain_ratio_stretch (stretch) | at most 1.3 | 1.099 | 1.268, fast | met |
| vbias_mismatch | at most 15 % | 2.49 %, worst of 10 samples | typical only | met |
| startup | at most 15 ns | not run there | 4.23 ns, slow at 125 C | met |
| supply_current | at most 10 mA | 9.40 mA | typical only | met |
| model_agreement (model) | at most 0.2 % | 0.128 % | typical only | met |
| decoder_function, decoder_reset (Icarus) | 0 | 0 and 0 | no corner | met |
| decoder_routing (OpenROAD flow) | 0 | 0 | no corner | met |
| decoder_slack_slow, decoder_slack_fast | at least 0 ns | 0.802 ns, 0.327 ns | no corner | met |
| band_select_function, band_select_reset, band_select_routing, band_select_slack_slow, band_select_slack_fast | 0, 0, 0, at least 0 ns | not built yet | not built yet | pending |
| phase_noise (stretch) | at most -105 dBc/Hz | -85.9 dBc/Hz | typical only | missed |
| core_oscillation (drawn core) | at least 300 mV | 413 mV | 356 mV, fast | met |
| source_headroom (project) | at least 0.25 V | not run there | 0.353 V, fast at 1.14 V | met |
| source_headroom_hot (project) | at least 0.25 V | not run there | 0.255 V, slow at 125 C | met |
| swing_stress (project) | at most 500 mV | 440 mV | 487 mV, slow | met |
| tank_peak_oscillation (project) | at most 1.6 V | 1.489 V | 1.514 V, fast | met |
| tank_peak_tuning (project) | at most 1.6 V | 1.502 V | 1.542 V, fast | met |
| bias_startup (project) | at most 10 us | 0 us | 0.015 us, fast | met |
| bias_restart (project) | at most 10 us | 0.008 us | 0.016 us, slow | met |
| fine_pole (project, extracted blocks) | at least 1 MHz | 1.192 MHz | 1.079 MHz, slow | met |
| model_pole (project, model) | at most 5 % | 0.59 % | 0.59 %, typical | met |
| model_overlap (project, model) | at least 0.5 steps | 1.53 steps | 1.44 steps, fast | met |
| model_step_error (project, model) | at most 20 % | 6.4 % | 13.9 %, fast | met |
| model_gain_ratio (project, model) | at most 1.5 | 1.254 | 1.308, slow | met |
| model_trim_range (project, model) | 0 | 0 | typical only | met |

Against release 3's run of commit 1d025c8, gain_ratio now holds at every
corner, with the stretch of 1.3 too, every one of the 16 codes is sized and
the model's 16-code rows hold at every corner, the weak hot point is run and
met, the source headroom at ss and 125 C is met, and the supply current rose
from 8.01 to 9.40 mA with the tail that the hot tank loss needs (design
notes, sections 13 to 15). The run used 148 CPU-minutes against the budget
of 200, with two other simulations beside it. A second clean-clone run, of
commit c714d00 alone on the machine, gave the same figures in 20 min 31 s
and 155 CPU-minutes. A third, of commit 31f5000 alone on an 8-core AMD EPYC
machine, gave the same figures in 25 min 44 s and 193 CPU-minutes, the
budget's smallest margin so far (design notes, section 15.6).

The drawn core is clean in the kit's DRC and matches its schematic in LVS
(netgen matches both circuits uniquely, 222 devices each), and the project's
own rule script finds no LU.b or wide-line spacing violation on it. Its area
is 21,690 um2.

The tuning curve below comes from the typical tuning run of the same
sign-off run, at trim code 4, drawn by `python -m dahlo.curve` from that
run's log. `make curve` draws it again from a fresh run into build/, and
`make curve-png` copies that run's picture here.

![Tuning curve at typical](doc/tuning_curve.png)

The model's curves of all 16 codes at three corners, with the transistor
points on them, are in section 5 of the datasheet.

The datasheet's tables name the run's figure of each of their numbers.
`make run-figures RUN=build/signoff` writes every figure of a finished
sign-off run to doc/run/figures.csv, `make datasheet-check` compares the
datasheet with it at the precision that the datasheet prints, and
`make datasheet-fill` writes the run's values into the marked numbers
(design notes, section 11). doc/run/figures.csv holds the figures of the run
above, and the datasheet's tables are filled from it.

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
