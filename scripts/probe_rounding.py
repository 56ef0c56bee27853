#!/usr/bin/env python3
"""Which sizes the kit's generators round: each case is drawn alone and measured in its GDS."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rislay import magic  # noqa: E402

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)

RING_OPTIONS = ("plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1 "
                "viagb 0 viagt 0 viagl 0 viagr 0")
CONTACT_SIZE = Decimal("0.17")

# messages of the kit's parameter checks, which clamp a value instead of failing
KIT_CHECKS = ("must be", "can't be")


@dataclass
class Case:
    name: str
    kind: str
    device: str
    w: str
    l: str = "0"
    nf: int = 1

    def describe(self, w, l):
        if self.kind == "ring":
            return f"inner {w} x {l}"
        fingers = f" nf {self.nf}" if self.nf > 1 else ""
        return f"W {w} L {l}{fingers}"

    def tcl(self):
        if self.kind == "mos":
            return [f"magic::gencell sky130::sky130_fd_pr__{self.device} unit "
                    f"w {self.w} l {self.l} nf {self.nf} m 1 guard 0 topc 1 botc 0"]
        if self.kind == "ring":
            # the procedure takes the size of the contact centre line
            width = Decimal(self.w) + CONTACT_SIZE
            height = Decimal(self.l) + CONTACT_SIZE
            return [f"sky130::guard_ring {width} {height} "
                    f"[dict merge $sky130::ruleset {{{RING_OPTIONS}}}]"]
        return [f"magic::gencell sky130::sky130_fd_pr__{self.device} unit "
                f"w {self.w} l {self.l} m 1 nx 1 guard 0"]


def mos_cases():
    cases = []
    for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        shortest = "0.35" if device == "pfet_01v8_lvt" else "0.15"
        odd_short = "0.355" if device == "pfet_01v8_lvt" else "0.155"
        for w in ("0.425", "1.005", "5.005", "20.005"):
            cases.append(Case(f"{device} W", "mos", device, w, shortest))
        for l in (odd_short, "1.005", "4.005"):
            cases.append(Case(f"{device} L", "mos", device, "1", l))

    # on the 10 nm grid, for comparison
    cases.append(Case("nfet_01v8 W", "mos", "nfet_01v8", "0.43", "0.15"))
    cases.append(Case("nfet_01v8 L", "mos", "nfet_01v8", "1", "0.16"))

    # fingers
    cases.append(Case("nfet_01v8 nf", "mos", "nfet_01v8", "2", "0.5", 4))
    cases.append(Case("nfet_01v8 nf", "mos", "nfet_01v8", "0.425", "0.15", 3))
    cases.append(Case("nfet_01v8 nf", "mos", "nfet_01v8", "1.005", "0.5", 4))
    cases.append(Case("pfet_01v8_lvt nf", "mos", "pfet_01v8_lvt", "5.005", "1", 5))
    cases.append(Case("pfet_01v8_lvt nf", "mos", "pfet_01v8_lvt", "5", "1.005", 20))
    return cases


def ring_cases():
    sizes = [("2", "2"), ("2.005", "2.005"), ("3.005", "1.5"), ("10.005", "10.005"), ("0.605", "0.605")]
    return [Case("guard_ring psd", "ring", "guard_ring", w, h) for w, h in sizes]


def resistor_cases():
    cases = []
    step = Decimal("0.005")
    for device, width in (("res_xhigh_po_0p35", "0.35"), ("res_high_po_0p35", "0.35"),
                          ("res_high_po_0p69", "0.69")):
        for l in ("0.505", "1.005", "17.505", "17.5"):
            cases.append(Case(f"{device} L", "res", device, width, l))

        # each generator has one fixed width, so try a step either side of it
        for w in (Decimal(width) - step, Decimal(width) + step):
            cases.append(Case(f"{device} W", "res", device, str(w), "2"))
    return cases


def merged(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def micrometres(value, layout):
    return (Decimal(value) * Decimal(str(layout.dbu))).normalize()


def measure(case, gds):
    """Drawn widths and lengths (for a ring, inner widths and heights) as sets in um."""
    layout = db.Layout()
    layout.read(str(gds))

    if case.kind == "mos":
        gates = (merged(layout, POLY) & merged(layout, DIFF)).merged()
        boxes = [polygon.bbox() for polygon in gates.each()]
        if len(boxes) != case.nf:
            raise RuntimeError(f"{case.name}: {len(boxes)} gates drawn for nf {case.nf} in {gds}")
        return ({micrometres(box.height(), layout) for box in boxes},
                {micrometres(box.width(), layout) for box in boxes})

    if case.kind == "ring":
        tap = merged(layout, TAP)
        if tap.count() != 1:
            raise RuntimeError(f"{case.name}: expected one tap loop in {gds}")
        holes = (db.Region(tap.bbox()) - tap).merged()
        if holes.count() != 1:
            raise RuntimeError(f"{case.name}: the tap loop is not closed in {gds}")
        inner = holes.bbox()
        return {micrometres(inner.width(), layout)}, {micrometres(inner.height(), layout)}

    body = merged(layout, POLY_RESISTOR)
    if body.count() != 1:
        raise RuntimeError(f"{case.name}: expected one resistor body in {gds}")
    box = body.bbox()
    return {micrometres(box.width(), layout)}, {micrometres(box.height(), layout)}


def run(case, number, folder):
    name = f"case{number}"
    script = magic.Tcl(name)
    script.add("box values 0 0 0 0")
    for line in case.tcl():
        script.add(line)
    output = magic.run(script.text(), folder / name, name=name, expect=[f"{name}.gds"])
    widths, lengths = measure(case, folder / name / f"{name}.gds")
    after_script = output.split(f'Loading "{name}.tcl" from command line.', 1)[-1]
    notes = [line.strip() for line in after_script.splitlines()
             if any(word in line for word in KIT_CHECKS)]
    return widths, lengths, notes


def values(found):
    return " / ".join(format(value, "f") for value in sorted(found))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="leave the Magic runs in this folder")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()

    cases = mos_cases() + ring_cases() + resistor_cases()
    with tempfile.TemporaryDirectory(prefix="probe_rounding_") as scratch:
        folder = args.keep or Path(scratch)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda item: run(item[1], item[0], folder), enumerate(cases)))

    print(f"{'case':<22} {'requested':<26} {'drawn':<30} rounded")
    for case, (widths, lengths, notes) in zip(cases, results):
        exact = widths == {Decimal(case.w)} and lengths == {Decimal(case.l)}
        requested = case.describe(case.w, case.l)
        drawn = case.describe(values(widths), values(lengths))
        line = f"{case.name:<22} {requested:<26} {drawn:<30} {'no' if exact else 'yes'}"
        if notes:
            line += f"  (kit: {'; '.join(notes)})"
        print(line)


if __name__ == "__main__":
    main()
