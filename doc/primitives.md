# MOS primitives (diffpair, mirror, guard ring)

## 1. Design

gimcap draws three MOS primitives for the comparator and the switches of sar8:
a common-centroid differential pair, a cascoded current mirror and a guard
ring. Each primitive is a Python function that returns the cell's GDS, its
SPICE subcircuit, its xschem symbol and its metadata. The devices are drawn by
the PDK's Magic generators (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8)
from Tcl that gimcap writes, and klayout.db places and routes them.

The building block of both transistor primitives is a unit of two fingers that
share a drain, with a source on each side (source, drain, source). The
generator draws the unit without a guard ring. gimcap joins the two fingers'
gate contacts at each end of the unit with met1, which the generator's
separate gate pads need at short lengths (met1.6, minimum area).

Table 1 lists the cells that are signed off, at two sizes of each primitive.
The first pair and the first mirror are the sizes that the comparator is
likely to use.

| Cell | Primitive | Device | Size | Guard ring | Area (um x um) |
|---|---|---|---|---|---|
| diffpair_n16 | differential pair | nfet_01v8 | 16 / 0.5 um each side, 8 fingers of 2 um, 2 rows | p+, 0.17 um | 19.64 x 14.48 |
| diffpair_p6 | differential pair | pfet_01v8 | 6 / 0.3 um each side, 4 fingers of 1.5 um, 1 row | n-well, 0.34 um | 17.69 x 10.38 |
| mirror_p16 | cascoded mirror | pfet_01v8 | reference 16 / 0.5 um, ratio 1, cascodes 16 / 0.5 um, 8 fingers | n-well, 0.17 um | 27.51 x 14.95 |
| mirror_n4 | cascoded mirror | nfet_01v8 | reference 4 / 1.0 um, ratio 4, cascodes 4 / 0.5 um, 2 fingers | p+, 0.34 um | 28.32 x 14.82 |

