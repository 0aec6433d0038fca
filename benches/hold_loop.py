#!/usr/bin/env python3
# =============================================================================
# hold_loop.py                  buffer loops opened in the core as drawn
# =============================================================================
"""Loop gain of the hold and dump buffers in every state of the core.

Run by signoff as the command bench hold_loop, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST set for the corner. The core in that
netlist is the extracted layout (or, with --schematic, cells/core.spice). A
copy of it, core_open, takes the gates of each buffer's feedback input
device off the buffer's output: in the extracted core the two halves of
the device are the PMOS whose gate is the output and whose drain and source
are the buffer's mirror and tail nodes; in the schematic it is the buffer's
vfb port. benches/hold_loop.sp then closes each loop through a series
source and measures it in twelve states, and this script prints the phase
margin of each and the least of them."""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402

DECK = ROOT / "benches" / "hold_loop.sp"

# buffer instance, its output, the port that takes its feedback gates
BUFFERS = [("xhold", "vhold", "fbh"), ("xdump", "vdump", "fbd")]

# the states of benches/hold_loop.sp, in its order
STATES = ["hold_fine_idle", "hold_fine_reset", "hold_coarse_idle", "hold_coarse_reset",
          "dump_fine_idle", "dump_fine_charge", "dump_fine_discharge", "dump_fine_both",
          "dump_coarse_idle", "dump_coarse_charge", "dump_coarse_discharge",
          "dump_coarse_both"]
HALVES = 2


def joined(text):
    """The netlist with its continuation lines joined to their first line."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def opened(text):
    """The subcircuit core_open: core with both feedback gates on ports of their own."""
    lines = joined(text)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "core"]), None)
    if start is None:
        raise spice.SimulationFailed("no subcircuit core in the sign-off netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    body = lines[start + 1:end]
    head = lines[start].split()
    head[1] = "core_open"
    found = {}
    for instance, output, port in BUFFERS:
        tail, mirror = f"{instance}_tail", f"{instance}_mir"
        for i, line in enumerate(body):
            words = line.split()
            if len(words) < 6 or not words[0].lower().startswith("x"):
                continue
            # schematic: xhold vbase vfb vhold pbias enb vdd vss holdbuf
            if words[0] == instance and "holdbuf" in words and words[2] == output:
                words[2] = port
            # extracted: X.. drain gate source body sg13_lv_pmos, a feedback half
            elif (words[5] == "sg13_lv_pmos" and words[2] == output
                  and {words[1], words[3]} == {tail, mirror}):
                words[2] = port
            else:
                continue
            body[i] = " ".join(words)
            found[instance] = found.get(instance, 0) + 1
        wanted = 1 if any(line.split()[:1] == [instance] for line in body) else HALVES
        if found.get(instance, 0) != wanted:
            raise spice.SimulationFailed(
                f"{instance}: {found.get(instance, 0)} feedback gates found in core, not {wanted}")
    return "\n".join([" ".join(head + ["vdump", "fbh", "fbd"])] + body + [".ends core_open"]) + "\n"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    extra = folder / "core_open.spice"
    extra.write_text(opened(netlist.read_text()))
    lines = DECK.read_text().split("\n")
    deck = folder / "hold_loop_open.sp"
    deck.write_text("\n".join([lines[0], f".include {extra}"] + lines[1:]))
    text = spice.run("hold_loop", deck)
    rows = spice.tagged(text, "state", 4)
    if [int(row[0]) for row in rows] != list(range(len(STATES))):
        raise spice.SimulationFailed(f"hold_loop: states {[row[0] for row in rows]} in its log")
    margins = {name: float(row[1]) for name, row in zip(STATES, rows)}
    crossings = {name: float(row[2]) for name, row in zip(STATES, rows)}
    for name in STATES:
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    worst = min(margins, key=margins.get)
    print(f"ugf_mhz = {1e-6 * min(crossings.values()):.3f}")
    print(f"loop_dc_db = {20 * math.log10(min(float(r[3]) for r in rows)):.1f}")
    print(f"worst_state = {STATES.index(worst)}")
    print(f"phase_margin_deg = {margins[worst]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationFailed as error:
        print(error, file=sys.stderr)
        sys.exit(1)
