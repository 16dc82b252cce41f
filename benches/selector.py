import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.selector_reference import SIGN_BITS, Outputs, SelectorChecker, SelectorReference, ones  # noqa: E402

BUILD = ROOT / "build" / "selector"
SIMULATION = BUILD / "selector.vvp"
SEED = 7
RESET_CYCLES = 10
RANDOM_CYCLES = 4000
RESET_REPEATS = 4
DEPTH = 1 << 16

TESTBENCH = """module selector_tb;

    logic        clks = 1'b0;
    logic        rst;
    logic [15:0] t;
    logic [15:0] sel;
    logic        wlev;
    logic        wcar;
    logic [4:0]  code;
    logic        chop;
    logic        chop_next;
    logic [16:0] stimulus [0:DEPTH-1];
    string       stimulus_path;
    string       response_path;
    int          cycles;
    int          response;

    selector dut (.clks, .rst, .t, .sel, .wlev, .wcar, .code, .chop, .chop_next);

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path)
            || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "needs +stimulus, +response and +cycles");
        $readmemh(stimulus_path, stimulus, 0, cycles - 1);
        response = $fopen(response_path, "w");
        for (int n = 0; n < cycles; n++) begin
            {rst, t} = stimulus[n];
            #5 clks = 1'b1;
            #5 clks = 1'b0;
            $fwrite(response, "%b %b %b %b %b %b\\n", sel, wlev, wcar, code, chop, chop_next);
        end
        $fclose(response);
        $finish;
    end

endmodule
""".replace("DEPTH", str(DEPTH))


def thermometer(count):
    return (1 << count) - 1


class Stimulus:
    """Codes for the logic, steered by its own copy of the reference."""

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.model = SelectorReference()
        self.vectors = []

    def apply(self, t, rst=0):
        """Drive the comparators as the chopped quantizer does, inverted while the sign is set."""
        q = t ^ 0xffff * self.model.chop
        self.vectors.append((rst, q))
        self.model.step(q, rst)

    def level(self, v):
        self.apply(thermometer(v + 8))

    def steer(self, accumulator):
        self.level((accumulator - self.model.accumulator + 8) % 16 - 8)


def stimulus(seed):
    source = Stimulus(seed)
    draw = source.random

    # power-up reset
    for _ in range(RESET_CYCLES):
        source.apply(draw.getrandbits(16), rst=1)

    # full-scale runs
    for v in [8] * 20 + [-8] * 20 + [8, -8] * 10:
        source.level(v)

    # every step from every state
    for accumulator in range(16):
        for v in range(-8, 9):
            source.steer(accumulator)
            source.level(v)

    # carries both ways and msb crossings without a carry
    for _ in range(4):
        source.steer(8)
        source.level(8)
        source.steer(7)
        source.level(-8)
        source.steer(4)
        source.level(4)
        source.level(-4)
        source.steer(11)
        source.level(-4)
        source.level(4)

    # single bubbles
    for count in range(17):
        for bit in range(16):
            source.steer(draw.randrange(16))
            source.apply(thermometer(count) ^ (1 << bit))

    # random codes, some bubbled
    for _ in range(RANDOM_CYCLES):
        t = thermometer(draw.randrange(17))
        if draw.random() < 0.1:
            t ^= 1 << draw.randrange(16)
        source.apply(t)

    # reset while the sign is set, and the first decisions after it
    for _ in range(RESET_REPEATS):
        while not source.model.chop:
            source.level(draw.randrange(-8, 9))
        for _ in range(3):
            source.apply(draw.getrandbits(16), rst=1)
        for _ in range(SIGN_BITS + 2):
            source.level(draw.randrange(-8, 9))

    return source.vectors


def read_response(line):
    """One cycle of outputs in binary, and the count of its unknown bits."""
    words = line.split()
    if [len(word) for word in words] != [16, 1, 1, 5, 1, 1] or set("".join(words)) - set("01xXzZ"):
        raise ValueError(f"garbled response line {line!r}")
    unknown = sum(letter in "xXzZ" for word in words for letter in word)
    if unknown:
        return None, unknown
    sel, wlev, wcar, code, chop, chop_next = (int(word, 2) for word in words)
    return Outputs(sel, wlev, wcar, code, chop, chop_next), 0


def check(vectors, responses):
    failures, notes = 0, []
    model, checker = SelectorReference(), SelectorChecker()

    def fail(cycle, what):
        nonlocal failures
        failures += 1
        if len(notes) < 20:
            notes.append(f"cycle {cycle}: {what}")

    for cycle, ((rst, t), outputs) in enumerate(zip(vectors, responses)):
        step = model.step(t, rst)
        if outputs is None:
            fail(cycle, "unknown output")
            continue

        # reset clears every output
        if rst:
            if outputs != Outputs(0, 0, 0, 0, step.outputs.chop, step.outputs.chop_next):
                fail(cycle, f"not cleared by reset: {outputs}")
            checker = SelectorChecker()
            continue

        # against the reference
        for name in ("sel", "wlev", "wcar", "code", "chop", "chop_next"):
            if getattr(outputs, name) != getattr(step.outputs, name):
                fail(cycle, f"{name} {getattr(outputs, name):#x}, reference {getattr(step.outputs, name):#x}")
        if ones(outputs.sel) != step.accumulator:
            fail(cycle, f"{ones(outputs.sel)} units selected, accumulator {step.accumulator}")

        # rules of the array
        for rule in checker.check(outputs):
            fail(cycle, rule)

    return failures, notes


def run(folder):
    result = subprocess.run(["make", "-s", "-C", str(ROOT), str(SIMULATION.relative_to(ROOT))], capture_output=True, text=True)
    if result.returncode:
        sys.exit(f"build of the selector simulation failed:\n{result.stdout}{result.stderr}")

    vectors = stimulus(SEED)
    if len(vectors) > DEPTH:
        sys.exit(f"{len(vectors)} cycles exceed the testbench depth of {DEPTH}")
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_path, response_path = folder / "selector_stimulus.hex", folder / "selector_response.txt"
    stimulus_path.write_text("".join(f"{rst << 16 | t:05x}\n" for rst, t in vectors))
    response_path.unlink(missing_ok=True)

    result = subprocess.run(
        ["vvp", "-n", str(SIMULATION), f"+stimulus={stimulus_path}", f"+response={response_path}", f"+cycles={len(vectors)}"],
        capture_output=True, text=True,
    )
    if result.returncode or not response_path.exists():
        sys.exit(f"selector simulation failed:\n{result.stdout}{result.stderr}")
    lines = response_path.read_text().splitlines()
    if len(lines) != len(vectors):
        sys.exit(f"selector simulation gave {len(lines)} cycles of {len(vectors)}")

    responses, unknowns = zip(*(read_response(line) for line in lines))
    failures, notes = check(vectors, responses)
    for note in notes:
        print(note, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cycles = {len(vectors)}")
    print(f"reset_unknowns = {sum(unknowns)}")


def main():
    if sys.argv[1:2] == ["--testbench"] and len(sys.argv) == 3:
        Path(sys.argv[2]).write_text(TESTBENCH)
        return
    run(Path(os.environ.get("SIGNOFF_DIR", BUILD)))


if __name__ == "__main__":
    main()
