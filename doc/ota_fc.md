# Folded-cascode OTA

The OTA is a fully differential folded cascode with continuous-time common-mode feedback,
the core of the capacitive-feedback preamplifier. Its devices are sized by
`design/ota_fc/size.py` from the gm/ID tables that `make gmid` measures, and the sizes are
in `design/ota_fc/sizes.toml`. Nothing here has been drawn or simulated as a circuit yet.
Every figure below is a prediction from the tables, printed by
`.venv/bin/python design/ota_fc/size.py` at 41d72ba with the tables of `make gmid` at the
same commit (run Z1 below), unless it names another run.

## Circuit

| Port | Net | Use |
|---|---|---|
| VDD, VSS | VDD, VSS | supplies |
| INP, INN | INP, INN | gates of the input pair |
| OUTP, OUTN | OUTP, OUTN | outputs, 2 pF each |
| SENSEP, SENSEN | SENSEP, SENSEN | gates of the CMFB sensing devices, tied to OUTP and OUTN outside the cell |
| VCM | VCM | gates of the CMFB reference devices |
| IREF | VBN | 0.5 uA into the drain of the reference cascode, whose drain sets VBN |

The input pair (MINP, MINN) is `pfet_01v8_lvt` at L = 1 um with its n-well on its common
source TAIL, fed by the tail MTAIL. The pair folds into the nodes FP and FN, which the
sinks MSINKP and MSINKN pull down with 3.5 uA each. The nfet cascodes MCASP and MCASN
carry the difference, 1 uA, up to OUTN and OUTP, where it meets the top sources MTOPP and
MTOPN through their cascodes MTCP and MTCN. INP drives FP, so a rise at INP lowers OUTN and
raises OUTP.

