# =============================================================================
# harness.py: one control logic case closed around a loop plant
# =============================================================================

import importlib
import importlib.util
import json
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
STATES = ["idle", "wake", "search", "kvco", "calc", "arm", "walk", "place",
          "run", "retune", "fault", "hold"]
OUTPUTS = ["pre_en", "en", "band", "icp", "vf", "force_en", "bleed_en", "pfd_rst", "m",
           "locked", "lol", "oor_hi", "oor_lo", "cal_fail", "reg_rdata"]
STATUS, COUNTS = 5, 6
PS = 1e-12


def level(handle):
    """A signal's value as an int, or None when any bit is X or Z."""
    bits = str(handle.value)
    return int(bits, 2) if bits and set(bits) <= {"0", "1"} else None


def make_plant(spec):
    """The plant named by a case: {module | path, class, params | params_file, t0, ref_phase}."""
    if "path" in spec:
        where = Path(spec["path"])
        loader = importlib.util.spec_from_file_location(where.stem, where)
        module = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(module)
    else:
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        module = importlib.import_module(spec["module"])
    params = spec.get("params", {})
    if "params_file" in spec:
        params = json.loads((ROOT / spec["params_file"]).read_text())
    return getattr(module, spec["class"])(params, t0=spec.get("t0", 0.0),
                                          ref_phase=spec.get("ref_phase", 0.0))


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.plant = make_plant(case["plant"])
        self.tref = getattr(self.plant, "tref", 8e-9)
        self.verbose = bool(case.get("verbose", False))
        self.now_ps = 0
        self.ref_fall = None
        self.div_fall = None
        self.writes = []            # (addr, data) waiting for a falling edge
        self.write_open = False
        self.applied = {}
        self.out = {}
        self.unknown = []           # (t, output) read as X or Z after reset
        self.in_reset = True
        self.state = None
        self.steps = []
        self.t_start = None
        self.t_release = None
        self.release_offset = None
        self.t_locked = None
        self.reads = {}
        self.m_unknown = 0
        self.ref_edges, self.div_edges, self.moduli = [], [], []

    # -------------------------------------------------------------------------
    # time and pins
    # -------------------------------------------------------------------------
    async def until(self, t):
        target = int(round(t / PS))
        if target > self.now_ps:
            await Timer(target - self.now_ps, unit="ps")
            self.now_ps = target

    async def settle(self):
        await Timer(1, unit="ps")
        self.now_ps += 1

    def read(self):
        for name in OUTPUTS:
            self.out[name] = level(getattr(self.dut, name))
            if self.out[name] is None:
                if not self.in_reset:
                    self.unknown.append((self.now_ps * PS, name))

    def apply(self):
        o = self.out
        want = {"band": o["band"], "icp": o["icp"], "vf": o["vf"], "force": o["force_en"],
                "bleed": o["bleed_en"], "pfd_rst": o["pfd_rst"], "pre_en": o["pre_en"]}
        change = {k: v for k, v in want.items() if v is not None and self.applied.get(k) != v}
        if change:
            tp, _ = self.plant.peek()
            self.plant.advance(min(self.now_ps * PS, tp))
            self.plant.set(**change)
            self.applied.update(change)

    def note_state(self):
        code = level(self.dut.u_seq.state)
        if code != self.state:
            self.state = code
            name = STATES[code] if code is not None and code < len(STATES) else str(code)
            t = self.now_ps * PS
            if code == 1 and self.t_start is None:
                self.t_start = t
            self.steps.append([t, name])
            if self.verbose:
                print(f"  {self.since(t):8.3f} us  {name}", flush=True)

    def since(self, t):
        return (t - (self.t_start or 0.0)) * 1e6

    # -------------------------------------------------------------------------
    # edges
    # -------------------------------------------------------------------------
    async def next_event(self):
        tp, kind = self.plant.peek()
        pending = [(tp, 0, kind)]
        if self.ref_fall is not None:
            pending.append((self.ref_fall, 1, "ref_fall"))
        if self.div_fall is not None:
            pending.append((self.div_fall, 2, "div_fall"))
        if self.actions:
            pending.append((self.actions[0]["t"], 3, "action"))
        t, _, what = min(pending)
        if what == "ref_fall":
            await self.until(t)
            self.ref_fall = None
            if self.write_open:
                self.dut.reg_we.value = 0
                self.write_open = False
            if self.writes:
                addr, data = self.writes.pop(0)
                self.dut.reg_addr.value = addr
                self.dut.reg_wdata.value = data
                self.dut.reg_we.value = 1
                self.write_open = True
            self.dut.clk_ref.value = 0
            await self.settle()
            was_forced = self.out.get("force_en")
            self.read()
            self.apply()
            if was_forced == 1 and self.out["force_en"] == 0:
                self.t_release = self.now_ps * PS
                self.release_offset = None
        elif what == "div_fall":
            await self.until(t)
            self.div_fall = None
            self.dut.clk_div.value = 0
        elif what == "action":
            action = self.actions.pop(0)
            await self.until(t)
            if "write" in action:
                self.writes.append(tuple(action["write"]))
            if "kick" in action:
                tp, _ = self.plant.peek()
                self.plant.advance(min(t, tp))
                self.plant.kick(action["kick"], action.get("node", "vctrl"))
            if "upset_band" in action:
                # an upset of the bank, held until the logic drives band again
                tp, _ = self.plant.peek()
                self.plant.advance(min(t, tp))
                self.plant.set(band=(self.applied["band"] + action["upset_band"]) % 32)
        else:
            if kind == "ref":
                self.plant.advance(tp)
                self.dut.pre_q.value = self.plant.prescaler()
            t, kind = self.plant.edge()
            await self.until(t)
            if kind == "ref":
                self.ref_edges.append(t)
                self.dut.clk_ref.value = 1
                self.ref_fall = t + self.tref / 2
                self.last_ref = t
            else:
                self.div_edges.append(t)
                self.dut.clk_div.value = 1
                self.div_fall = t + self.plant.fdiv_high
            await self.settle()
            self.read()
            if kind == "div":
                m = self.out["m"]
                if m is None:
                    m = 24
                    self.m_unknown += 1
                self.plant.set_modulus(m)
                self.moduli.append(m)
                if self.t_release is not None and self.release_offset is None:
                    self.release_offset = t - self.last_ref
            else:
                self.note_state()
                if self.out["locked"] == 1 and self.t_locked is None:
                    self.t_locked = t
            self.apply()
        return t

    async def run_until(self, t_end):
        while True:
            t = await self.next_event()
            if t >= t_end:
                return

    async def register(self, addr):
        """Read one register through the read port (registered, one cycle)."""
        self.dut.reg_addr.value = addr
        start = len(self.ref_edges)
        while len(self.ref_edges) < start + 2:
            await self.next_event()
        return self.out["reg_rdata"]

    # -------------------------------------------------------------------------
    # the case
    # -------------------------------------------------------------------------
    async def run(self):
        case, dut = self.case, self.dut
        for name, value in [("clk_ref", 0), ("clk_div", 0), ("rst_n", 0), ("reg_we", 0),
                            ("reg_addr", 0), ("reg_wdata", 0), ("pre_q", 0)]:
            getattr(dut, name).value = value
        self.last_ref = 0.0
        self.actions = []
        self.plant.set(band=0, icp=0, vf=0, force=0, bleed=0, pfd_rst=1, pre_en=0)

        # reset with both clocks running
        await self.run_until(0.1e-6)
        dut.rst_n.value = 1
        await self.run_until(0.15e-6)
        self.in_reset = False

        # set-up writes, then start
        t = 0.15e-6
        setup = []
        if "channel" in case:
            setup.append((0, case["channel"]))
        overrides = case.get("overrides", {})
        if "band" in overrides:
            setup.append((2, overrides["band"]))
        if "pump" in overrides:
            setup.append((3, overrides["pump"]))
        if "vforce" in overrides:
            setup.append((4, overrides["vforce"]))
        control = case.get("control", 0) & 0xE
        setup += [(1, control), (1, control | 1)]
        self.writes.extend(setup)

        actions = []
        for action in case.get("actions", []):
            entry = dict(action)
            entry["t"] = t + 2 * len(setup) * self.tref + action["t_us"] * 1e-6
            actions.append(entry)
        self.actions = sorted(actions, key=lambda a: a["t"])

        wall = time.time()
        t_end = t + 2 * len(setup) * self.tref + case.get("t_end_us", 25.0) * 1e-6
        await self.run_until(t_end)
        status = await self.register(STATUS)
        counts = await self.register(COUNTS)
        wall = time.time() - wall

        o = self.out
        return {
            "name": case.get("name", ""),
            "channel": case.get("channel", 1 << 24),
            "ratio": 24 + case.get("channel", 1 << 24) / 2 ** 24,
            "steps": [[round(self.since(t), 4), name] for t, name in self.steps],
            "release_us": None if self.t_release is None else round(self.since(self.t_release), 4),
            "release_offset_ns": None if self.release_offset is None else self.release_offset * 1e9,
            "locked_us": None if self.t_locked is None else round(self.since(self.t_locked), 4),
            "final": {k: o.get(k) for k in ["band", "icp", "vf", "locked", "lol", "oor_hi",
                                            "oor_lo", "cal_fail", "force_en", "bleed_en", "pfd_rst"]},
            "status": status,
            "counts": counts,
            "refused": None if status is None else (status >> 5) & 1,
            "vlock_code": None if counts is None else counts & 63,
            "slope": None if counts is None else (counts >> 6) & 0xFFFF,
            "unknown_outputs": [[t * 1e6, n] for t, n in self.unknown[:20]],
            "unknown_count": len(self.unknown),
            "m_unknown_in_reset": self.m_unknown,
            "edges": {"ref": self.ref_edges, "div": self.div_edges, "m": self.moduli},
            "release_t": self.t_release,
            "pulses": {name: [float(v) for v in self.plant.record[name]]
                       for name in ("up", "up_t", "dn", "dn_t")},
            "nodes_end": {name: float(self.plant.x[k]) for k, name in enumerate(("vctrl", "vc2", "vc3"))},
            "trace": {name: [float(v) for v in self.plant.record[key]]
                      for name, key in (("t", "ref"), ("vctrl", "vctrl"), ("vc2", "vc2"))},
            "t_start": self.t_start,
            "wall_s": wall,
        }


@cocotb.test()
async def control_case(dut):
    case = json.loads(Path(os.environ["CTRL_CASE"]).read_text())
    bench = Bench(dut, case)
    record = await bench.run()
    Path(os.environ["CTRL_RECORD"]).write_text(json.dumps(record))
