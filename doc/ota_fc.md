# Folded-cascode OTA

The OTA is a fully differential folded cascode with continuous-time common-mode feedback,
the core of the capacitive-feedback preamplifier. Its devices are sized by
`design/ota_fc/size.py` from the gm/ID tables that `make gmid` measures, and the sizes are
in `design/ota_fc/sizes.toml`. The schematic `xschem/ota_fc.sch` is drawn from those sizes
by `design/ota_fc/schematic.py`, and `make netlist` exports it as the LVS reference
`build/xschem/ota_fc.spice`. The figures of the sizing script are predictions from the
tables (runs Z1 to Z3 below). The operating point and the start-up come from ngspice on the
export (runs O1 and S1).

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
MTOPP and MTOPN through their cascodes MTCP and MTCN (currents at tt, 1.8 V, 27 C, run Z1).
INP drives FP, so a rise at INP lowers OUTN and raises OUTP.

The common mode is sensed by two split-source pairs of `nfet_01v8_lvt`. MS1A has its gate
on SENSEP and MS1B on VCM, and MS2A and MS2B do the same for SENSEN. Every half has a
half tail of its own (MHT1A to MHT2B, one sink unit each), and the sources of each pair
are joined by 0.8 Mohm (RCMFB1, RCMFB2, eight 13.6 um segments of `res_xhigh_po` each, as
in the sweep's `res_xhigh_cmfb`). The VCM-side drains meet on the node CMFB, which drives
the gates of the top sources. Its load is the diode MDIO and, in parallel, the fixed source
MFIX, which carries most of the sense current. The output-side drains see an exact copy of
that load (MDIOO with MFIXO on node CMO), so both drains of a pair sit at one voltage. A
top source has 11 fingers against the diode's 2. We get about five times the DC gain of
the common-mode loop from that ratio (gm_top / gm_diode = 5.13, run Z1) at no cost in
supply current.

The bias is made from IREF. MREF with its cascode MREFC is a wide-swing reference whose
drain, the IREF pin, drives every sink unit of the cell. The sink units MBPN and MBCN,
with their cascodes MBPK and MBCK, feed the diodes that set VBP (MBPD) and VCP (MVCP), and
MBNP, a source on VBP, feeds the diode MVCN that sets VCN. The tail, the fixed sources,
MBPD and MBNP are fingers of one `pfet_01v8` source at L = 8 um, four fingers to a source
unit, so every copy is a ratio of repeated fingers. MBNP has 22 fingers, which is not a
whole number of units, because it is sized for the 0.70 uA of the VCN diode by the finger.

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
sizing script's at tt, 1.8 V, 27 C (run Z1).

| Device | Role | Model | W (um) | Fingers | L (um) | Current at tt (uA) |
|---|---|---|---|---|---|---|
| MINP, MINN | input pair | `pfet_01v8_lvt` | 5 | 55 | 1 | 2.742 |
| MTAIL | tail | `pfet_01v8` | 2 | 176 | 8 | 5.484 |
| MSINKP, MSINKN | folding sinks | `nfet_01v8` | 2 | 21 | 20 | 3.515 |
| MCASP, MCASN | nfet cascodes | `nfet_01v8` | 2 | 4 | 1 | 0.773 |
| MTOPP, MTOPN | top sources | `pfet_01v8` | 2 | 11 | 1 | 0.773 |
| MTCP, MTCN | top cascodes | `pfet_01v8` | 2 | 7 | 1 | 0.773 |
| MS1A, MS1B, MS2A, MS2B | CMFB sensing | `nfet_01v8_lvt` | 5 | 30 | 0.5 | 0.513 |
| MHT1A, MHT1B, MHT2A, MHT2B | CMFB half tails | `nfet_01v8` | 2 | 3 | 20 | 0.513 |
| MDIO, MDIOO | CMFB diode and its copy | `pfet_01v8` | 2 | 2 | 1 | 0.151 |
| MFIX, MFIXO | fixed source and its copy | `pfet_01v8` | 2 | 28 | 8 | 0.875 |
| MREF | reference sink | `nfet_01v8` | 2 | 3 | 20 | 0.500 |
| MREFC | reference cascode | `nfet_01v8` | 2 | 2 | 1 | 0.500 |
| MBPN, MBCN | bias sinks | `nfet_01v8` | 2 | 3 | 20 | 0.500 |
| MBPK, MBCK | bias cascodes | `nfet_01v8` | 2 | 2 | 1 | 0.500 |
| MBPD | VBP diode | `pfet_01v8` | 2 | 16 | 8 | 0.500 |
| MVCP | VCP diode | `pfet_01v8` | 2 | 2 | 8 | 0.500 |
| MBNP | VCN feed | `pfet_01v8` | 2 | 22 | 8 | 0.688 |
| MVCN | VCN diode | `nfet_01v8` | 2 | 1 | 20 | 0.688 |
| RCMFB1, RCMFB2 | CMFB degeneration | `res_xhigh_po_0p35` | 0.35 | 8 segments of 13.6 um | | 800.8 kohm |

The script picks the fingers of the fixed sources and of the tops together, so that at tt,
1.8 V the diode's current copied into the tops is what the tops must carry. The target
ratio of 6 would give each top 12 fingers, and the balance settles on 11, with 28 in each
fixed source. The half tails copy IREF at a higher VDS than the reference (0.51 V against
0.19 V) and carry 2.5% more (run Z1), and the ratio of the tops to the diode would
multiply that.

## Operating point

VDS less VDSsat (VSD less VSDsat for p devices) of every device at the four headroom
corners of the design review, and the drain currents at tt, 1.8 V, 27 C against the
sizing script's prediction (run O1, predictions from run Z1). Every finger of a device
has the same nets and size, so its first one stands for all. The supply current holds
the 0.5 uA of IREF, which the bench draws from VDD.

| Device | sf, -20 C, 1.6 V | ss, -20 C, 1.6 V | ff, 85 C, 1.98 V | fs, 85 C, 1.98 V | Current at tt, 1.8 V | Predicted |
|---|---|---|---|---|---|---|
| MSINKP | 73 mV | 70 mV | 84 mV | 82 mV | 3.510 uA | 3.515 uA |
| MSINKN | 73 mV | 70 mV | 84 mV | 82 mV | 3.510 uA | 3.515 uA |
| MREF | 64 mV | 61 mV | 70 mV | 68 mV | 0.500 uA | 0.500 uA |
| MHT1A | 295 mV | 242 mV | 530 mV | 476 mV | 0.511 uA | 0.513 uA |
| MHT1B | 297 mV | 244 mV | 528 mV | 473 mV | 0.511 uA | 0.513 uA |
| MHT2A | 295 mV | 242 mV | 530 mV | 476 mV | 0.511 uA | 0.513 uA |
| MHT2B | 297 mV | 244 mV | 528 mV | 473 mV | 0.511 uA | 0.513 uA |
| MBPN | 62 mV | 60 mV | 73 mV | 71 mV | 0.500 uA | 0.500 uA |
| MBCN | 61 mV | 59 mV | 72 mV | 70 mV | 0.500 uA | 0.500 uA |
| MCASP | 579 mV | 579 mV | 709 mV | 709 mV | 0.768 uA | 0.773 uA |
| MCASN | 579 mV | 579 mV | 709 mV | 709 mV | 0.768 uA | 0.773 uA |
| MREFC | 432 mV | 480 mV | 330 mV | 378 mV | 0.500 uA | 0.500 uA |
| MBPK | 256 mV | 285 mV | 806 mV | 836 mV | 0.500 uA | 0.500 uA |
| MBCK | 121 mV | 150 mV | 633 mV | 661 mV | 0.500 uA | 0.500 uA |
| MTAIL | 181 mV | 235 mV | 798 mV | 857 mV | 5.484 uA | 5.484 uA |
| MBPD | 1067 mV | 1038 mV | 816 mV | 786 mV | 0.500 uA | 0.500 uA |
| MBNP | 775 mV | 726 mV | 1150 mV | 1100 mV | 0.688 uA | 0.688 uA |
| MFIX | 988 mV | 955 mV | 702 mV | 669 mV | 0.875 uA | 0.875 uA |
| MFIXO | 986 mV | 952 mV | 708 mV | 674 mV | 0.875 uA | 0.875 uA |
| MTOPP | 106 mV | 110 mV | 142 mV | 145 mV | 0.768 uA | 0.773 uA |
| MTOPN | 106 mV | 110 mV | 142 mV | 145 mV | 0.768 uA | 0.773 uA |
| MDIO | 1003 mV | 970 mV | 720 mV | 687 mV | 0.146 uA | 0.151 uA |
| MDIOO | 1002 mV | 968 mV | 725 mV | 691 mV | 0.151 uA | 0.151 uA |
| MTCP | 590 mV | 586 mV | 709 mV | 705 mV | 0.768 uA | 0.773 uA |
| MTCN | 590 mV | 586 mV | 709 mV | 705 mV | 0.768 uA | 0.773 uA |
| MINP | 1146 mV | 1092 mV | 828 mV | 768 mV | 2.742 uA | 2.742 uA |
| MINN | 1146 mV | 1092 mV | 828 mV | 768 mV | 2.742 uA | 2.742 uA |
| MS1A | 115 mV | 201 mV | 469 mV | 555 mV | 0.513 uA | 0.513 uA |
| MS1B | 112 mV | 197 mV | 478 mV | 563 mV | 0.510 uA | 0.513 uA |
| MS2A | 115 mV | 201 mV | 469 mV | 555 mV | 0.513 uA | 0.513 uA |
| MS2B | 112 mV | 197 mV | 478 mV | 563 mV | 0.510 uA | 0.513 uA |
| MVCN | 574 mV | 620 mV | 494 mV | 540 mV | 0.688 uA | 0.688 uA |
| MVCP | 1122 mV | 1093 mV | 896 mV | 866 mV | 0.500 uA | 0.500 uA |
| supply | 11.25 uA | 11.24 uA | 11.26 uA | 11.26 uA | 11.25 uA | 11.27 uA |

The least margin is 58.7 mV, MBCN at ss, -20 C, 1.6 V, against the 50 mV of finding 2.
At the hot corners MREF has the least, 68.1 mV at fs, 85 C, 1.98 V. The reference and the
two bias sinks sit 9 to 14 mV below the folding sinks at every corner, because their
cascodes carry more current a finger (0.25 against 0.19 uA) and take more of VCN. Note
that the sizing script's headroom rows do not include MREF, MBPN and MBCN, so this bench is
what checks the least margin of the cell.

Every drain current at tt is within 0.7% of the prediction except that of MDIO, which is
3.4% low (0.146 against 0.151 uA). The diode carries what is left of the two VCM-side
sense currents after the fixed source takes its 0.875 uA, so the 0.5% by which MS1B and
MS2B fall short of the prediction shows up about seven times larger in the diode.

The sizing script's own margins agree with the bench to 0.4 mV at the four corners (MREF
61.2 mV predicted at ss, -20 C, 1.6 V, run Z2), except for MCASP, MTCP and MS1A, which
differ by up to 5.3 mV. Their drains are on the outputs or on CMO. The script places the
outputs exactly at VCM, while in ngspice the output common mode settles up to 3.8 mV from
VCM (run S1).

