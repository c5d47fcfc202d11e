"""The specification's numbers against the project's: every limit is written here as a
literal and compared with what ensora/bounds.py, the code that applies it, the data files
and the docs hold. The accuracy limits and the kit medians by view; the floors and
thresholds the project adds, each no looser than the limit it protects; the check's time
limits (60 minutes for `make check` on 2 cores, 8 for `make test`, 120 for the whole CI);
the path designs' SDC (clocks, loads, input transitions, held ports) against their docs;
the wires' R and C per layer against the file each writer reads them from; the check's
two corners. No test here runs ngspice or any other tool."""

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from ensora import bounds

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "ensora" / "data"
DOCS = ROOT / "docs"

# --------------------------------------------------------------------------- 1. bounds

#: The specification's accuracy limits (relative errors).
SPECIFICATION = {
    "HELDOUT": 0.05,  # delay and transition tables, 5 % at unseen points
    "HELDOUT_ENERGY": 0.05,  # internal energy tables at unseen points
    "CONSTRAINT": 0.05,  # constraint tables at unseen points
    "STAGE": 0.05,  # a stage against report_dcalc
    "PATH": 0.10,  # 10 % on whole paths
    "SHIPPED_MEDIAN_EXTRACTED": 0.10,  # kit medians, extracted view
    "SHIPPED_CAP_MEDIAN_EXTRACTED": 0.10,
    "SHIPPED_MEDIAN": 0.25,  # kit medians, schematic view
    "SHIPPED_CAP_MEDIAN": 0.25,
}
#: What the project adds in ensora/bounds.py beside the specification's limits (floors,
#: its own figures, speed and budget targets).
PROJECT_ADDED = {"LEAKAGE", "LEAKAGE_FLOOR", "DESIGN_POWER", "CONSTRAINT_FLOOR", "SENSE", "CAP", "CHARGE",
                 "PLAYBACK", "CG", "ELMORE", "WIRE_STA", "RESISTANCE_RATIO", "SPEED_RATIO", "NAIVE_SPEEDUP",
                 "MODEL_LOAD_CPU"}


def test_the_specifications_accuracy_limits():
    """bounds.py holds the specification's value of every accuracy limit: 5 % at unseen
    points (delay and transition, internal energy, constraints), 5 % on a stage, 10 % on a
    whole path, and the kit medians 10 % (extracted) and 25 % (schematic)."""
    for name, value in SPECIFICATION.items():
        got = getattr(bounds, name, None)
        assert got is not None, f"ensora/bounds.py has no {name} (the specification's {value:g})"
        assert got == value, f"bounds.{name} = {got!r}, the specification's is {value!r}"


def test_shipped_bounds_by_view():
    """The kit gate's (timing, pin capacitance) medians are 10 %/10 % on the extracted view
    and 25 %/25 % on the schematic one."""
    assert bounds.shipped_bounds("extracted") == (0.10, 0.10), bounds.shipped_bounds("extracted")
    assert bounds.shipped_bounds("schematic") == (0.25, 0.25), bounds.shipped_bounds("schematic")


def test_every_bound_is_accounted_for():
    """Every limit in ensora/bounds.py is either one of the specification's (checked above)
    or one the project adds; a new or renamed bound fails here until it is classified."""
    names = {n for n in vars(bounds) if n.isupper() and not n.startswith("_")}
    assert not names & PROJECT_ADDED & set(SPECIFICATION), "a name is in both lists"
    unknown = names - set(SPECIFICATION) - PROJECT_ADDED
    assert not unknown, f"bounds.py has limits this file does not classify: {sorted(unknown)}"
    gone = (set(SPECIFICATION) | PROJECT_ADDED) - names
    assert not gone, f"bounds.py no longer has: {sorted(gone)}"


def test_the_unseen_gate_applies_the_specifications_limit_per_table():
    """The gate (ensora/flows/gates.py) judges delay and transition tables at 5 %, internal
    energy at 5 % and constraints at 5 %: the specification's limits, read from bounds."""
    from ensora.flows import gates

    for table, want in (("cell_rise", 0.05), ("cell_fall", 0.05), ("rise_transition", 0.05),
                        ("fall_transition", 0.05), ("rise_power", 0.05), ("fall_power", 0.05),
                        ("rise_constraint", 0.05), ("fall_constraint", 0.05)):
        assert gates._bound_of(table) == want, f"unseen gate on {table}: {gates._bound_of(table)}, not {want}"


