"""Command line: arguments only; each command calls its flow (ensora/flows/).

`ensora corner`, `characterize`, `validate`, `check`, `wires`, `upf` and `release`. Every error is
an EnsoraError: printed as `ensora: error: ...` with exit status 2, never a traceback.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ensora import __version__
from ensora.errors import EnsoraError


def cmd_corner(args) -> int:
    from ensora.flows.characterize import corner_lines

    print("\n".join(corner_lines(args.corner, args.models)))
    return 0


def cmd_characterize(args) -> int:
    from ensora.flows.characterize import characterize
    from ensora.kit.extract import Settings

    out = Path(args.out)
    given = [args.process, args.temperature, args.voltage]
    if any(x is not None for x in given) and not all(x is not None for x in given):
        raise EnsoraError("a corner the kit does not ship needs all of --process, --temperature and --voltage "
                          f"(given: process {args.process}, temperature {args.temperature}, voltage {args.voltage})")
    unshipped = (args.process, args.temperature, args.voltage) if args.process is not None else None
    paths = characterize(args.cells, args.corner, Path(args.netlist) if args.netlist else None, out, args.jobs,
                         not args.no_cache, args.quick, args.verbose, args.quiet, args.procedures,
                         args.full_models, args.view, Settings(resistance=args.resistance == "on"),
                         unshipped=unshipped, scheduler=args.scheduler, stimulus_kind=args.stimulus,
                         supplies=args.supply or (), models=args.models)
    for where, path in paths:
        lib = path if path is not None else "no Liberty (every cell left out by the gates: report.md names them)"
        print(f"wrote {lib}, {where / 'results.json'}, {where / 'report.md'}")
    if len(paths) > 1:
        print(f"wrote {out / 'summary.md'}, {out / 'summary.json'}")
    return 0


def cmd_extract(args) -> int:
    from ensora.flows.extract import extract
    from ensora.kit.extract import Settings

    for line in extract(args.cells, Path(args.out), Settings(resistance=args.resistance == "on"), args.verbose):
        print(line)
    return 0


def cmd_validate(args) -> int:
    from ensora.flows.validate import validate

    status, lines = validate(Path(args.lib), Path(args.out), args.corner, args.jobs, args.sample,
                             Path(args.designs) if args.designs else None, args.verbose, args.quiet,
                             Path(args.unmet) if args.unmet else None, args.view,
                             Path(args.netlist) if args.netlist else None, scheduler=args.scheduler,
                             seed=args.seed, centres=not args.no_centres, models=args.models)
    print(f"wrote {Path(args.out) / 'report.md'}, hist_vs_direct.png, hist_vs_shipped.png")
    for line in lines[:20]:
        print(f"  {line}", file=sys.stderr if status else sys.stdout)
    if status:
        print("ensora validate: a limit missed, a cell left out without its UNMET.md row, or a row now met "
              "(see above, worst first)", file=sys.stderr)
    return status


def cmd_check(args) -> int:
    from ensora.flows.check import SAMPLE, check

    return check(Path(args.out), args.jobs, Path(args.sample) if args.sample else SAMPLE, args.verbose, args.quiet,
                 Path(args.unmet) if args.unmet else None, scheduler=args.scheduler)


def cmd_wires(args) -> int:
    from ensora.flows.wires import wires

    path = wires(Path(args.lib), Path(args.results), args.corner, Path(args.out), args.jobs, args.verbose, args.quiet)
    print(f"wrote {path}, {path.parent / 'wires.json'}, SPEF and STA logs in {path.parent}")
    return 0


def cmd_upf(args) -> int:
    from ensora.flows.upf import upf_lines

    status, lines = upf_lines(Path(args.lib), Path(args.verilog), Path(args.upf), Path(args.sdc), Path(args.out),
                              args.top, args.corner, args.view, args.jobs, args.verbose)
    print("\n".join(lines))
    return status


def cmd_release(args) -> int:
    from ensora.flows.release import release

    new = release(args.part, Path(args.unmet) if args.unmet else None, dry_run=args.dry_run)
    print(f"{'would release' if args.dry_run else 'released'} {new}" + ("" if args.dry_run else f" (tag v{new})"))
    return 0


def _number(what: str):
    """An argparse type: a number, or an error naming `what` and the text given."""
    def parse(text: str) -> float:
        try:
            return float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{what} {text!r} is not a number") from None
    return parse


def _run_options(p: argparse.ArgumentParser) -> None:
    """--jobs, -v and -q, which every command that runs ngspice takes."""
    p.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    p.add_argument("-v", "--verbose", action="store_true", help="print every external command exactly as run")
    p.add_argument("-q", "--quiet", action="store_true", help="no progress lines")


def _scheduler_option(p: argparse.ArgumentParser) -> None:
    p.add_argument("--scheduler", metavar="tcp://HOST:PORT",
                   help="send the ngspice batches to this running Dask scheduler (default: the local pool; "
                        "docs/farm.md)")


def _resistance_option(p: argparse.ArgumentParser) -> None:
    p.add_argument("--resistance", choices=("on", "off"), default="on",
                   help="extracted view: Magic's wiring resistance (default on; docs/extraction.md measures it)")


def _models_option(p: argparse.ArgumentParser, default: str | None) -> None:
    from ensora.kit.paths import MODEL_SETS

    p.add_argument("--models", choices=tuple(MODEL_SETS), default=default,
                   help="the kit's SPICE model set: binned (libs.tech/ngspice, the original micro-binned models) or "
                        "combined (libs.tech/combined, their continuous re-fit); "
                        + (f"default {default} (docs/extraction.md measures both)" if default
                           else "default: the set the Liberty's header names"))


def _unmet_option(p: argparse.ArgumentParser) -> None:
    p.add_argument("--unmet", help="the list of figures not yet met (default: UNMET.md of the repository)")


def build_parser() -> argparse.ArgumentParser:
    from ensora.flows.characterize import DEFAULT_STIMULUS, STIMULI
    from ensora.kit.paths import DEFAULT_MODELS

    p = argparse.ArgumentParser(prog="ensora", description=__doc__.splitlines()[0])
    p.add_argument("--version", action="version", version=f"ensora {__version__}")
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("corner", help="print the corner read from the kit's Liberty headers")
    c.add_argument("--corner", default="lowest", help="lowest (default), a corner name, or all (one line each)")
    _models_option(c, DEFAULT_MODELS)
    c.set_defaults(func=cmd_corner)

    ch = sub.add_parser("characterize", help="characterize cells into a Liberty, results.json, report.md")
    ch.add_argument("--cells", nargs="+", metavar="NAME",
                    help="cells, with or without sky130_fd_sc_hd__, or a family: lpflow (every lpflow cell of "
                         "the corner's Liberty), six (the first release's; the default)")
    ch.add_argument("--corner", nargs="+", metavar="NAME",
                    help="kit corners by name (ss_n40C_1v28 ...), lowest, or all (every kit corner but the "
                         "_ccsnoise variants); several write OUT/<corner>/ each and OUT/summary.md "
                         "(default: lowest, or only the corner of --process/--temperature/--voltage)")
    ch.add_argument("--process", metavar="SECTION",
                    help="a corner the kit does not ship: this section of the kit's model library (ss, tt, ff, ...)")
    ch.add_argument("--temperature", type=_number("temperature"), metavar="C",
                    help="its temperature in °C (with --process)")
    ch.add_argument("--voltage", type=_number("voltage"), metavar="V",
                    help="its supply voltage in V, above 0 (with --process)")
    ch.add_argument("--supply", action="append", metavar="NAME=VOLTS",
                    help="set a voltage_map supply apart from the corner's (repeatable), e.g. LOWLVPWR=1.28 "
                         "VPWR=1.80 for real level shifting; the bias net of a power net follows it; the "
                         "library's and files' names say the supplies; no shipped comparison")
    ch.add_argument("--view", choices=("extracted", "schematic"), default="extracted",
                    help="netlists: extracted from the layout by Magic, checked by Netgen (default), "
                         "or the kit's schematic")
    _resistance_option(ch)
    ch.add_argument("--netlist", help="SPICE file whose subckts replace the view's for the cells it defines")
    ch.add_argument("--out", default="build")
    ch.add_argument("--no-cache", action="store_true", help="rerun every point")
    ch.add_argument("--quick", action="store_true", help="3x3 corners of each table only")
    ch.add_argument("--full-models", action="store_true",
                    help="load the kit's whole model library (default: trimmed to the cells' devices)")
    _models_option(ch, DEFAULT_MODELS)
    ch.add_argument("--stimulus", choices=STIMULI, default=DEFAULT_STIMULUS,
                    help="shape of every indexed input edge: a kit gate's recorded output waveform scaled to the "
                         "index slew (predriver), or the shipped library's linear ramp (ramp); default "
                         f"{DEFAULT_STIMULUS} (docs/stimulus.md)")
    ch.add_argument("--procedures", nargs="+", metavar="NAME",
                    help="only these procedures (capacitance, delay, constraint, resistance, devices, power; default all)")
    _run_options(ch)
    _scheduler_option(ch)
    ch.set_defaults(func=cmd_characterize)

    ex = sub.add_parser("extract", help="extract cells from the kit's layout with Magic, checked by Netgen")
    ex.add_argument("--cells", nargs="+", metavar="NAME",
                    help="cells, or a family: lpflow, six (default: the six of the first release)")
    ex.add_argument("--out", default="build/extracted", help="folder for <cell>.spice (schematic's ports)")
    _resistance_option(ex)
    ex.add_argument("-v", "--verbose", action="store_true", help="print every external command exactly as run")
    ex.set_defaults(func=cmd_extract)

    va = sub.add_parser("validate", help="check a Liberty against ngspice and judge its cells by the gates (unseen points, kit, paths)")
    va.add_argument("--lib", required=True, help="the Liberty to check")
    va.add_argument("--corner", default="lowest")
    va.add_argument("--out", required=True, help="folder for report.md, PNGs, decks")
    va.add_argument("--sample", type=int, default=0, help="centres and unseen points per table (0: every centre, 8 unseen)")
    va.add_argument("--seed", type=int, default=6,
                    help="seed of the unseen points (default 6, characterize's; another seed gives another set)")
    va.add_argument("--no-centres", action="store_true",
                    help="do not rerun the refinement's grid-cell centres (reported, not gated; characterize's "
                         "report has them): the unseen points, stages, paths, leakage and power only")
    va.add_argument("--view", choices=("extracted", "schematic"),
                    help="netlists of the direct runs (default: the view the Liberty's header names)")
    va.add_argument("--netlist", help="SPICE file whose subckts replace the view's for the cells it defines")
    _models_option(va, None)
    va.add_argument("--designs", help="folder of Verilog designs with .sdc (default ensora/data/paths)")
    _unmet_option(va)
    _run_options(va)
    _scheduler_option(va)
    va.set_defaults(func=cmd_validate)

    ck = sub.add_parser("check", help="the landing check: sample characterization, tools, bounds, planted faults")
    ck.add_argument("--out", required=True, help="folder for the models, faults, decks and report.md")
    ck.add_argument("--sample", help="sample file (default ensora/data/check/sample.toml)")
    _unmet_option(ck)
    _run_options(ck)
    _scheduler_option(ck)
    ck.set_defaults(func=cmd_check)

    wi = sub.add_parser("wires", help="drivers and wires (reference 001): RC/RLC line, pi models, Elmore, SPEF")
    wi.add_argument("--lib", required=True, help="our Liberty (OpenSTA times the nets with it)")
    wi.add_argument("--results", required=True, help="its results.json (pin capacitances)")
    wi.add_argument("--corner", default="lowest")
    wi.add_argument("--out", default="build", help="writes OUT/wires/: report.md, wires.json, SPEF, logs")
    _run_options(wi)
    wi.set_defaults(func=cmd_wires)

    up = sub.add_parser("upf", help="a design with a UPF in OpenROAD on our Liberty: isolation cells inserted, "
                                    "paths against ngspice")
    up.add_argument("--lib", required=True, help="our Liberty (read over the kit's of the same corner)")
    up.add_argument("--verilog", required=True, help="the design, instances of the kit's cells")
    up.add_argument("--upf", required=True, help="its power intent (OpenROAD's read_upf)")
    up.add_argument("--sdc", required=True, help="its constraints")
    up.add_argument("--top", help="top module (default: the Verilog file's stem)")
    up.add_argument("--corner", default="lowest")
    up.add_argument("--view", choices=("extracted", "schematic"),
                    help="netlists of the ngspice runs (default: the view the Liberty's header names)")
    up.add_argument("--out", required=True, help="folder for upf_paths.json, the OpenROAD log and the decks")
    _run_options(up)
    up.set_defaults(func=cmd_upf)

    re_ = sub.add_parser("release", help="bump the version and tag it; refused while UNMET.md lists a figure")
    re_.add_argument("--part", choices=("major", "minor", "patch"), default="minor")
    re_.add_argument("--dry-run", action="store_true", help="say what would be released, change nothing")
    _unmet_option(re_)
    re_.set_defaults(func=cmd_release)
    return p


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return args.func(args)
    except EnsoraError as exc:
        print(f"ensora: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("ensora: interrupted (finished points are cached)", file=sys.stderr)
        return 130
