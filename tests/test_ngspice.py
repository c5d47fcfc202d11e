"""The .meas parser and one real ngspice run checked against numpy on its own waveform."""

import pytest

from ensora.errors import MeasurementError, SimulationError
from ensora.spice.measure import delay, read_wrdata, transition
from ensora.spice.runner import Deck, Point, Runner, deck_text, parse_points

OUT = """
Circuit: test
ENSORA_BEGIN p0
delay1              =  2.994434e-10 targ=  3.492234e-10 trig=  4.978000e-11
slew1               =  1.817682e-10 targ=  4.442886e-10 trig=  2.625204e-10
ENSORA_END p0
ENSORA_BEGIN p1
delay1              =  4.291083e-10 targ=  4.788883e-10 trig=  4.978000e-11
Error: measure  slew1  trig(TRIG) : out of interval
 meas tran slew1 trig v(x) val=0.256 rise=1 targ v(x) val=1.024 rise=1 failed!
ENSORA_END p1
"""


def test_parse_points_values():
    pts = [Point("p0", "", ("delay1", "slew1"))]
    got = parse_points(OUT, pts, "deck.sp")
    assert got["p0"]["delay1"] == pytest.approx(2.994434e-10, rel=1e-9), "delay1 of p0"
    assert got["p0"]["slew1"] == pytest.approx(1.817682e-10, rel=1e-9), "slew1 of p0"


def test_failed_measure_names_deck_point_and_measure():
    pts = [Point("p0", "", ("delay1",)), Point("p1", "", ("delay1", "slew1"))]
    with pytest.raises(MeasurementError, match=r"deck deck\.sp: measurement slew1 failed at point p1.*out of interval"):
        parse_points(OUT, pts, "deck.sp")


def test_missing_block_is_an_error():
    with pytest.raises(SimulationError, match="point p9 produced no output block"):
        parse_points(OUT, [Point("p9", "", ("delay1",))], "deck.sp")


@pytest.mark.ngspice
def test_meas_agrees_with_numpy_on_the_same_waveform(kit, corner, tmp_path):
    from ensora.kit.cells import load_cell
    from ensora.procedures import delay as proc
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, "lpflow_isobufsrc_4")
    ctx = Context(kit, corner, {cell.name: cell})
    arc = [a for a in proc.arcs(cell) if a.related == "A"][0]
    vdd = corner.voltage
    save = "set wr_singlescale\nset wr_vecnames\nwrdata wave.txt v(A) v(X)"
    text = proc.point_text(arc, cell, 0.0793701e-9, 7.5e-15, "p", save=save)
    point = Point("p", text, proc.MEASURES)
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    stdout, stderr, cpu = runner.run_text("isobufsrc_4 A->X", deck_text(proc.circuit(ctx, arc), [point]), tmp_path)
    meas = parse_points(stdout, [point], "isobufsrc_4 A->X")["p"]
    w = read_wrdata(tmp_path / "wave.txt")
    t, a, x = w["time"], w["v(A)"], w["v(X)"]
    d_np = delay(t, a, x, vdd, "rise", "rise")
    s_np = transition(t, x, vdd, "rise")
    assert meas["delay1"] == pytest.approx(d_np, rel=0.005), f".meas {meas['delay1']:.4g} s vs numpy {d_np:.4g} s"
    assert meas["slew1"] == pytest.approx(s_np, rel=0.005), f".meas {meas['slew1']:.4g} s vs numpy {s_np:.4g} s"
    assert cpu > 0, "child CPU time recorded"


@pytest.mark.ngspice
def test_nonzero_exit_names_the_deck(kit, tmp_path):
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    with pytest.raises(SimulationError, match=r"deck .*deck\.sp \(broken\): ngspice exited"):
        runner.run_text("broken", "* broken\nR1 a 0 1k\n.control\nsource nonexistent_file.sp\nquit 3\n.endc\n.end\n",
                        tmp_path)


@pytest.mark.ngspice
def test_cache_resumes_without_rerunning(kit, corner, tmp_path):
    from ensora.kit.cells import load_cell
    from ensora.procedures import delay as proc
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    ctx = Context(kit, corner, {cell.name: cell})
    arc = proc.arcs(cell)[0]
    pts = tuple(proc.point(arc, cell, 0.05e-9, c, f"p{i}") for i, c in enumerate((2e-15, 8e-15)))
    deck = Deck(arc.name, proc.circuit(ctx, arc), pts)
    first = Runner(kit, jobs=2, batch=1, cache_dir=tmp_path / "cache", progress=False)
    r1 = first.run([deck])
    second = Runner(kit, jobs=2, cache_dir=tmp_path / "cache", progress=False)
    r2 = second.run([deck])
    assert first.stats.points_run == 2 and second.stats.points_run == 0, "second run served from cache"
    assert second.stats.points_cached == 2, "both points cached"
    assert r2 == r1, "cached values equal the run's"
    # the larger load is slower: a sanity check that points are not mixed up
    assert r1[(arc.name, "p1")]["delay1"] > r1[(arc.name, "p0")]["delay1"] * 1.2, "4x load, longer delay"
