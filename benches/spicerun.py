# =============================================================================
# spicerun.py: ngspice runs for the command benches
# =============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that make its results worthless.
_FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|measure .* failed|Could not find", re.M)


class BenchError(RuntimeError):
    """A simulation that did not give its result."""


def signoff_env(name):
    """A path that signoff hands the bench; missing means the bench was not started by signoff."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run the bench through signoff "
                         f"(signoff sim signoff/epicycle.toml BENCH --corner tt)")
    return value


def corner():
    """The corner's name and its supplies, as signoff sets them."""
    return {"name": signoff_env("SIGNOFF_CORNER"), "vdd": float(signoff_env("SIGNOFF_VDD")),
            "vdd33": float(signoff_env("SIGNOFF_VDD33")), "temp": float(signoff_env("SIGNOFF_TEMP"))}


def folder(name):
    """A run folder of its own inside the bench's folder, with ngspice's start-up file."""
    here = Path(signoff_env("SIGNOFF_DIR")) / name
    here.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models "
             f"{kit}/libs.ref/sg13g2_stdcell/spice {ROOT} )"]
    lines += [f"osdi '{path}'" for path in osdi]
    (here / ".spiceinit").write_text("\n".join(lines) + "\n")
    return here


def includes(*levels):
    """The deck lines that load the corner, the listed leaf blocks and the levels above them."""
    lines = [f'.include "{signoff_env("SIGNOFF_HEADER")}"', f'.include "{signoff_env("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / level}"' for level in levels]
    return "\n".join(lines)


def run(deck, where, name="run", minutes=30):
    """Run one deck in batch mode in folder `where`; return the log. Raises BenchError on any fault.
    While it runs, `where/NAME.progress` holds the simulated time reached."""
    where = Path(where)
    path = where / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = where / f"{name}.log"
    progress = where / f"{name}.progress"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(where), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # unbuffered, so the transient's progress reaches the reader as it is printed
    process = subprocess.Popen(["stdbuf", "-o0", "-e0", "ngspice", "-b", path.name], cwd=where, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    chunks = []
    reader = threading.Thread(target=_read_output, args=(process.stdout, chunks, progress), daemon=True)
    reader.start()
    try:
        process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"ngspice on {path} ran past {minutes} minutes") from None
    finally:
        reader.join(timeout=60)
    text = b"".join(chunks).decode(errors="replace")
    log.write_text(text)
    bad = [m.group(0) for m in _FATAL.finditer(text)]
    if process.returncode != 0 or bad:
        line = next((ln.strip() for ln in text.splitlines() if _FATAL.search(ln)), f"exit {process.returncode}")
        raise BenchError(f"ngspice failed on {path}: {line}")
    return text


def tool(args, where, what):
    """Run one command-line tool in `where`, its output kept in WHAT.log; a tool or a built
    program that is missing, or a non-zero exit, raises BenchError. Returns its stdout."""
    if "/" in args[0]:
        if not (where / args[0]).exists():
            raise BenchError(f"{args[0]} was not built")
    elif shutil.which(args[0]) is None:
        raise BenchError(f"{args[0]} is not installed")
    done = subprocess.run(args, cwd=where, capture_output=True, text=True)
    (where / f"{what}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{what} failed (exit {done.returncode}), see {where / (what + '.log')}")
    return done.stdout


_PROGRESS = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


def _read_output(stream, chunks, progress):
    """Collect ngspice's output; keep the last simulated time it printed in `progress`."""
    last = 0.0
    while True:
        chunk = stream.read1(65536) if hasattr(stream, "read1") else stream.read(65536)
        if not chunk:
            break
        chunks.append(chunk)
        found = _PROGRESS.findall(chunk[-200:])
        now = time.monotonic()
        if found and now - last > 10:
            progress.write_text(f"{float(found[-1]):.6g}\n")
            last = now


def measures(text):
    """{name: value} of the `.meas` results in a log; a failed measure has raised already."""
    found = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return found


def wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: returns (x, [y1, y2, ...])."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise BenchError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise BenchError(f"{path.name} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def figure(name, value):
    """Print one figure as signoff reads it. A missing value is an error, never a number."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench's body; any BenchError or crash exits non-zero with its reason on stderr.
    The CPU time of the bench and its simulations goes to cpu_seconds.txt in its folder."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        _record_cpu()


def _record_cpu():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        return
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    (Path(folder) / "cpu_seconds.txt").write_text(f"{sum(u.ru_utime + u.ru_stime for u in used):.1f}\n")


def _logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^\*", raw, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits(*texts):
    """{name: (ports, [instance lines])} of every .subckt in the texts; the first definition wins,
    as in ngspice."""
    found = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = None if words[1].lower() in found else words[1].lower()
                if current:
                    found[current] = (ports, [])
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                found[current][1].append(words)
    return found


def npn_terminals(subckts, top_lines, model="npn13g2"):
    """Full ngspice node names (c, b, e) of every `model` instance reached from the instance lines
    `top_lines` (lists of words), through the subcircuits, as .meas and v() name them."""
    found = []

    def walk(lines, mapping, prefix):
        for words in lines:
            nodes = [w for w in words[1:] if "=" not in w]
            name = nodes[-1].lower()
            nodes = nodes[:-1]
            actual = [mapping.get(n.lower(), prefix + n.lower()) if n != "0" else "0" for n in nodes]
            if name == model:
                found.append(tuple(actual[:3]))
            elif name in subckts:
                ports, inner = subckts[name]
                if len(ports) != len(actual):
                    raise BenchError(f"{words[0]} gives {len(actual)} nodes to {name}, which has {len(ports)}")
                walk(inner, {p.lower(): a for p, a in zip(ports, actual)}, f"{prefix}{words[0].lower()}.")

    walk(top_lines, {}, "")
    return found


def npn_measures(terminals, start=0):
    """.control lines (let, meas, unlet) for the largest Vce and reverse Veb of each npn,
    as measures vce_k and veb_k."""
    def volts(node):
        return "0" if node == "0" else f"v({node})"

    lines = []
    for k, (c, b, e) in enumerate(terminals):
        for name, a, z in ((f"vce_{k}", c, e), (f"veb_{k}", e, b)):
            lines += [f"let w_{name} = {volts(a)} - {volts(z)}",
                      f"meas tran {name} max w_{name} from={start}",
                      f"unlet w_{name}"]
    return "\n".join(lines)


def npn_peaks(found, count):
    """(largest Vce, largest reverse Veb, never below 0) over the measures of npn_measures."""
    def value(name):
        if name not in found:
            raise BenchError(f"no measure {name}")
        return found[name]

    if not count:
        raise BenchError("no npn13G2 to measure")
    return (max(value(f"vce_{k}") for k in range(count)),
            max(0.0, max(value(f"veb_{k}") for k in range(count))))


def npn_saves(terminals):
    """The vectors that npn_measures reads, for a .control `save` line."""
    nodes = sorted({n for t in terminals for n in t if n != "0"})
    return " ".join(f"v({n})" for n in nodes)


def raw(path):
    """Read an ngspice binary raw file of a real transient: {vector name (lower case): array}."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    blob = path.read_bytes()
    head_end = blob.find(b"Binary:\n")
    if head_end < 0:
        raise BenchError(f"{path.name} is not a binary raw file")
    head = blob[:head_end].decode(errors="replace").splitlines()
    nvars = int(next(ln.split(":")[1] for ln in head if ln.startswith("No. Variables")))
    npoints = int(next(ln.split(":")[1] for ln in head if ln.startswith("No. Points")))
    start = next(k for k, ln in enumerate(head) if ln.startswith("Variables:")) + 1
    names = [head[start + k].split()[1].lower() for k in range(nvars)]
    data = np.frombuffer(blob[head_end + 8:], dtype="<f8")
    if data.size < nvars * npoints:
        raise BenchError(f"{path.name} holds {data.size} numbers, not {nvars * npoints}")
    data = data[:nvars * npoints].reshape(npoints, nvars)
    return {name: data[:, k].copy() for k, name in enumerate(names)}
