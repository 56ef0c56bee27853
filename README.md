# Rislay

Rislay is a Python library of layout primitives for the sky130 process, and the analog
blocks built from them. Python writes Magic Tcl that calls the kit's own device
generators, places the units on the 5 nm grid, routes them and labels the ports. Each
layout gets a SPICE netlist written beside it from the same Python objects, and both
are judged by the `signoff` command.

The first primitive is the common-centroid differential pair with dummies. Its sizes
are listed in `cells/sweep.toml`, and every entry is built and signed off.

## Set-up

On a fresh machine with the tools below, from the project's root:

    make
    make test

`make` builds every layout and netlist and runs sign-off. `make test` is the test
command that CI calls: it builds everything from source, runs pytest, runs
`signoff run signoff/primitives.toml` whole, prints the time of each stage and prints
`signoff/pending`. `.ci/run` installs the apt packages and the Python environment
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

The process kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN`
means that everything still failing is listed in `signoff/pending`, which is not a
sign-off. No release is cut while that list holds a row.

## Common-centroid pair

`Pair` takes the device, the width W and length L of one finger, the fingers per unit
(nf), the units per half and the dummy units at each row end. The units sit in one row
in the order ABBA, repeated for larger unit counts, with dummies at both ends. Dummy
gates, sources and drains are all on the `DUM` net.

| Port | Net |
|---|---|
| DA, DB | drains of half A and half B |
| GA, GB | gates of half A and half B |
| S | the shared source |
| B | body: the substrate tap of an nfet pair, the n-well tap of a pfet pair |
| DUM | every terminal of every dummy |

Gates are joined on metal 1 per unit and carried on metal 2 to metal 3 tracks above
the row. Drains and the source leave every contact strip through one via1 and one
via2 to metal 3 tracks below the row, so both halves see the same via count.

Sizes that the library refuses, before Magic runs and without writing anything: a W or
L off the 10 nm grid, W below 0.42 um, L below 0.15 um (0.35 um for `pfet_01v8_lvt`),
L above 20 um where the models end, more than 100 um of gate (W times nf) in one unit,
where the binned 1.8 V models end, an odd or single unit count per half, and an unknown
device. The kit's generators draw a W or L on an odd 5 nm step 5 nm larger (W 0.425 um
becomes 0.43 um, see `doc/generator_rounding.md`), and the probe of each unit refuses
any gate drawn at another size than requested. Coordinates stay on the 5 nm grid.

## Generated files

`signoff/primitives.toml` and `benches/pair.sp` are generated from `cells/sweep.toml`
by `python -m rislay config` and `python -m rislay bench`. `make test` fails when
either is out of date. `signoff/primitives.limits.toml` is the locked specification,
copied with `rsync -rl --exclude pending ../shared/lock/ .` and never edited.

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
