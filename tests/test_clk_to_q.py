import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import bench, built
from kiln_sync.spice import BenchError

clk_to_q = bench("clk_to_q")
CELL, KIT = clk_to_q.CELL, clk_to_q.KIT

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clk_to_q"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT}.spice"
CELL_NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# CLK to Q of sg13g2_dfrbpq_1 in the kit's Liberty at 0.174 ns and 0.039 pF: section, vdd, temp, rise and fall (ps)
LIBERTY = {
    "typ": ("mos_tt", 1.20, 25, 328.648, 306.808),
    "slow": ("mos_ss", 1.08, 125, 490.084, 466.850),
}

# The extracted kit cell runs 8.2 % faster than its Liberty on rise and 4.0 to 4.3 % on fall. A 0 to 100 % ramp
# given as the Liberty's 20 to 80 % moves both by about 8 % more, which this catches.
TOLERANCE = 0.10

TIMING_LOG = "timing_sg13g2_dfrbpq_1_typ.out"
HOLD_LOG = "hold_rise_sg13g2_dfrbpq_1_typ.out"
UNBRACKETED_LOG = "hold_rise_sg13g2_dfrbpq_1_unbracketed.out"
RACE_LOG = "race_ks_sync2r_1_typ.out"


def read(name):
    return (CASES / name).read_text()


def cell(rise, fall, hold_rise, hold_fall):
    picoseconds = {"clk_q_rise": rise, "clk_q_fall": fall, "hold_rise": hold_rise, "hold_fall": hold_fall, "clock_delay": 100,
                   "race": 40}
    return {name: value * 1e-12 for name, value in picoseconds.items()} | {"energy": 80e-15}


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.fixture(scope="module")
def kit_models(tmp_path_factory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("spiceinit")
    osdi = [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *osdi]) + "\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        patch.setenv("PDK", "ihp-sg13g2")
        yield kit / "libs.tech/ngspice/models/cornerMOSlv.lib"


@pytest.fixture(scope="module")
def kit_netlist():
    if not KIT_NETLIST.exists():
        subprocess.run(["signoff", "extract", "signoff/kiln_sync.toml", KIT], cwd=ROOT, check=True, timeout=300)
    return KIT_NETLIST


@pytest.fixture(scope="module")
def cell_netlist():
    return built(CELL_NETLIST)


