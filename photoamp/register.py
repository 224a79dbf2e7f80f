"""The diode-select register's word, its decode, and the stimulus and checks of a mixed-signal run."""

from dataclasses import dataclass

from photoamp.spice import SpiceError, read_figures

WORD_BITS = 18
CHANNEL_BITS = 9
PERIOD = 100e-9
EDGE = 2e-9

# register outputs in the order of the cosim wrapper's output vector
GATES = tuple(f"{side}{k}_n" for side in "abp" for k in range(4))
CONTROLS = GATES + ("lo_a", "lo_b") + tuple(f"trim_a{bit}" for bit in range(4, -1, -1)) \
    + tuple(f"trim_b{bit}" for bit in range(4, -1, -1)) + ("sleep_a", "sleep_b")
OUTPUTS = CONTROLS + ("sdo",)


@dataclass(frozen=True)
class Channel:
    en: int = 1
    diode: int = 0
    lo: int = 0
    trim: int = 16

    def bits(self):
        for name, value, width in (("en", self.en, 1), ("diode", self.diode, 2), ("lo", self.lo, 1),
                                   ("trim", self.trim, 5)):
            if value != int(value) or not 0 <= value < 2 ** width:
                raise SpiceError(f"{name} = {value!r} does not fit {width} bits")
        return (self.en << 8) | (self.diode << 6) | (self.lo << 5) | self.trim


def word(a, b):
    """The 18-bit word of two channel settings, A in the upper nine bits."""
    return (a.bits() << CHANNEL_BITS) | b.bits()


def fields(value):
    """The two channel settings of a word."""
    if value != int(value) or not 0 <= value < 2 ** WORD_BITS:
        raise SpiceError(f"a register word has {WORD_BITS} bits, not {value!r}")
    channels = []
    for shift in (CHANNEL_BITS, 0):
        bits = (value >> shift) & 0x1FF
        channels.append(Channel(en=bits >> 8, diode=(bits >> 6) & 3, lo=(bits >> 5) & 1, trim=bits & 31))
    return tuple(channels)


RESET_WORD = word(Channel(diode=0), Channel(diode=1))


def route(value):
    """(diode on A, diode on B) of a word, None for a channel that takes none: diode k goes to A
    when A is enabled and names it, to B when B is enabled and names it and A does not take it."""
    a, b = fields(value)
    diode_a = a.diode if a.en else None
    diode_b = b.diode if b.en and b.diode != diode_a else None
    return diode_a, diode_b


def gates(routing):
    """Gate levels (1 = high, switch off) of every switch for a route."""
    diode_a, diode_b = routing
    levels = {}
    for k in range(4):
        to_a = diode_a == k
        to_b = diode_b == k and not to_a
        levels[f"a{k}"] = 0 if to_a else 1
        levels[f"b{k}"] = 0 if to_b else 1
        levels[f"p{k}"] = 1 if (to_a or to_b) else 0
    return levels


def outputs(value):
    """The level of every control output of the register with a word applied."""
    a, b = fields(value)
    levels = {f"{name}_n": level for name, level in gates(route(value)).items()}
    levels["lo_a"], levels["lo_b"] = a.lo, b.lo
    for bit in range(5):
        levels[f"trim_a{bit}"] = (a.trim >> bit) & 1
        levels[f"trim_b{bit}"] = (b.trim >> bit) & 1
    levels["sleep_a"], levels["sleep_b"] = 1 - a.en, 1 - b.en
    return levels


# stimulus

def write_times(start):
    """Times of one write from start: the rising edges of sclk, and the rise of cs_n. cs_n falls
    at start, sdi changes half a period before each rising edge of sclk, and cs_n rises a
    period after the last one."""
    rises = [start + PERIOD / 2 + bit * PERIOD for bit in range(WORD_BITS)]
    return rises, rises[-1] + PERIOD


