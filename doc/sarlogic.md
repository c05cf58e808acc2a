# SAR logic block (sarlogic)

## 1. Layout

The block `sarlogic` holds the asynchronous SAR controller of sar8 as one
hard block of sky130_fd_sc_hd cells. Yosys maps its RTL onto the kit's
cells, and the OpenROAD flow (platform sky130hd) places and routes them.
Every figure of this section comes from the build of commit 348578b, run by
`python -m gimcap.build` through `gimcap.sar.logicflow.draw`, whose digest
and views are the committed ones.

Table 1 gives the block's size.

| Quantity | Value |
|---|---|
| die | 60.72 x 59.84 um (3633.5 um2) |
| core | 50.60 x 48.96 um, 18 rows of 110 unithd sites |
| cell area of the logic | 1357.6 um2, 54.8 % of the core |
| logic cells | 111 |
| tap cells | 30 |
| fill cells | 209 |

Table 2 gives the logic cells by master. The 75 cells that the RTL
instantiates are kept as drawn, and the synthesis adds the 32 flip-flops,
the inverter of CLK for their resets and the OR of the eight open decisions
(two nor4_1 and one nand2_1). The flow added, removed and resized no logic
cell, so the final netlist holds the synthesised netlist's 111 instances
with their masters.

| Master | Cells | Master | Cells |
|---|---|---|---|
| a21o_1 | 1 | conb_1 | 1 |
| and2_1 | 8 | dfrtp_1 | 24 |
| and2_2 | 7 | dfxtp_1 | 8 |
| and2_4 | 1 | nand2_1 | 4 |
| and2b_1 | 9 | nor2_1 | 1 |
| and3b_1 | 16 | nor2b_1 | 1 |
| buf_1 | 1 | nor2b_2 | 7 |
| buf_2 | 1 | nor3b_1 | 7 |
| clkdlybuf4s50_1 | 8 | nor4_1 | 2 |
| clkinv_1 | 1 | xnor2_1 | 1 |
| clkinv_2 | 1 | xor2_1 | 1 |

The settling chain holds 2 delay cells and the time-limit chain 5, as the
RTL's parameters give. The eighth clkdlybuf4s50_1 delays DONE.

The ports sit on three edges of the die. The comparator's signals face the
west edge, the steps the north edge, where the DAC block's FP and FN pins
lie, and the code and CLK the south edge. Table 3 gives the ports.

| Port | Edge | Layer | Position (um) |
|---|---|---|---|
| CMPP, CMPN, CKC | west | met3 | y 9.86, 11.22, 12.58 |
| FP[1] to FP[7] | north | met2 | x 33.35 to 38.87, 0.92 apart |
| FN[1] to FN[7] | north | met2 | x 39.79 to 45.31, 0.92 apart |
| CLK, DOUT[0] to DOUT[7], DONE | south | met2 | x 48.07 to 56.35, 0.92 apart |
| VDD | straps | met4 | x 23.83 to 25.43 and 50.97 to 52.57 |
| VSS | straps | met4 | x 10.26 to 11.86 and 37.40 to 39.00 |

Each row has met1 rails, and four met4 straps, 1.6 um wide and 49.44 um long,
join them. The straps are the supply pins, so met5 is left free over the
block. Signals are routed on met1 to met4.

## 2. Flow

The synthesis is the project's own Yosys script, run on the
tt_025C_1v80 Liberty of the kit. It maps the registers with dfflibmap and
the rest with abc, ties constants to conb_1 and splits the buses into single
nets, so the netlist holds no assign statement. The flow then starts from
that netlist (SYNTH_NETLIST_FILES) and runs no synthesis of its own.

Table 4 gives the flow's settings that differ from the platform's, with the
reason for each.

