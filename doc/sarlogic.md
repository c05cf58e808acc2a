# SAR logic (sarlogic)

This datasheet covers the SAR logic block `sarlogic`: the asynchronous
controller of sar8, its synthesis onto sky130_fd_sc_hd, its layout by the
OpenROAD flow, the proof that the routed netlist is the RTL, and its figures
at transistor level after extraction under a stand-in of the comparator and
the CDAC. The block and every figure of sections 4 to 9 come from commit
2f6d5c6, whose committed layout digest the build of each run matched; commit
eb27017 changed only the testbench's post script and the documents. Each
table names its run.

## 1. Design

The block is written in Verilog (gimcap/sar/logic.v). Yosys maps it onto
sky130_fd_sc_hd cells (gimcap/sar/synth.ys), and the OpenROAD flow places and
routes it as one hard block. The gates whose order of events the design
relies on are instantiated kit cells, kept through synthesis and the flow:
the valid detector, the mutual-exclusion element, the end of a decision, the
comparator clock gate and its hold, the clock gate of every register, the FP
and FN gates and the two delay chains. The registers, the inverter of CLK
and the OR of the open decisions are written as RTL.

While CLK is high, every register but DOUT is held reset and CKC is low.
When CLK falls, the conversion starts and decision 1 is armed. CKC rises once
the settling wait has passed and holds itself high until the decision ends.
The comparator answers with CMPP or CMPN high, and valid is CMPP xor CMPN.
Valid is taken only while the block's own CKC is high (req_valid). The time
limit is a chain of delay cells started by CKC rising (req_limit). The two
requests meet in one mutual-exclusion element of two cross-coupled NAND
gates:

- valid came first: the grant sets the decision's bit register if CMPP
  answered, 1 meaning that the P top plate was found higher;
- the limit came first: the bit register is not clocked and keeps 0, so the
  decision is forced to "N higher".

The decision ends on either request (an OR gate, not the element's outputs,
which can pass the grant over when both requests fall together). CKC falls
on the end at once. The decision's flag register is clocked by the end
through one delay cell, later than the bit, so that FP[k] (flag and bit) or
FN[k] (flag and not bit) rises glitch-free. Both come from the one stored bit
and can't rise together. When the end has fallen, the next decision is armed
by its arm register, and the settling wait starts, provided valid is low.
After the eighth decision a ninth arm register latches DOUT, and DONE rises
one delay cell later. DONE falls when CLK rises. DOUT holds the code until the
next conversion's DONE.

Each decision has three registers, its arm, its bit and its flag, each
clocked at most once a conversion, since its clock gate is open only while
its own decision is. The arm of decision k is clocked when the end of
decision k - 1 falls and is closed by its own flag. The bit is clocked by
the valid grant of its open decision when CMPP answered, with its data input
held high. The flag is clocked by the delayed end and is closed by the next
arm. The eight DOUT registers are clocked once, by the ninth arm.

The block knows no switching scheme. FP[k] and FN[k] rise to fire decision
k's step, and the DAC block wires them to its groups and levels.

## 2. Ports

Table 1 gives the ports.

| Port | Direction | Function |
|---|---|---|
| CLK | in | sample clock: high to track and reset, falling to start a conversion |
| CMPP, CMPN | in | the comparator's decision, both low while it resets |
| CKC | out | comparator clock, high to evaluate |
| FP[7:1], FN[7:1] | out | decision k found the P (or N) top plate higher; held until CLK rises |
| DOUT[7:0] | out | the last code, DOUT[7] from decision 1 |
| DONE | out | high from the latching of DOUT until CLK rises |
| VDD, VSS | supply | 1.8 V and ground |

The comparator cell resets both outputs low while its clock is low (an
inverter on each latch output, datasheet "StrongARM comparator (comparator)",
section 1), so no interface stage is needed between the two blocks. The SPICE
subcircuit spice/sarlogic.spice holds the ports in the order of Table 1, the
buses from their lowest bit. In an ngspice .control line a bracketed node is
written quoted, as in `v("FP[1]")`.

## 3. Delays and limits

Table 2 gives the two chains and the DONE delay. Every delay cell is
clkdlybuf4s50_1. The kit's dlygate4sd3_1 is not used: the model bin of its
0.42 x 0.5 um pfet_01v8_hvt fails BSIM's parameter check at ss, -40 C, and
with the check off it gave 0.26 ns at ss_cold against 0.41 ns at tt_cold (a
deck outside the project, one cell with 5 fF).

