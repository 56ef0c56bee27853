# Rislay

Rislay is a Python library of layout primitives for the sky130 process, and the analog
blocks built from them. Python writes Magic Tcl that calls the kit's own device
generators, places the units on the 5 nm grid, routes them and labels the ports. Each
layout gets a SPICE netlist written beside it from the same Python objects, and both
are judged by the `signoff` command.

The primitives so far are the common-centroid differential pair with dummies (with a
shared source or a source for each half), the cascode current mirror, the matched array
of many branches, the matched poly resistor, the guard ring and the shielded route. Their sizes are listed in
`cells/sweep.toml`, and every entry is built and judged by `signoff run`. The lone
rings and routes hold no device, and signoff refuses LVS of such a cell, so their LVS
items stay open in `signoff/pending`.

## Set-up

On a fresh machine with the tools below, from the project's root:

    make
    make test

`make` builds every layout and netlist and runs sign-off. `make test` is the test
command that CI calls: it builds every cell and the gm/ID tables from source, checks the
committed OTA sizes against the sizing script, exports the OTA schematic and its
picture, runs pytest with one worker a core (pytest-xdist, each worker in its own
temporary folders) and then the OTA's own ngspice benches, runs
`signoff run signoff/primitives.toml` and `signoff run signoff/ota.toml` whole (the OTA
on its layout: DRC, LVS, extraction and every row on the extracted netlist), runs CACE
on the OTA and holds every CACE figure to the plain ngspice bench (`make crosscheck`),
prints the time of each stage and prints `signoff/pending`. `.ci/run` installs the apt packages and the Python environment
first, then calls `make test`.

## Tools

| Tool | Version found here | Used for |
|---|---|---|
| `signoff` | 1.6c | the project's sign-off (DRC, LVS, extraction, the specification's benches) |
| Magic | 8.3.629 | the kit's device generators, layout and GDS |
| netgen | 1.5.321 | LVS, run by `signoff` |
| KLayout | 0.30.8 (Python module 0.30) | DRC by the kit's deck, reading GDS in Python |
| ngspice | 45 | benches |
| Python | 3.11 | the library and its tests |
| pygmid | 1.2 (from PyPI) | interpolation in the gm/ID tables |
| xschem | 3.4.7 | the OTA schematic, its LVS export and its picture |
| matplotlib | 3.11 (from PyPI) | the OTA's Bode, loop-gain and noise figures |
| CACE | 2.13.0 (from PyPI, the `[cace]` extra) | the OTA's datasheet, a second measurement of every figure with testbenches of its own |

The process kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN`
means that everything still failing is listed in `signoff/pending`, which is not a
sign-off. No release is cut while that list holds a row.

## Common-centroid pair

`Pair` takes the device (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt`),
the width W and length L of one finger, the fingers per unit (nf), the units per half,
the dummy units at each row end, the pattern, the sources (`shared` by default, or
`split`) and whether a guard ring encloses it (`ring`, off by default). With `pattern = "ABBA"` (the default)
the units sit in one row in the order ABBA, repeated for larger unit counts, with
dummies at both ends. Dummy gates, sources and drains are all on the `DUM` net.

| Port | Net |
|---|---|
| DA, DB | drains of half A and half B |
| GA, GB | gates of half A and half B |
| S | the shared source (SA and SB with split sources) |
| B | body: the substrate tap of an nfet pair, the n-well tap of a pfet pair |
| DUM | every terminal of every dummy |

Gates are joined on metal 1 per unit and carried on metal 2 to metal 3 tracks above
the row. Drains and the source leave every contact strip through one via1 and one
via2 to metal 3 tracks below the row, so both halves see the same via count.

### Split sources

`sources = "split"` gives each half its own source net and track, SA for A and SB for B,
in place of S. The common-mode feedback of the OTA needs it, because each of its sensing
pairs has a tail on each half and about 0.8 Mohm between the two sources, which a shared
source would short. The tracks below the row are then DA, DB, SA, SB and DUM, both
source tracks 1 um wide, and every source strip still has one via1 and one via2, so the
via counts of SA and SB are equal. Dummies and their nets do not change.

In two rows the source strips of the upper and the lower row stand at the same x, one of
A and one of B, so the rows cannot share their source tracks as they share S. Each row
gets its own SA and SB tracks, and the lower pair is the mirror image of the upper one
about the gap between them, with SA and SB exchanged. The SA tracks join in a column on
the left and the SB tracks on the right, inside the drain columns, and the dummy strips
meet in the gap.

### Two rows

`pattern = "ABBA/BAAB"` is the two-dimensional common centroid that we use for large
input pairs. The upper row holds ABBA repeated and the lower row BAAB repeated, each
with half of the units of each half and dummies at both ends, so A and B share one
centroid in x and in y. For units = 4 the rows are DABBAD over DBAABD.

The upper row is routed as the one-row pair, except that its dummy strips have no track
of their own. The lower row is its mirror image about the source track, with A and B
exchanged, and its units are the same generator cells turned upside down, so the two
rows share one source track between them. From the upper row down, the metal 3 tracks
are:

| Place | Tracks |
|---|---|
| above the upper row | GA, GB, DUM |
| between the rows | DA, DB, S, DA, DB (split: DA, DB, SA, SB, SA, SB, DA, DB) |
| below the lower row | GB, GA, DUM |

The tracks of A are joined by metal 3 columns on the left, those of B by columns on the
right, and the two DUM tracks by the outermost column on each side. The columns nest
(the dummy column outside, then the gate, then the drain), so no track crosses a
column of another net. The dummy strips of both rows meet at the source track and
reach the dummy columns on metal 2, under the columns of A and B. Each net is labelled
once, on the upper row's track. Every via1 and via2 of A has its mirror image on B, so
the via counts stay equal.

Without a ring, a body tap runs along the top and its mirror image along the bottom,
joined by metal 1 at both sides. With `ring = true` one ring encloses both rows.

Units per half must be a multiple of 4 for two rows, so 2 and 6 are refused.

Sizes that the library refuses, before Magic runs and without writing anything: a W or
L off the 10 nm grid, W below 0.42 um, L below 0.15 um (0.35 um for `pfet_01v8_lvt`),
L above 20 um where the models end, more than 100 um of gate (W times nf) in one unit,
where the binned 1.8 V models end, an odd or single unit count per half (or one that is
no multiple of 4 in two rows), and an unknown pattern, source arrangement or device. The kit's generators draw a W or L on an odd 5 nm step 5 nm larger (W 0.425 um
becomes 0.43 um, see `doc/generator_rounding.md`), and the probe of each unit refuses
any gate drawn at another size than requested. Coordinates stay on the 5 nm grid.

## Cascode current mirror

`CascodeMirror` draws two rows of unit transistors. The mirror devices sit in the lower
row and the cascode devices in the row above, unit over unit, so every branch sees the
same neighbours in both rows. Branch A is the input and branch B the output, with
`ratio` times the units of A, so the designed ratio is I(B)/I(A) = ratio. Each row is a
palindrome of the A and B units with the fewer branch spread as evenly as it goes, which
puts both centroids at the middle of the row, and dummy units close both ends.

| units of A | ratio | row, both rows |
|---|---|---|
| 2 | 1 | D ABBA D |
| 1 | 2 | D BAB D |
| 2 | 2 | D BABBAB D |
| 4 | 1 | D ABABBABA D |

A unit of the fewer branch goes to the whole place nearest to (k + 1/2) n/m - 1/2 in a row
of n units with m of that branch, and a place halfway between two goes to the one farther
from the centre. A row with an odd count of both A and B has no palindrome, so 1:1 with
one unit, or 1:3 with one unit, is refused.

| Port | Net |
|---|---|
| DA, DB | drains of the cascode devices of branch A and branch B |
| XA, XB | the nodes between the mirror and the cascode device of each branch |
| G | gates of the mirror devices |
| GC | gates of the cascode devices |
| S | sources of the mirror devices |
| B | body: the substrate tap of an nfet mirror, the n-well tap of a pfet mirror |
| DUM | every terminal of every dummy |

XA and XB are ports so that a parent can make either a wide-swing mirror (G tied to DA)
or a plain cascode mirror (G tied to XA). The parameters are the device (`nfet_01v8` or
`pfet_01v8`), W and L of one finger, the fingers per unit (nf), the cascode length
(`cascode_l`, L unless given), the units of A (`units`, 2 unless given), the ratio (1
unless given), the dummy units at each row end and `ring`. The cascode unit has the same
W and nf as the mirror unit, and both rows use the pitch of the wider one.