def test_the_project_floors_and_thresholds_keep_the_specifications_limits():
    """What the project adds around a limit of the specification is no looser than its
    comment says: a stage's 5 % inside the path's 10 % (PATH's comment); CONSTRAINT_FLOOR
    = 50 x the bisection's 2 ps; LEAKAGE_FLOOR below every state that draws (1.3e-14 W) and
    holding the near-zero states to 5e-17 W; the energy floor 0.5 C V^2; the refinements'
    thresholds below the unseen-point limits they serve (delay: a 1 % margin below 5 %)."""
    from ensora.liberty.compare import energy_floor
    from ensora.procedures import constraint, delay

    assert bounds.STAGE <= bounds.PATH, f"STAGE {bounds.STAGE} looser than PATH {bounds.PATH}"
    assert constraint.XTOL == 2e-12, f"constraint.XTOL = {constraint.XTOL}, bounds.py's comment says 2 ps"
    assert math.isclose(bounds.CONSTRAINT_FLOOR, 50 * constraint.XTOL, rel_tol=1e-12), \
        f"CONSTRAINT_FLOOR {bounds.CONSTRAINT_FLOOR} is not 50 x XTOL {constraint.XTOL}"
    assert bounds.LEAKAGE_FLOOR < 1.3e-14, \
        f"LEAKAGE_FLOOR {bounds.LEAKAGE_FLOOR} W would loosen the 1 % on states drawing 1.3e-14 W"
    assert math.isclose(bounds.LEAKAGE * bounds.LEAKAGE_FLOOR, 5e-17, rel_tol=1e-9), \
        f"LEAKAGE x LEAKAGE_FLOOR = {bounds.LEAKAGE * bounds.LEAKAGE_FLOOR} W, the comment says 5e-17 W"
    for c, v in ((1e-15, 1.28), (10e-15, 1.95), (50e-15, 1.8)):
        assert math.isclose(energy_floor(c, v), 0.5 * c * v * v, rel_tol=1e-12), f"energy_floor({c}, {v})"
    assert delay.REFINE_AT <= bounds.HELDOUT - 0.01 + 1e-12, \
        f"delay.REFINE_AT {delay.REFINE_AT}: not 1 % below HELDOUT {bounds.HELDOUT}"
    assert constraint.REFINE_AT < bounds.CONSTRAINT, \
        f"constraint.REFINE_AT {constraint.REFINE_AT} not below CONSTRAINT {bounds.CONSTRAINT}"


def _last_cells(md: Path, heading: str) -> list[str]:
    """The last cell of every table row in the section of `md` under `heading`."""
    text = md.read_text()
    start = text.index(heading)
    end = text.find("\n## ", start + len(heading))
    rows = [line for line in text[start:end if end > 0 else None].splitlines() if line.startswith("|")]
    return [[c.strip() for c in row.strip().strip("|").split("|")][-1] for row in rows]


def test_docs_validation_states_the_same_limits():
    """docs/validation.md, section "What is compared", states each gate's limit beside its
    name in bounds.py; the percentages it states are the specification's (and, for LEAKAGE
    and DESIGN_POWER, the project's own in bounds.py)."""
    stated = {  # docs/validation.md, "What is compared": the table's last column
        "HELDOUT": 0.05, "CONSTRAINT": 0.05, "HELDOUT_ENERGY": 0.05, "STAGE": 0.05, "PATH": 0.10,
        "LEAKAGE": 0.01, "DESIGN_POWER": 0.10}
    found = {}
    for cell in _last_cells(DOCS / "validation.md", "## What is compared"):
        m = re.search(r"(\d+(?:\.\d+)?) %.*\(`(\w+)`\)", cell)
        if m:
            found[m.group(2)] = float(m.group(1)) / 100
        if "`bounds.shipped_bounds`" in cell:
            pcts = [float(x) / 100 for x in re.findall(r"(\d+) % on the (?:extracted|schematic)", cell)]
            found["shipped_bounds"] = tuple(pcts)
    for name, value in stated.items():
        assert found.get(name) == value, f"docs/validation.md states {found.get(name)} for {name}, not {value}"
        assert getattr(bounds, name) == value, f"bounds.{name} = {getattr(bounds, name)}, the doc states {value}"
    assert found.get("shipped_bounds") == (0.10, 0.25), f"docs/validation.md kit medians: {found.get('shipped_bounds')}"


