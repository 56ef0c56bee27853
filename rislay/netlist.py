"""SPICE netlists written beside every layout, from the same Python objects."""

from dataclasses import dataclass

from .tech import um


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int
    l: int

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} "
                f"{self.model} W={um(self.w)} L={um(self.l)}")


@dataclass(frozen=True)
class Res:
    """A kit resistor of fixed width, whose subcircuit takes the length alone."""

    name: str
    end1: str
    end2: str
    body: str
    model: str
    l: int

    def line(self):
        return f"X{self.name} {self.end1} {self.end2} {self.body} {self.model} L={um(self.l)}"


def subckt(name, ports, devices, header=()):
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines.extend(device.line() for device in devices)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
