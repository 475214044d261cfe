import argparse
import os
import re
from pathlib import Path

import numpy as np

from pescal import lockmeas, model, model_blocks
from pescal.wave import MeasureError, main_guard, report

EVENT = re.compile(r"^model: ([0-9.]+) ns (.*)$", re.M)


def read_edges(path):
    """Rising ring edges (s) that the model wrote, one time in ns a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        edges = np.loadtxt(path, ndmin=1) * 1e-9
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable row ({error})") from None
    if len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{path.name}: fewer than two edges, or one that is not a number")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{path.name}: edge times do not rise")
    return edges


def read_events(path):
    """Sequencer events from the model's log, as (time in s, text). The run must have stopped cleanly."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if "model: stopped at" not in text:
        raise MeasureError(f"{path.name}: the model did not reach its stop time")
    return [(float(time) * 1e-9, what) for time, what in EVENT.findall(text)]


def loop_figures(values):
    """Both loops' crossover and phase margin from the parameters."""
    filt = model.Filter(values["r1"], values["c1"], values["c2"], values["r3"], values["c3"])
    pll_icp = (values["pll_i_up"] + values["pll_i_dn"]) / 2
    pll_fc, pll_pm = model.pll_margin(filt, values["kfine"], pll_icp)
    spread_pm, spread_factor = model.worst_pll_margin(filt, values["kfine"], pll_icp)

    line_gain, v_lock = model.line_gain_at_lock(values["line_volts"], values["line_delays"])
    dll_icp = (values["dll_i_raise"] + values["dll_i_lower"]) / 2
    dll_gain = line_gain * dll_icp / values["dll_c"]
    dll_fc, dll_pm = model.dll_margin(dll_gain, model.REF_PERIOD, values["bias_tau"])
    return {
        "pll_pm_deg": pll_pm,
        "dll_pm_deg": dll_pm,
        "pll_fc_mhz": pll_fc / 1e6,
        "pll_pm_kfine_spread_deg": spread_pm,
        "pll_pm_kfine_factor": spread_factor,
        "dll_fc_mhz": dll_fc / 1e6,
        "pll_icp_ua": pll_icp * 1e6,
        "kfine_ghz_per_v": values["kfine"] / 1e9,
        "dll_icp_ua": dll_icp * 1e6,
        "dll_cycle_gain": dll_gain,
        "line_gain_ns_per_v": line_gain * 1e9,
        "vctrl_lock_v": v_lock,
    }


def linear_figures(values):
    """Jitter of each source through the linear loop, as a check on the time-domain figure."""
    filt = model.Filter(values["r1"], values["c1"], values["c2"], values["r3"], values["c3"])
    icp = (values["pll_i_up"] + values["pll_i_dn"]) / 2
    # At lock each switch is on for about one reset pulse a cycle.
    duty = values["pll_pfd_reset"] / model.REF_PERIOD
    shares = model.linear_jitter(
        filt, values["kfine"], icp,
        model.diffusion(values["ring_l1m_dbc"]), model.diffusion(values["bias_l1m_dbc"]),
        values["ref_jitter"], (values["pll_noise_up"] + values["pll_noise_dn"]) * duty, values["temp"])
    figures = {f"jitter_linear_{name}_ps": value * 1e12 for name, value in shares.items()}
    figures["jitter_linear_ps"] = float(np.sqrt(sum(value**2 for value in shares.values()))) * 1e12
    return figures


def run_figures(edges, release=model_blocks.RELEASE, record_start=model_blocks.RELEASE + model_blocks.SETTLE):
    """Lock time as row (1) stamps it, and the jitter over the record after settling."""
    end = edges[-1]
    t_lock = lockmeas.lock_time(edges, release, end)
    if release + t_lock > record_start:
        raise MeasureError(f"lock at {t_lock * 1e9:.0f} ns after release comes after the jitter record starts")
    error, period = model.time_error(edges, record_start, end)
    if abs(1 / period / model.F_TARGET - 1) > 1e-4:
        raise MeasureError(f"the ring runs at {1 / period / 1e9:.6f} GHz over the jitter record")
    jitter = model.integrated_jitter(error, period)
    return {"t_lock_ns": t_lock * 1e9, "jitter_ps": jitter * 1e12}


# STEPS

def decks(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in model_blocks.write_decks(folder, header, netlist):
        print(path.stem)


def params(folder, fallback):
    corner = model_blocks.corner_values(os.environ)
    values, sources = model_blocks.measured(folder)
    values |= corner
    sources |= dict.fromkeys(corner, "signoff corner")
    values, sources = model_blocks.complete(values, sources, fallback)
    model_blocks.save(folder, values, sources)


def figures(folder):
    folder = Path(folder)
    values, sources = model_blocks.load(folder)
    read_events(folder / "model.log")
    figures = run_figures(read_edges(folder / "vco_edges.txt"))
    figures |= loop_figures(values)
    figures |= linear_figures(values)
    figures["ref_jitter_ps"] = values["ref_jitter"] * 1e12
    fallbacks = sorted(name for name, source in sources.items() if source.startswith("fallback"))
    figures["fallback_parameters"] = len(fallbacks)

    for name in sorted(sources):
        print(f"parameter {name}: {values[name] if not isinstance(values[name], list) else 'table'}, from {sources[name]}")
    if fallbacks:
        print(f"warning: {len(fallbacks)} parameters are nominal fallback values, not simulations: {', '.join(fallbacks)}")
    print("jitter_ps is an estimate from the real-number model, its noise sized from .noise of the blocks")
    report(figures)


def main():
    parser = argparse.ArgumentParser(description="Loop model bench steps: block decks, parameters, figures")
    parser.add_argument("step", choices=["decks", "params", "figures"])
    parser.add_argument("folder", help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--fallback", default=os.environ.get("PESCAL_MODEL_FALLBACK"),
                        help=f"'{model_blocks.FALLBACK_NAME}' to run on nominal values where a block has no simulation")
    args = parser.parse_args()
    if args.step == "decks":
        decks(args.folder)
    elif args.step == "params":
        params(args.folder, args.fallback)
    else:
        figures(args.folder)


if __name__ == "__main__":
    main_guard(main)