The sizes are held in gimcap/primitives/library.py. `make layout` builds every
cell of the sign-off list, and `signoff run` passes DRC (the KLayout deck and
Magic's full rules), LVS with device sizes and extraction on all four.

## 2. Differential pair

### 2.1 Arguments

`gimcap.primitives.diffpair.draw(name, out_dir, device, w_um, l_um, fingers,
rows, ring_width_um)` draws a pair of `device` (nfet_01v8 or pfet_01v8), each
side `w_um` wide in `fingers` fingers of length `l_um`, in `rows` matched rows.
An impossible argument raises ValueError that names it. The limits are given in
the following table.

| Argument | Limit | Reason |
|---|---|---|
| device | nfet_01v8 or pfet_01v8 | the devices whose generators and models gimcap reads |
| fingers | even, at least 2 | a unit holds two fingers |
| rows | divides the units of each side; an even count when a row holds an odd number of units of each side | common centroid |
| w_um / fingers | at least 1.29 um, on the 5 nm grid | the drain and source stripes carry three met2 tracks, each a full track pitch from the gate track |
| l_um | at least 0.26 um | below it the generator puts the two fingers' gate contacts at opposite ends, which this routing does not join |
| ring_width_um | at least 0.17 um | one licon row |

### 2.2 Arrangement

Each matched row holds the units of side A and side B in the order ABBA,
repeated, and alternate rows swap A and B (ABBA over BAAB). The centroid of
each side then lies on the centre of the matched units. A dummy unit of the
same size closes each end of every matched row, and a row of dummy units lies
below and above the matched rows. Every terminal of a dummy is tied to the
rail (VSS for nfet_01v8, VDD for pfet_01v8) through one met1 plate over the
unit, and the plates are tied to the guard ring.

### 2.3 Routing

Three met2 tracks run over the stripes of each matched row: DA, S and DB, north
to south. Each unit connects its drain stripe to its side's drain track and
both source stripes to the S track. Side A's gates are joined on a met2 track
along the north edge of the row and side B's along the south edge. The tracks
of each net end on a met3 trunk beside the array: S, DA and GA on the west, S,
DB and GB on the east, inner to outer. The port labels sit at the north end of
the trunks, on met3. With an even row count the pair is point-symmetric: turned
by 180 degrees about its centre, every drawn layer of diffpair_n16 lands on
itself with A and B exchanged, which a test holds.

Table 2 gives the total extracted capacitance of each net, from
`signoff extract signoff/sar8.toml CELL` (Magic, capacitance only), summed over
every coupling capacitor of the net.

| Net | diffpair_n16 (fF) | diffpair_p6 (fF) |
|---|---|---|
| DA | 10.026 | 4.426 |
| DB | 10.026 | 4.426 |
| GA | 10.184 | 4.222 |
| GB | 10.184 | 4.109 |
| S | 16.854 | 7.195 |

The single row of diffpair_p6 is not point-symmetric. Side A holds the outer
units, next to the end dummies, so GA carries 0.113 fF (2.7 %) more than GB.
The drain nets stay equal within 0.001 fF because every track runs the whole
row. An even row count is preferred where the gate capacitance matters.

### 2.4 Ports

The subcircuit's ports are given in the following table, in their order.

| Port | Use |
|---|---|
| DA, DB | drains of side A and side B |
| GA, GB | gates of side A and side B |
| S | common source |
| VSS or VDD | body, dummies and guard ring (VSS for nfet_01v8, VDD for pfet_01v8) |

## 3. Cascoded current mirror

### 3.1 Arguments

`gimcap.primitives.mirror.draw(name, out_dir, device, w_um, l_um, ratio,
fingers, cascode_w_um, cascode_l_um, ring_width_um)` draws a low-voltage
cascoded mirror. The reference device is `w_um` wide in `fingers` fingers, the
output device is `ratio` times the reference, in as many units again, and the
cascodes are `cascode_w_um` wide in the same number of fingers a device. The
reference side and the output side must not both have an odd number of units,
so that one row holds them symmetrically. The finger of the mirror devices
must be at least 1.29 um wide (three tracks) and that of the cascodes at least
1.75 um (four tracks). Both lengths must be at least 0.26 um.

### 3.2 Circuit and arrangement

The reference device M1 has its gate at IREF and its drain (X1) at the source
of its cascode, whose drain is IREF. The output device M2 shares the gate and
drives X2, and its cascode drives IOUT. Both cascode gates are at VCAS, which
the user sets so that M1 and M2 stay saturated.

The mirror devices form one matched row, with the reference units spread
through the output units in a mirror-symmetric order (OOROO for mirror_n4,
ROROOROR for mirror_p16). The cascodes form a second matched row directly
above, in the same order. Each matched row ends in dummies of its own size,
and a dummy row lies below the mirror row and above the cascode row. The
mirror row carries the tracks X1, rail and X2, and the cascode row IREF, X1,
X2 and IOUT. X1, IREF and VCAS have trunks on the west, X2 and IOUT on the
east. The sources of the mirror row run to the guard ring's met1 on both sides.

Table 3 gives the total extracted capacitance of each net, as in table 2.

| Net | mirror_p16 (fF) | mirror_n4 (fF) |
|---|---|---|
| IREF | 20.966 | 18.218 |
| IOUT | 8.490 | 7.956 |
| VCAS | 13.397 | 9.952 |
| X1 | 19.199 | 12.154 |
| X2 | 18.138 | 16.120 |

### 3.3 Ports

The subcircuit's ports are IREF, IOUT, VCAS and the rail (VSS for nfet_01v8,
VDD for pfet_01v8), in that order.

## 4. Guard ring

`gimcap.primitives.guardring.surround(layout, cell, kind, width_um, run_dir)`
draws a ring around the bounding box of a cell and copies it into the cell.
Kind p is a p+ tap ring in the substrate, tied to VSS, for nfet_01v8. Kind n is
an n+ tap ring with one n-well over the ring and everything inside it, tied to
VDD, for pfet_01v8. The tap and its licon row come from the PDK's generator
(`sky130::guard_ring`), and gimcap paints li1, mcon and a closed met1 ring over
them, so that dummies and rails inside can be tied to the met1.

The tap's inner edge clears the enclosed box by 0.505 um. This is the largest
of the spaces to anything inside: a same-type implant 0.38 um from the ring's
implant (psdm.1, nsdm.1), which extends 0.125 um past the tap. The ring's width
is at least 0.17 um, one licon row.

The pfet_01v8 cells hold no p+ tap, so their substrate is left to the block
that places them. Magic's extraction names it untied_substrate.

## 5. Layout rule

