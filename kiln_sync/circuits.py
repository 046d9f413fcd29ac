from dataclasses import dataclass
from pathlib import Path

from kiln_sync.family import Cell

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


def _inverter(devices, tag, a, y, widths):
    wn, wp = widths
    devices.append(Device(f"MN{tag}", "n", y, a, "VSS", wn))
    devices.append(Device(f"MP{tag}", "p", y, a, "VDD", wp))


def _transfer(devices, tag, a, y, on_n, on_p, widths):
    wn, wp = widths
    devices.append(Device(f"MN{tag}", "n", y, on_n, a, wn))
    devices.append(Device(f"MP{tag}", "p", y, on_p, a, wp))


def _stage(devices, k, data, clear, first, last):
    # master is open while CLK is low, slave while CLK is high
    m, mb = f"m{k}", f"m{k}b"
    t, s = f"t{k}", f"s{k}"
    tag = f"{k}"
    forward = SIZES["regen"] if first else SIZES["forward"] if last else SIZES["latch"]
    feedback = SIZES["regen"] if first else SIZES["latch"]

    _transfer(devices, f"{tag}TM", data, m, "ckb", "ck", SIZES["input"] if first else SIZES["transfer"])

    # forward gate of the master: nand with the clear input
    wn, wp = forward
    devices.append(Device(f"MN{tag}MA", "n", mb, m, f"x{k}", wn))
    devices.append(Device(f"MN{tag}MB", "n", f"x{k}", clear, "VSS", wn))
    devices.append(Device(f"MP{tag}MA", "p", mb, m, "VDD", wp))
    # the clear pull-up only loads mb, so it stays at the latch size
    devices.append(Device(f"MP{tag}MB", "p", mb, clear, "VDD", SIZES["latch"][1]))

    # clocked feedback of the master
    wn, wp = feedback
    devices.append(Device(f"MN{tag}FA", "n", m, "ck", f"y{k}", wn))
    devices.append(Device(f"MN{tag}FB", "n", f"y{k}", mb, "VSS", wn))
    devices.append(Device(f"MP{tag}FA", "p", m, "ckb", f"z{k}", wp))
    devices.append(Device(f"MP{tag}FB", "p", f"z{k}", mb, "VDD", wp))

    # the last slave opens on CLK rising, not on ck, so that Q does not wait
    # for the second clock inverter. Its master's pmos stays on until ck
    # rises, and the slave before it has opened on the falling ckb, so s of
    # that stage can reach this master within one edge. A falling s passes
    # that pmos only and is held by the master's keeper; a rising s meets no
    # keeper and must come after ck is high, which the clk_to_q bench's race
    # figure measures.
    opens = "CLK" if last else "ck"
    _transfer(devices, f"{tag}TS", mb, t, opens, "ckb", SIZES["slave"] if last else SIZES["transfer"])
    _inverter(devices, f"{tag}SI", t, s, SIZES["hold"] if first else SIZES["latch"])

    # clocked feedback of the slave: nand with the clear input
    wn, wp = SIZES["hold"] if first else SIZES["latch"]
    devices.append(Device(f"MN{tag}SA", "n", t, "ckb", f"u{k}", wn))
    devices.append(Device(f"MN{tag}SB", "n", f"u{k}", s, f"v{k}", wn))
    devices.append(Device(f"MN{tag}SC", "n", f"v{k}", clear, "VSS", wn))
    devices.append(Device(f"MP{tag}SA", "p", t, opens, f"w{k}", wp))
    devices.append(Device(f"MP{tag}SB", "p", f"w{k}", s, "VDD", wp))
    devices.append(Device(f"MP{tag}SC", "p", f"w{k}", clear, "VDD", SIZES["latch"][1]))
    return s, t


def sync_circuit(cell: Cell) -> Circuit:
    if cell.function != "sync" or cell.clear != "reset":
        raise ValueError(f"{cell.name}: no circuit for function {cell.function!r} with clear {cell.clear!r} yet")
    devices = []

    # two narrow inverters delay D into the first master, so that the cell
    # holds D no longer after CLK than sg13g2_dfrbpq_1 does; the second one's
    # wide nmos loads di, which slows a rising D most
    _inverter(devices, "DI", "D", "di", SIZES["input"])
    _inverter(devices, "DD", "di", "dd", SIZES["input_buffer"])
    _inverter(devices, "CKB", "CLK", "ckb", SIZES["clock"])
    _inverter(devices, "CK", "ckb", "ck", SIZES["clock_buffer"])

    data = "dd"
    last_t = None
    for k in range(1, cell.stages + 1):
        data, last_t = _stage(devices, k, data, "RESET_B", first=(k == 1), last=(k == cell.stages))

    # the last stage's forward inverter only closes its feedback loop;
    # Q has an inverter of its own on the slave's stored node
    _inverter(devices, "Q", last_t, "Q", SIZES["output"][cell.drive])
    return Circuit(
        name=cell.name,
        ports=("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
        inputs=("CLK", "D", "RESET_B"),
        outputs=("Q",),
        devices=tuple(devices),
    )


def circuit(cell: Cell) -> Circuit:
    if cell.function == "sync":
        return sync_circuit(cell)
    raise ValueError(f"{cell.name}: no circuit for function {cell.function!r} yet")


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
