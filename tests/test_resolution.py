import math
import re
from pathlib import Path

import pytest

from conftest import bench, built
from kiln_sync.characterise import decks
from kiln_sync.spice import BenchError

resolution = bench("resolution")
CELL, KIT, RSTSYNC, FitError = resolution.CELL, resolution.KIT, resolution.RSTSYNC, resolution.FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "resolution"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDD = 1.2

# fit 1 of the recorded typical run: tau (ps), T_w (fs) and the points of the straight part of each side
RECORDED = {
    (CELL, "early"): (49.5549, 1551391.9029, 7),
    (CELL, "late"): (49.6343, 1265260.5661, 7),
    (KIT, "early"): (77.9084, 89359.2084, 8),
    (KIT, "late"): (76.9830, 87644.4384, 6),
    (RSTSYNC, "early"): (48.1641, 2821433.2762, 5),
    (RSTSYNC, "late"): (47.7589, 2583221.8863, 6),
}

# the op figures of each device that the hand calculation reads
OPERATING = ("gm", "ids", "cgg", "cgsol", "cgdol", "cdd", "css", "cjd", "cjs")


def read(name):
    return (CASES / f"{name}_typ.out").read_text()


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


def sweep_log(cell=CELL):
    return read(f"sweep_{cell}")


def side(tau, window):
    return {"tau": tau * 1e-12, "window": window * 1e-15, "points": 5}


def held(ks_master=50, ks_slave=60, kit_master=78, kit_slave=66, rstsync2_master=48, rstsync2_slave=61):
    return {"ks_master": ks_master * 1e-12, "ks_slave": ks_slave * 1e-12, "kit_master": kit_master * 1e-12,
            "kit_slave": kit_slave * 1e-12, "rstsync2_master": rstsync2_master * 1e-12,
            "rstsync2_slave": rstsync2_slave * 1e-12}


DELAY = {"ks": (300e-12, 250e-12), "kit": (195e-12, 207e-12)}


# recorded runs
@pytest.mark.parametrize("cell, which", RECORDED, ids=[f"{cell}_{which}" for cell, which in RECORDED])
def test_recorded_sweep(cell, which):
    tau, window, points = RECORDED[cell, which]
    found = resolution.sweep(resolution.results(sweep_log(cell)), VDD, "tt")[which]
    assert found["tau"] * 1e12 == pytest.approx(tau, rel=1e-5)
    assert found["window"] * 1e15 == pytest.approx(window, rel=1e-5)
    assert found["points"] == points


def test_recorded_fit_2_and_delay():
    found = resolution.balances(resolution.results(read("balance")), VDD)
    assert found["ks_master"] == pytest.approx((0.61577, 0.608513))
    growth = resolution.growth(resolution.results(read("release_ks_master")), VDD)
    assert growth * 1e12 == pytest.approx(49.6549, rel=1e-5)
    delay = resolution.delays(resolution.results(read("delay")), VDD)
    assert delay["ks"] == pytest.approx((287.064e-12, 264.106e-12))



def test_recorded_figures():
    ours, kit = (resolution.sweep(resolution.results(sweep_log(cell)), VDD, "tt") for cell in (CELL, KIT))
    growths = {key: resolution.growth(resolution.results(read(f"release_{key}")), VDD)
               for key, *rest in resolution.held_latches()}
    delay = resolution.delays(resolution.results(read("delay")), VDD)
    values = resolution.figures(ours, kit, growths, delay)
    assert values["sync2r_tau_ratio"] == pytest.approx(0.6447, abs=1e-4)
    assert values["sync2r_fit_agreement_pct"] == pytest.approx(0.2019, abs=1e-4)
    assert values["sync2r_slave_tau_ratio"] == pytest.approx(0.9293, abs=1e-4)


# straight part
STEP = math.log(10) / resolution.PER_DECADE


def bent(segments, tau=50e-12, window=2e-9):
    """Points at the distances of offsets() whose slopes between neighbours are the given shares of -tau. From the
    third point on, the line is tau ln(window / distance)."""
    xs = [math.log(resolution.NEAREST) + k * STEP for k in range(len(segments) + 1)]
    ys = [0.0]
    for share in segments:
        ys.append(ys[-1] - share * tau * STEP)
    shift = tau * math.log(window) - tau * xs[2] - ys[2]
    return xs, [y + shift for y in ys]


