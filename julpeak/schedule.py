"""Event schedules of the whole-channel benches"""

from dataclasses import dataclass, field

PULSE_NS = 5.0         # detector current pulse: 1 ns rise, 3 ns flat, 1 ns fall
SETTLE_NS = 20.0       # first charge after the armed start
HIT_DELAY_NS = 17.5    # charge to HIT at tt with 4.9 fC from the armed start, used by the 2 ns race case
FLAG_LIMIT_NS = 450.0  # charge to FLAG, the specification's limit
READ_AFTER_NS = 50.0   # VOUT is read this long after FLAG
SEQUENCE_NS = 450.0    # accepted RESET edge to the end of the reset sequence: 255 ns at tt, about 345 at ss


@dataclass
class Event:
    """One charge on the detector, and the RESET pulses that belong to its case."""
    case: str
    charge_fc: float
    time_ns: float
    resets: list = field(default_factory=list)  # (rise_ns, fall_ns) pairs
    expect: str = "hold"                         # hold or either


@dataclass
class Schedule:
    """One transient run: the channel starts armed at 0, then its events.

    A run with a read stops READ_AFTER_NS plus a margin after its first FLAG, and no
    later than stop_ns.
    """
    name: str
    stop_ns: float
    events: list
    stop_after_read: bool = False
    resets: list = field(default_factory=list)  # RESET pulses of no event

    def reset_pulses(self):
        return sorted(self.resets + [pulse for event in self.events for pulse in event.resets])


def lone(name, charge_fc, clear=True):
    t = SETTLE_NS
    if clear:
        return Schedule(name, t + 800, [Event(name, charge_fc, t, [(t + 450, t + 470)])])
    return Schedule(name, t + FLAG_LIMIT_NS + READ_AFTER_NS + 10, [Event(name, charge_fc, t)], stop_after_read=True)


def staircase(first_fc, steps, step_fc=0.01):
    """Pulses just above the threshold in one run, each with a RESET edge after HIT falls and a clearing edge.

    Each step waits for the clearing edge's reset sequence to end before the next charge.
    """
    events = []
    for step in range(steps):
        t = SETTLE_NS + step * (360 + SEQUENCE_NS)
        charge = round(first_fc + step_fc * step, 2)
        events.append(Event(f"near_threshold_{charge:.2f}", charge, t,
                            [(t + 190, t + 200), (t + 360, t + 370)], expect="either"))
    return Schedule("near_threshold", events[-1].time_ns + 650, events)


def channel_decks():
    """Every case of the channel bench."""
    t = SETTLE_NS
    decks = [lone("one", 1.0), lone("typical", 4.9), lone("full", 7.0)]

    # RESET edge while HIT is high is ignored, a later one clears
    decks.append(Schedule("reset_during_hit", t + 800, [
        Event("reset_during_hit", 4.9, t, [(t + 60, t + 80), (t + 450, t + 470)])]))

    # RESET held high through an event that comes after the edge's reset sequence, then a new edge clears
    held = t + SEQUENCE_NS
    decks.append(Schedule("reset_held", held + 700, [
        Event("reset_held", 4.9, held, [(t, held + 300), (held + 360, held + 380)])]))

    # RESET edge 2 ns after HIT: either ignored, or accepted with the event dropped
    race = t + HIT_DELAY_NS + 2
    decks.append(Schedule("reset_at_hit", t + 800, [
        Event("reset_at_hit", 4.9, t, [(race, race + 20), (t + 450, t + 470)], expect="either")]))

    # staircase across the threshold in 0.01 fC steps
    decks.append(staircase(0.52, 5))

    # 20 fC cleared by a 3 ns RESET, then 7 fC
    decks.append(Schedule("overload", t + 1800, [
        Event("overload", 20.0, t, [(t + 450, t + 453)]),
        Event("after_overload", 7.0, t + 1000, [(t + 1450, t + 1470)])]))
    return decks


def linearity_decks():
    """1.0 to 7.0 fC in 0.5 fC steps, one short run each, VOUT read 50 ns after FLAG."""
    return [lone(f"q{1.0 + 0.5 * step:.1f}", 1.0 + 0.5 * step, clear=False) for step in range(13)]