def test_docs_check_states_the_same_limits():
    """docs/check.md's table of the figures that are not per-cell gates states timing_sense
    10 % of VDD, pin capacitance 5 %, path arrivals 10 % (the specification's) and design
    power 10 %, as bounds.py holds them."""
    text = (DOCS / "check.md").read_text()
    rows = {  # docs/check.md, "What it does", step 4's table: check -> (limit stated, bounds name)
        "timing_sense": ("10 % of VDD", "SENSE", 0.10),
        "pin capacitance (Liberty file)": ("5 %", "CAP", 0.05),
        "path arrivals": ("10 %", "PATH", 0.10),
        "design power": ("10 %", "DESIGN_POWER", 0.10),
    }
    for check, (limit, name, value) in rows.items():
        m = re.search(rf"^\| {re.escape(check)} \|.*\| ([^|]+) \|$", text, re.M)
        assert m, f"docs/check.md has no row for {check}"
        assert m.group(1).strip() == limit, f"docs/check.md {check}: {m.group(1).strip()!r}, not {limit!r}"
        assert getattr(bounds, name) == value, f"bounds.{name} = {getattr(bounds, name)}, not {value}"


# --------------------------------------------------------------------------- 2. time limits

#: The specification's time limits (s).
CHECK_LIMIT_S = 60 * 60  # `make check` on 2 cores
TEST_LIMIT_S = 8 * 60  # `make test`
CI_LIMIT_S = 120 * 60  # the whole CI
CI_RUN = ROOT / ".ci" / "run"


def _seconds(n: str, unit: str) -> float:
    return float(n) * {"": 1, "s": 1, "m": 60, "h": 3600, "d": 86400}[unit]


def _ci_limits() -> dict[str, float]:
    """The time limits that .ci/run applies: `timeout N[smh] CMD` -> {CMD: s}; a limit on
    the script itself (re-run of $0 or .ci/run under timeout) is "ci"."""
    out = {}
    for line in CI_RUN.read_text().splitlines():
        line = line.split("#", 1)[0] if not line.lstrip().startswith("#!") else ""
        for m in re.finditer(r"(?:^|[\s;&|(])timeout\s+(?:-{1,2}[\w=-]+\s+)*([0-9.]+)([smhd]?)\s+([^|;&)]+)", line):
            cmd = " ".join(m.group(3).split())
            key = "ci" if ("$0" in cmd or ".ci/run" in cmd) else cmd
            out[key] = _seconds(m.group(1), m.group(2))
    return out


def _limit_of(limits: dict, command: str):
    return next((s for cmd, s in limits.items() if cmd == command or cmd.startswith(command + " ")), None)


def test_make_check_is_limited_to_60_minutes():
    """CI stops `make check` after the specification's 60 minutes (3600 s, on 2 cores)."""
    got = _limit_of(_ci_limits(), "make check")
    assert got == CHECK_LIMIT_S, f".ci/run limits `make check` to {got} s, not {CHECK_LIMIT_S} s"


def test_make_test_is_limited_to_8_minutes():
    """CI stops `make test` after the specification's 8 minutes (480 s)."""
    got = _limit_of(_ci_limits(), "make test")
    assert got == TEST_LIMIT_S, f".ci/run limits `make test` to {got} s, not {TEST_LIMIT_S} s"


def test_the_whole_ci_is_limited_to_120_minutes():
    """The whole CI (.ci/run) stops after the specification's 120 minutes (7200 s)."""
    got = _ci_limits().get("ci")
    assert got == CI_LIMIT_S, f".ci/run limits itself to {got} s, not {CI_LIMIT_S} s"


def test_the_measured_two_core_run_is_inside_the_limits():
    """docs/check.md's measured CI run on 2 cores from an empty cache is inside the
    specification's limits: `make test` within 8 minutes, `make check` within 60 (and
    leaving the 15 % of them that the doc says is asked), the whole run within 120; the doc
    states the 60 minutes it measures against."""
    text = (DOCS / "check.md").read_text()
    row = next((l for l in text.splitlines() if l.startswith("|") and "on 2 cores" in l and ".ci/run" in l), None)
    assert row, "docs/check.md has no measured CI run on 2 cores"
    total = re.search(r"(\d+) s in all", row)
    test = re.search(r"`make test` (\d+) s", row)
    check = re.search(r"`make check` (\d+) s", row)
    assert total and test and check, f"docs/check.md's 2-core row does not give the three times: {row[:300]}"
    assert "the 60 minutes" in row, "docs/check.md's 2-core row does not name the 60 minutes"
    assert int(test.group(1)) <= TEST_LIMIT_S, f"make test {test.group(1)} s > {TEST_LIMIT_S} s"
    assert int(check.group(1)) <= 0.85 * CHECK_LIMIT_S, f"make check {check.group(1)} s leaves less than 15 % of 3600 s"
    assert int(total.group(1)) <= CI_LIMIT_S, f"the whole run {total.group(1)} s > {CI_LIMIT_S} s"


