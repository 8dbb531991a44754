#!/usr/bin/env python3
"""Results table of the README, written from the last sign-off run."""

import argparse
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
START = "<!-- results: written by doc/results.py from the last signoff run; do not edit by hand -->"
END = "<!-- end of results -->"


def table(run, config):
    """One configuration's sign-off table with the run's verdict."""
    report = json.loads((run / "report.json").read_text())
    rows = (run / "spec/table.md").read_text().strip().split("\n")
    commit = subprocess.run(["git", "-C", str(run.parents[2]), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    lines = [f"Run: `signoff run {config}` in `.ci/run` on a clone of commit {commit}, verdict {report['verdict']}. "
             "Every figure below comes from that run, simulated from the schematics "
             "(no block is drawn and extracted yet) with the calibrator as RTL in d_cosim "
             "or as kit cells where the bench says so.", "", *rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the README's results table from a signoff run.")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build/signoff", help="folder of the runs' output folders")
    runs = parser.parse_args().runs
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    tables = [table(runs / name, f"signoff/{name}.toml") for name in ("hamper", "core")]
    readme.write_text(head + START + "\n" + "\n\n".join(tables) + "\n" + END + tail)
    print(f"wrote the results table into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