The common mode is sensed by two split-source pairs of `nfet_01v8_lvt`. MS1A has its gate
on SENSEP and MS1B on VCM, and MS2A and MS2B do the same for SENSEN. Every half has a
half tail of its own (MHT1A to MHT2B, one sink unit each), and the sources of each pair
are joined by 0.8 Mohm (RCMFB1, RCMFB2, the resistors of the sweep's `res_xhigh_cmfb`).
The VCM-side drains meet on the node CMFB, which drives the gates of the top sources. Its
load is the diode MDIO and, in parallel, the fixed source MFIX, which carries most of the
sense current. The output-side drains see an exact copy of that load (MDIOO with MFIXO on
node CMO), so both drains of a pair sit at one voltage. A top source has six times the
fingers of the diode, which raises the DC gain of the common-mode loop six times at no cost
in supply current.

The bias is made from IREF. MREF with its cascode MREFC is a wide-swing reference whose
VBN drives every sink unit of the cell. The sink units MBPN and MBCN, with their cascodes,
feed the diodes that set VBP (MBPD) and VCP (MVCP), and MBNP, a source unit on VBP, feeds
the diode MVCN that sets VCN. The tail, the fixed sources and MBNP are all units of one
`pfet_01v8` source at L = 8 um. A unit of the sink family or of the source family is the same
finger count everywhere, so every copy is a ratio of repeated units.

In these models `pfet_01v8` has a threshold near 1.0 V at tt and 1.1 V at sf, -20 C
(a direct operating point of W 2 L 2 um carries 1.01 uA at VSG 1.155 V). The tops and the
CMFB diode therefore run in weak inversion at 31 nA/um, so that the node CMFB stays high
enough for the sensing devices at 1.6 V.

## Devices

W is the width of one finger. A device of more than 100 um of gate is split into equal
instances (finding 18 of the design review).

| Device | Role | Model | W (um) | Fingers | Instances | L (um) | Current at tt (uA) |
|---|---|---|---|---|---|---|---|
| MINP, MINN | input pair | `pfet_01v8_lvt` | 5 | 50 | 5 of nf 10 | 1 | 2.493 |
| MTAIL | tail | `pfet_01v8` | 2 | 150 | 3 of nf 50 | 8 | 4.985 |
| MSINKP, MSINKN | folding sinks | `nfet_01v8` | 2 | 21 | 1 | 20 | 3.501 |
| MCASP, MCASN | nfet cascodes | `nfet_01v8` | 2 | 2 | 1 | 2 | 1.008 |
| MTOPP, MTOPN | top sources | `pfet_01v8` | 2 | 18 | 1 | 1 | 1.008 |
| MTCP, MTCN | top cascodes | `pfet_01v8` | 2 | 5 | 1 | 1 | 1.008 |
| MS1A, MS1B, MS2A, MS2B | CMFB sensing | `nfet_01v8_lvt` | 5 | 30 | 2 of nf 15 | 0.5 | 0.514 |
| MHT1A, MHT1B, MHT2A, MHT2B | CMFB half tails | `nfet_01v8` | 2 | 3 | 1 | 20 | 0.514 |
| MDIO, MDIOO | CMFB diode and its copy | `pfet_01v8` | 2 | 3 | 1 | 1 | 0.162 |
| MFIX, MFIXO | fixed source and its copy | `pfet_01v8` | 2 | 26 | 1 | 8 | 0.866 |
| MREF | reference sink | `nfet_01v8` | 2 | 3 | 1 | 20 | 0.500 |
| MREFC | reference cascode | `nfet_01v8` | 2 | 1 | 1 | 2 | 0.500 |
| MBPN, MBCN | bias sinks | `nfet_01v8` | 2 | 3 | 1 | 20 | 0.500 |
| MBPK, MBCK | bias cascodes | `nfet_01v8` | 2 | 1 | 1 | 2 | 0.500 |
| MBPD | VBP diode | `pfet_01v8` | 2 | 15 | 1 | 8 | 0.500 |
| MVCP | VCP diode | `pfet_01v8` | 2 | 2 | 1 | 8 | 0.500 |
| MBNP | VCN feed | `pfet_01v8` | 2 | 28 | 1 | 8 | 0.933 |
| MVCN | VCN diode | `nfet_01v8` | 2 | 1 | 1 | 20 | 0.933 |
| RCMFB1, RCMFB2 | CMFB degeneration | `res_xhigh_po_0p35` | 0.35 | 8 segments of 13.6 um | | | 800.8 kohm |

The fixed sources have 26 fingers rather than the 25 that five sixths of the nominal sense
current would ask for. The half tails copy VBN at a higher VDS than the reference (0.50 V against
0.18 V) and carry 2.8% more, and the ratio of six would multiply that into the tops, so the
script picks the fixed source that balances the loop at tt, 1.8 V.

## Operating point

Node voltages in V, outputs at VCM (run Z1):

| Corner | Supply | VBN | VCN | VBP | VCP | F | X | TAIL | S | CMFB |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.8 V | 0.650 | 0.821 | 0.786 | 0.635 | 0.178 | 1.646 | 1.214 | 0.505 | 0.900 |
| tt, 27 C | 1.6 V | 0.650 | 0.821 | 0.586 | 0.435 | 0.177 | 1.446 | 1.116 | 0.417 | 0.700 |
| sf, -20 C | 1.6 V | 0.645 | 0.797 | 0.464 | 0.332 | 0.155 | 1.468 | 1.354 | 0.398 | 0.558 |
| ss, -20 C | 1.6 V | 0.693 | 0.847 | 0.493 | 0.360 | 0.156 | 1.464 | 1.300 | 0.347 | 0.591 |
| ff, 85 C | 1.6 V | 0.604 | 0.794 | 0.698 | 0.528 | 0.202 | 1.426 | 0.914 | 0.498 | 0.829 |
| fs, 85 C | 1.6 V | 0.652 | 0.845 | 0.727 | 0.556 | 0.204 | 1.423 | 0.854 | 0.446 | 0.862 |

F and X are the folding node and the top source's drain of either half, and S is the
source of a VCM-side sensing device. The 1.6 V rows come from the same script
(`size.operate` at each corner, printed by a one-off call at 41d72ba, run Z2).

## Current budget

At tt, 1.8 V, 27 C (run Z1):

| Branch | Current |
|---|---|
| Input tail | 4.99 uA |
| Top sources, two branches | 2.02 uA |
| CMFB sensing pairs, four half tails | 2.06 uA |
| Bias generation (VBP, VCP and VCN branches) | 1.93 uA |
| Reference into IREF | 0.50 uA |
| Total | 11.49 uA, against the 12 uA row |

## Noise budget

Input-referred from 200 Hz to 10 kHz at tt, 1.8 V, 27 C (run Z1). Each line is both
devices of a half-circuit pair, thermal and flicker noise integrated over the band and
referred to the input by the gm of one input device, 49.3 uS.

| Source | Noise | Of which thermal |
|---|---|---|
| Folding sinks | 4.53 uVrms | 3.62 uVrms |
| Top sources | 2.80 uVrms | 1.11 uVrms |
| Input pair | 2.66 uVrms | 1.81 uVrms |
| Input attenuation (519 fF of gate on 20 pF) | x 1.036 | |
| Total | 6.17 uVrms, against the 7.0 uVrms row | |

The worst of the fifteen corner and supply points is 6.85 uVrms at fs, 85 C, 1.6 V, and
the cold points are lowest (5.65 uVrms at sf, -20 C, 1.98 V, run Z2). The sinks lead
because the kit's `nfet_01v8` has a thermal noise factor of about 2 at L = 20 um, against
about 0.55 for the input pair (the tables' drain noise over 4kT gm). The cascodes, the
CMFB and the bias are left out. The cascodes' noise is divided by the gain of their source
degeneration, and the CMFB and the bias act on both halves alike, so they reach the
common mode and not the differential output.

With 11.49 uA the noise efficiency factor is 8.14 at tt, 1.8 V, 27 C (run Z1), from
NEF = v_n sqrt(2 I / (pi U_T 4kT BW)) with BW = 9.8 kHz.

## Speed and the common-mode loop

The input pair's gm of 49.3 uS into 2 pF gives a GBW of 3.92 MHz (run Z1).

Each sensing pair moves 0.93 uS of current into the diode for each volt of output common
mode, and the diode's current is copied into each top source by gm_top / gm_diode = 6.22.
The loop therefore has 11.60 uA/V and a unity-gain frequency near 0.92 MHz into 2 pF. The
node CMFB holds 276 fF, so the diode's own pole sits near 1.77 MHz. These two poles alone
leave about 62 degrees of phase margin, and the sensing pair's source nodes and the
folding node add more poles that the script does not count (run Z1). `tests/test_size.py`
holds the loop gain to a hand calculation, 2 Gm times the finger ratio 18/3 with
Gm = gm / (2 + (gm + gmb) R), within 5%. It prints 11.600 uA/V from the script against
11.182 uA/V by hand, with Gm = 931.8 nS (run Z3). The two differ because the top source sits
at a lower VSD than the diode, so its gm is 6.22 times the diode's rather than 6.

## Headroom

The script asserts every headroom row of the architecture. A device row holds 50 mV above
VDSsat, VSD for p devices, with VDSsat as the model reports it. The output range holds
between 0.3 and 1.3 V at 1.6 V, from the folding node plus the nfet cascode's VDSsat up to
the top cascode's source less its VDSsat. The least margin of each row is (run Z1):

| Row | Device at node | Corner | Supply | Margin over the limit |
|---|---|---|---|---|
| output range, low end | MCASP at OUT | fs, 85 C | 1.6 V | 8.2 mV |
| input pair and sinks | MSINKP at F | fs, 85 C | 1.98 V | 15.5 mV |
| half tail at OUT = VCM - 0.25 V - 50 mV | MHT1A at S1A | tt, 27 C | 1.6 V | 18.0 mV |
| output range, high end | MTCP at OUT | fs, 85 C | 1.6 V | 39.8 mV |
| CMFB at VCM | MS1B at CMFB | sf, -20 C | 1.6 V | 72.9 mV |
| tail | MTAIL at TAIL | sf, -20 C | 1.6 V | 129.2 mV |

The half-tail row solves the split pair large-signal, with its gate at 0.50 V, the other
gate at VCM and the resistor current between the sources.

## Output common mode

The script asserts that the output common mode stays within 50 mV of VCM at the worst
systematic top-current error. That error is the corner's own one, from every copy at its
real VDS and the fixed source's error times the ratio, plus the 10% sink-bias copy of
review row 8 (0.35 uA), both in one sense. The resistor is taken at the corner's res
setting, high at ss and low at ff. The worst is 44.1 mV at ss, -20 C, 1.6 V. Every other
point is below 43 mV (run Z1).

## Runs

| Run | Command | Commit |
|---|---|---|
| Z1 | `make gmid`, then `.venv/bin/python design/ota_fc/size.py --check` | 41d72ba |
| Z2 | `size.operate` and `size.noise_budget` at each corner and supply, called from Python on the design of Z1 | 41d72ba |
| Z3 | `.venv/bin/python -m pytest -s tests/test_size.py -k hand` | 41d72ba |
| T | `taskset -c 0,1 make -j2 gmid` from empty, 125 s on two cores | 65b461a |
