# ----------------------------------------------------------------------------
# plant.py    The macro with its loop opened at vctrl
# ----------------------------------------------------------------------------

import math
import os
import pathlib

import numpy as np

from buntune import measure
from buntune.session import Session, SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ["biquad", "replica", "buntune"]

FREF = 8000.0
TREF = 1 / FREF
AMPLITUDE_MIN = 0.030        # half the designed 60 mV peak, checked before any frequency
TARGET_BAND = 2e-4           # control search ends within 0.02% of the reference
REPLICA_START = 3e-3         # cold start to the first frequency reading
SETTLE = 0.5e-3              # after each step of vctrl
READ = 0.75e-3               # frequency read over the last 6 periods
FIRST_SLOPE = 13e3           # Hz/V, K_osc near the lock (10 to 16 kHz/V in the tuning bench)
FIRST_STEP_MIN = 5e-3        # V: a first step of at least 65 Hz, far above the replica's drift
BRACKET_SLACK = 1e-3         # V a secant step may leave the bracket by, about 13 Hz

DECK = """\
* buntune plant: the macro with vctrl driven by the bench
.option klu
.include {header}
.include {netlist}
{parents}

* ---- Supply and reference current ---------------------------------------------
vsup   vdd  0  pwl(0 0 100u {vdd})
iiref  0    iref  pwl(0 0 100u 20n)

* ---- Reference clock through its driver's impedance ----------------------------
vref   refsrc 0  pulse(0 {vdd} {half} 1u 1u {high} {period})
rref   refsrc ref  1k

* ---- Test tone, in phase with ref, 50 kohm in each leg -----------------------------
ecm    cm     0  vdd 0 0.5
vtone  srcp   cm  dc 0 ac 0.5 sin(0 0 {fref} {half} 0 0)
etonen srcn   cm  srcp cm -1
rinp   srcp   inp  50k
rinn   srcn   inn  50k

* ---- Digital pins through 10 to 100 kohm ------------------------------------------
{digital}

* ---- Control voltage and loads ------------------------------------------------
vctl   vctrl  0  dc 0.9
cloadp outp   0  2p
cloadn outn   0  2p

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant
{extra}
.end
"""

# Operating point searches, in the order tried. ngspice's own last resort, a
# 10 us transient, ends in no state of this circuit, so it only counts as a
# failure of the DC search. The other two settle the circuit as a power-up
# does, from a supply step and from a 1 ms ramp of every source.
OPTRAN_DEFAULT = "optran 1 1 1 100n 10u 0"
OP_SEARCHES = [
    ("dc", OPTRAN_DEFAULT),
    ("supply step", "optran 1 1 1 1u 3m 0"),
    ("supply ramp", "optran 1 1 1 2u 4m 1m"),
]
COMMON_MODE_BAND = 0.05      # filter nodes against their cmfb reference
RATIO_BAND = 0.03            # trim mirror ratio against its code, far outside its 0.15% sigma
FILTER_NODES = {"bp": ("v(outp)", "v(outn)"), "lp": ("v(xdut.flpp)", "v(xdut.flpn)")}

# the tail diode of each gmc_bias, filter then replica, which carries its whole ibin
DIODE_UNITS = 1
DIODES = [[f"@m.xdut.{block}.xbias.xmd1.msky130_fd_pr__nfet_01v8[id]"] for block in ("xbq", "xrep")]

PINS = ["trim3", "trim2", "trim1", "trim0", "test_en", "code3", "code2", "code1", "code0", "az"]


def first_step(freq, largest):
    """The control search's first step from a replica at `freq`.

    It is sized from K_osc near the lock, so a first point close to the
    reference is not thrown far off: after a 0.1 V step the replica's
    amplitude settles over milliseconds and its frequency drifts by tenths of a
    hertz per step, which a secant between two close points then follows the
    wrong way. It is at least FIRST_STEP_MIN, so the secant's slope stands
    clear of that drift, and at most `largest`.
    """
    size = min(max(abs(FREF - freq) / FIRST_SLOPE, FIRST_STEP_MIN), largest)
    return math.copysign(size, FREF - freq)


