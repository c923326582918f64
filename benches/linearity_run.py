#!/usr/bin/env python3
"""Linearity bench: stored peak from 1.0 to 7.0 fC against the fitted line."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julpeak.decks import Session  # noqa: E402
from julpeak.measure import (MeasureError, crossing, error_pct_of_reading, fit_line, high_at,  # noqa: E402
                             read_waveforms, value_at)
from julpeak.schedule import FLAG_LIMIT_NS, READ_AFTER_NS, SHORT_CHARGES_FC, SWEEP_CHARGES_FC, linearity_decks  # noqa: E402

NAMES = ["flag", "vout", "shout", "enable", "sequence"]
ARMED = ["flag", "enable", "sequence"]
NS = 1e-9
START_NS = 0.5


def reading(deck, path, logic):
    """VOUT 50 ns after FLAG against the follower's baseline, and the FLAG delay in ns; both None without a FLAG in time."""
    event = deck.events[0]
    wave = read_waveforms(path, NAMES)
    t = wave["time"]
    t0 = event.time_ns * NS
    if high := high_at(wave, ARMED, START_NS * NS, logic):
        raise MeasureError(f"{event.charge_fc:g} fC: {', '.join(high).upper()} high at the start, so the channel did not start armed")
    flag = crossing(t, wave["flag"], logic, after=t0, before=t0 + FLAG_LIMIT_NS * NS)
    if flag is None:
        return None, None
    value = value_at(t, wave["vout"], flag + READ_AFTER_NS * NS) - value_at(t, wave["shout"], t0)
    return value, (flag - t0) / NS


def peak_error(charges, readings):
    """The largest error against the line fitted to the flagged readings, in % of reading.

    A charge without FLAG announces no peak, so its whole reading is lost: 100% of reading.
    """
    flagged = [(charge, value) for charge, value in zip(charges, readings) if value is not None]
    worst = 100.0 if len(flagged) < len(charges) else 0.0
    if len(flagged) >= 3:
        worst = max(worst, error_pct_of_reading(*zip(*flagged)))
    return worst


MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.MULTILINE | re.IGNORECASE)


def charge_set(environ):
    """The seven charges at tt without mismatch, or anywhere with LINEARITY_SWEEP=1, and four elsewhere.

    A mismatch sample is told by its header, which switches the kit's mismatch on.
    """
    if environ.get("LINEARITY_SWEEP") == "1":
        return SWEEP_CHARGES_FC
    header = environ.get("SIGNOFF_HEADER")
    mismatch = bool(header) and bool(MISMATCH.search(Path(header).read_text()))
    if environ.get("SIGNOFF_CORNER", "tt") == "tt" and not mismatch:
        return SWEEP_CHARGES_FC
    return SHORT_CHARGES_FC


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    decks = linearity_decks(charge_set(os.environ))
    print(f"linearity: {len(decks)} events in {folder}", flush=True)

    # read each event as it ends, and stop at the first charge without FLAG
    charges, readings, missing = [], [], []
    with Session("linearity", NAMES, folder, len(decks)) as session:
        for deck in decks:
            path, = session.run([deck])
            value, delay = reading(deck, path, logic)
            charges.append(deck.events[0].charge_fc)
            readings.append(value)
            if delay is None:
                missing.append(charges[-1])
                print(f"linearity: {charges[-1]:.1f} fC gave no FLAG within {FLAG_LIMIT_NS:g} ns", flush=True)
                break
            print(f"linearity: {charges[-1]:.1f} fC reads {value * 1e3:.3f} mV, FLAG {delay:.1f} ns after charge", flush=True)
    left = [deck.events[0].charge_fc for deck in decks[len(charges):]]

    # fit the flagged readings, and count a charge without FLAG as a lost reading
    flagged = [(charge, value) for charge, value in zip(charges, readings) if value is not None]
    if len(flagged) >= 3:
        slope, intercept = fit_line(*zip(*flagged))
        print(f"gain_mv_per_fc = {slope * 1e3:.4f}")
        print(f"intercept_mv = {intercept * 1e3:.4f}")
    print(f"charges_without_flag = {len(missing)}")
    if missing:
        print(f"linearity: no FLAG at {', '.join(f'{q:.1f}' for q in missing)} fC, a reading lost in full, so the "
              f"error is 100% of reading whatever the other charges read")
    if left:
        print(f"linearity: not run after the charge without FLAG: {', '.join(f'{q:.1f}' for q in left)} fC")
    print(f"peak_error_pct = {peak_error(charges, readings):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