def waveforms(writes, vdd, reset_end):
    """PWL points of sclk, cs_n, sdi and rst_n for writes of (start, word), in time order.
    rst_n is low from zero until reset_end."""
    points = {"sclk": [(0.0, 0)], "cs_n": [(0.0, 1)], "sdi": [(0.0, 0)], "rst_n": [(0.0, 0)]}

    def move(name, time, level):
        last_time, last = points[name][-1]
        if time <= last_time + EDGE:
            raise SpiceError(f"{name} moves at {time:g} s, before its last edge at {last_time:g} s ends")
        if level != last:
            points[name] += [(time, last), (time + EDGE, level)]

    move("rst_n", reset_end, 1)
    ordered = sorted(writes)
    for start, value in ordered:
        if start <= reset_end:
            raise SpiceError(f"a write at {start:g} s starts before rst_n rises at {reset_end:g} s")
        fields(value)
        rises, cs_rise = write_times(start)
        move("cs_n", start, 0)
        for bit, rise in enumerate(rises):
            move("sdi", rise - PERIOD / 2 + EDGE, (value >> (WORD_BITS - 1 - bit)) & 1)
            move("sclk", rise, 1)
            move("sclk", rise + PERIOD / 2, 0)
        move("cs_n", cs_rise, 1)
    return {name: [(time, level * vdd) for time, level in series] for name, series in points.items()}


def pwl_text(series):
    return " ".join(f"{time:.12g} {value:g}" for time, value in series)


# checks

def level(voltage, vdd, name):
    """A logic level read from a node: within a tenth of the supply of either rail."""
    value = float(voltage)
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    raise SpiceError(f"{name} sits at {value:.3g} V, between the levels of a {vdd:g} V supply")


def check_outputs(voltages, value, vdd, label):
    """Every control output of the register against the word applied; raises on a miss."""
    expected = outputs(value)
    missing = [name for name in CONTROLS if name not in voltages]
    if missing:
        raise SpiceError(f"{label}: no reading of {', '.join(missing)}")
    levels = {name: level(voltages[name], vdd, name) for name in CONTROLS}
    wrong = [f"{name} = {levels[name]}" for name in CONTROLS if levels[name] != expected[name]]
    if wrong:
        raise SpiceError(f"{label}: the register's outputs do not show word {value:05x} "
                         f"({', '.join(wrong)})")


def check_read_back(samples, value, vdd, label):
    """sdo sampled before each rising edge of sclk of a write, first bit out first, against
    the word applied before that write."""
    if len(samples) != WORD_BITS:
        raise SpiceError(f"{label}: {len(samples)} samples of sdo, {WORD_BITS} needed")
    read = 0
    for index, voltage in enumerate(samples):
        read = (read << 1) | level(voltage, vdd, f"sdo bit {index}")
    if read != value:
        raise SpiceError(f"{label}: sdo read back {read:05x}, word applied {value:05x}")
    return read


# mixed-signal run

LIT = 2
DARK = 3


def roles(value):
    """What each channel reads under a word of the run, ("lit", "dark" or "asleep") for A and
    B: either the lit and the dark diode on the two channels, or one channel asleep and the
    other on the lit diode."""
    a, b = fields(value)
    routing = route(value)
    if a.en and b.en:
        if sorted(d for d in routing if d is not None) == [LIT, DARK]:
            return tuple("lit" if diode == LIT else "dark" for diode in routing)
        raise SpiceError(f"word {value:05x} must put the lit and the dark diode on the channels")
    if a.en + b.en == 1 and LIT in routing:
        return tuple("lit" if diode == LIT else "asleep" for diode in routing)
    raise SpiceError(f"word {value:05x} must put one channel to sleep and the lit diode on the other")


@dataclass(frozen=True)
class Plan:
    """A run from a supply ramp: rst_n rises at reset_end, each write is (start, word), and
    after write n the outputs are measured over windows[n], with names prefixed by names[n].
    A channel that write n puts to sleep is measured over asleep[n] instead, which is None
    after a write that puts no channel to sleep; an empty asleep means none does. The lit
    diode carries a signal of amplitude isig."""
    reset_end: float
    writes: tuple
    windows: tuple
    names: tuple
    end: float
    step: float
    isig: float = 10e-9
    asleep: tuple = ()

    def sleep_windows(self):
        return self.asleep or (None,) * len(self.writes)

    def checked(self):
        if not (len(self.writes) == len(self.windows) == len(self.names) == len(self.sleep_windows())):
            raise SpiceError("a plan needs one window and one name for each write")
        starts = [start for start, _ in self.writes] + [self.end]
        for index, ((start, value), window, sleep) in enumerate(zip(self.writes, self.windows,
                                                                    self.sleep_windows())):
            _, cs_rise = write_times(start)
            sleeping = "asleep" in roles(value)
            if sleeping != (sleep is not None):
                raise SpiceError(f"write {index + 1} needs a window for a sleeping channel if, and only "
                                 "if, it puts one to sleep")
            for first, last in [window] + ([sleep] if sleeping else []):
                if not cs_rise < first < last <= starts[index + 1]:
                    raise SpiceError(f"window {first:g} to {last:g} s does not follow write {index + 1} "
                                     "and end before the next")
        return self