| Chain | Cells | Started by | Cleared by |
|---|---|---|---|
| settling wait | 1 delay cell and 1 and2 | the end falling, CLK low and valid low | CKC rising, the end, CLK or valid |
| time limit | 5 delay cells, and2 gates after cells 1, 3 and 5 | CKC rising | CKC falling, within two cells |
| DONE | 1 delay cell | the ninth arm | CLK rising |

Every second cell of the time limit is gated by CKC, so that no edge of one
decision is still in the chain when CKC rises again. Two cells took about 1.5
ns at ss_cold after extraction, and CKC stayed low 2.6 ns there (Table 4).

The settling wait is measured as built from FP or FN rising to the next CKC
rising. It must exceed the DAC block's slowest step to 1 mV at the same
corner (datasheet "DAC block (dac)", Tables 6 and 8, review case K3). The
time limit must exceed the slowest normal decision at a 0.1 mV input (review
case K6): the comparator's decision time at 0.1 mV (datasheet "StrongARM
comparator (comparator)", Tables 5 and 7) plus the path from CMPP to
req_valid, which took 0.47 ns at ss_cold in a probed run before the last
sizing.

While the last decision's flag is on its way, its stage still looks open to
the OR of the open stages. At ss_cold that lasted until 1.01 ns after the end
fell, and the settling wait passed 1.21 ns after it (Table 4), so the margin
is 0.19 ns. A CKC rise inside that window would not take a decision twice:
the decision's bit gate closes with its flag, 0.21 ns after the end falls,
and an answer that finds no open stage ends a wasted cycle, after which the
next decision is armed and runs. The wait then only starts earlier. CKC in
fact rose 0.37 ns after the OR of the open stages rose for the next decision
and 0.79 ns after the wait had passed, so at ss_cold the arm path sets the
wait, not the chain.

## 4. Timing at every corner and crossing

Table 3 gives the timing with decision 1 withheld, so that its limit forces
it, with CLK high 11 ns. At ss_cold this is the binding row done_with_limit:
DONE within the 39 ns CLK low time under the stand-in comparator. The runs are
`signoff sim signoff/sar8.toml logic_limit --at thigh_ns=11` at ss_cold (a CI
row), the same at the other five corners with `--corner
tt_cold,tt_hot,ss_hot,ff_cold,ff_hot -j 3`, and `signoff sim
signoff/crossings.toml logic_limit --at thigh_ns=11 -j 3` for the crossings,
all outside CI on the work-tree build of commit 2f6d5c6. The stand-in answers
0.5 ns after CKC rises. Every run gave code 127 against 128 for an input 0.1
mV above the transition of decision 1, one LSB, as the forced 0 must.

| Corner | CLK fall to DONE (ns) | Time limit (ns) | Settling wait (ns) | DAC step to 1 mV (ns) | Slowest decision at 0.1 mV (ns) |
|---|---|---|---|---|---|
| tt_cold | 30.80 | 3.06 | 0.727 | 0.355 | 1.350 |
| tt_hot | 29.82 | 3.05 | 0.796 | 0.459 | 1.411 |
| ss_cold | 37.66 | 3.68 | 0.932 | 0.459 | 1.735 |
| ss_hot | 36.87 | 3.67 | 1.038 | 0.618 | 1.689 |
| ff_cold | 26.11 | 2.59 | 0.585 | 0.277 | 1.088 |
| ff_hot | 26.37 | 2.65 | 0.663 | 0.367 | 1.190 |
| ss_cold, low R and C | 37.66 | 3.68 | 0.932 | 0.394 | 1.735 |
| ff_hot at 1.62 V, high R and C | 30.52 | 3.24 | 0.786 | 0.467 | 1.538 |
| ff_cold, high R and C | 26.11 | 2.59 | 0.585 | 0.322 | 1.088 |

At every corner and crossing the settling wait is 1.7 to 2.4 times the DAC
block's step, and the limit exceeds the comparator's decision at 0.1 mV with
its 0.47 ns path by 1.0 ns or more. Under the stand-in, at ss_cold DONE
rises 1.34 ns before the shortest CLK low time ends. In sar8, with the
extracted comparator on the top-level wiring, the eight decisions do not fit
in the CLK low time at ss_cold and ss_hot (design review, case P5).