def next_vctrl(points, largest):
    """The control search's next vctrl from its (vctrl, frequency, peak) points.

    After the first step, a secant through the last two points. A secant step
    that leaves the bracket around 8 kHz by more than BRACKET_SLACK, as where
    the V-to-I flattens, is replaced by interpolation between the nearest
    points on each side. The slack lets the secant past an older reading that
    the replica's slow amplitude drift has since moved by a few hertz.
    """
    volts, freq = points[-1][0], points[-1][1]
    if len(points) == 1:
        return volts + first_step(freq, largest)
    (v1, f1, _), (v2, f2, _) = points[-2], points[-1]
    if f2 == f1:
        raise measure.MeasureError("replica frequency does not move with vctrl")
    volts = v2 + (FREF - f2) * (v2 - v1) / (f2 - f1)
    below = [point for point in points if point[1] < FREF]
    above = [point for point in points if point[1] > FREF]
    if below and above:
        (vb, fb, _), (va, fa, _) = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
        if not min(vb, va) - BRACKET_SLACK < volts < max(vb, va) + BRACKET_SLACK:
            volts = vb + (FREF - fb) * (va - vb) / (fa - fb)
    return volts


def step_lines(points):
    """One line for each point of a control search."""
    return [f"step {step}: vctrl {v:.4f} V, replica {f:.2f} Hz, {a * 1e3:.1f} mV peak"
            for step, (v, f, a) in enumerate(points)]


