"""The input edge of every indexed measurement: the normalized waveform of a ramp
is the ramp, scaling gives the asked 20-80 % time, a stage driven by the recorded pre-driver
waveform agrees with the same stage driven by its real driver, the Liberty states the
waveform so that OpenSTA and Yosys read it with no warning, and with the ramp every deck is
byte for byte the deck written before the stimulus existed (tests/cases/stimulus: the base
commit's decks, the delay ones rewritten once since, when main's delay points gained their
supply-charge measurements for internal power; the point cache keys on deck text).
"""

import re
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases" / "stimulus"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SLEWS = (0.01e-9, 0.2236e-9, 5e-9)  # s: the kit's smallest, a middle and its largest breakpoint


@pytest.fixture(scope="module")
def runner(kit):
    from ensora.spice.runner import Runner

    r = Runner(kit, jobs=2, progress=False)
    yield r
    r.close()


@pytest.fixture(scope="module")
def predriver(kit, corner, runner):
    """The pre-driver Stimulus at the lowest corner and its record (one cached ngspice point)."""
    from ensora.procedures import stimulus
    from ensora.procedures.common import Context

    return stimulus.record(Context(kit, corner, {}), runner)


def test_normalized_ramp_is_the_ramp():
    """A linear ramp's crossing times, normalized, are the ramp's own shape (exactly, to
    rounding), and scaled back they give the ramp's times."""
    from ensora.spice.waveform import MEASURED_LEVELS, edge_times, from_crossings, ramp

    t0, full = 3e-10, 0.25e-9 / 0.6  # a ramp with a 20-80 % time of 0.25 ns, from 0.3 ns
    times = [t0 + v * full for v in MEASURED_LEVELS]
    stim = from_crossings("test", times, times, "a linear ramp")
    want = np.asarray(stim.levels) / 0.6
    for edge in ("rise", "fall"):
        err = np.max(np.abs(stim.tau(edge) - want))
        assert err <= 1e-12, f"normalized ramp {edge}: off the ramp by {err:.3g} (20-80 % units), tolerance 1e-12"
    r = ramp()
    got = edge_times(r, "rise", 0.25e-9)
    assert np.allclose(got, [0.0, 0.5 * full, full], rtol=0, atol=1e-21), \
        f"the ramp scaled to 0.25 ns: {got} s, expected 0, {0.5 * full:.6g}, {full:.6g} s (tolerance 1e-21 s)"


@pytest.mark.ngspice
def test_scaling_gives_the_asked_transition(kit, corner, runner, predriver):
    """The pre-driver waveform scaled to each slew, as the delay deck applies it: ngspice's
    20-80 % time of the input node is the slew within 0.5 % on both edges."""
    from ensora.kit.views import load_cells
    from ensora.procedures import delay
    from ensora.procedures.common import Context
    from ensora.spice import templates
    from ensora.spice.runner import Deck, Point

    stim, _ = predriver
    cells, _ = load_cells(kit, corner, [INV], "schematic")
    ctx = Context(kit, corner, cells)
    ctx.stimulus = stim
    cell = cells[INV]
    arc = delay.arcs(cell)[0]
    v = cell.pin_voltage(arc.related)
    points = []
    for n, slew in enumerate(SLEWS):
        save = "\n".join(templates.render("val_meas_slew.sp", meas=f"in_{e}", node=arc.related, v_from=a * v,
                                          v_to=b * v, edge=e).rstrip()
                         for e, a, b in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)))
        text = delay.point_text(arc, cell, slew, 5e-15, f"p{n}", save=save, stimulus=stim)
        points.append(Point(f"p{n}", text, delay.MEASURES + ("in_rise", "in_fall")))
    deck = Deck("stimulus scaling", delay.circuit(ctx, arc), tuple(points))
    got = runner.run([deck])
    for n, slew in enumerate(SLEWS):
        for e in ("rise", "fall"):
            measured = got[(deck.name, f"p{n}")][f"in_{e}"]
            assert measured == pytest.approx(slew, rel=0.005), \
                f"{e} edge scaled to {slew:.4g} s: ngspice's 20-80 % is {measured:.6g} s (tolerance 0.5 %)"


