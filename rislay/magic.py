"""Magic Tcl writer and the batch runner."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .tech import to_grid, um

DONE_MARK = "RISLAY-DONE"
ERROR_MARK = "RISLAY-ERROR"

# Magic reports some failed commands, a bad layer name among them, only in its output
COMPLAINT = re.compile(r"^(Unrecognized|Unknown|Error|Usage|Invalid|Bad)\b")


class MagicError(RuntimeError):
    """Magic failed; the message carries the log's last lines."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def magicrc():
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"kit set-up for Magic not found: {path}")
    return path


class Tcl:
    """Lines of a Magic script, with coordinates in grid steps."""

    def __init__(self, top):
        self.top = top
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        self.add(f"box values {um(x1)}um {um(y1)}um {um(x2)}um {um(y2)}um")

    def paint(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box {(x1, y1, x2, y2)}")
        self.box(x1, y1, x2, y2)
        self.add(f"paint {layer}")

    def label(self, text, layer, x1, y1, x2, y2, port=None):
        self.box(x1, y1, x2, y2)
        self.add(f"label {text} c {layer}")
        if port is not None:
            self.add(f"port make {port}")

    def finish(self, shapes, labels, ring=None):
        """The guard ring, the painted shapes and the port labels of a primitive, then the
        script. Each label (text, layer, (x, y)) is a port on a 0.2 um square, numbered in order."""
        if ring:
            cell, x, y = ring
            cell.draw(self, x, y)
        for layer, box in shapes:
            self.paint(layer, *box)
        half = to_grid("0.1", "label")
        for number, (text, layer, (x, y)) in enumerate(labels, start=1):
            self.label(text, layer, x - half, y - half, x + half, y + half, port=number)
        return self.text()

    def text(self):
        body = "\n".join("    " + line for line in self.lines)
        return (
            "drc off\n"
            "snap internal\n"
            f"if {{[catch {{\n"
            f"    load {self.top} -force\n"
            f"{body}\n"
            f"    select top cell\n"
            f"    gds write {self.top}.gds\n"
            f"}} message]}} {{\n"
            f"    puts \"{ERROR_MARK}: $message\"\n"
            f"}} else {{\n"
            f"    puts \"{DONE_MARK}\"\n"
            f"}}\n"
            "quit -noprompt\n"
        )


def run(script_text, run_dir, name="build", timeout=600, expect=()):
    """Run one Magic script in its own folder; raise MagicError on any failure."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / f"{name}.tcl"
    script.write_text(script_text)
    log_path = run_dir / f"{name}.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as timed_out:
        output = timed_out.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log_path.write_text(output)
        raise MagicError(f"magic timed out after {timeout} s in {run_dir}\n" + _tail(output))
    log_path.write_text(result.stdout)
    output = result.stdout
    if ERROR_MARK in output or DONE_MARK not in output or result.returncode != 0:
        raise MagicError(f"magic failed in {run_dir} (exit {result.returncode})\n" + _tail(output))
    script_output = output.split(f'Loading "{script.name}" from command line.', 1)[-1]
    complaints = [line for line in script_output.splitlines() if COMPLAINT.match(line)]
    if complaints:
        raise MagicError(f"magic complained in {run_dir}: {complaints[0]}\n" + _tail(output))
    for expected in expect:
        if not (run_dir / expected).is_file():
            raise MagicError(f"magic wrote no {expected} in {run_dir}\n" + _tail(output))
    return output


def build(script_text, netlist_text, out_root, name):
    """Write NAME.tcl, NAME.gds and NAME.spice in out_root/NAME; return the GDS path."""
    run_dir = Path(out_root) / name
    run(script_text, run_dir, name=name, expect=[f"{name}.gds"])
    (run_dir / f"{name}.spice").write_text(netlist_text)
    return run_dir / f"{name}.gds"


def _tail(output, count=15):
    return "\n".join(output.rstrip().splitlines()[-count:])
