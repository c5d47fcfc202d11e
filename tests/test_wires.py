"""ensora/elmore.py and ensora/wires.py: Elmore values of hand-checkable ladders and trees
exactly, the kit's met5 per µm, and the whole wires study against ngspice and OpenSTA
within the bounds measured and stated in ensora/wires.py."""

import json
import subprocess
import sys

import pytest

from ensora.elmore import Node, elmore, ladder, pi_tree


def test_three_segment_ladder_by_hand():
    """R = 1, 2, 3 kΩ and C = 1, 2, 3 fF, driver 0.5 kΩ: at the far end
    0.5·0 + 1.5·1 + 3.5·2 + 6.5·3 = 28 ps; at node a: 1.5·(1 + 2 + 3) = 9 ps."""
    t = {"d": Node(None, 500.0, 0.0), "a": Node("d", 1e3, 1e-15), "b": Node("a", 2e3, 2e-15),
         "c": Node("b", 3e3, 3e-15)}
    assert elmore(t, "c") == pytest.approx(28e-12, rel=1e-12), "far-end Elmore of the hand ladder"
    assert elmore(t, "a") == pytest.approx(9e-12, rel=1e-12), "first-node Elmore of the hand ladder"


def test_branches_share_only_their_common_path():
    """Trunk 1 kΩ to b (0 F), branches of 1 kΩ to x and y with 1 fF each: at x, 1·1 + 2·1 = 3 ps
    (y's charge goes through the trunk only)."""
    t = {"b": Node(None, 1e3, 0.0), "x": Node("b", 1e3, 1e-15), "y": Node("b", 1e3, 1e-15)}
    assert elmore(t, "x") == pytest.approx(3e-12, rel=1e-12), "Elmore at one branch of a tree"


def test_ladder_tends_to_half_rc():
    """A uniform line of R and C has Elmore RC/2 as the sections go to infinity: RC(N+1)/(2N)."""
    t = ladder("n", 100, 1e3, 1e-12)
    assert elmore(t, "n100") == pytest.approx(0.5e-9 * 101 / 100, rel=1e-9), "RC(N+1)/2N for N = 100"


def test_pi_models_keep_total_r_and_c():
    for split in ((1 / 3, 1 / 3, 1 / 3), (0.25, 0.5, 0.25)):
        t = pi_tree(3e3, 2e-15, split)
        assert sum(n.c for n in t.values()) == pytest.approx(2e-15, rel=1e-12), f"total C of pi {split}"
        assert sum(n.r for n in t.values()) == pytest.approx(3e3, rel=1e-12), f"total R of pi {split}"


def test_met5_from_the_kit_lef(kit):
    from ensora.flows.wires import read_metal, techlef

    m = read_metal(techlef(kit))
    # RPERSQ 0.0285 Ω/sq at 1.6 µm; C = 6.32063e-6 pF/µm² · 1.6 + 2 · 38.851e-6 pF/µm
    assert m.r == pytest.approx(0.0285 / 1.6, rel=1e-9), f"met5 R per µm {m.r}"
    assert m.c == pytest.approx((6.32063e-6 * 1.6 + 2 * 38.851e-6) * 1e-12, rel=1e-9), f"met5 C per µm {m.c}"


@pytest.fixture(scope="session")
def wires_run(kit, tmp_path_factory):
    """Driver and sink characterized by the CLI (the capacitance and delay procedures that
    the study reads, delay on the 3x3 corners of the kit's axes: --quick; the shipped ramp as
    every input edge, so no pre-driver is recorded and no second set of ramp tables is run
    for the kit gate: half the fixture's time from an empty cache), then `ensora wires` on
    them. Measured: with --quick the worst OpenSTA arrival is 0.29 % off ngspice
    (0.05 % with refined tables), inside WIRE_STA's 1 %; Elmore does not read the tables."""
    out = tmp_path_factory.mktemp("wires")
    p = subprocess.run([sys.executable, "-m", "ensora", "characterize", "--cells", "lpflow_clkbufkapwr_8",
                        "lpflow_clkinvkapwr_2", "--procedures", "capacitance", "delay", "--quick", "--stimulus",
                        "ramp", "-q",
                        "--out", str(out)],
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, p.stderr[-3000:]
    # the measured set (every cell): the study needs both cells, whatever the gates kept
    p = subprocess.run([sys.executable, "-m", "ensora", "wires", "--lib",
                        str(out / "measured" / "ensora_ss_n40C_1v28_measured.lib"),
                        "--results", str(out / "results.json"), "--out", str(out), "-q"],
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, p.stderr[-3000:]
    return json.loads((out / "wires" / "wires.json").read_text())


@pytest.mark.ngspice
@pytest.mark.sta
@pytest.mark.magic
def test_elmore_against_ngspice(wires_run):
    from ensora.bounds import ELMORE as ELMORE_BOUND

    rows = [(f"{r['shape']} {r['sink']}", r["elmore_delay"], r["spice_delay"]) for r in wires_run["tree"]]
    rows += [(f"10 mm tap {r['tap']}", r["elmore_delay"], r["rc_delay"]) for r in wires_run["taps"]]
    for what, est, ref in rows:
        assert est == pytest.approx(ref, rel=ELMORE_BOUND), (
            f"{what}: Elmore {est * 1e12:.1f} ps vs ngspice {ref * 1e12:.1f} ps, bound {100 * ELMORE_BOUND:g} %")


@pytest.mark.ngspice
@pytest.mark.sta
@pytest.mark.magic
def test_opensta_arrivals_against_ngspice(wires_run):
    from ensora.bounds import WIRE_STA as STA_BOUND

    assert len(wires_run["sta"]) == 10, f"drv/X and every sink of three nets: {len(wires_run['sta'])} rows"
    for r in wires_run["sta"]:
        assert abs(r["error"]) <= STA_BOUND, (f"{r['net']} {r['pin']}: STA {r['sta'] * 1e12:.1f} ps vs ngspice "
                                              f"{r['spice'] * 1e12:.1f} ps, bound {100 * STA_BOUND:g} %")
