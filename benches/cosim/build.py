"""The logic in ngspice through d_cosim and Icarus Verilog, for the benches' decks.

build(folder, top, defines) compiles benches/cosim/{top}.sv with the MASH and modulus RTL
into {folder}/{top}.vvp with iverilog; model(word, nint, n) gives the moduli the logic
commands, from the NumPy reference (model/mash.py).

How a deck uses it (ngspice 45, XSPICE; proven by tests/test_cosim.py):

    .model lg_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    .model lg_mash d_cosim simulation="ivlng" sim_args=["./loop_mash.vvp"] delay=1p
    .model lg_d2a dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
    alg_in  [fdiv rstn] [fdivd rstnd] lg_a2d
    alg     [fdivd rstnd] [m5 m4 m3 m2 m1 m0] null lg_mash
    alg_out [m5 m4 m3 m2 m1 m0] [v5 v4 v3 v2 v1 v0] lg_d2a

- simulation="ivlng" loads /usr/local/lib/ngspice/ivlng.so, which runs the .vvp in Icarus's
  libvvp with /usr/local/lib/ngspice/ivlng.vpi. sim_args[0] is the .vvp, found from the
  folder ngspice runs in. The top module needs a `timescale (its precision is the tick in
  which SPICE time is passed to Icarus).
- Port order: d_cosim's input vector takes the top module's input ports in declaration
  order, then its output vector the output ports in declaration order; within a vector
  port, bits are listed MSB first. loop_mash has inputs clk, rst_n and output m[5:0], so
  the input vector is [clk rst_n] and the output vector is [m5 m4 m3 m2 m1 m0].
- Delays: XSPICE bridges and gates default to 1 ns. Set the adc_bridge's rise_delay and
  fall_delay (1 ps above) and d_cosim's `delay` (output delay, default 1 ns; 1 ps above):
  m then changes right after the clk edge in SPICE time. The adc_bridge still adds up to
  one SPICE time step of delay to the clock's edge (it sees a crossing at the first time
  point past it). The RTL itself has no delays.
- Inputs start at 0 in Icarus. Reset is synchronous: hold rst_n low across at least two
  rising clk edges (m is X after the first, N_int after the second; the dac_bridge turns
  X into its out_undef level); the last rising edge with rst_n low is edge 0 of model().
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import mash  # noqa: E402

RTL = [ROOT / "rtl/mash211.sv", ROOT / "rtl/modulus.sv"]
REQUIRED = {"loop_mash": ("WORD", "NINT"), "loop_settle": ("WORD", "NINT", "EARLY"),
            "loop_b_mash": ("WORD", "NINT", "CYCLES")}


class BuildError(RuntimeError):
    """The logic did not compile."""


def build(folder, top, defines):
    """Compile benches/cosim/{top}.sv and the RTL with iverilog into {folder}/{top}.vvp,
    each define given as -DNAME=VALUE. Returns the path of the .vvp."""
    folder = Path(folder)
    source = ROOT / "benches/cosim" / f"{top}.sv"
    if not source.exists():
        raise BuildError(f"no cosim top {source}")
    missing = [name for name in REQUIRED.get(top, ()) if name not in defines]
    if missing:
        raise BuildError(f"{top} needs the defines {', '.join(missing)}")
    if shutil.which("iverilog") is None:
        raise BuildError("iverilog is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{top}.vvp"
    args = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)]
    args += [f"-D{name}={int(value)}" for name, value in defines.items()]
    args += [str(source)] + [str(p) for p in RTL]
    done = subprocess.run(args, capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.exists():
        raise BuildError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()[:400]}")
    return out


def model(word, nint, n):
    """The moduli m[5:0] after n rising clk edges for a constant channel (word, nint), edge 0
    being the last edge with rst_n low (m = nint there), from model/mash.py."""
    if n < 1:
        raise ValueError("n must be at least 1")
    return mash.m_sequence(int(word), int(nint), int(n)).astype(np.int64)
