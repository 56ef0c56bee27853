"""Readers of the OTA's xschem export and bench logs, and the comparison of the export
with design/ota_fc/sizes.toml."""

import re
import tomllib
from collections import defaultdict
from pathlib import Path

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VCM", "IREF"]
GRID = 1e-9       # um; sizes are compared on the 10 nm grid, so a step of 0.01 um shows


class CheckError(RuntimeError):
    """An export or log that cannot be read, or that does not hold what it must."""


def subckt(text):
    """(name, ports, instance lines) of the one .subckt of an export, with continuation
    lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError("a continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not lines or not lines[0].lower().startswith(".subckt "):
        raise CheckError(f"the export does not open with .subckt: {lines[0] if lines else 'empty'!r}")
    header = lines[0].split()
    if ".ends" not in [line.lower() for line in lines]:
        raise CheckError("the export has no .ends")
    body = lines[1:lines.index(next(line for line in lines if line.lower() == ".ends"))]
    return header[1], header[2:], body


def instances(body):
    """{instance: (nets, model, {parameter: value})} from the instance lines."""
    found = {}
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise CheckError(f"not an instance of a kit device: {line!r}")
        parameters = {}
        nets = []
        model = None
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    parameters[key.upper()] = float(value)
                except ValueError:
                    raise CheckError(f"unparsed parameter {word!r} in {line!r}")
            elif model is None and word.startswith("sky130_fd_pr__"):
                model = word
            elif model is None:
                nets.append(word)
            else:
                raise CheckError(f"unparsed word {word!r} in {line!r}")
        if model is None:
            raise CheckError(f"no kit model in {line!r}")
        name = words[0][1:]
        if name in found:
            raise CheckError(f"instance {name} appears twice")
        found[name] = (nets, model, parameters)
    return found


def expected(sizes):
    """{device: what its instances must be} from sizes.toml."""
    wanted = {}
    for device in sizes["device"]:
        wanted[device["name"]] = {
            "model": device["model"], "count": device["count"], "W": device["w"] * device["nf"],
            "L": device["l"], "nf": device["nf"],
            "nets": [device["d"], device["g"], device["s"], device["b"]]}
    for item in sizes["resistor"]:
        wanted[item["name"]] = {"model": item["model"], "count": item["segments"], "L": item["l"],
                                "body": item["b"], "ends": item["ends"]}
    return wanted


def group(found):
    """{device: [instance names]}: an instance NAME_k belongs to NAME, or stands alone."""
    groups = defaultdict(list)
    for name in found:
        match = re.fullmatch(r"(.+)(?:_|\[)(\d+)\]?", name)
        groups[match.group(1) if match else name].append(name)
    return groups


def compare(text, sizes):
    """Every fault of the export against the sizes, as lines; none when they agree."""
    name, ports, body = subckt(text)
    faults = []
    if name != "ota_fc":
        faults.append(f"the subcircuit is {name}, not ota_fc")
    if ports != PORTS:
        faults.append(f"ports {' '.join(ports)}, not {' '.join(PORTS)}")
    found = instances(body)
    groups = group(found)
    wanted = expected(sizes)
    for device in sorted(set(groups) - set(wanted)):
        faults.append(f"{device}: in the export, not in sizes.toml")
    for device in sorted(set(wanted) - set(groups)):
        faults.append(f"{device}: in sizes.toml, not in the export")
    for device in sorted(set(wanted) & set(groups)):
        want = wanted[device]
        members = groups[device]
        if len(members) != want["count"]:
            faults.append(f"{device}: {len(members)} instances, sizes.toml has {want['count']}")
        for member in sorted(members):
            nets, model, parameters = found[member]
            if model != want["model"]:
                faults.append(f"{member}: model {model}, sizes.toml has {want['model']}")
            keys = ("W", "L", "nf") if "nets" in want else ("L",)
            for key in keys:
                value = parameters.get(key.upper())
                if value is None or abs(value - want[key]) > GRID:
                    faults.append(f"{member}: {key} {value}, sizes.toml has {want[key]:g}")
            if "nets" in want:
                if nets != want["nets"]:
                    faults.append(f"{member}: nets {' '.join(nets)} (d g s b), sizes.toml has "
                                  f"{' '.join(want['nets'])}")
            elif len(nets) != 3 or nets[2] != want["body"]:
                faults.append(f"{member}: body {nets[2] if len(nets) == 3 else nets}, sizes.toml has {want['body']}")
    return faults


def load_sizes(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no sizes")


def parse_show(text, keys):
    """{device: (count, {key: value})} from a log of 'device NAME count N' lines, each
    followed by ngspice's show of the device's first instance with the given keys."""
    devices = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("device ") and " count " in line:
            match = re.fullmatch(r"device (\S+) count (\d+)", line)
            if not match:
                raise CheckError(f"unparsed line {line!r}")
            if match.group(1) in devices or (current and current[0] == match.group(1)):
                raise CheckError(f"device {match.group(1)} printed twice")
            close(current, devices, keys)
            current = (match.group(1), int(match.group(2)), {})
        elif current and line and line.split(maxsplit=1)[0] in keys:
            key, *rest = line.split()
            if len(rest) != 1:
                raise CheckError(f"unparsed line {line!r}")
            current[2][key] = number(rest[0], line)
    close(current, devices, keys)
    if not devices:
        raise CheckError("the log holds no device lines")
    return devices


def close(current, devices, keys):
    if current is None:
        return
    name, count, values = current
    missing = set(keys) - set(values)
    if missing:
        raise CheckError(f"device {name}: no {sorted(missing)[0]} in the log")
    devices[name] = (count, values)


def parse_op(text):
    """({device: (margin V, current uA)}, supply uA) from the op bench's log; the margin
    is |vds| - |vdsat| and the current N |id| for N instances."""
    supply = None
    for line in text.splitlines():
        if line.startswith("supply_ua"):
            match = re.fullmatch(r"supply_ua = (\S+)", line.strip())
            if not match:
                raise CheckError(f"unparsed line {line!r}")
            supply = number(match.group(1), line)
    try:
        shown = parse_show(text, ("id", "vds", "vdsat"))
    except CheckError as error:
        raise CheckError(f"the op log: {error}") from None
    if supply is None:
        raise CheckError("the op log holds no supply current")
    return {name: (abs(values["vds"]) - abs(values["vdsat"]), count * abs(values["id"]) * 1e6)
            for name, (count, values) in shown.items()}, supply


def parse_nodes(text):
    """{node: volts} from the op bench's 'node NAME = value' lines, each node once."""
    found = {}
    for line in text.splitlines():
        if line.startswith("node "):
            match = re.fullmatch(r"node (\w+) = (\S+)", line.strip())
            if not match:
                raise CheckError(f"unparsed line {line!r}")
            if match.group(1) in found:
                raise CheckError(f"node {match.group(1)} printed twice")
            found[match.group(1)] = number(match.group(2), line)
    if not found:
        raise CheckError("the op log holds no node lines")
    return found


POWERUP_FIGURES = ("cm_error_mv", "cm_offset_mv", "settle_us", "idd_ua")


def parse_powerup(text):
    """{figure: value} of the power-up bench, each printed exactly once."""
    return figures(text, POWERUP_FIGURES)


def figures(text, names):
    """{name: value} of bench figures printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise CheckError(f"{len(lines)} lines of {name} in the log")
        found[name] = number(lines[0].strip(), f"{name} = {lines[0]}")
    return found


def parse_startup(text):
    """(final CM error mV, settling time us) from the start-up bench's log."""
    found = {}
    for key in ("final_error_mv", "settle_us"):
        values = re.findall(rf"^{key} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise CheckError(f"{len(values)} lines of {key} in the start-up log")
        found[key] = number(values[0], key)
    return found["final_error_mv"], found["settle_us"]


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"unparsed number in {line!r}")
    if value != value:
        raise CheckError(f"not a number in {line!r}")
    return value


def least(margins):
    """(device, margin) of the least margin; the first by name of equal ones."""
    if not margins:
        raise CheckError("no margins")
    return min(sorted(margins.items()), key=lambda item: item[1][0])