def near_end(error=0.5):
    """Shares of the first two slopes when the centre is error (fs) off, so the first two distances are longer."""
    first, second, third = (10 ** (k / resolution.PER_DECADE) for k in range(3))
    return math.log((second + error) / (first + error)) / STEP, math.log(third / (second + error)) / STEP


# the near end bends where the centre is known only to 1 fs, and the far end turns steeper
CURVED = (*near_end(), 1, 1, 1, 1, 1.14, 1.3)


def test_straight_part_of_a_curve():
    xs, ys = bent(CURVED)
    slope, intercept, count = resolution.straight(xs, ys)
    assert count == 5
    assert slope == pytest.approx(-50e-12, rel=1e-9)
    assert math.exp(-intercept / slope) == pytest.approx(2e-9, rel=1e-9)


def test_sweep_of_a_curve():
    xs, ys = bent(CURVED)
    found = {"undecided": 0, "early_end": 0.49, "late_end": -0.49, "width": 1e-15, "centre": 0.0}
    for which, level in (("early", 0.49), ("late", -0.49)):
        for k, time in enumerate(ys):
            found |= {f"{which}{k}": time + resolution.CLOCK_EDGE * 1e-9, f"{which}{k}_level": level}
    figures = resolution.sweep(found, VDD, "tt")
    for which in ("early", "late"):
        assert figures[which]["tau"] == pytest.approx(50e-12, rel=1e-9)
        assert figures[which]["window"] == pytest.approx(2e-9, rel=1e-9)
        assert figures[which]["points"] == 5


@pytest.mark.parametrize("segment", [1, 6], ids=["near", "far"])
@pytest.mark.parametrize("sign", [1, -1], ids=["steeper", "shallower"])
@pytest.mark.parametrize("share, count", [(0.051, 5), (0.049, 6)], ids=["past", "within"])
def test_straight_limit(segment, sign, share, count):
    segments = list(CURVED)
    segments[segment] = 1 + sign * share
    slope, intercept, points = resolution.straight(*bent(segments))
    assert points == count
    if count == 5:
        assert slope == pytest.approx(-50e-12, rel=1e-9)


@pytest.mark.parametrize("inside", [resolution.FEWEST - 1, resolution.FEWEST], ids=["one_short", "fewest"])
def test_fewest_points(inside):
    # bends on both sides keep the median at the straight part's slope
    segments = [0.5, 0.7, *[1] * (inside - 1), 1.3, 1.5]
    if inside < resolution.FEWEST:
        with pytest.raises(FitError, match="straight part"):
            resolution.straight(*bent(segments))
    else:
        assert resolution.straight(*bent(segments))[2] == inside


# bisection
@pytest.mark.parametrize("old, new, reason", [
    ("result early_end 0.487636", "result early_end -0.487636", "not bracketed"),
    ("result late_end -0.49662", "result late_end 0.49662", "not bracketed"),
    ("result width 1E-15", "result width 2E-15", "wide"),
    ("result width 1E-15", "result width 0", "wide"),
], ids=["early_end_not_taken", "late_end_taken", "wider", "empty"])
def test_bad_bisection_raises(old, new, reason):
    with pytest.raises(FitError, match=reason):
        resolution.sweep(resolution.results(changed(sweep_log(), old, new)), VDD, "tt")


# log parsing
STOP = "1 : condition met: stop  when v(done) > 0.48\n"
ITERATIONS = "doAnalyses: Too many iterations without convergence\n"
TIMESTEP = 'doAnalyses: TRAN:  Timestep too small; time = 8.1e-10, timestep = 1.25e-22: trouble with node "xd.m1"\n'


