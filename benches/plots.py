# =============================================================================
# plots.py: the datasheet's plots from the main job's records
# =============================================================================

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import analysis  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "build/coldstart/record.json"
PARAMS = ROOT / "model/params_tt.json"


def lock_transient(record, params, path):
    """Filter voltages and the averaged frequency error of one cold start."""
    start = record["t_start"]
    trace = record["trace"]
    t = (np.asarray(trace["t"]) - start) * 1e6
    edges = dict(record["edges"], t0=start)
    ends, error = analysis.average_error(edges, record["ratio"], params["fref"])
    lock = analysis.lock_time(edges, record["ratio"], params["fref"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    top.plot(t, trace["vctrl"], lw=0.6, label="vctrl")
    top.plot(t, trace["vc2"], lw=1.0, label="vc2")
    for when, name in record["steps"]:
        if name in ("search", "kvco", "run"):
            top.axvline(when, color="grey", lw=0.5)
            top.text(when, 0.9, f" {name}", fontsize=7, color="grey")
    top.set_ylabel("V")
    top.set_ylim(0.2, 1.0)
    top.legend(loc="lower right", fontsize=7)
    top.set_title(f"cold start at tt, r = {record['ratio']:.6f} (loop model with the logic's RTL)", fontsize=9)

    bottom.semilogy((ends - start) * 1e6, np.maximum(np.abs(error), 1e-2), lw=0.6)
    bottom.axhline(1.0, color="red", lw=0.6)
    bottom.axvline(lock * 1e6, color="green", lw=0.6)
    bottom.text(lock * 1e6, 3e3, f" within 1 ppm from {lock * 1e6:.2f} us", fontsize=7, color="green")
    bottom.set_ylabel("|error|, ppm (1 us average)")
    bottom.set_xlabel("time from start, us")
    bottom.set_ylim(1e-2, 1e5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if not RECORD.exists():
        sys.exit(f"no {RECORD.relative_to(ROOT)}: run make first")
    record = json.loads(RECORD.read_text())
    params = json.loads(PARAMS.read_text())
    lock_transient(record, params, ROOT / "doc/lock-transient.png")


if __name__ == "__main__":
    main()
