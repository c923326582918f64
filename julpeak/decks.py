"""Whole-channel decks built from schedules, and their runs"""

import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

from .measure import MeasureError
from .schedule import (AFTER_PEAK_STROBES, AFTER_SEQUENCE_NS, CLEAR_AFTER_FLAG_NS, CLEAR_NS, FLAG_LIMIT_NS,
                       PULSE_NS, READ_AFTER_NS, TAIL_NS, Schedule)

ROOT = Path(__file__).resolve().parent.parent
# the kit's cells as decks name them, so that ngspice takes the kit from the environment
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VTHR_V = 0.9185
STEP_NS = 0.2
MARK = "julpeak:"

# probed nodes of the channel, by the names the benches use
PROBES = {
    "flag": "v(flag)",
    "vout": "v(vout)",
    "reset": "v(reset)",
    "hit": "v(xch.hit)",
    "hold_on": "v(xch.hold_on)",
    "enable": "v(xch.enable)",
    "sequence": "v(xch.sequence)",
    "clock_sequence": "v(xch.xpd.sequence)",
    "peak": "v(xch.peak)",
    "strobe": "v(xch.strobe)",
    "shout": "v(xch.shout)",
    "g1": "v(xch.xpd.xc1.g)",
    "g2": "v(xch.xpd.xc2.g)",
    "g3": "v(xch.xpd.xc3.g)",
    "rd1": "v(xch.xpd.rd1)",
    "rd2": "v(xch.xpd.rd2)",
    "rd3": "v(xch.xpd.rd3)",
    "n1": "v(xch.xpd.n1)",
    "n2": "v(xch.xpd.n2)",
    "n3": "v(xch.xpd.n3)",
    "hold_tail": "@m.xch.xhb.xmt2.msky130_fd_pr__nfet_01v8[id]",
    "hold_output_tail": "@m.xch.xhb.xmo1.msky130_fd_pr__nfet_01v8[id]",
    "v2i_branch": "@m.xch.xpd.xv2i.xmc.msky130_fd_pr__nfet_01v8[id]",
    "comparator_line": "@m.xch.xpd.xcmp.xmnb.msky130_fd_pr__nfet_01v8[id]",
    "hold_line": "@m.xch.xhb.xmnb.msky130_fd_pr__nfet_01v8[id]",
}

# Registers of channel_control that keep their state while the channel is idle, so the
# operating point alone cannot choose it. With these low, every other register is held
# clear by its own asynchronous reset, and so are the PEAK latch, the phase clock and the
# sequence hold in pd_core.
ARMED_REGISTERS = ("reset_sequence", "start", "enable")

# The comparator's decision latch is the one bistable of pd_core that nothing clears while
# idle, and an operating point can leave it at its balance point. It is set to "not smaller".
ARMED_LATCH = {"xch.xpd.xcmp.oa": "{vdd}", "xch.xpd.xcmp.ob": "0"}

# storage of the kit's dfrtp_1: the slave latch follows Q, the node after it drives Q's inverter
# The kit's netlist ends these names in #, and the cell extracted from its layout does not.
FLOP = "sky130_fd_sc_hd__dfrtp_1"
FLOP_SLAVE = "a_1108_47"
FLOP_SLAVE_BAR = "a_1283_21"

FIXTURE = """* supplies
VA VDDA 0 {{vdd}}
VE VDDE 0 {{vdd}}
VD VDDD 0 {{vdd}}

* reference current, baseline and threshold through their source impedances
IREF VDDA IREFS 5u
RREF IREFS IREF 1k
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
CBL VBL 0 100p
VTHS VTHS 0 {vthr}
RTH VTHS VTHR 10k
CTH VTHR 0 10p

* mid trim code 100
RT2 VDDD TRIM2 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* detector
CDET IN 0 1p
{charge}

* RESET through a kit inverter
{reset}
XRS RESETB 0 0 VDDD VDDD RESET sky130_fd_sc_hd__inv_1

* channel and its loads
{channel}
XFL FLAG 0 0 VDDD VDDD FLAGBUF sky130_fd_sc_hd__buf_1
CVO VOUT 0 2p
"""
CHANNEL = "XCH VDDA VDDE VDDD 0 IN IREF VBL VTHR TRIM2 TRIM1 TRIM0 RESET FLAG VOUT channel"

