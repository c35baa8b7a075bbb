# =============================================================================
# run.py: build the control logic once and run cocotb cases
# =============================================================================

import argparse
import json
import os
import sys
import time
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ["mash211", "modulus", "regs", "band_search", "pump_cal", "lock_det", "prescaler_read", "seq",
       "epicycle_ctrl"]
TOP = "epicycle_ctrl"

# cocotb's runner hands its own sys.path to the simulator's Python as PYTHONPATH
for _path in (str(HERE), str(ROOT)):
    if _path not in sys.path:
        sys.path.insert(0, _path)


class CaseError(RuntimeError):
    """A case that gave no record."""


def build(folder):
    """Compile epicycle_ctrl with Icarus into folder/build; return the runner."""
    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL], hdl_toplevel=TOP,
                 build_dir=folder / "build", build_args=["-g2012", "-Wall"],
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def run_case(runner, folder, index, case):
    """Run one case in folder/case_NN; return its record with the wall time of the run."""
    folder = Path(folder).resolve()
    where = folder / f"case_{index:02d}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "case.json").write_text(json.dumps(case, indent=1))
    record_path = where / "record.json"
    record_path.unlink(missing_ok=True)
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    start = time.time()
    runner.test(test_module="harness", hdl_toplevel=TOP, build_dir=folder / "build",
                test_dir=where, extra_env={"CTRL_CASE": str(where / "case.json"),
                                           "CTRL_RECORD": str(record_path), "PYTHONPATH": path,
                                           "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"},
                log_file=where / "sim.log")
    if not record_path.exists():
        raise CaseError(f"case {index} ({case.get('name', '')}) wrote no record, see {where / 'sim.log'}")
    record = json.loads(record_path.read_text())
    record["run_s"] = time.time() - start
    return record


def run_cases(cases, folder):
    """Build once, then run every case in order; return their records."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder)
    return [run_case(runner, folder, index, case) for index, case in enumerate(cases)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", help="JSON file holding a list of cases")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--verbose", action="store_true", help="write the sequencer's steps into each case's sim.log")
    args = parser.parse_args()
    cases = json.loads(Path(args.cases).read_text())
    for case in cases:
        case["verbose"] = case.get("verbose", args.verbose)
    for record in run_cases(cases, args.out):
        print(f"{record['name']}: release {record['release_us']} us, "
              f"offset {record['release_offset_ns']} ns, locked {record['locked_us']} us, "
              f"run {record['run_s']:.1f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
