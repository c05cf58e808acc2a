# gimcap

gimcap is a Python library of matched layout primitives for SKY130, sized by
optimisation, that assembles and signs off an 8-bit differential SAR ADC,
`sar8`, and next the pipelined flash-SAR ADC, `fsar8`. Its users design
converter cores and regenerate matched layout from code instead of drawing
it. Everything runs at 1.8 V on the PDK's nfet_01v8, pfet_01v8 and
cap_mim_m3_1 and the sky130_fd_sc_hd cells.

## 1. Set-up and commands

On a machine with the tools of section 2, two commands do all set-up. `make`
creates `.venv` beside the project and installs in it the Python packages
pinned in requirements.lock, taken from PyPI, before it builds. The commands
are given in the following table.

| Command | Does |
|---|---|
| `make` | The main job. Installs the pinned packages in `.venv`, builds every layout and netlist from source, proves the SAR logic's routed netlist equivalent to its RTL, runs the layout rule, the weight-prediction and overstress proofs, the comparator's wiring report, the corner tables and `signoff run signoff/sar8.toml`. |
| `make test` | Runs pytest, then the same build, equivalence proof, layout rule, proofs, corner tables and sign-off, each layout built once. `.ci/run` calls it. |
| `make layout` | Builds the layouts (build/gds), netlists (build/spice) and symbols (build/xschem) of every cell in the `[library] cells` list of signoff/sar8.toml (`python -m gimcap.build build`; sarlogic through Yosys and the OpenROAD flow, with its final netlist in build/cells/sarlogic/sarlogic.final.v), with a digest of each cell's flattened GDS (build/layout, `gimcap.digest`: bounding box, and shapes, area and sha256 a layer), and writes the comparator's offset, timing and kickback testbench decks (build/benches, `python -m gimcap.comparator.testbench`). |
| `make equivalence` | Proves the SAR logic's RTL (gimcap/sar/logic.v) equivalent to the flow's final netlist build/cells/sarlogic/sarlogic.final.v with Yosys (`python -m gimcap.sar.equivalence`): every output and named net the same function of the ports and register outputs, registers cut and loops cut at paired points; each register's clock, data and reset nets and each kit cell drawn in the RTL compared by net name; timing is not proved. It fails naming the netlist when that is missing. Its last line is EQUIVALENCE PASS or EQUIVALENCE FAIL. |
| `make rules` | Runs gimcap's layout rule (`python -m gimcap.rules`) on the GDS and metadata of every listed cell whose generator kind is not logic (the standard-cell block sarlogic is left out and named as such, and in sar8 the gates inside its box): a dummy at each end of every matched row, the declared dummy rows, a closed dummy ring around each MIM array and a closed, contacted guard ring of the right kind around every MOS device. Its last line is RULES PASS or RULES FAIL. |
| `make weights` | Extracts the capacitor arrays of that list (`signoff extract`) and compares their predicted with their extracted group capacitances (build/reports/weight-prediction.md; `signoff run` holds the committed doc/weight-prediction.md equal to it). |
| `make overstress` | Extracts the sampling switch and cdac (`signoff extract`) and runs the overstress proof (`python -m gimcap.overstress`): the largest magnitudes of Vgs, Vgd, Vds and Vbs of every device of both switches from power-up, inputs stepping full scale between samples, at ss_cold, ff_hot and the two crossings, against 1.95 V. It writes build/reports/overstress.md, which `signoff run` holds equal to the committed doc/overstress.md. Its last line is OVERSTRESS PASS or OVERSTRESS FAIL. |
| `make wiring` | Extracts the comparator, the DAC block and sar8 (`signoff extract`). It writes the wiring capacitance of each of the comparator's node pairs (build/reports/comparator-wiring.md, `python -m gimcap.comparator.wiring`), the block's top-plate capacitances (build/reports/dac-top-plates.md, `python -m gimcap.sar.topplates`) and sar8's top-plate balance (build/reports/sar8-balance.md, `python -m gimcap.sar.balance`), which `signoff run` holds equal to the committed copies in doc/. |
| `make tables` | Extracts the DAC block and the comparator (`signoff extract`) and writes one corner table a corner under build/tables (`python -m gimcap.adc.tables`), at the six corners of the specification, with no mismatch: each top plate's capacitance against its voltage, each decision step's charge, the held plates of DC inputs, each decision's residue at the next comparison and the held samples of a 64-point near-Nyquist sine 0.5 dB under the corner's full scale. It then prints the large-signal loop's DNL, INL and SNDR on each table (`python -m gimcap.adc.loop`). Part of `make` and `make test`, before `signoff run`. |
| `make transfer` | Outside CI. Runs `make tables`, then finds at ss_cold and ff_hot, by bisection of DC inputs to 0.05 LSB, nine transition levels of the extracted DAC block and comparator under a stand-in SAR controller (`python -m gimcap.adc.transfer`, about 170 runs), and holds the loop's levels to them within 0.1 LSB. Its last line is TRANSFER PASS or TRANSFER FAIL. |
| `make logic` | Outside CI. Extracts sarlogic and runs its testbenches at transistor level under the stand-in comparator and CDAC (`python -m gimcap.sar.logicbench --full`): the conversions, every decision withheld and answered late at every corner and CLK high 9 and 11 ns, and 64 sine codes at ff_cold. Its last line is LOGIC PASS or LOGIC FAIL, and it ends LOGIC FAIL while the logic's power misses its share. |
| `make logic-crossings` | Outside CI. The same block's CI withheld deck at the three crossings of signoff/crossings.toml. Its last line is LOGIC PASS or LOGIC FAIL. |
| `make views` | Copies the netlists, symbols, layout digests, the SAR logic's final netlist, testbench decks, weight report, overstress report, wiring report, top-plate report and top-plate balance of the last build over the committed ones, after a change meant to alter them, and draws the floorplan pictures of the DAC block and of sar8 (doc/dac-floorplan.png, doc/sar8-floorplan.png, `python -m gimcap.sar.floorplan`). |
| `make size` | The full comparator study (`python -m gimcap.comparator.study`), outside CI: each switching scheme in the order of preference, Optuna sizing at ss_cold and ff_hot, a 200-sample Monte Carlo of the chosen sizing at both corners, the offset prediction proof and pymoo's offset-power front. It writes doc/comparator-study.md, doc/comparator-front.png and .csv, doc/comparator-trials.csv, and the sizing view gimcap/comparator/strongarm.json with its schematic gimcap/comparator/strongarm.spice. CI runs a short study in pytest as a test of the code. |
| `make mismatch` | Writes the mismatch study (doc/mismatch.md). It recomputes the flash-SAR paper's equations and fits the PDK's Pelgrom coefficients from its Monte Carlo models, 200 pairs a size. CI runs a reduced count. |
| `make lock` | Copies the locked files of the specification into the project, by hand and never in CI. |

