# ADC top (sar8)

## 1. Design

The cell `sar8` holds the whole converter. It places the DAC block `dac`,
the comparator `comparator` and the SAR logic block `sarlogic` as they were
signed off, and routes them in klayout.db (`gimcap.sar.top.draw`). The
generator reads each block's built GDS and metadata, so `make layout` builds
sar8 after its three blocks. It fails naming the block when a block's GDS,
metadata or subcircuit is missing or cannot be read.

The schematic is drawn in xschem (xschem/sar8.sch). It holds one instance
of each block's symbol, wired by net labels. The netlist that LVS compares
is xschem's own netlist of that schematic, which the build writes to
build/spice/sar8.spice and which is committed as spice/sar8.spice. The
blocks' subcircuits are their own, and signoff takes the standard cells'
subcircuits from the kit.

The converter misses two binding rows of the specification. At ss_cold and
ss_hot it does not finish its eight decisions before CLK rises, and gives no
code there (CLK high 11 ns at both, and 9 ns at ss_cold). At 20 MS/s it
draws more than the specification's 500 uW. Both rows, decisions and power,
are open in signoff/pending (design review, case P5).

## 2. Ports

Table 1 gives the ports in the subcircuit's order, which the symbol
xschem/sar8.sym keeps. Every port is labelled on metal that reaches the
cell's edge.

| Port | Direction | Edge | Layer | Function |
|---|---|---|---|---|
| VINP, VINN | in | north | met4 | analog inputs, over their sampling switches |
| CLK | in | north | met4 | sample clock, high to track, over the P sampling switch |
| DOUT[0] to DOUT[7] | out | south | met2 | last code |
| DONE | out | south | met2 | strobe of the code |
| VDD | supply | south | met4 | the logic's VDD strap, carried through the VSS ring |
| VSS | supply | south | met4 | the logic's VSS strap, which ends on the VSS ring |

## 3. Floorplan

Figure 1 shows the cell as `make views` draws it from the built GDS
(`python -m gimcap.sar.floorplan`): the blocks, the top cell's wiring in
met2, met3 and met4, and its labels.

![Figure 1. Floorplan of sar8](sar8-floorplan.png)

The DAC block stands in the middle as drawn. The comparator stands on its
north edge, centred on the axis between TOPP and TOPN. The logic block
stands under its south edge, beside the FP and FN pins, at the x that makes
the two longest step wires (FP1 and FN1) equal. The comparator's clock and
outputs run around the west end of the DAC block and CLK runs around the
east end. Two supply rings enclose everything. Table 2 gives the blocks'
places in the cell's coordinates, which are the DAC block's own.

| Instance | Block | Box (um) |
|---|---|---|
| XDAC | dac | -14.52, -35.81 to 136.32, 59.85 |
| XCMP | comparator | 45.98, 62.15 to 75.82, 96.90 |
| XLOGIC | sarlogic | 30.77, -103.45 to 85.05, -49.05 |

## 4. Wiring

### 4.1 Top plates

The TOPP and TOPN spines continue north out of the DAC block in met4 and
turn outwards to the comparator's INP and INN strips, 12.02 um either side
of the axis, where a via3 lands on each strip. The two routes are mirror
images, 14.67 um each. The block's VSS shield between the spines continues
north to 0.6 um under the comparator.

### 4.2 Step wires

Each step wire rises in met2 from the logic's pin, runs in met3 along its
own band of the channel under the DAC block and rises in met4 to the block's
pin. The channel has eight bands. FP1 and FN1 have a band each and run
straight. FPk and FNk (k = 2 to 7) share band k, FPk running west and FNk
east. Each of them runs past its pin and back on a second run 0.9 um lower,
as far as makes it as long as FP1. The bands are ordered so that no other
wire's vertical crosses a band beyond its pin, where the wire turns back.

All fourteen wires are 76.43 um long, counted along their centre lines from
the logic's north edge to the DAC block's south edge. The build fails when
two differ by more than 0.01 um. Section 7 gives their capacitance.

### 4.3 Comparator clock and outputs