def applied_words(plan):
    """The word applied before each write, then the word after the last."""
    return [RESET_WORD] + [value for _, value in plan.writes]


def output_times(plan):
    """When the register's outputs are read: once after reset, then mid-window after each write."""
    times = [(plan.reset_end + plan.writes[0][0]) / 2]
    times += [(first + last) / 2 for first, last in plan.windows]
    return times


def measures(plan):
    """(name, meas line) of every figure a run prints: each window's output currents (the
    largest size for a sleeping channel), the register's outputs after reset and in each window,
    and sdo before each rising edge of sclk of each write."""
    found = []
    for window, sleep, prefix, (_, value) in zip(plan.windows, plan.sleep_windows(), plan.names, plan.writes):
        for channel, role in zip("ab", roles(value)):
            # a sleeping output is read as its largest size, so that a leak either way shows
            kind, trace, (first, last) = {"lit": ("pp", f"i(vhold_{channel})", window),
                                          "dark": ("avg", f"i(vhold_{channel})", window),
                                          "asleep": ("max", f"size_{channel}", sleep)}[role]
            found.append((f"{prefix}{kind}_{channel}", f"{kind} {trace} from={first:g} to={last:g}"))
    for index, time in enumerate(output_times(plan)):
        found += [(f"reg{index}_{node}", f"find v({node}) at={time:.12g}") for node in CONTROLS]
    for index, (start, _) in enumerate(plan.writes):
        rises, _ = write_times(start)
        found += [(f"sdo{index}_{bit}", f"find v(sdo) at={rise - 10e-9:.12g}") for bit, rise in enumerate(rises)]
    return found


def run_control(plan, vdd, temp):
    plan.checked()
    lines = [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}"]
    for name, series in waveforms(plan.writes, vdd, plan.reset_end).items():
        lines.append(f"alter @v{name}[pwl] = [ {pwl_text(series)} ]")
    lines += ["option method=gear", f"tran {plan.step:g} {plan.end:g} 0 {plan.step:g}"]
    lines += [f"let size_{channel} = abs(i(vhold_{channel}))" for channel in "ab"]
    lines += [f"meas tran m_{name} {measure}" for name, measure in measures(plan)]
    # meas echoes its own name with the window after the value, so the figures print as copies
    for name, _ in measures(plan):
        lines += [f"let {name} = m_{name}", f"print {name}"]
    return lines


def read_run(text, plan, vdd):
    """Figures of a run: the lit diode's gain, the dark diode's standing current and the
    largest size of a sleeping channel's output current after each write. Raises unless the register's
    outputs showed every word applied and sdo read each one back, so that a run without a
    working register gives no figure."""
    plan.checked()
    words = applied_words(plan)
    times = output_times(plan)
    names = [name for name, _ in measures(plan)]
    values = read_figures(text, names)

    for index, value in enumerate(words):
        voltages = {node: values[f"reg{index}_{node}"] for node in CONTROLS}
        check_outputs(voltages, value, vdd, f"at {times[index]:g} s")
    for index in range(len(plan.writes)):
        samples = [values[f"sdo{index}_{bit}"] for bit in range(WORD_BITS)]
        check_read_back(samples, words[index], vdd, f"write {index + 1}")

    figures = {}
    for prefix, (_, value) in zip(plan.names, plan.writes):
        for channel, role in zip("ab", roles(value)):
            if role == "lit":
                figures[f"{prefix}gain_{channel}"] = values[f"{prefix}pp_{channel}"] / (2 * plan.isig)
            elif role == "dark":
                figures[f"{prefix}standing_{channel}_ua"] = values[f"{prefix}avg_{channel}"] * 1e6
            else:
                figures[f"{prefix}iout_{channel}_na"] = values[f"{prefix}max_{channel}"] * 1e9
    return figures
