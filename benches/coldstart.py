# =============================================================================
# coldstart.py: one cold start at tt, the logic around the model
# =============================================================================

import json
import os
import re
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.ctrl import run as ctrl_run  # noqa: E402
from benches.modelbench import cold_starts  # noqa: E402
from model import analysis  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model/params_tt.json"
OUT = ROOT / "build/coldstart"
STEP = re.compile(r"^\s+-?\d+\.\d+ us\s+\w+\s*$")


def follow(log, done, out):
    """Print the sequencer's steps from the simulator's log as they appear."""
    seen = 0
    while not done.is_set() or (log.exists() and log.stat().st_size > seen):
        if log.exists():
            with open(log) as stream:
                stream.seek(seen)
                for line in stream:
                    if STEP.match(line):
                        print(line.rstrip(), file=out, flush=True)
                seen = stream.tell()
        time.sleep(0.2)


def main():
    params = json.loads(PARAMS.read_text())
    case = dict(cold_starts(params)[0], verbose=True)
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"cold start at tt, ratio {24 + case['channel'] / 2**24:.6f}, loop model with the "
          f"logic's RTL (parameters: {PARAMS.relative_to(ROOT)})", flush=True)

    # the simulator's own report goes to its log only; the steps are read back from there
    console = os.fdopen(os.dup(1), "w")
    quiet = os.open(os.devnull, os.O_WRONLY)
    saved = os.dup(1)
    os.dup2(quiet, 1)
    done = threading.Event()
    reader = threading.Thread(target=follow, args=(OUT / "case_00" / "sim.log", done, console))
    reader.start()
    try:
        runner = ctrl_run.build(OUT)
        record = ctrl_run.run_case(runner, OUT, 0, case)
    finally:
        done.set()
        reader.join()
        os.dup2(saved, 1)
        os.close(quiet)
    (OUT / "record.json").write_text(json.dumps(record))

    final = record["final"]
    edges = dict(record["edges"], t0=record["t_start"])
    lock = analysis.lock_time(edges, record["ratio"], params["fref"])
    print(f"band {final['band']}, pump code {final['icp']}, vforce code {record['vlock_code']}, "
          f"released at {record['release_us']:.3f} us with the divider "
          f"{record['release_offset_ns']:.3f} ns behind the reference", flush=True)
    print(f"lock detector at {record['locked_us']:.3f} us; within 1 ppm (1 us triangular average) "
          f"from {lock * 1e6:.3f} us; run took {record['run_s']:.1f} s", flush=True)


if __name__ == "__main__":
    main()
