# =============================================================================
# mismatch.py   Statistics of a mismatch run of the oscillator benches
# =============================================================================
# Reads the figures that each sample's run printed (run.log, from ngspice) and
# that its post step wrote (post.log), and prints, for each bench, the spread
# of the figures that mismatch moves. A sample that printed no frequency did
# not start or gave no figures, and is counted as such, never left out
# silently.

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE      = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE      = re.compile(r"_sample_(\d+)$")
THD_LIMIT   = 1.0
SPREAD      = ("phase_error_deg", "imbalance_pct")
RANGES      = ("amplitude_i_mv", "amplitude_q_mv", "thd_i_pct", "thd_q_pct",
               "h2_i_pct", "h2_q_pct", "h3_i_pct", "h3_q_pct",
               "node_i_offset_mv", "node_q_offset_mv", "settle_us")


def read_figures(folder):
    """Every 'name = value' line of a sample's run.log and post.log."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def mean_sigma(values):
    """Mean and sample standard deviation (none from a single sample)."""
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return statistics.fmean(values), sigma


def summarise(bench_folder):
    """Figures of one bench's samples: a dict of lines and counts."""
    samples = sorted((p for p in bench_folder.iterdir()
                      if p.is_dir() and SAMPLE.search(p.name)),
                     key=lambda p: int(SAMPLE.search(p.name).group(1)))
    if not samples:
        raise SystemExit(f"mismatch: no sample folders in {bench_folder}")
    runs = [read_figures(p) for p in samples]
    good = [r for r in runs if "freq_mhz" in r]
    failed = [p.name for p, r in zip(samples, runs) if "freq_mhz" not in r]
    summary = {"bench": bench_folder.name, "samples": len(samples),
               "failed": failed, "lines": []}
    if not good:
        return summary
    for name in SPREAD:
        values = [r[name] for r in good if name in r]
        mean, sigma = mean_sigma(values)
        summary["lines"].append(
            f"{name}: mean {mean:.3f}, sigma {sigma:.3f}, "
            f"mean - 3 sigma {mean - 3 * sigma:.3f}, "
            f"mean + 3 sigma {mean + 3 * sigma:.3f} ({len(values)} samples)")
    for name in RANGES:
        values = [r[name] for r in good if name in r]
        if not values:
            summary["lines"].append(f"{name}: not printed by any sample")
            continue
        mean, sigma = mean_sigma(values)
        summary["lines"].append(
            f"{name}: {min(values):.2f} to {max(values):.2f}, "
            f"mean {mean:.2f}, sigma {sigma:.2f} ({len(values)} samples)")
    over = [r for r in good
            if max(r.get("thd_i_pct", 0.0), r.get("thd_q_pct", 0.0)) > THD_LIMIT]
    summary["lines"].append(f"samples with THD of I or Q over {THD_LIMIT:g}%: "
                            f"{len(over)}")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Spread of the figures of a mismatch run")
    parser.add_argument("spec_folder", type=Path,
                        help="the spec folder of a signoff sim run")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for bench in args.benches:
        folder = args.spec_folder / bench
        if not folder.is_dir():
            print(f"mismatch: no folder {folder}", file=sys.stderr)
            return 1
        summary = summarise(folder)
        print(f"{summary['bench']}: {summary['samples']} samples, "
              f"{len(summary['failed'])} gave no figures")
        for name in summary["failed"]:
            print(f"  no figures: {name}")
        for line in summary["lines"]:
            print(f"  {line}")
        if summary["failed"]:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
