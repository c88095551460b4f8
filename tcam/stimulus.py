from dataclasses import dataclass, field

PERIOD = 5e-9
FIRST_EDGE = 2e-9
EDGE = 60e-12
HOLD = 0.2e-9
KEY_SETUP = 0.3e-9
SETUP = 0.7e-9
SOURCE_OHMS = 500
RAMP = 4e-9
RAMP_FROM, RAMP_TO = 0.3, 0.7


@dataclass
class Cycle:
    op: str = "idle"
    key: int = 0
    care: int = 0
    addr: int = 0
    wdata: int = 0
    wcare: int = 0
    note: str = ""


@dataclass
class Pin:
    name: str
    level: int = 0
    points: list = field(default_factory=list)

    def set(self, time, level):
        if level != self.level:
            self.points.append((time, self.level))
            self.points.append((time + EDGE, level))
            self.level = level

    def source(self):
        pairs = [(0.0, 0)] + self.points
        words = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in pairs)
        return f"v{self.name} {self.name}_in 0 pwl({words})\nr{self.name} {self.name}_in {self.name} {SOURCE_OHMS}"


def edge(index):
    return FIRST_EDGE + index * PERIOD


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def pins(cycles, garbage_keys):
    """Inputs change at their stated limits. The operation changes one hold time after the previous edge, as from
    same-clock flip-flops. Key and care change to a random value at that moment and take the search's value only one
    setup time before its edge. Address and data change at clk fall to an already written row with inverted data,
    then take the next cycle's values one setup time ahead."""
    named = {name: Pin(name) for name in ["clk", "search", "write", "read"]}
    for group, count in (("key", 16), ("care", 16), ("addr", 4), ("wdata", 16), ("wcare", 16)):
        for bit in range(count):
            named[f"{group}{bit}"] = Pin(f"{group}{bit}")

    def drive(group, value, count, time):
        for bit, level in enumerate(bits(value, count)):
            named[f"{group}{bit}"].set(time, level)

    written = []
    for index, cycle in enumerate(cycles):
        launch = edge(index - 1) + HOLD if index else 0.5e-9
        for op in ("search", "write", "read"):
            named[op].set(launch, int(cycle.op == op))
        key, care = next(garbage_keys)
        drive("key", key, 16, launch)
        drive("care", care, 16, launch)
        if cycle.op == "search":
            drive("key", cycle.key, 16, edge(index) - KEY_SETUP)
            drive("care", cycle.care, 16, edge(index) - KEY_SETUP)
        drive("addr", cycle.addr, 4, edge(index) - SETUP)
        drive("wdata", cycle.wdata, 16, edge(index) - SETUP)
        drive("wcare", cycle.wcare, 16, edge(index) - SETUP)
        named["clk"].set(edge(index), 1)
        named["clk"].set(edge(index) + PERIOD / 2, 0)
        if cycle.op == "write":
            written.append((cycle.addr, cycle.wdata, cycle.wcare))
        if cycle.op in ("write", "read") and written:
            row, data, care = written[0] if len(written) < 2 else written[-2]
            fall = edge(index) + PERIOD / 2
            drive("addr", row, 4, fall)
            drive("wdata", ~data & 0xFFFF, 16, fall)
            drive("wcare", ~care & 0xFFFF, 16, fall)
    return named