The crossings' high and low R and C do not reach this block. Its extracted
netlist holds no resistor or capacitor device of the kit, and signoff gives
the wiring capacitance once. ss_cold with low R and C gave ss_cold's figures
to every printed digit, and ff_cold with high R and C gave ff_cold's. The
item stays on the open list with a reason that starts with "tool:".

Table 4 gives decision 2 at ss_cold, from a copy of the logic_limit deck
with the block's inner nets printed (not committed), run on the extracted
block of commit 2f6d5c6, times from CLK falling. The block's path from the
answer to CKC falling is 1.04 ns, and CKC stays low 2.67 ns.

| Event of decision 2, ss_cold | Time (ns) |
|---|---|
| CKC rising | 8.611 |
| CMPP rising | 9.132 |
| valid | 9.313 |
| req_valid | 9.543 |
| ended rising | 9.791 |
| CKC falling | 10.154 |
| ended falling | 10.826 |
| flag dec[2] rising | 11.031 |
| settling wait started | 11.181 |
| stage 2 closed (open_k[2] falling) | 11.332 |
| FP[2] rising | 11.595 |
| OR of the open stages falling | 11.840 |
| settling wait passed | 12.032 |
| arm[3] rising | 12.064 |
| OR of the open stages rising | 12.452 |
| CKC rising, decision 3 | 12.826 |

An earlier run on the block before the last sizing gave CKC high 1.98 ns, of
which 1.48 ns was the path from the answer to CKC falling, and CKC low 3.36
ns. Eight decisions then took about 43 ns. The end, the CKC driver, the
delayed end, the start of the settling wait and the comparator-input buffer
were then made stronger, the die denser, the limit one cell shorter and the
wait started from the end instead of the delayed end. That gave Table 3.

## 5. Power

Table 5 gives the logic's power at 20 MS/s at ff_cold, with CLK high 11 ns,
the block on its own supply and its loads on its pins (section 8). The plan
allocates the logic 150 uW. The block draws more than twice the share.
The row is printed by CI as a stretch row, and the item stays on the open
list.

| Run | Codes | Power (uW) | Eighth valid from CLK rising (ns) | DONE from CLK falling (ns) | Settling wait (ns) |
|---|---|---|---|---|---|
| `signoff sim signoff/sar8.toml logic_power --corner ff_cold --at thigh_ns=11`, four sine codes | 4 | 349.0 | 32.98 | 24.36 | 0.586 |
| CI run of commit eb27017 on a clean clone, two sine codes | 2 | 335.5 | 32.98 | 24.36 | 0.586 |
| the CI deck outside the project on the extracted block, every node written | 2 | 335.5 | | | |
| the same deck on the flow's final netlist through the kit's cell subcircuits, no wiring | 2 | 190.3 | | | |

The four codes were right, and no time limit fired (rows logic_code_error
and logic_limits_fired). The stand-in's decision time at the pins was 0.512
ns against its stated 0.5 ns.

The last two rows come from one study outside the project, on commit
eb27017's build in the work tree: the CI's logic_power deck (ff_cold, CLK
high 11 ns) with every node written, run once on the extracted block and
once on the flow's final netlist (spice/sarlogic.spice) with the kit's cell
subcircuits in place of the extraction. The extracted run gave the CI's
figure. Without any wiring the block draws 190.3 uW, 27 % over the share.

The study also split the wiring's part. For each extracted net it took the
rising edges of the two conversions, from the nodes written, and the net's
extracted capacitance, coupling included, and summed edges x C x VDD^2. That
gives 125.8 uW of the 145.2 uW that the extraction adds; the rest is the
cells' own layout. Of it:

- 66.7 uW is on the 39 nets that rise at every decision (127 fF in all).
  The three of them that reach every stage carry 21 to 25 fF each and come
  to 36.1 uW: the valid grant (12.7 uW), the end (12.4 uW) and the delayed
  end (11.1 uW).
- 8.1 uW is on 5 nets that rise on about half the decisions, most of it the
  comparator input to the eight bit gates (25 fF, 6.6 uW), which rises on
  each decision that CMPP answers.
- 40.5 uW is on the 334 nets that rise once or twice a conversion (728 fF),
  among them the reset net of every register (80 fF, 5.2 uW) and the stage
  nets.
- 10.5 uW is on the pins' own wiring, CKC 6.5 uW of it.

The schematic figure of Table 6's design (178 uW) and this one differ by
the stronger drivers of commit 2f6d5c6.