Node voltages from the sizing script, in V, outputs at VCM (run Z2):

| Corner | Supply | VCN | VBP | VCP | F | X | TAIL | S | CMFB |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.8 V | 0.779 | 0.790 | 0.635 | 0.195 | 1.618 | 1.214 | 0.505 | 0.887 |
| tt, 27 C | 1.6 V | 0.779 | 0.590 | 0.435 | 0.195 | 1.418 | 1.116 | 0.416 | 0.687 |
| sf, -20 C | 1.6 V | 0.760 | 0.468 | 0.332 | 0.174 | 1.444 | 1.355 | 0.398 | 0.547 |
| ss, -20 C | 1.6 V | 0.809 | 0.496 | 0.360 | 0.173 | 1.439 | 1.300 | 0.347 | 0.580 |
| ff, 85 C | 1.6 V | 0.747 | 0.703 | 0.528 | 0.220 | 1.394 | 0.914 | 0.498 | 0.816 |
| fs, 85 C | 1.6 V | 0.797 | 0.731 | 0.556 | 0.219 | 1.391 | 0.855 | 0.446 | 0.848 |

F and X are the folding node and the top source's drain of either half, and S is the
source of a VCM-side sensing device.

## Common-mode start-up

`benches/startup.sp` releases both outputs from one rail with `.ic` and follows the
output common mode for 20 us (run S1):

