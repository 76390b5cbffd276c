"""Run ngspice decks of the lane and read the figures they print."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BEHAVIOURAL = ROOT / "benches" / "behavioural"

# Blocks built only from kit devices, in the order a deck needs them.
# signoff supplies these through $SIGNOFF_NETLIST; the parents below are included by the deck.
LEAVES = ["pad_esd", "termination", "term_replica", "gm_cell", "cap_array", "gm_bias_dac", "bias",
          "current_dac", "strongarm", "clock_buffer", "flipflop", "tspc_flipflop"]
PARENTS = ["allpass_core", "summer", "dlev", "divider", "demux", "lane"]

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+([^\s$]+)", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:\S.*)?$")


class SimulationError(RuntimeError):
    pass


def output_files(text):
    """Files that a deck writes with wrdata or write, in its own folder."""
    return sorted(set(OUTPUT.findall(text)))


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + [f"osdi '{pdk / name}'" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def block_file(name, behavioural=()):
    if name in behavioural:
        return BEHAVIOURAL / (name + ".spice")
    return CIRCUITS / (name + ".spice")


def cells_file(folder, netlist=None, behavioural=()):
    """Write cells.inc: the leaf netlist (signoff's, or circuits/ while designing) and the parents.

    Blocks named in behavioural come from the bench-only folder instead, which only design runs use.
    """
    if netlist and set(behavioural) & set(LEAVES):
        raise SimulationError("a signoff netlist can't have behavioural leaves")
    lines = []
    if netlist:
        lines.append(f".include {Path(netlist).resolve()}")
    else:
        lines += [f".include {block_file(name, behavioural)}" for name in LEAVES
                  if block_file(name, behavioural).exists()]
    lines += [f".include {block_file(name, behavioural)}" for name in PARENTS
              if block_file(name, behavioural).exists()]
    path = Path(folder) / "cells.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def render(template, folder, header, netlist=None, values=None, behavioural=(), text=None):
    """Fill @HEADER@, @CELLS@, @ROOT@ and @NAME@ values of a deck template into folder.

    template names the deck; its text is read from it unless given.
    """
    if text is None:
        text = Path(template).read_text()
    fills = {"HEADER": str(Path(header).resolve()),
             "CELLS": str(cells_file(folder, netlist, behavioural)),
             "ROOT": str(ROOT)}
    fills.update({key: str(value) for key, value in (values or {}).items()})
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise SimulationError(f"{template}: unfilled placeholders {sorted(set(left))}")
    deck = Path(folder) / Path(template).name
    deck.write_text(text)
    return deck


def run(deck, folder, timeout=3600):
    """Run one deck in batch mode; any ngspice error, a missing run or a missing output file is a failure.

    The files that the deck writes are deleted first, so a failed run can't leave an older file to be read.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / (Path(deck).stem + ".log")
    outputs = output_files((folder / Path(deck).name).read_text())
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(Path(deck).name)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout} s") from exc
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|no such|unknown subckt|could not find",
                        line, re.I) and "errors =" not in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed (exit {done.returncode}): {bad[:3]} see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"{deck}: ngspice wrote no {', '.join(missing)}, see {log}")
    return done.stdout


def figures(text):
    """Every 'name = number' line of an ngspice output, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one deck template while designing")
    parser.add_argument("deck")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder of this worker")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE for @NAME@")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    values = dict(item.split("=", 1) for item in args.set)
    deck = render(args.deck, folder, args.header, values=values)
    out = run(deck, folder)
    for name, value in figures(out).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
