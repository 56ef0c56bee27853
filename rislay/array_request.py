"""The request of a matched array: its unit, rows and branches, from a sweep entry.

An entry names its branches in full, or names devices of a sizes file (the OTA's
design/ota_fc/sizes.toml), from which the unit, counts and nets are taken. Both the
generator and the layout proofs read the request through here.
"""

import tomllib
from pathlib import Path

from .tech import SizeError, check_keys, check_name

KEYS = ("name", "device", "w", "l", "nf", "rows", "dummies", "gate", "source", "branches",
        "cascode_l", "cascode_gate", "cascodes", "sizes", "unmatched")
BRANCH_KEYS = ("name", "units", "drain", "gate", "source", "diode", "matched")
RESERVED = ("B", "DUM")
MODEL_PREFIX = "sky130_fd_pr__"


def whole(value, name, least):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SizeError(f"{name} = {value!r} must be a whole number, at least {least}")
    return value


def net_name(value, what):
    if not isinstance(value, str) or not value.replace("_", "").isalnum():
        raise SizeError(f"{what} = {value!r} must be a net name of letters, digits and underscores")
    if value in RESERVED:
        raise SizeError(f"{what} = {value!r} is taken: B is the array's body and DUM its dummies")
    return value


def read_branch(item, row, gate, source, where):
    if not isinstance(item, dict):
        raise SizeError(f"{where}: a branch must be a table, not {item!r}")
    unknown = set(item) - set(BRANCH_KEYS)
    if unknown:
        raise SizeError(f"{where}: unknown branch key {sorted(unknown)[0]!r}")
    for key in ("name", "units"):
        if key not in item:
            raise SizeError(f"{where}: a branch has no {key}")
    name = item["name"]
    check_name(name)
    if name == "DUM":
        raise SizeError(f"{where}: branch name DUM is taken by the array's dummies")
    units = whole(item["units"], f"branch {name} units", 1)
    diode = item.get("diode", False)
    matched = item.get("matched", True)
    for key, value in (("diode", diode), ("matched", matched)):
        if not isinstance(value, bool):
            raise SizeError(f"branch {name}: {key} = {value!r} must be true or false")
    gate_net = net_name(item.get("gate", gate), f"branch {name} gate")
    if source is None and "source" not in item:
        raise SizeError(f"branch {name}: a cascode branch needs its source, the drain below it")
    source_net = net_name(item.get("source", source), f"branch {name} source")
    if diode:
        if "drain" in item and item["drain"] != gate_net:
            raise SizeError(f"branch {name}: a diode's drain is its gate {gate_net}, "
                            f"not {item['drain']!r}")
        drain_net = gate_net
    else:
        drain_net = net_name(item.get("drain", f"D{name}"), f"branch {name} drain")
    if drain_net == source_net:
        raise SizeError(f"branch {name}: drain and source are both {drain_net}")
    return {"name": name, "units": units, "drain": drain_net, "gate": gate_net,
            "source": source_net, "diode": diode, "matched": matched, "row": row}


