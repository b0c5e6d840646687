"""Cycle plans of the benches and the PWL sources that play them at the core's pins."""

from dataclasses import dataclass, field, replace

PERIOD = 10e-9
EDGE = 100e-12          # rise and fall of every bench source
SOURCE_OHMS = 200       # output impedance of the driving logic
CLOCK_TO_OUT = 0.3e-9   # sequencer outputs follow its clock edge by this much
FIRST_EDGE = 20e-9      # room for the operating point to settle
SENSE_WINDOW = (0.5e-9, 2.5e-9)   # clock to the amplifiers' decision, ff_hot to ss_cold
SENSE_STEP = 100e-12


@dataclass
class Cycle:
    enable: int = 0
    write: int = 0
    address: int = 0
    data: int = 0
    test: int = 0
    integrate: int = 0
    fire: int = 0
    expect: int = None       # word expected on Q after a read
    note: str = ""


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def checkerboard():
    """Checkerboard written and read, then its inverse."""
    plan = []
    for pattern in (0x5555, 0xAAAA):
        words = [pattern if address % 2 == 0 else pattern ^ 0xFFFF for address in range(16)]
        plan += [Cycle(1, 1, address, words[address], note="write") for address in range(16)]
        plan += [Cycle(1, 0, address, 0, expect=words[address], note="read") for address in range(16)]
    return plan


def access():
    """Reads that toggle every output, from both ends of the decoder."""
    plan = [Cycle(1, 1, 0, 0x5555), Cycle(1, 1, 15, 0xAAAA), Cycle(1, 1, 6, 0xFFFF), Cycle(1, 1, 9, 0x0000)]
    plan += [Cycle(1, 0, 0, expect=0x5555), Cycle(1, 0, 15, expect=0xAAAA), Cycle(1, 0, 6, expect=0xFFFF),
             Cycle(1, 0, 9, expect=0x0000), Cycle(1, 0, 15, expect=0xAAAA)]
    return plan


def power():
    """Alternating writes and reads over all words, mission mode."""
    plan = []
    for address in range(8):
        word = 0x5A5A if address % 2 else 0xA5A5
        plan += [Cycle(1, 1, address, word), Cycle(1, 0, address, expect=word)]
    return plan


SETTLE, INITIAL, GUARD = 16, 32, 16


def march(reads=True, settle=SETTLE, guard=GUARD):
    """The self-test: rail settling, initialising w0 then w1 on every word (descending),
    guard, then the ascending (w0, r0, w1, r1) element with INTEG high, FIRE, and the flag cycle."""
    plan = [Cycle(test=1, note="test rise")] + [Cycle(test=1) for _ in range(settle)]
    for address in reversed(range(16)):
        plan += [Cycle(1, 1, address, 0x0000, test=1, note="init w0"), Cycle(1, 1, address, 0xFFFF, test=1, note="init w1")]
    plan += [Cycle(test=1, note="guard") for _ in range(guard)]
    for address in range(16):
        plan += [Cycle(1, 1, address, 0x0000, test=1, integrate=1, note="w0"),
                 Cycle(1, 0, address, expect=0x0000 if reads else None, test=1, integrate=1, note="r0"),
                 Cycle(1, 1, address, 0xFFFF, test=1, integrate=1, note="w1"),
                 Cycle(1, 0, address, expect=0xFFFF if reads else None, test=1, integrate=1, note="r1")]
    # INTEG falls with the r1 of the last word, and FIRE is high in the second half of that cycle
    plan[-1] = replace(plan[-1], integrate=0, fire=1)
    plan += [Cycle(test=1, note="flag")]
    return plan


def march_edges(plan):
    """Edge indices of the window: INTEG rise, last write, FIRE cycle, flag cycle."""
    integrate = [index for index, cycle in enumerate(plan) if cycle.integrate]
    fire = next(index for index, cycle in enumerate(plan) if cycle.fire)
    last_write = max(index for index, cycle in enumerate(plan) if cycle.write and cycle.enable)
    return integrate[0], last_write, fire, fire + 1


