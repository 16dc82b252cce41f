import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.bisect import TripSearch  # noqa: E402
from measure.ngspice import Session, SessionError  # noqa: E402

PERIOD = 1 / 70.4e6
LSB = 0.0375
THRESHOLDS = {"centre": 0.5 * LSB, "outer": 7.5 * LSB}
WINDOW = 0.05
RESOLUTION = 0.1e-3
OVERDRIVE = 1e-3
LAT_RISE = 1e-9
READ_DELAY = 0.2e-9
INPUT_DELAY = 0.3e-9

# 200 ps gave the same trip points as 20 ps and delays within 3 ps, in half the time
MAX_STEP = 200e-12

DECK = """comparator offset, delay and power
.include {header}
.include {netlist}
.param period={period}
* one ss_cold mismatch sample stopped with a timestep too small on vdd once the ladder had its end drivers;
* 1 Tohm from every node lets it run and moves no trip point that the testbench resolves
.option rshunt=1e12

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
VCM vcm_source 0 0.55
RCM vcm_source vcm 1
XLADDER vrefp vrefn vcm 0 tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd 0 ladder

* latch clock, high for the evaluate half period
VLAT lat_source 0 pulse(0 {{vdd}} {lat_rise} 50p 50p {{period/2-50p}} {{period}})
RLAT lat_source lat 50

{inputs}
XCENTRE inp_centre inn_centre tp0 tn0 lat vdd_centre q_centre vbpre vdd_centre 0 comparator
XOUTER inp_outer inn_outer tp7 tn7 lat vdd_outer q_outer vbpre vdd_outer 0 comparator
CQCENTRE q_centre 0 5f
CQOUTER q_outer 0 5f

.save v(lat) v(q_centre) v(q_outer) i(vcentre) i(vouter)

.control
set num_threads=1
.endc
.end
"""

# each side is a pulse source, altered between cycles to ramp from the old input to the next
INPUT = """* {name} input, differential around 0.55 V
VINP{tag} inp_{name}_source 0 pulse({positive} {positive} 1 100p 100p 1 2)
RINP{tag} inp_{name}_source inp_{name} 100
VINN{tag} inn_{name}_source 0 pulse({negative} {negative} 1 100p 100p 1 2)
RINN{tag} inn_{name}_source inn_{name} 100
"""



class SimulationError(RuntimeError):
    pass


def lat_rise(cycle):
    return LAT_RISE + cycle * PERIOD


def sides(value):
    return 0.55 + value / 2, 0.55 - value / 2


class Bench:
    """Both comparators in one transient, one decision each per latch cycle.

    The transient stops just after lat falls, while the set-reset latch holds q, the next
    inputs are set with alter and it resumes, so the operating point is solved once a sample.
    """

    def __init__(self, session, vdd, first, cycles):
        self.session = session
        self.vdd = vdd
        self.cycles = cycles
        self.cycle = 0
        self.now = 0.0
        self.inputs = dict(first)

    def read_time(self, cycle):
        return lat_rise(cycle) + PERIOD / 2 + READ_DELAY

    def decide(self):
        stop = self.read_time(self.cycle)
        lines = ["stop when time > %.12g" % stop]
        if self.cycle == 0:
            lines.append("tran %g %.6g 0 %g" % (MAX_STEP, self.read_time(self.cycles - 1) + READ_DELAY, MAX_STEP))
        else:
            lines.append("resume")
        lines += ["let now = time[length(time) - 1]", "echo now = $&now"]
        for name in self.inputs:
            lines.append("let decision_%s = v(q_%s)[length(v(q_%s)) - 1]" % (name, name, name))
            lines.append("echo decision_%s = $&decision_%s" % (name, name))
        lines.append("delete all")
        figures = self.session.command(lines)

        # the stop lands on its breakpoint or up to one step late, and the next input still needs
        # the reset phase to settle
        self.now = figures.get("now", 0.0)
        if not stop - 1e-12 <= self.now < stop + 0.5e-9:
            raise SimulationError("transient stopped at %g s, not after %g s" % (self.now, stop))
        decisions = {}
        for name in self.inputs:
            key = "decision_%s" % name
            if key not in figures:
                raise SimulationError("no decision for the %s comparator in cycle %d" % (name, self.cycle))
            decisions[name] = figures[key] > self.vdd / 2
        self.cycle += 1
        return decisions

    def set_inputs(self, inputs):
        lines = []
        for name, value in inputs.items():
            for side, old, new in zip("pn", sides(self.inputs[name]), sides(value)):
                lines.append("alter @vin%s%s[pulse] = [ %.9g %.9g %.6g 100p 100p 1 2 ]"
                             % (side, name, old, new, self.now + INPUT_DELAY))
        self.session.command(lines)
        self.inputs.update(inputs)

    def finish(self):
        self.session.command(["resume"])