def header(folder, corner, models):
    section, vdd, temp = LIBERTY[corner][:3]
    path = folder / f"{corner}.spice"
    path.write_text(f".lib {models} {section}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


# figures
@pytest.mark.parametrize("swap", [False, True])
def test_ratio_is_edge_by_edge(swap):
    # max over max passes 300/328 ps against the kit's 329/307
    ours, kit = (300, 328), (329, 307)
    if swap:
        ours, kit = ours[::-1], kit[::-1]
    values = clk_to_q.figures(cell(*ours, 0, 0), cell(*kit, 0, 0))
    assert values["sync2r_ratio"] == pytest.approx(328 / 307)


@pytest.mark.parametrize("swap", [False, True])
def test_hold_excess_is_edge_by_edge(swap):
    ours, kit = (86.3, -11.7), (-138.7, -125.8)
    if swap:
        ours, kit = ours[::-1], kit[::-1]
    values = clk_to_q.figures(cell(300, 300, *ours), cell(300, 300, *kit))
    assert values["sync2r_hold_excess_ps"] == pytest.approx(86.3 + 138.7)
    assert values[f"ks_hold_{'fall' if swap else 'rise'}_ps"] == pytest.approx(86.3)


@pytest.mark.parametrize("swap", [False, True])
def test_race_is_s1_less_ck(swap):
    # s1 moving 63.19 ps after ck is high is safe, and as early before it is not
    s1, ck = 3580.13e-12, 3516.94e-12
    if swap:
        s1, ck = ck, s1
    margin = clk_to_q.race(s1, ck)
    assert margin * 1e12 == pytest.approx(-63.19 if swap else 63.19)
    values = clk_to_q.figures(cell(300, 300, 0, 0) | {"race": margin}, cell(300, 300, 0, 0))
    assert values["sync2r_race_ps"] == pytest.approx((s1 - ck) * 1e12)


# log parsing
def test_recorded_logs():
    found = clk_to_q.timing(read(TIMING_LOG), 1.2)
    assert found["clk_q_rise"] == pytest.approx(301.813e-12)
    assert found["clk_q_fall"] == pytest.approx(293.752e-12)
    assert found["clock_delay"] == pytest.approx(119.253e-12)
    assert found["energy"] == pytest.approx(86.8054e-15)
    assert clk_to_q.hold(read(HOLD_LOG), 1.2, "rise") == pytest.approx(-138.672e-12)
    assert clk_to_q.race_margin(read(RACE_LOG), 1.2) == pytest.approx(63.19e-12)


@pytest.mark.parametrize("old, new", [
    ("result clk_q_rise 3.01813E-10", "result clk_q_rise 3.0181"),
    ("result energy 8.68054E-14", "result energy 8.68054E-1"),
    ("result clk_q_rise 3.01813E-10", "result clk_q_rise 3.01813E-"),
    ("result clk_q_rise 3.01813E-10", "result clk_q_ri"),
    ("result clk_q_rise 3.01813E-10", "result clk_q_rise nan"),
    ("result clk_q_rise 3.01813E-10", "result clk_q_rise 3.01813E-10 targ"),
    ("result clk_q_rise 3.01813E-10\n", ""),
    ("result energy 8.68054E-14\n", "result energy 8.68054E-14\nresult energy 8.68054E-14\n"),
    ("No. of Data Rows", "Error: no such vector xdut.clkpos\nNo. of Data Rows"),
    ("No. of Data Rows", "tran simulation(s) aborted\nNo. of Data Rows"),
], ids=["cut", "cut_energy", "cut_exponent", "cut_name", "nan", "trailing", "missing", "twice", "error", "aborted"])
def test_bad_timing_log_raises(old, new):
    with pytest.raises(BenchError):
        clk_to_q.timing(changed(read(TIMING_LOG), old, new), 1.2)


@pytest.mark.parametrize("old, new", [
    ("result early_level 1.2", "result early_level 5.37928E-08"),
    ("result late_level 5.37928E-08", "result late_level 1.2"),
    ("result hold -1.38672E-10\n", ""),
    ("result hold_lo -1.39063E-10", "result hold_lo -1.4E-10"),
], ids=["early_end_keeps_old", "late_end_takes_new", "missing", "not_one_step"])
def test_bad_hold_log_raises(old, new):
    with pytest.raises(BenchError):
        clk_to_q.hold(changed(read(HOLD_LOG), old, new), 1.2, "rise")


@pytest.mark.parametrize("old, new", [
    ("result s1_moves 3.58013E-09", "result s1_moves 3.5801"),
    ("result ck_high 3.51694E-09", "result ck_high 3.51694E-"),
    ("result ck_high 3.51694E-09", "result ck_hi"),
    ("result s1_moves 3.58013E-09", "result s1_moves nan"),
    ("result s1_moves 3.58013E-09", "result s1_moves 3.58013E-09 at"),
    ("result ck_high 3.51694E-09\n", ""),
    ("result s1_moves 3.58013E-09\n", "result s1_moves 3.58013E-09\nresult s1_moves 3.58013E-09\n"),
    ("result s1_moves", "Error: measure  s1_moves  when(WHEN) : out of interval\nresult s1_moves"),
    ("result s1_before", "doAnalyses: TRAN:  Timestep too small\nresult s1_before"),
    ("result s1_after 1.2", "result s1_after 3.63161E-07"),
    ("result s1_before -4.41003E-06", "result s1_before 1.2"),
    ("result s1_moves 3.58013E-09", "result s1_moves 4.9E-09"),
], ids=["cut", "cut_exponent", "cut_name", "nan", "trailing", "missing", "twice", "error", "timestep", "s1_stays_low",
        "s1_already_high", "after_the_run"])
def test_bad_race_log_raises(old, new):
    with pytest.raises(BenchError):
        clk_to_q.race_margin(changed(read(RACE_LOG), old, new), 1.2)


def test_recorded_search_not_bracketed():
    with pytest.raises(BenchError, match="not bracketed"):
        clk_to_q.hold(read(UNBRACKETED_LOG), 1.2, "rise", span=0.02)


def test_main_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clk_to_q.main() == 1
    assert capsys.readouterr().out == ""


# ngspice
def test_search_not_bracketed(kit_models, kit_netlist, tmp_path):
    # the kit takes d up to 139 ps before the edge, so +-20 ps around it keeps the old value at both ends
    deck = clk_to_q.hold_deck(KIT, "rise", 1.2, header(tmp_path, "typ", kit_models), kit_netlist, span=0.02)
    text = clk_to_q.simulate(deck, tmp_path / "run")
    with pytest.raises(BenchError, match="not bracketed"):
        clk_to_q.hold(text, 1.2, "rise", span=0.02)
    assert "result hold " not in text


def test_second_run_at_the_recorded_hold(kit_models, kit_netlist, tmp_path):
    # new runs 5 ps either side of the recorded capture point and at it: the earliest D is taken, the other two are not
    recorded = clk_to_q.hold(read(HOLD_LOG), 1.2, "rise")
    centre = recorded * 1e9
    deck = clk_to_q.hold_deck(KIT, "rise", 1.2, header(tmp_path, "typ", kit_models), kit_netlist, span=0.005, steps=1, centre=centre)
    text = clk_to_q.simulate(deck, tmp_path / "run")
    assert clk_to_q.hold(text, 1.2, "rise", span=0.005, steps=1, centre=centre) == pytest.approx(recorded, abs=0.01e-12)


def test_race_without_rising_s1(kit_models, cell_netlist, tmp_path):
    # d held low leaves s1 low on the edge, so its measure finds no crossing while ck still rises
    deck = changed(clk_to_q.race_deck(1.2, header(tmp_path, "typ", kit_models), cell_netlist), "vd d 0 1.2\n", "vd d 0 0\n")
    text = clk_to_q.simulate(deck, tmp_path / "run")
    with pytest.raises(BenchError, match="s1_moves"):
        clk_to_q.race_margin(text, 1.2)
    assert "result ck_high 3." in text


@pytest.fixture(scope="module")
def kit_timing(kit_models, kit_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_timing")

    def run(corner):
        vdd = LIBERTY[corner][1]
        deck = clk_to_q.timing_deck(KIT, vdd, header(folder, corner, kit_models), kit_netlist)
        return clk_to_q.timing(clk_to_q.simulate(deck, folder / corner), vdd)

    with ThreadPoolExecutor(len(LIBERTY)) as pool:
        return dict(zip(LIBERTY, pool.map(run, LIBERTY)))


@pytest.mark.parametrize("corner", LIBERTY)
def test_kit_against_liberty(kit_timing, corner):
    rise, fall = LIBERTY[corner][3:]
    assert kit_timing[corner]["clk_q_rise"] * 1e12 == pytest.approx(rise, rel=TOLERANCE)
    assert kit_timing[corner]["clk_q_fall"] * 1e12 == pytest.approx(fall, rel=TOLERANCE)
