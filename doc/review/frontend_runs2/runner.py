"""Runs generated decks two at a time and collects their RESULT lines."""
import os
import subprocess

os.environ["PDK"] = "ihp-sg13g2"
HEAD = "/tmp/plan/h"
CORNERS = ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]
VDD = {"tt": 1.2, "slow": 1.14, "fast": 1.26, "slow_cold": 1.14, "fast_hot_low": 1.14}


def run(decks):
    """decks: list of (name, text). Returns {name: [result lines]}."""
    os.makedirs("out", exist_ok=True)
    running = []
    for name, text in decks:
        with open(f"out/{name}.sp", "w") as handle:
            handle.write(text)
        running.append(subprocess.Popen(["ngspice", "-b", f"out/{name}.sp"], stdout=open(f"out/{name}.log", "w"),
                                        stderr=subprocess.STDOUT))
        if len(running) == 2:
            for proc in running:
                proc.wait()
            running = []
    for proc in running:
        proc.wait()
    results = {}
    for name, _ in decks:
        results[name] = [line[7:].strip() for line in open(f"out/{name}.log") if line.startswith("RESULT")]
    return results
