# =============================================================================
# loop.py: edge-by-edge model of the locked loop
# =============================================================================

import math

import numpy as np
from scipy.linalg import expm

from model.prescaler import Prescaler, PrescalerError

FIRST_COUNT  = 24          # divider's count from t0
PRESCALE     = 4           # VCO cycles a prescaler clock edge, M[1:0] = 00
NEWTON_STEPS = 40
PHASE_TOL    = 1e-9        # VCO cycles, 0.3 fs at 3.1 GHz

VCTRL, VC2, VC3, VTUNE, PHASE, SCALE, ONE = range(7)


class LoopError(RuntimeError):
    """A call the model cannot honour, or a state it cannot advance."""


class _State:
    """Everything that moves with time: the augmented state and the PFD."""

    __slots__ = ("t", "z", "up", "dn", "up_since", "dn_since", "reset_at", "boundary", "pulses")

    def copy(self):
        other = _State()
        other.t = self.t
        other.z = self.z.copy()
        other.up, other.dn = self.up, self.dn
        other.up_since, other.dn_since = self.up_since, self.dn_since
        other.reset_at = self.reset_at
        other.boundary = self.boundary
        other.pulses = []
        return other


class Loop:
    """Filter, tuning path, oscillator phase, tri-state PFD and divider, advanced exactly
    between edges. The state x is [vctrl, vc2, vc3, vtune, phase], phase in VCO cycles from
    t0. Internally two more entries ride along: the pump's scale (code + 1, settling with
    icp_tau) and a constant 1 that carries the affine terms."""

    def __init__(self, params, t0=0.0, ref_phase=0.0):
        self.params = params
        self.fref = float(params["fref"])
        self.tref = 1.0 / self.fref
        self.t0 = float(t0)
        self.ref_phase = float(ref_phase)
        self.fdiv_high = float(params["fdiv_high"])
        self.div_delay = float(params["div_delay"])
        self.pfd_reset = float(params["pfd_reset"])

        # oscillator: one parabola a band through its three levels
        levels = np.asarray(params["vco"]["levels"], float)
        table = np.asarray(params["vco"]["f"], float)
        if levels.size != 3 or table.ndim != 2 or table.shape[1] != 3:
            raise LoopError("the oscillator table needs three levels for every band")
        self.bands = table.shape[0]
        self.vco_coeffs = np.array([np.polyfit(levels, row, 2) for row in table])
        self.tune_tau = float(params["tune_tau"])
        if self.tune_tau <= 0:
            raise LoopError("tune_tau must be positive")

        # filter
        self.c1 = float(params["c_vctrl"])
        self.r2 = float(params["r2"])
        self.c2 = float(params["c2"])
        self.r3 = float(params["r3"])
        self.c3_v = np.asarray(params["c3"]["v"], float)
        self.c3_c = np.asarray(params["c3"]["c"], float)

        # transfer switches: R2 and R3 meet vctrl only while ref is low and no pulse is on
        transfer = params.get("transfer")
        self.gated = transfer is not None
        if self.gated:
            self.ref_high = float(transfer["ref_high"])
            self.open_until = self.ref_high + float(transfer["close_delay"])
            self.ron_v = np.asarray(transfer["v"], float)
            self.ron2 = np.asarray(transfer["ron2"], float)
            self.ron3 = np.asarray(transfer["ron3"], float)
            if not 0 < self.ref_high <= self.open_until < self.tref:
                raise LoopError("the switches must close inside the reference's low half")

        # pump, bleed and force path
        pump = params["pump"]
        self.pump_code = int(pump["code"])
        self.pump_v = np.asarray(pump["v"], float)
        self.pump_up = np.asarray(pump["up"], float) / (self.pump_code + 1)
        self.pump_dn = np.asarray(pump["dn"], float) / (self.pump_code + 1)
        self.pump_bleed = np.asarray(pump["bleed"], float) / (self.pump_code + 1)
        self.gain = float(params["gain_pulsed"])
        self.dip_depth = float(params["gain_dip"]["depth"])
        self.dip_tau = float(params["gain_dip"]["tau"])
        self.released = None
        self.icp_tau = float(params["icp_tau"])
        codes = np.asarray(params["force"]["codes"], float)
        self.force_codes = codes
        self.force_error = np.asarray(params["force"]["level"], float) - _vforce(codes)
        self.force_g = 1.0 / float(params["force_r"])

        # controls, as after reset
        self.band, self.icp, self.vf = self.bands // 2, 14, 30
        self.force, self.bleed, self.pfd_rst, self.pre_en = False, False, True, False

        level = self.force_level(self.vf)
        s = _State()
        s.t = self.t0
        s.z = np.array([level, level, level, level, 0.0, self.icp + 1.0, 1.0])
        s.up = s.dn = False
        s.up_since = s.dn_since = None
        s.reset_at = None
        s.boundary = None
        s.pulses = []
        self._s = s

        # divider and prescaler
        self.count_end = float(FIRST_COUNT)
        self.awaiting_modulus = False
        self.ref_index = math.ceil(self.ref_phase - 1e-12)
        self.prescaler_cycles = 0.0
        self.prescaler_from = 0.0
        self.prescaler_model = None
        if "prescaler" in params:
            try:
                self.prescaler_model = Prescaler(params["prescaler"])
            except PrescalerError as error:
                raise LoopError(str(error)) from None

        self._record = {name: [] for name in
                        ("ref", "div", "m", "vctrl", "vc2", "vc3", "up", "up_t", "dn", "dn_t")}
        self._version = 0
        self._lookahead = None
        self._record_copy = None

    # -------------------------------------------------------------------------
    # Public interface
    # -------------------------------------------------------------------------

    @property
    def t(self):
        return self._s.t

    @property
    def x(self):
        return self._s.z[:5].copy()

    @property
    def record(self):
        if self._record_copy is None or self._record_copy[0] != self._version:
            out = {name: np.asarray(values, float) for name, values in self._record.items()}
            out["m"] = out["m"].astype(np.int64)
            out["t0"] = self.t0
            self._record_copy = (self._version, out)
        return self._record_copy[1]

    def set(self, band=None, icp=None, vf=None, force=None, bleed=None, pfd_rst=None, pre_en=None):
        s = self._s
        if band is not None:
            if not 0 <= int(band) < self.bands:
                raise LoopError(f"band {band} outside 0 to {self.bands - 1}")
            self.band = int(band)
        if icp is not None:
            if not 0 <= int(icp) <= 63:
                raise LoopError(f"pump code {icp} outside 0 to 63")
            self.icp = int(icp)
            if self.icp_tau <= 0:
                s.z[SCALE] = self.icp + 1.0
        if vf is not None:
            if not 0 <= int(vf) <= 63:
                raise LoopError(f"vforce code {vf} outside 0 to 63")
            self.vf = int(vf)
        if force is not None:
            if self.force and not force:
                self.released = s.t
            self.force = bool(force)
        if bleed is not None:
            self.bleed = bool(bleed)
        if pfd_rst is not None:
            self.pfd_rst = bool(pfd_rst)
            if self.pfd_rst:
                self._clear_pfd(s, s.t)
                self._file_pulses(s)
        if pre_en is not None and bool(pre_en) != self.pre_en:
            if pre_en:
                self.prescaler_from = s.z[PHASE]
            else:
                self.prescaler_cycles += s.z[PHASE] - self.prescaler_from
            self.pre_en = bool(pre_en)
        self._touch()

    def set_nodes(self, vctrl=None, vc2=None, vc3=None, vtune=None):
        """Overwrite filter and tuning voltages at loop.t (a preset taken from elsewhere)."""
        for index, value in ((VCTRL, vctrl), (VC2, vc2), (VC3, vc3), (VTUNE, vtune)):
            if value is not None:
                self._s.z[index] = float(value)
        self._touch()

    def set_count(self, cycles, length, released=None):
        """The divider's count in progress at loop.t: VCO cycles since its boundary and the
        count's length, and the time of the release before it; the pump's current taken as
        settled at its code (a state taken from elsewhere)."""
        self.released = released
        if not 0 <= cycles < length:
            raise LoopError(f"{cycles} cycles into a count of {length}")
        self._s.z[PHASE] = float(cycles)
        self._s.z[SCALE] = self.icp + 1.0
        self.count_end = float(length)
        self.awaiting_modulus = False
        self._touch()

    def kick(self, charge, node="vctrl"):
        """Charge (C) put onto vctrl's C1 or onto C2 at loop.t."""
        if node == "vctrl":
            self._s.z[VCTRL] += charge / self.c1
        elif node == "vc2":
            self._s.z[VC2] += charge / self.c2
        else:
            raise LoopError(f"no node {node!r} to kick")
        self._touch()

    def set_modulus(self, m):
        if not self.awaiting_modulus:
            raise LoopError("set_modulus outside the window after a divider edge")
        if not 16 <= int(m) <= 63:
            raise LoopError(f"modulus {m} outside 16 to 63")
        self.count_end += int(m)
        self.awaiting_modulus = False
        self._record["m"].append(int(m))
        self._touch()

    def prescaler(self):
        """The prescaler's output code at loop.t: for each output, the clock edges counted
        while enabled up to that output's delay before now."""
        if self.prescaler_model is None:
            raise LoopError("the parameters describe no prescaler")
        s = self._s
        f, _ = self.frequency(self.band, s.z[VTUNE])
        enabled = s.z[PHASE] - self.prescaler_from if self.pre_en else 0.0
        counts = [math.floor((self.prescaler_cycles + max(0.0, enabled - f * delay)) / PRESCALE)
                  for delay in self.prescaler_model.delays]
        return self.prescaler_model.code(counts)

    def peek(self):
        if self._lookahead is not None and self._lookahead[0] == self._version:
            return self._lookahead[1], self._lookahead[2]
        if self.awaiting_modulus:
            raise LoopError("set_modulus must follow a divider edge before the next peek")
        s = self._s.copy()
        next_ref = self._ref_time(self.ref_index)
        self._propagate(s, next_ref)
        if s.boundary is not None and s.boundary + self.div_delay < next_ref:
            when, kind = s.boundary + self.div_delay, "div"
        else:
            when, kind = next_ref, "ref"
        self._lookahead = (self._version, when, kind, s)
        return when, kind

    def advance(self, t):
        when, _ = self.peek()
        if t > when + 1e-18:
            raise LoopError(f"advance to {t:.6g} s passes the next edge at {when:.6g} s")
        if t < self._s.t:
            raise LoopError("advance cannot go back in time")
        if t >= when:
            s = self._lookahead[3]
        else:
            s = self._s.copy()
            self._propagate(s, t)
        self._commit(s)

    def edge(self):
        when, kind = self.peek()
        self._commit(self._lookahead[3])
        s = self._s
        if kind == "ref":
            self._record["ref"].append(when)
            self._record["vctrl"].append(s.z[VCTRL])
            self._record["vc2"].append(s.z[VC2])
            self._record["vc3"].append(s.z[VC3])
            self.ref_index += 1
            if not self.pfd_rst and not s.up:
                s.up, s.up_since = True, when
        else:
            self._record["div"].append(when)
            s.boundary = None
            self.awaiting_modulus = True
            if not self.pfd_rst and not s.dn:
                s.dn, s.dn_since = True, when
        if s.up and s.dn and s.reset_at is None:
            s.reset_at = when + self.pfd_reset
        self._touch()
        return when, kind

    # -------------------------------------------------------------------------
    # Parameters at a point
    # -------------------------------------------------------------------------

    def force_level(self, code):
        return float(_vforce(code) + np.interp(code, self.force_codes, self.force_error))

    def frequency(self, band, v):
        """The band's frequency and slope at tuning voltage v."""
        a, b, c = self.vco_coeffs[band]
        return (a * v + b) * v + c, 2 * a * v + b

    def c3(self, v):
        return float(np.interp(v, self.c3_v, self.c3_c))

    # -------------------------------------------------------------------------
    # Exact advance
    # -------------------------------------------------------------------------

    def closed(self, s, t):
        """Whether the transfer switches conduct at t, with the PFD in state s."""
        if not self.gated:
            return True
        if s.up or s.dn:
            return False
        return ((t - self.t0) * self.fref + self.ref_phase) % 1.0 * self.tref >= self.open_until

    def _next_fall(self, t):
        """The first time after t at which the switches close after a falling reference edge;
        never with the switches ungated."""
        if not self.gated:
            return math.inf
        k = math.floor((t - self.t0 - self.open_until) * self.fref + self.ref_phase) + 1
        fall = self.t0 + (k - self.ref_phase) * self.tref + self.open_until
        return fall if fall > t + 1e-15 else fall + self.tref

    def _matrix(self, s, t=None):
        """d z / dt = M z over an interval whose controls, PFD state and switches are fixed;
        t is a time inside it."""
        z = s.z
        m = np.zeros((7, 7))
        c1, c2, r2, r3 = self.c1, self.c2, self.r2, self.r3
        c3 = self.c3(z[VC3])
        if self.gated:
            if self.closed(s, s.t if t is None else t):
                g2 = 1 / (r2 + np.interp(z[VCTRL], self.ron_v, self.ron2))
                g3 = 1 / (r3 + np.interp(z[VCTRL], self.ron_v, self.ron3))
            else:
                g2 = g3 = 0.0
        else:
            g2, g3 = 1 / r2, 1 / r3
        g = self.force_g if self.force else 0.0
        level = self.force_level(self.vf) if self.force else 0.0

        # pump into vctrl, per unit of scale; the charge per unit of pulse width dips after
        # the release as after a sustained widening, while the dummy node settles
        v = z[VCTRL]
        gain = self.gain
        if self.released is not None and self.dip_depth > 0:
            gain *= 1 - self.dip_depth * math.exp(-(s.t - self.released) / self.dip_tau)
        unit = 0.0
        if s.up:
            unit += gain * np.interp(v, self.pump_v, self.pump_up)
        if s.dn:
            unit -= gain * np.interp(v, self.pump_v, self.pump_dn)
        if self.bleed:
            unit -= np.interp(v, self.pump_v, self.pump_bleed)

        # filter nodes
        m[VCTRL, VCTRL] = -(g2 + g3 + g) / c1
        m[VCTRL, VC2] = g2 / c1
        m[VCTRL, VC3] = g3 / c1
        m[VCTRL, SCALE] = unit / c1
        m[VCTRL, ONE] = g * level / c1
        m[VC2, VCTRL] = g2 / c2
        m[VC2, VC2] = -(g2 + g) / c2
        m[VC2, ONE] = g * level / c2
        m[VC3, VCTRL] = g3 / c3
        m[VC3, VC3] = -g3 / c3

        # tuning path and oscillator, linear about the interval's start
        m[VTUNE, VC3] = 1 / self.tune_tau
        m[VTUNE, VTUNE] = -1 / self.tune_tau
        f0, slope = self.frequency(self.band, z[VTUNE])
        if f0 <= 0:
            raise LoopError(f"band {self.band} has no positive frequency at {z[VTUNE]:.3f} V")
        m[PHASE, VTUNE] = slope
        m[PHASE, ONE] = f0 - slope * z[VTUNE]

        # pump code settling
        if self.icp_tau > 0:
            m[SCALE, SCALE] = -1 / self.icp_tau
            m[SCALE, ONE] = (self.icp + 1.0) / self.icp_tau
        return m

    def _propagate(self, s, until):
        """Move s to `until`, ending the PFD's reset and locating the count's boundary on the
        way. Once the boundary is found, `until` is cut to its divider edge."""
        if s.boundary is not None:
            until = min(until, s.boundary + self.div_delay)
        while True:
            stop, reset = until, False
            if s.reset_at is not None and s.reset_at <= stop:
                stop, reset = s.reset_at, True
            fall = self._next_fall(s.t)
            if fall < stop:
                stop, reset = fall, False
            dt = stop - s.t
            if dt > 0:
                m = self._matrix(s, s.t + dt / 2)
                z = expm(m * dt) @ s.z
                if s.boundary is None and not self.awaiting_modulus and z[PHASE] >= self.count_end:
                    s.boundary = s.t + self._boundary(m, s.z, dt)
                    edge = s.boundary + self.div_delay
                    until = min(until, edge)
                    if edge < stop:
                        stop, reset = edge, False
                        z = expm(m * (stop - s.t)) @ s.z
                s.z, s.t = z, stop
            if reset:
                self._clear_pfd(s, stop)
                continue
            if s.t >= until:
                return s

    def _boundary(self, m, z, dt):
        """Time after the interval's start at which the phase reaches the count's end: Newton
        on the exact solution, kept inside a bracket."""
        low, high = 0.0, dt
        rate = (m @ z)[PHASE]
        tau = min(max((self.count_end - z[PHASE]) / rate, 0.0), dt)
        for _ in range(NEWTON_STEPS):
            state = expm(m * tau) @ z
            error = state[PHASE] - self.count_end
            if abs(error) < PHASE_TOL:
                return tau
            if error > 0:
                high = tau
            else:
                low = tau
            rate = (m @ state)[PHASE]
            step = tau - error / rate if rate > 0 else -1.0
            tau = step if low < step < high else 0.5 * (low + high)
        raise LoopError("the divider's boundary search did not converge")

    def _clear_pfd(self, s, when):
        if s.up:
            s.pulses.append(("up", s.up_since, when - s.up_since))
        if s.dn:
            s.pulses.append(("dn", s.dn_since, when - s.dn_since))
        s.up = s.dn = False
        s.up_since = s.dn_since = None
        s.reset_at = None

    def _file_pulses(self, s):
        for name, start, width in s.pulses:
            self._record[name].append(width)
            self._record[name + "_t"].append(start)
        s.pulses = []

    def _commit(self, s):
        self._s = s
        self._file_pulses(s)
        self._touch()

    def _touch(self):
        self._version += 1
        self._lookahead = None

    def _ref_time(self, index):
        return self.t0 + (index - self.ref_phase) * self.tref


def _vforce(code):
    return 0.30 + 0.010 * np.asarray(code, float)