| Setting | Value | Reason |
|---|---|---|
| SDC | no clock | every register is clocked by its own handshake, so the flow builds no clock tree and repairs no timing |
| DONT_BUFFER_PORTS | 1 | a port buffer adds about 0.44 ns in series with the comparator clock and outputs (review case K8) |
| PRE_FLOORPLAN_TCL | dont_touch on the 75 kept instances | the delay chains, the mutual-exclusion element and the CKC gates keep their drawn cells |
| SKIP_REPAIR_TIE_FANOUT | 1 | the one tie cell stays as drawn |
| GPL_TIMING_DRIVEN | 0 | no buffer removal before global placement |
| FILL_CELLS | fill_1, fill_2, fill_4, fill_8 | fill cells only, no decap cells |
| taps | tapvpwrvgnd_1, 14 um apart | the platform's tap rule |
| PDN_TCL | met1 rails, met4 straps 27.14 um apart, pins on met4 | met5 stays free for the converter's top level |
| MAX_ROUTING_LAYER | met4 | same |
| OR_SEED | 42 | a fixed seed for detailed routing |
| NUM_CORES | 2, set by the generator | a fixed thread count on every machine |

The flow was run with 2 and with 3 threads on the same synthesised netlist,
and twice more with 2 threads from the generator. Every run gave the same
GDS digest (sha256 bd65e40b62fbaacd...).

Three mends follow the flow. They are needed because of the flow's views,
not of the design.

1. Pin copy. The flow draws each signal pin on the pin datatype (xx/16)
   only, with its label on the label datatype (xx/5). Every pin shape is
   copied onto its drawing layer (xx/20), so each label sits on drawn metal
   and Magic sees every port. The copy fails if a label of the top cell is
   off its metal, if VDD or VSS is not labelled, or if the GDS holds a top
   cell other than sarlogic.
2. Power and CDL. The flow's global connection skips dont_touch instances,
   so the final netlist leaves their supply pins open. An OpenROAD script on
   the final database clears the mark, connects VPWR and VPB to VDD and VGND
   and VNB to VSS, and writes the CDL against the kit's cell subcircuits.
   The CDL holds the top subcircuit alone, and its port line is rewritten to
   the fixed order CLK CMPP CMPN CKC FP[1..7] FN[1..7] DOUT[0..7] DONE VDD
   VSS. A missing, extra, repeated or garbled port fails the build.
3. Final netlist. The same script writes the final Verilog netlist without
   fill and tap cells, for the equivalence proof. The generator checks that
   it holds every kept instance with its drawn master.

Table 5 gives the results of sign-off and the run times. The sign-off
figures come from `signoff run signoff/sar8.toml --only drc,lvs,pex` on the
build of commit 348578b. The times were measured on an 8-core machine shared
with other work.

| Result | Value | Run |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | signoff drc |
| LVS against the CDL through the kit's cell subcircuits | 1492 devices and 29 ports match | signoff lvs |
| extracted wiring capacitance | 997 fF | signoff pex |
| synthesis | 1.8 s | generator, `taskset -c 0,1` |
| flow from netlist to final GDS | 88.3 s | generator alone, `taskset -c 0,1` |
| flow from netlist to final GDS | 79.1 s | `make layout`, `taskset -c 0,1` |
| `make layout`, every listed cell and the testbench decks | 194 s | `taskset -c 0,1` |
| sign-off drc, lvs and pex of sarlogic alone | 20.8 s | `signoff run` with a list of sarlogic, `-j 1` on one core |

## 3. Not covered

- The block's timing and power are not yet measured: no testbench of the
  logic exists, and the flow times nothing, since the SDC declares no clock.
- The Yosys equivalence proof of the RTL against the final netlist is not
  part of the flow and is still open.
- Sign-off runs no antenna rules. The flow's own check found no antenna
  violation.
- ngspice reads the bracketed port names in a netlist, but a .control line
  such as `print v(FP[1])` takes FP as a vector and fails. The quoted form
  `v("FP[1]")` gave the node's voltage in one operating-point run of the
  extracted block at tt, 27 C.
