# StrongARM comparator (comparator)

This datasheet covers the comparator cell `comparator`: its schematic, the
study that sized it, its layout and its figures after extraction. The figures
after extraction come from the CI run of commit 38e4afa and from `signoff
sim` runs on the builds named in section 6. The figures of the datasheet
before the tail precharge came from the CI run of commit 1ad31d5, and section
9 compares the two. The figures of the schematic come from the
run of `make size` that wrote "Comparator study: switching scheme, sizing,
offset prediction and front", with ideal inputs (section 7).

## 1. Design

The comparator is a dynamic StrongARM latch with no preamplifier and no
static current. While CLK is low, four pfets reset the internal nodes P and Q
and the outputs OUTN and OUTP to VDD, the tail nfets are off and two tail
precharge pfets hold the tail node TAIL at VDD. Left floating, the tail would
charge towards the higher input less a threshold, so that the charge on each
input gate at the next evaluation would depend on both inputs and on earlier
decisions. Held at VDD, the tail starts every evaluation from the same
voltage. While CLK is high, the tail conducts, the nfet_01v8 input pair
discharges P and Q, and the cross-coupled nfet and pfet pairs regenerate the
difference until one output is at VDD and the other at VSS. An inverter on
each output gives CMPP (the inverse of OUTN) and CMPN (the inverse of OUTP),
so that both are low while the comparator resets and one rises when it
decides: CMPP when INP is above INN.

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
The layout adds a tail precharge pfet on each side, as wide as a tail half,
which the study's schematic does not hold (section 9).

| Device | Kind | Study: finger W x L (um), fingers a side | Layout: finger W x L (um), fingers a side |
|---|---|---|---|
| input pair | nfet_01v8 | 4.0 x 0.9, 6 | 3.0 x 0.9, 8, with end dummies and dummy rows |
| latch nfet | nfet_01v8 | 1.75 x 0.2, 2 | 1.75 x 0.2, 2, with an end dummy at each end |
| latch pfet | pfet_01v8 | 1.0 x 0.15, 5 | 1.25 x 0.15, 4, with an end dummy at each end |
| tail | nfet_01v8 | 1.0 x 0.15, one device | 1.0 x 0.15, one device a side |
| tail precharge | pfet_01v8 | none | 1.0 x 0.15, one device a side |
| reset, four | pfet_01v8 | 2.0 x 0.15, 1 | 2.0 x 0.15, 1 |
| output inverter | nfet_01v8 and pfet_01v8 | 0.42 and 0.84 x 0.15, 1 | same |

The pair sigmas of the fitted coefficients for the study's sizing are 1.154 mV
(input pair), 9.732 mV (latch nfet) and 9.820 mV (latch pfet).

## 5. Layout

The cell measures 29.84 x 34.75 um (1036.9 um2, the area that signoff's lvs
reports), against 26.32 x 34.75 um before the tail precharge. It is
mirror-symmetric about a vertical axis: every device of the P side has its
image on the N side, and the layout test holds every gate of the GDS, and
every pfet gate on its own, equal to the mirror image of a gate. Three rows
of devices stand south to north:

- the input pair, from the differential-pair primitive: ABBA over BAAB,
  an end dummy at each end of each row and a dummy row above and below, in
  its own p+ guard ring;
- the n row: the latch nfets, the tail halves and the output inverters'
  nfets, in a p+ ring a side;
- the p row: the tail precharge pfets, the reset pfets, the output
  inverters' pfets and the latch pfets, in an n-well ring a side.

A channel of metal 3 tracks lies between each pair of rows, with metal 2
straps from the devices. The low channel holds VSS, TAIL and the P and Q
pair of tracks; the high channel holds CMPP and CMPN, the two output levels,
CLK and VDD. A net and its image share a level, one on each side of the
axis. The cross-coupled outputs each run on one level west of the axis and
on the other east of it, so that each has the same neighbours. They cross on
the axis through two mirror-image bridges, OUTN in metal 4 and OUTP in metal
2. The pair's drain and tail tracks are spread to a 1.0 um pitch and its
trunks to 1.2 um, against coupling between P, Q and TAIL. The P side's tail
precharge pfet stands at the western end of its p row, and its image at the
eastern end. Each drain strap runs in metal 2 past the outer end of the n row
down to the TAIL track of the low channel, as the P and Q reset pfets'
straps run to their track. The TAIL track now runs from one of these straps
to the other.