@pytest.mark.ngspice
def test_recorded_waveform_drives_like_the_real_driver(kit, corner, runner, predriver):
    """clkinvkapwr_2 (stimulus.WIRE on Y) driven by the pre-driver chain's recorded stage (its
    real driver: the recording deck with the DUT in place of that stage's side load) and by
    the recorded waveform scaled to the 20-80 % time that driver gave it (the delay deck's
    PWL): delay and slew within 2 % on both edges."""
    from ensora.kit.views import load_cells
    from ensora.procedures import delay, stimulus
    from ensora.procedures.common import Context
    from ensora.spice import templates
    from ensora.spice.runner import Deck, Point

    stim, _ = predriver
    cells, _ = load_cells(kit, corner, [INV], "schematic")
    cell = cells[INV]
    ctx = Context(kit, corner, cells)
    load = stimulus.WIRE  # as the side load it replaces
    rec = stimulus.recording_deck(Context(kit, corner, {}), [cell])
    node = stimulus.nodes()[-1]
    v = cell.pin_voltage("A")
    dut = stimulus.dut_on_recorded_node(cell, load)
    meas = []
    for e_in, e_out in (("rise", "fall"), ("fall", "rise")):
        meas.append(templates.render("val_meas_delay.sp", meas=f"d_{e_in}", vmid_from=0.5 * v, vmid_to=0.5 * v,
                                     **{"from": node, "to": "dut_y", "from_edge": e_in, "to_edge": e_out}).rstrip())
        for name, n, e in ((f"sin_{e_in}", node, e_in), (f"s_{e_in}", "dut_y", e_out)):
            a, b = (0.2, 0.8) if e == "rise" else (0.8, 0.2)
            meas.append(templates.render("val_meas_slew.sp", meas=name, node=n, v_from=a * v, v_to=b * v,
                                         edge=e).rstrip())
    names = tuple(f"{k}_{e}" for e in ("rise", "fall") for k in ("d", "sin", "s"))
    text = templates.render("val_path_point.sp", id="real", what="clkinvkapwr_2 driven by the chain's last inv_2",
                            tstep=1e-11, tstop=10.5e-9, tmax=1e-12, measures="\n".join(meas))
    dummy = f"Xload{stimulus.RECORDED}_1 {node} "
    assert rec.circuit.count(dummy) == 1, f"no side load {dummy.strip()} on the recorded node to replace"
    circuit = rec.circuit.replace(dummy, f"* replaced by the DUT: {dummy}")
    real_deck = Deck("stimulus real driver", circuit + dut + "\n", (Point("real", text, names),))
    real = runner.run([real_deck])[(real_deck.name, "real")]
    ctx.stimulus = stim
    arc = delay.arcs(cell)[0]
    pts = tuple(delay.point(arc, cell, real[f"sin_{e}"], load, e, stimulus=stim) for e in ("rise", "fall"))
    replay_deck = Deck("stimulus replay", delay.circuit(ctx, arc), pts)
    got = runner.run([replay_deck], check=delay.settled)
    for e, k in (("rise", "1"), ("fall", "2")):
        r = got[(replay_deck.name, e)]
        for what, ours, ref in (("delay", r["delay" + k], real[f"d_{e}"]), ("slew", r["slew" + k], real[f"s_{e}"])):
            assert ours == pytest.approx(ref, rel=0.02), (
                f"input {e} ({real[f'sin_{e}']:.4g} s): {what} with the recorded waveform {ours:.5g} s, with the "
                f"real driver {ref:.5g} s ({100 * (ours / ref - 1):+.2f} %, tolerance 2 %)")


