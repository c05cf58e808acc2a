# Sampling and reference switches (sampswitch, refswitch)

## 1. Design

The cell `sampswitch` is the top-plate sampling switch of one side of sar8.
While CLK is high it connects VIN to VOUT (a CDAC top plate) through an
nfet_01v8 whose gate is bootstrapped from a MIM boot capacitor, so that its
gate stays a nearly constant voltage above the input. While CLK is low the
switch is open and the boot capacitor is charged to VDD. No device of the cell
sees more than 1.95 V between two of its terminals (section 6).

The cell `refswitch` is one reference switch bank of one CDAC half: one
driver a bottom-plate group, in which a rising D_g moves B_g off its starting
level. A group that starts at VSS has a pre-inverter before its inverter, so
B_g follows D_g, and a group that starts at VDD has the inverter alone. Each
inverter's nfet is 0.25 um wide per Cu (0.42 um at least), whether it moves
the group or resets it, and its pfet is three times as wide as its nfet
(`PULL_UP_RATIO`). The device that resets the group while CLK is high also
holds it while other steps kick its top plate. At half the moving device's
width the held groups' recovery set the decision steps' settling at ss_cold
(2.0 ns to 1 mV against 0.93 ns, runs of the DAC block's step testbench
outside CI). The pfet is three times as wide so that a group held at VDD is
held about as firmly as one held at VSS. Each top plate is held through its
groups' drivers, and the comparator's common-mode kick then stays common-mode
whichever level a group holds. With equal widths that kick made decision 2
trip about 8 mV early at ss_cold, and at twice the width 2.6 mV (datasheet
"Static transfer of the DAC block and comparator", section 3.2). The
pre-inverter's fast device is a third as wide as the driver device that moves
the group, and its other device half that. The datasheet "DAC block",
section 7, gives the settling. The starting level of each group is an argument of the generator
(`gimcap.primitives.switches.draw_reference`). The committed bank has the
levels of the switching scheme that the comparator study chose (updown): U1
to U4 and T start at VSS, U5 to B1 at VDD. The DAC block's datasheet gives
its wiring.

Both cells are drawn by `gimcap.primitives.devrow`. Each device comes from the
PDK's Magic generator. The nfets stand in one p+ guard ring and the pfets in
n-well guard rings, one for each n-well net. Every drain, source and gate
rises in met2 to a met3 track of its net over the rings.

## 2. Ports

Table 1 gives the ports of `sampswitch`.

| Port | Direction | Function |
|---|---|---|
| VIN | in | analog input of the side |
| VOUT | out | top plate of the CDAC half |
| CK | in | sampling clock, high to track |
| VDD, VSS | supply | 1.8 V supply and ground |

Table 2 gives the ports of `refswitch`. The group names g are U1 to U7, B8, B4,
B2, B1 and T, as in the CDAC.

| Port | Direction | Function |
|---|---|---|
| D_g | in | drive of group g: a rising edge fires the group |
| B_g | out | bottom plate of group g (BP_g or BN_g of cdac) |
| VDD, VSS | supply | reference levels, which are the supply |

## 3. The bootstrapped switch

Table 3 gives the devices of `sampswitch`. Every length is 0.15 um unless
given.

| Device | Type | W (um) | Drain, gate, source | Function |
|---|---|---|---|---|
| MS | nfet | 20 in 8 fingers, an end dummy each side | VOUT, G, VIN | main switch |
| CB | MIM | 14 x 14 | P (top plate), Q | boot capacitor, 400 fF |
| MQ | nfet | 6 | Q, CKB, VSS | bottom plate to VSS while CLK is low |
| MQI | nfet | 0.42 | VIN, G, Q | bottom plate to the input while CLK is high |
| MP | pfet, body P | 2 | VDD, G, P | charges the top plate to VDD |
| MT | pfet, body P | 20 | G, Z, P | top plate to the gate while Z is low |
| MZ | nfet | 0.42 | Z, CK, Q | pulls Z to Q when CLK rises |
| MZQ | nfet, L = 2 | 0.42 | Z, G, Q | holds Z at Q while the switch is on |
| MZH, MZG | pfet, in series | 8 each | VDD to Z; gates CK and Q | raise Z when CLK is low and Q has fallen |
| MD | nfet | 6 | G, Z, Q | discharges the gate to Q |
| MCKP, MCKN, MCKC | inverter and gate capacitor | 3; 0.42, L = 1; 3, L = 1 | CKB | CKB with a fast rise and a slow fall |

In normal operation the switch works as follows.