def _points(points, stop):
    """PWL text, held to the end of the run so that no source ends on a lone point."""
    points = points + [(stop, points[-1][1])]
    return " ".join(f"{time:.7e} {volts:.4g}" for time, volts in points)


def _wave(levels, times, vdd, stop):
    """PWL points from a level per cycle and the instants at which each level starts."""
    points, level = [(0.0, levels[0] * vdd)], levels[0]
    for value, moment in zip(levels[1:], times[1:]):
        if value != level:
            points += [(moment, level * vdd), (moment + EDGE, value * vdd)]
            level = value
    return _points(points, stop)


def sources(plan, vdd, ports, tail=20e-9):
    """Bench sources for the core pins that ports names (CLK, CEN, WE, A0.., D0.., TEST, INTEG, FIRE).
    Port inputs change at the falling edge before their cycle, the self-test controls just after
    the rising edge, as the sequencer's registers drive them."""
    stop = edge_time(len(plan)) + tail
    lines = []
    clock = [(0.0, 0.0)]
    for index in range(len(plan) + 1):
        rise = edge_time(index)
        clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + PERIOD / 2 - EDGE / 2, vdd), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
    waves = {"CLK": _points(clock, stop)}
    setup_times = [edge_time(index) - PERIOD / 2 for index in range(len(plan))]
    after_times = [edge_time(index) + CLOCK_TO_OUT for index in range(len(plan))]
    waves["CEN"] = _wave([cycle.enable for cycle in plan], setup_times, vdd, stop)
    waves["WE"] = _wave([cycle.write for cycle in plan], setup_times, vdd, stop)
    for bit in range(4):
        waves[f"A{bit}"] = _wave([cycle.address >> bit & 1 for cycle in plan], setup_times, vdd, stop)
    for bit in range(16):
        waves[f"D{bit}"] = _wave([cycle.data >> bit & 1 for cycle in plan], setup_times, vdd, stop)
    waves["TEST"] = _wave([cycle.test for cycle in plan], after_times, vdd, stop)
    waves["INTEG"] = _wave([cycle.integrate for cycle in plan], after_times, vdd, stop)
    fire = [(0.0, 0.0)]
    for index, cycle in enumerate(plan):
        if cycle.fire:
            middle = edge_time(index) + PERIOD / 2
            fire += [(middle, 0.0), (middle + EDGE, vdd), (edge_time(index + 1) + CLOCK_TO_OUT, vdd),
                     (edge_time(index + 1) + CLOCK_TO_OUT + EDGE, 0.0)]
    waves["FIRE"] = _points(fire, stop)
    for port in ports:
        lines.append(f"VS_{port} S_{port} VSS PWL({waves[port]})")
        lines.append(f"RS_{port} S_{port} {port} {SOURCE_OHMS}")
    lines += sense_steps(plan, stop)
    return "\n".join(lines), stop


def sense_steps(plan, stop):
    """A source on no circuit node whose corners are breakpoints every 100 ps while the sense amplifiers
    decide. Without them ngspice crossed a whole latch decision in one 100 to 157 ps step and could land
    on the wrong side; after each breakpoint it restarts with a step of a tenth of the spacing."""
    points = [(0.0, 0.0)]
    for index, cycle in enumerate(plan):
        if not cycle.enable or cycle.write:
            continue
        count = round((SENSE_WINDOW[1] - SENSE_WINDOW[0]) / SENSE_STEP) + 1
        points += [(edge_time(index) + SENSE_WINDOW[0] + step * SENSE_STEP, float(step % 2)) for step in range(count)]
    if len(points) == 1:
        return []
    return [f"VSTEP STEP VSS PWL({_points(points, stop)})", "RSTEP STEP VSS 1e6"]