# --------------------------------------------------------------------------- 3. SDC

#: docs/validation.md, "OpenSTA 3.1.0 write_path_spice: workarounds": "STA counts the 4 fF"
#: of the SDC's set_load at every output port (pF in the SDC).
DOC_LOAD_PF = 0.004
#: No doc states the clock's period or the input transition; these are the designs' own
#: (every .sdc the same), pinned so that a change is seen.
PERIOD_NS = 20.0
INPUT_TRANSITION_NS = 0.08
#: Held ports and their values, from the designs' docs: docs/validation.md, "Designs"
#: (chain6: sleep, sleep_b and the latch enable held so the latch is transparent, STA times
#: D->Q; the passing values are given by chain6.v's header: en = 1), kapwr2.v's header
#: ("en held high"), shift2.v's and shift1.sdc's headers (sleep "held at its passing value":
#: 0 for isobufsrc, X = A & !SLEEP, and inputiso1p, X = A | SLEEP).
DOC_CASES = {
    "chain6": {"sleep": 0, "sleep_b": 1, "en": 1},
    "kapwr2": {"en": 1},
    "inv2": {},
    "shift2": {"sleep": 0},
    "shift1": {"sleep": 0},
}
#: The folders of designs: ensora/data/paths (and its inv/ test design), ensora/data/shift
#: (docs/family.md), ensora/data/check/shift (the check's [shift] group).
DESIGN_DIRS = [DATA / "paths", DATA / "paths" / "inv", DATA / "shift", DATA / "check" / "shift"]


def _ports_of(group: str) -> list[str]:
    return (group.strip("{}").split())


def _parse_sdc(path: Path) -> dict:
    """The commands of an SDC written as the designs' are (ns, pF), by simple regex."""
    text = "\n".join(l.split("#", 1)[0] for l in path.read_text().splitlines())
    port = r"\[get_ports\s+(\{[^}]*\}|\S+?)\]"
    out = {"clocks": [], "input_delay": {}, "output_delay": {}, "transition": {}, "load": {}, "case": {}}
    for m in re.finditer(r"create_clock\s+(.*)", text):
        args = m.group(1)
        name = re.search(r"-name\s+(\S+)", args)
        period = re.search(r"-period\s+(\S+)", args)
        out["clocks"].append({"name": name and name.group(1), "period": period and float(period.group(1)),
                              "sources": re.findall(port, args)})
    for key, cmd in (("input_delay", r"set_input_delay\s+(\S+)\s+-clock\s+\S+"),
                     ("output_delay", r"set_output_delay\s+(\S+)\s+-clock\s+\S+"),
                     ("transition", r"set_input_transition\s+(\S+)"), ("load", r"set_load\s+(\S+)"),
                     ("case", r"set_case_analysis\s+(\S+)")):
        for m in re.finditer(cmd + r"\s+" + port, text):
            for p in _ports_of(m.group(2)):
                out[key][p] = float(m.group(1))
    return out


def _verilog_ports(path: Path) -> dict[str, str]:
    m = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;", re.sub(r"//[^\n]*", "", path.read_text()), re.S)
    assert m, f"{path}: no module header"
    ports, direction = {}, None
    for tok in m.group(1).split(","):
        words = tok.split()
        if words[0] in ("input", "output"):
            direction = words[0]
        ports[words[-1]] = direction
    return ports


def _designs() -> list[Path]:
    return sorted(v for d in DESIGN_DIRS for v in d.glob("*.v"))