@pytest.mark.parametrize("old, new", [
    ("result early0 1.35502E-09", "result early0 1.35502E-"),
    ("result early0 1.35502E-09", "result earl"),
    ("result early0 1.35502E-09", "result early0 nan"),
    ("result early0 1.35502E-09", "result early0 1e999"),
    ("result early0 1.35502E-09", "result early0 1.35502E-09 targ"),
    ("result early0 1.35502E-09\n", ""),
    ("result early0_level 0.486932\n", ""),
    ("result undecided 0\n", ""),
    ("result early0 1.35502E-09\n", "result early0 1.35502E-09\nresult early0 1.35502E-09\n"),
    ("result early0 1.35502E-09\n", "Error: no such vector xd.m1\nresult early0 1.35502E-09\n"),
    ("result early_end 0.487636\n", "result early_end 0.487636\n" + TIMESTEP),
    ("result early_end 0.487636\n", "result early_end 0.487636\ntran simulation(s) aborted\n"),
    (STOP + "doAnalyses: pause requested\n", STOP + TIMESTEP + "tran simulation(s) aborted\n"),
    ("result early_end 0.487636\n", "result early_end 0.487636\n" + ITERATIONS),
    ("result undecided 0", "result undecided 1"),
], ids=["cut_exponent", "cut_name", "nan", "infinite", "trailing", "missing", "missing_level",
        "missing_undecided", "twice", "error", "timestep", "aborted", "aborted_after_stop", "iterations", "undecided"])
def test_bad_sweep_log_raises(old, new):
    with pytest.raises(BenchError):
        resolution.sweep(resolution.results(changed(sweep_log(), old, new)), VDD, "tt")


@pytest.mark.parametrize("old, new", [
    ("result early0 1.35502E-09", "result early0 1.3998"),
    ("result late8 9.02586E-10", "result late8 9.02586E-1"),
], ids=["near_end_cut", "far_end_cut"])
def test_time_outside_run_raises(old, new):
    with pytest.raises(FitError, match="outside its run|sooner"):
        resolution.sweep(resolution.results(changed(sweep_log(), old, new)), VDD, "tt")


def test_pause_report_after_stop():
    text = changed(sweep_log(), STOP, STOP + ITERATIONS)
    assert resolution.results(text) == resolution.results(sweep_log())


# figures
def kit_sides():
    return {"early": side(78, 85000), "late": side(77, 83000)}


@pytest.mark.parametrize("swap", [False, True])
def test_tau_ratio_just_past_limit(swap):
    # ours is 0.9 of the kit's on one side and 1.001 on the other
    ours = {"early": side(78 * 0.9, 2e6), "late": side(77 * 1.001, 2e6)}
    kit = kit_sides()
    if swap:
        ours = dict(zip(("early", "late"), reversed(ours.values())))
        kit = dict(zip(("early", "late"), reversed(kit.values())))
    values = resolution.figures(ours, kit, held(ks_master=70), DELAY)
    assert values["sync2r_tau_ratio"] == pytest.approx(1.001)
    assert values["sync2r_tau_ratio"] > 1.0


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("share", [1.101, 1 / 1.101], ids=["above", "below"])
def test_fit_agreement_just_past_limit(swap, share):
    ours = {"early": side(50 * share, 2e6), "late": side(50 * 1.02, 2e6)}
    if swap:
        ours = {"early": ours["late"], "late": ours["early"]}
    values = resolution.figures(ours, kit_sides(), held(ks_master=50), DELAY)
    assert values["sync2r_fit_agreement_pct"] == pytest.approx(10.1)
    assert values["sync2r_fit_agreement_pct"] > 10


def test_slave_tau_ratio_just_past_limit():
    ours = {"early": side(50, 2e6), "late": side(50, 2e6)}
    values = resolution.figures(ours, kit_sides(), held(ks_slave=66 * 1.001, kit_slave=66), DELAY)
    assert values["sync2r_slave_tau_ratio"] == pytest.approx(1.001)
    assert values["sync2r_slave_tau_ratio"] > 1.0


# fit 2 and CLK to s1
@pytest.mark.parametrize("old, new, reason", [
    ("result ks_master_1_count 26", "result ks_master_1_count 25", "holds 25 points"),
    ("result ks_master_2_first -3.6104E-06", "result ks_master_2_first 3.6104E-06", "does not span"),
    ("result ks_master_2_last 1.08498E-06", "result ks_master_2_last -1.08498E-06", "does not span"),
    ("result ks_master_2_under -3.12268E-08", "result ks_master_2_under 3.12268E-08", "more than once"),
    ("result ks_master_3_over 4.99263E-09", "result ks_master_3_over -4.99263E-09", "more than once"),
    ("result ks_master_a 0.61577\n", "", "missing"),
], ids=["point_short", "first_above", "last_below", "under_above", "over_below", "missing"])
def test_bad_balance_raises(old, new, reason):
    with pytest.raises(BenchError, match=reason):
        resolution.balances(resolution.results(changed(read("balance"), old, new)), VDD)