# The channel with the control's HIT input, the clamp, the CSA reset and the blanking brought
# out to the bench, so that the bench wakes pd_core with or without a charge.
WAKE_SUBCKT = "channel_wake"
WAKE_REWIRES = {"XCTL": ("HIT", "WAKE"), "XSHA": ("CLAMP", "CLAMP_SHAPER"),
                "XCSA": ("CSA_RESET", "RESET_CSA"), "XPD": ("BLANK", "BLANK_CORE")}
WAKE_CHANNEL = """XCH VDDA VDDE VDDD 0 IN IREF VBL VTHR TRIM2 TRIM1 TRIM0 RESET FLAG VOUT WAKE CLAMP_SHAPER RESET_CSA BLANK_CORE channel_wake

* wake from the bench
VWK WAKEI 0 PWL(0 0)
XWK WAKEI 0 0 VDDD VDDD WAKE sky130_fd_sc_hd__buf_1

* clamp and CSA reset held low, blanking held on so that PEAK never latches
XCL VDDD 0 0 VDDD VDDD CLAMP_SHAPER sky130_fd_sc_hd__inv_1
XCR VDDD 0 0 VDDD VDDD RESET_CSA sky130_fd_sc_hd__inv_1
XBL 0 0 0 VDDD VDDD BLANK_CORE sky130_fd_sc_hd__inv_1"""


def charge_pwl(events):
    """Detector current: each charge as a 5 ns trapezoid, pulled out of IN."""
    points = ["0 0"]
    for event in events:
        amps = event.charge_fc * 1e-15 / ((PULSE_NS - 1.0) * 1e-9)
        t0 = event.time_ns
        for t, i in ((t0, 0.0), (t0 + 1, amps), (t0 + PULSE_NS - 1, amps), (t0 + PULSE_NS, 0.0)):
            points.append(f"{t:g}n {i:.6g}")
    return points


def pulse_points(rise, fall, high):
    """One RESET pulse before the inverter. rise and fall are times in ns, or names of control-language
    vectors in s whose a and b copies lie half a nanosecond either side."""
    if isinstance(rise, str):
        return [f"$&{rise}a {high}", f"$&{rise}b 0", f"$&{fall}a 0", f"$&{fall}b {high}"]
    return [f"{rise - 0.5:g}n {high}", f"{rise + 0.5:g}n 0", f"{fall - 0.5:g}n 0", f"{fall + 0.5:g}n {high}"]


def reset_pwl(schedule, high="{vdd}", extra=None, last=None):
    """RESET before the bench's inverter, so high means RESET low.

    extra is a pulse placed by the run itself ahead of the schedule's pulses, and last one that
    takes the place of the schedule's last pulse.
    """
    points = [f"0 {high}"]
    if extra:
        points += pulse_points(*extra, high)
    pulses = schedule.reset_pulses()
    for rise, fall in pulses[:-1] if last else pulses:
        points += pulse_points(rise, fall, high)
    if last:
        points += pulse_points(*last, high)
    return points


def wrap(name, points):
    return "\n".join([f"{name} PWL("] + [f"+ {point}" for point in points] + ["+ )"])


def fixture(schedule, channel=CHANNEL):
    return FIXTURE.format(vthr=VTHR_V, charge=wrap("IQ IN 0", charge_pwl(schedule.events)),
                          reset=wrap("VRS RESETB 0", reset_pwl(schedule)), channel=channel)