| Corner | Start | Within 50 mV of VCM after | Off VCM at 20 us |
|---|---|---|---|
| sf, -20 C, 1.6 V | VDD | 3.598 us | -1.49 mV |
| sf, -20 C, 1.6 V | VSS | 0.522 us | -1.44 mV |
| ff, 85 C, 1.98 V | VDD | 4.139 us | 3.78 mV |
| ff, 85 C, 1.98 V | VSS | 1.250 us | 3.81 mV |

The times are those after which the common mode stays within 50 mV of VCM. With the CMFB
diode at half its width the start from VSS at sf, -20 C, 1.6 V takes 1.344 us instead of
0.522 us and ends 8.32 mV off, so the bench follows the common-mode loop (finding 1).

## Current budget

At tt, 1.8 V, 27 C (run Z1):

| Branch | Current |
|---|---|
| Input tail | 5.48 uA |
| Top sources, two branches | 1.55 uA |
| CMFB sensing pairs, four half tails | 2.05 uA |
| Bias generation (VBP, VCP and VCN branches) | 1.69 uA |
| Reference into IREF | 0.50 uA |
| Total | 11.27 uA, against the 12 uA row |

The op bench reads 11.25 uA at tt, 1.8 V (run O1).

## Noise budget

Input-referred from 200 Hz to 10 kHz at tt, 1.8 V, 27 C (run Z1). Each line is both
devices of a half-circuit pair, thermal and flicker noise integrated over the band and
referred to the input by the gm of one input device, 54.2 uS.