def test_growth_out_of_order_raises():
    text = changed(read("release_ks_master"), "result level5 2.29734E-10", "result level5 2.01492E-10")
    with pytest.raises(FitError, match="in order"):
        resolution.growth(resolution.results(text), VDD)


@pytest.mark.parametrize("old, new", [
    ("result ks_s1_high 1.19994", "result ks_s1_high 0.6"),
    ("result ks_s1_low -1.24936E-06", "result ks_s1_low 1.2"),
    ("result kit_s1_high 1.2", "result kit_s1_high 0"),
], ids=["ks_stays_low", "ks_stays_high", "kit_stays_low"])
def test_s1_not_following_d_raises(old, new):
    with pytest.raises(FitError, match="does not follow D"):
        resolution.delays(resolution.results(changed(read("delay"), old, new)), VDD)


# ks_rstsync2_1, whose fit 1 sweeps the release of RESET_B against CLK
RELEASE = "the release of RESET_B"


def rstsync_growths():
    return {key: resolution.growth(resolution.results(read(f"release_{key}")), VDD)
            for key in ("rstsync2_master", "rstsync2_slave", "kit_slave")}


def test_rstsync_sweep_moves_reset():
    deck = resolution.sweep_deck(RSTSYNC, VDD, "tt", "header.spice", "cells.spice")
    assert f"\nxd q clk rb vdd 0 {RSTSYNC}\n" in deck
    assert "\nvrb rb 0 pwl(0 0 2.650000n 0)\n" in deck
    assert "alter @vrb[pwl] = wave" in deck and "@vd[" not in deck and "\nvd " not in deck


def test_recorded_rstsync_fit_2():
    found = resolution.balances(resolution.results(read(f"balance_{RSTSYNC}")), VDD, resolution.RSTSYNC_HELD)
    assert found["rstsync2_master"] == pytest.approx((0.61577, 0.608513))
    assert found["rstsync2_slave"] == pytest.approx((0.589742, 0.584442))
    growths = rstsync_growths()
    assert growths["rstsync2_master"] * 1e12 == pytest.approx(48.0586, rel=1e-5)
    assert growths["rstsync2_slave"] * 1e12 == pytest.approx(61.4212, rel=1e-5)


def test_recorded_rstsync_figures():
    ours, kit = (resolution.sweep(resolution.results(sweep_log(cell)), VDD, "tt") for cell in (RSTSYNC, KIT))
    values = resolution.rstsync_figures(ours, kit, rstsync_growths())
    assert values["rstsync2_tau_ratio"] == pytest.approx(0.6204, abs=1e-4)
    assert values["rstsync2_fit_agreement_pct"] == pytest.approx(0.6275, abs=1e-4)
    assert values["rstsync2_slave_tau_ratio"] == pytest.approx(0.9274, abs=1e-4)
    assert values["rstsync2_window_early_fs"] == pytest.approx(2821433.2762, rel=1e-5)


def test_rstsync_fit_1_against_fit_2():
    # the sweep of the release and the release from balance are second simulations of each other
    fit = resolution.sweep(resolution.results(sweep_log(RSTSYNC)), VDD, "tt", RELEASE)
    growth = resolution.growth(resolution.results(read("release_rstsync2_master")), VDD)
    for which in ("early", "late"):
        assert fit[which]["tau"] == pytest.approx(growth, rel=0.02)


def test_rstsync_window_against_a_second_run():
    # one run of the sweep deck's circuit, RESET_B released 200 fs after the recorded metastable point, made apart
    # from the sweep, resolves when the late side's fit says
    fit = resolution.sweep(resolution.results(sweep_log(RSTSYNC)), VDD, "tt", RELEASE)["late"]
    found = resolution.results(read(f"window_{RSTSYNC}"))
    assert found["level"] < -resolution.THRESHOLD * VDD
    decided = found["decided"] - resolution.CLOCK_EDGE * 1e-9
    assert decided == pytest.approx(fit["tau"] * math.log(fit["window"] / 200e-15), rel=0.03)