CKC leaves the comparator's CLK track at its west end in met3. CMPP and
CMPN rise in met4 from their tracks to north of the comparator and turn west
in met3, 4.0 um apart. All three turn south in met4 2.0, 6.0 and 10.0 um
west of the DAC block's edge, run down past the block and turn east in met3
towards the logic's west pins, 5.36 um apart. The wires to the lowest and
highest pins step to their pins 1.5 um from the logic. They never cross the
DAC block. The 4.0 um spacing keeps the three nets' coupling to each other
small (section 7). The build checks every
segment of the three wires against the keep-out boxes of the DAC block's
metadata (the cdac, both top-plate spines and both sampling switches) and
fails on any overlap. Table 3 gives their lengths, counted as in section
4.2.

| Net | Length (um) |
|---|---|
| CKC | 273.95 |
| CMPP | 313.45 |
| CMPN | 339.09 |

### 4.4 Clock

CLK enters on the north edge and lands on the DAC block's CLK rail at its
west end. From the rail's east end it runs around the east end of the block
to the logic's CLK pin on its south edge, 238.52 um.

### 4.5 Supplies

VDD forms the inner ring and VSS the outer one, each 1.6 um wide and 0.8 um
apart, with met4 sides west and east and met3 sides north and south. The
DAC block's south rails are carried in met3 to the west and east sides of
their rings. The comparator's VDD track is carried in met3 to the VDD ring's
east side, and its VSS track is taken up to met4 and carried to the VSS
ring's east side. The logic's VDD and VSS straps are carried south in met4
to their rings' south sides and on to the cell's edge, where they are the
supply ports.

## 5. Labels

Every net that a testbench drives or probes is labelled in the top cell:
the ports, TOPP, TOPN, CKC, CMPP, CMPN, FP1 to FP7 and FN1 to FN7 (FP[k]
and FN[k] of the logic, written as in the DAC block), and the 24
bottom-plate nets. The blocks' own labels are removed when they are placed.

The bottom-plate nets lie inside the DAC block, and their labels sit on the
cdac's met2 pins. They are named XDAC_BP_g and XDAC_BN_g, the names that
the flattened schematic gives them. In a first build they were labelled
BP_g and BN_g, and signoff's extraction named the groups that share a drive
(U1 to U4, U5 and U6) by their labels (bp_u1) and the others by the
schematic (xdac_bp_u7). With labels named as the schematic names them, the
extraction names all 24 alike (xdac_bp_u1 to xdac_bn_t, in lower case).

## 6. Sign-off

`signoff run signoff/sar8.toml --only drc,lvs,pex` passes sar8 in DRC in
both decks, LVS with pins and device sizes, and extraction. The layout rule
(`make rules`) runs on sar8 through the blocks' metadata: the DAC block's
and the comparator's rows and arrays moved into the cell, and the logic
block's box, whose standard-cell gates it leaves out. Table 4 gives the
figures of the run of section 9.

