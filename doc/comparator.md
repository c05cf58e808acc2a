# StrongARM comparator (comparator)

This datasheet covers the comparator cell `comparator`: its schematic, the
study that sized it, its layout and its figures after extraction. The figures
after extraction come from `signoff run signoff/sar8.toml` in the CI run of
commit 1ad31d5 on a clean clone (section 6). The figures of the schematic
come from the run of `make size` that wrote "Comparator study: switching
scheme, sizing, offset prediction and front", with ideal inputs (section 7).

## 1. Design

The comparator is a dynamic StrongARM latch with no preamplifier and no
static current. While CLK is low, four pfets reset the internal nodes P and Q
and the outputs OUTN and OUTP to VDD, and the tail nfets are off. While CLK
is high, the tail conducts, the nfet_01v8 input pair discharges P and Q, and
the cross-coupled nfet and pfet pairs regenerate the difference until one
output is at VDD and the other at VSS. An inverter on each output gives CMPP
(the inverse of OUTN) and CMPN (the inverse of OUTP), so that both are low
while the comparator resets and one rises when it decides: CMPP when INP is
above INN.

The layout generator `gimcap.comparator.layout.draw` writes the cell's GDS,
its schematic spice/comparator.spice and its symbol xschem/comparator.sym
from the study's sizing view gimcap/comparator/strongarm.json. Every device
is written one instance a finger, as it is drawn, so that each finger draws
its own mismatch in the Monte Carlo.

## 2. Ports

Table 1 gives the ports. INP and INN are labelled on metal 3 at the southern
edge of the input pair, CMPP and CMPN at the outer ends of their tracks, and
CLK, VDD and VSS at the western ends of theirs.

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

Table 3 gives the study's sizing and the sizing as laid out. Each device is a
repeated finger of the given W and L, with the same count on both sides. The
layout keeps the total width and the length of every matched device. The input
pair is drawn by the differential-pair primitive in two-finger units, an even
count of units a row over two rows, so its six 4.0 um fingers become eight of
3.0 um. The latch pfets need an even count for their end dummies, so five
1.0 um fingers become four of 1.25 um. The tail is drawn in two halves, one on
each side of the axis, each as wide as the study's whole tail (section 5).

| Device | Kind | Study: finger W x L (um), fingers a side | Layout: finger W x L (um), fingers a side |
|---|---|---|---|
| input pair | nfet_01v8 | 4.0 x 0.9, 6 | 3.0 x 0.9, 8, with end dummies and dummy rows |
| latch nfet | nfet_01v8 | 1.75 x 0.2, 2 | 1.75 x 0.2, 2, with an end dummy at each end |
| latch pfet | pfet_01v8 | 1.0 x 0.15, 5 | 1.25 x 0.15, 4, with an end dummy at each end |
| tail | nfet_01v8 | 1.0 x 0.15, one device | 1.0 x 0.15, one device a side |
| reset, four | pfet_01v8 | 2.0 x 0.15, 1 | 2.0 x 0.15, 1 |
| output inverter | nfet_01v8 and pfet_01v8 | 0.42 and 0.84 x 0.15, 1 | same |

The pair sigmas of the fitted coefficients for the study's sizing are 1.154 mV
(input pair), 9.732 mV (latch nfet) and 9.820 mV (latch pfet).

## 5. Layout

The cell measures 26.32 x 34.75 um (914.62 um2, the area that signoff's lvs
reports). It is mirror-symmetric about a vertical axis: every device of the P
side has its image on the N side, and the layout test holds every gate of the
GDS equal to the mirror image of a gate. Three rows of devices stand south to
north:

- the input pair, from the differential-pair primitive: ABBA over BAAB,
  an end dummy at each end of each row and a dummy row above and below, in
  its own p+ guard ring;
- the n row: the latch nfets, the tail halves and the output inverters'
  nfets, in a p+ ring a side;
- the p row: the latch pfets, the reset pfets and the output inverters'
  pfets, in an n-well ring a side.

A channel of metal 3 tracks lies between each pair of rows, with metal 2
straps from the devices. The low channel holds VSS, TAIL and the P and Q
pair of tracks; the high channel holds CMPP and CMPN, the two output levels,
CLK and VDD. A net and its image share a level, one on each side of the
axis. The cross-coupled outputs each run on one level west of the axis and
on the other east of it, so that each has the same neighbours. They cross on
the axis through two mirror-image bridges, OUTN in metal 4 and OUTP in metal
2. The pair's drain and tail tracks are spread to a 1.0 um pitch and its
trunks to 1.2 um, against coupling between P, Q and TAIL.

Table 4 gives the extracted wiring capacitance of each node and of its image,
from the report "Comparator wiring balance" that `make wiring` writes in CI and
signoff holds equal to the build. No pair differs by more than 0.16 %.