@pytest.mark.parametrize("case, taken", [("never_released", "not taken"), ("always_released", "taken")])
def test_release_never_bracketed_raises(case, taken):
    # recorded with the loose bracket moved wholly after, or before, the metastable point
    found = resolution.results(read(f"sweep_{RSTSYNC}_{case}"))
    with pytest.raises(FitError, match=re.escape(f"{RELEASE} at the early end is {taken}, at the late end {taken}")):
        resolution.sweep(found, VDD, "tt", RELEASE)


def read_rstsync(name, text):
    found = resolution.results(text)
    if name.startswith("sweep"):
        return resolution.sweep(found, VDD, "tt", RELEASE)
    if name.startswith("balance"):
        return resolution.balances(found, VDD, resolution.RSTSYNC_HELD)
    return resolution.growth(found, VDD)


@pytest.mark.parametrize("name, old, new", [
    (f"sweep_{RSTSYNC}", "result early3 1.19946E-09", "result early3 1.19946E-"),
    (f"sweep_{RSTSYNC}", "result late5_level -0.48952\n", ""),
    (f"sweep_{RSTSYNC}", "result centre 9.86695E-11\n", ""),
    (f"sweep_{RSTSYNC}", "result late_end -0.490782", "result late_end"),
    (f"balance_{RSTSYNC}", "result rstsync2_slave_2_count 26\n", ""),
    (f"balance_{RSTSYNC}", "result rstsync2_master_a 0.61577", "result rstsync2_master_a 0.61577.1"),
    ("release_rstsync2_master", "result level7 2.78225E-10\n", ""),
    ("release_rstsync2_slave", "result level3 1.47575E-10", "result level3 nan"),
], ids=["sweep_cut", "sweep_missing_level", "sweep_missing_centre", "sweep_no_value", "balance_missing",
        "balance_garbled", "release_missing", "release_nan"])
def test_bad_rstsync_log_raises(name, old, new):
    assert read_rstsync(name, read(name))
    with pytest.raises(BenchError):
        read_rstsync(name, changed(read(name), old, new))


@pytest.mark.parametrize("swap", [False, True])
def test_rstsync_tau_ratio_just_past_limit(swap):
    ours = {"early": side(78 * 0.9, 2e6), "late": side(77 * 1.001, 2e6)}
    kit = kit_sides()
    if swap:
        ours = dict(zip(("early", "late"), reversed(ours.values())))
        kit = dict(zip(("early", "late"), reversed(kit.values())))
    values = resolution.rstsync_figures(ours, kit, held(rstsync2_master=70))
    assert values["rstsync2_tau_ratio"] == pytest.approx(1.001)
    assert values["rstsync2_tau_ratio"] > 1.0


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("share", [1.101, 1 / 1.101], ids=["above", "below"])
def test_rstsync_fit_agreement_just_past_limit(swap, share):
    # ks_sync2r_1's fit 2 sits far off, and must not enter
    ours = {"early": side(48 * share, 2e6), "late": side(48 * 1.02, 2e6)}
    if swap:
        ours = {"early": ours["late"], "late": ours["early"]}
    values = resolution.rstsync_figures(ours, kit_sides(), held(ks_master=100, rstsync2_master=48))
    assert values["rstsync2_fit_agreement_pct"] == pytest.approx(10.1)
    assert values["rstsync2_fit_agreement_pct"] > 10


def test_rstsync_slave_tau_ratio_just_past_limit():
    ours = {"early": side(48, 2e6), "late": side(48, 2e6)}
    values = resolution.rstsync_figures(ours, kit_sides(), held(ks_slave=50, rstsync2_slave=66 * 1.001, kit_slave=66))
    assert values["rstsync2_slave_tau_ratio"] == pytest.approx(1.001)
    assert values["rstsync2_slave_tau_ratio"] > 1.0