Table 6 splits the energy of one conversion at ff_cold by function. It comes
from a deck outside the project, on a netlist synthesised here by Yosys from
the RTL with the kit's cell subcircuits, one ammeter in each cell's supply,
the same stand-in times and loads, one conversion of code 128 at a 50 ps
print step. It is the design two changes before commit 2f6d5c6 (with the
settling wait from the delayed end and smaller drivers) and holds no
extracted wiring or cell parasitics. It totals 178 uW, about half the
extracted figure.

| Function | Energy (fJ) | Share of 178 uW (uW) |
|---|---|---|
| time-limit chain | 1757 | 35.1 |
| registers (32) | 1326 | 26.5 |
| CKC driver, the comparator's clock input included | 1260 | 25.2 |
| end and delayed end | 1003 | 20.1 |
| FP and FN gates, the DAC block's pins included | 816 | 16.3 |
| settling chain | 796 | 15.9 |
| valid, req_valid and the mutual-exclusion element | 736 | 14.7 |
| clock gates | 467 | 9.3 |
| other (OR of the stages, CLK inverter, CKC hold, tie, DONE) | 738 | 14.8 |

Three things set the figure. The delay chains cost about 165 fJ for each ns
they time at ff_cold (clkdlybuf4s50_1, the most frugal delay cell of the kit
measured), and they time about 1.6 ns each decision. The nets shared by the
eight stages (end, delayed end, grant, the comparator input) charge every
stage's gate input at every decision. The extraction adds the cells' own
layout and 954.3 fF of wiring (signoff's pex figure; 1.23 pF summed over the
nets, each coupling counted at both of its nets), which adds three quarters
to the energy. The loads the block must
drive, the comparator's clock input (30.5 fF eight times) and the DAC block's
pins (180 fF once), come to about 28 uW.

The share is out of reach for this design. With no wiring at all it draws
190 uW, and the wiring can be shortened but not removed. Three sizings were
recorded against the share: at schematic level 198, 182 and 178 uW, and after
extraction 412 uW (the first RTL), 329 uW and 349 uW (the final block, whose
drivers were raised to meet the 39 ns row at ss_cold). The candidates left
would narrow the gap, not close it: one AND of the grant and CMPP shared by
the bit gates, which rises only on decisions that CMPP answers (at most the
19.3 uW of the grant and CMPP nets), the comparator's clock buffer inside the
comparator cell (about 16 uW), and shorter timed intervals, which the 39 ns
row at ss_cold limits. The logic's allocation is the plan's (section 1,
"Power allocation"), and the ADC's 500 uW row depends on it; it needs a
decision in the plan. None of the candidates was built.

## 6. Layout

Table 7 gives the block's size, from the build of commit 2f6d5c6.

| Quantity | Value |
|---|---|
| die | 54.28 x 54.40 um (2952.8 um2) |
| core | 44.16 x 43.52 um, 16 rows of 96 unithd sites |
| cell area of the logic | 1360.1 um2, 70.8 % of the core |
| logic cells | 105 |
| tap cells | 27 |
| fill cells | 144 |

Table 8 gives the logic cells by master. The 70 cells that the RTL
instantiates are kept as drawn. Synthesis adds the 32 registers, the
inverter of CLK for their resets being kept, and the OR of the eight open
decisions (two nor4_1 and one nand2_1). The flow added, removed and resized
no logic cell.

| Master | Cells | Master | Cells |
|---|---|---|---|
| and2_1 | 5 | conb_1 | 1 |
| and2_2 | 7 | dfrtp_1 | 24 |
| and2b_1 | 9 | dfxtp_1 | 8 |
| and3b_1 | 8 | nand2_1 | 3 |
| and3b_4 | 1 | nor2b_2 | 8 |
| and4b_1 | 8 | nor3b_1 | 7 |
| buf_2 | 1 | nor4_1 | 2 |
| clkdlybuf4s15_2 | 1 | nor4_2 | 1 |
| clkdlybuf4s50_1 | 7 | or2_1 | 1 |
| clkinv_2 | 1 | or2_4 | 1 |
| xor2_2 | 1 | | |

The ports sit on three edges. The comparator's signals face the west edge,
the steps the north edge and the code and CLK the south edge. Table 9 gives
their positions, from the labels of the GDS.

