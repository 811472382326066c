"""Expected trim codes and the planned output sequence of the SAR logic's runs."""
import re

from measure import MeasureError

CODES = 64
MID_CODE = 32
RESET_EDGES = 2          # en and bias_ok synchroniser
SETTLE_EDGES = 8
TRIAL_EDGES = 12         # six trials of two cycles
DONE_EDGE = RESET_EDGES + SETTLE_EDGES + TRIAL_EDGES + 1
SWITCH_TIME = 0.1e-6     # an output must settle this soon after its clock edge
OUTPUTS = ("done", "tie", "cmp_en", "d0", "d1", "d2", "d3", "d4", "d5")


def read_levels(log):
    """The 64 tie levels (VOUT - VCM in volts, code order) that the DC deck echoed."""
    found = dict(re.findall(r"^level_(\d+) = (\S+)$", log, re.M))
    levels = []
    for code in range(CODES):
        if str(code) not in found:
            raise MeasureError(f"no tie level for code {code}")
        try:
            levels.append(float(found[str(code)]))
        except ValueError:
            raise MeasureError(f"tie level of code {code} reads {found[str(code)]!r}") from None
    return levels


def expected_code(levels, threshold=0.0):
    """The largest code whose tie output is still above VCM plus the comparator's offset, or 0."""
    if len(levels) != CODES:
        raise MeasureError(f"{len(levels)} tie levels, expected {CODES}")
    above = [code for code, level in enumerate(levels) if level > threshold]
    return max(above) if above else 0


def boundaries(levels):
    """vos_sum at which each code 1 to 63 sits exactly at VCM, so the result steps from code - 1."""
    return {code: -levels[code] for code in range(1, CODES)}


def rising_edges(time, values, level):
    edges = []
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


class Run:
    """One transient's clock edges and logic outputs, read against half the supply."""

    def __init__(self, table, vdd):
        self.time = self._column(table, "time")
        self.half = 0.5 * vdd
        self.edges = rising_edges(self.time, self._column(table, "clk"), self.half)
        self.outputs = {name: self._column(table, name) for name in OUTPUTS}

    @staticmethod
    def _column(table, name):
        for key in table:
            if key.lower() in (name, f"v({name})"):
                return table[key]
        raise MeasureError(f"no column {name}")

    def state(self, t):
        """{name: 0 or 1, code: n} at time t."""
        if not self.time[0] <= t <= self.time[-1]:
            raise MeasureError(f"{t * 1e6:.3f} us is outside the run")
        index = next(i for i, sample in enumerate(self.time) if sample >= t)
        bits = {name: int(values[index] > self.half) for name, values in self.outputs.items()}
        bits["code"] = sum(bits[f"d{bit}"] << bit for bit in range(6))
        return bits

    def codes_between(self, start, end):
        """Every code that the outputs show between two times."""
        codes = set()
        for index, t in enumerate(self.time):
            if start <= t <= end:
                codes.add(sum(int(self.outputs[f"d{bit}"][index] > self.half) << bit for bit in range(6)))
        return codes

    def first_rise(self, name, after):
        edges = [t for t in rising_edges(self.time, self.outputs[name], self.half) if t > after]
        return edges[0] if edges else None


IDLE = {"tie": 0, "cmp_en": 0, "done": 0, "code": MID_CODE}


def trial_code(code, number):
    """The code on the lines after rising edge `number` of a trial, for a search that ends at
    `code`: the bits decided so far and the bit under trial. Each trial spans two edges, and the
    decision of the last one lands on edge 22."""
    if not RESET_EDGES + SETTLE_EDGES < number < DONE_EDGE:
        raise MeasureError(f"edge {number} is not in a trial")
    decided = (number - RESET_EDGES - SETTLE_EDGES) // 2
    kept = code >> (6 - decided) << (6 - decided)
    return kept | (1 << (5 - decided)) if decided < 6 else kept


def _compare(state, wanted, t, problems):
    for name, value in wanted.items():
        if state[name] != value:
            problems.append(f"{name} = {state[name]} at {t * 1e6:.2f} us, expected {value}")


def check_search(run, release, end, code):
    """Problems with one search released at `release` and watched until `end`, or []."""
    edges = [t for t in run.edges if release < t < end]
    if len(edges) < DONE_EDGE + 1:
        return [f"only {len(edges)} clock edges between {release * 1e6:.2f} and {end * 1e6:.2f} us"]
    problems = []
    for number, edge in enumerate(edges, start=1):
        probe = edge + SWITCH_TIME
        if number <= RESET_EDGES:
            wanted = IDLE
        elif number <= RESET_EDGES + SETTLE_EDGES:
            wanted = {"tie": 1, "cmp_en": 1, "done": 0, "code": MID_CODE}
        elif number < DONE_EDGE:
            wanted = {"tie": 1, "cmp_en": 1, "done": 0, "code": trial_code(code, number)}
        else:
            wanted = {"tie": 0, "cmp_en": 0, "done": 1, "code": code}
        _compare(run.state(probe), wanted, probe, problems)
    done_at = run.first_rise("done", release)
    if done_at is None:
        problems.append("done never rises")
    else:
        cycles = sum(1 for t in edges if t < done_at)
        if cycles != DONE_EDGE:
            problems.append(f"done rises after {cycles} clock edges, expected {DONE_EDGE}")
        held = run.codes_between(done_at + SWITCH_TIME, end)
        if held != {code}:
            problems.append(f"code after done shows {sorted(held)}, expected {code} held")
    return problems


def check_idle(run, start, end):
    """Problems with the reset state held between `start` and `end`, probed on each clock edge."""
    probes = [t + SWITCH_TIME for t in run.edges if start < t and t + SWITCH_TIME < end]
    if not probes:
        return [f"no clock edge between {start * 1e6:.2f} and {end * 1e6:.2f} us"]
    problems = []
    for probe in probes:
        _compare(run.state(probe), IDLE, probe, problems)
    return problems
