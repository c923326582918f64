"""Event schedules of the whole-channel benches"""

from dataclasses import dataclass, field

PULSE_NS = 5.0        # detector current pulse: 1 ns rise, 3 ns flat, 1 ns fall
INIT_RESET = (40.0, 60.0)
EVENT_NS = 500.0      # first charge, after the reset sequence of the first RESET has ended
HIT_DELAY_NS = 17.5   # charge to HIT at tt with 4.9 fC in the channel bench, used by the 2 ns race case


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
    """One deck: the first RESET, then its events."""
    name: str
    stop_ns: float
    events: list

    def reset_pulses(self):
        pulses = [INIT_RESET]
        for event in self.events:
            pulses.extend(event.resets)
        return sorted(pulses)


def lone(name, charge_fc, clear=True):
    resets = [(EVENT_NS + 450, EVENT_NS + 470)] if clear else []
    stop = EVENT_NS + 800 if clear else EVENT_NS + 400
    return Schedule(name, stop, [Event(name, charge_fc, EVENT_NS, resets)])


def channel_decks():
    """Every case of the channel bench, one short deck each."""
    t = EVENT_NS
    decks = [lone("one", 1.0), lone("typical", 4.9), lone("full", 7.0)]

    # RESET edge while HIT is high is ignored, a later one clears
    decks.append(Schedule("reset_during_hit", t + 800, [
        Event("reset_during_hit", 4.9, t, [(t + 60, t + 80), (t + 450, t + 470)])]))

    # RESET held high through an event, then a new edge clears
    decks.append(Schedule("reset_held", t + 1100, [
        Event("reset_held", 4.9, t + 400, [(t, t + 700), (t + 760, t + 780)])]))

    # RESET edge 2 ns after HIT: either ignored, or accepted with the event dropped
    race = t + HIT_DELAY_NS + 2
    decks.append(Schedule("reset_at_hit", t + 800, [
        Event("reset_at_hit", 4.9, t, [(race, race + 20), (t + 450, t + 470)], expect="either")]))

    # staircase across the threshold, a RESET edge after HIT falls and before FLAG, then a clearing edge
    for step in range(5):
        charge = round(0.52 + 0.01 * step, 2)
        name = f"near_threshold_{charge:.2f}"
        decks.append(Schedule(name, t + 650, [
            Event(name, charge, t, [(t + 190, t + 200), (t + 360, t + 370)], expect="either")]))

    # 20 fC cleared by a 3 ns RESET, then 7 fC
    decks.append(Schedule("overload", t + 1800, [
        Event("overload", 20.0, t, [(t + 450, t + 453)]),
        Event("after_overload", 7.0, t + 1000, [(t + 1450, t + 1470)])]))
    return decks


def linearity_decks():
    """1.0 to 7.0 fC in 0.5 fC steps, one short deck each, VOUT read 50 ns after FLAG."""
    return [lone(f"q{1.0 + 0.5 * step:.1f}", 1.0 + 0.5 * step, clear=False) for step in range(13)]