| Port | Edge | Layer | Position (um) |
|---|---|---|---|
| CMPP, CMPN, CKC | west | met3 | y 28.90, 30.26, 31.62 |
| FP[1] to FP[7] | north | met2 | x 26.91 to 32.43, 0.92 apart |
| FN[1] to FN[7] | north | met2 | x 33.35 to 38.87, 0.92 apart |
| CLK, DOUT[0] to DOUT[7], DONE | south | met2 | x 38.87 to 47.15, 0.92 apart |
| VDD, VSS | straps | met4 | 1.6 um wide, 27.14 um apart |

Each row has met1 rails, and met4 straps join them. The straps are the
supply pins, so met5 is left free over the block. Signals are routed on met1
to met4.

## 7. Flow

The synthesis is the project's own Yosys script, run on the kit's
tt_025C_1v80 Liberty. It maps the registers with dfflibmap and the rest with
abc, ties constants to conb_1 and splits the buses into single nets. The
flow starts from that netlist (SYNTH_NETLIST_FILES) and runs no synthesis of
its own. Table 10 gives the settings that differ from the platform's.

| Setting | Value | Reason |
|---|---|---|
| SDC | no clock | every register is clocked by its own handshake, so the flow builds no clock tree and repairs no timing |
| DONT_BUFFER_PORTS | 1 | a port buffer adds about 0.44 ns in series with the comparator's clock and outputs (review case K8) |
| PRE_FLOORPLAN_TCL | dont_touch on the 70 kept instances | the chains, the mutual-exclusion element and the gates keep their drawn cells |
| SKIP_REPAIR_TIE_FANOUT | 1 | the one tie cell stays as drawn |
| GPL_TIMING_DRIVEN | 0 | no buffer removal before global placement |
| FILL_CELLS | fill_1, fill_2, fill_4, fill_8 | fill cells only, no decap cells |
| PLACE_DENSITY | 0.85 | shorter wires on the nets that every stage shares |
| PDN_TCL | met1 rails, met4 straps, pins on met4 | met5 stays free for the converter's top level |
| MAX_ROUTING_LAYER | met4 | same |
| OR_SEED | 42 | a fixed seed |
| NUM_CORES | 2, set by the generator | a fixed thread count on every machine |

Three mends follow the flow:

1. Pin copy. The flow draws each signal pin on the pin datatype (xx/16)
   only. Every pin shape is copied onto its drawing layer (xx/20), so each
   label sits on drawn metal and Magic sees every port. The copy fails if a
   label is off its metal, if VDD or VSS is not labelled, or if the GDS holds
   a top cell other than sarlogic.
2. Power and CDL. The flow's global connection skips dont_touch instances.
   An OpenROAD script on the final database clears the mark, connects the
   supply pins and writes the CDL against the kit's cell subcircuits, the top
   subcircuit alone, in the port order of Table 1.
3. Final netlist. The same script writes the final Verilog netlist without
   fill and tap cells (layout/sarlogic.final.v), for the equivalence proof.

The generator keeps the digest of the flow's inputs (the RTL, the scripts,
the flow's configuration, the generator and the tool and kit folders) beside
its views. A later build from the same inputs, such as a fault's copy of the
build whose patch touches no logic source, reuses the views and skips the
flow.

Table 11 gives sign-off and the times.

| Result | Value | Run |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | CI run of commit eb27017 |
| LVS against the CDL through the kit's cell subcircuits | pass | same |
| extraction | pass | same |
| synthesis and flow, netlist to final GDS | 2 min 27 s to 2 min 40 s for the whole `make layout` on 8 shared cores, of which the flow is most | three builds of the work tree |
| the same block on 2 cores | 155 s for the whole `make layout` (section 10) | CI run of commit 1dd41f5 under `taskset -c 0,1` |

The flow gave the same GDS digest on every build of the same inputs,
including the committed one.

## 8. Testbenches

The testbenches run the extracted block at transistor level with the kit's
cell devices, under a stand-in of the comparator and the CDAC written in each
deck with behavioural sources and XSPICE gates, which stay in the testbench.
`python -m gimcap.sar.logicbench` writes the decks (`make layout`; `signoff
run` holds them equal to benches/sarlogic) and is the post script that reads
each run's waveforms.