R-C extraction cannot see dummies or guard rings, so gimcap proves them with a
rule of its own. `make rules` runs it on the GDS and the metadata of every
cell of the sign-off list, and CI runs it after the layouts. The metadata
declares which gates are matched and which dummy rows are meant; everything
else is read from the GDS, so a cell without its ring fails even while its
metadata still claims one. The rule assumes vertical gates, whose length is
their width along x.

The rule holds the following, each on every cell.

| Check | Holds | Limit |
|---|---|---|
| row-end dummies | the nearest gate beyond each end of a matched row overlaps the row in y, has its length and width, and stands at no wider a pitch than the row's own gates | equal to the database unit (1 nm) |
| dummy rows | every declared dummy row has a gate of the row's length over each matched gate and each end dummy | the row nearest in y |
| MIM dummy ring | a unit of the matched units' size one pitch outside the matched units, all round, corners included | centred within 1 nm |
| guard ring | every MOS gate lies in the hole of a closed ring of its kind (p+ tap out of n-well for nfet, n+ tap in the gate's own n-well for pfet) | closed |
| ring contacts | every point of the ring's inner edge lies within 1.0 um of a licon on the ring | 1.0 um |

The limit of 1.0 um on the contacts leaves room for the ring that gimcap
draws, whose centre line lies at most 0.445 um (0.17 um ring) and 0.530 um
(0.34 um ring) from a cut, at the corners (tests/test_guardring.py, a ring
around 6 x 4 um).

The tests in tests/test_rules.py hold a case just past each limit: a ring with
a 0.1 um gap, a dummy one grid step shorter or narrower than the row's gates, a
dummy one grid step farther than the row's pitch, a declared dummy row missing
on one side only, a ring whose contacts leave a point 1.05 um from a cut (0.95
um passes), rings of the wrong kind, and a MIM ring with a corner or a side
unit missing or one grid step small. A missing or garbled GDS or metadata file
fails. The cdac and cdac4 cells pass.

Two faults of the specification are planted by signoff in a copy of the
project, and each must fail `make rules`:

| Fault | Planted as | Fails with |
|---|---|---|
| no_guard_ring | the differential pairs' rings are drawn but not copied into the cells | no closed guard ring |
| no_dummy_row | the differential pairs are drawn without the dummy row above the matched rows, while the metadata still declares it | no dummy row |

## 6. Characterisation

Each signed-off cell has a testbench in benches/CELL/, a plain ngspice deck
that signoff runs on the cell's extracted netlist. Its figures are stretch
rows of the project's configuration, which gate nothing; their bounds are
given in the rows' descriptions. Each row is run with 40 mismatch samples
(seeds 1 to 40) at tt_cold, ss_cold and ff_hot. The same seeds are used at
every corner, so the three corners share their draws and are not three
independent estimates. A sigma from 40 samples carries about 11 % of error.

The bias of each testbench is given in the following table.

| Testbench | Bias |
|---|---|
| diffpair_n16 | ideal 40 uA tail (20 uA a side), inputs at 0.9 V common mode, drains held at VDD - 0.45 V |
| diffpair_p6 | ideal 20 uA tail (10 uA a side), inputs at 0.3 V common mode, drains held at 0.45 V |
| mirror_p16 | 20 uA reference, IOUT held at VDD/2, VCAS at VDD - 1.55 V |
| mirror_n4 | 10 uA reference (40 uA out), IOUT held at VDD/2, VCAS at 1.1 V |

The offset of a pair is the differential input at which the two drain
currents are equal. It is found by bisection over +-200 mV on operating
points inside one ngspice run (24 steps, to 24 nV), and gm is taken over
+-0.5 mV about it. The run is void when the currents do not balance within
+-200 mV, when either side carries more than 1 % of the tail current past its
half, or when the point found lies more than 1 uV from balance. The tests in
tests/test_benches.py run the deck on the schematic with a known source in
series with one gate (+-3 mV and 190 mV are read back within 0.01 mV, 210 mV
voids the run), with a drain left open, and with a leak from the common
source just inside and just past the 1 % limit. They run the mirror deck with
0.4 uA (1 %) added at the output and with 10 Mohm in parallel with it.
The ratio error of a mirror is IOUT / (ratio x IREF) - 1, and its output
resistance is taken between VDD/2 and a point 0.2 V toward the far rail.
VCAS lies in the middle of the range that keeps the four devices saturated
at the six corners of the specification. The range was read from a sweep of
the schematic, a run that is not kept in the project.

### 6.1 Offset of the pairs

gimcap predicts a pair's offset sigma from the A_VT fitted in the mismatch
study (the PDK's own form for nfet_01v8, with its geometry factors, and
Pelgrom's form for pfet_01v8), one threshold draw a finger:
sigma = A_VT x factor(W_f, L) / sqrt(W_f L) / sqrt(fingers)
(gimcap/primitives/predict.py, with doc/mismatch-coefficients.json from
`make mismatch`). The PDK's models carry mismatch on the threshold voltage
alone, so with equal drain currents the offset is the threshold difference.

Table 4 sets the measured offset beside the prediction. The measured figures
come from `signoff run signoff/sar8.toml` (the CI run of this revision); the
200-sample figures from `signoff sim signoff/sar8.toml BENCH --corner tt_cold
--samples 200`, run once outside CI.

| Cell | Prediction (mV) | Sigma tt_cold / ss_cold / ff_hot (mV) | Ratio to prediction | Sigma, 200 samples at tt_cold (mV) | Ratio | Mean (mV) |
|---|---|---|---|---|---|---|
| diffpair_n16 | 2.2015 | 2.302 / 2.305 / 2.298 | 1.046 / 1.047 / 1.044 | 2.2645 | 1.029 | 0.191 to 0.195 |
| diffpair_p6 | 6.3385 | 5.730 / 5.738 / 5.730 | 0.904 / 0.905 / 0.904 | 6.3702 | 1.005 | 0.081 to 0.088 |

Both pairs lie within 10 % of the prediction at 40 samples and within 3 % at
200. This is the first point of the offset-prediction proof that the
comparator carries. The narrow fingers of diffpair_n16 cost offset: the
geometry factor of nfet_01v8 is 1.285 at 2 x 0.5 um fingers and 1.105 for one
16 x 0.5 um device, whose predicted sigma is 1.892 mV.

### 6.2 Mirrors

Table 5 gives the mirrors' figures from the same CI run.

| Figure | tt_cold | ss_cold | ff_hot |
|---|---|---|---|
| mirror_p16 ratio error sigma (%) | 4.12 | 4.06 | 3.08 |
| mirror_p16 output resistance, no mismatch (Mohm) | 37.9 | 34.7 | 45.5 |
| mirror_n4 ratio error sigma (%) | 3.01 | 2.97 | 2.21 |
| mirror_n4 output resistance, no mismatch (Mohm) | 15.5 | 14.7 | 15.4 |

## 7. Crossings

Each testbench was run once outside CI at two crossings of process,
temperature, supply and passives, defined in signoff/crossings.toml: ss at
-40 C and 1.8 V with low resistance and capacitance (ss_cold_low_rc), and ff
at 125 C and 1.62 V with high resistance and capacitance
(ff_hot_low_vdd_high_rc). Each figure of table 6 comes from
`signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 40 -j 1`.

| Testbench | ss_cold_low_rc | ff_hot_low_vdd_high_rc |
|---|---|---|
| diffpair_n16 | offset sigma 2.305 mV, mean 0.195 mV, gm 415.0 uS | offset sigma 2.298 mV, mean 0.191 mV, gm 306.3 uS |
| diffpair_p6 | offset sigma 5.738 mV, mean 0.086 mV, gm 145.5 uS | offset sigma 5.709 mV, mean 0.081 mV, gm 106.4 uS |
| mirror_p16 | ratio error sigma 4.06 %, mean -0.70 %, output resistance 35.0 Mohm | ratio error sigma 3.08 %, mean -0.52 %, output resistance 34.7 Mohm |
| mirror_n4 | ratio error sigma 2.97 %, mean -0.18 %, output resistance 14.8 Mohm | ratio error sigma 2.21 %, mean -0.12 %, output resistance 13.8 Mohm |

The means, gm and output resistances are averages over the 40 samples, read
from the runs' logs.

Every figure stays within its row's bound. The testbenches are DC and the
extraction holds capacitance only, so the passives change nothing here:
ss_cold_low_rc gives the ss_cold figures.

## 8. Limits

- Gate lengths under 0.26 um are refused (section 2.1).
- The layout rule reads gates as vertical poly stripes.
- The pfet_01v8 cells leave the substrate to the block that places them.
- The pairs' testbenches feed the tail from an ideal current source, so they
  do not show the headroom that a tail device would need.
