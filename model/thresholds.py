import math
from pathlib import Path

from measure.ngspice import Session, SessionError
from model.spice import BlockError

LSB = 0.0375
COUNT = 16
NOMINAL = [(k - 7.5) * LSB for k in range(COUNT)]

# a threshold further than half an lsb from its nominal is a broken run, not an offset
LIMIT = LSB / 2
FIRST_STEP = 3e-3
SPAN = 0.5e-3
RESOLUTION = 10e-6

# times of the run: reset, then five reads in each state, the second state after the swap
# Four reads left a search 0.026 mV from its end in one of ten mismatch samples at tt.
RESET = 3e-9
SETTLE = 10e-9
SWAP = 72e-9
READS = {0: [25e-9, 35e-9, 45e-9, 55e-9, 65e-9], 1: [95e-9, 105e-9, 115e-9, 125e-9, 135e-9]}
STOP = 136e-9
MAX_STEP = 0.5e-9

# y on the bus during the search, so that the swap moves it
BUS = 2 * LSB


class ThresholdError(RuntimeError):
    pass


def references(k):
    """Ladder taps of comparator k's (refp, refn), as the top level wires them."""
    if k < 8:
        return f"tn{7 - k}", f"tp{7 - k}"
    return f"tp{k - 8}", f"tn{k - 8}"


def deck(header, netlist, vdd, common_mode_v):
    comparators = []
    for k in range(COUNT):
        refp, refn = references(k)
        comparators.append(f"Vap{k} ip{k} cyp 0\nVan{k} cyn in{k} 0\n"
                           f"xcmp{k} ip{k} in{k} {refp} {refn} 0 vdd q{k} vbpre vdd 0 comparator\n"
                           f"Cq{k} q{k} 0 5f")
    outputs = " ".join(f"v(xcmp{k}.outp) v(xcmp{k}.outn)" for k in range(COUNT))
    return f"""* quantizer thresholds in both chop states
.include "{header}"
.include "{netlist}"
.option method=gear reltol=1e-4

* supplies, references and bias
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.1
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 0.25
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 0.55
Rcm vcm_src vcm 5
Cdrefp vrefp 0 9.6p
Cdrefn vrefn 0 9.6p
Cdcm vcm 0 9.6p
Ibias vdd ibias 20u
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias

* reset charges the swap's boost capacitors, then chop steps once
Vrst rst 0 pwl(0 {vdd} {RESET} {vdd} {RESET + 50e-12} 0)
Vchop chop_src 0 pulse(0 {vdd} {SWAP} 80p 80p 1 2)
Rchop chop_src chop 50

* y at OTA2's output common mode
Vyp yp_src 0 {common_mode_v + BUS / 2}
Ryp yp_src yp 250
Vyn yn_src 0 {common_mode_v - BUS / 2}
Ryn yn_src yn 250

xladder vrefp vrefn vcm chop tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd 0 ladder
xswap yp yn cyp cyn chop rst vdd vdd 0 yswap

* comparators in reset, each behind its own input sources
{chr(10).join(comparators)}

.save v(cyp) v(cyn) {outputs}
.control
set num_threads=1
.endc
.end
"""


class Search:
    """The threshold deck in one ngspice session, stopped at each read."""

    def __init__(self, path, folder):
        self.session = Session(path, folder, "thresholds.log")
        self.started = False

    def command(self, lines):
        try:
            return self.session.command(lines)
        except SessionError as error:
            raise ThresholdError(str(error)) from None

    def read(self, at):
        """Bus and preamp outputs at the first time point past at."""
        lines = ["stop when time > %.12g" % at]
        if self.started:
            lines.append("resume")
        else:
            lines.append("tran 0.1n %.12g 0 %g" % (STOP, MAX_STEP))
            self.started = True
        lines += ["let last = length(time) - 1", "let now = time[last]", "echo now = $&now",
                  "let bus = v(cyp)[last] - v(cyn)[last]", "echo bus = $&bus"]
        for k in range(COUNT):
            lines += [f"let out{k} = v(xcmp{k}.outp)[last] - v(xcmp{k}.outn)[last]", f"echo out{k} = $&out{k}"]
        lines.append("delete all")
        figures = self.command(lines)
        names = ["now", "bus"] + [f"out{k}" for k in range(COUNT)]
        missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
        if missing:
            raise ThresholdError("no value for %s at %g s" % (", ".join(missing), at))
        if not at <= figures["now"] < at + 2 * MAX_STEP:
            raise ThresholdError("the run stopped at %g s, not after %g s" % (figures["now"], at))
        return figures["bus"], [figures[f"out{k}"] for k in range(COUNT)]

    def set_inputs(self, offsets):
        lines = []
        for k, offset in enumerate(offsets):
            lines += ["alter vap%d dc = %.9g" % (k, offset / 2), "alter van%d dc = %.9g" % (k, offset / 2)]
        self.command(lines)

    def close(self):
        try:
            self.command(["resume"])
            self.session.close()
        except SessionError as error:
            raise ThresholdError(str(error)) from None