| Figure | Value |
|---|---|
| size | 172.24 x 216.75 um |
| area (sar8.area_um2, the specification's stretch row: 40000 um2 at most) | 37333 um2 |
| matched rows and arrays checked by the layout rule | 44 MOS rows (116 gates), 1 MIM array |
| gates in guard rings | 344 |
| standard-cell gates left out by the layout rule | 1509 |

## 7. Floorplan choice

The drawn floorplan is the plan's first: the logic under the DAC block and
the comparator's clock and outputs around its west end. Table 5 gives the
extracted wiring capacitance of each long net and of the step wires. The
sar8 column is the net's total in sar8's extraction. The wire's share is
that total less the same net's capacitance in the extraction of each block
alone.

| Net | sar8 (fF) | in the blocks (fF) | wire's share (fF) |
|---|---|---|---|
| CKC | 52.14 | 16.72 comparator, 12.46 logic | 22.96 |
| CMPP | 31.68 | 2.28 comparator, 3.85 logic | 25.55 |
| CMPN | 39.32 | 2.28 comparator, 2.71 logic | 34.33 |
| FP1 to FP7, FN1 to FN7 | 13.98 to 32.17 | 5.02 to 19.45 dac, 1.58 to 4.80 logic | 6.30 to 9.60 |
| CLK | 80.65 | 39.21 dac, 9.56 logic | 31.88 |

Table 6 gives the capacitance between the three nets. A first layout ran
them 1.0 um apart (commit 5da9280). There CMPP carried 20.77 fF to CMPN and
14.37 fF to CKC out of its 48.66 fF, and CMPN 20.77 fF out of 49.20 fF. An
edge on one net moves an undriven other by the ratio of their coupling to
its total, here up to 43 %, and the comparator's outputs are held only by
its output inverters (0.42 and 0.84 um wide). At 4.0 um the same couplings
are about a third as large. The blocks' own
extractions hold 0.58 fF or less between any two of these nets. The step
wires, 0.56 um apart in the channel, couple up to 4.26 fF to a
neighbouring step wire.

| Pair | 1.0 um apart (fF) | 4.0 um apart (fF) |
|---|---|---|
| CKC and CMPP | 14.37 | 4.84 |
| CKC and CMPN | 3.00 | 1.29 |
| CMPP and CMPN | 20.77 | 6.67 |

The other floorplan, with the logic beside the comparator, was laid out
once as a study outside the project, on the blocks of the same build, and
extracted by Magic with the commands of signoff's extraction, which give the
drawn sar8's figures of Table 5 to every printed digit. The study places
the logic block, mirrored top to bottom, east of the comparator on the DAC
block's north edge, with CKC, CMPP and CMPN running straight to its west
pins and the fourteen step wires running round the DAC block's east end,
each 270.78 um long. It has no rings, supply taps, ports or CLK route, and
it was not run through DRC or LVS. Its logic block stands over the DAC
block's VINN pin, which would have to pass over the logic in met5 or round
it. Table 7 compares the two.

| Figure | Drawn | Study, logic beside the comparator |
|---|---|---|
| CKC, CMPP, CMPN length (um) | 273.95, 313.45, 339.09 | 14.78, 45.90, 22.54 |
| CKC (fF) | 52.14 | 31.01 |
| CMPP, CMPN (fF) | 31.68, 39.32 | 10.64, 7.24 |
| step wire length (um) | 76.43 | 270.78 |
| step wires (fF) | 13.98 to 32.17, 281.68 in all | 45.81 to 55.22, 693.28 in all |
| bounding box before the rings (um2) | 33691 | 31061 |

A conversion raises CKC eight times, CMPP or CMPN once at each of the eight
decisions, and FPk or FNk once for each k from 1 to 7. On the capacitances
of Table 7 that is 808 to 876 fF a conversion as drawn and 648 to 685 fF in
the study, 123 to 229 fF less. At 1.8 V and 20 MS/s the difference is 8 to
15 uW. The study also takes the comparator's outputs from 31.68 and 39.32 fF
to 10.64 and 7.24 fF, while each step wire's load grows to 45.81 to 55.22
fF. These extracted figures favour the logic beside the comparator. The
drawn floorplan is kept here because it is the one that is signed off. The
study's floorplan still lacks a route for VINN and its own sign-off.

## 8. Top-plate balance

The report "sar8: top-plate balance" (generated by `make wiring`, `python
-m gimcap.sar.balance`) gives each top plate's MIM units and extracted
wiring, and its coupling to CKC, CMPP, CMPN, every step wire and CLK. From
the extraction of section 9, TOPP carries 124.97 fF of wiring and TOPN
124.94 fF, besides 128 MIM units each. Neither top plate has any extracted
capacitance to CKC, CMPP, CMPN or a step wire. Each has 0.6346 fF to CLK.
The extraction holds 2.7572 fF between TOPP and TOPN, of which the
comparator's own extraction holds 2.7467 fF between INP and INN.

## 9. Runs

The figures above come from the build of commit 47a4a78 in the work tree,
but for the 1.0 um column of Table 6, which comes from that of commit
5da9280: `make layout`, then `signoff run signoff/sar8.toml --only
drc,lvs,pex`, `signoff extract signoff/sar8.toml sar8 comparator
sarlogic dac` and `make wiring`, each under `taskset -c 7` (one core).
Table 8 gives the times of the runs on commit 47a4a78.

| Step | Time (s) |
|---|---|
| `make layout`, every cell, the logic's flow reused | 73.6 |
| sar8's generator alone, xschem's netlist included | 0.2 |
| `signoff run --only drc,lvs,pex`, 12 cells with sar8 | 35.7 |
| the same, 11 cells without sar8 | 27.0 |
| `signoff extract` of sar8 | 5.5 |
| layout rule on sar8 | 0.4 |

A whole `signoff run signoff/sar8.toml` on the same build, after `make
equivalence rules weights overstress tables`, ended SIGNOFF OPEN in 43.1
minutes on one core. Every committed view equalled the build's, the stretch
row area was met at 37333.02 um2, and all five faults were caught. The
CI run of commit 22b3168 on 2 cores took 2249 s. Its stage times are in the
design review, section 4.
