import os
import subprocess
import sys
from pathlib import Path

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


# one build of the cell serves every module, since routing it takes minutes
@pytest.fixture(scope="session")
def sync2r_drawing():
    from kiln_sync import family, layout

    return layout.build(family.by_name("ks_sync2r_1"))
