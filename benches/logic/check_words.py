#!/usr/bin/env python3
"""Feeds transistor demux words (one integer a line, oldest first) through the RTL packer and PRBS7 checker."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
FIGURES = ("checker_errors", "checker_bits", "checker_locked")


def read_words(path):
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        try:
            value = int(text, 0)
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer: {text!r}") from None
        if not 0 <= value <= 255:
            raise ValueError(f"{path}:{number}: not an 8-bit word: {value}")
        words.append(value)
    if not words:
        raise ValueError(f"{path}: no words")
    return words


def run_checker(words, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    memory = folder / "words.hex"
    memory.write_text("".join(f"{word:02x}\n" for word in words))
    image = folder / "tb_words.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(HERE / "tb_words.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_words", "-o", str(image), *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+words={memory}", f"+count={len(words)}"],
                         check=True, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"checker run printed no {missing}:\n{run.stdout}{run.stderr}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words", help="file of 8-bit words, one integer a line, oldest first")
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic" / "words"))
    args = parser.parse_args(argv)
    words = read_words(args.words)
    with tempfile.TemporaryDirectory(dir=_folder(args.dir)) as folder:
        figures = run_checker(words, folder)
    print(f"checker_errors = {figures['checker_errors']}")
    print(f"checker_bits = {figures['checker_bits']}")
    print(f"checker_locked = {figures['checker_locked']}")
    return 0


def _folder(path):
    Path(path).mkdir(parents=True, exist_ok=True)
    return path


if __name__ == "__main__":
    sys.exit(main())