Table 4 gives the extracted wiring capacitance of each node and of its image,
from the report "Comparator wiring balance" that `make wiring` wrote from the
work-tree build and signoff's rebuilt check holds equal to the build. No pair
differs by more than 0.16 %. P and Q carry 0.18 fF more than before the tail
precharge (17.716 and 17.694 fF). The wiring capacitance of TAIL, summed from
the extracted netlist of the signoff runs of section 6, is 30.83 fF, against
26.58 fF on the build of commit 00dbae9.

| Node pair | P side (fF) | N side (fF) | Coupling between them (fF) |
|---|---|---|---|
| INP, INN | 15.716 | 15.690 | 2.747 |
| P, Q | 17.892 | 17.870 | 0.427 |
| OUTN, OUTP | 16.188 | 16.185 | 3.519 |
| CMPP, CMPN | 2.284 | 2.284 | 0.000 |

The timing testbench's runs without mismatch (`signoff sim
signoff/sar8.toml comparator_timing --corner C`, on the work-tree build) give
an offset at decision 2's common mode of -0.1875 mV at tt_cold, tt_hot, ss_hot
and ff_hot, -0.066 mV at ss_cold and -0.120 mV at ff_cold. At decision 8's
they give -0.058 mV at ff_cold and under 0.001 mV at the other corners. The
search resolution is 0.0625 mV. An earlier floorplan with a single tail
device on the axis and a one-sided crossing of the outputs gave -0.81 mV at
tt_cold (design review, section 8).

DRC in both decks, LVS with device sizes (80 devices) and extraction pass in
`signoff run signoff/sar8.toml --only drc,lvs,pex` on the work-tree build, for
the comparator and every other cell. gimcap's layout rule passes in `make
rules` on the same build (the pair's two rows with their dummy rows, and the
four latch devices with their end dummies).

## 6. Figures after extraction

Table 5 gives the figures of the extracted cell at the six corners of the
specification, 40 fixed-seed mismatch samples a corner, from the `signoff
run` of the clean-clone CI run of commit 38e4afa, whose testbenches decide
for 2.25 ns (section 8). Offsets are in mV, times in ns, energies in fJ. The
decision time and the energy come from the timing testbench's run without
mismatch, and the kickback from the kickback testbench, in the same run. The rows offset_sigma and offset_3sigma of the
specification judge the offset at decision 2's common mode (1.317 V, the
largest sigma of the chosen scheme). The project's rows offset_last_sigma,
offset_last_3sigma and offset_step_3sigma judge the offset at decision 8's
(0.907 V) and the step difference (the first minus the second) against half
an LSB, 7.03 mV. Every row is met at every corner.

| Corner | Sigma, decision 2 | Mean | Mean +- 3 sigma | Sigma, decision 8 | Mean | Mean +- 3 sigma | Step sigma | Step mean +- 3 sigma | Decision at 0.1 mV | Energy | Kickback (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 2.138 | +0.048 | -6.36 to +6.46 | 1.405 | +0.288 | -3.93 to +4.50 | 1.079 | -3.48 to +3.00 | 1.350 | 1182 | 0.498 |
| tt_hot | 2.526 | +0.050 | -7.53 to +7.63 | 1.510 | +0.275 | -4.26 to +4.81 | 1.325 | -4.20 to +3.75 | 1.411 | 1295 | 0.528 |
| ss_cold | 2.043 | +0.116 | -6.01 to +6.25 | 1.385 | +0.267 | -3.89 to +4.42 | 0.978 | -3.08 to +2.78 | 1.735 | 1191 | 0.417 |
| ss_hot | 2.334 | +0.050 | -6.95 to +7.05 | 1.459 | +0.275 | -4.10 to +4.65 | 1.160 | -3.70 to +3.25 | 1.689 | 1282 | 0.440 |
| ff_cold | 2.210 | +0.060 | -6.57 to +6.69 | 1.401 | +0.258 | -3.95 to +4.46 | 1.175 | -3.72 to +3.33 | 1.088 | 1174 | 0.603 |
| ff_hot | 2.653 | -0.038 | -8.00 to +7.92 | 1.535 | +0.287 | -4.32 to +4.89 | 1.342 | -4.35 to +3.70 | 1.190 | 1306 | 0.636 |

The work-tree build of the tail-precharge change, whose testbenches decided
for 2.0 ns, gave the same figures within 0.01 mV of sigma at every corner
but tt_cold (2.130 mV) and ss_cold (2.033 mV), and a decision at 0.1 mV of
1.694 ns at ss_cold, where the longer decision now lets the slowest timed
decision finish (1.735 ns).

The mean and the step sigma are derived from the two printed bounds of mean
+- 3 sigma. The mean at decision 8's common mode, +0.26 to +0.29 mV, lies
within 1.4 standard errors of a 40-sample mean of zero, and the six corners
share their seeds. Without mismatch the timing testbench gives under 0.06 mV
there (section 5), and 200 samples at ff_hot give +0.02 mV (Table 6).

At every corner the sigma at decision 2's common mode is 15 to 22 % above
the datasheet's figure before the change (CI run of commit 1ad31d5). The two
extracted netlists hold different devices, so the same seeds draw different
samples in them. Table 6 gives three runs of 200 samples at ff_hot. The first
two are `signoff sim signoff/sar8.toml comparator --corner ff_hot --samples
200` on the build of commit 00dbae9 and on the work-tree build, whose
offsets at decision 2 correlate sample by sample at 0.17. The third reruns
the work-tree run's 200 decks in ngspice with the start-up file of that run,
with the gates of both precharge pfets moved from CLK to VDD in the
extracted netlist. It keeps every device and its mismatch draw, and its
offsets at decision 2 correlate with the work-tree run's at 0.995.

| Run, ff_hot, 200 samples | Sigma, decision 2 | Mean +- 3 sigma | Sigma, decision 8 | Mean +- 3 sigma, decision 8 | Step sigma | Step mean +- 3 sigma |
|---|---|---|---|---|---|---|
| commit 00dbae9, no tail precharge | 2.274 | -7.07 to +6.57 | 1.422 | -4.25 to +4.28 | 1.137 | -3.67 to +3.15 |
| work tree, precharge gates on VDD | 2.359 | -7.23 to +6.93 | 1.477 | -4.40 to +4.46 | 1.161 | -3.67 to +3.30 |
| work tree, tail precharge | 2.607 | -8.02 to +7.62 | 1.540 | -4.60 to +4.64 | 1.358 | -4.29 to +3.85 |

On the same draws the precharge raises the sigma by 10.5 % at decision 2's
common mode, by 4.3 % at decision 8's and by 17 % in the step difference.

The largest energy of a decision, at decision 2's common mode with the clock
inverter included, is 1174 to 1306 fJ. If every decision of a conversion
cost that much, the comparator would draw 188 to 209 uW at 20 MS/s, past the
plan's share of 100 uW. Decision 8's common mode costs less, and the power of
a conversion waits for the ADC's transistor-level testbench.

The kickback is the largest change of TOPP - TOPN from 0.1 ns before CLK
rises until the next CLK rise, with the comparator on the extracted cdac's
top plates, at each decision's common mode with plus and minus half an LSB.
It misses the specification's stretch row (below 0.25 LSB) at every corner,
0.42 to 0.64 LSB. The change has the sign of the input at every decision, so
it pushes the top plates further the way the comparator decides. What is left
just before the next CLK rise, when the reset has put the charge back, is at
most 0.002 LSB (0.0018 LSB at ss_cold).

Table 7 gives the crossings, run outside CI with `signoff sim
signoff/crossings.toml BENCH --corner C` for the benches comparator (40
samples a crossing), comparator_timing and kickback, on the build of commit
7019324, whose comparator and testbenches are those of Table 5.
At ss_cold with low capacitance every comparator figure equals ss_cold's to
the printed digits, since the capacitance corner changes no device of the
extracted comparator and Magic gives its wiring capacitance once. The corner
changes the cdac's capacitors, and the kickback rises.

| Crossing | Sigma, decision 2 | Mean +- 3 sigma | Mean +- 3 sigma, decision 8 | Step mean +- 3 sigma | Decision at 0.1 mV | Energy | Kickback (LSB) |
|---|---|---|---|---|---|---|---|
| ss_cold, low capacitance | 2.043 | -6.01 to +6.25 | -3.89 to +4.42 | -3.08 to +2.78 | 1.735 | 1191 | 0.577 |
| ff_hot at 1.62 V | 2.508 | -7.45 to +7.60 | -4.09 to +4.61 | -4.29 to +3.92 | 1.538 | 1035 | 0.474 |
| ff_cold, high capacitance | 2.210 | -6.57 to +6.69 | -3.95 to +4.46 | -3.72 to +3.33 | 1.088 | 1174 | 0.436 |

The fault narrow_input_device (the INP device 30 % narrower in the layout and
in the schematic that the same generator writes) fails offset_3sigma in
signoff's faults check (`signoff run signoff/sar8.toml --only faults`) on the
work-tree build. At the six corners the lower bound of mean +- 3 sigma lies
between 28.6 and 31.0 mV and the upper bound between 43.2 and 48.5 mV (at
ff_hot). The other four faults are caught as well.

## 7. Figures of the schematic

Table 8 gives the figures of the schematic at the two corners of the study.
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
clock cycles in one transient: 1.0 ns of reset and 2.25 ns of decision, the
clock through an inverter of the PDK's devices, 5 fF on each output. Common
modes follow the supply (fractions of VDD from the 1.8 V path).

- The offset testbench, run for every sample, holds two binary searches, at
  decision 2's and decision 8's common mode, of 10 decisions each over
  +-255.8 mV with a resolution of 0.25 mV. Each search decision follows a
  decision at the previous decision's common mode with +10 mV. One run costs
  about 2.9 s of one core at ss_cold, ngspice and script together (three
  runs of `signoff sim` took 8.8 s, its start-up included).
- The timing testbench, run without mismatch at each corner, holds the same
  searches with 12 decisions (0.0625 mV) and then four decisions at each
  search's trip point plus and minus 0.1 mV, each after a decision at the
  previous common mode. They give the decision time and the energy.

The decision is 2.25 ns long, not the study's 1.5 ns, and the accumulator's
window opens 2.0 ns after CLK rises. Every search decision must be over
before it opens. The extracted comparator decides 0.1 mV in up to 1.710 ns at
ss_cold, the slowest of 40 mismatch samples of the timing testbench in a
`signoff sim` outside CI on the work-tree build of the tail-precharge change,
with a configuration outside the project that gives the decision time a
40-sample row. That came within 40 ps of the window's opening at 1.75 ns of
the earlier 2.0 ns decision, so the decision was lengthened (review case T3).
The same run on the build of commit 00dbae9, without the tail precharge,
gives 1.622 ns.

The figures come from a script that signoff runs after each run (`python3 -m
gimcap.comparator.testbench`, with `--timing` for the timing testbench); it
fails the run, printing no figure, when a search ends at its reach or a timed
decision does not decide one-hot. The sampled testbench searches in 10
decisions and times none, against 12 decisions and four timed decisions in
the timing testbench, to keep a sample within 3 s of one core (design review,
cases H3 and C10).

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
  capacitance. Extracted, the slowest decision at 0.1 mV takes 1.735 ns at
  ss_cold against the schematic's 0.978 ns, and the largest energy of a
  decision is 1191 fJ against 598.9 fJ. With the study's tail width the
  extracted decision took 1.9 to 2.3 ns, depending on the floorplan (design
  review, section 8). The sizing has not been optimised again on the
  extracted cell.
- The tail is twice the study's width (section 4). The offset figures of
  Table 5 are those of the cell as drawn.
- The layout adds the tail precharge pfets (section 1), which the study's
  schematic does not hold. They are there to keep the charge on each input
  gate at an evaluation from depending on the other input and on earlier
  decisions. Without them each decision's step in the converter varied with
  the input by up to 12.5 mV (datasheet "Static transfer of the DAC block and
  comparator", section 3.1, where `make transfer` measures the converter's
  transition levels). Against the datasheet's figures before the change (CI
  run of commit 1ad31d5), the slowest decision at 0.1 mV is 0.08 to 0.21 ns
  slower (1.735 against 1.549 ns at ss_cold), a decision costs 20 to 23 %
  more energy (1174 to 1306 fJ against 972 to 1088 fJ), and the cell is 3.52
  um wider. The offset sigma rises as well (Table 6), and every offset row is
  still met.
- At ss_cold the slowest of 40 mismatch samples decided 0.1 mV in 1.710 ns,
  40 ps before the accumulator window of the earlier 2.0 ns decision opened.
  The decision is now 2.25 ns long (section 8).
- The offset depends on how long CLK stays low. In probes at ss_cold (two
  samples, outside CI, on the cell before the tail precharge) a reset of
  0.7 ns moved the offset by up to 0.75 mV, while 1.0 to 3.0 ns agreed within
  0.08 mV. The SAR logic must hold CLK low for at least 1.0 ns. The probes
  have not been run again on the cell with the tail precharge, whose reset
  also charges TAIL to VDD.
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