class Plant:
    """One die of the macro, with vctrl forced, in one ngspice session."""

    def __init__(self, folder, name, header=None, extra="", top=None):
        self.folder = pathlib.Path(folder)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        digital = "\n".join(
            f"v{pin} {pin}_src 0 dc 0\nr{pin} {pin}_src {pin} {'10k' if pin.startswith(('trim', 'test')) else '100k'}"
            for pin in PINS)
        # top: a netlist that stands in for design/buntune.spice, with the
        # same buntune_plant ports (the common-mode bench's cut copy)
        paths = [ROOT / "design" / f"{p}.spice" for p in PARENTS]
        if top is not None:
            paths[PARENTS.index("buntune")] = pathlib.Path(top)
        parents = "\n".join(f".include {path}" for path in paths)
        text = DECK.format(header=header or os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           parents=parents, vdd=self.vdd, half=TREF / 2, high=TREF / 2 - 1e-6,
                           period=TREF, fref=FREF, digital=digital, extra=extra)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.session = Session(deck, self.folder, self.folder / f"{name}.ngspice.log")
        self.supply = self.vdd
        self.ramp = True
        self.pins = {pin: 0.0 for pin in PINS}
        self.vctrl = 0.9
        self.diodes = DIODES
        self.reference = True
        self.tone = False
        self.op_method = None
        self.op_setting = OPTRAN_DEFAULT

    # ---- Settings ----------------------------------------------------------------

    def set_conditions(self, temp, vdd, ramp=True):
        """Temperature and supply; with ramp, every transient starts cold."""
        self.supply = vdd
        self.temp = temp
        self.ramp = ramp
        self.session.send(self.condition_lines())

    def condition_lines(self):
        start = 0 if self.ramp else self.supply
        return [f"option temp={self.temp}", f"alter @vsup[pwl] = [ 0 {start} 1e-4 {self.supply} ]",
                f"alter @iiref[pwl] = [ 0 {2e-8 if not self.ramp else 0} 1e-4 2e-8 ]"]

    def set_pins(self, **levels):
        self.pins.update(levels)
        self.session.send([f"alter v{pin} dc = {levels[pin] * self.supply}" for pin in levels])

    def set_code(self, code, test_mode):
        bits = {f"{'code' if test_mode else 'trim'}{k}": (code >> k) & 1 for k in range(4)}
        self.set_pins(test_en=1 if test_mode else 0, **bits)

    def set_vctrl(self, volts):
        self.vctrl = volts
        self.session.send([f"alter vctl dc = {volts}"])

    def set_reference(self, on):
        """Run or hold the reference clock; held, the detector stays idle."""
        self.reference = on
        self.session.send(self.reference_lines())

    def reference_lines(self):
        high = self.supply if self.reference else 0.0
        return [f"alter @vref[pulse] = [ 0 {high} {TREF / 2} 1e-6 1e-6 {TREF / 2 - 1e-6} {TREF} ]"]

    def set_tone(self, on):
        self.tone = on
        self.session.send(self.tone_lines())

    def tone_lines(self):
        peak = 0.25e-3 if self.tone else 0.0
        return [f"alter @vtone[sin] = [ 0 {peak} {FREF} {TREF / 2} 0 0 ]"]

    def restart(self):
        """Reset the session and apply every setting again.

        ngspice starts an operating point from the last solution it holds, so
        after a transient at other conditions it can land on another state of
        the bias. A reset clears that, and keeps the die's mismatch draw.
        """
        lines = ["reset"] + self.condition_lines() + self.reference_lines() + self.tone_lines()
        lines += [f"alter v{pin} dc = {level * self.supply}" for pin, level in self.pins.items()]
        lines += [f"alter vctl dc = {self.vctrl}", "delete all"]
        self.session.send(lines)

    def expected_ratio(self):
        """ibf/ibr that the pins ask for: (72 + code)/80, half a unit less in test mode."""
        if self.pins["test_en"]:
            code = sum(int(self.pins[f"code{k}"]) << k for k in range(4))
            return (72 + code - 0.5) / 80
        code = sum(int(self.pins[f"trim{k}"]) << k for k in range(4))
        return (72 + code) / 80

    # ---- Transient with stops --------------------------------------------------------

    def start(self, stop, length):
        """Start a transient that runs to `stop` and can be resumed to `length`.

        It starts from the operating point at t = 0, which is all zero while the
        supply ramps (see set_conditions).
        """
        self.session.send(["delete all", "save v(vco) v(xdut.rbp_p) v(xdut.rbp_n) v(lead) v(refbuf)",
                           f"stop when time > {stop}",
                           f"tran 0.5u {length} 0 2u"])
        self.now = stop

    def resume(self, stop):
        self.session.send(["delete all", f"stop when time > {stop}", "resume"])
        self.now = stop

    def record(self, name, vectors):
        table = self.session.table(name, vectors)
        return table[:, 0], [table[:, 2 * k + 1] for k in range(len(vectors))]

    def oscillation(self, start, stop):
        """Replica amplitude (peak, differential) and VCO frequency over a window."""
        time, (vco, rbp_p, rbp_n) = self.record("oscillation", ["v(vco)", "v(xdut.rbp_p)", "v(xdut.rbp_n)"])
        peak = measure.amplitude(time, rbp_p - rbp_n, start, stop)
        if peak < AMPLITUDE_MIN:
            raise measure.MeasureError(
                f"replica amplitude {peak * 1e3:.1f} mV peak below {AMPLITUDE_MIN * 1e3:.0f} mV "
                f"at {stop * 1e3:.2f} ms, so no frequency is read")
        # zero crossings of the replica's sine, finer than the clock's slow edges
        window = time >= start
        edges = measure.rising_edges(time[window], (rbp_p - rbp_n)[window], 0.0)
        return peak, measure.frequency(edges, len(edges) - 1)

    def find_vctrl(self, guess, step=0.1, limit=10):
        """vctrl at which the replica oscillates at the reference, by secant steps.

        The oscillator is started once from a supply ramp, as the silicon starts
        it; each later step changes vctrl and resumes the same transient.
        """
        length = REPLICA_START + (limit + 1) * (SETTLE + READ)
        self.set_vctrl(guess)
        self.start(REPLICA_START, length)
        points = []
        volts = guess
        for _ in range(limit):
            peak, freq = self.oscillation(self.now - READ, self.now)
            points.append((volts, freq, peak))
            if abs(freq / FREF - 1) < TARGET_BAND:
                return volts, freq, peak, points
            volts = min(max(next_vctrl(points, step), 0.0), self.supply)
            self.set_vctrl(volts)
            self.resume(self.now + SETTLE + READ)
        raise measure.MeasureError(f"no vctrl found for {FREF:.0f} Hz in {limit} steps: {points}")

    def tune(self):
        """The tuned lock: code 8 in normal mode, the reference held so the
        detector rests, and vctrl found for the replica at 8 kHz from 0.9 V."""
        self.set_code(8, test_mode=False)
        self.set_reference(False)
        return self.find_vctrl(0.9)

    # ---- Small-signal and operating point ---------------------------------------------

    def operating_point(self):
        """A DC state that the small-signal analyses can trust.

        Each search starts from a reset session, and the state it finds is read
        back: the filter's common modes against their reference and the trim
        mirror's ratio against the code. The first state that passes is kept,
        and the optran setting that found it stays in force for the analysis
        that follows, until restore_operating_point. When none passes, the
        error names every cause.
        """
        causes = []
        for name, setting in OP_SEARCHES:
            self.restart()
            try:
                self.session.send([setting])
                method = measure.operating_point_method(self.session.send(["op"]))
                if method == "transient" and setting == OPTRAN_DEFAULT:
                    raise measure.MeasureError("gmin and source stepping failed")
                self.check_state()
            except (measure.MeasureError, SimulationError) as error:
                causes.append(f"{name}: {error}")
                continue
            self.op_method = method if setting == OPTRAN_DEFAULT else f"{method} after a {name}"
            self.op_setting = setting
            return self.op_method
        self.restore_operating_point()
        raise measure.MeasureError("no checked operating point; " + "; ".join(causes))

    def check_state(self):
        levels = self.values([node for pair in FILTER_NODES.values() for node in pair] + ["v(xdut.fvcm)"])
        reference = levels.pop()
        pairs = {f"filter {name} node": (levels[2 * k], levels[2 * k + 1]) for k, name in enumerate(FILTER_NODES)}
        measure.check_common_mode(pairs, reference, COMMON_MODE_BAND)
        ibf, ibr = self.values(self.diodes[0] + self.diodes[1])
        measure.check_ratio("trim mirror ratio ibf/ibr", ibf, ibr, self.expected_ratio(), RATIO_BAND)

    def restore_operating_point(self):
        self.session.send([OPTRAN_DEFAULT])

    def values(self, names):
        """Node voltages or device quantities of the last operating point."""
        values = []
        for name in names:
            text = self.session.send([f"print {name}"])
            found = [line for line in text.splitlines() if "=" in line]
            if not found:
                raise SimulationError(f"no value for {name}")
            values.append(float(found[-1].split("=")[1]))
        return values

    def filter_ac(self):
        """f0, gain at f0 and Q of the filter from an AC sweep (source to outputs)."""
        ramp = self.ramp
        self.set_conditions(self.temp, self.supply, ramp=False)
        self.operating_point()
        text = self.session.send(["ac dec 400 2k 32k"])
        self.restore_operating_point()
        # the AC repeats the search under the same setting; a short transient
        # there would mean it left the checked state
        if self.op_setting == OPTRAN_DEFAULT and measure.operating_point_method(text) == "transient":
            raise measure.MeasureError("the AC analysis fell back to a transient operating point")
        table = self.session.table("filter_ac", ["v(outp)-v(outn)"], columns_each=3)
        self.set_conditions(self.temp, self.supply, ramp=ramp)
        freq = table[:, 0]
        return measure.bandpass(freq, table[:, 1] + 1j * table[:, 2])

    def currents(self, devices):
        """Drain currents of kit devices at a checked operating point."""
        self.operating_point()
        self.restore_operating_point()
        return self.values(devices)

    def trim_ratio(self):
        """ibf/ibr from the operating point: the currents of the tail diodes
        that take ibf and ibr in the filter and the replica."""
        ramp = self.ramp
        self.set_conditions(self.temp, self.supply, ramp=False)
        currents = self.currents(self.diodes[0] + self.diodes[1])
        ibf, ibr = sum(currents[:DIODE_UNITS]), sum(currents[DIODE_UNITS:])
        self.set_conditions(self.temp, self.supply, ramp=ramp)
        if ibr == 0:
            raise SimulationError("no current in the replica's bias diode")
        return ibf / ibr

    def close(self):
        self.session.close()