The mirror row is drawn with its gate contacts at the bottom (the generator's `botc`),
and the cascode row with them on top. Gates go down from the mirror row and up from the
cascode row to their metal 3 tracks. Every contact strip of both rows leaves through one
via1 column and one via2 to the metal 3 tracks between the rows, where the mirror's drains
and the cascode's sources meet on one XA and one XB track. The mirror row lands in the
lower half of those tracks and the cascode row in the upper half, so each unit of A and of
B has exactly the same cuts. Without a ring, tap strips above and below the rows are
joined by metal 1 at both ends. A single strip on top left the mirror row more than 15 um
from its tap in the long-L cells (LU.2, LU.3). A `ring = true` mirror is enclosed like the
pair.

Sizes that the library refuses, besides those of the pair's devices: any device other
than `nfet_01v8` and `pfet_01v8`, a ratio, units or dummies count that is not a whole
number of at least 1, a units and ratio pair with no palindrome, and a `cascode_l` off
the 10 nm grid, below 0.15 um or above 20 um.

## Matched array

`Array` holds any number of branches of one unit (device, W, L and nf), spread about a
common centre in one or more rows, with dummy units at every row end, an optional cascode
row above and a guard ring around it all. The OTA's sources, sinks, cascodes and tops are
drawn with it, and the pair and the mirror stay as its two-branch cases. Each branch has
its own drain and names its own gate and source nets, which default to the array's `G`
and `S`. A diode branch has its drain on its gate. A cascode branch names its source,
which is the drain of the branch below it.

| Key | Meaning |
|---|---|
| device, w, l, nf | the unit (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt`) |
| rows | rows of the main branches (1 unless given) |
| dummies | dummy units at each row end (1 unless given) |
| gate, source | the main branches' common gate and source (G and S) |
| branches | a list of `{name, units, drain, gate, source, diode, matched}`; drain is `D` and the name unless given, matched is true unless given |
| cascode_l, cascode_gate, cascodes | the cascode row's length, common gate (GC) and branches, each with its source |
| sizes, branches, cascodes, unmatched | in place of the unit and the branch tables: a sizes file (a path from the project's root, where every command runs) and device names in it, from which the unit, counts and nets are taken |

The ports are every net of the branches, drains, gates and sources of the main rows and
then of the cascode row, followed by B (the ring, the body) and DUM (every terminal of
every dummy).

Units are placed in point-symmetric pairs about the centre of the rows, so every branch
with an even count has its centroid exactly there. A branch with an odd count keeps one
lone unit. The lone units go to the places nearest the centre, the branch with the fewest
units first, and a branch's centroid is then off the centre by its lone unit's offset
over its count. The generator holds every matched branch to at most half a pitch on
each axis (the unit pitch along a row, the row pitch across) and refuses the size
otherwise. A branch marked `matched = false`, such as a single bias diode, is placed the
same way and only exempt from that bound. The remaining pairs are spread over the upper
half of the rows, each branch's share evenly along it, and mirrored into the lower half.
Rows hold as even a share as they can, rows that mirror each other hold the same count,
and an odd total of units needs an odd number of rows. The OTA's sink array has ten odd
counts, so it has five rows, and its worst matched branch sits a third of a pitch off the
centre (`python -m rislay.proofs array_ota_sinks`).

| Array | Unit | Rows | Branches (units) |
|---|---|---|---|
| array_ota_sources | `pfet_01v8` W 2, L 8 | 8 | MTAIL 176, MFIX 28, MFIXO 28, MBNP 22, MBPD 16, MVCP 2 |
| array_ota_sinks | `nfet_01v8` W 2, L 20 | 5 | MSINKP 21, MSINKN 21, MREF 3, MHT1A to MHT2B 3 each, MBPN 3, MBCN 3, MVCN 1 (unmatched) |
| array_ota_cascodes | `nfet_01v8` W 2, L 1 | 1 | MCASP 4, MCASN 4, MREFC 2, MBPK 2, MBCK 2, MSU 1 (unmatched) |
| array_ota_tops | `pfet_01v8` W 2, L 0.5, cascodes L 1 | 1 and a cascode row | MTOPP 11, MTOPN 11, MDIO 2, MDIOO 2, with MTCP 7, MTCN 7 above |

Every row has its own metal 3 tracks, one drain track a branch, the sources and DUM
below it and the gates and DUM above it, reached on metal 2 stubs with one via2 each as
in the pair. Each net has a metal 4 column at the left of the rows, joined to its tracks
in every row by via3, so a net's tracks in all rows and on both sides of a row are one
net. Between rows sit short tap islands on a metal 1 bar, joined to the ring at both
ends, which keeps every unit well inside the 15 um of LU.2 and LU.3. A tap along the
whole row gave Magic's resistance extraction about 100,000 resistors on the body net of
the L 8 pfet sources. The kit's generator draws the first unit of each size, and the other
units are placed as instances of that cell, which builds the sources array in about 1.3 s
against 9.5 s with a generator call a unit (`python -m rislay build array_ota_sources`).

Sizes that the library refuses, besides those of the pair's devices: a rows, units, nf or
dummies count that is not a whole number of at least 1, an odd total of units on an even
number of rows, more rows than units, a matched branch whose centroid the placement cannot
hold within half a pitch, two branches with one drain, a branch named DUM, a net named B
or DUM, a diode whose drain is not its gate, a cascode branch without a source or a
cascode row without `cascode_l`, and, from a sizes file, devices of different units or
bodies in one array.

## Matched poly resistor

`Resistor` draws one to four matched resistors from equal segments of the kit's
`res_xhigh_po` (about 2 kohm a square) or `res_high_po` (about 320 ohm a square). Each
segment is one call of the kit's generator for its width, stands upright, and all
segments sit side by side in one row. Each resistor is the series chain of its own
segments, taken from left to right, and dummy segments close both ends of the row with
both their ends on `DUM`. With two to four resistors the letters of the resistors and
their mirror image form a group (ABBA, ABCCBA or ABCDDCBA) that is repeated along the
row, so every resistor has its centroid at the middle of the row.

| resistors | segments | dummies | row |
|---|---|---|---|
| 1 | 3 | 1 | D AAA D |
| 2 | 4 | 1 | D ABBAABBA D |
| 3 | 2 | 1 | D ABCCBA D |
| 4 | 2 | 1 | D ABCDDCBA D |

Note that dummies and resistor D share the letter D in the row.

| Port | Net |
|---|---|
| PA, NA | the ends of resistor A, up to PD, ND for the resistors that exist |
| B | the p-tap strip under the row, the body of every segment |
| DUM | both ends of every dummy segment |

The parameters are `poly`, the segment width `w` (one of the kit's model widths 0.35,
0.69, 1.41, 2.85 and 5.73 um), the segment length `l`, `segments` per resistor,
`resistors` and `dummies` per row end. Every resistor starts at the bottom of its first
segment and turns at the top and the bottom in turn.

A single resistor is joined on metal 1 between neighbouring segments, and its ports
are labelled on metal 1 at the contacts of its end segments. In an array the joins
would cross, so every join and every port gets a metal 2 track of its own that spans
the whole row, and every segment end gets a metal 1 stub that runs through the whole
stack of tracks on its side, with one via1 on the track of its net. Every resistor
then has the same contacts, the same via1 count (two for each segment) and the same
metal, whatever its place in the row. Above the row lie the joins made at the top,
below it those made at the bottom and then the P and N tracks. The dummies of each row
end are tied on metal 1 and carried to the `DUM` track above everything else.

Sizes that the library refuses, before Magic runs and without writing anything: an
unknown poly type, a width that the kit has no model for, L below 0.51 um or off the
10 nm grid, an odd segment count with two or more resistors, fewer than one segment,
resistors outside 1 to 4, and no dummy. The generators take L down to 0.5 um, but
Magic draws its resistor layer 0.16 um shorter than the body, and its P+ poly.1a rule
(0.35 um) fails on that layer at L = 0.5 um for every width and both poly types. The
probe of each segment refuses a body drawn at another W or L than requested.

The sweep's `res_xhigh_cmfb` holds the two resistors of the OTA's common-mode feedback,
each 0.8 Mohm between the split sources of one sensing pair. Each is eight segments of
`res_xhigh_po`, 0.35 um wide and 13.6 um long, so the row reads D ABBAABBAABBAABBA D. The
segment length comes from the kit's continuous models, which signoff simulates. They
take 0.056 um off the drawn width and a further 0.0672 um for each um below 0.69 um, so a
0.35 um segment has an effective width of 0.271 um and about 7.4 kohm per um of length.
Counting 2 kohm a square on the drawn width would ask for 17.5 um segments (400 squares
a resistor), and those come to 1.031 Mohm at tt, 27 C in the continuous models. The older
models in `libs.tech/ngspice` use the drawn width and give 0.805 Mohm for the same
segments, so the two model sets of the kit differ by 28% on this device. With 13.6 um
segments each resistor is 0.80 Mohm in the models that sign-off uses (run V below).

## Guard rings

`GuardRing` draws one closed ring of tap, contacts and metal 1 around a clear inner
area. Its width and height are those of the opening inside the metal 1, which is
0.23 um wide and centred on the 0.17 um tap. The kit's `sky130::guard_ring` procedure
draws the tap, the licon rows and a continuous li loop (its `full_metal` option), and
we paint the mcon rows and the metal 1 loop ourselves. The procedure's own via rows
meet at the corners, where they break mcon.2 and m1.1 at any size.

| Kind | Tap | Well |
|---|---|---|
| `ptap` | p+ (psd) | none |
| `nwell` | n+ (nsd) | n-well under the tap and over the inner area, 0.18 um past the tap |

| Port | Net |
|---|---|
| B | the ring, labelled on metal 1 |

A pair with `ring = true` gets a ring in place of its body taps, 0.4 um clear of
everything else: a p-tap ring around an nfet pair, an n-well ring around a pfet pair.
The ring is on `B`, the n-well ring's well replaces the pair's own, and the ports and
devices are the same as without it.

Sizes that the library refuses, before Magic runs and without writing anything: an
unknown kind, a width or height off the generators' 10 nm grid (the procedure draws the
ring about its centre and rounds an odd 5 nm step up), and a width or height below
0.5 um. Rings pass DRC down to 0.38 um, but below 0.5 um the side
rows have no room for an mcon cut.

Ring cells are extracted with capacitance only (`parasitics = "c"`), because Magic's
resistance extraction can fail on a cell without MOS. Note that signoff 1.6c refuses LVS
of a cell whose schematic holds no device, so a ring on its own fails its `lvs` item,
which stands in `signoff/pending` as a `tool:` row. The pairs with rings are compared in
full, and for a lone ring the ring proof below and `tests/test_ring.py` stand in.

## Shielded route

`ShieldedRoute` carries one signal on metal N between two shield wires on the same
metal, over a plate on metal N-1 that spans the signal, both gaps and both shield wires.
Vias stitch each shield wire to the plate along its whole length, so the wires and the
plate are one net, `SHIELD`. The route is painted straight from Python, without a kit
generator.

| Parameter | Meaning |
|---|---|
| `layer` | signal metal: 2, 3 or 4 (plate on metal 1, 2 or 3) |
| `width` | signal width, on the 10 nm grid because it is centred on the path |
| `space` | signal edge to shield wire edge |
| `shield_width` | width of each shield wire, on the 10 nm grid |
| `pitch` | stitch to stitch along each shield wire |
| `path` | the signal's centre line: two or more points, a right-angle bend at every inner point |

| Port | Net |
|---|---|
| SIG | the signal, labelled a label's width in from the first path point |
| SHIELD | shield wires and plate, labelled on the left shield wire at the first path point |

The wires end flush with the path, so SIG can be reached along the path at either end.
At a bend every strip is square on the outside, and the inner shield wire stops short of
the signal by `space`. The stitches of each shield wire sit on its centre line exactly
`pitch` apart, with the left-over length split between the two ends, and follow the
wire round a bend.

Sizes that the library refuses, before Magic runs and without writing anything:

| Limit | Metal 2 | Metal 3 | Metal 4 |
|---|---|---|---|
| width at least (met2.1, met3.1, met4.1) | 0.14 um | 0.3 um | 0.3 um |
| space at least (met2.2, met3.2, met4.2) | 0.14 um | 0.3 um | 0.3 um |
| space next to a wire wider than 3 um (met2.3ab, met3.3d, met4.5b) | 0.28 um | 0.4 um | 0.4 um |
| shield width at least, the via contact with its metal round it | 0.26 um | 0.33 um | 0.33 um |
| pitch at least | 0.64 um | 0.8 um | 0.8 um |
| shortest shield wire, one stitch with its end enclosure | 0.32 um | 0.37 um | 0.38 um |

The pitch holds two contacts and two cut spacings, because two stitches either side of a
bend can each sit half a pitch from its corner. The path is also refused when a wire falls
below its metal's minimum area, when a leg of a bend is shorter than half the route's
width (the inner shield wire would reach past the path's end), when a leg runs at an
angle or repeats a point, and for any
other layer or a number off the 5 nm grid.

A path can take any number of right-angle bends, each to the left or to the right, and
every corner is drawn like the single bend above. Each leg must run on for half the
route's width past each of its corners, so a leg between two corners needs the whole
width (1.56 um for the smallest metal 3 route). Two legs that do not share a corner must
keep their plates apart by the metal spacing, or by the wide spacing when the plate or a
shield wire is wider than 3 um. With the smallest metal 3 sizes a U-turn therefore needs a
middle leg of 1.86 um, and a spiral that comes round onto an earlier leg is refused in the
same way. A point where the path runs straight on or doubles back is refused as well.

Routes are extracted with capacitance only (`parasitics = "c"`), and their LVS is a
`tool:` row like a lone ring's, with the route proof below standing in.

## Layout proofs

LVS matches sizes within 1% and says nothing of placement, so `make proofs`
(`python -m rislay.proofs`) checks what matching needs straight from each cell's GDS.
It reads the GDS, the labels of its top cell and the requested sizes in
`cells/sweep.toml`, and never the generated netlist or the generator's objects, because
those follow the layout when the generator is wrong. KLayout extracts every gate
(poly over diffusion) with the nets of its terminals, named by the port labels.

| Proof | Holds when |
|---|---|
| labels | every port of the cell is labelled in the top cell |
| nets | every finger is an A finger (GA, DA, S), a B finger (GB, DB, S) or a dummy (all on DUM); in a mirror, a mirror finger (G, S, XA or XB), a cascode finger (GC, XA and DA, or XB and DB) or a dummy |
| device | every finger has the polarity and threshold implant of the requested device |
| fingers | A and B each have units times nf fingers; in a mirror, B has ratio times the fingers of A, in both rows |
| size | every A and B finger is exactly the requested W and L, and all have one shape; in a mirror, L for the mirror row and `cascode_l` for the cascode row |
| centroid | the area-weighted gate centroids of A and B are equal, in exact rational arithmetic; in a mirror, for each row |
| dummies | every row starts and ends with the requested number of dummy units |
| order | the rows read from the GDS, the upper first, are the requested pattern (DABBAD for two units per half in one row, DABBAD over DBAABD for four units per half in two rows); a mirror's lower row is its mirror row and both rows read the requested palindrome |
| stack | in a mirror, the middle of every cascode unit lies exactly over the middle of the mirror unit below it |
| vias | DA and DB, and GA and GB, have the same number of via1 cuts and of via2 cuts; in a mirror, DA and DB, and XA and XB, have the same number per unit of their branch |
| ring | the tap is one closed loop with metal 1 over it all round, on net B, around every finger; a lone ring's opening is exactly the requested size |

The proofs work out a mirror's requested row again from the sweep, apart from the
generator's own rule, so a generator that draws another order fails.

A route has proofs of its own, read against the requested path and widths.

| Proof | Holds when |
|---|---|
| labels | SIG sits on the signal within one signal width of an end of the path |
| signal | the SIG net on the signal metal is exactly the requested strip along the whole path, and reaches no other layer |
| isolation | SIG and SHIELD are different nets |
| shield | every other shape of the plate, via and signal layers is on SHIELD, and both shield wires are wholly on it |
| gap | no metal of the signal layer, on any net, lies in either gap between the signal and its shield wires, along the whole path and round every corner |
| plate | the plate metal on SHIELD covers the signal, both gaps and both shield wires along the whole path |
| stitches | every via cut lies on a shield wire's centre line, cuts on each wire are exactly a pitch apart, and neither end of a wire is a pitch or more from its nearest cut |

An array has the proofs of the pair, read against its branches.

| Proof | Holds when |
|---|---|
| labels | every port of the array is labelled in the top cell |
| nets | every finger is on the gate, source and drain of one branch, or all on DUM |
| device | every finger has the polarity and threshold implant of the requested device |
| fingers | every branch has units times nf fingers |
| rows | there are the requested rows, and one more for a cascode row, which is the highest |
| size | every branch finger is exactly W by L (`cascode_l` in the cascode row), one shape a row kind |
| dummies | every row starts and ends with the requested dummy units and holds none inside |
| centroid | for each branch, its exact gate centroid against the centre of the gates of its row kind: on it for a matched even count, within half the unit pitch along and half the row pitch across for a matched odd count (both pitches read from the GDS, the offset printed), and printed only for an unmatched branch |
| vias | the drains of their own (no branch's gate or source) carry the same via1 and via2 cuts per unit; fewer than two such drains fail, as nothing can be compared |
| ring | as for the pair, on B |

A resistor array has proofs of its own as well. A segment is the poly (66/20) under the
poly resistor marker (66/13), and its type is the implant marker over it: urpm (79/20)
for `res_xhigh_po` and rpm (86/20) for `res_high_po`. The poly beyond the marker at each
end is the segment's head, and the nets of both heads are traced through licon, li,
mcon, metal 1, via1, metal 2, via2 and metal 3 and named by the port labels. L is the
body's extent between its heads and W its extent across, which is what Magic extracts.
For the kit's `res_xhigh_po_0p35` segment of l 17.5 um, Magic reports l=17.5 and the proofs
read W 350 nm by L 17500 nm (`.venv/bin/python -m pytest tests/test_resistor_proofs.py -k magic`,
which also covers `res_high_po` and two other sizes).

| Proof | Holds when |
|---|---|
| labels | every port (PA and NA up to PD and ND for the resistors that exist, B, DUM) is labelled, each on one net of its own, and no port of a missing resistor is labelled |
| device | every segment lies wholly under the implant marker of the requested poly type |
| chain | each resistor is one series chain of segments from its P port to its N port, through unlabelled joints where exactly two segments meet, taken left to right; every other segment has both ends on DUM, and no body carries a contact |
| segments | every resistor has the requested number of segments |
| size | every segment, dummies too, stands upright and is exactly the requested W and L, and all have one shape |
| centroid | the area-weighted body centroids of all resistors are equal, in exact rational arithmetic |
| dummies | the row starts and ends with the requested number of dummy segments, both ends of each on DUM |
| order | the row read left to right is the requested one, for example DABBAABBAD for two resistors of four segments |
| vias | the nets of every resistor (its ports and joints) carry the same number of licon, mcon, via1 and via2 cuts |

With one resistor there is nothing to match, so its centroid and vias lines pass and say so.

Each proof prints one line, `PASS` or `FAIL`, with the proof, the cell and the figures
it compared. The command exits non-zero on any failure, and on a missing or unreadable
GDS, a missing label, a sweep entry that is missing or unusable, or a sweep that does not
parse. There is no tolerance anywhere: a finger 5 nm wider than the rest, or one unit moved
by one grid step, fails.

Nine planted faults in `tests/faults/` are listed in `signoff/primitives.toml` and must
each fail in a copy of the project: `spacing_cut` fails DRC, and `gate_width_step_object`,
`gate_width_step_drawing`, `dummy_removed`, `ring_broken`, `unit_shift`, `via_cut`,
`resistor_segment_step` and `array_branch_swap` fail the proofs. `resistor_segment_step`
draws one resistor segment 10 nm longer than its netlist says, which LVS cannot see
because it does not compare resistor bodies. `array_branch_swap` trades the first units
of the first two branches of every array's lowest row in the drawing only, which LVS
cannot see either, because the swapped units stay on their own nets.

## Crossings study

`make crossings` runs the pair, mirror, resistor and route benches on the extracted
netlists, and the OTA's `ac` and `op` benches on its xschem export, at the crossings of
the specification's ranges, and writes `doc/crossings.md`. It is not part of
`make test`. The study configurations `signoff/crossings.toml` and
`signoff/ota_crossings.toml` include the signed-off ones and add two corners with the
passives set against the transistors (ss with res and cap low, ff with res and cap high),
and those crossings come first. The cold and hot ends at 1.6 V follow for each skewed
corner, and tt at 1.8 V, 27 C closes the tables for reference. The OTA's configuration
also lists the op bench, which `signoff/ota.toml` does not run because no row judges it.

The pairs with split sources (`pair_n_min_split`, `pair_nlvt_cmfb` and
`pair_nlvt_split_2d`) get a line of their own beside the worst of all pairs, since the
OTA's CMFB is built from them. For the OTA the study gives the gain and GBW against the
`dc_gain` and `gbw` rows, and from the op bench the device with the least VDS - VDSsat
and the supply current. Each `signoff sim` run is single-threaded in a folder of its own
under `build/crossings/`, and as many run at once as the process has cores, so
`taskset -c 4-7 make crossings` runs four (`scripts/crossings.py -j N` sets another
count). The study fails when a run voids or when the op bench settles on a false
operating point, which we take to be any device with more than the supply plus 0.1 V
across drain and source. The tables are
still written in the last case.

In the study at 64b83e6 (`taskset -c 2-7 make crossings`, 42 runs in 94 s, six at a
time) every row is met at every crossing:

| Bench | Worst | Cell | Crossing |
|---|---|---|---|
| pair, all | 5.549 uV | `pair_p_w5_l1_nf5_u4` | sf, 1.6 V, -20 C |
| pair, split sources | 0.2652 uV | `pair_nlvt_split_2d` | sf, 1.6 V, -20 C |
| mirror | 0.002451 % | `mirror_n_w5_l8_nf2` | sf, 1.6 V, -20 C |
| resistor | 0.02159 % | `res_xhigh_w0p69_r4` | ff, 1.6 V, 85 C |
| route | 0.991 | `route_m3_bend` | every crossing |
| OTA gain | 72.2 dB | `ota_fc` | fs, 1.6 V, 85 C |
| OTA GBW | 2.83 MHz | `ota_fc` | fs, 1.6 V, 85 C |

The route's figure does not move because the extracted capacitances do not follow the
corner. Each CMFB resistor runs from 680.7 kohm (ff, 85 C) to 920.8 kohm (ss, -20 C),
15% either side of 800.8 kohm at tt, and the passive corners swap those ends (680.8 kohm
with ss transistors, 920.7 kohm with ff). The OTA's passive corners give the same gain,
GBW and margins as plain ss and ff to the digits shown, because the CMFB resistors carry
no DC current and the differential signal does not pass through them. The least margin
of the op bench is 58.6 mV (`MBCN` at ss, 1.6 V, -20 C, with either passive setting),
above the 50 mV of the headroom budget, and the supply current is 11.24 to 11.25 uA.

The first study of the OTA (a22b533) voided the op run at fs, 1.6 V, 85 C. ngspice had
settled on a false point with 266.5 uA from the supply, 384 V across `MHT1A` and nodes of
the CMFB resistor strings hundreds of volts outside the rails, because the op bench
started Newton from zero. The op bench now starts from the outputs at VCM with 300
iterations before gmin stepping, as the other benches do, and the run at that crossing
finds 67.0 mV of least margin and 11.24 uA.

## CACE datasheet and crosscheck

Every figure of the OTA is measured a second time by CACE, with xschem testbenches of
its own in `cace/templates/`. They are drawn by `cace/testbenches.py` (checked by
`make generated`) from the DUT symbol, the kit's device symbols and a control block, and
they are written apart from `benches/` with the same definitions. `cace/ota_fc.yaml` is
the CACE datasheet. `make cace` runs it on the schematic, with CACE's own xschem netlist
of `xschem/ota_fc.sch` (the same lines as `build/xschem/ota_fc_sim.spice`), and leaves its
run, netlist and documentation in `build/cace/`.

| CACE parameter | Testbench | Results | At |
|---|---|---|---|
| `open_loop` | open loop, DC closed by 1e12 H from each output to the opposite input, drive through 1 F; `meas` of the 0 dB crossing | `gain_db` at 0.1 Hz, `gbw` in Hz | tt, 27 C, 1.8 V |
| `loop_gain` | unity-gain feedback, each probe with its load side on the output and its current injected on the pin side | `pm_dm`, `pm_cm` | tt, 27 C, 1.8 V |
| `noise` | the 40 dB capacitive loop; the input-referred density squared summed by trapezoids over 981 points | `vn` in V | tt, 27 C, 1.8 V |
| `supply_current` | unity-gain feedback, IREF from its own rail | `idd` in A | tt, 27 C, 1.8 V |
| `swing` | unity-gain feedback with the drive in series, each side ramped out from balance in a transient of its own | `swing` | tt, 27 C, 1.6 V |
| `rejection` | open loop as `open_loop`, the mismatch sample of seed 7 (`tt_mm`) | `cmrr`, `psrr` in dB | tt, 27 C, 1.8 V |
| `distortion` | the 40 dB loop at 1 Vpp, 1 kHz, `fourier` | `thd` as a fraction | tt, 27 C, 1.8 V |

CACE takes results in base units and scales its limits by the unit, so the testbenches
write Hz, V, A and fractions. The swing is compared at 1.6 V, the supply of the Monte
Carlo row, because at 1.8 V both benches run to the end of their 1.8 Vpp ramp. A DC
sweep of the drive in 20 mV steps jumped to a second solution with both outputs near
VDD at about 0.1 V of drive, so the swing testbench ramps in time as `mc.sp` does. Since
the start-up device and the shorter tops, its operating point started from the outputs
alone settled on a false point with one resistor node at 217 V, so it now starts its
inner nets where `mc.sp` does, from the sizing script's point (`cace/testbenches.py` takes
the lines from `design/ota_fc/benches.py`). On that design the nominal swing reaches the
end of the ramp at 1.6 V too (1.799 Vpp), so this pair now compares two ramp ends and no
longer tests where the common mode ends the swing.

`make crosscheck` runs `scripts/crosscheck.py` after `make cace`. It reads CACE's
`simulation_summary.csv` and `conditions.yaml` of every parameter, runs each bench of
`benches/` in plain ngspice at the same corner, temperature, supply and seed on
`build/xschem/ota_fc_sim.spice`, and holds each pair within 2% for ratios and 0.5 dB or
2 degrees for logarithmic figures. A ratio is taken against the smaller figure, so the
order of the two does not matter, and figures of opposite sign never agree. The plain
runs load the kit's `spinit`, as CACE and signoff do: its `ngbehavior=hsa` draws other
mismatch samples than ngspice's default for the same seed, which moved the CMRR of seed
7 from 104.6 to 95.2 dB. The crosscheck fails when CACE made no run, more than one, or
simulated another netlist, when a result is missing or unparsed, and when any pair
disagrees. It is a stage of `make test`. `tests/test_crosscheck.py` holds the tolerances
just inside and just outside in both orders and the failures on missing or garbled CACE
results, with a CACE run in `tests/fixtures/cace_run/`.

In run X2 of `doc/ota_fc.md` (`make crosscheck`) every pair agrees (run X1 on the design
of 1722261 in brackets, CACE's figure):

| CACE | ngspice bench | CACE figure | Bench figure | Difference |
|---|---|---|---|---|
| `open_loop.gain_db` | `ac.gain_db` | 73.675 dB (73.823) | 73.674 dB | 0.001 dB |
| `open_loop.gbw` | `ac.gbw_mhz` | 3.148 MHz (3.146) | 3.1476 MHz | 0.012% |
| `loop_gain.pm_dm` | `loop.pm_dm_deg` | 62.116 deg (62.139) | 62.109 deg | 0.007 deg |
| `loop_gain.pm_cm` | `loop.pm_cm_deg` | 64.191 deg (56.721) | 64.177 deg | 0.014 deg |
| `noise.vn` | `noise.vn_in_uvrms` | 6.109 uVrms (5.824) | 6.1104 uVrms | 0.023% |
| `supply_current.idd` | `supply.idd_ua` | 11.25 uA (11.25) | 11.253 uA | 0.028% |
| `swing.swing` | `mc.swing_vpp` | 1.799 Vpp (1.560) | 1.7994 Vpp | 0.023% |
| `rejection.cmrr` | `rejection.cmrr_db` | 113 dB (104.61) | 113 dB | 0.006 dB |
| `rejection.psrr` | `rejection.psrr_db` | 85.814 dB (93.543) | 85.814 dB | 0.0004 dB |
| `distortion.thd` | `thd.thd_pct` | 0.01006% (0.009558) | 0.010061% | 0.007% |

CACE's summary rounds to four digits, which is most of each difference. The crosscheck
first failed on three pairs. The CMRR and PSRR differed by 9.4 and 4.7 dB because the
plain runs had no `spinit`, and the THD by 2.35% because the bench's pseudo-resistors had
no junction geometry while xschem's symbol gives them some. The plain runs now load the
`spinit`, and `noise.sp` and `thd.sp` give each pseudo-resistor the geometry of the
symbol.

`make datasheet` runs `make cace` and `make ota-signoff` and writes
`doc/ota_fc_datasheet.md` with `scripts/datasheet.py`: CACE's figure at the typical point
beside signoff's worst point and range for every row, with the CACE run and the commit
in its first line. It is not part of `make test`, because it rewrites a committed file.

## gm/ID tables

`make gmid` runs one ngspice sweep for each of `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` and
`pfet_01v8_lvt` at each of five corners (tt at 27 C, sf and ss at -20 C, ff and fs at
85 C), each in its own folder under `build/gmid/`, so `make -j` builds them side by side.
The tables are never committed. On two cores the 20 sweeps take 125 s
(`taskset -c 0,1 make -j2 gmid` at 65b461a).

Each sweep holds one unit device of every length of the table (from the device's minimum
to 16 or 20 um) between shared gate, drain and body sources, with a 0 V source in each
drain. The grid is VGS from 0 to 2 V in 25 mV steps, VDS from 0 to 2 V in 50 mV steps and
VSB from 0 to 1 V in 0.2 V steps, all magnitudes, so a pfet table reads like an nfet
table. Every point gives ID, gm, gds, gmb, VDSsat, VT, Cgg and Cdd. A noise analysis at
200 Hz and 10 kHz on a coarser grid (VGS in 50 mV steps, seven VDS values, VSB 0, 0.4 and
0.8 V) gives each device's thermal density and the power law of its flicker noise. The
unit widths are 2 um (`nfet_01v8`, `pfet_01v8`) and 5 um (the lvt devices). Every table
also carries the value of the OTA's CMFB resistor (eight 13.6 um segments of
`res_xhigh_po` at 0.35 um) at its corner.

The kit's model cards make BSIM4 print four parameter warnings (`Eta0`, `Pdibl1` and
`Pdibl2` negative, `A2` above 1) for some bins. Those four are recorded in the table and
allowed. Any other warning or error stops the sweep.

| Part | Ours or pygmid |
|---|---|
| the ngspice decks, the reading of their output, the table files | ours (`rislay/gmid/sweep.py`) |
| interpolation in L, VGS, VDS and VSB, and ratios such as `STH_GM` | pygmid's `Lookup`, on tables written in its `.pkl` layout |
| refusing a point off the table's lengths or outside its voltages | ours, before every pygmid call, because `Lookup` extrapolates |
| log(ID) and log(gm) in the table, which pygmid interpolates almost exactly where the current is exponential | ours |
| VGS for a current and VGS for a gm/ID | ours, from one pygmid call along the VGS axis |
| noise of a device of several units, and its integral over a band | ours (`rislay/gmid/table.py`) |

pygmid's own sweep runs Spectre only, so it is not used.

`tests/test_gmid.py` holds the tables to ngspice. One point between the grid lines
(`pfet_01v8_lvt`, L 1 um, VSG 0.3125 V, VSD 0.625 V, VSB 0.1 V) gives gm/ID 21.286 from
the table and 21.294 from a direct operating point, and ID/W 4.667 against 4.691 nA/um. The
test asks for 2%. The thermal noise, the noise at 1 kHz and VDSsat are held to a direct
`.noise` run in the same way (`.venv/bin/python -m pytest -s tests/test_gmid.py -k ngspice`
prints them).

## OTA sizes

`design/ota_fc/size.py` sizes every device of the OTA from these tables. It writes
`design/ota_fc/sizes.toml` and prints the devices, the operating point, the current and
noise budgets and every headroom row. `make sizes` runs it with `--check`, which fails
when the committed file differs from what the script writes. Each device count is
rounded to the rule of the primitive that will draw it (`DRAWN_BY` in the script): the
input pair, a two-dimensional `Pair`, to a multiple of 4 a half, the split sensing pairs
to an even count, and the branches of an `Array` not at all. `sizes.toml` also holds the
script's node voltages at tt, 1.6 and 1.8 V. The design is described in `doc/ota_fc.md`.

## OTA schematic and benches

`design/ota_fc/schematic.py` draws `xschem/ota_fc.sch` and its symbol `xschem/ota_fc.sym`
from `design/ota_fc/sizes.toml`, with the kit's xschem device symbols. Every finger is an
instance of its own, drawn as one xschem instance array for each device, because the
kit's models bin a multi-finger instance otherwise than the tables' unit device
(`doc/ota_fc.md`). `make netlist` exports two netlists with the project's
`xschem/xschemrc`, which sources the kit's. The LVS reference `build/xschem/ota_fc.spice`
(`--tcl 'set lvs_netlist 1'`) carries W, L and nf only. The simulation netlist
`build/xschem/ota_fc_sim.spice` (`--tcl 'set top_is_subckt 1'`) adds the drain and source
areas and perimeters that the kit's symbols compute, so the junction capacitances are in,
and it is the one that signoff and the benches simulate. Without one of the two settings
xschem writes the top level's `.subckt` as a comment. `make picture` writes the
schematic's SVG into `build/xschem/`.

`design/ota_fc/benches.py` writes `benches/op.sp` and `benches/startup.sp`, and the
`.nodeset` lines of the inner nets in `benches/mc.sp` and `benches/rejection.sp`, from the
node voltages in `sizes.toml`. The op bench prints VDS less VDSsat and the drain current of
every device (through ngspice's `show`, because a vector name cannot hold an instance
array's brackets), the supply current and the voltage of every node that the sizing
script computes.
The start-up bench releases both outputs from one rail and prints when the output common
mode settles within 50 mV of VCM. `design/ota_fc/check.py` reads the export and both logs.

| Test | Holds |
|---|---|
| the export's first line | `.subckt ota_fc` with the ten ports in the port table's order |
| the export against `sizes.toml` | every device's instance count, W, L, nf, model and nets, the resistors' segments and body; copies of the committed schematic with one sink 10 nm shorter and with the VCN diode's bulk moved, made by the test, must fail |
| op at sf and ss (-20 C, 1.6 V), ff and fs (85 C, 1.98 V), and fs at 85 C, 1.6 V, where the op bench of the crossings study once settled on a false point | every device 50 mV above VDSsat |
| op at tt, 1.8 V | every drain current within 20% of the sizing script's |
| start-up at sf (-20 C, 1.6 V) and ff (85 C, 1.98 V) from both rails | the common mode within 50 mV of VCM after 20 us; with the CMFB diode halved the settling changes |
| the nodes of `sizes.toml` at tt, 1.6 and 1.8 V | within 20 mV of the op bench; a copy of the sizes with one node 10 mV off makes the committed `.nodeset` lines stale |
| the start-up device's idle current at tt, 1.8 V | within 30% of the hand value from the gm/ID tables, the weak-inversion current three decades above the tables' leakage floor carried down at its gm/ID |
| `benches/powerup.sp` on `tests/cases/powerup_standin.spice`, whose output CM error is a known ramp | a final error of 49 and 51 mV of either sign, the settling time at the interpolated crossing of 50 mV, at the run's end where the error never returns and 0 where it never leaves, the end following the ramp, and the supply current of VDD and IREF as the mean of the last 20 us, where the last sample alone would read a step's whole height |
| power-up at tt, 1.8 V, and a supply step between 1.6 and 1.98 V once the cell runs, VCM held | the common mode within 50 mV of VCM 110 us after the step |

The runs of the whole OTA take a minute or more on two cores, so they are marked
`ota_bench` and run in their own stage, `make ota-benches`, after the other tests. Both
generators are checked by `make generated`. The figures are in `doc/ota_fc.md`.

## OTA sign-off on the layout

`signoff/ota.toml` includes the locked specification `signoff/ota.limits.toml` and holds
the cell `ota_fc` with its layout (`build/layout/ota_fc.gds`, section "OTA layout"), the
xschem LVS export as the schematic that LVS compares, `parasitics = "rc"`, and the ports in
the port table's order. `make ota-signoff` runs DRC, LVS and extraction, then every row on
the extracted netlist. That netlist is Magic's RC extraction, written by `signoff extract
signoff/ota_layout.toml ota_fc`, with the supply nets VDD and VSS lumped by `rislay/lump.py`
(`make extraction`, into `build/extracted/ota_fc_lumped.spice`, which the configuration
names as `extracted`). Every other net keeps its resistors, and every capacitor stays but
those between two pieces of one supply net. The supplies' resistor networks run through
every tap, well and contact row: they hold three quarters of the extraction's resistors,
made each run several times slower and, with ngspice's default solver, numerically
fragile. At tt, lumping them moves the gain, GBW, both phase margins, the noise and the
currents by at most 0.06%, `thd_pct` by 0.23% and the output CM errors by about 37 uV
(`make lump-compare`, which writes `doc/reports/lump_compare.md`; run L3 of
`doc/ota_fc.md`; the supply deck gave no value on the full extraction there). Until 2219f8e the rows ran on the LVS export, which has no junction
geometry; from then until the layout they ran on the xschem simulation netlist. The
benches are plain ngspice decks in `benches/`:

| Bench | Circuit | Figures |
|---|---|---|
| `ac.sp` | open loop, DC point held by unity-gain feedback through 1 Tohm, drive through 1 F on each input, 0.1 Hz to 1 GHz at 20 points a decade | `gain_db` at 0.1 Hz; `gbw_mhz`, the first fall of the differential gain through 0 dB, interpolated in log frequency, 0 where the gain never gets there; for information the phase there, the product \|A\| f where the gain falls through 20 dB, and the output CM error |
| `loop.sp` | unity-gain differential feedback; a voltage probe and a current probe in series with each output pin, ahead of the load, the feedback and SENSEP and SENSEN | `pm_dm_deg` with the probes driven in antiphase, `pm_cm_deg` in phase, each where its loop gain first falls through 1 (0 where it never does); the unity-gain frequencies and DC loop gains |
| `noise.sp` | 40 dB capacitive loop, 20 pF in and 200 fF back on each side, a pseudo-resistor of two diode-connected `pfet_01v8` (1 um by 1 um, with the junction geometry of the kit's symbol) across each feedback capacitor | `vn_in_uvrms`, ngspice's integrated input-referred noise from 200 Hz to 10 kHz on a linear grid; `benches/noise_summary.py` writes the device-by-device summary into the run's `post.log` |
| `supply.sp` | unity-gain differential feedback, IREF fed from a rail of its own | `idd_ua`, the current into VDD plus the current of the IREF rail |
| `mc.sp` | unity-gain differential feedback with the drive vd in series with the feedback, 40 mismatch samples at tt, 27 C, 1.6 V | `offset_mv` and `cm_error_mv` at vd = 0; `swing_vpp` from a slow ramp of vd to +0.9 and -0.9 V, walked out from balance until a 20 mV step has under 60 dB of incremental gain (output step over pin step) or puts the output CM more than 50 mV from VCM; the CM at both swing ends; `pass` = 1 when the offset is within 5 mV, the CM error within 50 mV and the swing at least 1.0 Vpp |
| `rejection.sp` | open loop held as in `ac.sp`, 40 mismatch samples at tt, 1.8 V, 27 C; a differential drive, a common-mode drive and a ripple in series with VDD, one after another | `cmrr_db` at 60 Hz and `psrr_db` at 1 kHz, each against the differential gain at its frequency (stretch rows) |
| `thd.sp` | the 40 dB loop of `noise.sp`, driven for 1 Vpp at 1 kHz between the outputs, 1.6 V | `thd_pct` from ngspice's `fourier` over the last period (stretch row) |
| `powerup.sp` | VDD, VCM and the reference ramped from 0 V in `ramp` (10 us or 200 us, set by the row) and held, IREF from a 1:1 `pfet_01v8` mirror on the ramped supply, no nodeset and no `.ic` | `cm_error_mv`, the magnitude of the output CM error 200 us after the ramp ends, for the project's rows `startup_fast` (1.6 and 1.98 V) and `startup_slow` (1.6 V), each at -20 and 85 C; the signed error, `settle_us` (when the error last crossed 50 mV, from the start of the ramp) and `idd_ua` (VDD and IREF of the cell, the mean over the last 20 us, because a source's current rings from step to step in a transient) |

The `mc` deck ramps vd in time rather than sweeping it at DC. On a mismatch sample a DC
sweep restarted Newton at almost every point and overflowed the resistor model there,
while the ramp starts every point from its neighbour. The `mc` and `rejection` decks also
set `.nodeset` values for the main internal nets, the sizing script's operating point at
their one corner, because a mismatch sample started from the outputs alone could overflow
the same model or settle with the input pair off. `design/ota_fc/benches.py` writes those
lines from `sizes.toml`, so they follow the design, and `make generated` fails when they
are stale. A nodeset only finds the state it points at, so the power-up bench sets none:
it is the bench that sees the bias start (review row 22).

The loop gain of each mode comes from two AC runs, one with the voltage probes driven and
one with the current probes, combined as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) on the half
circuit of that mode. Every deck starts Newton from the outputs at VCM with `.nodeset`
and 300 iterations before gmin stepping, because gmin stepping from zero can overflow the
voltage coefficient of the `res_xhigh_po` model ("out of range for ^"), which voids the
run. On the extraction that Newton overflows the same model at a few points, and signoff
counts each such run as one without a value; the rows concerned stay on the pending list
with their points. Three remedies were tried and dropped, because each
settled some run in a second operating point of the cell, with its outputs far from VCM,
and printed no error there, so a figure of the wrong state would have been judged:

| Tried | Where it settled in the second operating point |
|---|---|
| the inner nets' `.nodeset` lines on the straight line through the sizing script's points at tt, 27 C, 1.6 and 1.8 V | on the schematic: ac at ss, -20 C, 1.6 V (gain -128 dB) and noise at sf, 27 C, 1.98 V (114,493 uVrms) |
| the same with gmin stepping at once (`.option noopiter`) | ac at ff, 85 C, 1.6 V (outputs 780 mV from VCM, gain -23 dB); loop at tt, 27 C, 1.8 V with the default solver (no loop gain) |
| the same with KLU in `ac.sp` and `loop.sp` | ac at fs, -20 C, 1.8 V and at sf, 27 C, 1.8 V (outputs 840 to 880 mV from VCM) |

`mc.sp` alone sets `.option klu`, ngspice's KLU solver: it gave the deck's figures to the
printed digits on two mismatch samples at tt, 1.6 V on the lumped extraction in 9 s against
23 s (run L4 of `doc/ota_fc.md`), and it starts from its nodesets at its one point. The
other decks keep the default solver. Under KLU the power-up of the schematic at ss, 85 C,
1.98 V ended with the outputs 904 mV from VCM and 7.7 uA drawn, where the default solver
gives 0.53 mV. That the cell has a second operating point which a bench can reach from a
start near the first, and that the power-up's end there depends on the solver's path, are
findings for the rows on the extraction: the start-up margin at that corner is not shown. `reltol` is 1e-5, because the default 1e-3 leaves the DC point about 1 mV loose,
which is 3% of a weak-inversion current. We saw the GBW at tt move by 1.4% between two
runs of one deck at the default.

The OTA's faults, each in a copy of the project:

| Fault | Patch | Must fail |
|---|---|---|
| `tail_shrunk` | the tail at an eighth of its width, 22 fingers in place of 176, in the schematic and in `sizes.toml`, so in the layout too | `spec:gbw`, with a figure |
| `layout_drift` | the sinks array's unit, whose devices are the folding sinks MSINKP and MSINKN and the bias devices of their size, at L = 19.75 um in place of 20 um in `design/ota_fc/layout.py` only, 1.25% past LVS's 1% | `lvs` |
| `startup_removed` | the start-up device MSU out of the schematic alone; the layout keeps it, so the two no longer match | `lvs` |
| `startup_removed_layout` | MSU out of the schematic and out of `layout.py` together, so the extraction has no start-up branch (review row 26) | `spec:startup_fast` |

`make op-probe` runs `scripts/op_probe.py` outside CI. It asks for a plain operating point
of the OTA in unity-gain feedback with no nodeset (`benches/op_probe.sp`, through
`signoff/ota_probe.toml`) at tt, 1.6 and 1.8 V and on 40 mismatch samples at 1.6 V, for
the schematic as it is and as it was at 1722261, and writes `doc/reports/op_probe.md`.

`tests/test_ota_benches.py` holds the benches to hand values and second simulations:

| Test | Holds |
|---|---|
| the benches on `tests/cases/ota_fc_ideal.spice`, a behavioural stand-in with loop gains in closed form | `gain_db` within 0.01 dB, `gbw_mhz` and both unity-gain frequencies within 0.5%, both phase margins within 0.3 degrees; 0 printed where the gain or the loop gain never reaches 1; the supply counts the IREF rail once; the noise of a 1 Mohm input resistor within 1% of 4kTR over the band times (Cin + Cf) / Cin |
| `gbw_mhz` at tt, 1.8 V, 27 C | within 15% of the product \|A\| f, with the phase at the crossing between 90 and 135 degrees of lag |
| the CM unity-gain frequency at tt | within 30% of 2 g0 (gm_top / G_CMFB) / (2 pi 2 pF), from gm, gmb and gds of the op point (`tests/cases/cm_hand.sp`) |
| a 5 mV step of VCM at tt (`tests/cases/cm_step.sp`) | the output CM's overshoot within 3 points of the two-pole overshoot that `pm_cm` gives |
| `vn_in_uvrms` at tt | within 20% of the budget of `size.py` |
| the CMFB diode at half its width | `pm_cm` and the CM unity-gain frequency move, `pm_dm` stays |
| `mc.sp` on the stand-in | `pass` flips between an offset of 4.9 and 5.1 mV, a CM error of 49 and 51 mV, and a swing of 1.040 and 0.960 Vpp; the two swing ends in either order |
| `mc.sp` on a copy with RCMFB1 shorted (`tests/faults/cmfb_cut.patch`) | `pass` = 0, the swing under 1.0 Vpp |
| the gain at balance of `mc.sp` at tt, 1.6 V | within 1 dB of `ac.gain_db` there |
| the swing of `mc.sp` at tt, 1.6 V | within 0.1 V of the output range of the op point; a listed miss, because the swing ends on the CM first |
| the noise summary | instances grouped by device, the largest first in either order, and a missing file, a garbled or missing line or contributions that do not add up to the total fail |

`tests/test_ota_rejection.py` holds `rejection.sp` to the closed form of the stand-in with a
planted common-mode and supply coupling, and the THD of `thd.sp` at tt, 1.6 V to an FFT in
numpy of the same waveform within 10%. `make cmfb-range` writes
`doc/reports/cmfb_range.md` outside CI, from copies of the export with a sink-bias error
and a weaker tail.

`make plots` draws `doc/ota_fc_bode.png`, `doc/ota_fc_loops.png` and
`doc/ota_fc_noise.png` with `scripts/ota_plots.py` from the files that the decks write
into their run folders (`ac_bode.txt`, `loop_gains.txt`, `noise_density.txt`) in the last
`make ota-signoff`. The results are in `doc/ota_fc.md`.

## OTA layout

`design/ota_fc/layout.py` (`make layout`) lays out `ota_fc` from `sizes.toml` and the
library's primitives alone, into `build/layout/ota_fc.gds`. The blocks stand in five tiers
about a vertical axis, from the bottom:

| Tier | Blocks |
|---|---|
| 1 | the sinks, an `Array` of five rows |
| 2 | the two CMFB sense pairs (split-source `Pair`), the cascodes with MSU (`Array`) and the CMFB resistors (`Resistor` of two) |
| 3 | the input pair, a two-row `Pair` in an n-well ring of its own on TAIL, with its dummies on TAIL |
| 4 | the tops with their cascode row (`Array`) |
| 5 | the sources, an `Array` of eight rows |

Every port of a block that another block or the cell needs rises on metal 4 into the band
above its tier: an array's metal 4 column runs on up, and a pair's or resistor's track gets
a via stack at a place of its own along it. In the band each riser turns onto a metal 3
stub of its own height, which runs left to a metal 4 bus line of its net in the channel at
the left of all tiers. `rislay/place.py` reads each built block's outline and ports from
its GDS, and `rislay/route.py` writes the via stacks and wires. VDD and VSS run round the
cell on metal 1 and metal 2, stitched in patches, and their bus lines end on them. INP and
INN come in from the right edge on shielded routes (metal 4 over a metal 3 plate, the
shield on VSS), which end on short risers down to the input pair's gate tracks.

The sources' and the tops' n-well rings are each tied to VDD and the sinks' p-tap ring to
VSS by a riser of their own. The other NMOS bodies reach VSS through the substrate. A
p-tap ring round the NMOS tiers and an n-well ring round the PMOS tiers, as the plan draws
them, gave Magic's resistance extraction about 40,000 more resistors (the merged n-well and
the rings' contact rows), which made each bench run several times slower, so they were
taken out again.

The cell measures 387.33 um by 402.025 um, 155,700 um2, three times the 50,000 um2 of the
stretch row `area`. `signoff/ota.toml` holds the layout to DRC and LVS against the xschem
LVS export and simulates every row on its extraction (section "OTA sign-off on the
layout"). `make layout-check` runs DRC, LVS and extraction alone on the study
configuration `signoff/ota_layout.toml` (its last line is SIGNOFF PARTIAL, which is no
sign-off), and `make layout-picture` renders `doc/ota_fc_layout.png` with the klayout
module (`scripts/layout_picture.py`).

![ota_fc layout](doc/ota_fc_layout.png)

## Generated files

`signoff/primitives.toml` (with the project's row `array_copy_error`), `benches/pair.sp`,
`benches/mirror.sp`, `benches/route.sp`, `benches/resistor.sp` and `benches/array.sp` are
generated from `cells/sweep.toml` by `python -m rislay config` and `python -m rislay bench`. `make test` fails when either is out of date. The OTA's
`xschem/ota_fc.sch`, `xschem/ota_fc.sym`, `benches/op.sp` and `benches/startup.sp` come
from `design/ota_fc/schematic.py` and `design/ota_fc/benches.py`, and the CACE
testbenches `cace/templates/*.sch` from `cace/testbenches.py`; `make generated` checks all
of them. The inner `.nodeset` lines of `benches/mc.sp` and `benches/rejection.sp` are
written by `design/ota_fc/benches.py` too, and the rest of those decks by hand.
`doc/ota_fc_datasheet.md`, `doc/crossings.md`, `doc/reports/cmfb_range.md` and
`doc/reports/op_probe.md` are written by `make datasheet`, `make crossings`,
`make cmfb-range` and `make op-probe` outside CI, and each names the commit that made it. `signoff/primitives.limits.toml` and
`signoff/ota.limits.toml` are the locked specification, copied with
`rsync -rl --exclude pending ../shared/lock/ .` and never edited.

## Pair offset bench

`benches/pair.sp` drives every pair of the sweep at once. Both drains of a pair are held
at one voltage (0.8 VDD for nfet pairs, 0.2 VDD for pfet pairs), the gates sit at
VDD/2 plus and minus half of a common differential voltage, and an ideal tail current
of 0.5 uA per um of gate width of one half feeds the source. Body and dummies share one
net: ground for an nfet pair, and the source for a pfet pair, whose n-well is tied to
its source as in the OTA. A pfet dummy held at VDD while the well sits at the source
would forward-bias its diffusion into the well. The offset is the differential voltage at which both drain
currents are equal, found from the two points 0 and 100 uV, and printed as `offset_uv`
after a line naming the cell.

A split pair gets half of that tail current on each source and a 0.8 Mohm bench resistor
between SA and SB, as in the CMFB. Its body and dummies sit at ground for nfet and at VDD
for pfet. A step of 50 pA in tail A of `pair_nlvt_cmfb` must move its offset by
0.8 Mohm times 25 pA, that is 20 uV, times 1 + (gmb + gds) / gm of its devices, because
the body and the drains stay put while SA moves. The test prints
`pair_nlvt_cmfb: offset 23.2005 uV measured, 23.2002 uV by hand` (run P:
`.venv/bin/python -m pytest -s tests/test_pair_bench.py -k tail_step`).

## Mirror copy-error bench

`benches/mirror.sp` wires every mirror of the sweep as a wide-swing cascode mirror. G is
tied to DA, an ideal source forces the input current into DA (1 uA per square of branch
A for nfet mirrors and 0.3 uA for pfet mirrors, moderate inversion at tt), and GC sits
0.3 V beyond DA, above it for nfet and below it for pfet. DB is held at the voltage of DA
by a follower through an ammeter, so `copy_error_pct` is the magnitude of I(DB) over
ratio times I(DA), less one, in percent, with equal drains. With equal drains the
schematic copies exactly, so the figure comes from the extracted wiring.

At the 45 points of the row (`signoff sim signoff/primitives.toml mirror`), the worst
figure is 0.0025%, from mirror_n_w5_l8_nf2 at ff, -20 C, 1.6 V, against the limit of
1%.

`tests/test_mirror_bench.py` holds the measurement to a hand calculation. It raises DB of
the 1:2 nfet mirror 50 mV above DA and reads gm, gmbs and gds of every finger of branch B
from the same run. By hand the output resistance is
r = 1/g4 + 1/g2 + (gm4 + gmb4)/(g4 g2), with g2 and g4 the summed gds of the mirror and
cascode fingers, and the copy error is 50 mV/r over twice the input current. At tt,
1.8 V, 27 C the bench gives 0.01317% and the hand figure is 0.01272%, as printed by
`.venv/bin/python -m pytest -s tests/test_mirror_bench.py -k raised`, and the test asks
for 20%. It also checks that the raised drain draws more current than twice the input.

## Array copy-error bench

`benches/array.sp` measures every row kind of every array on an instance of its own. The
first branch of the row is a diode fed its design current (1 uA per square of unit for
nfet and 0.3 uA for pfet), and every other gate and drain net of the row follows its
drain voltage through an ammeter. Every unit of the row therefore sees one gate and one
drain voltage, with sources, body and dummies on the rail. In the instance of the main
rows the cascode gates and drains follow the same voltage as their sources, and in the
instance of the cascode row every main-row net is on the rail, so the other row carries
no current. `copy_error_pct` is the worst branch's |I / (n I1 / n1) - 1| in percent,
with n the branch's units and I1 and n1 those of the first branch, and each branch's
figure is printed below it. A branch whose source is a held net (the start-up device MSU,
whose source is VCN) carries no current there and is printed as not compared. The
project's own row `array_copy_error` in `signoff/primitives.toml` holds it to 1% at the 45
points of the mirror row.

At those points the worst figure is 0.0715%, from the cascode row of array_n_cascode at
ff, -20 C, every supply (`signoff run signoff/primitives.toml` at 572f5a8). Among the
OTA's arrays the sinks are worst, 0.0205%. On the schematic netlists every array reads
below 1e-8%, but array_ota_tops, where each held cascode unit leaks about 1 pA from its
source junction onto XP, the reference's drain, so MDIO and MDIOO read 5.4e-5%.

`tests/test_array_bench.py` holds the measurement to hand values on copies of the
schematic netlists. With one MFIX unit of the sources taken out (27 of 28) the bench reads
3.57143%, which is 100/28 by hand, and with one MTCN unit of the tops' cascode row
taken out it reads 14.2857%, or 100/7. Trading the drains of MSINKN and MREF in the sinks
reads 600%, the hand value of 21 units where 3 were designed. A failed operating point or
a missing cell prints no figure, and the deck's own nodes cannot meet a net of the cell.

## Route shielding bench

`benches/route.sp` drives the SIG of every route with ac 1 V at 1 MHz (on a DC level of
VDD/2, which the capacitances ignore) and holds SHIELD at ground through a 0 V source.
`shield_fraction` is the magnitude of the SHIELD current over that of the SIG current,
which is the share of SIG's capacitance that ends on SHIELD. The row `route_shielding`
asks for at least 0.90 at tt.

The capacitance to substrate must count as unshielded. Magic names the substrate
`VSUBS`, and the netlist that `signoff extract signoff/primitives.toml CELL` writes
renames it `untied_substrate` and ties it to ground through 1 mohm inside the cell. That
current reaches ground without passing the SHIELD source, so no substrate port is needed.
The tests extract with Magic themselves and tie `VSUBS` to ground in the same way.

| Cell | Path | shield_fraction |
|---|---|---|
| route_m3_straight | metal 3, 20 um straight | 0.9956 |
| route_m3_bend | metal 3, 12 um and 8 um, left turn | 0.9910 |
| route_m3_long | metal 3, 100 um straight | 0.9991 |
| route_m4_bend | metal 4, 10 um and 15 um, right turn | 0.9947 |
| route_m3_two_bends | metal 3, U-turn of 15, 5 and 15 um | 0.9967 |
| route_m3_three_bends | metal 3, 12, 8, 8 and 12 um, left, left and right | 0.9955 |
| route_m2_two_bends | metal 2, S of 6, 4 and 8 um | 0.9973 |

The figures are from `signoff sim signoff/primitives.toml route --corner tt`, and those
of the three routes with several bends from `signoff run signoff/primitives.toml` at
572f5a8, which reads the same figures for the other four. Nearly
all of what is left unshielded is the fringe of the signal's two open ends, so a longer
route scores higher.

For route_m3_straight (0.3 um at 0.3 um, 20 um) a hand calculation from the capacitance
tables of the kit's Magic tech file gives 5849 aF from SIG to SHIELD against 5595 aF
extracted, and 24.6 aF to substrate both ways. By hand each um of route has 25.9 aF of
plate area under the signal, 2 x 105.7 aF of sidewall coupling to the shield wires
(74.0 aF/um over the 0.3 um spacing plus 0.40 um) and 2 x 27.6 aF of fringe onto the
plate in the gaps. The fringe is 69.85 aF/um times the share of a quarter plane that the
gap spans, seen from the 0.42 um between metal 2 and metal 3. The ends add 2 x 0.3 um x
40.99 aF/um to substrate. `tests/test_route_bench.py` holds the extraction to the hand
figure within 30% and the fraction within 0.01, on its own Magic extraction, which gives
the same capacitances as signoff's for this cell.

Note that the row does not need the plate. A copy whose plate lies only under the shield
wires reads 0.9638 against 0.9956 with it, as printed by
`.venv/bin/python -m pytest -s tests/test_route_bench.py -k without_plate`, because the
shield wires alone take most of the field in Magic's model. The plate cuts the unshielded share from 3.6% to 0.44%, and the
test asks for at least a factor of 4 there.


## Resistor ratio bench

`benches/resistor.sp` puts 100 mV across every resistor of every array, from
VDD/2 + 50 mV at P to VDD/2 - 50 mV at N, with `B` and `DUM` at ground, and reads the
current in the source at N. For every pair of resistors X and Y of an array it prints
`ratio_error_pct`, |R(X) / R(Y) - 1| in %, because all resistors of an array are drawn
equal, and a line with each resistor's value. The row `resistor_ratio` asks for at most
0.1 % at every corner and at -20, 27 and 85 C.

The figures below come from `signoff sim signoff/primitives.toml resistor -j 2` on the
extracted netlists (run S2, at d58ff40). The worst is 0.0216 % at ff, 85 C.

| Cell | Resistors | Value at tt, 27 C | Worst ratio_error_pct |
|---|---|---|---|
| res_xhigh_cmfb | 2 x 8 x 13.6 um, 0.35 um | 0.801 Mohm | 0.00031 % |
| res_high_w0p69_r2 | 2 x 2 x 5 um, 0.69 um | 5.87 kohm | 0.0155 % |
| res_xhigh_w0p69_r4 | 4 x 2 x 2 um, 0.69 um | 12.7 kohm | 0.0216 % |

In the four-resistor array the values step by about 0.8 ohm from A to D, because each
resistor's metal 2 tracks lie at another distance from the row and the port labels sit
at the track centres. That is 0.007 % a step, a seventh of the limit at its largest.
The short `res_high_po` array shows the same effect between its two resistors.

`tests/test_resistor_bench.py` runs the same deck on the generated netlists. One segment
of one CMFB resistor drawn 0.11 um longer must read 0.1016 % (past the limit) and 0.10 um
longer 0.0923 % (inside it), with the longer segment in A and then in B. The value of
`res_xhigh_cmfb` is held within 1% of a hand calculation from the kit's continuous
model: 2000 ohm a square over the effective length and width, a head resistance of
188.2 / (weff + 1.41) ohm at each end, and the temperature coefficients from 25 C. Run V
(`.venv/bin/python -m pytest -s tests/test_resistor_bench.py -k hand`) printed
`res_xhigh_cmfb: 800421 ohm measured, 798449 ohm by hand`.