def test_every_design_has_its_sdc():
    """Every path design (ensora/data/paths, its inv/ folder, ensora/data/shift and the
    check's ensora/data/check/shift) has an .sdc beside it, as sample.toml's [paths]
    comment says, and every .sdc a design."""
    designs = _designs()
    assert {v.stem for v in designs} == set(DOC_CASES), f"designs: {[str(v.relative_to(ROOT)) for v in designs]}"
    for v in designs:
        assert v.with_suffix(".sdc").is_file(), f"{v.relative_to(ROOT)} has no .sdc beside it"
    for d in DESIGN_DIRS:
        for s in d.glob("*.sdc"):
            assert s.with_suffix(".v").is_file(), f"{s.relative_to(ROOT)} has no design beside it"


@pytest.mark.parametrize("design", sorted(DOC_CASES))
def test_the_sdc_of_each_design(design):
    """Each design's SDC: one virtual clock (no source port, docs/flow.md: "timed as data
    from a virtual clock, as kapwr2.sdc does") of 20 ns; every input port with an input
    delay and a 0.08 ns transition, every output port with an output delay and the 4 fF
    load that docs/validation.md states; the held ports at the values the docs give; the
    project's own SDC readers (paths.sdc_loads, design_power.read_sdc) read the same."""
    from ensora.flows import design_power, paths

    v = next(p for p in _designs() if p.stem == design)
    sdc_path = v.with_suffix(".sdc")
    where = sdc_path.relative_to(ROOT)
    sdc = _parse_sdc(sdc_path)
    ports = _verilog_ports(v)
    inputs = {p for p, d in ports.items() if d == "input"}
    outputs = {p for p, d in ports.items() if d == "output"}

    assert len(sdc["clocks"]) == 1, f"{where}: {len(sdc['clocks'])} create_clock"
    clock = sdc["clocks"][0]
    assert clock["name"] and not clock["sources"], f"{where}: the clock is not a virtual one: {clock}"
    assert clock["period"] == PERIOD_NS, f"{where}: period {clock['period']} ns, not {PERIOD_NS}"
    assert set(sdc["input_delay"]) == inputs, f"{where}: input delays on {sorted(sdc['input_delay'])}, ports {sorted(inputs)}"
    assert set(sdc["output_delay"]) == outputs, f"{where}: output delays on {sorted(sdc['output_delay'])}, ports {sorted(outputs)}"
    assert sdc["transition"] == {p: INPUT_TRANSITION_NS for p in inputs}, f"{where}: input transitions {sdc['transition']}"
    assert sdc["load"] == {p: DOC_LOAD_PF for p in outputs}, f"{where}: loads {sdc['load']}, the doc states {DOC_LOAD_PF} pF"
    assert {p: int(x) for p, x in sdc["case"].items()} == DOC_CASES[design], \
        f"{where}: held ports {sdc['case']}, the docs give {DOC_CASES[design]}"

    loads = paths.sdc_loads(sdc_path)
    assert loads.keys() == outputs and all(math.isclose(c, DOC_LOAD_PF * 1e-12) for c in loads.values()), \
        f"paths.sdc_loads({where}) = {loads}"
    read = design_power.read_sdc(sdc_path)
    assert math.isclose(read["period"], PERIOD_NS * 1e-9), f"design_power.read_sdc({where}) period {read['period']}"
    assert math.isclose(read["transition"], INPUT_TRANSITION_NS * 1e-9), \
        f"design_power.read_sdc({where}) transition {read['transition']}"
    assert read["case"] == DOC_CASES[design], f"design_power.read_sdc({where}) case {read['case']}"


def test_docs_check_names_the_checks_cross_domain_design():
    """The cross-domain design that docs/check.md names for the check's real-shifting group
    is the one in the folder that the sample's [shift] designs name."""
    from ensora.flows.check import read_sample

    text = (DOCS / "check.md").read_text()
    named = re.search(r"cross-domain design\s+(\S+\.v)", text)
    assert named, "docs/check.md names no cross-domain design"
    folder = read_sample().shift.designs
    held = sorted(str(p.relative_to(ROOT)) for p in folder.glob("*.v"))
    assert named.group(1) in held, f"docs/check.md names {named.group(1)}; the sample's folder holds {held}"


# --------------------------------------------------------------------------- 4. RC per layer


def _flow_rc_file(monkeypatch) -> Path:
    """The file the SPEF writer reads (spef.set_rc_file), FLOW_HOME defaulting as CI sets it."""
    from ensora.sta import spef

    if not os.environ.get("FLOW_HOME"):
        monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    return spef.set_rc_file()