def _ramp_decks(kit, corner) -> dict[str, str]:
    """One deck of each procedure that applies an input edge, as tests/cases/stimulus holds them
    (schematic view, quick grid, the models line replaced by <models>)."""
    from ensora.kit.views import load_cells
    from ensora.procedures import capacitance, constraint, delay
    from ensora.procedures.common import Context
    from ensora.spice.runner import deck_text

    cells, _ = load_cells(kit, corner, [INV, LATCH], "schematic")
    inv, lat = {INV: cells[INV]}, {LATCH: cells[LATCH]}

    def norm(ctx, d):
        # the control block's step limit (its two comment lines and `stop after N`: spice/runner.py
        # step_limit) came with the count limits, after these decks were pinned
        text = deck_text(d.circuit, d.points).replace(ctx.models_line(), "<models>")
        text, n = re.subn(r"\* ---- Every transient stops after its step limit.*\n\* ---- \(spice/runner\.py "
                          r"step_limit\).*\n", "", text)
        text, m = re.subn(r"\nstop after \d+\n", "\n", text)
        assert n == 1 and m == 1, f"{d.name}: the step limit's lines are not where control.sp puts them"
        return text

    out = {}
    c = Context(kit, corner, inv, quick=True)
    out["delay_clkinvkapwr_2.sp"] = norm(c, delay.build(c)[0])
    out["capacitance_clkinvkapwr_2.sp"] = norm(c, capacitance.cell_decks(c)[0])
    c = Context(kit, corner, lat, quick=True)
    out["delay_edge_inputisolatch_1.sp"] = norm(c, [d for d in delay.build(c) if "SLEEP_B" in d.name][0])
    out["constraint_inputisolatch_1.sp"] = norm(c, constraint.build(c)[0])
    return out


def test_ramp_decks_are_unchanged(kit, corner):
    """With the ramp (Context's default), each procedure's deck is the base commit's, byte for byte
    (the capacitance deck's but for its sentinel test, `<` fixed to `lt` in a later commit: a
    `let` with `<` never ran, see tests/test_capacitance.py)."""
    for name, text in _ramp_decks(kit, corner).items():
        want = (CASES / name).read_text()
        assert text == want, (f"{name}: the ramp deck differs from the one written before the stimulus existed "
                              f"(first difference at character "
                              f"{next(i for i, (a, b) in enumerate(zip(text + chr(0), want + chr(0))) if a != b)})")


@pytest.mark.ngspice
def test_predriver_changes_every_edge_deck(kit, corner, predriver):
    """With the pre-driver every one of those decks but capacitance's (whose pin edge is a kit
    driver's already) applies PWL edges of the recorded waveform: no trapezoid ramp left
    on the indexed input; so do min_pulse_width (both edges of its enable pulse) and the
    input pins' internal power (no trapezoid source at all)."""
    from ensora.kit.views import load_cells
    from ensora.procedures import capacitance, constraint, delay, power
    from ensora.procedures.common import Context

    stim, _ = predriver
    cells, _ = load_cells(kit, corner, [INV, LATCH], "schematic")

    def mpw(c):
        return [d for d in constraint.build(c) if "min_pulse_width" in d.name]

    def input_power(c):
        return [d for d in power.build(c) if "input power" in d.name]

    for names, build, src in (([INV], delay.build, "@VA[pwl]"), ([LATCH], delay.build, "@VSLEEP_B[pwl]"),
                              ([LATCH], constraint.build, "@VD[pwl]"), ([LATCH], mpw, "@VSLEEP_B_f[pwl]"),
                              ([LATCH], input_power, "@VSLEEP_B[pwl]")):
        c = Context(kit, corner, {n: cells[n] for n in names}, quick=True)
        c.stimulus = stim
        decks = build(c)
        text = "".join(p.text for d in decks for p in d.points)
        assert src in text and stim.name in text, f"{names[0]} {build.__name__}: no {src} of {stim.name}"
        n_pulse = len(re.findall(r"alter @V\w+\[pulse\] = \[ \S+ \S+ \S+ \S+ \S+ \S+ 1 \]", text))
        assert n_pulse == 0, f"{names[0]} {build.__name__}: {n_pulse} trapezoid input edges left"
        if build is mpw:
            assert "$&p1" not in text, "min_pulse_width: the ramp's trapezoid pulse is left"
        if build is input_power:
            n_src = text.count("[pulse]") + "".join(d.circuit for d in decks).count(" pulse(")
            assert n_src == 0, f"input power: {n_src} trapezoid sources left"
    c = Context(kit, corner, {INV: cells[INV]}, quick=True)
    plain = capacitance.cell_decks(c)[0]
    c.stimulus = stim
    assert capacitance.cell_decks(c)[0] == plain, "capacitance decks changed with the stimulus (a kit driver already)"


