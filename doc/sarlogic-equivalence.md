# SAR logic (sarlogic): equivalence

## 1. Equivalence

### 1.1 Method

The RTL of the SAR logic is proved equivalent to a netlist of kit cells by Yosys
(`make equivalence`, python -m gimcap.sar.equivalence). The RTL is read as gold and the
netlist as gate. The combinational kit cells of both sides take their functions from the
kit's Liberty file (tt_025C_1v80). The flip-flops (dfrtp and dfxtp, drive strengths 1, 2
and 4) and the tie cell (conb_1) take small models written for the proof in place of the
Liberty's. Power pins, the supply ports VDD and VSS and every fill, tap, decap and antenna
diode cell are removed from the netlist first. Both sides are then flattened into Yosys
gates.

Every register of both sides is then cut: it becomes a black box with its clock, data and
reset as inputs and its output as a free signal. Yosys has no SAT model of a flip-flop
with asynchronous reset, and its sequential proofs (equiv_simple -seq 4 with equiv_induct)
proved two flip-flops on different clocks equal in a two-module check on this machine.
The proof is therefore purely combinational. equiv_make pairs the signals of equal names
(ports, kept instances' pins, named nets), equiv_struct pairs each gold register with the
gate register whose inputs are the same points, and equiv_simple proves each point from
the points and ports that feed it.

The two logic loops of the design (the mutual-exclusion element and the hold of CKC
through ckc_latch and ckc_drive) are cut at their paired points on both sides alike. An
SCC check after pairing must find no logic loop outside the points, so that no proof rests
on a loop that SAT would treat as a constraint.

The last line is `EQUIVALENCE PASS` or `EQUIVALENCE FAIL: <reason>`, and the command exits
0 only on a pass. A run fails when any of the following holds:

- a point is unproven, or no point is proven
- Yosys stops with an error, is missing or leaves a line of the counts, loop check or
  equiv_status that the runner reads unparsed
- the RTL, the netlist, the Liberty file or the module sarlogic is missing
- a sequential cell has no model (a latch, a set flip-flop, a clock gate)
- the register counts of the two sides differ, or the netlist has fewer logic cells than
  the RTL's kit cells and registers together, or more than twice as many.

### 1.2 What is proved

The proof covers the following:

- every output (CKC, FP[7:1], FN[7:1], DOUT[7:0], DONE) and every paired inner point is the
  same Boolean function of the ports, the register outputs and the other points on both
  sides
- each register of the netlist is paired with one of the RTL of the same kind (reset or
  plain) whose clock, data and reset are proved equal
- the loops therefore obey the same equations on both sides.

It assumes that paired registers start in the same state. DOUT has no reset, and the
others are reset while CLK is high.

### 1.3 What is not proved

Timing is not proved: the delay chains (settling and time limit), the race of the
mutual-exclusion element, hazards on the gated clocks and the order of the decision bit
and flag are judged only by simulation. The Liberty's cell functions are trusted as the
meaning of each combinational cell, the same description from which the flow mapped them.
Which gold register a gate register is paired with follows from its inputs, not from its
name. Power hookup is left to LVS.

### 1.4 Results

The run's counts are given in the following table. They come from
`python -m gimcap.sar.equivalence tests/cases/sarlogic_dev.v` on one core (taskset), at
commit 814a72e, on the stand-in final netlist. That netlist is Yosys's mapping of the RTL
with two buffers, a resized gate and flip-flop, fill, tap, decap and antenna cells and
power pins added. The flow's final netlist had not been built when this was run.

| Figure | Value |
|---|---|
| kit cells of the RTL (kit_gold) | 75 |
| logic cells of the netlist (kit_gate) | 113 |
| register bits (registers_gold, registers_gate) | 32, 32 |
| points proven | 121 |
| points unproven | 0 |
| wall time, one core, three runs | 0.88 to 0.91 s |

The planted fault logic_gate_swap (the and2 that drives FP[3] made an or2) fails with
1 of 121 points unproven, at step[3].fire_p.X. An output left open, a flip-flop clocked by
the next decision's gate, the pins of an and2b swapped and one half of the
mutual-exclusion element fed back onto itself fail as well. The inputs of the symmetric
and2 swapped still pass.