def wake_channel(channel_text):
    """The channel subcircuit renamed channel_wake, with the nets of WAKE_REWIRES cut and brought out as ports."""
    lines = channel_text.splitlines()
    head = next((index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+channel\s", line)), None)
    if head is None:
        raise MeasureError("the channel netlist has no .subckt channel")
    lines[head] = re.sub(r"(?i)^\.subckt\s+channel\s", f".subckt {WAKE_SUBCKT} ", lines[head]) + " " + " ".join(
        new for _, new in WAKE_REWIRES.values())
    for instance, (old, new) in WAKE_REWIRES.items():
        index = next((i for i, line in enumerate(lines) if line.split()[:1] == [instance]), None)
        if index is None:
            raise MeasureError(f"the channel has no instance {instance}")
        parts = lines[index].split()
        found = [i for i, part in enumerate(parts[1:-1], 1) if part.upper() == old]
        if len(found) != 1:
            raise MeasureError(f"{instance} of the channel has {len(found)} connections to {old}, not one")
        parts[found[0]] = new
        lines[index] = " ".join(parts)
    ends = [i for i, line in enumerate(lines) if re.match(r"(?i)\.ends\b", line)]
    if not ends:
        raise MeasureError("the channel netlist has no .ends")
    lines[ends[-1]] = f".ends {WAKE_SUBCKT}"
    return "\n".join(lines) + "\n"


def schedule_comment(schedule):
    return "\n".join(f"* {event.case}: {event.charge_fc:g} fC at {event.time_ns:g} ns, RESET {event.resets}"
                     for event in schedule.events)


def probe_list(names):
    try:
        return " ".join(PROBES[name] for name in names)
    except KeyError as error:
        raise MeasureError(f"no probe is named {error}") from None


def check_flop(cell_text):
    """The slave and slave-bar nodes of the first dfrtp_1 in cell_text, as it spells them.

    Fails unless they still drive Q as the armed state expects.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{FLOP}\s.*?^\.ends", cell_text)
    if not body:
        raise MeasureError(f"the kit's cell library has no {FLOP}")
    tokens = set(body[0].split())
    hashed = f"{FLOP_SLAVE}#" in tokens and f"{FLOP_SLAVE_BAR}#" in tokens
    slave, bar = (f"{FLOP_SLAVE}#", f"{FLOP_SLAVE_BAR}#") if hashed else (FLOP_SLAVE, FLOP_SLAVE_BAR)
    devices = [line.split() for line in body[0].splitlines() if line[:1].upper() == "X"]
    drives_q = any(len(parts) > 3 and parts[2] == bar and "Q" in (parts[1], parts[3]) for parts in devices)
    drives_bar = any(len(parts) > 3 and parts[2] == slave and bar in (parts[1], parts[3]) for parts in devices)
    if not (drives_q and drives_bar):
        raise MeasureError(f"{FLOP} no longer drives Q from {slave} through {bar}")
    return slave, bar


def flop_nodes(netlist_text):
    """The flop's storage nodes in the netlist that is simulated, or in the kit's when it defines no flop."""
    if re.search(rf"(?im)^\.subckt\s+{FLOP}\s", netlist_text):
        return check_flop(netlist_text)
    return check_flop(kit_file(CELLS).read_text())


def armed_ic(control_text, instance="xch.xctl", nodes=(f"{FLOP_SLAVE}#", f"{FLOP_SLAVE_BAR}#")):
    """An .ic line that powers the control up idle and armed, every register of ARMED_REGISTERS low,
    and the comparator's decision latch decided.

    The flops are found in the generated control netlist, which names each after its output
    net (XQ_<port> for a port, XQ_n_<register> for an inner register). nodes are the flop's
    slave and slave-bar nodes as the simulated cell spells them (flop_nodes).
    """
    slave, bar = nodes
    body = re.search(r"(?ims)^\.subckt\s+channel_control\s.*?^\.ends", control_text)
    if not body:
        raise MeasureError("the netlist has no channel_control")
    flops = {}
    for line in body[0].splitlines():
        parts = line.split()
        if parts and parts[0].upper().startswith("XQ_"):
            flops[parts[0][3:].lower()] = (parts[0].lower(), parts[-1])
    ics = []
    for register in ARMED_REGISTERS:
        found = flops.get(register) or flops.get(f"n_{register}")
        if found is None:
            raise MeasureError(f"the control netlist has no flop for register {register}")
        name, cell = found
        if cell != FLOP:
            raise MeasureError(f"register {register} is a {cell}, and the armed state knows only {FLOP}")
        ics += [f"v({instance}.{name}.{slave})=0", f"v({instance}.{name}.{bar})={{vdd}}"]
    if instance == "xch.xctl":
        ics += [f"v({node})={value}" for node, value in ARMED_LATCH.items()]
    return ".ic " + " ".join(ics)


def armed_block(netlist_text):
    return f"""* start idle and armed, every flop and latch set
* The floating nodes start where the operating point leaves them, as after a long idle: the
* cells empty, the cascode gate line and the comparator's memories low. The blanking of the
* first decisions covers the cells, as it covers old cells.
{armed_ic(netlist_text, nodes=flop_nodes(netlist_text))}
"""


def alter_pwl(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(points) + " ]"


def tran_line(schedule):
    """The run's transient. It gives no maximum step, so the step limit is STEP_NS and can be lifted by nostepsizelimit."""
    return f"tran {STEP_NS:g}n {schedule.stop_ns:g}n"


def resume_to(moment):
    return ["delete all", f"stop when time > $&{moment}", "resume"]


def hold_lines(flag, clear, end):
    """Run from FLAG to the read in fine steps, through the hold with the step limit lifted, and to end in fine steps.

    flag, clear and end name vectors of the FLAG time, the clearing edge and the run's end. The
    clock is stopped from FLAG on, so the hold costs few steps. The limit comes back 10 ns
    before the clearing edge.
    """
    return [f"let read_end = {flag} + {READ_AFTER_NS + 10:g}n", f"let hold_end = {clear} - 10n",
            *resume_to("read_end"), "set nostepsizelimit", *resume_to("hold_end"), "unset nostepsizelimit",
            *resume_to(end)]


def after_hit_lines(schedule, probes, vdd):
    """Run to HIT's first fall and, if FLAG is still low, add a RESET pulse after_hit_ns later, then run on.

    The pulse is left out when it would reach the schedule's first pulse, and the bench finds it
    in the saved RESET.
    """
    if PROBES["hit"] not in probes.split() or PROBES["flag"] not in probes.split():
        raise MeasureError(f"{schedule.name}: a RESET placed after HIT needs HIT and FLAG saved")
    pulses = schedule.reset_pulses()
    latest = (pulses[0][0] if pulses else schedule.stop_ns) - schedule.after_hit_ns - 20
    level = f"{vdd / 2:g}"
    pwl = "[ " + " ".join(reset_pwl(schedule, f"{vdd:g}", ("edge", "back"))) + " ]"
    return [f"stop when {PROBES['hit']} > {level}",
            tran_line(schedule),
            "let halted = time[length(time) - 1]",
            f"if halted < {schedule.stop_ns * 1e-9:g}",
            "  delete all",
            f"  stop when {PROBES['hit']} < {level}",
            "  resume",
            "  let halted = time[length(time) - 1]",
            f"  if halted < {schedule.stop_ns * 1e-9:g}",
            "    let flagged = v(flag)[length(time) - 1]",
            f"    if flagged < {level} & halted < {latest * 1e-9:g}",
            f"      let edgea = halted + {schedule.after_hit_ns - 0.5:g}n",
            f"      let edgeb = halted + {schedule.after_hit_ns + 0.5:g}n",
            f"      let backa = halted + {schedule.after_hit_ns + 9.5:g}n",
            f"      let backb = halted + {schedule.after_hit_ns + 10.5:g}n",
            f"      alter @vrs[pwl] = {pwl}",
            "    end",
            "    delete all",
            "    resume",
            "  end",
            "end"]


def flag_clear_lines(schedule, probes, vdd):
    """Run to the last charge's FLAG and move the last RESET pulse to clear_after_flag_ns after it, then end the run
    CLEAR_NS plus TAIL_NS after that edge.

    The scheduled pulse stays when the placed one would not come before it or after the end of an
    earlier pulse, or when no FLAG comes.
    """
    if PROBES["flag"] not in probes.split() or PROBES["reset"] not in probes.split():
        raise MeasureError(f"{schedule.name}: a RESET placed after FLAG needs FLAG and RESET saved")
    pulses = schedule.reset_pulses()
    charge = max(event.time_ns for event in schedule.events)
    if charge <= 0:
        raise MeasureError(f"{schedule.name}: a RESET placed after FLAG needs a charge after the start")
    if not pulses or pulses[-1][0] <= charge:
        raise MeasureError(f"{schedule.name}: no clearing pulse after the last charge to move")
    earliest = max([fall + 1 for _, fall in pulses[:-1]] + [0])
    width = pulses[-1][1] - pulses[-1][0]
    after = schedule.clear_after_flag_ns
    latest = pulses[-1][0] - after
    level = f"{vdd / 2:g}"
    pwl = "[ " + " ".join(reset_pwl(schedule, f"{vdd:g}", last=("clear", "back"))) + " ]"
    return [f"stop when time > {charge * 1e-9:g}",
            tran_line(schedule),
            "let halted = time[length(time) - 1]",
            f"if halted < {schedule.stop_ns * 1e-9:g}",
            "  delete all",
            f"  stop when v(flag) > {level}",
            "  resume",
            "  let halted = time[length(time) - 1]",
            f"  if halted < {latest * 1e-9:g} & halted > {(earliest - after) * 1e-9:g}",
            f"    let cleara = halted + {after - 0.5:g}n",
            f"    let clearb = halted + {after + 0.5:g}n",
            f"    let backa = halted + {after + width - 0.5:g}n",
            f"    let backb = halted + {after + width + 0.5:g}n",
            f"    let run_end = halted + {after + CLEAR_NS + TAIL_NS:g}n",
            f"    alter @vrs[pwl] = {pwl}",
            *(f"    {line}" for line in hold_lines("halted", "cleara", "run_end")),
            "  else",
            f"    if halted < {schedule.stop_ns * 1e-9:g}",
            "      delete all",
            "      resume",
            "    end",
            "  end",
            "end"]


def charge_points(event, start):
    """One charge's trapezoid as PWL points from the control-language vector start, in s."""
    amps = event.charge_fc * 1e-15 / ((PULSE_NS - 1.0) * 1e-9)
    shape = ((0.0, 0.0), (1.0, amps), (PULSE_NS - 1.0, amps), (PULSE_NS, 0.0))
    names = [f"{start}{index}" for index in range(len(shape))]
    lets = [f"let {name} = {start} + {offset:g}n" for name, (offset, _) in zip(names, shape)]
    return lets, [f"$&{name} {value:.6g}" for name, (_, value) in zip(names, shape)]


def after_peak_lines(schedule, probes, vdd):
    """Place a RESET edge between PEAK and FLAG, the second charge right after its sequence, and the clear after that charge's FLAG.

    The run halts at PEAK, at the next AFTER_PEAK_STROBES STROBEs and, if HIT is still high, at
    its fall, and places the edge 1 ns later while FLAG is low. It adds the second charge
    AFTER_SEQUENCE_NS after SEQUENCE falls, places the clearing edge CLEAR_AFTER_FLAG_NS after
    that charge's FLAG and ends CLEAR_NS plus TAIL_NS after it. A step that never comes, such as
    PEAK, or HIT still high at FLAG, leaves the pulses placed so far, and the run goes on to the
    schedule's end.
    """
    needed = ("flag", "reset", "hit", "peak", "strobe", "sequence")
    if any(PROBES[name] not in probes.split() for name in needed):
        raise MeasureError(f"{schedule.name}: a RESET placed after PEAK needs {', '.join(needed).upper()} saved")
    if len(schedule.events) != 2:
        raise MeasureError(f"{schedule.name}: a RESET placed after PEAK needs two charges, the second after the sequence")
    first, second = schedule.events
    level = f"{vdd / 2:g}"
    stop = f"{schedule.stop_ns * 1e-9:g}"
    high = f"{vdd:g}"
    width = second.resets[-1][1] - second.resets[-1][0]
    latest = (schedule.stop_ns - CLEAR_AFTER_FLAG_NS - width - CLEAR_NS - TAIL_NS) * 1e-9
    resets = ["0", high] + pulse_points("edge", "back", high) + pulse_points("clear", "cleared", high)
    lets, points = charge_points(second, "second")
    charges = charge_pwl([first]) + points
    last = "let halted = time[length(time) - 1]"
    strobes = [line for _ in range(AFTER_PEAK_STROBES)
               for line in ("delete all", f"stop when {PROBES['strobe']} < {level}", "resume",
                            "delete all", f"stop when {PROBES['strobe']} > {level}", "resume")]
    return ["let placed = 0",
            f"stop when {PROBES['peak']} > {level}",
            tran_line(schedule),
            last,
            f"if halted < {stop}",
            *(f"  {line}" for line in strobes),
            f"  {last}",
            f"  let hit_now = {PROBES['hit']}[length(time) - 1]",
            f"  if halted < {stop} & hit_now > {level}",
            "    delete all",
            f"    stop when {PROBES['hit']} < {level}",
            "    resume",
            f"    {last}",
            "  end",
            "  let flagged = v(flag)[length(time) - 1]",
            f"  if halted < {stop} & flagged < {level}",
            "    let edgea = halted + 0.5n",
            "    let edgeb = halted + 1.5n",
            "    let backa = halted + 10.5n",
            "    let backb = halted + 11.5n",
            f"    let cleara = {stop} + 10n",
            f"    let clearb = {stop} + 11n",
            f"    let cleareda = {stop} + 20n",
            f"    let clearedb = {stop} + 21n",
            "    " + alter_pwl("vrs", resets),
            *(f"    {line}" for line in resume_to("backb")),
            "    delete all",
            f"    stop when {PROBES['sequence']} < {level}",
            "    resume",
            f"    {last}",
            f"    if halted < {latest:g}",
            f"      let second = halted + {AFTER_SEQUENCE_NS:g}n",
            *(f"      {line}" for line in lets),
            "      " + alter_pwl("iq", charges),
            f"      let second_end = second + {PULSE_NS:g}n",
            *(f"      {line}" for line in resume_to("second_end")),
            "      delete all",
            f"      stop when v(flag) > {level}",
            "      resume",
            f"      {last}",
            f"      if halted < {latest:g}",
            f"        let cleara = halted + {CLEAR_AFTER_FLAG_NS - 0.5:g}n",
            f"        let clearb = halted + {CLEAR_AFTER_FLAG_NS + 0.5:g}n",
            f"        let cleareda = halted + {CLEAR_AFTER_FLAG_NS + width - 0.5:g}n",
            f"        let clearedb = halted + {CLEAR_AFTER_FLAG_NS + width + 0.5:g}n",
            f"        let run_end = halted + {CLEAR_AFTER_FLAG_NS + CLEAR_NS + TAIL_NS:g}n",
            "        " + alter_pwl("vrs", resets),
            *(f"        {line}" for line in hold_lines("halted", "cleara", "run_end")),
            "        let placed = 1",
            "      end",
            "    end",
            "  end",
            "end",
            last,
            f"if placed = 0 & halted < {stop}",
            "  delete all",
            "  resume",
            "end"]


def run_block(schedule, probes, vdd, alters=()):
    """Control lines of one transient run: the schedule's sources, the run, and its waveform file."""
    lines = ["", f"* run {schedule.name}", *(f"* {line[2:]}" for line in schedule_comment(schedule).splitlines()),
             "delete all", f"save {probes}",
             alter_pwl("iq", charge_pwl(schedule.events[:1] if schedule.after_peak else schedule.events)),
             alter_pwl("vrs", reset_pwl(schedule, f"{vdd:g}")), *alters]
    if sum([schedule.after_hit_ns is not None, schedule.clear_after_flag_ns is not None, schedule.stop_after_read,
            schedule.after_peak]) > 1:
        raise MeasureError(f"{schedule.name}: a run places its RESET after HIT, after FLAG or after PEAK, or stops after its read, not more than one")
    if schedule.after_peak:
        lines += after_peak_lines(schedule, probes, vdd)
    elif schedule.after_hit_ns is not None:
        lines += after_hit_lines(schedule, probes, vdd)
    elif schedule.clear_after_flag_ns is not None:
        lines += flag_clear_lines(schedule, probes, vdd)
    elif schedule.stop_after_read:
        # halt at FLAG, then run on to just past the read; end at the FLAG limit when no FLAG came
        limit = (schedule.events[0].time_ns + FLAG_LIMIT_NS) * 1e-9
        lines += [f"stop when v(flag) > {vdd / 2:g}",
                  f"stop when time > {limit:g}",
                  tran_line(schedule),
                  "let halted = time[length(time) - 1]",
                  "let flagged = v(flag)[length(time) - 1]",
                  f"if halted < {schedule.stop_ns * 1e-9:g} & flagged > {vdd / 2:g}",
                  f"  let read_end = halted + {READ_AFTER_NS + 10:g}n",
                  "  delete all",
                  "  stop when time > $&read_end",
                  "  resume",
                  "end"]
    else:
        lines.append(tran_line(schedule))
    lines += [f"wrdata {schedule.name}.txt {probes}", f"echo {MARK} ran {schedule.name}", "destroy all"]
    return "\n".join(lines)


def command_deck(title, schedules, names, header, netlist, armed, vdd):
    """One deck that runs every schedule in turn on one netlist, so that the kit's models are read once."""
    probes = probe_list(names)
    runs = "\n".join(run_block(schedule, probes, vdd) for schedule in schedules)
    return f"""* {title}: whole channel at one corner
.include {header}
* ngspice keeps the first definition of a subcircuit, so the kit's netlists come after the
* corner's, whose kit cells are extracted from their layouts
.include {netlist}
.include {CELLS}
.include {ROOT / 'circuits' / 'pd_core.spice'}
.include {ROOT / 'circuits' / 'channel.spice'}

{fixture(Schedule("idle", 0, []))}
{armed}
.option klu noinit
.control
set num_threads=1
echo {MARK} loaded
{runs}
.endc
.end
"""


def wake_deck(title, header, netlist, runs, names, vdd):
    """The channel with its wake brought out, CLAMP held low and PEAK held clear.

    runs holds (schedule, wake_ns) pairs. The bench raises the control's HIT for 20 ns at wake_ns,
    or never for None, whatever the discriminator does.
    """
    blocks = []
    for schedule, wake_ns in runs:
        wake = ["0 0"]
        if wake_ns is not None:
            wake += [f"{wake_ns - 0.5:g}n 0", f"{wake_ns + 0.5:g}n {vdd:g}", f"{wake_ns + 19.5:g}n {vdd:g}", f"{wake_ns + 20.5:g}n 0"]
        blocks.append(run_block(schedule, probe_list(names), vdd, [alter_pwl("vwk", wake)]))
    runs_text = "\n".join(blocks)
    return f"""* {title}: the channel woken by the bench
{header}* ngspice keeps the first definition of a subcircuit, so the kit's netlists come after the
* extracted kit cells at the head of the netlist
.include {netlist}
.include {CELLS}

{fixture(Schedule("idle", 0, []), WAKE_CHANNEL)}
{armed_block(Path(netlist).read_text())}
.option klu noinit
.control
set num_threads=1
echo {MARK} loaded
{runs_text}
.endc
.end
"""


def check_log(text, deck):
    """Fail on an ngspice error, on an operating point that only the transient fallback found, and on a lost .ic."""
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "Timestep too small" in line or "simulation(s) aborted" in line]
    if errors:
        raise MeasureError(f"ngspice failed on {deck}: {errors[0].strip()}")
    if "Transient op" in text:
        raise MeasureError(f"{deck}: an operating point converged only by ngspice's transient fallback, so the channel may not start armed")
    if "IC on non-existent node" in text:
        raise MeasureError(f"{deck}: an .ic names a node that the netlist does not have, so the channel may not start armed")


def run_ngspice(title, text, runs, folder):
    """Run one deck whose control block echoes MARK ran NAME after each run; report each as it ends.

    The deck's log is kept in folder. An ngspice error, a fallback operating point or a run
    that never ended raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{title}.sp"
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    output = []
    finished = []
    start = last = time.monotonic()
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            output.append(line)
            if not line.startswith(MARK):
                continue
            now = time.monotonic()
            if line.split()[1] == "loaded":
                print(f"{title}: netlist read in {now - last:.0f} s", flush=True)
            else:
                finished.append(line.split()[-1])
                print(f"{title}: run {len(finished)} of {len(runs)}, {finished[-1]}: {now - last:.0f} s", flush=True)
            last = now
    log = "".join(output)
    (folder / f"{title}.log").write_text(log)
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode} on {deck}, see {title}.log")
    check_log(log, deck.name)
    if finished != list(runs):
        raise MeasureError(f"{deck} finished {len(finished)} of its {len(runs)} runs, see {title}.log")
    print(f"{title}: {len(runs)} runs in {time.monotonic() - start:.0f} s", flush=True)
    return log


def kit_file(name):
    """A path written with $PDK_ROOT, resolved from the environment."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(name.replace("$PDK_ROOT", root))
    if not path.is_file():
        raise MeasureError(f"{path}: not in the kit")
    return path


def corner_setup():
    """The header, netlist, armed state and VDD of the corner that signoff gives."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # take the armed state from the control netlist that is simulated
    return header, netlist, armed_block(Path(netlist).read_text()), vdd


def corner_deck(title, names):
    """The deck of title at the corner that signoff gives, with no runs, and the corner's VDD."""
    header, netlist, armed, vdd = corner_setup()
    return command_deck(title, [], names, header, netlist, armed, vdd), vdd


class Session:
    """One ngspice process in pipe mode that keeps the netlist while the bench sends its runs a group at a time.

    The kit's subcircuit expansion costs about 40 s a process, so the bench reads the netlist
    once and decides between groups whether to go on. planned is the number of runs that the
    progress messages count against.
    """

    def __init__(self, title, names, folder, planned, finished=None):
        self.title = title
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.probes = probe_list(names)
        self.planned = planned
        self.finished = [] if finished is None else finished
        self.ran = 0
        self.output = []
        text, self.vdd = corner_deck(title, names)
        self.deck = self.folder / f"{title}.sp"
        self.deck.write_text(text)
        command = ["ngspice", "-p", self.deck.name]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        self.start = time.monotonic()
        self.process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.wait_for(f"{MARK} loaded")
        print(f"{title}: netlist read in {time.monotonic() - self.start:.0f} s", flush=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(failed=kind is not None)

    def wait_for(self, mark):
        """The output up to and including the line that starts with mark."""
        lines = []
        for line in self.process.stdout:
            lines.append(line)
            if line.startswith(mark):
                self.output += lines
                return "".join(lines)
        self.output += lines
        self.save_log()
        raise MeasureError(f"ngspice ended before '{mark}' on {self.deck}, see {self.title}.log")

    def run(self, schedules):
        """Run the schedules one after the other, each from the armed operating point, and return their waveform files."""
        for schedule in schedules:
            began = time.monotonic()
            self.process.stdin.write(run_block(schedule, self.probes, self.vdd) + "\n")
            self.process.stdin.flush()
            check_log(self.wait_for(f"{MARK} ran {schedule.name}"), self.deck.name)
            self.finished.append(schedule.name)
            self.ran += 1
            print(f"{self.title}: run {len(self.finished)} of {self.planned}, {schedule.name}: "
                  f"{time.monotonic() - began:.0f} s", flush=True)
        return [self.folder / f"{schedule.name}.txt" for schedule in schedules]

    def save_log(self):
        (self.folder / f"{self.title}.log").write_text("".join(self.output))

    def close(self, failed=False):
        """Quit ngspice and keep its log. A process left behind by a failure is killed."""
        if self.process.poll() is None and not failed:
            self.process.stdin.write("set noaskquit\nquit\n")
            self.process.stdin.flush()
            self.output += self.process.stdout.readlines()
            self.process.wait()
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.save_log()
        if not failed:
            if self.process.returncode != 0:
                raise MeasureError(f"ngspice exited with {self.process.returncode} on {self.deck}, see {self.title}.log")
            print(f"{self.title}: {self.ran} runs in {time.monotonic() - self.start:.0f} s", flush=True)


class Halted(Exception):
    """A session's run was ended because another run had already decided the bench."""


def run_shared(title, names, folder, queue, finished, processes, planned):
    """Run the schedules of queue in that many ngspice sessions at once, each taking the next as it comes free.

    finished(schedule, path) is called for each run as it ends, one call at a time, and may add
    schedules to queue. When it returns False, no further run starts, and the runs under way are
    ended, because the verdict is then known. Returns the schedules that were not run or were
    ended. An error in any session stops the others at their next run and is raised.
    """
    lock = threading.Condition()
    names_done = []
    state = {"busy": 0, "stop": False, "error": None, "running": {}, "halted": set(), "dropped": []}

    def take(index, session):
        with lock:
            while not queue and state["busy"] and not state["stop"]:
                lock.wait()
            if state["stop"] or not queue:
                return None
            state["busy"] += 1
            state["running"][index] = queue.pop(0)
            sessions[index] = (session, state["running"][index])
            return state["running"][index]

    def halt_others(index):
        """End the runs under way in the other sessions by killing their ngspice."""
        for other, (session, schedule) in sessions.items():
            if other != index and state["running"].get(other) is schedule is not None:
                state["halted"].add(other)
                state["dropped"].append(schedule)
                session.process.kill()

    sessions = {}

    def work(index):
        try:
            with Session(f"{title}_{index}", names, folder, planned, names_done) as session:
                while (schedule := take(index, session)) is not None:
                    try:
                        path, = session.run([schedule])
                    except MeasureError:
                        if index in state["halted"]:
                            raise Halted() from None
                        raise
                    with lock:
                        state["busy"] -= 1
                        state["running"][index] = None
                        if index in state["halted"]:
                            raise Halted()
                        if not finished(schedule, path):
                            state["stop"] = True
                            halt_others(index)
                        lock.notify_all()
        except Halted:
            print(f"{title}_{index}: run ended, because an earlier run decided the bench", flush=True)
        except Exception as error:  # noqa: BLE001, raised again below
            with lock:
                state["error"] = state["error"] or error
                state["stop"] = True
                lock.notify_all()

    workers = [threading.Thread(target=work, args=(index,)) for index in range(1, processes + 1)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    if state["error"] is not None:
        raise state["error"]
    return state["dropped"] + list(queue)


def run_decks(title, schedules, names, folder):
    """Run every schedule in one ngspice process, one after the other, and return their waveform files.

    Each schedule is its own transient run from the armed operating point.
    """
    header, netlist, armed, vdd = corner_setup()
    text = command_deck(title, schedules, names, header, netlist, armed, vdd)
    run_ngspice(title, text, [schedule.name for schedule in schedules], folder)
    return [Path(folder) / f"{schedule.name}.txt" for schedule in schedules]