def _set_layer_rc(path: Path) -> dict[str, tuple[float, float]]:
    """layer -> (R Ω/µm, C F/µm) from the file's `set_layer_rc -layer L -capacitance pF/µm
    -resistance kΩ/µm` lines, read here independently of the project."""
    out = {}
    for m in re.finditer(r"^\s*set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)\s+-resistance\s+(\S+)",
                         path.read_text(), re.M):
        out[m.group(1)] = (float(m.group(3)) * 1e3, float(m.group(2)) * 1e-12)
    return out


def test_the_spef_writer_takes_li1_and_met1_from_the_flows_rc_file(monkeypatch):
    """The SPEF writer (ensora/sta/spef.py) uses for li1 and met1 exactly the R and C per µm
    of the flow platform's setRC.tcl (pF/µm, kΩ/µm), read here from the same file; the
    values docs/validation.md quotes are those; and the SPEF of inv2 carries no R and no C
    but those per µm times the writer's lengths."""
    from ensora.sta import spef

    path = _flow_rc_file(monkeypatch)
    file_rc = _set_layer_rc(path)
    rc = spef.read_layer_rc(path)
    for layer in ("li1", "met1"):
        assert layer in file_rc, f"{path}: no set_layer_rc line for {layer}"
        r, c = file_rc[layer]
        assert math.isclose(rc[layer].r_ohm_per_um, r, rel_tol=1e-12), f"{layer} R {rc[layer].r_ohm_per_um} vs file {r}"
        assert math.isclose(rc[layer].c_f_per_um, c, rel_tol=1e-12), f"{layer} C {rc[layer].c_f_per_um} vs file {c}"
    # docs/validation.md, "Wires": li1 71.76 Ω/µm, 149.9 aF/µm; met1 0.8929 Ω/µm, 172.4 aF/µm
    for layer, (r_doc, c_doc) in {"li1": (71.76, 149.9e-18), "met1": (0.8929, 172.4e-18)}.items():
        assert math.isclose(file_rc[layer][0], r_doc, rel_tol=1e-3), f"{layer} R {file_rc[layer][0]} vs doc {r_doc}"
        assert math.isclose(file_rc[layer][1], c_doc, rel_tol=1e-3), f"{layer} C {file_rc[layer][1]} vs doc {c_doc}"

    design = spef.read_verilog(DATA / "paths" / "inv" / "inv2.v")
    directions = {cell: {"A": "input", "Y": "output"} for _, cell, _ in design.instances}
    text = spef.write_spef(design, directions, rc)
    (r_li, c_li), (r_m1, c_m1) = file_rc["li1"], file_rc["met1"]
    seg = spef.SEGMENTS
    branch = {"clk": [spef.BASE_UM], "n1": [spef.BASE_UM, spef.BASE_UM + spef.STEP_UM],
              "y": [spef.PORT_UM], "z": [spef.PORT_UM]}
    allowed_r = {r_li * spef.STUB_UM} | {r_m1 * um / seg for ums in branch.values() for um in ums}
    res = [float(x) for x in re.findall(r"^\d+ \S+ \S+ (\S+)$", text.split("*RES", 1)[1], re.M)]
    assert res, "the SPEF has no resistance"
    for r in res:
        assert any(math.isclose(r, a, rel_tol=1e-5) for a in allowed_r), f"SPEF R {r} Ω is none of {sorted(allowed_r)}"
    for net, ums in branch.items():
        m = re.search(rf"^\*D_NET {net} (\S+)$", text, re.M)
        assert m, f"SPEF has no net {net}"
        want = sum(2 * spef.STUB_UM * c_li + um * c_m1 for um in ums) * 1e12
        assert math.isclose(float(m.group(1)), want, rel_tol=1e-5), f"net {net}: {m.group(1)} pF, file gives {want:.6g}"


