"""hornbeam-mixer error-and-noise model

The signal path as equations: two degenerated transconductors, the weak-inversion translinear core of
Chang and Liu, "Weak inversion four-quadrant multiplier and two-quadrant divider" (Electronics Letters,
1998), the subtractor's copy of Io2 and the rhigh load. Each block's parameters are fitted from that block's
own simulation at the corner (model/fit.py); the composed model then predicts the whole macro.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field, replace

import numpy as np

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
FULL_SCALE = 500e-9


def thermal_voltage(temp_c: float) -> float:
    """kT/q at a temperature in degrees Celsius."""
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def ekv_interpolation(v: np.ndarray) -> np.ndarray:
    """Normalised current ln^2(1 + exp(v/2)) of the EKV model: exp(v) in weak inversion, (v/2)^2 in strong.

    This is the inversion coefficient's departure from the exponential that the letter's eq. 1 assumes."""
    return np.logaddexp(0.0, np.asarray(v, dtype=float) / 2.0) ** 2


def bisect(func, low, high, target, iterations: int = 60) -> np.ndarray:
    """Solve func(x) = target for x on arrays, func increasing in x, by bisection between low and high."""
    low = np.broadcast_to(np.asarray(low, dtype=float), np.shape(target)).copy()
    high = np.broadcast_to(np.asarray(high, dtype=float), np.shape(target)).copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = func(middle) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# ---- core device ------------------------------------------------------------------------------------


@dataclass(frozen=True)
class CoreDevice:
    """One core PMOS (sg13_lv_pmos 800u/1.6u) in the EKV long-channel form, in well-referenced voltages.

    With the source at VDD and the well at VDD - vsw, the gate, source and drain sit at vsg - vsw, -vsw and
    vsd - vsw against the well (mirrored to n-channel signs). The pinch-off voltage is
        Vp = Vg' - vt0 - gamma * (sqrt(Vg' - vt0 + (sqrt(phi) + gamma/2)^2) - (sqrt(phi) + gamma/2))
    and the slope factor n = 1 + gamma / (2 sqrt(Vp + phi)) follows the gate voltage, so the back gate's
    leverage (1 - 1/n) differs between the divisor's gate line and input 2's. A drain term sigma * vsd moves
    Vp (drain-induced barrier lowering), and the reverse current keeps a device at a VSD of a few kT/q
    below a saturated one:
        I = i_spec * (F((Vp - Vs')/UT) - F((Vp - Vd')/UT)),  F = ekv_interpolation.
    In weak inversion this is the letter's eq. 1 with the well as a second gate. With slope set, the
    simplified form Vp = (Vg' - vt0) / slope holds n constant, and the core's loop is then the letter's ideal
    translinear loop.
    """

    vt0: float
    gamma: float
    phi: float
    i_spec: float
    sigma: float
    slope: float = 0.0

    def pinch_off(self, vgw: np.ndarray) -> np.ndarray:
        if self.slope:
            return (np.asarray(vgw) - self.vt0) / self.slope
        shift = np.sqrt(self.phi) + self.gamma / 2
        inside = np.maximum(vgw - self.vt0 + shift**2, 1e-9)
        return vgw - self.vt0 - self.gamma * (np.sqrt(inside) - shift)

    def slope_factor(self, vsg: np.ndarray, vsw: np.ndarray) -> np.ndarray:
        if self.slope:
            return np.full(np.shape(vsg), self.slope)
        vp = self.pinch_off(np.asarray(vsg) - np.asarray(vsw))
        return 1 + self.gamma / (2 * np.sqrt(np.maximum(vp + self.phi, 1e-9)))

    def current(self, vsg, vsw, vsd, ut: float) -> np.ndarray:
        vsg, vsw, vsd = (np.asarray(v, dtype=float) for v in (vsg, vsw, vsd))
        vp = self.pinch_off(vsg - vsw) + self.sigma * vsd
        forward = ekv_interpolation((vp + vsw) / ut)
        reverse = ekv_interpolation((vp + vsw - vsd) / ut)
        return self.i_spec * (forward - reverse)

    def diode_vsg(self, current, vsw, ut: float) -> np.ndarray:
        """VSG of a diode-connected device (VSD = VSG) carrying the given current."""
        return bisect(lambda v: self.current(v, vsw, v, ut), 0.0, 1.0, np.asarray(current, dtype=float))

    def gate_for(self, current, vsw, vsd, ut: float) -> np.ndarray:
        """VSG at which the device carries the given current at the given VSD (a regulated master)."""
        return bisect(lambda v: self.current(v, vsw, vsd, ut), -0.3, 1.0, np.asarray(current, dtype=float))

    def well_for(self, current, vsg, vsd, ut: float) -> np.ndarray:
        """Source-to-well forward bias at which the device carries the given current (the bias loop's job)."""
        return bisect(lambda w: self.current(vsg, w, vsd, ut), -0.6, 0.7, np.asarray(current, dtype=float))


# ---- core -------------------------------------------------------------------------------------------


@dataclass(frozen=True)
class Cascode:
    """A copy's cascode holds the core drain at VCP + vc0 + nc*UT*ln(I/2 uA) (weak inversion)."""

    vc0: float
    nc: float

    def drain(self, vcp: float, current: np.ndarray, ut: float) -> np.ndarray:
        return vcp + self.vc0 + self.nc * ut * np.log(np.maximum(current, 1e-12) / 2e-6)


@dataclass(frozen=True)
class CoreBias:
    vdd: float
    by: float
    vcp: float
    temp_c: float

    @property
    def ut(self) -> float:
        return thermal_voltage(self.temp_c)


@dataclass(frozen=True)
class Core:
    """hb_core: mp2 (divisor master, well BY) and mp4 (well BX) share gate G2, mp6 (input 2's master, well BY)
    and mp5 (well BX) share gate G6; each master's follower loop sets its gate line so that the master,
    cascoded like every copy, carries its sink, and the bias loop sets BX so that mp4 carries I4. Then
        I5 = I6 * I4 / I2  (the letter's eqs. 3 and 4, exact only for equal slope factors),
        Io1 = I1 + I5,  Io2 = I3 + I7,  Io1 - Io2 = Iin1 * Iin2 / Ib  (eq. 5),
    with mp1, mp3 and mp7 copying mp2, mp4 and mp6 at their cascoded drain voltages, and X2 one follower VSG
    (level_shift) below G6.
    `extra` adds a current to any device's drain (mismatch and noise sensitivities)."""

    device: CoreDevice
    cascode: Cascode
    follower_vsg: float  # mp8's VSG at Ix: X1 = BX + follower_vsg
    level_shift: float  # Mf6's VSG: X2 = G6 - level_shift

    def solve(self, i2, i4, i6, bias: CoreBias, extra: dict[str, float] | None = None) -> dict[str, np.ndarray]:
        extra = extra or {}
        ut, dev = bias.ut, self.device
        i2, i4, i6 = (np.asarray(v, dtype=float) for v in (i2, i4, i6))
        vsw_y = bias.vdd - bias.by
        vsd = lambda current: bias.vdd - self.cascode.drain(bias.vcp, current, ut)

        # the masters' loops set the gate lines
        vsg2 = dev.gate_for(i2 - extra.get("mp2", 0.0), vsw_y, vsd(i2), ut)
        vsg6 = dev.gate_for(i6 - extra.get("mp6", 0.0), vsw_y, vsd(i6), ut)

        # bias loop: BX carries mp4 to I4
        vsw_x = dev.well_for(i4 - extra.get("mp4", 0.0), vsg2, vsd(i4), ut)

        # copies at their cascoded drains, two passes for the drain's dependence on the current
        def copy(vsg, vsw, guess, name):
            current = guess
            for _ in range(2):
                current = dev.current(vsg, vsw, vsd(current), ut)
            return current + extra.get(name, 0.0)

        i1 = copy(vsg2, vsw_y, i2, "mp1")
        i3 = copy(vsg2, vsw_x, i4, "mp3")
        i5 = copy(vsg6, vsw_x, i4 * i6 / i2, "mp5")
        i7 = copy(vsg6, vsw_y, i6, "mp7")
        return {"vsg2": vsg2, "vsg6": vsg6, "vsw_x": vsw_x, "i1": i1, "i3": i3, "i5": i5, "i7": i7,
                "io1": i1 + i5, "io2": i3 + i7, "x1": bias.vdd - vsw_x + self.follower_vsg,
                "x2": bias.vdd - vsg6 - self.level_shift}


# ---- transconductor ----------------------------------------------------------------------------------


@dataclass(frozen=True)
class Transconductor:
    """hb_gm: R_deg between the input devices' sources, each device boosted by its local loop, so
        Vid = R_deg * Iin + r_boost * I_side * atanh(Iin / I_side)
    where r_boost = 2/gm_eff is the boosted devices' residual at zero input and I_side the current that
    each side carries. Gm = 1/(R_deg + r_boost). The output mirror sinks gain * (Ib + Iin) from X, plus
    g_out * (V_X - 0.5 V) through its finite output resistance."""

    r_deg: float
    r_boost: float
    i_side: float
    gain: float
    g_out: float

    def input_current(self, vid: np.ndarray) -> np.ndarray:
        vid = np.asarray(vid, dtype=float)
        limit = 0.999999 * self.i_side
        ratio = lambda i: np.clip(i / self.i_side, -0.999999, 0.999999)
        return bisect(lambda i: self.r_deg * i + self.r_boost * self.i_side * np.arctanh(ratio(i)), -limit, limit, vid)

    def sink(self, vid, i_tail: float, v_x) -> np.ndarray:
        return self.gain * (i_tail + self.input_current(vid)) + self.g_out * (np.asarray(v_x) - 0.5)


# ---- output stage -------------------------------------------------------------------------------------


@dataclass(frozen=True)
class Subtractor:
    """hb_sub's copy of Io2 sunk from OUT:
        gain * Io2 * (1 + curvature * (Io2 - 4 uA) / 4 uA) + g_out * (V_OUT - 0.5 V)."""

    gain: float
    curvature: float
    g_out: float

    def copy(self, io2, v_out) -> np.ndarray:
        io2 = np.asarray(io2, dtype=float)
        return self.gain * io2 * (1 + self.curvature * (io2 - 4e-6) / 4e-6) + self.g_out * (np.asarray(v_out) - 0.5)


@dataclass(frozen=True)
class Load:
    """R_L (rhigh) from OUT to VREF, its resistance moved by the terminals' voltage:
        I = V / (r0 * (1 + c1 * V + c2 * V^2)),  V = V(OUT) - V(VREF)."""

    r0: float
    c1: float
    c2: float

    def current(self, v) -> np.ndarray:
        v = np.asarray(v, dtype=float)
        return v / (self.r0 * (1 + self.c1 * v + self.c2 * v**2))


# ---- whole macro ---------------------------------------------------------------------------------------


@dataclass(frozen=True)
class Macro:
    """The composed signal path. Iout as the benches read it: (V(OUT) - V(VREF)) / r0."""

    gm1: Transconductor
    gm2: Transconductor
    core: Core
    sub: Subtractor
    load: Load
    bias: CoreBias
    i_b: float = 2e-6
    v_ref: float = 0.5
    c_out: float = 1.008e-12
    f_in1: float = float("nan")
    f_in2: float = float("nan")
    extra: dict = field(default_factory=dict)

    def operating(self, vid1, vid2) -> dict[str, np.ndarray]:
        vid1, vid2 = np.broadcast_arrays(np.asarray(vid1, dtype=float), np.asarray(vid2, dtype=float))
        x1 = np.full(vid1.shape, 0.5)
        x2 = np.full(vid1.shape, 0.5)
        # settle X1 and X2, which move the transconductors' output copies
        for _ in range(3):
            i4 = self.gm1.sink(vid1, self.i_b, x1) + self.extra.get("gm1", 0.0)
            i6 = self.gm2.sink(vid2, self.i_b, x2) + self.extra.get("gm2", 0.0)
            state = self.core.solve(self.i_b + self.extra.get("ib", 0.0), i4, i6, self.bias, self.extra)
            x1, x2 = state["x1"], state["x2"]

        # OUT: Io1 sources, the subtractor sinks its copy, R_L returns the rest to VREF
        io1, io2 = state["io1"], state["io2"]
        sink = lambda v: self.sub.copy(io2, self.v_ref + v) + self.extra.get("sub", 0.0) + self.load.current(v)
        v_out = bisect(sink, -0.6, 0.6, io1)
        return {**state, "i4": i4, "i6": i6, "v_out": self.v_ref + v_out, "iout": v_out / self.load.r0}

    def iout(self, vid1, vid2) -> np.ndarray:
        return self.operating(vid1, vid2)["iout"]

    # ---- small signal ----

    def output_pole(self) -> float:
        """R_L with OUT's capacitance: 1 / (2 pi r0 C_OUT)."""
        return 1 / (2 * np.pi * self.load.r0 * self.c_out)

    def bandwidth(self) -> float:
        """-3 dB of the slower input's single-pole path in series with the output pole."""
        poles = [self.output_pole(), min(self.f_in1, self.f_in2)]
        f = np.logspace(3, 8, 4001)
        h = np.prod([1 / np.sqrt(1 + (f / p) ** 2) for p in poles], axis=0)
        return float(f[np.argmax(h < 1 / np.sqrt(2))])

    def sensitivity(self, name: str, vid1: float, vid2: float, step: float = 1e-9) -> float:
        """dIout/dI of a current added at one place (a core device's drain, a copy, the divisor)."""
        up = replace(self, extra={**self.extra, name: step})
        down = replace(self, extra={**self.extra, name: -step})
        return float((up.iout(vid1, vid2) - down.iout(vid1, vid2)) / (2 * step))

    # ---- noise ----

    def noise_density(self, vid1: float, vid2: float) -> float:
        """White output current noise density in A^2/Hz: shot noise 2qI of every core device and of the
        transconductors' and subtractor's mirrors (both devices of each), R_deg's and R_L's thermal noise,
        each taken to the output through its own sensitivity. Flicker noise is left out."""
        state = self.operating(vid1, vid2)
        kt4 = 4 * K_BOLTZMANN * (self.bias.temp_c + 273.15)
        total = 0.0
        for name, current in (("mp1", state["i1"]), ("mp3", state["i3"]), ("mp5", state["i5"]), ("mp7", state["i7"]),
                              ("mp2", self.i_b), ("mp4", state["i4"]), ("mp6", state["i6"])):
            total += self.sensitivity(name, vid1, vid2) ** 2 * 2 * Q_ELECTRON * float(current)
        for name, current, r_deg in (("gm1", state["i4"], self.gm1.r_deg), ("gm2", state["i6"], self.gm2.r_deg)):
            gain = self.sensitivity(name, vid1, vid2) ** 2
            total += gain * (2 * 2 * Q_ELECTRON * float(current) + kt4 / r_deg)
        total += self.sensitivity("sub", vid1, vid2) ** 2 * 2 * 2 * Q_ELECTRON * float(state["io2"])
        total += kt4 / self.load.r0
        return total

    def noise_rms(self, f_low: float = 1e3, f_high: float = 1e6) -> float:
        """Output noise current over f_low to f_high, shaped by the output pole; worst of (0, 0) and (FS, FS)."""
        f = np.logspace(np.log10(f_low), np.log10(f_high), 2001)
        shape = 1 / (1 + (f / self.output_pole()) ** 2)
        worst = 0.0
        for vid1, vid2 in ((0.0, 0.0), (self.full_scale_vid(1), self.full_scale_vid(2))):
            density = self.noise_density(vid1, vid2)
            worst = max(worst, float(np.sqrt(np.trapezoid(density * shape, f))))
        return worst

    def full_scale_vid(self, which: int) -> float:
        gm = self.gm1 if which == 1 else self.gm2
        return max(0.2, 1e-6 * gm.r_deg)


# ---- mismatch ----------------------------------------------------------------------------------------

# the kit's mismatch: threshold sigma in V*m and the current factor's relative sigma in m
AVT_PMOS = 2.2e-3 * 1e-6
AVT_NMOS = 3.9e-3 * 1e-6
ABETA_PMOS = 0.0033 * 1e-6
ABETA_NMOS = 0.005 * 1e-6


def current_sigma(width: float, length: float, gm_over_i: float, pmos: bool = True) -> float:
    """Relative sigma of one device's current from Pelgrom's law, each instance its own draw:
        sigma(dI/I)^2 = (gm/I * Avt)^2 / (W L) + Abeta^2 / (W L),  gm/I = 1/(n UT) in weak inversion."""
    area = width * length
    avt, abeta = (AVT_PMOS, ABETA_PMOS) if pmos else (AVT_NMOS, ABETA_NMOS)
    return float(np.sqrt((gm_over_i * avt) ** 2 / area + abeta**2 / area))


@dataclass(frozen=True)
class MismatchTerm:
    name: str
    width: float
    length: float
    pmos: bool
    pairs: int = 1  # a mirror's error is the difference of two devices
    group: str = "core"  # whose gm/I applies


CORE_WIDTH, CORE_LENGTH = 800e-6, 1.6e-6
MISMATCH_TERMS = (
    *(MismatchTerm(name, CORE_WIDTH, CORE_LENGTH, True) for name in ("mp1", "mp2", "mp3", "mp4", "mp5", "mp6", "mp7")),
    MismatchTerm("gm1", 10e-6, 20e-6, False, 2, "gm"),  # output mirror M3 against its master
    MismatchTerm("gm2", 10e-6, 20e-6, False, 2, "gm"),
    MismatchTerm("sub", 4e-6, 10e-6, False, 2, "sub"),  # hb_sub's lower pair
)


def term_reads(macro: Macro, vid1: float, vid2: float) -> dict[str, float]:
    """Each mismatch term's output change per unit of its relative draw at one input state: S * I."""
    state = macro.operating(vid1, vid2)
    currents = {"mp1": state["i1"], "mp2": macro.i_b, "mp3": state["i3"], "mp4": state["i4"], "mp5": state["i5"],
                "mp6": state["i6"], "mp7": state["i7"], "gm1": state["i4"], "gm2": state["i6"], "sub": state["io2"]}
    return {t.name: macro.sensitivity(t.name, vid1, vid2) * float(currents[t.name]) for t in MISMATCH_TERMS}


def term_sigmas(macro: Macro, gm_over_i: dict[str, float]) -> dict[str, float]:
    """Each term's relative sigma. gm_over_i gives the mirrors' gm/I ("gm", "sub"); the core's is 1/(n UT)
    at its gate line. A mirror's error is the difference of its two devices."""
    state = macro.operating(0.0, 0.0)
    slope = float(macro.core.device.slope_factor(state["vsg2"], macro.bias.vdd - macro.bias.by))
    out = {}
    for term in MISMATCH_TERMS:
        ratio = 1 / (slope * macro.bias.ut) if term.group == "core" else gm_over_i[term.group]
        out[term.name] = current_sigma(term.width, term.length, ratio, term.pmos) * np.sqrt(term.pairs)
    return out


def mismatch_sigmas(macro: Macro, gm_over_i: dict[str, float]) -> dict[str, dict[str, float]]:
    """Each term's output sigma in A: the untrimmed offset at (0, 0) and each input's odd feedthrough term
    (Iout(+FS, 0) - Iout(-FS, 0)) / 2 after an offset trim. A device's draw is a relative error eps of its
    current, the same draw at every input state, so its output error at a state is S * eps * I there."""
    fs1, fs2 = macro.full_scale_vid(1), macro.full_scale_vid(2)
    eps = term_sigmas(macro, gm_over_i)
    zero, in1p, in1n = term_reads(macro, 0, 0), term_reads(macro, fs1, 0), term_reads(macro, -fs1, 0)
    in2p, in2n = term_reads(macro, 0, fs2), term_reads(macro, 0, -fs2)
    return {"offset": {n: abs(zero[n]) * e for n, e in eps.items()},
            "in1": {n: abs(in1p[n] - in1n[n]) / 2 * e for n, e in eps.items()},
            "in2": {n: abs(in2p[n] - in2n[n]) / 2 * e for n, e in eps.items()}}


def total_sigma(terms: dict[str, float]) -> float:
    """Independent terms add in power."""
    return float(np.sqrt(sum(v**2 for v in terms.values())))


# ---- saving a fitted model ------------------------------------------------------------------------------


def to_dict(macro: Macro) -> dict:
    return asdict(replace(macro, extra={}))


def from_dict(data: dict) -> Macro:
    core = data["core"]
    return Macro(
        gm1=Transconductor(**data["gm1"]), gm2=Transconductor(**data["gm2"]),
        core=Core(CoreDevice(**core["device"]), Cascode(**core["cascode"]), core["follower_vsg"],
                  core["level_shift"]),
        sub=Subtractor(**data["sub"]), load=Load(**data["load"]), bias=CoreBias(**data["bias"]),
        i_b=data["i_b"], v_ref=data["v_ref"], c_out=data["c_out"], f_in1=data["f_in1"], f_in2=data["f_in2"])