Every command that runs Python installs the pinned packages first, so any of
them works as the first command on a fresh clone; `make lock` only copies
files. `make test` starts build/ci-times.txt afresh.

`make transfer` and `make size` take tens of minutes and run outside CI.

The last line of `make` and of `make test` is the verdict of `signoff run`.
Only a last line of **SIGNOFF PASS** is signed off. **SIGNOFF OPEN** ends with
exit 0 and means that every check that failed is on the open list,
`signoff/pending`. **SIGNOFF FAIL** ends with exit 1.

`bash .ci/run` installs what CI uses (apt packages too), runs `make test`,
then prints each stage's time (from build/ci-times.txt) and the open items of
`signoff/pending`. It needs no home folder.

## 2. Tools it needs

The tools below are installed on the machine, not by the project. `signoff`
is installed in /opt/signoff and is on the PATH; version 1.6c was used, as
the first line of `signoff run` prints.

| Tool | Used for |
|---|---|
| `signoff` (kind analog, kit sky130) | the project's sign-off: DRC (KLayout and Magic decks), LVS (Magic and netgen), extraction, the specification's rows and the faults |
| Magic | draws the PDK's device layers from gimcap's Tcl (`magic -dnull -noconsole` on the PDK's magicrc) |
| KLayout's Python module (`klayout.db`) | places and routes primitives |
| Yosys and the OpenROAD flow (`$FLOW_HOME`, platform sky130hd) with KLayout | the SAR logic block: synthesis, placement and routing, the final GDS; Yosys also proves the RTL equivalent to the routed netlist (`make equivalence`) |
| ngspice | every simulation, on the corner's section of libs.tech/combined written out as its include lines |
| netgen | LVS, through signoff |
| the SKY130 PDK in `$PDK_ROOT` (sky130A) | models, rules, device generators |
| Python 3.11, make, patch | the build; packages pinned in requirements.lock (numpy, scipy, optuna, pymoo, matplotlib, klayout, pytest and what they pull in) |

## 3. What is built

The following table gives each part, where it is and its state.

| What | Path | State |
|---|---|---|
| capacitor-array primitive | gimcap/primitives/caparray.py | common-centroid MIM array, dummy ring, matched top-plate straps; DRC and LVS clean in signoff |
| `cdac`: both sides of sar8's DAC | gimcap/sar/cdac.py, spice/cdac.spice, xschem/cdac.sym, doc/cdac.md | 7 x 16 Cu unary + 8, 4, 2, 1 + 1 Cu per side; DRC, LVS and extraction pass |
| `cdac4`: a 4-bit DAC from the same primitive | same | DRC, LVS and extraction pass |
| MOS primitives: common-centroid differential pair, cascoded current mirror, guard rings | gimcap/primitives/mos.py, diffpair.py, mirror.py, guardring.py, doc/primitives.md | devices from the PDK's Magic generator, end dummies, dummy rows, p+ or n-well guard ring |
| `diffpair_n16`, `diffpair_p6`, `mirror_p16`, `mirror_n4` | gimcap/primitives/library.py, spice/, xschem/ | DRC, LVS and extraction pass; the layout rule passes |
| layout rule | gimcap/rules/layout.py | passes on every listed cell; the faults no_guard_ring and no_dummy_row fail it |
| layout digests | gimcap/digest.py, layout/ | one text view a listed cell, written by `make layout`; signoff's rebuilt check holds the committed ones equal to the build |
| weight-prediction proof | gimcap/adc/weights.py, doc/weight-prediction.md | every group within 2% of Magic's extraction |
| transition levels, DNL and INL of the monotonic loop | gimcap/adc/transitions.py | numpy, on given weights |
| large-signal loop, corner tables, static transfer at transistor level | gimcap/adc/loop.py, gimcap/adc/tables.py, gimcap/adc/transfer.py, gimcap/adc/standin.py, benches/tables, benches/transfer, doc/transfer.md | the loop on each corner's table agrees with the transistor-level transition levels of the DAC block and comparator within 0.1 LSB at ss_cold and ff_hot (datasheet "Static transfer") |
| mismatch maths: the paper's equations, the PDK's coefficients | gimcap/mismatch.py, gimcap/pelgrom.py, doc/mismatch.md | the paper's five figures reproduced; A_VT of nfet_01v8 and pfet_01v8 and the MIM coefficient fitted |
| `sampswitch`: bootstrapped sampling switch; `refswitch`: reference switch bank of one CDAC half | gimcap/primitives/switches.py, devrow.py, spice/, xschem/, doc/switches.md | DRC, LVS and extraction pass; the layout rule passes; the bank fires a group on a rising input, from the chosen scheme's starting levels, its pull-ups three times the width of its pull-downs; their testbenches run on the DAC block |
| overstress proof | gimcap/overstress.py, doc/overstress.md | passes at ss_cold, ff_hot and both crossings (largest 1.902 V against 1.95 V) |
| held samples, SNDR and SFDR; decision-step settling times and reference energy | gimcap/adc/tracking.py, gimcap/adc/steps.py | run by signoff after the DAC block's testbenches (`post`); gimcap.adc.steps also writes the steps deck |
| StrongARM comparator: schematic, offset testbench, offset model, sizing study | gimcap/comparator/, gimcap/comparator/strongarm.json, gimcap/comparator/strongarm.spice, doc/comparator-study.md | sized and accepted on the schematic by `make size` |
| `comparator`: the StrongARM laid out | gimcap/comparator/layout.py, spice/, xschem/, benches/comparator, benches/kickback, doc/comparator.md, doc/comparator-wiring.md | input pair from the differential-pair primitive, mirror-symmetric latch rows, the tail held at VDD in reset by a precharge pfet a side; DRC, LVS and extraction pass; the layout rule passes; the offset rows are met at six corners with 40 samples; the fault narrow_input_device fails offset_3sigma; the kickback misses its stretch row |
| `dac`: the DAC block | gimcap/sar/dac.py, gimcap/sar/topplates.py, gimcap/sar/floorplan.py, spice/dac.spice, xschem/dac.sym, benches/dac, doc/dac.md, doc/dac-top-plates.md, doc/dac-floorplan.png | the cdac, two reference banks (one mirrored) and two sampling switches placed and routed for the chosen switching scheme; DRC, LVS and extraction pass; the layout rule passes; tracking, decision-step and reference-energy testbenches on the extracted block |
| `sarlogic`: the SAR logic block | gimcap/sar/logic.v, gimcap/sar/synth.ys, gimcap/sar/flow/, gimcap/sar/logicflow.py, spice/sarlogic.spice, xschem/sarlogic.sym, layout/sarlogic.final.v, doc/sarlogic.md | Yosys onto sky130_fd_sc_hd, placed and routed by the OpenROAD flow (sky130hd) with its ports unbuffered and every kept instance untouched; DRC, LVS and extraction pass; proved equivalent to its RTL (gimcap/sar/equivalence.py); testbenches under a stand-in comparator and CDAC (gimcap/sar/logicbench.py, benches/sarlogic); with one decision timed out at ss_cold DONE rises within the 39 ns CLK low time under the stand-in comparator (0.5 ns); in sar8 eight decisions do not fit at ss_cold and ss_hot; the logic's power at ff_cold misses its 150 uW share (signoff/pending) |
| `sar8`: the ADC laid out whole | gimcap/sar/top.py, gimcap/sar/balance.py, xschem/sar8.sch, xschem/sar8.sym, spice/sar8.spice (xschem's netlist of the schematic), doc/sar8.md, doc/sar8-floorplan.png, doc/sar8-balance.md | the DAC block, the comparator and the SAR logic block placed and routed, the logic under the DAC block with fourteen step wires of equal length, the comparator's clock and outputs around the DAC block's west end, VDD and VSS rings; DRC, LVS and extraction pass; the layout rule passes; 37333 um2 |
| the ADC's testbenches | not built | on signoff/pending; the whole converter fails the decisions row at ss_cold and ss_hot, and the power row |

The open items are in `signoff/pending`. Each case of the reviews is given
with its fix and its test in "Design review", section 2.

## 4. Layout

```
gimcap/      pdk.py spice.py magic.py geometry.py parasitics.py mismatch.py pelgrom.py overstress.py build.py, primitives/, rules/, sar/, adc/, comparator/
benches/     testbenches of the primitives, switches, comparator and DAC block, run by signoff or by make on the extracted netlists
signoff/     sar8.toml (the one list of cells, views, faults), sar8.limits.toml (locked copy), pending
spice/ xschem/  generated subcircuits and symbols of the signed-off cells (checked against the build)
tests/       pytest; cases/ (written here), fixtures/ (from elsewhere), faults/ (planted bugs)
doc/         design review, datasheets (CDAC, primitives, switches, comparator, DAC block, SAR logic, static transfer, ADC top), weight-prediction, overstress, wiring and top-plate balance reports, mismatch study
```