@pytest.mark.ngspice
@pytest.mark.sta
@pytest.mark.yosys
def test_liberty_states_the_waveform(kit, corner, runner, predriver, tmp_path):
    """A Liberty written with the pre-driver (and one with the ramp): OpenSTA and Yosys read
    it with no warning, the input pin names the waveforms, and read back they are the
    recorded shape within the Liberty's rounding (1e-6 of the 20-80 % time per 5 ns)."""
    from ensora import tools
    from ensora.flows.characterize import characterize_cells, write_models
    from ensora.kit.views import load_cells
    from ensora.liberty.read import read_liberty
    from ensora.spice.waveform import library_stimulus, ramp
    from ensora.sta.run import read_liberty_log

    stim, record = predriver
    cells, view = load_cells(kit, corner, [INV], "schematic")
    for kind, shape in (("predriver", stim), ("ramp", ramp())):
        ctx, results = characterize_cells(kit, corner, cells, runner, quick=True, procedures=("capacitance", "delay"),
                                          stimulus_used=shape, stimulus_record=record if kind == "predriver" else None)
        results["view"] = view
        lib = write_models(tmp_path / kind, ctx, results)
        text = lib.read_text()
        assert text.count("normalized_driver_waveform (") == (2 if kind == "predriver" else 1), \
            f"{kind}: expected {2 if kind == 'predriver' else 1} normalized_driver_waveform groups"
        log = read_liberty_log([lib])
        bad = [l for l in log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
        assert bad == [], f"{kind}: OpenSTA printed:\n" + "\n".join(bad)
        ylog = tools.run("yosys", ["-p", f"read_liberty -lib {lib}"], f"yosys on {lib}", env={"TMPDIR": "/tmp"})
        ybad = [l for l in ylog.splitlines() if re.search(r"\b(Warning|ERROR)\b", l)]
        assert ybad == [], f"{kind}: Yosys printed:\n" + "\n".join(ybad)
        back = library_stimulus(read_liberty(lib))
        assert back.name == shape.name, f"{kind}: read back as {back.name}, written as {shape.name}"
        for e in ("rise", "fall"):
            err = np.max(np.abs(back.tau(e) - shape.tau(e)))
            assert err <= 1e-6, f"{kind} {e}: read back off the written shape by {err:.3g} (tolerance 1e-6)"


def _runt_peak(stim, slew: float, b_x: float, v: float) -> float:
    """max over t of min(R, F), the enable pulse of constraint._mpw_driver_step: R the
    stimulus's rising edge scaled to `slew`, F its falling edge whose 50 % point is b_x
    after R's (V)."""
    import numpy as np

    from ensora.spice.waveform import at_level, edge_times

    tr = edge_times(stim, "rise", slew)
    tf = edge_times(stim, "fall", slew) + slew * at_level(stim, "rise", 0.5) + b_x - slew * at_level(stim, "fall", 0.5)
    t = np.linspace(min(tr[0], tf[0]), max(tr[-1], tf[-1]), 200001)
    lv = np.asarray(stim.levels, float)
    r = v * np.interp(t, tr, lv, left=0.0, right=1.0)
    f = v * (1 - np.interp(t, tf, lv, left=0.0, right=1.0))
    return float(np.max(np.minimum(r, f)))


def test_runt_peak_of_a_ramp_is_the_triangles():
    """The helper on the ramp, by hand: R = t / T, F = 1 - (t - b_x) / T (T the 0-100 % time,
    50 % points b_x apart) cross at level 1/2 + b_x / (2 T) while b_x < T; a pulse of b_x
    above T reaches the swing."""
    from ensora.spice.waveform import ramp

    slew, v = 1e-10, 1.28
    full = slew / 0.6
    assert _runt_peak(ramp(), slew, 0.5 * full, v) == pytest.approx(0.75 * v, rel=1e-4)
    assert _runt_peak(ramp(), slew, 0.2 * full, v) == pytest.approx(0.6 * v, rel=1e-4)
    assert _runt_peak(ramp(), slew, 2 * full, v) == pytest.approx(v, rel=1e-9)


@pytest.mark.ngspice
def test_predriver_pulse_width_is_its_width_at_50_percent(kit, corner, runner, predriver):
    """min_pulse_width with the pre-driver: the enable pulse of the bisection's step, at a
    given b_x, crosses 50 % rising and falling back b_x apart within 0.5 % (or 1 ps), full
    pulses and runts alike; a runt (b_x shorter than the edges' overlap) peaks below the
    full swing and above 50 %; a full pulse reaches the swing within 0.5 %."""
    from ensora.kit.views import load_cells
    from ensora.procedures import constraint
    from ensora.procedures.common import Context
    from ensora.spice.runner import Deck, Point
    from ensora.spice.waveform import at_level

    stim, _ = predriver
    cells, _ = load_cells(kit, corner, [LATCH], "schematic")
    ctx = Context(kit, corner, cells, quick=True)
    ctx.stimulus = stim
    t = [x for x in constraint.ctx_tables(ctx, cells[LATCH]) if x.timing_type == "min_pulse_width"][0]
    v = cells[LATCH].pin_voltage(t.related)
    cases = []  # (point id, table index, b_x s, a runt?)
    for i in (0, len(t.index_1) - 1):
        s = t.index_1[i]
        overlap = s * ((stim.span("rise") - at_level(stim, "rise", 0.5)) + at_level(stim, "fall", 0.5))
        for n, (b_x, runt) in enumerate(((0.3 * overlap, True), (0.8 * overlap, True), (1.5 * overlap + 1e-9, False))):
            cases.append((f"i{i}b{n}", i, b_x, runt))
    deck = Deck("mpw pulse", constraint.circuit(ctx, t),
                tuple(Point(pid, constraint.pulse_text(ctx, t, i, pid, b_x), ("t_up", "t_down", "peak"))
                      for pid, i, b_x, _ in cases))
    got = runner.run([deck])
    for pid, i, b_x, runt in cases:
        r = got[(deck.name, pid)]
        width = r["t_down"] - r["t_up"]
        assert width == pytest.approx(b_x, rel=0.005, abs=1e-12), \
            f"slew {t.index_1[i]:.4g} s, b_x {b_x:.4g} s: the pulse is {width:.5g} s wide at 50 % (tolerance 0.5 %, 1 ps)"
        if runt:
            want = _runt_peak(stim, t.index_1[i], b_x, v)
            assert 0.5 * v < want < v * (1 - 1e-4), f"case {pid}: not a runt of this stimulus ({want:.6g} V)"
            assert r["peak"] == pytest.approx(want, abs=0.005 * v), \
                f"slew {t.index_1[i]:.4g} s, b_x {b_x:.4g} s: a runt should peak where the rising and the falling " \
                f"edge cross, {want:.5g} V (tolerance 0.5 % of {v} V), peaked at {r['peak']:.5g} V"
        else:
            assert r["peak"] == pytest.approx(v, rel=0.005), \
                f"slew {t.index_1[i]:.4g} s, b_x {b_x:.4g} s: a full pulse peaks at {r['peak']:.4g} V, not {v} V " \
                f"(tolerance 0.5 %)"


def test_default_is_predriver_and_the_check_keeps_the_ramp(kit, corner, monkeypatch, tmp_path):
    """`ensora characterize` without --stimulus uses the pre-driver; `ensora check`
    characterizes its sample with the ramp by name (its figures, cache and time budget are
    the ramp's), whatever that default is; Context's own default stays the ramp."""
    import types

    from ensora.cli import build_parser
    from ensora.flows import check
    from ensora.procedures import stimulus
    from ensora.procedures.common import Context

    args = build_parser().parse_args(["characterize"])
    assert args.stimulus == stimulus.DEFAULT == "predriver", \
        f"characterize's default stimulus is {args.stimulus} (procedures/stimulus.DEFAULT {stimulus.DEFAULT})"
    assert Context(kit, corner, {}).stimulus.is_ramp, "Context's default stimulus is the ramp"

    class Stop(Exception):
        pass

    seen = {}

    def characterize_cells(*a, **k):
        seen.update(k)
        raise Stop

    monkeypatch.setattr(check, "load_cells", lambda *a, **k: ({}, None))
    monkeypatch.setattr(check, "corner_time_scale", lambda *a, **k: {"scale": 1.0})
    monkeypatch.setattr(check, "characterize_cells", characterize_cells)
    with pytest.raises(Stop):
        check.check_corner(kit, corner, corner, check.read_sample(), types.SimpleNamespace(), tmp_path, "check", [])
    used = seen.get("stimulus_used")
    assert used is not None and used.is_ramp, f"the check characterizes with {used and used.name}, not the ramp"


def test_driver_waveform_table_read_back_within_its_rounding():
    """A normalized_driver_waveform table as the Liberty writes it (every slew and time
    rounded to 7 decimals of 1 ns) reads back as one shape: the pre-driver library's own
    fall table (tests/cases/stimulus/predriver_fall_table.json: 9 slews, 2.85e-16 s off one
    shape, which the earlier fixed 2e-16 s refused) and a made-up shape on 13 slews; a time
    moved by 1e-15 s (twenty roundings) is an error naming the slew."""
    import json

    from ensora.errors import MeasurementError
    from ensora.liberty.format import num
    from ensora.spice.waveform import MEASURED_LEVELS, from_crossings, from_table

    case = json.loads((CASES / "predriver_fall_table.json").read_text())
    levels, tau = from_table(case["name"], case)
    assert len(levels) == len(case["index_2"]) and tau[0] == 0.0, f"read back {levels}, {tau}"
    full = 1.0 / 0.6
    times = [0.4 * full * v + 0.6 * full * v ** 2 + 1e-3 * v ** 3 for v in MEASURED_LEVELS]
    stim = from_crossings("t", times, times, "a test shape")
    slews = np.geomspace(0.01e-9, 5e-9, 13) * (1 + 1e-4 * np.sin(np.arange(13)))  # digits past the 7th

    def rounded(x):
        return float(num(x * 1e9)) * 1e-9

    table = {"index_1": [rounded(s) for s in slews], "index_2": list(stim.levels),
             "values": [[rounded(s * t) for t in stim.rise] for s in slews]}
    levels, tau = from_table("t", table)
    err = float(np.max(np.abs(np.asarray(tau) - np.asarray(stim.rise))))
    assert err <= 1e-6, f"read back off the written shape by {err:.3g} (20-80 % units, tolerance 1e-6)"
    table["values"][3][10] += 1e-15
    with pytest.raises(MeasurementError, match=r"not one shape scaled by the slew .*at slew"):
        from_table("t", table)