1. While CLK is low, MQ holds Q at VSS, MP charges P to VDD, and Z is at VDD,
   which holds MT off and MD on. The gate G rests at Q, that is at VSS.
2. When CLK rises, MZ pulls Z down to Q and MT joins P to G. MQ is still on,
   since CKB falls slowly, so Q stays at VSS while G takes its charge from
   the boot capacitor. G then turns MQI on, Q follows VIN once CKB has fallen,
   and G settles at VIN plus the boot voltage. Q rises at the rate MQI sets,
   so that the top plate follows the gate instead of lagging it.
3. When CLK falls, CKB rises at once and MQ pulls Q down. MT stays on, since
   MZQ holds Z at Q, so G falls with P and Q. Once Q is below about 1 V, MZG
   lets MZH raise Z, which turns MT off and MD on, and MD takes G to Q, that
   is to VSS.

The gate is discharged to the boot capacitor's bottom plate, never to VSS
directly. G stays within the boot voltage of Q in every phase, so the
discharge device never holds the full VIN + VDD across it, as the protection
device of a classic switch does (2.6 V in the scouting transient of review
case G7). The cost is an input-dependent turn-off: at VIN near VDD the
switch opens when Q has fallen, and at VIN near VSS when MD has discharged G.
A fit of the held error to the input slope gives an effective sampling
instant 120 ps after the CLK edge at VIN = VSS and 24 ps after it at VDD, at
tt, 27 C, on the schematic with an ideal 1.25 pF load (a sizing run outside
CI). This difference sets the tracking SNDR of section 5.

The CLK high time is 10 ns with a tolerance of 1 ns: the tracking testbench
runs at 9 and 11 ns and its figures hold at both. The boot voltage (gate over
input late in the track phase, input at VSS) is 1.537 V at ss_cold and
1.477 V at ff_hot on the extracted switch (the run of section 6). The PDK's
model gives CB as 400 fF, so a hand calculation of the charge shared with
about 74 fF of gate and junction capacitance gives 1.519 V at 1.8 V. The
schematic gives 1.551 V at tt, 27 C (`tests/test_overstress.py`, within 5 %
of the hand figure).

## 4. Layout

Table 4 gives the cells as built by `make layout` at commit 7019324. Both
pass DRC in both decks, LVS with sizes and extraction in `signoff run
signoff/sar8.toml --only drc,lvs,pex` on that build, and the layout rule
(`make rules`). The wider pfets make refswitch 6.0 um taller than with equal
widths (12.88 um) and leave its width as it was.

| Cell | Size | Area | Guard rings | Dummies |
|---|---|---|---|---|
| sampswitch | 68.22 x 14.4 um | 982.4 um2 | p+ around the nfets; n-well at VDD; n-well at P | an end dummy each side of MS |
| refswitch | 45.79 x 18.88 um | 864.52 um2 | p+ around the nfets; n-well at VDD | an end dummy each side of the two-finger drivers (U1 to U7, B8, B4) |

Table 5 gives the devices of `refswitch` on that build. Every length is
0.15 um. Each width is the device's whole width, split evenly over its
fingers. MN_g and MP_g are the driver of group g, and MNI_g and MPI_g its
pre-inverter.

| Groups | Cu each | Starting level | MN_g (um) | MP_g (um) | Fingers | MNI_g, MPI_g (um) |
|---|---|---|---|---|---|---|
| U1 to U4 | 16 | VSS | 4 | 12 | 2, an end dummy each side | 4, 2 |
| U5 to U7 | 16 | VDD | 4 | 12 | 2, an end dummy each side | none |
| B8 | 8 | VDD | 2 | 6 | 2, an end dummy each side | none |
| B4 | 4 | VDD | 1 | 3 | 2, an end dummy each side | none |
| B2 | 2 | VDD | 0.5 | 1.5 | 1 | none |
| B1 | 1 | VDD | 0.42 | 1.26 | 1 | none |
| T | 1 | VSS | 0.42 | 1.26 | 1 | 0.42, 0.42 |

The finger rule is as before. A driver has two fingers when both its devices
are at least 0.84 um wide, which its nfet decides, so the finger counts are
those of the equal-width bank. The pre-inverters of U1 to U4 are three times
as wide as with equal widths (1.33 and 0.66 um), since they follow the 12 um
pull-up. That of T stays at the 0.42 um least width.

The layout rule reads the matched rows from each cell's metadata: MS in
sampswitch, and the two-finger drivers in refswitch. The one-finger drivers of
B2, B1 and T and the pre-inverters have no end dummies, since the generator
leaves no room for them at one finger.