def test_the_wires_flow_takes_met5_from_the_kits_technology_lef(kit):
    """The wires flow (ensora/flows/wires.py) takes met5's R and C per µm from the kit's
    nominal technology LEF at minimum width: equal to RPERSQ / WIDTH and CPERSQDIST x WIDTH
    + 2 EDGECAPACITANCE read here from the same file, and to what docs/wires.md and
    bounds.py's ELMORE comment quote (17.81 mΩ/µm, 87.8 aF/µm, 178 Ω for 10 mm)."""
    from ensora.flows import wires

    path = wires.techlef(kit)
    assert path.name.endswith("__nom.tlef"), f"the wires' LEF is {path.name}, not the nominal one"
    body = re.search(r"^LAYER met5\b(.*?)^END met5\b", path.read_text(), re.M | re.S)
    assert body, f"{path}: no LAYER met5"

    def num(pattern):
        m = re.search(pattern, body.group(1), re.M)
        assert m, f"{path}: met5 has no {pattern}"
        return float(m.group(1))

    w = num(r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;")
    r = num(r"RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)") / w
    c = (num(r"CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)") * w + 2 * num(r"EDGECAPACITANCE\s+([0-9.eE+-]+)")) * 1e-12
    metal = wires.read_metal(path, "met5")
    assert metal.width_um == w, f"width {metal.width_um} vs file {w}"
    assert math.isclose(metal.r, r, rel_tol=1e-12), f"met5 R {metal.r} Ω/µm vs file {r}"
    assert math.isclose(metal.c, c, rel_tol=1e-12), f"met5 C {metal.c} F/µm vs file {c}"
    # docs/wires.md, "Wires and drivers" item 2: R = 17.81 mΩ/µm, C = 87.8 aF/µm; 10 mm: 178 Ω
    assert math.isclose(r, 17.81e-3, rel_tol=1e-3), f"met5 R {r} vs docs/wires.md 17.81 mΩ/µm"
    assert math.isclose(c, 87.8e-18, rel_tol=1e-3), f"met5 C {c} vs docs/wires.md 87.8 aF/µm"
    assert round(r * wires.WIRE_MM * 1e3) == 178, f"10 mm of met5: {r * wires.WIRE_MM * 1e3:.1f} Ω, not 178"


# --------------------------------------------------------------------------- 5. the check's corners

#: The check's corners: the lowest, and the fastest of the kit but one.
CHECK_CORNERS = ["lowest", "ff_n40C_1v95"]
SAMPLE = DATA / "check" / "sample.toml"


def test_the_checks_corners_in_the_sample_file():
    """ensora/data/check/sample.toml's [corners] names are exactly ["lowest",
    "ff_n40C_1v95"], in that order, and the check's loader (check.read_sample) returns them
    so; tests/cases/check/two_corners.toml, "the same sample at the same two corners"
    (docs/check.md), names the same."""
    from ensora.flows.check import read_sample

    names = tomllib.loads(SAMPLE.read_text())["corners"]["names"]
    assert names == CHECK_CORNERS, f"{SAMPLE.relative_to(ROOT)} [corners] names = {names}"
    assert read_sample().corners == tuple(CHECK_CORNERS), f"read_sample().corners = {read_sample().corners}"
    assert read_sample(SAMPLE).corners == tuple(CHECK_CORNERS)
    two = ROOT / "tests" / "cases" / "check" / "two_corners.toml"
    assert tomllib.loads(two.read_text())["corners"]["names"] == CHECK_CORNERS, f"{two.relative_to(ROOT)} corners"


def test_the_checks_corners_are_the_lowest_and_the_fastest_but_one(kit):
    """The check's corners resolve in the kit to the lowest (ss_n40C_1v28, the slowest: time
    scale 1) and ff_n40C_1v95, the second smallest time scale of every shipped corner in
    docs/corners.md's measured table ("The corner's time scale"), which covers every
    shipped corner but the _ccsnoise variants."""
    from ensora.flows.check import read_sample
    from ensora.kit.corners import corners, select_corner

    resolved = [select_corner(kit, n).name for n in read_sample().corners]
    assert resolved == ["ss_n40C_1v28", "ff_n40C_1v95"], f"the check's corners in the kit: {resolved}"
    text = (DOCS / "corners.md").read_text()
    section = text[text.index("## The corner's time scale"):]
    section = section[:section.index("\n## ", 10) if "\n## " in section[10:] else None]
    scale = {m.group(1): float(m.group(2))
             for m in re.finditer(r"\| (\w+) \| [0-9.]+ \| ([0-9.]+) \|", section)}
    shipped = {c.name for c in corners(kit) if not c.name.endswith("_ccsnoise")}
    assert shipped <= set(scale), f"docs/corners.md's table lacks {sorted(shipped - set(scale))}"
    order = sorted(shipped, key=scale.get)
    assert order[1] == "ff_n40C_1v95", f"fastest shipped corners by docs/corners.md: {order[:3]}"
    assert order[-1] == resolved[0] and scale[resolved[0]] == 1, f"the slowest is {order[-1]}, the lowest {resolved[0]}"
