# Capacitor DAC (cdac, cdac4)

## 1. Design

The capacitor DAC of sar8 (cell `cdac`) holds both halves of the differential
DAC in one common-centroid array of cap_mim_m3_1 units. Each half has 128 unit
capacitors (Cu) in a unary MSB segment and a binary LSB segment, the grouping of
the segmented DAC in section III.B of "A 1-V 690 uW 8-bit 200 MS/s Flash-SAR
ADC with Pipelined Operation of Flash and SAR ADCs in 0.13 um CMOS". The cell
`cdac4` is one half of a 4-bit DAC drawn by the same primitive, which shows its
arguments at work. Both are drawn by `gimcap.primitives.caparray.draw`.

Table 1 lists the groups of one half.

| Group | Cu | cdac | cdac4 |
|---|---|---|---|
| U1 to Un, unary | 16 (cdac), 8 (cdac4) | U1 to U7 | U1 |
| B8, B4, B2, B1, binary | 8, 4, 2, 1 | all | B4, B2, B1 |
| T, termination | 1 | yes | yes |

The unit is the smallest MIM that the PDK's generator draws, 2 x 2 um, which the
PDK's model gives as 9.245 fF. The mismatch study gives the unit's matching
margin.

## 2. Arrangement

Each half is a grid of 8 rows of 16 units in cdac (4 by 4 in cdac4). Every group
of an even count takes point-symmetric pairs of places about the half's centre,
filled column by column from the outer columns in, and within a column from the
outer rows in, so that the centroid of each such group lies on the centre. The
two 1-Cu groups (B1 and T) share the last pair, which lies next to the centre.
The N half is the mirror image of the P half about the line between them.

A ring of dummy units surrounds the whole array. Their top and bottom plates
are tied to VSS through one met3 ring plate. There is no dummy column between
the two halves, so the innermost column of each half faces the top-plate spine
gap instead of a dummy.

## 3. Floorplan

Figure data for this section are in the generated report "Capacitor DAC:
weight prediction and floorplan figures".

The top plates are joined along each row by a met4 strap over the units'
contacts. The straps of each half end on a met4 spine on the inner edge, in the
gap between the halves, and the spines leave the array to the north, where the
TOPP and TOPN pins face the comparator. A met4 VSS shield runs between the two
spines and is tied to the dummy ring at its north and south rows.

The shield does not part the halves everywhere. Magic's extraction of the cell
(`signoff extract signoff/sar8.toml cdac`, on the layout of main at e65afa9,
whose digest layout/cdac.digest holds) gives one coupling from a top plate to
the other half's bottom plates: 0.081 fF from TOPP to BN_U1, and its mirror
image from TOPN to BP_U1. The geometry that carries it was not traced. When
BN_U1 rises by VDD, TOPP moves by VDD x 0.081 fF over the half's total, while
one Cu moves it by VDD x 9.245 fF over the same total. The coupling is thus
0.081 / 9.245 = 0.0088 LSB of the half: 0.116 mV at tt, where the half's
total is 1257.594 fF (table 4). It moves TOPP in the direction in which the
rising group moves TOPN, so it shrinks the differential step of decision 1 by
0.0088 LSB out of 64.

Each bottom-plate group has a met2 bus under each column where it has units,
with a via2 to each of its plates, and one met1 collector track south of the
array. Both halves share the tracks' rows, one row a group. The pin of each
group leaves the south edge under the group's outermost bus. The buses, tracks
and pins of the N half mirror those of the P half, so one reference switch
bank, mirrored, drives both halves with equal wiring loads.

Table 2 gives the layers drawn.

| Layer | GDS | Use |
|---|---|---|
| met1 | 68/20 | collector tracks |
| via1 | 68/44 | tracks to buses |
| met2 | 69/20 | bottom-plate buses and pins |
| via2 | 69/44 | buses to plates |
| met3 | 70/20 | bottom plates, the dummy ring |
| via3 | 70/44 | top-plate contacts, dummy ties, shield ties |
| capm | 89/44 | MIM top plates |
| met4 | 71/20 | top-plate straps and spines, dummy ties, the shield |
| labels | 68/5 to 71/5 | pins |

## 4. Ports

Table 3 lists the ports in the subcircuit's order, which the xschem symbol
keeps.

| Port | cdac | cdac4 |
|---|---|---|
| top plates | TOPP, TOPN | TOP |
| bottom plates | BP_U1 ... BP_T, BN_U1 ... BN_T | B_U1 ... B_T |
| dummies | VSS | VSS |

## 5. Weight prediction

The primitive predicts each group's capacitance to its top plate from the
drawing. The prediction is the PDK's MIM model for each unit plus the wiring
between the top net's met4 and the group's met3 plates, met2 buses and met1
tracks. The wiring model (`gimcap.parasitics`) takes Magic's coefficients from
the PDK's tech file and follows Magic's fringe form: an edge's fringe field
ends on the other net within the 8 um side halo, its share at distance d is
0.6366 atan(k d) with k the overlap coefficient times 0.02 per um, metal of the
edge's own layer cuts the field, and metal between the two layers shields
them. The model was compared with Magic's extraction of five test structures
(tests/test_parasitics.py). The specification's bar is 2% on each group's
total, and `make weights` holds it.

Because the MIM part is Magic's device and the wiring part follows Magic's own
model, the proof shows that gimcap knows its drawn nets and their geometry. It
does not test Magic's coefficients against a field solver, which this machine
does not have.

## 6. Crossings

The weight testbench was run once outside CI at the crossings, on the
extracted netlists, with `python -m gimcap.adc.weights cdac cdac4 --crossings`.
The MIM model has no temperature term and the PDK's supply does not reach a
passive array, so the crossings differ only in the MIM's passive corner. Table
4 gives each group's share of its half against tt, in LSB of that half.

| Crossing | Section, temperature, passive corner | cdac half fF | cdac largest shift LSB | cdac4 largest shift LSB |
|---|---|---|---|---|
| typical | tt, 27 C, typical | 1257.594 | 0 | 0 |
| slow and cold | ss, -40 C, high | 1512.859 | -0.00846 (U1) | -0.00153 (U1) |
| fast and hot | ff, 125 C, low | 1036.408 | +0.01070 (U1) | +0.00193 (U1) |
| fast transistors, high passives | ff, 27 C, high | 1512.859 | -0.00846 (U1) | -0.00153 (U1) |
| slow transistors, low passives | ss, 27 C, low | 1036.408 | +0.01070 (U1) | +0.00193 (U1) |

The shares move because the MIM part follows the passive corner and the
wiring part, extracted at Magic's nominal coefficients, does not. Magic's
extraction at its high and low capacitance variants was not run.

## 7. Size

`make layout` draws cdac at 122.2 x 47.5 um and cdac4 at 20.4 x 27.5 um, dummy
ring and pins included.

## 8. Not covered

The CDAC halves as placed in the ADC, with their reference switches, are not
built yet.