def from_sizes(entry):
    """The full entry of an array whose branches are devices of a sizes file."""
    path = Path(entry["sizes"])
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"array {entry.get('name')!r}: no sizes file {path}")
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"array {entry.get('name')!r}: {path}: {error}")
    devices = {device["name"]: device for device in data.get("device", [])}
    unmatched = entry.get("unmatched", [])
    if not isinstance(unmatched, list):
        raise SizeError(f"unmatched = {unmatched!r} must be a list of device names")

    def pick(names, what):
        if not isinstance(names, list) or not names:
            raise SizeError(f"{what} = {names!r} must be a list of device names of {path}")
        found = []
        for name in names:
            if name not in devices:
                raise SizeError(f"{what}: {name!r} is no device of {path}")
            found.append(devices[name])
        return found

    main = pick(entry["branches"], "branches")
    cascodes = pick(entry["cascodes"], "cascodes") if "cascodes" in entry else []
    for name in unmatched:
        if name not in [device["name"] for device in main + cascodes]:
            raise SizeError(f"unmatched: {name!r} is no branch of this array")

    def unit(group, what):
        sizes = {(device["model"], str(device["w"]), str(device["l"]), device["nf"]) for device in group}
        if len(sizes) != 1:
            raise SizeError(f"{what}: the devices {', '.join(device['name'] for device in group)} "
                            "are not of one unit (model, w, l and nf)")
        return sizes.pop()

    model, w, l, nf = unit(main, "branches")
    bodies = {device["b"] for device in main + cascodes}
    if len(bodies) != 1:
        raise SizeError(f"the branches have bodies {', '.join(sorted(bodies))}; the array has one body B")
    full = {key: value for key, value in entry.items()
            if key not in ("sizes", "branches", "cascodes", "unmatched")}
    full.update({"device": model.removeprefix(MODEL_PREFIX), "w": w, "l": l, "nf": nf})

    def branch(device):
        item = {"name": device["name"], "units": device["count"], "gate": device["g"],
                "source": device["s"], "matched": device["name"] not in unmatched}
        if device["d"] == device["g"]:
            item["diode"] = True
        else:
            item["drain"] = device["d"]
        return item

    full["branches"] = [branch(device) for device in main]
    if cascodes:
        cascode_model, cascode_w, cascode_l, cascode_nf = unit(cascodes, "cascodes")
        if (cascode_model, cascode_w, cascode_nf) != (model, w, nf):
            raise SizeError("cascodes: the cascode row must have the device, w and nf of the array")
        full["cascode_l"] = cascode_l
        full["cascodes"] = [branch(device) for device in cascodes]
    return full


def read(entry):
    """The request as a plain dict with every default filled in."""
    if not isinstance(entry, dict):
        raise SizeError(f"an array entry must be a table, not {entry!r}")
    if "sizes" in entry:
        for key in ("device", "w", "l", "nf"):
            if key in entry:
                raise SizeError(f"array {entry.get('name')!r}: {key} comes from the sizes file")
        check_keys("array", entry, KEYS, ("name", "sizes", "branches"))
        entry = from_sizes(entry)
    check_keys("array", entry, KEYS, ("name", "device", "w", "l", "branches"))
    name = entry["name"]
    check_name(name)
    gate = net_name(entry.get("gate", "G"), "gate")
    source = net_name(entry.get("source", "S"), "source")
    request = {"name": name, "device": entry["device"], "w": entry["w"], "l": entry["l"],
               "nf": whole(entry.get("nf", 1), "nf", 1),
               "rows": whole(entry.get("rows", 1), "rows", 1),
               "dummies": whole(entry.get("dummies", 1), "dummies", 1),
               "cascode_l": entry.get("cascode_l")}
    items = entry["branches"]
    if not isinstance(items, list) or not items:
        raise SizeError(f"array {name!r}: branches must be a list of at least one branch")
    branches = [read_branch(item, "main", gate, source, f"array {name!r}") for item in items]
    cascodes = entry.get("cascodes")
    if cascodes is not None:
        if not isinstance(cascodes, list) or not cascodes:
            raise SizeError(f"array {name!r}: cascodes must be a list of at least one branch")
        if request["cascode_l"] is None:
            raise SizeError(f"array {name!r}: a cascode row needs cascode_l")
        cascode_gate = net_name(entry.get("cascode_gate", "GC"), "cascode_gate")
        branches += [read_branch(item, "cascode", cascode_gate, None, f"array {name!r}")
                     for item in cascodes]
    elif request["cascode_l"] is not None or "cascode_gate" in entry:
        raise SizeError(f"array {name!r}: cascode_l and cascode_gate need a cascode row (cascodes)")

    names = [branch["name"] for branch in branches]
    for branch in branches:
        if names.count(branch["name"]) > 1:
            raise SizeError(f"array {name!r}: branch name {branch['name']!r} appears twice")
    drains = {}
    for branch in branches:
        other = drains.setdefault(branch["drain"], branch["name"])
        if other != branch["name"]:
            raise SizeError(f"array {name!r}: branches {other} and {branch['name']} share the drain "
                            f"{branch['drain']}; each branch has a drain track of its own")
    request["branches"] = branches
    return request


def ports(request):
    """Every net of the array, drains, gates and sources of the main rows, then of the cascode
    row, then B and DUM."""
    found = []
    for row in ("main", "cascode"):
        for key in ("drain", "gate", "source"):
            for branch in request["branches"]:
                if branch["row"] == row and branch[key] not in found:
                    found.append(branch[key])
    return tuple(found) + RESERVED
