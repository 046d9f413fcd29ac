import importlib.util
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def run_cli(tmp_path):
    def run(*args):
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        return subprocess.run(
            [sys.executable, "-m", "kiln_sync", *args],
            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60,
        )

    return run


def bench(name):
    """The bench benches/NAME.py as a module, loaded once."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


def built(path):
    if not Path(path).is_file():
        raise FileNotFoundError(f"no {path}; `make test` builds it first")
    return path


@dataclass
class Built:
    layout: object
    cell: object
    width: int
    pin_shapes: dict
    routes: dict

    def region(self, name):
        from kiln_sync.row import layers

        index = self.layout.find_layer(*layers()[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def _labelled(drawing, ports):
    from kiln_sync.row import layers

    labels = {}
    index = drawing.layout.find_layer(*layers()["Metal1.text"])
    for shape in drawing.cell.shapes(index).each() if index is not None else ():
        if shape.is_text():
            point = shape.text.trans.disp
            labels.setdefault(shape.text_string, []).append(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = {port: db.Region() for port in ports}
    found[None] = db.Region()
    for piece in drawing.region("Metal1.pin").each():
        inside = db.Region(piece)
        names = [port for port in ports for box in labels.get(port, ()) if not inside.interacting(db.Region(box)).is_empty()]
        found[names[0] if len(names) == 1 else None].insert(piece)
    return found


# the layout that the build stage wrote, so that the cell is routed once a run
def drawn(cell, ports):
    from kiln_sync import layout

    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}; `make test` builds it first")
    newest = max(path.stat().st_mtime for path in (ROOT / "kiln_sync").glob("*.py"))
    if gds.stat().st_mtime < newest:
        raise RuntimeError(f"{gds} is older than the generator; `make test` builds it again")
    loaded = db.Layout()
    loaded.read(str(gds))
    width, routes = layout.read_routes(gds, cell)
    found = Built(loaded, loaded.cell(cell), width, {}, routes)
    found.pin_shapes = _labelled(found, ports)
    return found
