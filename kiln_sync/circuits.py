from dataclasses import dataclass
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH = 0.13


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = LENGTH

    @property
    def model(self):
        return NMOS if self.kind == "n" else PMOS

    @property
    def bulk(self):
        return "VSS" if self.kind == "n" else "VDD"


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    devices: tuple


# widths in um; the first stage's master and slave loops are wider than the
# other latches to shorten their resolution time constants (the slave holds an
# undecided value through CLK low while it drives the open second master), the
# input gates are narrow to delay D, and the last stage's forward gate, slave
# transfer gate and the output inverter are sized for CLK to Q. No nmos is
# wider than 0.9 um, which keeps it 0.31 um from the row's NWell (NW.d).
SIZES = {
    "clock": (0.9, 1.12),
    "clock_buffer": (0.54, 0.84),
    "input": (0.3, 0.3),
    "input_buffer": (0.9, 0.3),
    "transfer": (0.42, 0.42),
    "latch": (0.42, 0.42),
    "regen": (0.54, 0.84),
    "hold": (0.64, 0.64),
    "forward": (0.9, 1.0),
    "slave": (0.54, 1.0),
    "output": {1: (0.9, 1.12), 2: (1.8, 2.24)},
}


def inverter(devices, tag, a, y, widths):
    wn, wp = widths
    devices.append(Device(f"MN{tag}", "n", y, a, "VSS", wn))
    devices.append(Device(f"MP{tag}", "p", y, a, "VDD", wp))


def transfer(devices, tag, a, y, on_n, on_p, widths):
    wn, wp = widths
    devices.append(Device(f"MN{tag}", "n", y, on_n, a, wn))
    devices.append(Device(f"MP{tag}", "p", y, on_p, a, wp))


def _size(value):
    return f"{value:.2f}u"


def cdl(circ: Circuit) -> str:
    lines = [
        f"* {circ.name}: written by kiln_sync.circuits from the circuit description",
        f".SUBCKT {circ.name} {' '.join(circ.ports)}",
        "*.PININFO " + " ".join(
            [f"{p}:I" for p in circ.inputs] + [f"{p}:O" for p in circ.outputs] + ["VDD:B", "VSS:B"]
        ),
    ]
    for device in circ.devices:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} w={_size(device.width)} l={_size(device.length)}"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(circ: Circuit, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl(circ))
    return path
