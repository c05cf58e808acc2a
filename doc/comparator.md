# StrongARM comparator (strongarm)

This datasheet covers the comparator's schematic and the study that sized it.
Its layout, extraction and offset rows in signoff are not built yet. Every
figure here comes from the run of `make size` that wrote "Comparator study:
switching scheme, sizing, offset prediction and front", on the schematic with
ideal inputs.

## 1. Design

The comparator is a dynamic StrongARM latch with no preamplifier and no
static current. While CLK is low, four pfets reset the internal nodes P and Q
and the outputs OUTN and OUTP to VDD, and the tail nfet is off. While CLK is
high, the tail conducts, the nfet_01v8 input pair discharges P and Q, and the
cross-coupled nfet and pfet pairs regenerate the difference until one output
is at VDD and the other at VSS. An inverter on each output gives CMPP (the
inverse of OUTN) and CMPN (the inverse of OUTP), so that both are low while
the comparator resets and exactly one rises when it decides: CMPP when INP is
above INN.

Every device is written one instance a finger, as it will be drawn, so that
each finger draws its own mismatch in the Monte Carlo. The schematic
gimcap/comparator/strongarm.spice is generated from the sizing view
gimcap/comparator/strongarm.json by `gimcap.comparator.netlist.subckt`, and a
test holds the two equal.

## 2. Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | comparator clock (the logic's CKC): low resets, high decides |
| INP, INN | in | the P and N top plates |
| CMPP, CMPN | out | decision: CMPP high when INP is above INN; both low while resetting |
| VDD, VSS | supply | 1.8 V and ground |

## 3. Switching scheme

The converter uses the second scheme of the order of preference: the 64-Cu
step (U1 to U4) moves up from VSS, and every later step moves down from VDD,
each decision still moving one group of one side. The specification names
monotonic switching, and plain monotonic switching (every step up) was tried
first and not accepted. The comparator's input common mode goes from 0.900 V
to 1.317 V after the first step and back towards 0.907 V by the eighth
decision, as Table 1 of the Comparator study gives from the extracted CDAC
and sampling switch.

The scheme sets each group's starting level. U1 to U4 start at VSS and are
moved up by the decision that fires them. U5, U6, U7, B8, B4, B2 and B1 start
at VDD and are moved down. T does not move. The committed reference bank
starts every group at VSS, so it is drawn again with these levels when the
DAC block is built.

Table 2 gives each scheme tried, in the order of preference, with the best
trial of its Optuna study (the largest figure over ss_cold and ff_hot).

| Scheme | Feasible trials of 100 | Largest predicted sigma (mV) | Largest predicted step sigma (mV) | Monte Carlo at ss_cold | Verdict |
|---|---|---|---|---|---|
| every step up | 0 | 4.201 | 2.917 | 40 samples: sigma 4.582 mV (decision 8), step sigma 3.859 mV, previous-outcome shift up to 3.062 mV | not accepted |
| 64-Cu step up, the rest down | 2 | 1.969 | 1.040 | 200 samples: every criterion met (section 5) | accepted |

Plain monotonic switching misses both the offset and the step-difference
constraints. Its largest Monte Carlo sigma lies at decision 8 (1.727 V), and
its previous-outcome shift reaches 3.06 mV at ss_cold. The split scheme and the
complementary input stage were not tried, since the second scheme was
accepted.

## 4. Sizing

Table 3 gives the sizing. Each device is a repeated finger of the given W and
L, with the same count on both sides. The gate area is 47.8 um2.

| Device | Kind | Finger W (um) | L (um) | Fingers a side |
|---|---|---|---|---|
| input pair | nfet_01v8 | 4.0 | 0.9 | 6 |
| latch nfet | nfet_01v8 | 1.75 | 0.2 | 2 |
| latch pfet | pfet_01v8 | 1.0 | 0.15 | 5 |
| tail | nfet_01v8 | 1.0 | 0.15 | 1 |
| reset, four | pfet_01v8 | 2.0 | 0.15 | 1 |
| output inverter | nfet_01v8 and pfet_01v8 | 0.42 and 0.84 | 0.15 | 1 |

