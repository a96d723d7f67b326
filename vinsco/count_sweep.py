"""Count-start sweep: G and loop bandwidth after cold starts with the fb edges moved over one fb period."""

import argparse
import sys
from pathlib import Path

import numpy as np

from vinsco import fit, logic, model, spice

COUNT_MODULUS = 8
# steps a DCO period at the target, so the sweep covers one fb period at the counting modulus
DIVISIONS = 2


def step_figures(record, fitted):
    """Figures of one cold start and the notes that fail it."""
    notes = []
    if not record["reached"]:
        notes.append(f"the sequencer did not reach its run state in {record['run_cycles']} cycles")
    if record["cal_err"]:
        notes.append("cal_err set")
    if not record["locked"]:
        notes.append("locked low at the end of the hold")
    if len(record["bands"]) != 1:
        notes.append(f"band moved in lock ({record['bands']})")

    word = record["word"]
    band = record["band"]
    fine = float(np.mean(record["fines"]))
    k_true, g_true, found, error = model.learnt_loop(fitted, band, fine, word, record["k_logic"], record["g_logic"])
    figures = {"band": band, "fine": fine, "k_logic": record["k_logic"], "k_true": k_true,
               "g_logic": record["g_logic"], "g_true": g_true,
               "g_error_pct": 100 * (record["g_logic"] / g_true - 1),
               "k_error_pct": 100 * (record["k_logic"] / k_true - 1)}
    if record["g_coarse"] is not None:
        figures["g_coarse_error_pct"] = 100 * (record["g_coarse"] / g_true - 1)
    worst, _ = model.lock_spread(record["times"], record["phases"], word * model.REFERENCE_HZ)
    figures["lock_spread_ppm"] = worst

    if found is None:
        notes.append(f"no bandwidth: {error}")
    else:
        figures |= {"bandwidth_mhz": found[0] / 1e6, "peaking_db": found[1]}
    return figures, notes


def summary(found):
    """Worst G errors (magnitude), bandwidth range and largest peaking over the steps' figures, each
    left out when no step has it."""
    result = {}
    errors = [abs(figures["g_error_pct"]) for figures in found]
    coarse = [abs(figures["g_coarse_error_pct"]) for figures in found if "g_coarse_error_pct" in figures]
    bandwidths = [figures["bandwidth_mhz"] for figures in found if "bandwidth_mhz" in figures]
    peaking = [figures["peaking_db"] for figures in found if "peaking_db" in figures]
    if errors:
        result["g_error_worst_pct"] = max(errors)
    if coarse:
        result["g_coarse_error_worst_pct"] = max(coarse)
    if bandwidths:
        result |= {"bandwidth_min_mhz": min(bandwidths), "bandwidth_max_mhz": max(bandwidths),
                   "peaking_max_db": max(peaking)}
    return result


def line(record, figures):
    offsets = " ".join(f"{value:.3f}" for value in record["offsets"]) or "none"
    counts = "none" if record["counts"] is None else f"{record['counts'][0]}/{record['counts'][1]}"
    text = (f"skew {record['skew']:g}: gain windows {offsets} fb periods after fb, counts {counts}, "
            f"band {figures['band']}, fine {figures['fine']:.1f}, G {figures['g_logic']:.4f} "
            f"(true {figures['g_true']:.4f}, coarse error {figures.get('g_coarse_error_pct', float('nan')):+.2f}%), "
            f"G error {figures['g_error_pct']:+.2f}%, K error {figures['k_error_pct']:+.2f}%, "
            f"lock {figures['lock_spread_ppm']:.1f} ppm, locked {record['locked']}, last code {record['codes'][-1]}")
    if "bandwidth_mhz" in figures:
        text += f", bandwidth {figures['bandwidth_mhz']:.3f} MHz, peaking {figures['peaking_db']:.3f} dB"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="count-start sweep: cold starts of the RTL around a fitted plant")
    parser.add_argument("--plant", help="plant fit (default tests/cases/plant_CORNER.json)")
    parser.add_argument("--word", type=float, default=16.0, help="divide ratio of every cold start")
    args = parser.parse_args(argv)
    try:
        where = spice.folder("count_sweep")
        plant = Path(args.plant) if args.plant else spice.ROOT / "tests" / "cases" / f"plant_{spice.corner().name}.json"
        fitted = fit.load(plant)
        skews = [index / DIVISIONS for index in range(COUNT_MODULUS * DIVISIONS)]
        records = logic.cocotb_run(where, "count_sweep", {
            "VINSCO_PLANT": plant, "VINSCO_WORD": f"{args.word:g}",
            "VINSCO_SKEWS": ",".join(f"{skew:g}" for skew in skews)})
    except (spice.SimulationError, ValueError, RuntimeError, OSError) as error:
        print(f"count sweep failed: {error}", file=sys.stderr)
        return 1

    failed = False
    found = []
    lines = []
    unlocked = 0
    for skew in skews:
        name = f"skew {skew:g}"
        found_here = logic.figures_of_record(records, name, lambda record: step_figures(record, fitted), "count sweep")
        if found_here is None:
            failed = True
            continue
        figures, notes = found_here
        unlocked += not records[name]["locked"]
        lines.append(line(records[name], figures))
        print(lines[-1])
        for note in notes:
            print(f"{name}: {note}", file=sys.stderr)
        failed |= bool(notes)
        found.append(figures)
    (where / "sweep.txt").write_text("".join(text + "\n" for text in lines))

    for name, value in summary(found).items():
        print(f"{name} = {value:.5g}")
    print(f"steps = {len(found)}")
    print(f"unlocked_steps = {unlocked}")
    bandwidths = sum("bandwidth_mhz" in figures for figures in found)
    return 1 if failed or bandwidths != len(skews) else 0


if __name__ == "__main__":
    raise SystemExit(main())