def test_measure_from_recorded_runs(monkeypatch, tmp_path):
    # each deck is answered by the typical run recorded under the folder that measure() gives it
    monkeypatch.setattr(resolution, "simulate", lambda deck, folder: read(Path(folder).name))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} {' '.join(nets)}\n.ends\n" for cell, nets in (
        (CELL, ("m1", "m1b", "s1", "t1", "ck")), (RSTSYNC, ("m1", "m1b", "s1", "t1", "ck")),
        (KIT, ("net4", "net6", "net5", "net2", "clkpos")))))
    values = resolution.measure(tmp_path / "header.spice", netlist, VDD, "tt", tmp_path)
    printed = {"sync2r_tau_ratio": 0.6447, "sync2r_fit_agreement_pct": 0.2019, "sync2r_slave_tau_ratio": 0.9293,
               "kit_fit_agreement_pct": 0.7103, "rstsync2_tau_ratio": 0.6204, "rstsync2_fit_agreement_pct": 0.6275,
               "rstsync2_slave_tau_ratio": 0.9274, "rstsync2_tau_late_ps": 47.7589, "rstsync2_points_late": 6}
    assert {name: round(values[name], 4) for name in printed} == printed
    assert len(values) == 24 + 11


def test_main_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert resolution.main() == 1
    assert capsys.readouterr().out == ""