| Node pair | P side (fF) | N side (fF) | Coupling between them (fF) |
|---|---|---|---|
| INP, INN | 15.717 | 15.692 | 2.747 |
| P, Q | 17.716 | 17.694 | 0.427 |
| OUTN, OUTP | 16.188 | 16.186 | 3.520 |
| CMPP, CMPN | 2.284 | 2.284 | 0.000 |

The timing testbench's runs without mismatch (`signoff sim
signoff/sar8.toml comparator_timing`, on the build of the same commit) give
an offset of -0.0625 mV
at tt_cold, ss_cold and ss_hot and -0.1875 mV at tt_hot, ff_cold and ff_hot
at decision 2's common mode, and under 0.001 mV at decision 8's, against a
search resolution of 0.0625 mV. An earlier floorplan
with a single tail device on the axis and a one-sided crossing of the
outputs gave -0.81 mV at tt_cold (design review, section 8).

DRC in both decks, LVS with device sizes and extraction pass in signoff, and
gimcap's layout rule passes (the pair's two rows with their dummy rows, and
the four latch devices with their end dummies).

## 6. Figures after extraction

Table 5 gives the figures of the extracted cell at the six corners of the
specification, 40 fixed-seed mismatch samples a corner. Offsets are in mV,
times in ns, energies in fJ. The decision time and the energy come from the
timing testbench's run without mismatch (section 8). The rows offset_sigma
and offset_3sigma of the specification judge the offset at decision 2's
common mode (1.317 V, the largest sigma of the chosen scheme). The project's rows offset_last_sigma,
offset_last_3sigma and offset_step_3sigma judge the offset at decision 8's
(0.907 V) and the step difference (the first minus the second) against half
an LSB, 7.03 mV. Every row is met at every corner.

| Corner | Sigma, decision 2 | Mean | Mean +- 3 sigma | Sigma, decision 8 | Mean | Mean +- 3 sigma | Step sigma | Step mean +- 3 sigma | Decision at 0.1 mV | Energy | Kickback (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 1.815 | -0.037 | -5.48 to +5.41 | 1.305 | +0.088 | -3.83 to +4.00 | 0.985 | -3.08 to +2.83 | 1.252 | 976 | 0.521 |
| tt_hot | 2.079 | -0.100 | -6.34 to +6.14 | 1.372 | +0.087 | -4.03 to +4.20 | 1.075 | -3.41 to +3.04 | 1.245 | 1067 | 0.546 |
| ss_cold | 1.772 | +0.013 | -5.30 to +5.33 | 1.333 | +0.078 | -3.92 to +4.08 | 0.924 | -2.84 to +2.71 | 1.549 | 972 | 0.429 |
| ss_hot | 2.032 | -0.100 | -6.20 to +6.00 | 1.361 | +0.075 | -4.01 to +4.16 | 1.053 | -3.34 to +2.99 | 1.482 | 1042 | 0.454 |
| ff_cold | 1.900 | -0.062 | -5.76 to +5.64 | 1.309 | +0.075 | -3.85 to +4.00 | 1.112 | -3.47 to +3.20 | 1.009 | 980 | 0.632 |
| ff_hot | 2.194 | -0.137 | -6.72 to +6.44 | 1.424 | +0.100 | -4.17 to +4.37 | 1.196 | -3.82 to +3.35 | 1.055 | 1088 | 0.660 |

The mean and the step sigma are derived from the two printed bounds of mean
+- 3 sigma. The largest energy of a decision, at decision 2's common mode
with the clock inverter included, is 972 to 1088 fJ. If every decision of a
conversion cost that much, the comparator would draw 156 to 174 uW at 20
MS/s, past the plan's share of 100 uW; decision 8's common mode costs less,
and the power of a conversion waits for the ADC's transistor-level testbench.

The kickback is the largest change of TOPP - TOPN from 0.1 ns before CLK
rises until the next CLK rise, with the comparator on the extracted cdac's
top plates, at each decision's common mode with plus and minus half an LSB.
It misses the specification's stretch row (below 0.25 LSB) at every corner,
0.43 to 0.66 LSB. The change has the sign of the input at every decision, so
it pushes the top plates further the way the comparator decides. What is left
just before the next CLK rise, when the reset has put the charge back, is at
most 0.004 LSB (ss_cold).

Table 6 gives the crossings, run once outside CI with `signoff sim
signoff/crossings.toml` for the benches comparator (40 samples a crossing),
comparator_timing and kickback, on the build of the same commit. At ss_cold
with low capacitance every comparator figure equals ss_cold's to the printed
digits, since the capacitance corner changes no device of the extracted
comparator and Magic gives its wiring capacitance once. The corner changes
the cdac's capacitors, and the kickback rises.

| Crossing | Sigma, decision 2 | Mean +- 3 sigma | Mean +- 3 sigma, decision 8 | Step mean +- 3 sigma | Decision at 0.1 mV | Energy | Kickback (LSB) |
|---|---|---|---|---|---|---|---|
| ss_cold, low capacitance | 1.772 | -5.30 to +5.33 | -3.92 to +4.08 | -2.84 to +2.71 | 1.549 | 972 | 0.591 |
| ff_hot at 1.62 V | 2.107 | -6.41 to +6.23 | -3.90 to +4.03 | -3.58 to +3.28 | 1.376 | 844 | 0.489 |

The fault narrow_input_device (the INP device 30 % narrower in the layout and
in the schematic that the same generator writes) fails offset_3sigma in
signoff's faults check of the same CI run: the upper bound of mean +- 3
sigma lies between 29.9 and 48.7 mV at the six corners, 48.7 mV at ff_hot.

## 7. Figures of the schematic

Table 7 gives the figures of the schematic at the two corners of the study.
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

## 8. Testbenches and model

The offset testbench benches/comparator/offset.sp and the timing testbench
benches/comparator/timing.sp (both generated by `python -m
gimcap.comparator.testbench`, which `make layout` runs and signoff holds equal
to the committed decks) run the extracted comparator through a program of
clock cycles in one transient: 1.0 ns of reset and 2.0 ns of decision, the
clock through an inverter of the PDK's devices, 5 fF on each output. Common
modes follow the supply (fractions of VDD from the 1.8 V path).

- The offset testbench, run for every sample, holds two binary searches, at
  decision 2's and decision 8's common mode, of 10 decisions each over
  +-255.8 mV with a resolution of 0.25 mV. Each search decision follows a
  decision at the previous decision's common mode with +10 mV. One run costs
  2.35 s of one core in ngspice and 0.2 s in its script (ss_cold).
- The timing testbench, run without mismatch at each corner, holds the same
  searches with 12 decisions (0.0625 mV) and then four decisions at each
  search's trip point plus and minus 0.1 mV, each after a decision at the
  previous common mode. They give the decision time and the energy.

The decision is 2.0 ns long, not the study's 1.5 ns, since the extracted
comparator decides 0.1 mV in up to 1.63 ns at ss_cold (over 40 mismatch
samples, in a `signoff sim` of the timed program outside CI), and every
search decision must be over before the accumulator's window opens 1.75 ns
after CLK rises. The figures come from a script that signoff runs after each
run (`python3 -m gimcap.comparator.testbench`, with `--timing` for the timing
testbench); it fails the run, printing no figure, when a search ends at its
reach or a timed decision does not decide one-hot. The sampled testbench
searches in 10 decisions and times none, against 12 decisions and four timed
decisions in the timing testbench, to keep a sample within 3 s of one core
(design review, cases H3 and C10).

The kickback testbench benches/kickback/kickback.sp (generated the same way)
places the comparator on the extracted cdac's top plates with ideal sources
on the bottom plates at the scheme's levels and ideal switches that
precharge the top plates, then leave them floating over a decision, its
reset and the next CLK rise.

The study's testbench (`gimcap.comparator.bench`) runs the schematic through
the same kind of program: 1.0 ns of reset and 1.5 ns of decision, the clock through an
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

## 9. Limitations

- The study sized the comparator on a schematic with no junction or wiring
  capacitance. Extracted, the slowest decision at 0.1 mV takes 1.55 ns at
  ss_cold against the schematic's 0.978 ns, and the largest energy of a
  decision is 972 fJ against 598.9 fJ. With the study's tail width the
  extracted decision took 1.9 to 2.3 ns, depending on the floorplan (design
  review, section 8). The sizing has not been optimised again on the
  extracted cell.
- The tail is twice the study's width (section 4). The offset figures of
  Table 5 are those of the cell as drawn.
- The offset depends on how long CLK stays low. In probes at ss_cold (two
  samples, outside CI) a reset of 0.7 ns moved the offset by up to 0.75 mV,
  while 1.0 to 3.0 ns agreed within 0.08 mV. The SAR logic must hold CLK low
  for at least 1.0 ns.
- The kickback misses its stretch row (section 6).
- The common-mode path holds an allowance of 70 fF for the comparator's input
  on each top plate. The input pair has 21.6 um2 of gate a side (about 181 fF
  at full oxide capacitance), so that the built converter's common mode at
  decision 2 lies about 32 mV below the studied 1.317 V.
- The front of the study holds one sizing (77.2 uW, 1.910 mV) that beats the
  chosen one (78.1 uW, 1.969 mV) in both power and largest predicted sigma.
  It has not been through acceptance.
- Only 2 of the 100 trials of the second scheme are feasible, so the choice
  of the second scheme over the third rests on few trials.
