import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.bisect import trip_point  # noqa: E402

PERIOD = 1 / 70.4e6
LSB = 0.0375
THRESHOLDS = {"centre": 0.5 * LSB, "outer": 7.5 * LSB}
WINDOW = 0.05
RESOLUTION = 0.1e-3
OVERDRIVE = 1e-3
LAT_RISE = 1e-9
STEP_TIME = 9e-9
DECISION_TIME = 3e-9

DECK = """comparator offset, delay and power
.include {header}
.include {netlist}
.param period={period}

* supply and bias
VSUP vdd_source 0 {{vdd}}
RSUP vdd_source vdd 0.5
VCENTRE vdd vdd_centre 0
VOUTER vdd vdd_outer 0
IBIAS vdd ibias 20u
XBIAS ibias vbn vbp vbcn vbcp vbpre vdd 0 bias

* references
VREFP vrefp_source 0 0.85
RREFP vrefp_source vrefp 1
VREFN vrefn_source 0 0.25
RREFN vrefn_source vrefn 1
XLADDER vrefp vrefn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 0 ladder

* latch clock, high for the evaluate half period
VLAT lat_source 0 pulse(0 {{vdd}} {lat_rise} 50p 50p {{period/2-50p}} {{period}})
RLAT lat_source lat 50

{inputs}
XCENTRE inp_centre inn_centre tp0 tn0 lat q_centre vbpre vdd_centre 0 comparator
XOUTER inp_outer inn_outer tp7 tn7 lat q_outer vbpre vdd_outer 0 comparator
CQCENTRE q_centre 0 5f
CQOUTER q_outer 0 5f

.save v(lat) v(q_centre) v(q_outer) i(vcentre) i(vouter)

.control
set num_threads=1
.endc
.end
"""

# the dc source holds the input, the pulse source in series adds a step for the delay runs
INPUT = """* {name} input, differential around 0.55 V
VDCP{tag} inp_{name}_dc 0 dc {positive}
VSTEPP{tag} inp_{name}_step inp_{name}_dc pulse(0 0 {step_time} 100p 100p 1 1)
RINP{tag} inp_{name}_step inp_{name} 100
VDCN{tag} inn_{name}_dc 0 dc {negative}
VSTEPN{tag} inn_{name}_step inn_{name}_dc pulse(0 0 {step_time} 100p 100p 1 1)
RINN{tag} inn_{name}_step inn_{name} 100
"""

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILURE = re.compile(r"(?i)timestep too small|aborted|^error|^meas.*failed|no such vector")
DONE = "@@done"


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, so the models load once for a whole search."""

    def __init__(self, deck, folder):
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(Path(folder) / "comparator.log", "w")
        self.command([])

    def command(self, lines):
        for line in lines + ["echo " + DONE]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        figures = {}
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError("ngspice stopped, see comparator.log")
            self.log.write(text)
            text = text.strip()
            if text == DONE:
                return figures
            if "->" not in text and FAILURE.search(text):
                raise SimulationError("ngspice: " + text)
            match = FIGURE.match(text)
            if match:
                figures[match.group(1)] = float(match.group(2))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait(timeout=60)
        self.log.close()
        if code != 0:
            raise SimulationError("ngspice exited with %d" % code)


def set_input(name, value, step=0.0):
    tag = name.upper()
    common = 0.55
    return [
        "alter @vdcp%s[dc] = %.9g" % (tag, common + value / 2),
        "alter @vdcn%s[dc] = %.9g" % (tag, common - value / 2),
        "alter @vstepp%s[pulse] = [ %.9g 0 %g 100p 100p 1 1 ]" % (tag, step / 2, STEP_TIME),
        "alter @vstepn%s[pulse] = [ %.9g 0 %g 100p 100p 1 1 ]" % (tag, -step / 2, STEP_TIME),
    ]


def decide(session, name, value, vdd):
    end = LAT_RISE + DECISION_TIME
    figures = session.command(set_input(name, value) + [
        "tran 20p %g" % end,
        "let decision = v(q_%s)[length(v(q_%s)) - 1]" % (name, name),
        "echo decision = $&decision",
        "destroy all",
    ])
    if "decision" not in figures:
        raise SimulationError("no decision for the %s comparator at %g V" % (name, value))
    return figures["decision"] > vdd / 2


def delays(session, trips, overdrive, vdd):
    """Worst delay from lat rising to q crossing half supply, both edges, both comparators."""
    worst = 0.0
    for edge, sign in (("rise", 1), ("fall", -1)):
        lines = []
        for name, trip in trips.items():
            lines += set_input(name, THRESHOLDS[name] + trip + sign * overdrive, step=-sign * WINDOW)
        lines.append("tran 20p %g" % (LAT_RISE + PERIOD + 0.45 * PERIOD))
        for name in trips:
            lines.append("meas tran delay_%s trig v(lat) val=%g rise=2 targ v(q_%s) val=%g td=%g %s=1"
                         % (name, vdd / 2, name, vdd / 2, STEP_TIME, edge))
            lines.append("meas tran current_%s avg i(v%s) from=%g to=%g"
                         % (name, name, LAT_RISE, LAT_RISE + PERIOD))
        lines.append("destroy all")
        figures = session.command(lines)
        for name in trips:
            if "delay_%s" % name not in figures:
                raise SimulationError("no %s delay for the %s comparator" % (edge, name))
            worst = max(worst, figures["delay_%s" % name])
    return worst, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs = "\n".join(INPUT.format(name=name, tag=name.upper(), positive=0.55 + THRESHOLDS[name] / 2,
                                    negative=0.55 - THRESHOLDS[name] / 2, step_time=STEP_TIME)
                        for name in THRESHOLDS)
    deck = folder / "comparator.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                period=PERIOD, lat_rise=LAT_RISE, inputs=inputs))
    session = Session(deck, folder)

    # offsets
    trips = {}
    for name, threshold in THRESHOLDS.items():
        trips[name] = trip_point(lambda offset: decide(session, name, threshold + offset, vdd),
                                 -WINDOW, WINDOW, RESOLUTION)
    print("offset_mv = %.4f" % (1e3 * trips["centre"]))
    print("offset_outer_mv = %.4f" % (1e3 * trips["outer"]))

    # decision time and supply power
    delay, figures = delays(session, trips, OVERDRIVE, vdd)
    delay_half_lsb, _ = delays(session, trips, LSB / 2, vdd)
    session.close()
    print("delay_ns = %.4f" % (1e9 * delay))
    print("delay_half_lsb_ns = %.4f" % (1e9 * delay_half_lsb))
    print("power_uw = %.3f" % (1e6 * vdd * figures["current_centre"]))
    print("power_outer_uw = %.3f" % (1e6 * vdd * figures["current_outer"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print("comparator bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
