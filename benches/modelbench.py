# =============================================================================
# modelbench.py: model bench, block parameters, cold starts, bandwidth
# =============================================================================

import json
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import modelparams  # noqa: E402
from benches import spicerun as sr  # noqa: E402
from benches.ctrl import cases as ctrl_cases  # noqa: E402
from benches.ctrl import run as ctrl_run  # noqa: E402
from model import analysis  # noqa: E402

WORD_REF = 3172232           # the specification's word, at N_int 25
EDGE_V   = (0.36, 0.84)      # lock voltages of the override channels, inside the window
RUN_US   = 40.0              # each cold start, so that the lock time has 10 us behind it
RUN_LONG_US = 80.0           # a cold start run again when its lock time is still undecided


# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

def cold_starts(params):
    """The reference channel through the band search, channels locking at both ends of the
    window under band override, and x near 1 and near 0 from both halves of the reference
    period."""
    channel = ctrl_cases.channel
    plant = dict(ctrl_cases.PLANT, params=params)
    out = [{"name": "search_ref", "channel": channel(25 + WORD_REF / 2**24)}]
    for vlock in EDGE_V:
        band, ratio = ctrl_cases.edge_channel(params, vlock)
        out.append({"name": f"override_{round(vlock * 100)}", "channel": channel(ratio), "control": 4,
                    "overrides": {"band": band}})
    for ratio in (24.99, 25.01):
        for half in (0.0, 0.5):
            out.append({"name": f"ratio_{ratio:.2f}_{'early' if half == 0 else 'late'}",
                        "channel": channel(ratio), "ref_phase": half})
    for case in out:
        case["plant"] = dict(plant, ref_phase=case.pop("ref_phase", 0.0))
        case["t_end_us"] = RUN_US
    return out


# -----------------------------------------------------------------------------
# Figures of one cold start
# -----------------------------------------------------------------------------

def loop_figures(params, record):
    """(bandwidth Hz, margin degrees, lock voltage V) of a finished cold start: the loop
    linearised at its settled vc2 with the band and pump code the logic chose."""
    final = record["final"]
    if final["locked"] != 1 or record["release_t"] is None:
        raise sr.BenchError(f"{record['name']}: the logic did not release and lock the loop")
    vlock = record["nodes_end"]["vc2"]
    try:
        bw, pm = analysis.bandwidth(params, final["band"], final["icp"], vlock, record["ratio"])
    except measure.MeasureError as error:
        raise sr.BenchError(f"{record['name']}: {error}") from None
    return bw, pm, vlock


def lock_time(params, record):
    """Lock time from the start of the sequence, s; None when the record ends less than
    10 us after the last excursion outside 1 ppm."""
    edges = dict(record["edges"], t0=record["t_start"])
    try:
        return analysis.lock_time(edges, record["ratio"], params["fref"])
    except analysis.Undecided:
        return None
    except measure.MeasureError as error:
        raise sr.BenchError(f"{record['name']}: {error}") from None


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def body():
    c = sr.corner()
    where = sr.folder("params")
    params = modelparams.measure(c, where)
    (where / "params.json").write_text(json.dumps(params, indent=1))

    planned = cold_starts(params)
    try:
        records = ctrl_run.run_cases(planned, sr.folder("cosim"))
    except ctrl_run.CaseError as error:
        raise sr.BenchError(str(error)) from None

    # a cold start whose last excursion comes late runs again, longer
    locks = [lock_time(params, record) for record in records]
    again = [k for k, lock in enumerate(locks) if lock is None]
    if again:
        longer = [dict(planned[k], t_end_us=RUN_LONG_US) for k in again]
        try:
            rerun = ctrl_run.run_cases(longer, sr.folder("cosim_long"))
        except ctrl_run.CaseError as error:
            raise sr.BenchError(str(error)) from None
        for k, record in zip(again, rerun):
            records[k] = record
            locks[k] = lock_time(params, record)

    found = [(record, *loop_figures(params, record), lock) for record, lock in zip(records, locks)]
    for record, bw, pm, vlock, lock in found:
        name, final = record["name"], record["final"]
        sr.figure(f"{name}_band", final["band"])
        sr.figure(f"{name}_icp_code", final["icp"])
        sr.figure(f"{name}_vlock_v", vlock)
        sr.figure(f"{name}_bw_mhz", bw / 1e6)
        sr.figure(f"{name}_pm_deg", pm)
        if lock is not None:
            sr.figure(f"{name}_lock_us", lock * 1e6)

    sr.figure("bw_min_mhz", min(row[1] for row in found) / 1e6)
    sr.figure("bw_max_mhz", max(row[1] for row in found) / 1e6)
    sr.figure("pm_min_deg", min(row[2] for row in found))

    # The lock time is left unprinted, so its row fails as unmeasured, when a channel had
    # not stayed within 1 ppm for 10 us by the end of its longer run.
    undecided = [row[0]["name"] for row in found if row[4] is None]
    if undecided:
        print(f"lock_time_us not measured: {', '.join(undecided)} had not stayed within 1 ppm "
              f"for 10 us by {RUN_LONG_US:g} us", file=sys.stderr)
    else:
        sr.figure("lock_time_us", max(row[4] for row in found) * 1e6)


if __name__ == "__main__":
    sr.main(body)