The pair sigmas of the fitted coefficients are 1.154 mV (input pair), 9.732
mV (latch nfet) and 9.820 mV (latch pfet).

## 5. Figures

Table 4 gives the figures of the schematic at the two corners of the study.
Sigma and mean come from 200 Monte Carlo samples a corner. Times and energy
come from the run without mismatch.

| Figure | ss_cold | ff_hot | Criterion |
|---|---|---|---|
| largest offset sigma (decision 2, 1.317 V) | 1.607 mV | 2.044 mV | at most 2.6 mV |
| largest offset mean | +0.037 mV | +0.045 mV | within 1 mV |
| largest sigma of os_k - os_8 (k = 2) | 0.521 mV | 0.977 mV | at most 1.5 mV |
| largest mean of os_k - os_8 | -0.011 mV | -0.015 mV | within 1 mV |
| largest previous-outcome shift of any sample | 0.190 mV | 0.062 mV | at most 0.5 mV |
| largest offset of any sample | 4.33 mV | 5.66 mV | |
| slowest decision at 0.1 mV | 0.978 ns | 0.661 ns | at most 1.0 ns at ss_cold |
| slowest decision at half an LSB | 0.756 ns | 0.585 ns | |
| energy a decision | 349.8 to 598.9 fJ | 429.9 to 661.8 fJ | |
| power at 20 MS/s, clock inverter included | 66.2 uW | 78.1 uW | at most 100 uW at ff_hot |

The model's sigma lies within 7.5 % of the Monte Carlo sigma at all 16
points (largest error -7.5 % at ff_hot, decision 5), against the 20 % of the
offset prediction proof. At decision 2 of one sample (ss_cold, seed 1000) the
binary search gives 1.2164 mV and a slow ramp in the same transient trips at
1.1914 mV.

## 6. Testbench and model

The testbench runs the comparator through a program of clock cycles in one
transient: 1.0 ns of reset and 1.5 ns of decision, the clock through an
inverter of the PDK's devices, 5 fF on each output. An offset is a 12-step
binary search of the trip point over +-255.9 mV with a resolution of
+-0.0625 mV. Each search decision of the Monte Carlo follows a decision at the
previous decision's common mode with +10 mV or -10 mV. The sample's offset is
the mean of the two searches, and the previous-outcome shift is their
difference. A decision counts only when it is one-hot: one output rises past
VDD/2 while the other stays below VDD/2.

The offset model takes the pair sigmas from the fitted mismatch coefficients
and the sensitivity of the offset to a threshold shift of one side of each
latch pair, measured at each decision's common mode. The input pair's
sensitivity is 1, and it cancels in the step difference. One search costs
0.46 s of one core at ss_cold with mismatch, the model load included
(Comparator study, section 8).

## 7. Limitations

- The figures are of the schematic with ideal inputs at ss_cold and ff_hot.
  The layout, its extraction and the offset rows at all six corners are not
  built. The kickback on the CDAC top plates is not measured.
- The common-mode path holds an allowance of 70 fF for the comparator's input
  on each top plate. The chosen input pair has 21.6 um2 of gate a side (about
  181 fF at full oxide capacitance), so that the built converter's common
  mode at decision 2 lies about 32 mV below the studied 1.317 V, where the
  offset sigma and the step difference are smaller.
- The front of the study holds one sizing (77.2 uW, 1.910 mV) that beats the
  chosen one (78.1 uW, 1.969 mV) in both power and largest predicted sigma.
  It has not been through acceptance, and the committed sizing stays the
  accepted one.
- Only 2 of the 100 trials of the second scheme are feasible. A first full
  run of the study, whose decision time did not yet require a one-hot
  decision, found none and went on to the split scheme. The choice of the
  second scheme over the third therefore rests on few trials.
- The crossings (ss_cold with low capacitance, ff_hot at 1.62 V) are not
  run. They wait for the comparator's testbench in signoff.