The nfets stand south of a channel of met3 tracks. In refswitch the pfets
stand north of it, each over its nfet, and in sampswitch the pfets stand in
the same row as the nfets, east of them, with the boot capacitor east of all.
The tracks of CK and CKB lie apart in sampswitch: when they were neighbours,
their 3.1 fF of coupling kicked CKB 0.2 V past the rails at each clock edge,
and the overstress proof failed on the clock inverter (2.009 V). With the
tracks apart the coupling is 0.4 fF.

## 5. Figures

The testbenches of this section joined the separate extracted cells with
ideal wires, and were run on the bank as it was drawn before the DAC block:
every group starting at VSS, its holding device half as wide. They have left
signoff/sar8.toml, and the DAC block's testbenches replace them (datasheet
"DAC block", sections 5 to 7). The figures below are kept as the record of
that run.

The figures of this section come from the `signoff run signoff/sar8.toml` of
the clean-clone CI run of commit cbeb6f2 (`bash .ci/run` under
`env HOME= taskset -c 0,1`) and its extracted netlists; a run in the work
tree before that commit printed the same values. The
crossings come from `signoff sim signoff/crossings.toml BENCH --corner C`,
run once outside CI on the same build. The testbenches are
benches/sampswitch/tracking.sp and benches/refswitch/settling.sp.

The tracking testbench drives both extracted switches onto the extracted cdac,
whose bottom plates the two extracted reference banks hold at VSS. The input
is a full-scale differential sine (each side from VSS to VDD) at 31/64 of
20 MS/s, 65 periods with the first discarded. The held differential voltage
is read 5 ns after each falling CLK edge and compared with the input at that
edge. `python3 -m gimcap.adc.tracking` computes SNDR and SFDR from the 64
held values, and writes them with the ideal samples to held.txt in the run
folder, for the adc testbench.

Table 6 gives the tracking figures.

| Corner | CLK high (ns) | SNDR (dB) | SFDR (dB) | Both switches' power (uW) |
|---|---|---|---|---|
| tt_cold | 9 | 64.59 | 67.43 | 21.28 |
| tt_cold | 11 | 64.22 | 65.88 | 21.28 |
| ss_cold | 9 | 66.74 | 69.59 | 21.11 |
| ss_cold | 11 | 66.62 | 69.55 | 21.10 |
| ff_hot | 9 | 71.13 | 73.67 | 32.69 |
| ff_hot | 11 | 73.30 | 74.96 | 32.43 |
| ss_cold_low_rc (crossing) | 9 | 62.72 | 63.77 | 20.84 |
| ss_cold_low_rc (crossing) | 11 | 62.73 | 63.83 | 20.84 |
| ff_hot_low_vdd_high_rc (crossing, 1.62 V) | 9 | 69.52 | 70.54 | 24.80 |
| ff_hot_low_vdd_high_rc (crossing, 1.62 V) | 11 | 70.17 | 70.69 | 24.61 |

Every SNDR is above the 56 dB of the stretch row and every SFDR above its
58 dB. The power of the sampling switches is at most 32.7 uW, within the
plan's allocation of 50 uW.

The settling testbench holds both top plates at VDD/2, then switches each
group of the P side from VSS to VDD in turn for 5 ns and back. The settling
time runs from the 50 % point of the group input's edge until the top plate
stays within a quarter LSB (3.5 mV) of its value 4.9 ns after the edge.
Table 7 gives the settling times.

| Corner | U1 | U7 | B8 | B4 | B2 | B1 | T | Largest |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 0.801 | 0.766 | 0.826 | 0.866 | 0.880 | 0.366 | 0.349 | 0.880 |
| tt_hot | 0.708 | 0.670 | 0.676 | 0.693 | 0.673 | 0.233 | 0.223 | 0.708 |
| ss_cold | 1.047 | 1.007 | 1.086 | 1.115 | 1.203 | 0.507 | 0.485 | 1.203 |
| ss_hot | 0.900 | 0.857 | 0.882 | 0.881 | 0.901 | 0.328 | 0.316 | 0.901 |
| ff_cold | 0.632 | 0.600 | 0.665 | 0.720 | 0.642 | 0.261 | 0.248 | 0.720 |
| ff_hot | 0.572 | 0.538 | 0.538 | 0.571 | 0.509 | 0.167 | 0.160 | 0.572 |
| ss_cold_low_rc (crossing) | 0.774 | 0.734 | 0.817 | 0.880 | 0.992 | 0.424 | 0.402 | 0.992 |
| ff_hot_low_vdd_high_rc (crossing) | 0.864 | 0.826 | 0.802 | 0.812 | 0.693 | 0.223 | 0.214 | 0.864 |

