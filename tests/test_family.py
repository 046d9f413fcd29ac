import re

import pytest

from kiln_sync import family


@pytest.mark.parametrize(
    "args, parameter, value, allowed",
    [
        (("latchpair", 3, None, 1), "stages", "3", "none"),
        (("rstsync", 2, "set", 1), "clear", "set", "reset"),
        (("rstsync", 4, "reset", 1), "stages", "4", "2, 3"),
        (("sync", 1, "reset", 1), "stages", "1", "2, 3"),
        (("sync", 4, "reset", 1), "stages", "4", "2, 3"),
        (("sync", 2, "reset", 3), "drive", "3", "1, 2"),
        (("fifo", 2, "reset", 1), "function", "fifo", "sync, rstsync, latchpair, pulsesync, rstfilt"),
        (("sync", 2.0, "reset", 1), "stages", "2.0", "2, 3"),
        (("sync", 2.5, "reset", 1), "stages", "2.5", "2, 3"),
        (("sync", "2.0", "reset", 1), "stages", "'2.0'", "2, 3"),
        (("sync", 2, "reset", 1.0), "drive", "1.0", "1, 2"),
        (("sync", 2, "reset", True), "drive", "True", "1, 2"),
    ],
)
def test_refusal_names_parameter_value_and_allowed(args, parameter, value, allowed):
    with pytest.raises(family.Refused) as caught:
        family.cell(*args)
    head, tail = str(caught.value).split("allowed:")
    assert re.search(rf"\b{parameter}\b", head)
    assert re.search(rf"(?<![\w.]){re.escape(value)}(?![\w.])", head)
    assert tail.strip() == allowed


@pytest.mark.parametrize(
    "args, name",
    [
        (("sync", "2", "reset", "1"), "ks_sync2r_1"),
        (("sync", 2, "reset", 1), "ks_sync2r_1"),
        (("rstsync", "2", "reset", "1"), "ks_rstsync2_1"),
        (("rstsync", 3, "reset", 1), "ks_rstsync3_1"),
        (("latchpair", None, None, "1"), "ks_latchpair_1"),
        (("pulsesync", "2", "reset", "1"), "ks_pulsesync_1"),
        (("rstfilt", None, "reset", "1"), "ks_rstfilt_1"),
    ],
)
def test_allowed_cell_names(args, name):
    cell = family.cell(*args)
    assert cell.name == name
    assert family.by_name(name) == cell


def test_cli_refusal_writes_nothing(run_cli, tmp_path):
    result = run_cli("params", "latchpair", "--stages", "3")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "stages 3 is not allowed for function latchpair" in result.stderr
    assert list(tmp_path.iterdir()) == []
