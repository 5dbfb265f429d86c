"""Gayqo mode bench: the tanks started in the other quadrature mode."""

import concurrent.futures
import re

from decks import F_OUT, SOLVER_OPTIONS, Corner, children_cpu, initial_state, quadrature, run_deck, say
from tanks import oscillator_deck, read_tanks, window

STEP = 1 / (F_OUT * 100)
MODE_BANKS = (15, 0)
MODE_FINE = 0
# The wanted mode only has to be there before the Q tank is mirrored. In a 25 ns run at tt, bank 0, the
# frequency came within 0.1 MHz of its end by 7 ns and every node's swing within 0.2 % by 12 ns.
SETTLE_S = 12e-9
JUDGED_FROM_S = 35e-9
OTHER_S = JUDGED_FROM_S + 2e-9

# Mode start
STRING_STAGES = {0: 3, 1: 2}
TANK_SWAP = [("qp", "qn"), ("xcoilq.a1", "xcoilq.b1"), ("xcoilq.s1", "xcoilq.s2"), ("xcore.gqp", "xcore.gqn"),
             ("xcore.mqa", "xcore.mqb"),
             *[(f"xcore.xbq.b{bit}a", f"xcore.xbq.b{bit}b") for bit in range(4)],
             *[(f"xcore.xbq.b{bit}p{stage}", f"xcore.xbq.b{bit}n{stage}")
               for bit, stages in STRING_STAGES.items() for stage in range(1, stages)]]


def extracted_name(name):
    """The node's name in the extracted core, which is flat below xcore (xcore.xbq.b0a becomes xcore.xbq_b0a)."""
    head, dot, rest = name.partition("xcore.")
    return head + dot + rest.replace(".", "_") if dot else name


def swapped(state_lines):
    """The same state with the Q tank mirrored, which puts Q 90 degrees ahead of I: the other mode."""
    partner = {}
    for first, second in TANK_SWAP:
        partner[first], partner[second] = second, first
    values = {}
    for line in state_lines:
        found = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line)
        if found:
            values[found[1]] = found[2]
    for first, second in TANK_SWAP:
        for name in (first, second):
            flat = extracted_name(name)
            if name not in values and flat in values:
                partner[flat] = extracted_name(partner.pop(name))
            elif name not in values:
                raise SystemExit(f"blocks: the state dump lacks {name}")
    out = []
    for line in state_lines:
        found = re.match(r"\.ic v\(([^)]+)\)=(\S+)$", line)
        if found and found[1] in partner:
            out.append(f".ic v({found[1]})={values[partner[found[1]]]}")
        elif "@l.xcoilq.l1[ic]" in line:
            out.append(line.replace("@l.xcoilq.l1[ic]", "@l.xcoilq.l2[ic]"))
        elif "@l.xcoilq.l2[ic]" in line:
            out.append(line.replace("@l.xcoilq.l2[ic]", "@l.xcoilq.l1[ic]"))
        else:
            out.append(line)
    return out


def worst_lead(leads):
    """The phase lead farthest from 90 degrees, from {bank: lead}."""
    if not leads:
        raise ValueError("no lead to judge")
    for bank, lead in leads.items():
        if not isinstance(lead, (int, float)) or lead != lead:
            raise ValueError(f"bank {bank}: lead {lead!r} is not a number")
    bank = max(leads, key=lambda name: abs(leads[name] - 90.0))
    return bank, leads[bank]


def one_bank(corner, bank):
    """Settle in the wanted mode, mirror the Q tank and read the phase lead 35 ns later, over 2 ns."""
    schedule = [(0.0, bank, MODE_FINE, 0)]

    # Settle in the wanted mode
    folder = corner.folder / f"bank{bank}_wanted"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "tanks", oscillator_deck(corner, f"Gayqo tanks settling in the wanted mode, bank {bank}",
                                              schedule, STEP, SETTLE_S, SETTLE_S - 5e-9, dump=True,
                                              options=[SOLVER_OPTIONS]))
    data = read_tanks(folder)
    frequency, settled_lead = quadrature(data["time"], data)
    say(f"bank {bank}, wanted mode: {frequency / 1e9:.4f} GHz, I leads Q by {settled_lead:.1f} deg")

    # Restart with Q leading I
    state = swapped(initial_state({"folder": folder}))
    folder = corner.folder / f"bank{bank}_other"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(folder, "tanks", oscillator_deck(corner, f"Gayqo tanks started in the other mode, bank {bank}",
                                              schedule, STEP, OTHER_S, 0, state, options=[SOLVER_OPTIONS],
                                              written_only=True))
    data = read_tanks(folder)
    first = window(data, 0, 1.5e-9)
    last = window(data, JUDGED_FROM_S, OTHER_S + 1e-12)
    _, start_lead = quadrature(first["time"], first)
    frequency, end_lead = quadrature(last["time"], last)
    say(f"bank {bank}, other mode: I leads Q by {start_lead:.1f} deg at the start and {end_lead:.1f} deg "
        f"after 35 ns, at {frequency / 1e9:.4f} GHz")
    return start_lead, end_lead


def main():
    corner = Corner()
    say(f"corner {corner.name}: banks {MODE_BANKS} at fine code {MODE_FINE}, the weakest coupling")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(MODE_BANKS)) as pool:
        results = dict(zip(MODE_BANKS, pool.map(lambda bank: one_bank(corner, bank), MODE_BANKS)))

    for bank, (start_lead, end_lead) in results.items():
        print(f"start_lead_deg_bank{bank} = {start_lead:.2f}")
        print(f"lead_deg_bank{bank} = {end_lead:.2f}")
    bank, lead = worst_lead({bank: end for bank, (_, end) in results.items()})
    say(f"worst bank {bank}")
    print(f"lead_deg = {lead:.2f}")
    print(f"mode_cpu_s = {children_cpu():.1f}")