All times are in ns; U2 to U6 lie between U1 and U7. The largest, 1.203 ns
at ss_cold (B2), is under the 1.5 ns of the stretch row, and 1.5 ns is the
settling delay that the SAR logic is to wait after each decision.

The same testbench gives the reference drivers' energy. Each decision moves
one group of one side, so every conversion moves one side's worth of groups
(127 of 128 Cu), and the sequence above is that activity once. Table 8 gives
the energy and its power at 20 MS/s.

| Corner | Energy (pJ) | Power (uW) |
|---|---|---|
| tt_cold | 4.514 | 90.3 |
| tt_hot | 4.679 | 93.6 |
| ss_cold | 5.250 | 105.0 |
| ss_hot | 5.293 | 105.9 |
| ff_cold | 3.876 | 77.5 |
| ff_hot | 4.772 | 95.4 |

The power is over the plan's allocation of 100 uW at ss_cold and ss_hot (the
high capacitance corners), by 5.0 and 5.9 uW. This is a listed miss of the
stretch row: the energy is that of the CDAC itself, since charging 1.18 pF of
groups through one side costs about VDD^2 x 1.18 pF x 0.95 = 3.6 pJ by hand at
typical capacitance, and the rest is the bottom plates' wiring and the
drivers.

Table 8 and the miss measure the testbench's activity, not a conversion's. The
testbench switches each group alone, from the state with every bottom plate
at VSS, and no conversion does that. In a conversion each step moves its
groups while the groups of the earlier steps on its side are already up. By
hand, the capacitor part of the testbench's activity is the sum of
V^2 C_g (1 - C_g/C_T) over the groups, 112.3 Cu V^2 with C_T = 128 Cu. A
step of C_k with C_up already up on its side costs V^2 C_k (1 - (C_k +
C_up)/C_T). A conversion whose every step lands on one side costs 42.7 Cu V^2
by that sum, and one whose steps alternate (64, 16, 4 and 1 Cu on one side,
32, 8 and 2 on the other) 70.6 (design review, case J1). The reference_power stretch row
and case S5 were thus on the wrong activity. The DAC block's steps
testbench now measures a conversion's (datasheet "DAC block", section 8).

## 6. Overstress

The overstress proof (`make overstress`, `python -m gimcap.overstress`) runs
both extracted switches on the extracted cdac from power-up, each input
stepping between VSS and VDD in mid-hold, opposite to the other, so that each
sample is a full-scale step from the previous one, in both directions. The
transient is 313 ns long with steps of 10 ps at most, and turn-on is in it.
For every device it takes the largest |Vgs|, |Vgd|, |Vds| and |Vbs| over the
whole transient, the source being the terminal the model takes (the lower of
an nfet, the higher of a pfet), and fails naming the device, the quantity and
the instant of any value past 1.95 V. That bar is the operating range over
which the PDK's "Device Details" page gives the models of nfet_01v8 and
pfet_01v8 as valid (sections "1.8V NMOS FET" and "1.8V PMOS FET"). The page
gives no gate-to-body limit. The proof reports |Vgb| and does not judge it.
The largest |Vgb| is that of the main switch (3.29 V at ss_cold), whose
channel is inverted while its gate is boosted. The report is
doc/overstress.md, which `signoff run` holds equal to the build.

Table 9 gives the largest judged value at each corner, from the `make
overstress` stage of the CI run of section 5.

| Corner | Largest (V) | Where | Boot voltage (V) |
|---|---|---|---|
| ss_cold | 1.902 | Vgs of MZ at the first CLK edge after power-up | 1.540 |
| ff_hot | 1.886 | Vgs of MQ as CLK rises | 1.478 |
| ss_cold_low_rc | 1.899 | Vds of the clock inverter's pfet as CLK falls | 1.487 |
| ff_hot_low_vdd_high_rc | 1.700 | Vgs of MQ as CLK rises | 1.349 |

The proof passes at the four corners. A planted switch whose gate is
discharged to VSS (tests/faults/unprotected_discharge.patch) fails it on the
discharge device at tt, 27 C, in `tests/test_overstress.py`.

## 7. Limits of these testbenches

- The tracking testbench holds the bottom plates at VSS through the hold, so
  the top plate starts each track phase at the previous sample, not where a
  conversion leaves it. The overstress proof takes the same step, full scale.
- The settling testbench covers the step from VSS to VDD of the committed
  bank. A bank drawn for another switching scheme needs the step from VDD to
  VSS as well.
- Mismatch is not sampled in these testbenches. The two sides use the same
  drawn cells.
