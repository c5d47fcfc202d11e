"""The kit devices themselves (Lab 3, Characterization of AMI C5N Devices Part 2,
Tasks 1 and 2): gate capacitance
per µm of width by delay matching (capacitance.device_decks) and R_n, R_p in Ω·µm from the
fanout chains of a kit-device inverter (resistance.device_decks), with C_in predicted from
the devices' C_g per µm. A study of the process, not of a cell: `ensora characterize
--procedures` can leave it out.

Results under results.json "devices" (F/µm, Ω·µm, s, F).
"""

from __future__ import annotations

from ensora.procedures import capacitance, resistance
from ensora.procedures.common import Context
from ensora.spice.runner import Deck

#: Needs no other procedure's results: runs in the flow's first, shared pool run.
INDEPENDENT = True


def build(ctx: Context) -> list[Deck]:
    """The devices' delay-matching decks and the device inverter's chains and capacitance decks."""
    return capacitance.device_decks(ctx) + resistance.device_decks(ctx)


def runner_hooks(ctx: Context) -> dict:
    """The device inverter's chains get the resistance procedure's check and retry (edges
    settled inside the pulse, else the pulse widened): this procedure runs in the first,
    shared pool run, where the resistance procedure's own hooks are not asked. At
    ss_n40C_1v20 the 2 ns pulse (resistance.DEVICE_PW) did not hold the h = 3..5 edges and,
    without these hooks, the measurement failed instead of being retried."""
    return resistance.runner_hooks(ctx)


def collect(ctx: Context, results: dict) -> dict:
    """{"devices": {model: {cg_per_um_* (F/µm), r_ohm_um (Ω·µm), c_in_from_devices_cg (F), ...}}}."""
    cg = capacitance.device_gate_capacitance(ctx, results)
    devices = resistance.device_resistance(results)
    n_cg, p_cg = cg.get(resistance.NMOS, {}), cg.get(resistance.PMOS, {})
    for m, edge, w in ((resistance.NMOS, "fall", resistance.WN), (resistance.PMOS, "rise", resistance.WP)):
        cg_n = n_cg.get(f"cg_per_um_{edge}", n_cg.get("cg_per_um"))
        cg_p = p_cg.get(f"cg_per_um_{edge}", p_cg.get("cg_per_um"))
        if cg_n and cg_p:  # C_in = W_n C_g,n + W_p C_g,p from the devices' own C_g per µm
            c_in = resistance.WN * cg_n + resistance.WP * cg_p
            devices[m]["c_in_from_devices_cg"] = c_in
            devices[m]["r_ohm_um_with_devices_cg"] = devices[m]["dt_s"] * w / c_in
    out = {m: dict(v) for m, v in cg.items()}
    for m, v in devices.items():
        out.setdefault(m, {}).update(v)
    return {"devices": out}


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section of the devices (empty when they were not characterized)."""
    if not results.get("devices"):
        return []
    return capacitance.device_report(results) + resistance.device_report(results)
