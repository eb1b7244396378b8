# ----------------------------------------------------------------------
# biquad.py -- DDCCTA biquad model: f0, Q, responses, noise
# ----------------------------------------------------------------------
"""Small-signal model of the trimmed biquad.

Port equations of the DDCCTA after High-Input Impedance Voltage-Mode
Multifunction Filter Using a Single DDCCTA and Grounded Passive Elements,
Section 4, with the X loop, the X-terminal resistance and the port
capacitances added:

    v(x) (1 + s tau_x) / k  = beta1 v(y1) - beta2 v(y2) + beta3 v(y3)    k = R1 / (R1 + Rx)
    i(z)                    = alpha i(x)      i(x) = v(x) (1 / Z1 + s Cx)  Z1 = R1 + s L_ret
    i(o)                    = -gm v(z) / (1 + s tau_gm)

With y1 = vin, y2 = z and y3 = o, the lead MIMs from vin and o into z,
and the node loads C1 at z and C2 at o, the nodes obey

    alpha i(x) + s Cl1 (vin - v(z)) + s Cl2 (v(o) - v(z)) = (g_z + s C1) v(z)
    i(o)       + s Cl2 (v(z) - v(o))                     = (g_o + s C2) v(o)

and each output is its node through a follower of one pole. With ideal
ports the denominator is s^2 R1 C1 C2 + s C2 + gm.
"""
import dataclasses
import math

import numpy as np

F_TRIM = 1.6e6
SWEEP = (2e5, 1.3e7)


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Core:
    """DDCCTA port parameters with R1 and the followers, ideal by default."""
    gm: float
    r1: float
    rx: float = 0.0
    l_ret: float = 0.0
    beta1: float = 1.0
    beta2: float = 1.0
    beta3: float = 1.0
    alpha: float = 1.0
    tau_x: float = 0.0
    c_x: float = 0.0
    tau_gm: float = 0.0
    g_z: float = 0.0
    g_o: float = 0.0
    c_z: float = 0.0
    c_o: float = 0.0
    c_y2: float = 0.0
    c_y3: float = 0.0
    c_bp_in: float = 0.0
    c_lp_in: float = 0.0
    gain_bp: float = 1.0
    tau_bp: float = 0.0
    gain_lp: float = 1.0
    tau_lp: float = 0.0
    gain_hp: float = 1.0
    tau_hp: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            number = getattr(self, field.name)
            if not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ModelError(f"{field.name} = {number!r} is not a finite number")
        if self.gm <= 0 or self.r1 <= 0:
            raise ModelError(f"gm {self.gm} and R1 {self.r1} must be positive")
        for name in ("beta1", "beta2", "beta3", "alpha", "gain_bp", "gain_lp", "gain_hp"):
            if not 0.5 < getattr(self, name) < 1.5:
                raise ModelError(f"{name} = {getattr(self, name)} is no tracking gain")


@dataclasses.dataclass
class Loads:
    """Capacitance at z and o outside the core: bank, lead MIMs and wiring."""
    fixed: float
    bits: list
    lead_in: float = 0.0
    lead_out: float = 0.0
    wire_z: float = 0.0
    wire_o: float = 0.0

    def bank(self, code):
        if not 0 <= code < 2 ** len(self.bits):
            raise ModelError(f"code {code} out of range")
        total = self.fixed
        for k, bit in enumerate(self.bits):
            if code >> k & 1:
                total += bit["mim"]
            else:
                total += bit["mim"] * bit["plate"] / (bit["mim"] + bit["plate"])
        return total