The stand-in CDAC forms the residue vd = vin - sum over k of (FP[k] - FN[k])
FS / 2^k, with FS = 1 V and the pins read as 0 to 1 of VDD. The ideal code is
floor((vin / FS + 1) 128), clipped to 0 to 255. The stand-in comparator
answers each CKC rise with CMPP (vd > 0) or CMPN 0.5 ns after CKC rises and
resets both 0.3 ns after it falls, with 50 ps edges. Each delayed copy of CKC
is gated by CKC itself, since an XSPICE delay keeps a pending edge ("Notes on
the kit and tools"). It counts the CKC rises since CLK fell and can withhold
or delay the answer of one decision. A late answer comes 0.1 ns after the
block's own req_limit rises, probed inside the block as net limit[5].

Each FP and FN pin carries the DAC block's pin capacitance and CKC the
comparator's clock input, each measured as the charge of a 50 ps rising edge
over VDD on the extracted cells at tt_cold (`python -m gimcap.sar.logicbench
--loads`, commit 4a2f939 of the testbench branch). Table 12 gives them. CKC
carries 30.51 fF. DOUT and DONE are not loaded.

| Pin | Step 1 | Step 2 | Step 3 | Step 4 | Step 5 | Step 6 | Step 7 |
|---|---|---|---|---|---|---|---|
| FP[k], FN[k] (fF) | 55.78 | 52.41 | 26.87 | 17.53 | 12.64 | 7.85 | 7.36 |

Each run starts with CLK high, which resets every register, in place of a
discarded first conversion. Table 13 gives the decks. The transition that
decision k resolves is the one into code 128 for k = 1 and into 128 + 2^(8 -
k) otherwise. A withheld input sits 0.1 mV above it, where the forced 0
costs one LSB. A late input sits 0.1 mV below, where the forced 0 is right,
so a late answer taken as decision k + 1 would show as an error of up to 64
LSB and a ninth CKC rise.

| Deck | CI | `make logic` |
|---|---|---|
| logic_limit | decision 1 withheld, ss_cold | every decision withheld and every decision answered late, every corner, CLK high 9 and 11 ns |
| logic_power | two consecutive codes of a 31/64 sine 0.5 LSB inside full scale, ff_cold | 64 codes |
| logic | none | codes 127, 128 and 85 at every corner |

The figures are read at 50 % of VDD. The post script fails, naming the
fault, on a missing waveform or column, an unparsed line, fewer CLK edges
than conversions, fewer than eight CKC rises, a decision without exactly one
rising step pin, a missing DONE and an output bit between 10 and 90 % of
VDD.

A period costs about 2 to 2.5 min of one core on the extracted block at a 20
ps print step. A 10 ps run at ss_cold agreed on every CKC, CMPP and req_limit
edge within 0.04 ns. CI therefore runs three periods, and `make logic` the
rest.

Table 14 gives the full set of `make logic` on the block of commit 2f6d5c6,
run on the work tree at commit 3200317 on six cores (13.0 core-hours for the
first 22 runs). The four tt_hot runs were void in that run (review case N12)
and were made again after the mend (commit 76e085e, 1.0 core-hours). The figures timed
from CLK falling were the same at CLK high 9 and 11 ns within 0.02 ns, and
those are given for 11 ns. Every withheld decision cost one LSB, every late
answer left the right code with eight CKC rises, and no time limit fired on
a normal input.

| Corner | Code error, codes 127, 128, 85 (LSB) | Eighth valid from CLK rising, CLK high 9 and 11 ns (ns) | DONE from CLK falling (ns) | DONE from CLK falling, one decision withheld or late, worst (ns) | Withheld and late error (LSB) | CKC rises, late answers | Time limit (ns) | Settling wait, least (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 0 | 34.84, 36.84 | 28.71 | 30.91 | 1, 0 | 8 | 3.05 | 0.726 |
| tt_hot | 0 | 33.90, 35.90 | 27.64 | 29.86 | 1, 0 | 8 | 3.05 | 0.794 |
| ss_cold | 0 | 40.45, 42.45 | 35.03 | 37.77 | 1, 0 | 8 | 3.68 | 0.931 |
| ss_hot | 0 | 39.75, 41.75 | 34.22 | 36.98 | 1, 0 | 8 | 3.67 | 1.036 |
| ff_cold | 0 | 31.01, 33.01 | 24.38 | 26.20 | 1, 0 | 8 | 2.59 | 0.585 |
| ff_hot | 0 | 31.20, 33.20 | 24.61 | 26.47 | 1, 0 | 8 | 2.65 | 0.662 |

At ss_cold the worst decision to withhold brought DONE to 37.77 ns, 0.11 ns
later than decision 1 in CI, and 1.23 ns before the shortest CLK low time
ends. The 64 sine codes at ff_cold drew 353.85 uW at CLK high 9 ns and 353.86
uW at 11 ns. Sample 26 came out one LSB high in both. It lies 2 uV under a
transition, closer than the stand-in CDAC resolves, and alone it gave the
same code again and, moved 0.1 mV down, the right one (review case N11). The
record now keeps every sample 0.1 mV from a transition, and the 64-code
decks were not run again. `make logic` ends LOGIC FAIL while the power is
over its share.

## 9. Equivalence

`make equivalence` (python -m gimcap.sar.equivalence) proves the RTL
equivalent to the flow's final netlist with Yosys, in CI after the layouts.
Its last line is EQUIVALENCE PASS or EQUIVALENCE FAIL with the reason.

Combinational kit cells take their functions from the kit's Liberty file,
and the flip-flops and the tie cell from small models written for the proof.
Power pins and fill, tap, decap and antenna cells are removed from the
netlist. Every register of both sides is then cut: its output becomes a free
signal and its clock, data and reset its inputs. Yosys has no SAT model of a
flip-flop with an asynchronous reset, and its sequential proof treats every
flip-flop as clocked by one global clock, which proved two flip-flops on
different clocks equal in a check on this machine. A sequential proof after
clk2fflogic left 23 points unproven on the correct netlist, since induction
without the reset state does not hold there. The proof is therefore
combinational, in three parts:

1. every output and named net, paired by name, is the same function of the
   ports, the register outputs and the other paired points (equiv_make,
   equiv_struct, equiv_simple), and no logic loop is left once the points
   cut the design;
2. each register, named by its output net, has the same clock, data and
   reset nets in both;
3. each kit cell that the RTL draws has the same master and the same net on
   every pin in the netlist.

The combinational proof alone passed two changed netlists of this design: a
register moved to the next decision's clock gate, and one half of the
mutual-exclusion element fed back onto itself, whose loop the paired points
cut. Parts 2 and 3 fail both. Part 3 also refuses a buffer that the flow
would put on a kept cell's net, a failure on the safe side. Timing is not
proved, nor power hookup, which LVS judges.

On the committed final netlist the proof gives 70 kit cells in the RTL, 105
logic cells and 32 registers on each side, 125 points proven and none
unproven, in about 1 s of one core (CI run of commit eb27017). The planted
fault tests/faults/logic_gate_swap.patch turns the nand2 that Yosys drew for
the OR of the open decisions into a nor2 in a copy of that netlist, and the
proof fails with 1 of 125 points unproven, at ckc_drive.B (pytest).

## 10. CI figures and cost

The CI run of commit 1dd41f5 (the block of commit 2f6d5c6) on a clean clone
under `taskset -c 0,1` gave the logic figures of Tables 3 and 5 at ss_cold
and ff_cold to every printed digit, while `make logic` ran on the other six
cores. Table 15 gives the block's share of that run. The stage times of the
whole run are in the design review, section 4.

| Item | Time on 2 cores |
|---|---|
| `make layout`, eleven cells, the SAR logic's synthesis and flow included | 155 s |
| `make equivalence` | 1 s |
| drc, lvs and pex of the eleven cells in the signoff run | 13, 19 and 19 s |
| logic_power, two sine codes at ff_cold | 321 s of one core |
| logic_limit, one withheld decision at ss_cold | 178 s of one core |
| the whole CI run | 2444 s |

The two decks took 8.3 core-minutes, over the 7 that the testbenches were
given. signoff's pex gave the block 954.3 fF of wiring and no resistors.

## 11. Not covered

- The logic's power share at ff_cold is not met (section 5).
- The 64-code decks of `make logic` were not run again after their record
  was moved off the transitions (section 8). `make logic-crossings` was not
  run. The crossings were run by `signoff sim` (section 4).
- The late answers are 0.1 ns after the limit only. An earlier Yosys netlist
  outside the project was also run at 0.25 ns at ss_cold.
- The crossings' R and C do not reach the block (section 4).
- Signoff runs no antenna rules. The flow's own check found none.
- The wiring of CMPP, CMPN and CKC across the top level (review case M5) is
  not in these loads. sar8 adds 22.96, 25.55 and 34.33 fF on them
  (datasheet "ADC top (sar8)", section 7).