def edge_delays(session, edges, vdd):
    """Delay from lat rising to q crossing half supply, for each (cycle, comparator, edge)."""
    lines = []
    for index, (cycle, name, edge) in enumerate(edges):
        lines.append("meas tran delay_%d trig v(lat) val=%g rise=%d targ v(q_%s) val=%g td=%g %s=1"
                     % (index, vdd / 2, cycle + 1, name, vdd / 2, lat_rise(cycle) - 0.1e-9, edge))
    figures = session.command(lines)
    delays = []
    for index, (cycle, name, edge) in enumerate(edges):
        delay = figures.get("delay_%d" % index)
        if delay is None or not 0 < delay < PERIOD / 2:
            raise SimulationError("no %s delay for the %s comparator in cycle %d" % (edge, name, cycle))
        delays.append(delay)
    return delays


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    searches = {name: TripSearch(-WINDOW, WINDOW, RESOLUTION) for name in THRESHOLDS}
    length = searches["centre"].length

    # after the search, a large input for the power, then each edge at 1 mV and at half an
    # lsb of overdrive, every edge coming after the opposite decision
    steps = [(-WINDOW, False), (OVERDRIVE, True), (-OVERDRIVE, False), (LSB / 2, True), (-LSB / 2, False)]

    first = {name: THRESHOLDS[name] + search.next_input() for name, search in searches.items()}
    inputs = "\n".join(INPUT.format(name=name, tag=name.upper(), positive=sides(value)[0],
                                    negative=sides(value)[1]) for name, value in first.items())
    deck = folder / "comparator.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                period=PERIOD, lat_rise=LAT_RISE, inputs=inputs))
    session = Session(deck, folder, "comparator.log")
    bench = Bench(session, vdd, first, 1 + length + len(steps))

    # the first decision after the operating point starts from a charged latch tail, which moves
    # the trip point by up to 0.3 mV, so one cycle is decided and dropped before the search
    bench.decide()

    # offsets
    for _ in range(length):
        decisions = bench.decide()
        following = {}
        for name, search in searches.items():
            search.record(decisions[name])
            value = search.next_input()
            if value is not None:
                following[name] = THRESHOLDS[name] + value
        if following:
            bench.set_inputs(following)
    trips = {name: search.trip for name, search in searches.items()}
    print("offset_mv = %.4f" % (1e3 * trips["centre"]))
    print("offset_outer_mv = %.4f" % (1e3 * trips["outer"]))

    # decision time and supply power
    edges = {OVERDRIVE: [], LSB / 2: []}
    power_cycle = bench.cycle
    for step, (overdrive, expected) in enumerate(steps):
        bench.set_inputs({name: THRESHOLDS[name] + trip + overdrive for name, trip in trips.items()})
        cycle = bench.cycle
        decisions = bench.decide()
        for name, decision in decisions.items():
            if decision != expected:
                raise SimulationError("the %s comparator decided %s at %g V of overdrive"
                                      % (name, decision, overdrive))
            if step > 0:
                edges[abs(overdrive)].append((cycle, name, "rise" if expected else "fall"))
    bench.finish()

    delay = max(edge_delays(session, edges[OVERDRIVE], vdd))
    delay_half_lsb = max(edge_delays(session, edges[LSB / 2], vdd))
    figures = session.command(["meas tran current_%s avg i(v%s) from=%g to=%g"
                               % (name, name, lat_rise(power_cycle), lat_rise(power_cycle + 1))
                               for name in THRESHOLDS])
    session.close()
    print("delay_ns = %.4f" % (1e9 * delay))
    print("delay_half_lsb_ns = %.4f" % (1e9 * delay_half_lsb))
    print("power_uw = %.3f" % (1e6 * vdd * figures["current_centre"]))
    print("power_outer_uw = %.3f" % (1e6 * vdd * figures["current_outer"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SessionError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print("comparator bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