class Biquad:
    """The filter at one code: C1 and C2 are the grounded loads of z and o."""

    def __init__(self, core, c1, c2, lead_in=0.0, lead_out=0.0):
        self.core = core
        self.c1 = c1
        self.c2 = c2
        self.lead_in = lead_in
        self.lead_out = lead_out

    @classmethod
    def at_code(cls, core, loads, code):
        bank = loads.bank(code)
        c1 = bank + loads.wire_z + core.c_z + core.c_y2 + core.c_bp_in
        c2 = bank + loads.wire_o + core.c_o + core.c_y3 + core.c_lp_in
        return cls(core, c1, c2, loads.lead_in, loads.lead_out)

    # ------------------------------------------------------------------
    # node voltages
    # ------------------------------------------------------------------
    def _matrix(self, s):
        p = self.core
        k = p.r1 / (p.r1 + p.rx)
        y_x = 1 / (p.r1 + s * p.l_ret) + s * p.c_x
        gm = p.gm / (1 + s * p.tau_gm)
        cl1, cl2 = self.lead_in, self.lead_out
        # unknowns x, z, o; right-hand side per unit vin
        matrix = np.array([
            [(1 + s * p.tau_x) / k, p.beta2, -p.beta3],
            [p.alpha * y_x, -(p.g_z + s * (self.c1 + cl1 + cl2)), s * cl2],
            [0, -gm + s * cl2, -(p.g_o + s * (self.c2 + cl2))],
        ], dtype=complex)
        drive = np.array([p.beta1, -s * cl1, 0], dtype=complex)
        return matrix, drive

    def nodes(self, freq):
        """v(x), v(z), v(o) per volt at vin, for each frequency."""
        freq = np.atleast_1d(np.asarray(freq, float))
        result = np.empty((3, freq.size), complex)
        for n, f in enumerate(freq):
            matrix, drive = self._matrix(2j * math.pi * f)
            result[:, n] = np.linalg.solve(matrix, drive)
        return result

    def responses(self, freq):
        """lp, bp and hp at the pins, each through its follower."""
        p = self.core
        s = 2j * math.pi * np.atleast_1d(np.asarray(freq, float))
        x, z, o = self.nodes(freq)
        return {"lp": p.gain_lp * o / (1 + s * p.tau_lp),
                "bp": p.gain_bp * z / (1 + s * p.tau_bp),
                "hp": p.gain_hp * x / (1 + s * p.tau_hp)}

    def transimpedance(self, freq, node):
        """lp per ampere injected into z or o."""
        p = self.core
        row = {"z": 1, "o": 2}[node]
        freq = np.atleast_1d(np.asarray(freq, float))
        result = np.empty(freq.size, complex)
        for n, f in enumerate(freq):
            s = 2j * math.pi * f
            matrix, _ = self._matrix(s)
            drive = np.zeros(3, complex)
            drive[row] = -1
            result[n] = np.linalg.solve(matrix, drive)[2] * p.gain_lp / (1 + s * p.tau_lp)
        return result

    # ------------------------------------------------------------------
    # lp noise
    # ------------------------------------------------------------------
    def noise(self, sources):
        """lp noise density squared (V^2/Hz) of each source on the sources' grid.

        sources holds freq and the densities of the blocks: short-circuit
        currents at z and o (A/rtHz), R1's own within the current at z, and
        the lp follower, the vcm follower and the OTA reference (V/rtHz).
        """
        p = self.core
        freq = np.asarray(sources["freq"], float)
        s = 2j * math.pi * freq
        to_z = np.abs(self.transimpedance(freq, "z")) ** 2
        to_o = np.abs(self.transimpedance(freq, "o")) ** 2
        z1 = np.abs(p.r1 + s * p.l_ret) ** 2
        gm = np.abs(p.gm / (1 + s * p.tau_gm)) ** 2
        density = {name: np.asarray(sources[name], float) ** 2
                   for name in ("ddccta_z", "ddccta_o", "lp_follower", "vcm_follower", "reference")}
        return {
            "ddccta_z": to_z * density["ddccta_z"],
            "ddccta_o": to_o * density["ddccta_o"],
            "vcm_follower": to_z * p.alpha ** 2 * density["vcm_follower"] / z1,
            "reference": to_o * gm * density["reference"],
            "lp_follower": density["lp_follower"],
        }

    def bp_phase(self, freq=F_TRIM):
        return float(np.angle(self.responses(freq)["bp"][0]))

    # ------------------------------------------------------------------
    # f0 and Q
    # ------------------------------------------------------------------
    def _bp_magnitude(self, freq):
        return np.abs(self.responses(freq)["bp"])

    def f0(self):
        """Peak of |bp|, as the trim bench takes it."""
        grid = np.geomspace(*SWEEP, 400)
        magnitude = self._bp_magnitude(grid)
        top = int(np.argmax(magnitude))
        if top in (0, grid.size - 1):
            raise ModelError("the bp peak lies outside the sweep")
        low, high = math.log(grid[top - 1]), math.log(grid[top + 1])
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(80):
            a = high - ratio * (high - low)
            b = low + ratio * (high - low)
            if self._bp_magnitude(math.exp(a))[0] > self._bp_magnitude(math.exp(b))[0]:
                high = b
            else:
                low = a
        return math.exp((low + high) / 2)

    def q(self):
        """f0 over the -3 dB bandwidth of bp."""
        f0 = self.f0()
        level = self._bp_magnitude(f0)[0] / math.sqrt(2)
        edges = []
        for far in (SWEEP[0] / 10, SWEEP[1] * 10):
            inner, outer = math.log(f0), math.log(far)
            if self._bp_magnitude(far)[0] > level:
                raise ModelError("bp stays above -3 dB across the sweep")
            for _ in range(80):
                middle = (inner + outer) / 2
                if self._bp_magnitude(math.exp(middle))[0] > level:
                    inner = middle
                else:
                    outer = middle
            edges.append(math.exp((inner + outer) / 2))
        return f0 / (edges[1] - edges[0])


def ideal_f0(gm, r1, c1, c2):
    return math.sqrt(gm / (r1 * c1 * c2)) / (2 * math.pi)


def ideal_q(gm, r1, c1, c2):
    return math.sqrt(gm * r1 * c1 / c2)


def integrated(freq, density_squared):
    """rms over the grid, trapezoids in frequency."""
    freq = np.asarray(freq, float)
    values = np.asarray(density_squared, float)
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(freq))))