def next_input(points, nominal):
    """Next input of one secant search on (input, preamp output) points, clipped to the window.

    The slope comes from the latest point and the last one at least SPAN away, because two
    points closer than the run's own accuracy give no slope.
    """
    x, output = points[-1]
    if len(points) == 1:
        return x - FIRST_STEP if output > 0 else x + FIRST_STEP
    far = [point for point in points[:-1] if abs(point[0] - x) >= SPAN]
    if not far:
        raise ThresholdError("no two inputs of a search lie %g V apart" % SPAN)
    x0, d0 = far[-1]
    slope = (output - d0) / (x - x0)
    if slope <= 0:
        raise ThresholdError("the preamp output does not rise with its input near %.4g V" % x)
    return min(max(x - output / slope, nominal - LIMIT), nominal + LIMIT)


def search(session, state):
    """Input thresholds (volts at each comparator's pins) in one chop state."""
    sign = 1 if state == 0 else -1
    nominal = [sign * value for value in NOMINAL]
    inputs = list(nominal)
    points = [[] for _ in range(COUNT)]
    bus = None
    for index, at in enumerate(READS[state]):
        if index == 0:
            bus, _ = session.read(at - SETTLE)
            session.set_inputs([x - bus for x in inputs])
        bus, outputs = session.read(at)
        offsets = [x - bus for x in inputs]
        for k in range(COUNT):
            points[k].append((bus + offsets[k], outputs[k]))
        if index < len(READS[state]) - 1:
            inputs = [next_input(points[k], nominal[k]) for k in range(COUNT)]
            session.set_inputs([x - bus for x in inputs])
    thresholds = []
    for k in range(COUNT):
        final = next_input(points[k], nominal[k])
        if abs(final - points[k][-1][0]) > 2 * RESOLUTION:
            raise ThresholdError("comparator %d in chop state %d moved %.3g mV on its last step"
                                 % (k, state, 1e3 * (final - points[k][-1][0])))
        thresholds.append(final)
    return thresholds


def analyse(records):
    """Split the thresholds of both chop states into static errors and chopped offsets.

    records holds (chop, thresholds) pairs in either order, each with sixteen thresholds read
    on y at the comparators' pins, so the state with chop high carries the opposite sign.
    """
    states = {}
    for chop, thresholds in records:
        if chop not in (0, 1) or chop in states:
            raise ValueError("chop states must be 0 and 1, once each")
        values = [float(value) for value in thresholds]
        if len(values) != COUNT or not all(math.isfinite(value) for value in values):
            raise ValueError("each state needs sixteen finite thresholds")
        sign = 1 if chop == 0 else -1
        errors = [sign * value - nominal for value, nominal in zip(values, NOMINAL)]
        worst = max(range(COUNT), key=lambda k: abs(errors[k]))
        if abs(errors[worst]) > LIMIT:
            raise ValueError("comparator %d in chop state %d lies %.1f mV from its threshold; a swapped sign?"
                             % (worst, chop, 1e3 * errors[worst]))
        states[chop] = errors
    if set(states) != {0, 1}:
        raise ValueError("both chop states are needed")

    static = [(low + high) / 2 for low, high in zip(states[0], states[1])]
    offset = [(low - high) / 2 for low, high in zip(states[0], states[1])]

    # the loop absorbs a gain error of the quantizer, so it is fitted and removed
    gain = sum(e * t for e, t in zip(static, NOMINAL)) / sum(t * t for t in NOMINAL)
    residual = [e - gain * t for e, t in zip(static, NOMINAL)]
    rms = math.sqrt(sum(r * r for r in residual) / COUNT)
    return dict(static_v=static, offset_v=offset, static_rms_v=rms, states=[states[0], states[1]])


def measure(header, netlist, folder, vdd, common_mode_v):
    """Static errors and chopped offsets of the sixteen thresholds at one corner and sample.

    The comparators are held in reset and each preamp's differential output, which crosses zero
    at its threshold, is searched in both chop states on y at OTA2's output common mode. The
    latch's own offset (about 1.5 mV sigma, chopped as well), kickback and the settling of the
    taps and the bus after a swap are not in this run.
    """
    if not 0.5 <= common_mode_v <= 0.6:
        raise ValueError("common mode of %g V lies outside OTA2's output range" % common_mode_v)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "thresholds.sp"
    path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), vdd, common_mode_v))
    session = Search(path, folder)
    try:
        records = [(state, search(session, state)) for state in (0, 1)]
    finally:
        if session.session.process.poll() is None:
            try:
                session.close()
            except (ThresholdError, OSError):
                session.session.kill()
                raise
    return analyse(records)


def threshold_parameters(header, netlist, folder, vdd, common_mode):
    found = measure(header, netlist, Path(folder) / "thresholds", vdd, common_mode)
    if len(found["static_v"]) != COUNT or len(found["offset_v"]) != COUNT:
        raise BlockError("thresholds: not sixteen thresholds")
    return {"threshold_static_v": [float(value) for value in found["static_v"]],
            "threshold_offset_v": [float(value) for value in found["offset_v"]]}, found