| Source | Noise | Of which thermal |
|---|---|---|
| Folding sinks | 4.17 uVrms | 3.32 uVrms |
| Input pair | 2.54 uVrms | 1.72 uVrms |
| Top sources | 2.42 uVrms | 0.90 uVrms |
| Input attenuation (571 fF of gate on 20 pF) | x 1.039 | |
| Total | 5.66 uVrms, against the 7.0 uVrms row | |

The worst of the fifteen corner and supply points is 6.27 uVrms at fs, 85 C, 1.6 V, and
the cold points are lowest (5.18 uVrms at sf, -20 C, 1.98 V, run Z2). The sinks lead
because the kit's `nfet_01v8` has a thermal noise factor of about 2 at L = 20 um, against
about 0.5 for the input pair (the tables' drain noise over 4kT gm at tt, 1.8 V, run Z2).
The cascodes, the CMFB and the bias are left out. The cascodes' noise is divided by the
gain of their source degeneration, and the CMFB and the bias act on both halves alike, so
they reach the common mode and not the differential output.

With 11.27 uA the noise efficiency factor is 7.40 at tt, 1.8 V, 27 C (run Z1), from
NEF = v_n sqrt(2 I / (pi U_T 4kT BW)) with BW = 9.8 kHz.

## Speed and the common-mode loop

The input pair's gm of 54.2 uS into 2 pF gives a GBW of 4.31 MHz (run Z1). The `ac`
bench reads a product \|A\| f of 3.695 MHz and a 0 dB crossing of 3.239 MHz at tt, 1.8 V
(run B1). The product puts about 2.33 pF on each output, the load and the drains and
gates that sit there, and the crossing falls below it for the reason given under the
checks below.

Each sensing pair moves 0.93 uS of current into the diode for each volt of output common
mode, and the diode's current is copied into each top source by gm_top / gm_diode = 5.13.
The loop therefore has 9.56 uA/V and a unity-gain frequency near 0.76 MHz into 2 pF. The
node CMFB holds 175 fF, so the diode's own pole sits near 2.32 MHz. These two poles alone
leave about 72 degrees of phase margin, and the sensing pair's source nodes and the
folding node add more poles that the script does not count (run Z1). `tests/test_size.py`
holds the loop gain within 5% to a hand calculation, 2 Gm times the ratio of the top's
current to the diode's with Gm = gm / (2 + (gm + gmb) R). It prints 9.562 uA/V from the
script against 9.561 uA/V by hand, with Gm = 931.5 nS and a current ratio of 5.132 (run Z3).

## Headroom in the sizing script

The script asserts every headroom row of the architecture from the tables. A device row
holds 50 mV above VDSsat, VSD for p devices, with VDSsat as the model reports it. The
output range holds between 0.3 and 1.3 V at 1.6 V, from the folding node plus the nfet
cascode's VDSsat up to the top cascode's source less its VDSsat. The least margin of each
row is (run Z1):

| Row | Device at node | Corner | Supply | Margin over the limit |
|---|---|---|---|---|
| output range, low end | MCASP at OUT | ff, 85 C | 1.6 V | 16.7 mV |
| half tail at OUT 0.50 V | MHT1A at S1A | tt, 27 C | 1.6 V | 18.1 mV |
| output range, high end | MTCP at OUT | fs, 85 C | 1.6 V | 18.8 mV |
| input pair and sinks | MSINKP at F | fs, 85 C | 1.98 V | 31.6 mV |
| CMFB at VCM | MS1B at CMFB | sf, -20 C | 1.6 V | 62.2 mV |
| tail | MTAIL at TAIL | sf, -20 C | 1.6 V | 130.3 mV |

The half-tail row puts one output at 0.50 V, which is VCM at 1.6 V less 0.25 V of swing
and less the 50 mV of the common-mode limit. The script solves the split pair
large-signal there, with the other gate at VCM and the resistor current between the
sources.

## Output common mode

The script asserts that the output common mode stays within 50 mV of VCM at the worst
systematic top-current error. That error is the corner's own one, from every copy at its
real VDS and the fixed source's error times the ratio, plus the 10% sink-bias copy of
review row 8 (0.35 uA), both in one sense. The resistor is taken at the corner's res
setting, high at ss and low at ff. The worst is 46.1 mV at ss, -20 C, 1.98 V, which
leaves 3.9 mV to the limit (run Z1).

## Sign-off on the schematic

`signoff run signoff/ota.toml` holds the xschem simulation netlist to binding rows 1 to 5
of the specification at every point of its corners, -20, 27 and 85 C and 1.6, 1.8 and
1.98 V (45 points, the supply row at tt, 1.8 V only), and row 6 at tt, 1.6 V over 40
mismatch samples. The benches are described in the README. Every `/schematic` item
passes. The rows themselves stay open until the layout exists, and the verdict is
SIGNOFF OPEN (run R4):

| Row | Limit | Worst | At | Range over the points |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 72.04 dB | fs, -20 C, 1.6 V | 72.04 to 74.95 dB |
| gbw | at least 1 MHz | 2.829 MHz | fs, 85 C, 1.6 V | 2.829 to 3.408 MHz |
| pm_dm | at least 50 deg | 60.41 deg | ss, -20 C, 1.6 V | 60.41 to 63.44 deg |
| pm_cm | at least 50 deg | 52.47 deg | ff, 85 C, 1.98 V | 52.47 to 63.70 deg |
| noise | at most 7.0 uVrms | 6.472 uVrms | fs, 85 C, 1.6 V | 5.356 to 6.472 uVrms |
| supply_current | at most 12 uA | 11.253 uA | tt, 27 C, 1.8 V | |
| mc_yield | at least 0.95 | 1.0 | tt, 27 C, 1.6 V, 40 samples | |

The thinnest row is the common-mode phase margin, 2.5 degrees over its limit at the fast
hot corner, and then the noise, 7.5% under its limit at fs, 85 C, 1.6 V.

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

The fault `tail_shrunk` draws the tail at an eighth of its width. It is caught by
`spec:gbw/schematic` with 0.486 MHz at fs, 85 C, 1.6 V on the LVS export, and all 45
points fall between 0.486 and 0.644 MHz, so the run gives a figure everywhere and is
never voided (run R1). On the simulation netlist it is caught as well (run R4), with
0 MHz at fs, 27 C, 1.98 V, where the starved copy settles with its outputs near ground
(output CM 984 mV low, gain -16.7 dB), and 0.484 to 0.642 MHz at the other points.
The output CM of that copy sits 258 mV low at tt, 1.8 V, where its GBW is 0.566 MHz and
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
netlist (run B4; run B1 gave the figures in brackets on the LVS export):

| Check | Bench figure | Second figure | Tolerance |
|---|---|---|---|
| GBW, 0 dB crossing against \|A\| f at 20 dB | 3.146 MHz (3.239) | 3.681 MHz (3.695) | 15% |
| CM unity-gain frequency against 2 g0 (gm_top / G_CMFB) / (2 pi 2 pF) | 0.587 MHz (0.623) | 0.816 MHz (0.816) | 30% |
| CM step overshoot against the two-pole overshoot of `pm_cm` | 12.43% (7.04%) | 11.69% at 56.71 deg (6.98% at 62.13 deg) | 3 points |
| noise against the budget of `size.py` | 5.825 uVrms (5.826) | 5.660 uVrms | 20% |
| `pm_cm` with the CMFB diode at half its width | 56.71 deg (62.13) | 54.82 deg (60.43) | must move |

Every CACE figure is a second simulation too, with testbenches of its own, and agrees
with its bench within 0.03% or 0.01 dB and degree (run X1, README).

The crossing sits 14.5% below the product because the gain has 33 degrees of phase
beyond 90 at the crossing, about what one second pole at 1.54 GBW would give (1.7 GBW
on the LVS export), so the condition of the plan that the second pole be above 3 GBW
does not hold, and the 15% test has 0.5% of room left. The folding node's pole is
the likely one. The differential loop still has 62.7 degrees at its worst, because in
unity-gain feedback the outputs also carry the input pair's gates. The hand value of the
CM unity-gain frequency counts 2 pF only, while the measured one sees about 2.6 pF on
each output (the sensing gates and the cascode drains), which explains most of the 28% (24% on the LVS export, 2 points under the test's 30%).
On the simulation netlist the halved copy settled from the outputs alone on a false
point, with the CMFB node at -0.74 V and both outputs at VDD, so that test starts the
inner nets from the operating point of tt, 1.8 V.
With the diode at half its width `pm_cm` moves 1.9 degrees and the CM unity-gain
frequency 3.2%, while `pm_dm` moves 0.002 degrees (1.7 degrees, 3.7% and 0.001 degrees
on the LVS export). The diode runs in weak inversion and
its current is fixed by the sense current less the fixed source's, so its gm hardly
changes, and the move is smaller than the 2 degrees first asked of it. That case stays
in the tests as a listed miss.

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

All 40 samples pass, a yield of 1.0 against the 0.95 of row 6 (run R4, read from its 40
run logs, with the population sigma over them; the gain at balance is from run R3 on the
LVS export):

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| offset | -2.09 mV | 2.31 mV | 1.05 mV |
| output CM error | -8.24 mV | 7.31 mV | 4.25 mV |
| swing | 1.440 Vpp | 1.760 Vpp | 0.084 Vpp |
| output CM at the high end | 41.5 mV | 49.9 mV | 2.53 mV |
| output CM at the low end | 34.3 mV | 50.0 mV | 2.95 mV |
| gain at balance | 72.88 dB | 73.57 dB | 0.16 dB |

The junction geometry of the simulation netlist moved none of these by more than a
rounding digit, because they are DC figures.

Every sample's swing ends on the common mode, not on the gain. The split sensing pairs
keep the CMFB's gain only so far from balance, and about 0.39 V from VCM on each output
the output CM is 50 mV off. The output stage itself has more room. At tt, 1.6 V the
cascodes MCASP and MTCP sit 0.551 V and 0.556 V above their VDSsat with the outputs at
VCM, which would allow about 2.2 Vpp (run B3). So the test that holds the
swing to the op point's range within 0.1 V fails (1.56 against 2.20 Vpp), and it stays a
listed miss. The swing measure itself is held by the stand-in, where a CM term cmq vod^2
ends it just inside and just past 1.0 Vpp (1.040 and 0.960 Vpp), an offset of 4.9 and
5.1 mV and a CM error of 49 and 51 mV flip `pass`, and a linear CM term ends the two
sides at 0.40 and 0.90 V in either order. The copy of `tests/faults/cmfb_cut.patch`,
whose first sensing pair loses its resistor, swings 0.24 Vpp with one output pinned (the
CM is -46 and +46 mV at the two ends) and gives `pass` = 0.

The CMFB range report `doc/reports/cmfb_range.md` (`make cmfb-range`) loads the CMFB with
a 10% and a 20% sink-bias error and with the tail at W/2, W/4 and W/8.

## Stretch rows

The stretch rows gate nothing and are printed by every run (run R4):

| Row | Limit | Worst | At | Range |
|---|---|---|---|---|
| cmrr at 60 Hz | at least 80 dB | 91.77 dB | tt, 27 C, 1.8 V, sample 13 of 40 | 91.77 to 130.21 dB |
| psrr at 1 kHz | at least 70 dB | 84.84 dB | tt, 27 C, 1.8 V, sample 4 of 40 | 84.84 to 121.53 dB |
| thd at 1 kHz, 1 Vpp | at most 1.0% | 0.091% | sf, -20 C, 1.6 V | 0.015 to 0.091% |
| area | at most 50000 um2 | | | no layout yet |

`benches/rejection.sp` solves a differential drive, a common-mode drive and a ripple on
VDD one after another in the open loop of the `ac` bench, and the rejections are the
differential gain over each conversion gain. Without mismatch the conversion gains are
near 0, so they are floored at 1e-12 and a matched circuit reads about 300 dB. The
`thd` bench scales its drive by the closed-loop gain at 1 kHz, about 97 rather than 100,
so the outputs carry 1 Vpp, and takes ngspice's `fourier` over the last of two periods.
At tt, 27 C, 1.6 V its 0.01694% agrees with an FFT in numpy of the same waveform to 0.1%
(`tests/test_ota_rejection.py`, run B4; 0.0170% in run B2 on the LVS export).

## Bode, loop gains and noise

The figures are drawn by `scripts/ota_plots.py` (`make plots`) from the data that the
decks write in run R4, at tt, 27 C, 1.8 V and at each row's worst point (run P2). The
common-mode loop's phase dips to about -170 degrees near 3 MHz and recovers, a doublet
well past its crossing, where the loop gain is already 25 dB under 1.

![Open-loop gain and phase](ota_fc_bode.png)

![Differential and common-mode loop gains](ota_fc_loops.png)

![Input-referred noise density](ota_fc_noise.png)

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
| P2 | `make plots` on the run folders of R4 | ec276e1 |

Runs before R4 other than T were started under `taskset -c 4-7`, and every ngspice run
used one thread. The Python that drove Z2, O1 and V and the decks of F are not committed. The
gm/ID tables already in `build/gmid` were used as they were and not measured again.
`make netlist` had nothing to rebuild, because the export was newer than the schematic
and matched `sizes.toml`. The op table comes from O1, not from the prints of the op tests
in B1.
