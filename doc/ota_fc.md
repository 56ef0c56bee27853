# Folded-cascode OTA

The OTA is a fully differential folded cascode with continuous-time common-mode feedback,
the core of the capacitive-feedback preamplifier. Its devices are sized by
`design/ota_fc/size.py` from the gm/ID tables that `make gmid` measures, and the sizes are
in `design/ota_fc/sizes.toml`. The schematic `xschem/ota_fc.sch` is drawn from those sizes
by `design/ota_fc/schematic.py`, and `make netlist` exports it as the LVS reference
`build/xschem/ota_fc.spice`. The figures of the sizing script are predictions from the
tables (runs Z1 to Z5 below). The operating point and the start-up come from ngspice on the
export (runs O2, S1 and R5).

![The OTA schematic](ota_fc.svg)

The picture is xschem's `--svg` export of `xschem/ota_fc.sch`. `make picture` writes it to
`build/xschem/ota_fc.svg`, and this copy was made at d662dd0 (run P).

## Circuit

| Port | Net | Use |
|---|---|---|
| VDD, VSS | VDD, VSS | supplies |
| INP, INN | INP, INN | gates of the input pair |
| OUTP, OUTN | OUTP, OUTN | outputs, 2 pF each |
| SENSEP, SENSEN | SENSEP, SENSEN | gates of the CMFB sensing devices, tied to OUTP and OUTN outside the cell |
| VCM | VCM | gates of the CMFB reference devices |
| IREF | IREF | 0.5 uA into the drain of the reference cascode, which sets the gate of every sink unit |

The input pair (MINP, MINN) is `pfet_01v8_lvt` at L = 1 um with its n-well on its common
source TAIL, fed by the tail MTAIL with 5.48 uA. The pair folds into the nodes FP and FN,
which the sinks MSINKP and MSINKN pull down with 3.5 uA each. The nfet cascodes MCASP and
MCASN carry the difference, 0.77 uA, up to OUTN and OUTP, where it meets the top sources
MTOPP and MTOPN through their cascodes MTCP and MTCN (currents at tt, 1.8 V, 27 C, run Z4).
INP drives FP, so a rise at INP lowers OUTN and raises OUTP.