# hand calculation
@pytest.fixture
def kit_models(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return decks.kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"


@pytest.fixture(scope="module")
def extracted():
    return built(EXTRACTED)


def subcircuit(path):
    """Ports, {device: ((drain, gate, source), model)} and the wiring capacitors of the cell."""
    head, body = re.search(rf"(?ims)^\.subckt\s+{CELL}\s(.*?)$(.*?)^\.ends", path.read_text()).groups()
    devices, wires = {}, []
    for words in (line.split() for line in body.splitlines()):
        if words and words[0][0] in "Xx":
            devices[words[0].lower()] = (tuple(words[1:4]), words[5])
        elif words and words[0][0] in "Cc":
            wires.append((words[1], words[2], float(words[3])))
    return head.split(), devices, wires


def test_hand_calculation(kit_models, extracted, tmp_path):
    ports, devices, wires = subcircuit(extracted)
    # t1 belongs to m1b's node, because the transfer gate to the slave conducts while CLK is high
    node = {"m1": "a", "m1b": "b", "t1": "b"}
    near = {name: device for name, device in devices.items() if node.keys() & set(device[0])}
    outside = dict(zip(ports, ("ks_masterq", "vdd", "0", "rb", "vdd", "0")))
    nets = {net for terminals, model in near.values() for net in terminals}
    balance = resolution.balances(resolution.results(read("balance")), VDD)["ks_master"][0]

    # the held master of balance_deck at its recorded balance
    control = ["op"]
    for name, (terminals, model) in near.items():
        for what in OPERATING:
            control += [f"let value = @n.xks_master.{name}.n{model}[{what}]", f'echo "result {name}_{what} $&value"']
    for net in nets - {port for port, outer in outside.items() if outer == "0"}:
        control += [f"let value = v({outside.get(net, f'xks_master.{net}')})", f'echo "result {net} $&value"']
    deck = "\n".join(["hand calculation, ks_master", f".lib {kit_models} mos_tt", ".temp 25", f".param vdd={VDD}",
                      f'.include "{extracted}"', f"vvdd vdd 0 {VDD}", f"vrb rb 0 {VDD}",
                      f"xks_master ks_masterq vdd 0 rb vdd 0 {CELL}", f"cks_master ks_masterq 0 {resolution.LOAD}p",
                      f"vfks_master xks_master.m1 0 {balance}", f".options {resolution.TOLERANCES}",
                      ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]) + "\n"
    found = resolution.results(resolution.simulate(deck, tmp_path / "op"))
    level = {net: 0.0 if outside.get(net) == "0" else found[net] for net in nets}

    def conducts(name):
        return abs(found[f"{name}_ids"]) > 1e-6

    def reaches(name):
        # the node that a device's channel current goes to, directly or through one conducting device in series
        for net in near[name][0][::2]:
            if net in node:
                return node[net]
            if net in ports:
                continue
            for other, ((drain, gate, source), model) in near.items():
                if other != name and conducts(other) and net in (drain, source):
                    end = source if net == drain else drain
                    if end in node:
                        return node[end]
        return None

    capacitance = {"a": 0.0, "b": 0.0, "ab": 0.0}
    gm = {"a": 0.0, "b": 0.0}
    for name, ((drain, gate, source), model) in near.items():
        value = {what: found[f"{name}_{what}"] for what in OPERATING}
        if gate in node:
            capacitance[node[gate]] += value["cgg"] + value["cgsol"] + value["cgdol"]
            driven = reaches(name)
            if conducts(name) and driven and driven != node[gate]:
                gm[driven] += value["gm"]

        # the model takes the higher end of an nmos, and the lower end of a pmos, as its drain
        if (level[drain] < level[source]) == ("nmos" in model):
            drain, source = source, drain
        for net, own, overlap, junction in ((drain, "cdd", "cgdol", "cjd"), (source, "css", "cgsol", "cjs")):
            if net in node:
                capacitance[node[net]] += value[own] + value[overlap] + value[junction]
                if gate in node and node[gate] != node[net]:
                    capacitance["ab"] += value[overlap]
    for one, two, value in wires:
        ends = [node[net] for net in (one, two) if net in node]
        if len(ends) == 2 and ends[0] == ends[1]:
            continue
        for end in ends:
            capacitance[end] += value
        if len(ends) == 2:
            capacitance["ab"] += value

    # tau = 1/s for the positive root of s^2 Ca Cb = (ga - s Cab)(gb - s Cab), the two nodes' equation with their
    # coupling, output conductance left out
    a, b, coupling = capacitance["a"], capacitance["b"], capacitance["ab"]
    square = a * b - coupling**2
    linear = coupling * (gm["a"] + gm["b"])
    rate = (math.sqrt(linear**2 + 4 * square * gm["a"] * gm["b"]) - linear) / (2 * square)
    fit = resolution.sweep(resolution.results(sweep_log()), VDD, "tt")
    for which in ("early", "late"):
        assert 1 / rate == pytest.approx(fit[which]["tau"], rel=0.35)


def test_window_against_a_second_run(kit_models, extracted, tmp_path):
    # one run 100 fs early of the recorded metastable point resolves when the early side's fit says
    found = resolution.results(sweep_log())
    fit = resolution.sweep(found, VDD, "tt")["early"]
    distance = 100e-15
    header = tmp_path / "typ.spice"
    header.write_text(f".lib {kit_models} mos_tt\n.temp 25\n.param vdd={VDD}\n")
    circuit = resolution.sweep_deck(CELL, VDD, "tt", header, extracted).split(".control")[0]
    start = resolution.CLOCK_EDGE - resolution.RAMP / 2
    control = ["let wave = 0 * vector(6)", f"let wave[2] = {start}e-9 + {found['centre'] - distance:.9e}",
               f"let wave[4] = wave[2] + {resolution.RAMP}e-9", f"let wave[5] = {VDD}", "alter @vd[pwl] = wave",
               f"tran {resolution.STEP}p 2n 0 {resolution.LONGEST_STEP}p",
               f"meas tran decided when v(diff)={resolution.THRESHOLD * VDD} rise=1 td={resolution.CLOCK_EDGE}n",
               'echo "result decided $&decided"']
    deck = circuit + "\n".join([".control", "set num_threads=1", *control, "quit", ".endc", ".end"]) + "\n"
    decided = resolution.results(resolution.simulate(deck, tmp_path / "run"))["decided"] - resolution.CLOCK_EDGE * 1e-9
    assert decided == pytest.approx(fit["tau"] * math.log(fit["window"] / distance), rel=0.03)


# mean time between failures
def rates(master=100, slave=200, settle=0.0, window=10e3):
    values = {"ks_slave_tau_ps": slave, "ks_clk_s1_rise_ps": settle, "ks_clk_s1_fall_ps": settle / 2}
    for which in ("early", "late"):
        values |= {f"ks_tau_{which}_ps": master, f"ks_window_{which}_fs": window}
    return values


def test_mtbf_by_hand():
    # 500 MHz with a master tau of 100 ps and a slave tau of 200 ps: the exponent is 10 + 5, not 20 (second review,
    # case 1), over two sides of 10 ps
    assert resolution.mtbf(rates(), "ks", 500e6, 10e6) == pytest.approx(math.exp(15) / (500e6 * 10e6 * 20e-12))
    # CLK to s1, the larger edge, comes off the slave's half period
    assert resolution.mtbf(rates(settle=200), "ks", 500e6, 10e6) == pytest.approx(
        math.exp(10 + 4) / (500e6 * 10e6 * 20e-12))


def test_mtbf_without_slave_time_raises():
    with pytest.raises(FitError, match="no time"):
        resolution.mtbf(rates(settle=1000), "ks", 500e6, 10e6)
