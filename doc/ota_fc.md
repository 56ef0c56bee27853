# Folded-cascode OTA

The OTA is a fully differential folded cascode with continuous-time common-mode feedback,
the core of the capacitive-feedback preamplifier. Its devices are sized by
`design/ota_fc/size.py` from the gm/ID tables that `make gmid` measures, and the sizes are
in `design/ota_fc/sizes.toml`. The schematic `xschem/ota_fc.sch` is drawn from those sizes
by `design/ota_fc/schematic.py`, and `make netlist` exports it as the LVS reference
`build/xschem/ota_fc.spice`. The figures of the sizing script are predictions from the
tables (run Z1 below). The operating point and the start-up come from ngspice on the
export (runs O1 and S1).

![The OTA schematic](ota_fc.svg)

The picture is xschem's `--svg` export of `xschem/ota_fc.sch` (`make picture`, which writes
`build/xschem/ota_fc.svg`; this copy was made by it at e5aef81).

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
source TAIL, fed by the tail MTAIL. The pair folds into the nodes FP and FN, which the
sinks MSINKP and MSINKN pull down with 3.5 uA each. The nfet cascodes MCASP and MCASN
carry the difference, 1 uA, up to OUTN and OUTP, where it meets the top sources MTOPP and
MTOPN through their cascodes MTCP and MTCN. INP drives FP, so a rise at INP lowers OUTN and
raises OUTP.

