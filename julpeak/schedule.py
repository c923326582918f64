"""Event schedules of the whole-channel benches"""

from dataclasses import dataclass, field

PULSE_NS = 5.0         # detector current pulse: 1 ns rise, 3 ns flat, 1 ns fall
SETTLE_NS = 20.0       # first charge after the armed start
RACE_NS = 2.0          # the race case's RESET edge comes this long after the HIT that the typical case measured
FLAG_LIMIT_NS = 450.0  # charge to FLAG, the specification's limit
READ_AFTER_NS = 50.0   # VOUT is read this long after FLAG
# accepted RESET edge to the end of the reset sequence, with a margin: 12 phases and the
# clock's wake-up took 324 ns at tt and 451 ns at ss with the kit cells extracted
SEQUENCE_NS = 520.0
CLEAR_NS = 30.0        # FLAG and HOLD_ON are judged low this long after a clearing RESET edge
TAIL_NS = 10.0         # a run ends this long after that judgement
AFTER_HIT_NS = 5.0     # a near-threshold step's RESET edge comes this long after HIT falls, while FLAG is low
HELD_NS = 200.0        # VOUT is judged held this long after the read before a clearing edge placed from FLAG
CLEAR_AFTER_FLAG_NS = READ_AFTER_NS + HELD_NS
FLAG_STROBES = 5       # FLAG rises on this STROBE after PEAK
AFTER_PEAK_STROBES = 1  # the RESET edge between PEAK and FLAG comes after this many STROBEs
AFTER_SEQUENCE_NS = 2.0  # the event after a sequence arrives this long after SEQUENCE falls
AFTER_PEAK_FC = 0.6    # charge of the event whose RESET edge comes between PEAK and FLAG
LATEST_CLEAR_NS = FLAG_LIMIT_NS + CLEAR_AFTER_FLAG_NS  # a clearing edge placed after FLAG comes by this long after its charge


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
    later than stop_ns. At baseline_ns, if given, a finished reset sequence has written the
    clamped follower into every cell and no charge has come since.
    """
    name: str
    stop_ns: float
    events: list
    stop_after_read: bool = False
    resets: list = field(default_factory=list)  # RESET pulses of no event
    baseline_ns: float = None
    after_hit_ns: float = None  # if given, a RESET pulse this long after HIT first falls, if FLAG is low then
    clear_after_flag_ns: float = None  # if given, the last pulse moves to this long after the last charge's FLAG
    after_peak: bool = False  # if set, the run places the first RESET between PEAK and FLAG and the second charge after its sequence

    def reset_pulses(self):
        return sorted(self.resets + [pulse for event in self.events for pulse in event.resets])


def cleared_by(rise_ns):
    """End of a run whose last case is cleared by a RESET edge at rise_ns.

    Nothing after the clear judgement depends on the reset sequence, so the run ends there.
    """
    return rise_ns + CLEAR_NS + TAIL_NS


def flag_cleared(schedule):
    """The schedule with its last clearing pulse placed by the run CLEAR_AFTER_FLAG_NS after the last charge's FLAG.

    The scheduled pulse stays for a run whose FLAG comes too late to gain from it, or never comes.
    """
    schedule.clear_after_flag_ns = CLEAR_AFTER_FLAG_NS
    return schedule


def lone(name, charge_fc, clear=True):
    t = SETTLE_NS
    if clear:
        late = t + LATEST_CLEAR_NS
        return flag_cleared(Schedule(name, cleared_by(late), [Event(name, charge_fc, t, [(late, late + 20)])]))
    return Schedule(name, t + FLAG_LIMIT_NS + READ_AFTER_NS + 10, [Event(name, charge_fc, t)], stop_after_read=True)


# The staircase at tt, and the follower's level at PEAK for 1 fC there. VTHR is a fixed voltage,
# so at another corner the threshold's charge scales with 1 / that level. The steps span about
# 12% either side, because the discriminator's own threshold moves by 1 to 1.5 mV over the corners.
STAIRCASE_CENTRE_FC = 0.52
STAIRCASE_SPACING_FC = 0.03
STAIRCASE_STEPS = 5
NOMINAL_STEP_MV = 41.2


def scaled_staircase(step_mv):
    """The staircase moved to the threshold of a channel whose follower stands step_mv at PEAK for 1 fC."""
    scale = NOMINAL_STEP_MV / step_mv
    first = STAIRCASE_CENTRE_FC - STAIRCASE_SPACING_FC * (STAIRCASE_STEPS - 1) / 2
    return staircase(scale * first, STAIRCASE_STEPS, scale * STAIRCASE_SPACING_FC)


def staircase(first_fc, steps, step_fc=0.01):
    """Pulses just above the threshold, one run each, with a RESET edge after HIT falls and a clearing edge.

    Each step starts armed on its own, which costs an operating point instead of a reset sequence.
    The run places the first edge AFTER_HIT_NS after HIT falls, because that moment moves by tens
    of nanoseconds with the charge and the corner.
    """
    runs = []
    t = SETTLE_NS
    for step in range(steps):
        charge = round(first_fc + step_fc * step, 2)
        name = f"near_threshold_{charge:.2f}"
        runs.append(Schedule(name, cleared_by(t + 360), [
            Event(name, charge, t, [(t + 360, t + 370)], expect="either")], after_hit_ns=AFTER_HIT_NS))
    return runs


LONE = ("one", "typical", "full")
BASELINE = ("reset_held", "overload")


def channel_decks():
    """Every case of the channel bench but the race, which is timed from the typical case's HIT.

    The lone events come first, then the runs that give the cell baseline, then the rest from
    the cheapest. channel_groups decides the order in which they run.
    """
    t = SETTLE_NS
    decks = [lone("one", 1.0), lone("typical", 4.9), lone("full", 7.0)]

    # RESET held high through an event that comes after the edge's reset sequence, then a new edge clears
    held = t + SEQUENCE_NS
    late = held + LATEST_CLEAR_NS
    decks.append(flag_cleared(Schedule("reset_held", cleared_by(late), [
        Event("reset_held", 4.9, held, [(t, held + 300), (late, late + 20)])], baseline_ns=held - 10)))

    # 20 fC cleared by a 3 ns RESET, then 7 fC
    late = t + 1000 + LATEST_CLEAR_NS
    decks.append(flag_cleared(Schedule("overload", cleared_by(late), [
        Event("overload", 20.0, t, [(t + 450, t + 453)]),
        Event("after_overload", 7.0, t + 1000, [(late, late + 20)])], baseline_ns=t + 990)))

    # RESET edge while HIT is high is ignored, a later one clears
    late = t + LATEST_CLEAR_NS
    decks.append(flag_cleared(Schedule("reset_during_hit", cleared_by(late), [
        Event("reset_during_hit", 4.9, t, [(t + 60, t + 80), (late, late + 20)])])))

    decks.append(reset_after_peak())

    # staircase across the threshold, moved to the corner's once the 1 fC event has run
    decks += scaled_staircase(NOMINAL_STEP_MV)
    return decks


def reset_after_peak():
    """A RESET edge accepted between PEAK and FLAG, then an event right after the sequence that the edge starts.

    The run places the edge, the second charge and its clearing edge, because PEAK, the end of
    the sequence and FLAG move with the corner. The first charge is small, so that HIT has
    fallen by the first STROBE after PEAK: at ss a 1 fC pulse kept HIT high until after FLAG, and
    an edge while HIT is high is ignored. The times written here are the latest that the
    run allows, and the bench reads the placed ones from the saved RESET and SEQUENCE.
    """
    t = SETTLE_NS
    edge = t + FLAG_LIMIT_NS
    second = edge + SEQUENCE_NS + AFTER_SEQUENCE_NS
    late = second + LATEST_CLEAR_NS
    return Schedule("reset_after_peak", cleared_by(late), [
        Event("reset_after_peak", AFTER_PEAK_FC, t, [(edge, edge + 10)], expect="dropped"),
        Event("after_sequence", 4.9, second, [(late, late + 20)])], after_peak=True)


def channel_order(decks):
    """The runs in the order in which two processes take them: each lone event, with the longest runs beside them.

    A lone event that fails stops the bench early, so they start first. The RESET interlock's
    case starts beside the first of them, so that a broken interlock stops the bench as soon as
    that case ends. The runs that give the cell baseline are the longest, so one of them starts
    next and the other soon after, and the short staircase runs fill the end.
    """
    names = [deck.name for deck in decks]
    by_name = {deck.name: deck for deck in decks}
    if not set(LONE) | set(BASELINE) <= set(names):
        raise ValueError(f"the channel runs {names} lack a lone event or a baseline run")
    first = [LONE[0], "reset_during_hit", BASELINE[1], LONE[1], "reset_after_peak", LONE[2], BASELINE[0]]
    first = [name for name in first if name in by_name]
    return [by_name[name] for name in first] + [deck for deck in decks if deck.name not in first]


def race_deck(hit_ns):
    """RESET edge RACE_NS after HIT: either ignored, or accepted with the event dropped.

    hit_ns is the HIT rise of the typical case, which runs the same charge from the same start.
    """
    t = SETTLE_NS
    race = round(hit_ns + RACE_NS, 2)
    late = t + LATEST_CLEAR_NS
    return flag_cleared(Schedule("reset_at_hit", cleared_by(late), [
        Event("reset_at_hit", 4.9, t, [(race, race + 20), (late, late + 20)], expect="either")]))


SWEEP_CHARGES_FC = tuple(1.0 + step for step in range(7))
SHORT_CHARGES_FC = (1.0, 3.0, 5.0, 7.0)


def linearity_decks(charges=SWEEP_CHARGES_FC):
    """One short run per charge, VOUT read 50 ns after FLAG.

    The seven charges of the sweep move the sampling grid against the peak in steps of about
    0.2 Ts, and the short set of four in steps of about 0.4 Ts. The bench runs them in this
    order and stops at the first charge without FLAG.
    """
    return [lone(f"q{charge:.1f}", charge, clear=False) for charge in charges]
