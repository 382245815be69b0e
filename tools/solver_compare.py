#!/usr/bin/env python3
"""Pairs the held-input stage runs of two solver settings level by level."""
import re
import sys
from pathlib import Path

LINE = re.compile(
    r"^(?P<bench>[\w.-]+)/(?P<run>[\w.+-]+) "
    r"(?:(?P<finished>finished) (?P<cpu>\d+(?:\.\d+)?) s residue_mv = (?P<residue>-?\d+(?:\.\d+)?(?:e[+-]?\d+)?) "
    r"code = (?P<code>\d)"
    r"|(?P<stopped>stopped)(?: time = \S+)?|(?P<failed>failed))\s*$")
LIMIT_MV = 0.05


class SweepError(Exception):
    pass


def read_runs(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from error
    runs = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SweepError(f"line {number} is not a sweep result: {line.strip()[:60]}")
        key = (match["bench"], match["run"])
        if key in runs:
            raise SweepError(f"line {number} repeats {match['bench']}/{match['run']}")
        if match["finished"]:
            runs[key] = {"cpu": float(match["cpu"]), "residue": float(match["residue"]), "code": int(match["code"])}
        else:
            runs[key] = None
    if not runs:
        raise SweepError(f"{path} holds no runs")
    return runs


def compare(runs, reference, candidate):
    names = {run for bench, run in runs if bench in (reference, candidate)}
    if not names:
        raise SweepError(f"no runs of {reference} or {candidate}")
    worst = None
    stopped = {reference: 0, candidate: 0}
    cpu = {reference: 0.0, candidate: 0.0}
    codes_differ = 0
    for name in sorted(names):
        pair = []
        for bench in (reference, candidate):
            if (bench, name) not in runs:
                raise SweepError(f"{bench} has no run {name}")
            result = runs[(bench, name)]
            if result is None:
                stopped[bench] += 1
            pair.append(result)
        if None in pair:
            continue
        for bench, result in zip((reference, candidate), pair):
            cpu[bench] += result["cpu"]
        if pair[0]["code"] != pair[1]["code"]:
            codes_differ += 1
        difference = abs(pair[1]["residue"] - pair[0]["residue"])
        if worst is None or difference > worst[0]:
            worst = (difference, name)
    return {"levels": len(names), "stopped": stopped, "cpu": cpu, "codes_differ": codes_differ, "worst": worst}


def main(argv):
    if len(argv) != 4:
        print("usage: solver_compare.py SWEEP_TXT REFERENCE CANDIDATE", file=sys.stderr)
        return 2
    _, path, reference, candidate = argv
    try:
        result = compare(read_runs(path), reference, candidate)
    except SweepError as error:
        print(f"solver_compare: {error}", file=sys.stderr)
        return 1

    print(f"levels = {result['levels']}")
    for bench in (reference, candidate):
        print(f"{bench}.stopped = {result['stopped'][bench]}")
        print(f"{bench}.cpu_s = {result['cpu'][bench]:.1f}")
    print(f"codes_differ = {result['codes_differ']}")
    if result["worst"] is None:
        print("no level finished in both settings")
        print("adopt = no")
        return 0
    difference, name = result["worst"]
    print(f"difference_mv = {difference:.4f} at {name}")
    adopt = (result["stopped"][reference] == 0 and result["stopped"][candidate] == 0
             and result["codes_differ"] == 0 and difference <= LIMIT_MV)
    print(f"adopt = {'yes' if adopt else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