The common mode is sensed by two split-source pairs of `nfet_01v8_lvt`. MS1A has its gate
on SENSEP and MS1B on VCM, and MS2A and MS2B do the same for SENSEN. Every half has a
half tail of its own (MHT1A to MHT2B, one sink unit each), and the sources of each pair
are joined by 0.8 Mohm (RCMFB1, RCMFB2, eight 13.6 um segments of `res_xhigh_po` each, as
in the sweep's `res_xhigh_cmfb`). The VCM-side drains meet on the node CMFB, which drives
the gates of the top sources. Its load is the diode MDIO and, in parallel, the fixed source
MFIX, which carries most of the sense current. The output-side drains see an exact copy of
that load (MDIOO with MFIXO on node CMO), so both drains of a pair sit at one voltage. A
top source has 17 fingers against the diode's 3, which raises the DC gain of the
common-mode loop that many times at no cost in supply current.

The bias is made from IREF. MREF with its cascode MREFC is a wide-swing reference whose
drain, the IREF pin, drives every sink unit of the cell. The sink units MBPN and MBCN,
with their cascodes MBPK and MBCK, feed the diodes that set VBP (MBPD) and VCP (MVCP), and
MBNP, a source unit on VBP, feeds the diode MVCN that sets VCN. The tail, the fixed sources
and MBNP are fingers of one `pfet_01v8` source at L = 8 um, so every copy is a ratio of
repeated fingers.

Every finger is an instance of its own, the gm/ID tables' unit device, drawn as one xschem
instance array for each device (MTAIL[1:150] and so on). In the kit's models a finger of a
multi-finger instance does not carry what a lone finger of the same width carries: at
L = 8 um and VSG = 1.0 V, `pfet_01v8` with W = 2 um and nf = 1 gives 26.3 nA, and
W = 30 um with nf = 15 gives 19.3 nA a finger, while W = 4 um with nf = 2 stops with
"Vsat at current temperature is not positive" (one-off `ngspice -b` operating points of a
diode-connected device at tt, 27 C with the kit's combined library, at e5aef81; the decks
are not committed). No instance is wider than 5 um, well inside
the 100 um that finding 18 of the design review allows.

In these models `pfet_01v8` has a threshold near 1.0 V at tt and 1.1 V at sf, -20 C (VT of
the gm/ID tables at L = 2 um, `Device.point` at e5aef81). The
tops and the CMFB diode therefore run in weak inversion at 31 nA/um, so that the node CMFB
stays high enough for the sensing devices at 1.6 V.

## Devices

W is the width of one finger, and every finger is one instance.

| Device | Role | Model | W (um) | Fingers | L (um) | Current at tt (uA) |
|---|---|---|---|---|---|---|
| MINP, MINN | input pair | `pfet_01v8_lvt` | 5 | 50 | 1 | 2.493 |
| MTAIL | tail | `pfet_01v8` | 2 | 150 | 8 | 4.986 |
| MSINKP, MSINKN | folding sinks | `nfet_01v8` | 2 | 21 | 20 | 3.502 |
| MCASP, MCASN | nfet cascodes | `nfet_01v8` | 2 | 4 | 1 | 1.009 |
| MTOPP, MTOPN | top sources | `pfet_01v8` | 2 | 17 | 1 | 1.009 |
| MTCP, MTCN | top cascodes | `pfet_01v8` | 2 | 5 | 1 | 1.009 |
| MS1A, MS1B, MS2A, MS2B | CMFB sensing | `nfet_01v8_lvt` | 5 | 30 | 0.5 | 0.510 |
| MHT1A, MHT1B, MHT2A, MHT2B | CMFB half tails | `nfet_01v8` | 2 | 3 | 20 | 0.510 |
| MDIO, MDIOO | CMFB diode and its copy | `pfet_01v8` | 2 | 3 | 1 | 0.188 |
| MFIX, MFIXO | fixed source and its copy | `pfet_01v8` | 2 | 25 | 8 | 0.833 |
| MREF | reference sink | `nfet_01v8` | 2 | 3 | 20 | 0.500 |
| MREFC | reference cascode | `nfet_01v8` | 2 | 2 | 1 | 0.500 |
| MBPN, MBCN | bias sinks | `nfet_01v8` | 2 | 3 | 20 | 0.500 |
| MBPK, MBCK | bias cascodes | `nfet_01v8` | 2 | 2 | 1 | 0.500 |
| MBPD | VBP diode | `pfet_01v8` | 2 | 15 | 8 | 0.500 |
| MVCP | VCP diode | `pfet_01v8` | 2 | 2 | 8 | 0.500 |
| MBNP | VCN feed | `pfet_01v8` | 2 | 23 | 8 | 0.767 |
| MVCN | VCN diode | `nfet_01v8` | 2 | 1 | 20 | 0.767 |
| RCMFB1, RCMFB2 | CMFB degeneration | `res_xhigh_po_0p35` | 0.35 | 8 segments of 13.6 um | | 800.8 kohm |

The script picks the fingers of the fixed sources and of the tops together, so that at tt,
1.8 V the diode's current copied into the tops is what the tops must carry. The half
tails copy IREF at a higher VDS than the reference (0.50 V against 0.20 V) and carry 2% more,
and the ratio of the tops to the diode would multiply that.

## Operating point

VDS less VDSsat (VSD less VSDsat for p devices) of every device at the four headroom
corners of the design review, and the drain currents at tt, 1.8 V, 27 C against the
sizing script's prediction (run O1). Every finger of a device has the same nets and size,
so its first one stands for all. The supply current holds the 0.5 uA of IREF, which the
bench draws from VDD.

| Device | sf, -20 C, 1.6 V | ss, -20 C, 1.6 V | ff, 85 C, 1.98 V | fs, 85 C, 1.98 V | Current at tt, 1.8 V | Predicted |
|---|---|---|---|---|---|---|
| MSINKP | 74 mV | 72 mV | 86 mV | 84 mV | 3.501 uA | 3.502 uA |
| MSINKN | 74 mV | 72 mV | 86 mV | 84 mV | 3.501 uA | 3.502 uA |
| MREF | 74 mV | 72 mV | 83 mV | 81 mV | 0.500 uA | 0.500 uA |
| MHT1A | 295 mV | 242 mV | 530 mV | 475 mV | 0.510 uA | 0.510 uA |
| MHT1B | 297 mV | 244 mV | 528 mV | 474 mV | 0.510 uA | 0.510 uA |
| MHT2A | 295 mV | 242 mV | 530 mV | 475 mV | 0.510 uA | 0.510 uA |
| MHT2B | 297 mV | 244 mV | 528 mV | 474 mV | 0.510 uA | 0.510 uA |
| MBPN | 73 mV | 71 mV | 86 mV | 84 mV | 0.500 uA | 0.500 uA |
| MBCN | 71 mV | 69 mV | 85 mV | 83 mV | 0.500 uA | 0.500 uA |
| MCASP | 574 mV | 574 mV | 704 mV | 704 mV | 1.008 uA | 1.009 uA |
| MCASN | 574 mV | 574 mV | 704 mV | 704 mV | 1.008 uA | 1.009 uA |
| MREFC | 421 mV | 469 mV | 317 mV | 365 mV | 0.500 uA | 0.500 uA |
| MBPK | 242 mV | 272 mV | 789 mV | 818 mV | 0.500 uA | 0.500 uA |
| MBCK | 111 mV | 140 mV | 620 mV | 648 mV | 0.500 uA | 0.500 uA |
| MTAIL | 179 mV | 233 mV | 796 mV | 855 mV | 4.985 uA | 4.986 uA |
| MBPD | 1069 mV | 1040 mV | 818 mV | 789 mV | 0.500 uA | 0.500 uA |
| MBNP | 761 mV | 712 mV | 1133 mV | 1083 mV | 0.767 uA | 0.767 uA |
| MFIX | 979 mV | 945 mV | 691 mV | 658 mV | 0.833 uA | 0.833 uA |
| MFIXO | 976 mV | 942 mV | 694 mV | 661 mV | 0.833 uA | 0.833 uA |
| MTOPP | 84 mV | 88 mV | 111 mV | 114 mV | 1.008 uA | 1.009 uA |
| MTOPN | 84 mV | 88 mV | 111 mV | 114 mV | 1.008 uA | 1.009 uA |
| MDIO | 997 mV | 963 mV | 711 mV | 679 mV | 0.186 uA | 0.188 uA |
| MDIOO | 995 mV | 961 mV | 714 mV | 681 mV | 0.188 uA | 0.188 uA |
| MTCP | 605 mV | 600 mV | 732 mV | 728 mV | 1.008 uA | 1.009 uA |
| MTCN | 605 mV | 600 mV | 732 mV | 728 mV | 1.008 uA | 1.009 uA |
| MINP | 1145 mV | 1090 mV | 827 mV | 766 mV | 2.492 uA | 2.493 uA |
| MINN | 1145 mV | 1090 mV | 827 mV | 766 mV | 2.492 uA | 2.493 uA |
| MS1A | 125 mV | 210 mV | 482 mV | 568 mV | 0.510 uA | 0.510 uA |
| MS1B | 120 mV | 205 mV | 487 mV | 573 mV | 0.510 uA | 0.510 uA |
| MS2A | 125 mV | 210 mV | 482 mV | 568 mV | 0.510 uA | 0.510 uA |
| MS2B | 120 mV | 205 mV | 487 mV | 573 mV | 0.510 uA | 0.510 uA |
| MVCN | 577 mV | 623 mV | 497 mV | 543 mV | 0.767 uA | 0.767 uA |
| MVCP | 1122 mV | 1093 mV | 896 mV | 866 mV | 0.500 uA | 0.500 uA |
| supply | 11.30 uA | 11.30 uA | 11.32 uA | 11.31 uA | 11.31 uA | 11.31 uA |

The least margin is 69.2 mV, MBCN at ss, -20 C, 1.6 V, against the 50 mV of finding 2.
Every drain current at tt is within 0.6% of the prediction, and the sizing script's
margins agree with these to 0.3 mV (MSINKP 71.7 mV predicted at ss, -20 C, 1.6 V, run Z2).

Node voltages from the sizing script, in V, outputs at VCM (run Z2):

| Corner | Supply | VCN | VBP | VCP | F | X | TAIL | S | CMFB |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.8 V | 0.794 | 0.786 | 0.635 | 0.198 | 1.646 | 1.214 | 0.505 | 0.897 |
| tt, 27 C | 1.6 V | 0.793 | 0.586 | 0.435 | 0.197 | 1.446 | 1.116 | 0.417 | 0.697 |
| sf, -20 C | 1.6 V | 0.773 | 0.464 | 0.332 | 0.175 | 1.468 | 1.355 | 0.398 | 0.555 |
| ss, -20 C | 1.6 V | 0.822 | 0.493 | 0.360 | 0.175 | 1.464 | 1.300 | 0.347 | 0.588 |
| ff, 85 C | 1.6 V | 0.763 | 0.698 | 0.528 | 0.222 | 1.426 | 0.915 | 0.498 | 0.826 |
| fs, 85 C | 1.6 V | 0.813 | 0.727 | 0.556 | 0.221 | 1.423 | 0.855 | 0.446 | 0.858 |

F and X are the folding node and the top source's drain of either half, and S is the
source of a VCM-side sensing device.

## Common-mode start-up

`benches/startup.sp` releases both outputs from one rail with `.ic` and follows the
output common mode for 20 us (run S1):

| Corner | From VDD | From VSS | Off VCM at 20 us |
|---|---|---|---|
| sf, -20 C, 1.6 V | 2.961 us | 0.533 us | -2.7 mV |
| ff, 85 C, 1.98 V | 3.325 us | 1.224 us | 2.8 mV |

The times are those after which the common mode stays within 50 mV of VCM. With the CMFB
diode at half its width the start from VSS at sf, -20 C, 1.6 V takes 1.271 us and ends
9.10 mV off, so the bench follows the common-mode loop (finding 1).

## Current budget

At tt, 1.8 V, 27 C (run Z1):

| Branch | Current |
|---|---|
| Input tail | 4.99 uA |
| Top sources, two branches | 2.02 uA |
| CMFB sensing pairs, four half tails | 2.04 uA |
| Bias generation (VBP, VCP and VCN branches) | 1.77 uA |
| Reference into IREF | 0.50 uA |
| Total | 11.31 uA, against the 12 uA row |

The op bench reads 11.31 uA at tt, 1.8 V (run O1).

## Noise budget

Input-referred from 200 Hz to 10 kHz at tt, 1.8 V, 27 C (run Z1). Each line is both
devices of a half-circuit pair, thermal and flicker noise integrated over the band and
referred to the input by the gm of one input device, 49.3 uS.

| Source | Noise | Of which thermal |
|---|---|---|
| Folding sinks | 4.59 uVrms | 3.64 uVrms |
| Top sources | 2.85 uVrms | 1.11 uVrms |
| Input pair | 2.66 uVrms | 1.81 uVrms |
| Input attenuation (519 fF of gate on 20 pF) | x 1.036 | |
| Total | 6.24 uVrms, against the 7.0 uVrms row | |

The worst of the fifteen corner and supply points is 6.90 uVrms at fs, 85 C, 1.6 V, and
the cold points are lowest (5.72 uVrms at sf, -20 C, 1.98 V, run Z2). The sinks lead
because the kit's `nfet_01v8` has a thermal noise factor of about 2 at L = 20 um, against
about 0.55 for the input pair (the tables' drain noise over 4kT gm). The cascodes, the
CMFB and the bias are left out. The cascodes' noise is divided by the gain of their source
degeneration, and the CMFB and the bias act on both halves alike, so they reach the
common mode and not the differential output.

With 11.31 uA the noise efficiency factor is 8.17 at tt, 1.8 V, 27 C (run Z1), from
NEF = v_n sqrt(2 I / (pi U_T 4kT BW)) with BW = 9.8 kHz.

## Speed and the common-mode loop

The input pair's gm of 49.3 uS into 2 pF gives a GBW of 3.92 MHz (run Z1).

Each sensing pair moves 0.93 uS of current into the diode for each volt of output common
mode, and the diode's current is copied into each top source by gm_top / gm_diode = 5.37.
The loop therefore has 10.01 uA/V and a unity-gain frequency near 0.80 MHz into 2 pF. The
node CMFB holds 264 fF, so the diode's own pole sits near 1.96 MHz. These two poles alone
leave about 68 degrees of phase margin, and the sensing pair's source nodes and the
folding node add more poles that the script does not count (run Z1). `tests/test_size.py`
holds the loop gain within 5% to a hand calculation, 2 Gm times the ratio of the top's
current to the diode's with Gm = gm / (2 + (gm + gmb) R). It prints 10.006 uA/V from the
script against 10.009 uA/V by hand, with Gm = 930.8 nS (run Z3).

## Headroom in the sizing script

The script asserts every headroom row of the architecture from the tables. A device row
holds 50 mV above VDSsat, VSD for p devices, with VDSsat as the model reports it. The
output range holds between 0.3 and 1.3 V at 1.6 V, from the folding node plus the nfet
cascode's VDSsat up to the top cascode's source less its VDSsat. The least margin of each
row is (run Z1):

| Row | Device at node | Corner | Supply | Margin over the limit |
|---|---|---|---|---|
| output range, low end | MCASP at OUT | ff, 85 C | 1.6 V | 12.0 mV |
| half tail at OUT = VCM - 0.25 V - 50 mV | MHT1A at S1A | tt, 27 C | 1.6 V | 18.7 mV |
| input pair and sinks | MSINKP at F | fs, 85 C | 1.98 V | 33.5 mV |
| output range, high end | MTCP at OUT | fs, 85 C | 1.6 V | 39.8 mV |

The half-tail row solves the split pair large-signal, with its gate at 0.50 V, the other
gate at VCM and the resistor current between the sources.

## Output common mode

The script asserts that the output common mode stays within 50 mV of VCM at the worst
systematic top-current error. That error is the corner's own one, from every copy at its
real VDS and the fixed source's error times the ratio, plus the 10% sink-bias copy of
review row 8 (0.35 uA), both in one sense. The resistor is taken at the corner's res
setting, high at ss and low at ff. The worst is 42.4 mV at ss, -20 C, 1.98 V (run Z1).

## Runs

| Run | Command | Commit |
|---|---|---|
| Z1 | `make gmid`, then `.venv/bin/python design/ota_fc/size.py --check` | e5aef81 |
| Z2 | `size.operate` and `size.noise_budget` at each corner and supply, called from Python on the design of Z1 | e5aef81 |
| Z3 | `.venv/bin/python -m pytest -s tests/test_size.py -k cm_loop` | e5aef81 |
| O1 | `make netlist`, then `benches/op.sp` at each corner through `simulate` of `tests/test_ota_schematic.py` (`make ota-benches` prints the least margins) | e5aef81 |
| S1 | `make ota-benches` (`tests/test_ota_schematic.py`, the start-up tests) | e5aef81 |
| T | `taskset -c 0,1 make -j2 gmid` from empty, 125 s on two cores | 65b461a |