The common mode is sensed by two split-source pairs of `nfet_01v8_lvt`. MS1A has its gate
on SENSEP and MS1B on VCM, and MS2A and MS2B do the same for SENSEN. Every half has a
half tail of its own (MHT1A to MHT2B, one sink unit each), and the sources of each pair
are joined by 0.8 Mohm (RCMFB1, RCMFB2, eight 13.6 um segments of `res_xhigh_po` each, as
in the sweep's `res_xhigh_cmfb`). The VCM-side drains meet on the node CMFB, which drives
the gates of the top sources. Its load is the diode MDIO and, in parallel, the fixed source
MFIX, which carries most of the sense current. The tops and both diodes are `pfet_01v8` at
L = 0.5 um, which halves the gate capacitance on CMFB against L = 1 um (see the margin for
the layout below). The output-side drains see an exact copy of
that load (MDIOO with MFIXO on node CMO), so both drains of a pair sit at one voltage. A
top source has 11 fingers against the diode's 2. We get about five times the DC gain of
the common-mode loop from that ratio (gm_top / gm_diode = 5.12, run Z4) at no cost in
supply current.

The bias is made from IREF. MREF with its cascode MREFC is a wide-swing reference whose
drain, the IREF pin, drives every sink unit of the cell. The sink units MBPN and MBCN,
with their cascodes MBPK and MBCK, feed the diodes that set VBP (MBPD) and VCP (MVCP), and
MBNP, a source on VBP, feeds the diode MVCN that sets VCN. The tail, the fixed sources,
MBPD and MBNP are fingers of one `pfet_01v8` source at L = 8 um, four fingers to a source
unit, so every copy is a ratio of repeated fingers. MBNP has 22 fingers, which is not a
whole number of units, because it is sized for the 0.70 uA of the VCN diode by the finger.

The bias references itself, because VCN gates MBPK and MREFC while VCN is fed by MBNP, a
source on VBP, and VBP is set by the current through MBPK. The start-up device MSU, one
`nfet_01v8` unit of W = 2 um and L = 1 um, has its drain on VDD, its gate on the IREF pin
and its source on VCN. While the bias is dead MREFC cannot take the reference current, so
the IREF pin rises towards VDD and MSU lifts VCN until MREFC conducts. In the live state
the pin sits at VBN, 0.13 V below VCN at tt (run Z4), so MSU is off and carries a few
attoamperes. It needs no branch current of its own (see the start-up section below).

Every finger is an instance of its own, the gm/ID tables' unit device, drawn as one xschem
instance array for each device (MTAIL[1:176] and so on). In the kit's models a finger of a
multi-finger instance does not carry what a lone finger of the same width carries. At
L = 8 um and VSG = 1.0 V, `pfet_01v8` with W = 2 um and nf = 1 gives 26.3 nA, and
W = 30 um with nf = 15 gives 19.3 nA a finger, while W = 4 um with nf = 2 stops with
"Vsat at current temperature is not positive" (run F). No instance is wider than 5 um, well
inside the 100 um that finding 18 of the design review allows.

In these models `pfet_01v8` has a threshold near 1.0 V at tt and 1.1 V at sf, -20 C (1.009
and 1.125 V at L = 2 um, run V). The tops and the CMFB diode are therefore sized for
31 nA/um in weak inversion, so that the node CMFB stays high enough for the sensing
devices at 1.6 V.

## Devices

W is the width of one finger, and every finger is one instance. The currents are the
sizing script's at tt, 1.8 V, 27 C (run Z4).

| Device | Role | Model | W (um) | Fingers | L (um) | Current at tt (uA) |
|---|---|---|---|---|---|---|
| MINP, MINN | input pair | `pfet_01v8_lvt` | 5 | 56 | 1 | 2.742 |
| MTAIL | tail | `pfet_01v8` | 2 | 176 | 8 | 5.484 |
| MSINKP, MSINKN | folding sinks | `nfet_01v8` | 2 | 21 | 20 | 3.515 |
| MCASP, MCASN | nfet cascodes | `nfet_01v8` | 2 | 4 | 1 | 0.773 |
| MTOPP, MTOPN | top sources | `pfet_01v8` | 2 | 11 | 0.5 | 0.773 |
| MTCP, MTCN | top cascodes | `pfet_01v8` | 2 | 7 | 1 | 0.773 |
| MS1A, MS1B, MS2A, MS2B | CMFB sensing | `nfet_01v8_lvt` | 5 | 30 | 0.5 | 0.513 |
| MHT1A, MHT1B, MHT2A, MHT2B | CMFB half tails | `nfet_01v8` | 2 | 3 | 20 | 0.513 |
| MDIO, MDIOO | CMFB diode and its copy | `pfet_01v8` | 2 | 2 | 0.5 | 0.151 |
| MFIX, MFIXO | fixed source and its copy | `pfet_01v8` | 2 | 28 | 8 | 0.874 |
| MREF | reference sink | `nfet_01v8` | 2 | 3 | 20 | 0.500 |
| MREFC | reference cascode | `nfet_01v8` | 2 | 2 | 1 | 0.500 |
| MBPN, MBCN | bias sinks | `nfet_01v8` | 2 | 3 | 20 | 0.500 |
| MBPK, MBCK | bias cascodes | `nfet_01v8` | 2 | 2 | 1 | 0.500 |
| MBPD | VBP diode | `pfet_01v8` | 2 | 16 | 8 | 0.500 |
| MVCP | VCP diode | `pfet_01v8` | 2 | 2 | 8 | 0.500 |
| MBNP | VCN feed | `pfet_01v8` | 2 | 22 | 8 | 0.688 |
| MVCN | VCN diode | `nfet_01v8` | 2 | 1 | 20 | 0.688 |
| MSU | start-up | `nfet_01v8` | 2 | 1 | 1 | 4.9e-12 |
| RCMFB1, RCMFB2 | CMFB degeneration | `res_xhigh_po_0p35` | 0.35 | 8 segments of 13.6 um | | 800.8 kohm |

The input pair has 56 fingers a half, not the 55 that its current density asks for,
because the two-dimensional `Pair` that will draw it puts a quarter of each half in each
quadrant and refuses any count that is no multiple of 4 (review row 23). `size.py` rounds
every count to the rule of its primitive (`DRAWN_BY`), the split sensing pairs to an even
count and the rest, branches of an `Array`, not at all, and `tests/test_size.py` builds the
primitive objects from `sizes.toml` and holds each count to them. The extra finger a half
moved the tail's current density and no figure of the script by more than 0.1%.

The script picks the fingers of the fixed sources and of the tops together, so that at tt,
1.8 V the diode's current copied into the tops is what the tops must carry. The target
ratio of 6 would give each top 12 fingers, and the balance settles on 11, with 28 in each
fixed source. It may not go above the target, because 14 tops with 29 fixed fingers
balance slightly better at tt but cost 10 degrees of `pm_cm` (attempt 2 below). The half
tails copy IREF at a higher VDS than the reference (0.51 V against 0.19 V) and carry 2.5%
more (run Z4), and the ratio of the tops to the diode would multiply that.

## Operating point

VDS less VDSsat (VSD less VSDsat for p devices) of every device at the four headroom
corners of the design review, and the drain currents at tt, 1.8 V, 27 C against the
sizing script's prediction (run O2, predictions from run Z4). Every finger of a device
has the same nets and size, so its first one stands for all. The supply current holds
the 0.5 uA of IREF, which the bench draws from VDD. MSU is off, so its margin means
nothing, and its current is in attoamperes.

| Device | sf, -20 C, 1.6 V | ss, -20 C, 1.6 V | ff, 85 C, 1.98 V | fs, 85 C, 1.98 V | Current at tt, 1.8 V | Predicted |
|---|---|---|---|---|---|---|
| MSINKP, MSINKN | 73 mV | 70 mV | 84 mV | 82 mV | 3.510 uA | 3.515 uA |
| MREF | 64 mV | 61 mV | 70 mV | 68 mV | 0.500 uA | 0.500 uA |
| MHT1A, MHT2A | 290 mV | 238 mV | 529 mV | 475 mV | 0.511 uA | 0.513 uA |
| MHT1B, MHT2B | 297 mV | 244 mV | 528 mV | 474 mV | 0.511 uA | 0.513 uA |
| MBPN | 62 mV | 60 mV | 73 mV | 71 mV | 0.500 uA | 0.500 uA |
| MBCN | 61 mV | 59 mV | 72 mV | 70 mV | 0.500 uA | 0.500 uA |
| MCASP, MCASN | 572 mV | 573 mV | 706 mV | 707 mV | 0.768 uA | 0.773 uA |
| MREFC | 432 mV | 480 mV | 330 mV | 378 mV | 0.500 uA | 0.500 uA |
| MBPK | 256 mV | 285 mV | 806 mV | 836 mV | 0.500 uA | 0.500 uA |
| MBCK | 121 mV | 150 mV | 633 mV | 661 mV | 0.500 uA | 0.500 uA |
| MTAIL | 181 mV | 236 mV | 798 mV | 858 mV | 5.484 uA | 5.484 uA |
| MBPD | 1067 mV | 1038 mV | 816 mV | 786 mV | 0.500 uA | 0.500 uA |
| MBNP | 775 mV | 726 mV | 1150 mV | 1100 mV | 0.688 uA | 0.688 uA |
| MFIX | 936 mV | 898 mV | 611 mV | 574 mV | 0.874 uA | 0.874 uA |
| MFIXO | 925 mV | 887 mV | 612 mV | 575 mV | 0.874 uA | 0.874 uA |
| MTOPP, MTOPN | 112 mV | 116 mV | 148 mV | 151 mV | 0.768 uA | 0.773 uA |
| MDIO | 956 mV | 918 mV | 634 mV | 597 mV | 0.155 uA | 0.151 uA |
| MDIOO | 946 mV | 909 mV | 635 mV | 598 mV | 0.143 uA | 0.151 uA |
| MTCP, MTCN | 597 mV | 592 mV | 712 mV | 708 mV | 0.768 uA | 0.773 uA |
| MINP, MINN | 1145 mV | 1091 mV | 827 mV | 767 mV | 2.742 uA | 2.742 uA |
| MS1A, MS2A | 182 mV | 270 mV | 567 mV | 656 mV | 0.508 uA | 0.513 uA |
| MS1B, MS2B | 164 mV | 253 mV | 568 mV | 657 mV | 0.515 uA | 0.513 uA |
| MVCN | 574 mV | 620 mV | 494 mV | 540 mV | 0.688 uA | 0.688 uA |
| MVCP | 1122 mV | 1093 mV | 896 mV | 866 mV | 0.500 uA | 0.500 uA |
| MSU | off | off | off | off | 4.48 aA | 4.87 aA |
| supply | 11.25 uA | 11.24 uA | 11.26 uA | 11.26 uA | 11.25 uA | 11.27 uA |

The least margin is 58.7 mV, MBCN at ss, -20 C, 1.6 V, against the 50 mV of finding 2.
At the hot corners MREF has the least, 68.1 mV at fs, 85 C, 1.98 V. The reference and the
two bias sinks sit 9 to 14 mV below the folding sinks at every corner, because their
cascodes carry more current a finger (0.25 against 0.19 uA) and take more of VCN. Note
that the sizing script's headroom rows do not include MREF, MBPN and MBCN, so this bench is
what checks the least margin of the cell. Against the design of 1722261 (run O1), the
shorter tops and diodes need less VSG, so CMFB sits 74 mV higher at tt, 1.8 V (0.961
against 0.887 V). That gives the VCM-side sense devices 52 mV more at sf, -20 C, 1.6 V
(164 against 112 mV) and the fixed sources about as much less, and no other margin moved
by more than 7 mV.

Every drain current at tt is within 0.7% of the prediction except those of the two
diodes, 2.6% high (MDIO) and 5.3% low (MDIOO). A diode carries what is left of two
sense currents after the fixed source takes its 0.874 uA, so a 0.5% error of the sense
currents shows up about seven times larger in the diode.

The sizing script writes its node voltages at tt, 1.6 and 1.8 V into `sizes.toml`, and
`design/ota_fc/benches.py` takes the `.nodeset` values of the inner nets of `mc.sp` and
`rejection.sp` from there. `tests/test_ota_schematic.py` holds those nodes to the op
bench, which prints them, within 20 mV at both supplies. The largest difference is CMO,
5.0 mV at 1.6 V, and every other node is within 0.4 mV (run B5).

Node voltages from the sizing script, in V, outputs at VCM (run Z4):

| Corner | Supply | VCN | VBP | VCP | F | X | TAIL | S | CMFB |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.8 V | 0.779 | 0.790 | 0.635 | 0.196 | 1.618 | 1.213 | 0.506 | 0.961 |
| tt, 27 C | 1.6 V | 0.779 | 0.590 | 0.435 | 0.195 | 1.418 | 1.115 | 0.417 | 0.760 |

F and X are the folding node and the top source's drain of either half, and S is the
source of a VCM-side sensing device.

## Common-mode start-up

`benches/startup.sp` releases both outputs from one rail with `.ic`, with the supply
already up, and follows the output common mode for 20 us (run B5):

| Corner | Start | Within 50 mV of VCM after | Off VCM at 20 us |
|---|---|---|---|
| sf, -20 C, 1.6 V | VDD | 3.521 us | -8.95 mV |
| sf, -20 C, 1.6 V | VSS | 0.626 us | -8.91 mV |
| ff, 85 C, 1.98 V | VDD | 3.944 us | 0.37 mV |
| ff, 85 C, 1.98 V | VSS | 0.568 us | 0.41 mV |

The times are those after which the common mode stays within 50 mV of VCM. With the CMFB
diode at half its width the start from VSS at sf, -20 C, 1.6 V takes 0.987 us instead of
0.626 us, so the bench follows the common-mode loop (finding 1).

## Power-up from 0 V

The bias has a second stable state. With VCN low, MBPK and MREFC are off, VBP sits at
VDD and MBNP is off, so nothing lifts VCN. The start-up bench above cannot see it, because
its supply is up and its bias runs before the outputs are released. A power-up from 0 V
can. `benches/powerup.sp` ramps VDD, VCM and the bench's reference together from 0 V,
in 10 us or in 200 us, and then holds them. IREF comes from a 1:1 `pfet_01v8` mirror on
the ramped supply, so the pin cannot rise above VDD, as with a real bias source. There
is no nodeset and no `.ic`, and the operating point at t = 0 has every source at 0 V. The
bench reads the output CM error and the supply current (VDD and IREF of the cell) 200 us
after the ramp ends, and prints the time at which the error last crossed 50 mV, counted
from the start of the ramp.

On the design of 1722261, which has no start-up device, the fast ramp at tt, 27 C, 1.8 V
ends with the outputs 9 mV above VSS, VBP 8 mV below VDD, the IREF pin at VDD and
40.1 uA drawn, an error of -891 mV (run U0). The review found 730 to 989 mV at the other
corners, and the fault `startup_removed` (the schematic without MSU) fails the fast row
at every one of its 20 points with 226 to 989 mV (run F2).

MSU closes that state. While MREFC is off the reference current has nowhere to go but
the pin's gate capacitance, so the pin climbs towards VDD, and MSU, a source follower from
VDD with its gate on the pin, pulls VCN up. MBPK then turns on, VBP falls, MBNP feeds VCN
and the loop completes itself. MSU turns off once MREFC takes the reference, because the
pin then settles at VBN, below VCN. Unlike a start-up with a branch of its own, it draws
no current in the live state and needs no bias. A first try of the review, an nfet gated
by VBP feeding VCN through a diode, woke the bias only partly (VCN 0.37 V at tt) and left
the pin at VDD and the outputs latched at VDD. MSU keeps pulling as long as the pin is
high, so that partial state is no rest point for it.

The project's rows hold the error to 50 mV: `startup_fast` at 1.6 and 1.98 V,
`startup_slow` at 1.6 V, each at -20 and 85 C and at all five corners (run R5, with the
supply currents of run U2).

| Ramp | Worst CM error | At | Settled within 50 mV by, worst | At | Supply current at the read |
|---|---|---|---|---|---|
| 10 us | 9.04 mV | ss, -20 C, 1.6 V | 71.9 us | fs, -20 C, 1.98 V | 11.21 to 11.32 uA |
| 200 us | 9.04 mV | ss, -20 C, 1.6 V | 194.6 us | fs, -20 C, 1.6 V | 11.21 to 11.24 uA |

After the fast ramp the bias needs 48 to 62 us beyond the ramp's end. The plan counts
about 36 pF of gate on VBP, which the bias charges through 0.5 uA branches. The supply
current is the mean over the last 20 us of the hold. A single sample read 10.98 to
13.03 uA in run R5, because under the trapezoidal rule the current of a voltage source
rings from step to step while every node stands still: at fs, -20 C, 1.98 V it moved
between 9.0 and 12.5 uA around a mean of 10.8 uA with every node steady to 20 uV, and
every device current equal to the op bench's within 1%. The mean, 11.32 uA there, is the
op bench's 11.27 uA plus the mirror's IREF, a little above 0.5 uA. After the slow ramp the common mode follows VCM within 50 mV before the
ramp ends. The error at the read is the cell's own CM error, the same after either ramp
to 0.1 uV.

`tests/test_ota_powerup.py` holds the deck's measurement on a stand-in whose output CM
error is a known ramp. A final error of 49 and 51 mV, of either sign, reads as such, the
settling time is the interpolated crossing of 50 mV (149.715 us for the 49 mV case), the
end of the run where the error never comes back and 0 where it never leaves, and the
supply figure counts the VDD and IREF currents (10.5 uA for 180 kohm at 1.8 V and the
mirror's 0.5 uA). On the cell, a supply step once it runs, with VCM held at 0.8 V, ends
5.36 mV off after a step from 1.98 to 1.6 V, back within 50 mV 1.1 us after the step,
and 4.46 mV off after a step from 1.6 to 1.98 V, which never takes the error past 50 mV
(run B5).

MSU leaves the live state alone. With and without it, every drain current of the op bench
at tt, 1.8 V agrees to the printed digits and the supply reads 11.2531 uA both ways
(run B6). Against the design of 1722261 the diodes' currents moved by 5 to 6% and the
sense devices' by 1% (runs O1 and O2), which comes from the shorter tops and diodes of the
margin for the layout, not from MSU.

In the live state MSU's gate sits 130 mV below its source, so its channel carries a few
attoamperes. The gm/ID tables start at VGS = 0, where they read 12 fA that the gate hardly
moves (gm/ID of 0.6 S/A), the leakage of the drain junction and not the channel. The hand
value therefore reads the table where the current is three decades above that floor
(VGS = 0.375 V at tt, VSB = VCN) and carries it down at the gm/ID found there, 30.6 S/A.
That gives 4.87 aA at the sizing script's nodes and 4.88 aA at the simulated ones,
against 4.48 aA from the op bench at tt, 1.8 V, 9% apart (runs Z4 and B5). The script's
budget counts it, and the worst over the corners is 0.97 fA at ff, 85 C, 1.98 V. With the
junction's 12 fA both are far below the resolution of the supply row.

A plain operating point is a mode change of its own: a user's first deck asks for one
with no nodeset. `make op-probe` holds the OTA in unity-gain feedback with an ideal IREF
source and ngspice's default options (`doc/reports/op_probe.md`, run Q1). At tt, 27 C,
1.6 and 1.8 V the nominal design settles live through gmin stepping before and after MSU.
On the 40 mismatch samples at 1.6 V the same 24 samples settle live both times, and the
same 16 are voided by the `res_xhigh_po` model's overflow ("out of range for ^") during
gmin stepping, so MSU neither helps nor hurts there. The third solution of review row 22,
the outputs 24 mV below VDD with the input pair off, did not appear in this deck at
either supply. The benches keep their nodesets on the outputs, and on the inner nets where
a mismatch sample needs them, because of those 16 samples.

## Current budget

At tt, 1.8 V, 27 C (run Z4):

| Branch | Current |
|---|---|
| Input tail | 5.48 uA |
| Top sources, two branches | 1.55 uA |
| CMFB sensing pairs, four half tails | 2.05 uA |
| Bias generation (VBP, VCP and VCN branches) | 1.69 uA |
| Start-up, idle | 4.9 aA |
| Reference into IREF | 0.50 uA |
| Total | 11.27 uA, against the 12 uA row |

The op bench reads 11.25 uA at tt, 1.8 V (run O2), as before the start-up device.

## Noise budget

Input-referred from 200 Hz to 10 kHz at tt, 1.8 V, 27 C (run Z4). Each line is both
devices of a half-circuit pair, thermal and flicker noise integrated over the band and
referred to the input by the gm of one input device, 54.3 uS.

| Source | Noise | Of which thermal |
|---|---|---|
| Folding sinks | 4.16 uVrms | 3.31 uVrms |
| Top sources | 2.95 uVrms | 0.85 uVrms |
| Input pair | 2.52 uVrms | 1.72 uVrms |
| Input attenuation (581 fF of gate on 20 pF) | x 1.039 | |
| Total | 5.92 uVrms, against the 7.0 uVrms row | |

The worst of the fifteen corner and supply points is 6.51 uVrms at fs, 85 C, 1.6 V. The
tops at L = 0.5 um have half the gate area of the design of 1722261, so their flicker
noise rose from 2.42 to 2.95 uVrms and the total from 5.66 to 5.92 uVrms (runs Z1 and
Z4). That is the price of the common-mode margin below. The sinks lead because the kit's
`nfet_01v8` has a thermal noise factor of about 2 at L = 20 um, against about 0.5 for the
input pair (the tables' drain noise over 4kT gm at tt, 1.8 V, run Z2). The cascodes, the
CMFB and the bias are left out. The cascodes' noise is divided by the gain of their
source degeneration, and the CMFB and the bias act on both halves alike, so they reach
the common mode and not the differential output.

With 11.27 uA the noise efficiency factor is 7.73 at tt, 1.8 V, 27 C (run Z4), from
NEF = v_n sqrt(2 I / (pi U_T 4kT BW)) with BW = 9.8 kHz.

## Speed and the common-mode loop

The input pair's gm of 54.3 uS into 2 pF gives a GBW of 4.32 MHz (run Z4). The `ac`
bench reads a product \|A\| f of 3.687 MHz and a 0 dB crossing of 3.148 MHz at tt, 1.8 V
(run B5). The product puts about 2.34 pF on each output, the load and the drains and
gates that sit there, and the crossing falls below it for the reason given under the
checks below.

Each sensing pair moves 0.93 uS of current into the diode for each volt of output common
mode, and the diode's current is copied into each top source by gm_top / gm_diode = 5.12.
The loop therefore has 9.53 uA/V and a unity-gain frequency near 0.76 MHz into 2 pF.
From the gate capacitances in the tables, the node CMFB holds 81 fF, which would put the
diode's own pole near 5.2 MHz (run Z4). The tables carry no junction capacitance, and on
the simulation netlist the sense drains and the fixed source's drains more than double
that node (see the margin for the layout below). `tests/test_size.py` holds the loop gain
within 5% to a hand calculation, 2 Gm times the ratio of the top's current to the diode's
with Gm = gm / (2 + (gm + gmb) R). It prints 9.530 uA/V from the script against 9.524 uA/V
by hand, with Gm = 931.0 nS and a current ratio of 5.115 (run Z5).

## Margin for the layout

The common-mode loop was the thinnest row on the schematic, 52.47 degrees at ff, 85 C,
1.98 V against 50 on the design of 1722261 (run R4). The layout will add wiring
capacitance on OUTP, OUTN, CMFB and CMO, which lowers the loop's second pole, so the
loop is given at least 56 degrees at every point on the simulation netlist first.

An open-loop probe of the CM loop at ff, 85 C, 1.98 V (the sense inputs fed through 1 F,
the outputs held at DC through 1 TH) showed where the phase goes. From SENSEP and SENSEN
to CMFB the phase is -37.7 degrees at 631 kHz and -52.6 degrees at 1 MHz, a pole near
0.82 MHz at CMFB itself, while the sensing sources lose under 7 degrees there (run E0).
The diode's gm is about 2.2 uS there, so the node holds about 0.43 pF: the tops' gates,
the junctions of 60 sense drains and 28 fixed-source drains, and the diode. Removing the
drain junctions of the sense devices on CMFB alone gave 56.27 degrees, those of the
fixed source 53.20 degrees, and tops and diodes of half the width (W = 1 um) 56.68
degrees (runs E2, E3 and E6), so the tops' gates and the sense drains dominate. The attempts, each at the worst point first:

| # | Change | pm_cm at ff, 85 C, 1.98 V | Cost in other rows | Kept |
|---|---|---|---|---|
| 1 | CMFB sense devices at L = 0.25 um, 16 fingers a half (the same W/L at a quarter of the area) | 59.41 deg (run E1) | the half-tail headroom row fails by 16.9 mV at tt, 1.6 V, because the shorter lvt device needs 36 mV more VGS at the same current (run A1) | no |
| 2 | tops and diodes at L = 0.5 um, fingers as the balance then picked (14 tops, 29 fixed) | 49.20 deg (run E5) | the ratio of 7 raises the loop's unity-gain frequency and takes current from the diode | no |
| 3 | tops and diodes at L = 0.5 um with 11 tops and 28 fixed, the balance held to the target ratio | 60.15 deg (run E4), 59.31 deg worst over all 45 points (run R5) | noise 6.749 against 6.472 uVrms worst, output CM error of the script 47.5 against 46.1 mV worst, Monte Carlo CM error sigma 7.0 against 4.3 mV (runs R4, R5, Z1, Z4) | yes |

Attempt 3 halves the gate capacitance of the 22 top fingers and of the diodes without
changing any current or ratio. The worst `pm_cm` over the 45 points is now 59.31 degrees
at fs, 85 C, 1.6 V, so the layout has 9.3 degrees to spend before the 50 of row 3. With
the tops' gate area halved, their flicker noise and their mismatch rose. The noise row
keeps 3.6% (6.749 against 7.0 uVrms at fs, 85 C, 1.6 V), and the sizing script's output CM
assertion keeps 2.5 mV. Reducing the ratio of tops to diode below 5 would help the phase
further but breaks that assertion, and a shorter sense device breaks the half-tail
headroom, so neither was taken.

## Headroom in the sizing script

The script asserts every headroom row of the architecture from the tables. A device row
holds 50 mV above VDSsat, VSD for p devices, with VDSsat as the model reports it. The
output range holds between 0.3 and 1.3 V at 1.6 V, from the folding node plus the nfet
cascode's VDSsat up to the top cascode's source less its VDSsat. The least margin of each
row is (run Z4):

| Row | Device at node | Corner | Supply | Margin over the limit |
|---|---|---|---|---|
| output range, low end | MCASP at OUT | ff, 85 C | 1.6 V | 16.7 mV |
| output range, high end | MTCP at OUT | fs, 85 C | 1.6 V | 18.8 mV |
| half tail at OUT 0.50 V | MHT1A at S1A | tt, 27 C | 1.6 V | 19.0 mV |
| input pair and sinks | MSINKP at F | fs, 85 C | 1.98 V | 31.6 mV |
| CMFB at VCM | MS1B at CMFB | sf, -20 C | 1.6 V | 113.4 mV |
| tail | MTAIL at TAIL | sf, -20 C | 1.6 V | 131.1 mV |

The half-tail row puts one output at 0.50 V, which is VCM at 1.6 V less 0.25 V of swing
and less the 50 mV of the common-mode limit. The script solves the split pair
large-signal there, with the other gate at VCM and the resistor current between the
sources.

## Output common mode

The script asserts that the output common mode stays within 50 mV of VCM at the worst
systematic top-current error. That error is the corner's own one, from every copy at its
real VDS and the fixed source's error times the ratio, plus the 10% sink-bias copy of
review row 8 (0.35 uA), both in one sense. The resistor is taken at the corner's res
setting, high at ss and low at ff. The worst is 47.5 mV at ss, -20 C, 1.6 V, which
leaves 2.5 mV to the limit (run Z4).

## Sign-off on the schematic

`signoff run signoff/ota.toml` holds the xschem simulation netlist to binding rows 1 to 5
of the specification at every point of its corners, -20, 27 and 85 C and 1.6, 1.8 and
1.98 V (45 points, the supply row at tt, 1.8 V only), and row 6 at tt, 1.6 V over 40
mismatch samples. The project's own rows `startup_fast` and `startup_slow` hold the
power-up bench at 20 and 10 points. The benches are described in the README. Every
`/schematic` item passes. The rows themselves stay open until the layout exists, and the
verdict is SIGNOFF OPEN (run R5):

| Row | Limit | Worst | At | Range over the points |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 71.89 dB | fs, -20 C, 1.6 V | 71.89 to 74.80 dB |
| gbw | at least 1 MHz | 2.830 MHz | fs, 85 C, 1.6 V | 2.830 to 3.411 MHz |
| pm_dm | at least 50 deg | 60.38 deg | ss, -20 C, 1.6 V | 60.38 to 63.42 deg |
| pm_cm | at least 50 deg | 59.31 deg | fs, 85 C, 1.6 V | 59.31 to 71.36 deg |
| noise | at most 7.0 uVrms | 6.749 uVrms | fs, 85 C, 1.6 V | 5.659 to 6.749 uVrms |
| supply_current | at most 12 uA | 11.253 uA | tt, 27 C, 1.8 V | |
| mc_yield | at least 0.95 | 1.0 | tt, 27 C, 1.6 V, 40 samples | |
| startup_fast | at most 50 mV | 9.04 mV | ss, -20 C, 1.6 V | 0.04 to 9.04 mV |
| startup_slow | at most 50 mV | 9.04 mV | ss, -20 C, 1.6 V | 2.38 to 9.04 mV |

The thinnest row is now the noise, 3.6% under its limit at fs, 85 C, 1.6 V, and then the
common-mode phase margin, 9.3 degrees over its limit. On the design of 1722261 they were
7.5% and 2.5 degrees (run R4).

Runs R1 to R3 simulated the LVS export, whose devices carry W, L and nf but no drain and
source areas or perimeters, so the kit's models saw no junction capacitance. CACE's own
xschem netlist carries them, and its first run disagreed with the signoff benches by
5.4 degrees on `pm_cm` and 2.9% on GBW at tt. On the simulation netlist the worst
`pm_cm` fell from 57.65 to 52.47 degrees, `pm_dm` from 62.74 to 60.41 degrees and GBW
from 2.918 to 2.829 MHz (R1 against R4), while the gain, the noise and the current barely
moved. The drain junctions of the folding node and the outputs add poles to the
common-mode loop, whose unity-gain frequency at tt fell only 6% (0.623 to 0.587 MHz), so
the margin went on phase. signoff and every bench now simulate
`build/xschem/ota_fc_sim.spice`, and the LVS export is kept for LVS.

The fault `startup_removed` leaves MSU out of a copy of the schematic and is caught by
`spec:startup_fast/schematic` at every point, as the power-up section says (run R5). The
fault `tail_shrunk` draws the tail at an eighth of its width. It is caught by
`spec:gbw/schematic` with 0.486 MHz at fs, 85 C, 1.6 V on the LVS export, and all 45
points fall between 0.486 and 0.644 MHz, so the run gives a figure everywhere and is
never voided (run R1). On the simulation netlist it is caught as well (run R4), with
0 MHz at fs, 27 C, 1.98 V, where the starved copy settles with its outputs near ground
(output CM 984 mV low, gain -16.7 dB), and 0.484 to 0.642 MHz at the other points.
On the design with MSU it reads 0 MHz at sf, 85 C, 1.98 V and 0.484 to 0.641 MHz at
the other points (run R5). The output CM of that copy sits 258 mV low at tt, 1.8 V, where its GBW is 0.566 MHz and
its gain 49.5 dB (run R2), because the CMFB cannot lift the top sources to the current
that the starved input pair leaves to the cascodes.

Noise took one change of the design. The first noise deck swept `dec 20` from 200 Hz,
whose last point is 8.93 kHz, so ngspice integrated only up to there. The stand-in test
below caught it (12.16 against 12.87 uVrms by hand). Over the full band the design of
e5aef81 read 7.094 uVrms at fs, 85 C, 1.6 V (`signoff sim signoff/ota.toml noise
--schematic --corner fs`, run R0). We moved 0.25 uA of each top source into each input
device, so the sinks keep 3.5 uA and the supply stays at 11.25 uA. The input pair's gm
rises 10% and the tops' noise falls, which brought the worst point to 6.47 uVrms. The
top cascodes went to a gm/ID of 17.5 and the VCN diode to 0.70 uA to keep the output
range.

## Checks against hand values and second simulations

`tests/test_ota_benches.py` at tt, 1.8 V, 27 C, in plain ngspice on the simulation
netlist (run B5; run B4 gave the figures in brackets on the design of 1722261):

| Check | Bench figure | Second figure | Tolerance |
|---|---|---|---|
| GBW, 0 dB crossing against \|A\| f at 20 dB | 3.148 MHz (3.146) | 3.687 MHz (3.681) | 15% |
| CM unity-gain frequency against 2 g0 (gm_top / G_CMFB) / (2 pi 2 pF) | 0.585 MHz (0.587) | 0.763 MHz (0.816) | 30% |
| CM step overshoot against the two-pole overshoot of `pm_cm` | 5.65% (12.43%) | 5.34% at 64.18 deg (11.69% at 56.71 deg) | 3 points |
| noise against the budget of `size.py` | 6.110 uVrms (5.825) | 5.915 uVrms (5.660) | 20% |
| `pm_cm` with the CMFB diode at half its width | 64.18 deg (56.71) | 61.05 deg (54.82) | must move, by 2 degrees |
| start-up idle current against the tables | 4.48 aA | 4.88 aA | 30% |

Every CACE figure is a second simulation too, with testbenches of its own, and agrees
with its bench within 0.03% or 0.02 dB and degree (run X2, README).

The crossing sits 14.6% below the product because the gain has 33 degrees of phase
beyond 90 at the crossing, about what one second pole at 1.53 GBW would give (1.7 GBW
on the LVS export), so the condition of the plan that the second pole be above 3 GBW
does not hold, and the 15% test has 0.4% of room left. The folding node's pole is
the likely one. The differential loop still has 62.7 degrees at its worst, because in
unity-gain feedback the outputs also carry the input pair's gates. The hand value of the
CM unity-gain frequency counts 2 pF only, while the measured one sees about 2.6 pF on
each output (the sensing gates and the cascode drains), which explains most of the 23%
(28% on the design of 1722261, 24% on the LVS export).
On the simulation netlist the halved copy settled from the outputs alone on a false
point, with the CMFB node at -0.74 V and both outputs at VDD, so that test starts the
inner nets from the sizing script's operating point of tt, 1.8 V.
With the diode at half its width `pm_cm` moves 3.13 degrees and the CM unity-gain
frequency 6.0%, while `pm_dm` moves 0.007 degrees. On the design of 1722261 it moved
1.9 degrees, under the 2 degrees first asked of it, and that case was a listed miss. With
the diode at L = 0.5 um its halving moves the CMFB pole further against the loop's
crossing, so the case passes now and is no longer marked as a miss.

## Monte Carlo yield at 1.6 V

`benches/mc.sp` holds the OTA in unity-gain differential feedback with the drive vd in
series with the feedback (INP = OUTN + vd/2, INN = OUTP - vd/2), so the pins see vd less
the output. The operating point at vd = 0 gives the offset (the differential output) and
the output CM error. Then vd ramps slowly from 0 to 0.9 V and down to -0.9 V, sampled every
20 mV, and the swing is walked out from balance on each side. It ends before the first step
whose incremental gain (output step over pin step) is under 60 dB or whose output CM is
more than 50 mV from VCM. The deck prints `pass` = 1 when the offset is within 5 mV, the
CM error within 50 mV and the swing at least 1.0 Vpp, and signoff takes the mean over
40 mismatch samples at tt, 27 C, 1.6 V.

A DC sweep was the first form of the deck. On a mismatch sample ngspice restarted Newton
at almost every point of it, and its gmin stepping overflowed the `res_xhigh_po` model
("out of range for ^"), which voids a run. The swings it gave ran from 0 to 1.52 Vpp over
14 samples, with up to 56 error lines in a log. The ramp starts every point from its
neighbour, and the operating point starts from `.nodeset` values of the internal nets at
tt, 1.6 V. On the nominal design the ramp and the DC sweep agree on the swing to 0.1 mV
(1.5595 Vpp), and on one mismatch sample to 0.1 mV too (1.5196 against 1.5197 Vpp). The
ramp runs at 1 mV/us, slow enough that the loop's lag does not move the pin steps: the
gain at balance, taken over two steps, reads 73.29 dB against 73.02 dB from the `ac`
bench at the same point (run B2).

All 40 samples pass, a yield of 1.0 against the 0.95 of row 6 (run R5, read from its 40
run logs, with the population sigma over them; run R4 gave the figures in brackets on the
design of 1722261):

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| offset | -3.08 mV (-2.09) | 2.40 mV (2.31) | 1.15 mV (1.05) |
| output CM error | -21.25 mV (-8.24) | 11.06 mV (7.31) | 7.02 mV (4.25) |
| swing | 1.739 Vpp (1.440) | 1.799 Vpp (1.760) | 0.013 Vpp (0.084) |
| output CM at the high end | -48.9 mV (41.5) | 27.8 mV (49.9) | 18.0 mV (2.53) |
| output CM at the low end | -49.2 mV (34.3) | 28.8 mV (50.0) | 18.1 mV (2.95) |
| gain at balance | 72.97 dB | 73.61 dB | 0.16 dB |

The tops and diodes at L = 0.5 um have half the gate area, so their mismatch, which sets
the output CM directly, grew, and the CM error's sigma rose from 4.25 to 7.02 mV. The
worst sample keeps 28.8 mV of the 50 mV limit at rest.

On the design of 1722261 every sample's swing ended on the common mode, not on the gain:
the split sensing pairs keep the CMFB's gain only so far from balance, and about 0.39 V
from VCM on each output the output CM was 50 mV off. On this design 38 of the 40 samples
reach the end of the deck's ramp, 0.9 V of drive on each side (1.799 Vpp), with the CM
still within 50 mV, and two end on the CM at 1.739 Vpp. The output stage itself has more room. At tt, 1.6 V the
cascodes MCASP and MTCP sit 0.551 V and 0.556 V above their VDSsat with the outputs at
VCM, which would allow about 2.2 Vpp (run B3). So the test that holds the
swing to the op point's range within 0.1 V fails (1.56 against 2.20 Vpp on the design of
1722261, 1.799 against 2.185 Vpp on this one, run B7), and it stays a listed miss. It cannot pass on the deck as it stands, whose
ramp ends at 1.8 Vpp. The swing measure itself is held by the stand-in, where a CM term cmq vod^2
ends it just inside and just past 1.0 Vpp (1.040 and 0.960 Vpp), an offset of 4.9 and
5.1 mV and a CM error of 49 and 51 mV flip `pass`, and a linear CM term ends the two
sides at 0.40 and 0.90 V in either order. The copy of `tests/faults/cmfb_cut.patch`,
whose first sensing pair loses its resistor, swings 0.24 Vpp with one output pinned (the
CM is -46 and +46 mV at the two ends) and gives `pass` = 0.

The CMFB range report `doc/reports/cmfb_range.md` (`make cmfb-range`) loads the CMFB with
a 10% and a 20% sink-bias error and with the tail at W/2, W/4 and W/8.

## Stretch rows

The stretch rows gate nothing and are printed by every run (run R5):

| Row | Limit | Worst | At | Range |
|---|---|---|---|---|
| cmrr at 60 Hz | at least 80 dB | 90.28 dB | tt, 27 C, 1.8 V, sample 5 of 40 | 90.28 to 123.25 dB |
| psrr at 1 kHz | at least 70 dB | 83.64 dB | tt, 27 C, 1.8 V, sample 23 of 40 | 83.64 to 119.58 dB |
| thd at 1 kHz, 1 Vpp | at most 1.0% | 0.052% | ss, 27 C, 1.6 V | 0.015 to 0.052% |
| area | at most 50000 um2 | | | no layout yet |

The THD figure at ss, 27 C, 1.6 V is not a clean one. Its operating point converged only
through ngspice's transient fallback (signoff notes it), and the 40 dB loop's inputs get
their DC through the pseudo-resistors, whose conductance near zero bias is of the order
of ngspice's gmin. The same deck starts its transient with the inputs at 0.811 V and reads
0.052% with the kit's start-up file, and 0.793 V and 0.018% without it (run T1). An edited
copy of the deck with the inner nets started from the sizing script's point read 0.30%
there (run T2). The other 14 points read 0.015 to 0.035%. The bench needs a firmer DC path
for its inputs before its figures can be trusted to better than that spread.

`benches/rejection.sp` solves a differential drive, a common-mode drive and a ripple on
VDD one after another in the open loop of the `ac` bench, and the rejections are the
differential gain over each conversion gain. Without mismatch the conversion gains are
near 0, so they are floored at 1e-12 and a matched circuit reads about 300 dB. The
`thd` bench scales its drive by the closed-loop gain at 1 kHz, about 97 rather than 100,
so the outputs carry 1 Vpp, and takes ngspice's `fourier` over the last of two periods.
At tt, 27 C, 1.6 V its 0.01802% agrees with an FFT in numpy of the same waveform to 0.1%
(`tests/test_ota_rejection.py`, run B5; 0.01694% in run B4 on the design of 1722261).

## Bode, loop gains and noise

The figures are drawn by `scripts/ota_plots.py` (`make plots`) from the data that the
decks write in run R5, at tt, 27 C, 1.8 V and at each row's worst point (run P3). The
common-mode loop's phase dips to about -170 degrees near 5 MHz and recovers a little, a
doublet well past its crossing, where the loop gain is already about 30 dB under 1.

![Open-loop gain and phase](ota_fc_bode.png)

![Differential and common-mode loop gains](ota_fc_loops.png)

![Input-referred noise density](ota_fc_noise.png)

## Layout

The layout (`design/ota_fc/layout.py`, described in the README) is clean in DRC and LVS
against the xschem LVS export, and Magic extracts it with `parasitics = "rc"` (run L1).
The cell is 387.33 um by 402.025 um, 155,700 um2. Since this issue the rows of
`signoff/ota.toml` are judged on the extraction, with the supply nets lumped (below).

### Cost of the extraction

| Netlist | Transistors | Resistors | Capacitors | Nodes |
|---|---|---|---|---|
| xschem simulation netlist | 623 | 16 | 0 | 53 |
| Magic's RC extraction | 663 | 22,869 | 1,399 | 3,247 |
| the same with VDD and VSS lumped (`make extraction`) | 663 | 5,744 | 1,399 | 2,089 |

The extraction has 40 more transistors (the arrays' dummies, which the export leaves out).
Its resistors sit mostly on the supply nets: Magic's resistance extraction makes a node of
every contact cut on every layer of a contact row, so the taps, wells and contact rows of
VDD and VSS carry 17,116 of the 22,860 resistors of `signoff extract` (VSS 12,796 and VDD
4,320 in signoff's netlist of run L2). The first form of the layout had a p-tap ring round
the NMOS tiers and an n-well ring round the PMOS tiers, and its extraction held 62,818
resistors (the extraction of run L1 on 9f8829f), so those rings were taken out again. A
guard ring with one contact every 2 um in place of full rows cut Magic's raw resistors of
the OTA from 147,893 to 106,171, but not the time of a run under KLU (14.4 s against
13.3 s for ac at tt), so that change was not kept (run L6).

One run of each bench at tt, 1.8 V, 27 C, ngspice alone on one core, as signoff wrote the
deck and with `.option klu` added (run L2):

| Bench | Schematic | Schematic, KLU | Extraction | Extraction, KLU | Figure on the schematic | On the extraction |
|---|---|---|---|---|---|---|
| ac | 7.1 s | 6.7 s | 24.8 s | 10.7 s | gbw 3.148 MHz, gain 73.674 dB | gbw 2.304 MHz, gain 73.663 dB |
| loop | 9.6 s | 7.1 s | 62.3 s | 16.6 s | pm_dm 62.11 deg, pm_cm 64.18 deg | pm_dm 50.46 deg, pm_cm 81.49 deg |
| noise | 6.3 s | no figure | 21.1 s | no figure | 6.110 uVrms | 6.178 uVrms |
| supply | 5.5 s | 6.2 s | 9.6 s | 7.7 s | 11.2531 uA | 11.2529 uA |
| rejection, one sample | 4.7 s | 4.4 s | 18.0 s | 7.9 s | | |
| thd | 10.2 s | 8.3 s | | | 0.0101% | no value |
| powerup, 10 us ramp | 7.0 s | 6.8 s | 74.1 s | 16.5 s | 3.345 mV | 3.299 mV |

ngspice 45 refuses a noise analysis under KLU ("Noise simulation is not (yet) supported
with 'option KLU'"). On the full extraction the THD run stopped with a number out of range
(4.669e+247), and one Monte Carlo sample took 117 s (640 s under KLU). Counted against the
OTA's runs in CI, one pass on the full extraction came to about 6,000 core-seconds before
the Monte Carlo and THD runs and the faults, against 1,800 s for the whole stage on two
cores.

Shorting the resistor networks of VDD and VSS in copies of the run folders' netlists took
ac from 33.7 s to 10.3 s on the default solver, noise from 47 s to 5 s, mc from 145 s to
28 s and thd from 328 s to 26 s, and moved no figure printed at tt by more than 0.04%
but `thd_pct` (0.4%, where the full run had printed an overflow) (run L6, with several
runs sharing the machine). Shorting VDD alone or VSS alone did not help the default
solver, whose time swung from 29 s to 102 s between such copies. So the netlist that
`signoff/ota.toml` simulates is the extraction with VDD and VSS lumped (`rislay/lump.py`,
`make extraction`): every piece of a supply net is joined into the net, the resistors and
capacitors between two of its pieces go, and every other element stays. Signal nets,
TAIL with the input pair's n-well among them, keep their resistors. The cost is the supply
rails' IR drop and the wells' distributed resistance, at 11 uA and below the loop's
frequencies. `doc/reports/lump_compare.md` (run L3) puts every bench but mc at tt on both
netlists side by side: the gain, GBW, both phase margins, the noise, PSRR and the currents
move by at most 0.08%, `thd_pct` by 0.23%, the nominal CMRR (138 dB, with no mismatch) by
0.21%, the power-up's settling time by 0.27%, and the output CM errors by about 37 uV
(1.1% of 3.3 mV). The supply deck gave no value on the full extraction (an overflow of the
resistor model); on the lumped one it reads 11.2531 uA, as the full extraction did in
run L2.

### Sign-off on the layout

`make ota-signoff` now runs DRC, LVS and extraction of the layout and every row on the
lumped extraction (run L5, `taskset -c 2-7`, at beeb0ad). DRC, LVS (639 devices and the 10
ports) and extraction pass; the verdict is SIGNOFF OPEN. Against the schematic (run R5,
whose design and decks give the same row figures as now):

| Row | Limit | Worst on the extraction | At | Runs without a value | Worst on the schematic | At |
|---|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 71.88 dB | fs, -20 C, 1.6 V | 4 of 45 | 71.89 dB | fs, -20 C, 1.6 V |
| gbw | at least 1 MHz | 2.064 MHz | fs, 85 C, 1.6 V | 4 of 45 | 2.830 MHz | fs, 85 C, 1.6 V |
| pm_dm | at least 50 deg | 49.71 deg, missed at 7 points | ss, -20 C, 1.98 V | 3 of 45 | 60.38 deg | ss, -20 C, 1.6 V |
| pm_cm | at least 50 deg | 73.09 deg | ff, 85 C, 1.98 V | 3 of 45 | 59.31 deg | fs, 85 C, 1.6 V |
| noise | at most 7.0 uVrms | 6.824 uVrms | fs, 85 C, 1.6 V | 5 of 45 | 6.749 uVrms | fs, 85 C, 1.6 V |
| supply_current | at most 12 uA | 11.253 uA | tt, 27 C, 1.8 V | | 11.253 uA | tt, 27 C, 1.8 V |
| mc_yield | at least 0.95 | 1.0 | tt, 27 C, 1.6 V, 40 samples | | 1.0 | |
| startup_fast | at most 50 mV | 9.03 mV | ss, -20 C, 1.6 V | | 9.04 mV | ss, -20 C, 1.6 V |
| startup_slow | at most 50 mV | 9.03 mV | ss, -20 C, 1.6 V | | 9.04 mV | ss, -20 C, 1.6 V |
| cmrr (stretch) | at least 80 dB | 91.78 dB | tt, sample 29 | | | |
| psrr (stretch) | at least 70 dB | 81.04 dB | tt, sample 3 | | | |
| thd (stretch) | at most 1% | 0.0353% | fs, 85 C, 1.6 V | 2 of 15 | | |
| area (stretch) | at most 50,000 um2 | 155,716 um2 | | | | |

The worst figures on the extraction are over the runs that gave a value. A run without a
value is one where ngspice printed an overflow of the `res_xhigh_po` model's voltage
coefficient while Newton sought the operating point, and signoff voids such a run; the
points are listed on the pending rows. The README, section "OTA sign-off on the layout",
lists three starts that were tried against it and why each was dropped: each settled some
run in a second operating point of the cell without an error.

The extraction costs the GBW 27% at its worst point and pm_dm about 10 degrees, which
falls under its limit at seven cold slow-corner points: the metal 4 bus lines and metal 3
stubs of the floorplan load the folding nodes FP and FN and the outputs. pm_cm rises by
14 degrees, the gain and the noise barely move, and the power-up rows move by 0.01 mV.
The rows that miss or lack a value stay on the pending list with their points.

The faults of the layout, in run L5: `layout_drift` (the sinks array's unit at L = 19.75 um
in `layout.py` alone) fails LVS ("XMSINKP[1] is nfet_01v8 W=42 L=20 in the schematic and
W=42 L=19.75 in the layout", and the same for every device of that unit); `startup_removed`
(MSU out of the schematic alone) fails LVS ("nfet_01v8: 16 in the layout, 15 in the
schematic"); `startup_removed_layout` (MSU out of both) fails `spec:startup_fast` with
988.9 mV at fs, 10 us, -20 C, 1.98 V, all 20 points between 798 and 989 mV. signoff cannot
judge `tail_shrunk` while `spec:gbw` has runs without a value on the clean copy, so it stands
as a pending row; its copy with the tail and the layout's MTAIL at an eighth builds and
extracts (run L5).

## Runs

| Run | Command | Commit |
|---|---|---|
| Z1 | `.venv/bin/python design/ota_fc/size.py --check`, on the tables already in `build/gmid` | d662dd0 |
| Z2 | `size.size`, then `size.operate`, `size.noise_budget` and the tables' `noise_at` at each corner and supply, called from Python | d662dd0 |
| Z3 | `.venv/bin/python -m pytest -s tests/test_size.py -k cm_loop` | d662dd0 |
| O1 | `make netlist`, then `benches/op.sp` at the four corners and at tt, 27 C, 1.8 V through `simulate` of `tests/conftest.py`, read with `parse_op` of `design/ota_fc/check.py` | d662dd0 |
| S1 | `.venv/bin/python -m pytest -s -m ota_bench -k "startup or rail or cm_loop" tests/test_ota_schematic.py` | d662dd0 |
| F | `ngspice -b` on three decks of one diode-connected `pfet_01v8` at L = 8 um and VSG = 1.0 V, tt, 27 C, with the kit's combined library (W = 2, 30 and 4 um at nf = 1, 15 and 2) | d662dd0 |
| V | `Device("pfet_01v8", corner).point(2.0, ...)` of `rislay.gmid.table` on `build/gmid`, at tt and sf_cold | d662dd0 |
| P | `make picture`, copied to `doc/ota_fc.svg` | d662dd0 |
| T | `taskset -c 0,1 make -j2 gmid` from empty, 125 s on two cores | 65b461a |
| R0 | `signoff sim signoff/ota.toml noise --schematic --corner fs` on the design of 95309d9 with the noise deck's sweep as at 9f9d781 (`lin 50 200 10k`) | 95309d9 |
| R1 | `make ota-signoff` (`signoff run signoff/ota.toml`), ending SIGNOFF OPEN | d662dd0 |
| R2 | `patch -p1 < tests/faults/tail_shrunk.patch` on an archive of the commit, the xschem export as `make netlist` makes it, then `benches/ac.sp` in plain ngspice at tt, 27 C, 1.8 V with the kit's `.lib` | 61955a4 |
| B1 | `.venv/bin/python -m pytest -q -n 2 --dist loadfile -m ota_bench -rA tests/test_ota_schematic.py tests/test_ota_benches.py`, the tests of `make ota-benches` | d662dd0 |
| P1 | `make plots` on the run folders of R1 | d662dd0 |
| R3 | `signoff run signoff/ota.toml` with the `mc`, `rejection` and `thd` benches, ending SIGNOFF OPEN | 662f656 |
| B2 | `.venv/bin/python -m pytest -rA -m ota_bench tests/test_ota_benches.py tests/test_ota_rejection.py`, the tests of `make ota-benches`; the op range at 1.6 V is printed by its listed miss | 662f656 |
| C1 | `make cmfb-range`, which writes `doc/reports/cmfb_range.md` | 662f656 |
| M1 | `signoff sim signoff/ota.toml mc --schematic --samples 40 -j 4`, with the deck and configuration of 662f656 | 17ef84c |
| B3 | `benches/op.sp` in plain ngspice at tt, 27 C, 1.6 V on the export, with the kit's `.lib` | d662dd0 |
| R4 | `taskset -c 0-3 make ota-signoff` on the simulation netlist `build/xschem/ota_fc_sim.spice`, ending SIGNOFF OPEN, 4 min 45 s | f81b493 |
| B4 | `taskset -c 4-7 .venv/bin/python -m pytest -q -n 4 --dist loadfile -m ota_bench -rA`, the tests of `make ota-benches` on the simulation netlist | 2d18a73 |
| X1 | `taskset -c 0-3 make crosscheck` (`make cace`, then `scripts/crosscheck.py`) | ec276e1 |
| C2 | `taskset -c 2-7 make crossings`, which writes `doc/crossings.md` | 7099d38 |
| Q1 | `taskset -c 0,1 make op-probe`, which writes `doc/reports/op_probe.md` | dc976f8 |
| X2 | `taskset -c 2-7 make crosscheck` (`make cace`, then `scripts/crosscheck.py`), 46 s | 659a23d |
| C3 | `taskset -c 2-7 make crossings`, which writes `doc/crossings.md` | 64b83e6 |
| P2 | `make plots` on the run folders of R4 | ec276e1 |
| A1 | `design/ota_fc/size.py --out` elsewhere, with the sense target at L = 0.25 um and 6.25 nA/um, on the tables already in `build/gmid` | 1722261 with that target |
| U0 | a first form of `benches/powerup.sp`, with the same sources and mirror, in plain ngspice with the kit's combined library at tt and no start-up file, on the simulation netlist | 1722261 |
| E0 | an open-loop deck of the CM loop (the sense inputs driven through 1 F, the outputs held through 1 TH) in plain ngspice on the simulation netlist, with signoff's header of ff, 85 C, 1.98 V, printing every node of the loop | 1722261 |
| E1 to E6 | `signoff sim` of the loop bench at ff, 1.98 V on edited copies of the simulation netlist, through a configuration that names the copy: E1 the sense devices at L = 0.25 um with 16 fingers, E2 no drain junction on the VCM-side sense devices, E3 none on MFIX, E4 tops and diodes at L = 0.5 um, E5 that with 14 tops and 29 fixed fingers, E6 tops and diodes at W = 1 um | 1722261 |
| Z4 | `.venv/bin/python design/ota_fc/size.py --check`, on the tables already in `build/gmid` | 23d1583 |
| Z5 | `.venv/bin/python -m pytest -q -s tests/test_size.py -k cm_loop` | 23d1583 |
| O2 | `benches/op.sp` at the four corners and at tt, 27 C, 1.8 V in plain ngspice on the simulation netlist, read with `parse_op` of `design/ota_fc/check.py` | 23d1583 |
| U1 | `taskset -c 0-5 signoff sim signoff/ota.toml powerup --schematic`, 30 runs in 36 s | 8b87538 |
| F2 | `taskset -c 0-5 signoff run signoff/ota.toml --only faults`, both faults caught, 9 min 29 s with the clean copy's whole spec | 8b87538 |
| R5 | `taskset -c 0-3 signoff run signoff/ota.toml`, ending SIGNOFF OPEN, 7 min 41 s | 8b87538 with the pending rows of 29eb0c2 |
| U2 | `taskset -c 2-7 signoff sim signoff/ota.toml powerup --schematic`, with the supply current as a mean | 5835cfd |
| T1 | `signoff sim signoff/ota.toml thd --schematic --corner ss --at vdd=1.6`, then its deck of ss, 27 C in plain ngspice with and without the kit's `spinit` as `.spiceinit`, printing the inputs' DC | 23d1583 |
| T2 | `signoff sim` of the thd bench at its 15 points, through a configuration whose deck is `benches/thd.sp` with the inner `.nodeset` lines of `benches/mc.sp` | 8b87538 |
| P3 | `make plots` on the run folders of R5 | 23d1583 |
| B5 | `taskset -c 2-7 .venv/bin/python -m pytest -q -n 6 --dist loadfile -m ota_bench -rA`, the tests of `make ota-benches` | 29eb0c2 |
| B6 | `.venv/bin/python -m pytest -q -s tests/test_ota_schematic.py -k live_currents` | 3a43247 |
| B7 | `.venv/bin/python -m pytest -q -rx -s tests/test_ota_benches.py -k output_range`, the listed miss with its reason brought up to date | 4244ebb with that reason |
| L1 | `taskset -c 2-5 make layout-check` (`signoff run signoff/ota_layout.toml --only drc,lvs,pex`), ending SIGNOFF PARTIAL with drc, lvs and pex passed; the counts of its extracted netlist and of `build/xschem/ota_fc_sim.spice` | 1523a26 |
| L2 | `signoff sim signoff/ota_layout.toml BENCH --corner tt --at vdd=1.8 --at temp=27` and the same with `signoff/ota.toml ... --schematic`, then `ngspice -b` on each run folder's `run.sp` on one core, as written and with `.option klu` before `.control` | 1523a26 |
| L3 | `taskset -c 0,1 make lump-compare` (`scripts/lump_compare.py`), which writes `doc/reports/lump_compare.md`: every bench but mc at tt on the full and on the lumped extraction | 417b899 |
| L4 | `ngspice -b` on one core on copies of the run folders of two mc samples (1 and 10) at tt, 1.6 V of a sign-off run on the lumped extraction, as written (KLU) and with `.option klu` taken out | 7d09db6 |
| L5 | `taskset -c 2-7 make ota-signoff`, ending SIGNOFF OPEN with drc, lvs and pex passed | beeb0ad |
| L6 | experiments outside the repository: Magic's extraction (signoff's commands) of a 100 um by 20 um ring with full rows and with a contact every 2 and 5 um (5,078, 796 and 334 resistors), the OTA with such rings (`make layout-check`, then ac at tt); copies of run folders of `signoff sim signoff/ota_layout.toml` whose netlists had the resistors of VDD, VSS and TAIL shorted by a script, run with `ngspice -b`, up to six at once | cfb559e and uncommitted changes |

Runs before R4 other than T were started under `taskset -c 4-7`, and every ngspice run
used one thread. The Python that drove Z2, O1, O2 and V, the decks of F, U0 and E0, and the
edited netlists and configurations of E1 to E6 and T2 are not committed. Run B5 was made
while the halved-diode case still carried its mark as a listed miss, which it passed.
The design of 8b87538 and of 23d1583 is the same: the commits between them change tests,
the op bench's prints, the probe and the idle current's hand value in `sizes.toml`. Later
commits change the CACE swing testbench's start (659a23d), the datasheet script and the
power-up bench's reading of the supply current (5835cfd), which moves `idd_ua` and no
figure of a row. The
gm/ID tables already in `build/gmid` were used as they were and not measured again.
`make netlist` had nothing to rebuild, because the export was newer than the schematic
and matched `sizes.toml`. The op table comes from O1, not from the prints of the op tests
in B1.
