#!/usr/bin/env python3
"""Converter run steps"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "sar_logic_cosim.so"

# First TRACK rise after reset in benches/converter.inc
FIRST_TRACK_EDGE = 54.17e-9

# Block runs that a bench starts several at once (offset searches, .noise and
# weight decks) run at the lowest priority, so that the long converter
# transients sharing the machine in a sign-off run keep their cores. At nice 5
# forty such processes still held a converter run to under half a core.
BLOCK_RUN_NICENESS = 19


def run_length(frames, frame):
    """Simulated time: the first frame, the measured frames and a margin for the last DVALID."""
    return FIRST_TRACK_EDGE + (frames + 1) * frame + 10e-9


def missing_cells(netlist, root=ROOT):
    """Blocks that sar_analog instantiates and the netlist does not define."""
    analog = (root / "spice" / "sar_analog.spice").read_text()
    used = {line.split()[-1].lower() for line in analog.splitlines()
            if line.strip() and line.split()[0].upper().startswith("X")}
    if not used:
        raise ValueError("sar_analog.spice: no subcircuit instances")
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)", flags=re.IGNORECASE | re.MULTILINE)
    defined = {name.lower() for name in pattern.findall(Path(netlist).read_text())}
    return sorted(used - defined)


def command_environment(bench):
    """Header, netlist and run folder of a command bench, or exit 2 outside signoff."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{bench}: {missing.args[0]} is not set", file=sys.stderr)
        sys.exit(2)


def signoff_inputs(bench):
    """Header, netlist, run folder and logic threshold of a converter command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set, so run this bench through signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    threshold = 0.5 * float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if not COSIM.exists():
        sys.exit(f"{bench}: {COSIM} is missing, run 'make cosim' first")

    # Stop early when the bench's cell key leaves a block out of the netlist
    missing = missing_cells(netlist)
    if missing:
        sys.exit(f"{bench}: $SIGNOFF_NETLIST defines no {', '.join(missing)}, so list them in the bench's cell key")
    return header, netlist, folder, threshold


def run_ngspice(deck_path, label, niceness=0):
    """Run a deck in its own folder, and stop on any ngspice error."""
    log_path = deck_path.with_suffix(".log")
    command = ["ngspice", "-b", deck_path.name]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, {label}, see {log_path}")
    for line in log_path.read_text().splitlines():
        if line.lower().startswith("error") or "timestep too small" in line:
            raise RuntimeError(f"ngspice, {label}: {line.strip()}")
