"""Rules that the project holds its own signoff/pending list to."""

from pathlib import Path


class PendingError(ValueError):
    """The pending list breaks a project rule."""


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} gives no reason")
        key = parts[0]
        if key.count(":") < 1 or any(not piece for piece in key.split(":")):
            raise PendingError(f"{path}:{number}: {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        found.append((key, parts[1].strip()))
    return found


def wildcards_on_existing(path, signoff_dir):
    """Rows with a wildcard whose configuration signoff/NAME.toml exists."""
    configurations = {toml.stem for toml in Path(signoff_dir).glob("*.toml")
                      if not toml.name.endswith(".limits.toml")}
    bad = []
    for key, _ in rows(path):
        name = key.split(":", 1)[0]
        if "*" in key and name.split("-", 1)[0] in configurations:
            bad.append(key)
    return bad
