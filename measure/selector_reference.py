from dataclasses import dataclass

UNITS = 16
HALF = 8
SIGN_BITS = 15
SIGN_SEED = 1


@dataclass(frozen=True)
class Outputs:
    sel: int
    wlev: int
    wcar: int
    code: int
    chop: int = 0
    chop_next: int = 0


@dataclass(frozen=True)
class Step:
    outputs: Outputs
    accumulator: int
    carry: int


def _word(value, bits, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << bits:
        raise ValueError(f"{name} must be an integer of {bits} bits, got {value!r}")
    return value


def corrected_level(t):
    """Majority of each comparator and its two neighbours, with a one below unit 0 and a zero above unit 15."""
    bits = [1] + [(_word(t, UNITS, "t") >> i) & 1 for i in range(UNITS)] + [0]
    return sum(1 << i for i in range(UNITS) if bits[i] + bits[i + 1] + bits[i + 2] >= 2)


def next_sign(sign):
    """One step of the chop sequence, x^15 + x^14 + 1, shifted towards the top bit."""
    feedback = (sign >> 14 ^ sign >> 13) & 1
    return (sign << 1 | feedback) & ((1 << SIGN_BITS) - 1)


def chop_bit(sign):
    return sign >> (SIGN_BITS - 1) & 1


def next_chop_bit(sign):
    """The sign of the decision after next, which the register holds one place below chop."""
    return sign >> (SIGN_BITS - 2) & 1


def ones(word):
    return bin(word).count("1")


def half_units(sel, parity):
    return [(sel >> (2 * u + parity)) & 1 for u in range(HALF)]


class SelectorReference:
    """Cycle model of the selector: outputs after the rising edge of clks that samples t and rst."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.accumulator = 0
        self.pointers = [0, 0]
        self.sign = SIGN_SEED
        self.outputs = Outputs(0, 0, 0, 0, chop_bit(self.sign), next_chop_bit(self.sign))

    @property
    def chop(self):
        """The sign in effect for the decision that the next edge samples."""
        return chop_bit(self.sign)

    def step(self, t, rst=0):
        _word(rst, 1, "rst")
        code = ones(corrected_level(_word(t, UNITS, "t") ^ ((1 << UNITS) - 1) * self.chop))
        if rst:
            self.reset()
            return Step(self.outputs, 0, 0)

        total = self.accumulator + code - HALF
        carry = 1 if total >= UNITS else -1 if total < 0 else 0
        self.accumulator = total - UNITS * carry

        # even units take the odd unit out
        counts = [(self.accumulator + 1) // 2, self.accumulator // 2]
        sel = 0
        for parity in (0, 1):
            for offset in range(counts[parity]):
                sel |= 1 << (2 * ((self.pointers[parity] + offset) % HALF) + parity)
            self.pointers[parity] = (self.pointers[parity] + counts[parity]) % HALF

        self.sign = next_sign(self.sign)
        self.outputs = Outputs(sel, int(self.accumulator >= HALF), int(carry != 0), code, self.chop,
                               next_chop_bit(self.sign))
        return Step(self.outputs, self.accumulator, carry)


class SelectorChecker:
    """Checks a sequence of outputs by the rules of the array alone, without a model of the logic."""

    def __init__(self):
        self.previous = Outputs(0, 0, 0, 0)
        self.pointers = [0, 0]
        self.signs = []

    def check(self, outputs):
        """Failed rules of one cycle after reset, as a list of short names."""
        for name, bits in (("sel", UNITS), ("wlev", 1), ("wcar", 1), ("code", 5), ("chop", 1), ("chop_next", 1)):
            _word(getattr(outputs, name), bits, name)
        if outputs.code > UNITS:
            raise ValueError(f"code {outputs.code} is above {UNITS}")

        failed = []
        level = ones(outputs.sel)
        before = ones(self.previous.sel)
        change = level - before
        wrap = outputs.code - HALF - change

        # wrap capacitor
        carry = (1 if self.previous.wlev else -1) if outputs.wcar else 0
        if change + UNITS * carry != outputs.code - HALF:
            failed.append("charge")
        if wrap not in (-UNITS, 0, UNITS) or outputs.wcar != int(wrap != 0):
            failed.append("wcar")
        if wrap > 0 and before < HALF or wrap < 0 and before >= HALF:
            failed.append("carry sign")
        if outputs.wlev != int(level >= HALF):
            failed.append("wlev")

        # rotation in each half
        counts = [(level + 1) // 2, level // 2]
        for parity in (0, 1):
            units = half_units(outputs.sel, parity)
            run = [(self.pointers[parity] + offset) % HALF for offset in range(counts[parity])]
            if sum(units) != counts[parity] or any(not units[u] for u in run):
                failed.append("rotation even" if parity == 0 else "rotation odd")
            self.pointers[parity] = (self.pointers[parity] + sum(units)) % HALF

        # the sign announced a cycle ahead
        if self.previous.chop_next != outputs.chop:
            failed.append("chop next")

        # chop sign, s[n + 15] = s[n] xor s[n + 1], and never stuck
        self.signs = (self.signs + [outputs.chop])[-(SIGN_BITS + 1):]
        if len(self.signs) > SIGN_BITS and self.signs[-1] != self.signs[0] ^ self.signs[1]:
            failed.append("chop sequence")
        if len(self.signs) > SIGN_BITS and len(set(self.signs)) == 1:
            failed.append("chop stuck")

        self.previous = outputs
        return failed
