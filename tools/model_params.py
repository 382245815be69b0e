#!/usr/bin/env python3
"""Parameters of the stage model from block runs at one corner."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import stage_measure as stage

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
JOBS = 3

# INPUTS OF THE MDAC RUNS
# Two inputs in each region, none of them a level of the comparison run. Each
# deck converts mid-scale first, which is not used, then one input per code.
MDAC_LEVELS = (
    (-0.390, -0.235, -0.135, -0.035, 0.065, 0.165, 0.280),
    (-0.280, -0.165, -0.065, 0.045, 0.135, 0.235, 0.390),
)
WARM_UP = (0.0, 3)
PERIOD = 200e-9
FIRST_HOLD = 301e-9
DECISION_DELAY = 7e-9          # a decision comes about 7 ns after clk falls
DECISION_CLEAR = 5e-9          # and clears in the next track

MDAC_COLUMNS = ("time", "v(clk)", "v(vinp_source)", "v(vinn_source)", "v(phi1a)", "v(phi2)", "v(ph2o)", "v(ph2ao)",
                "v(resp)", "v(resn)", *(f"v(q{i})" for i in range(6)))

NAMES = (*(f"gain_c{c}" for c in range(7)), *(f"offset_c{c}" for c in range(7)),
         *(f"trip_{j}" for j in range(6)), "skew_s", "ratio", "open_loop_gain", "gbw_hz",
         "slew_v_per_s", "noise_v", "phi1a_delay_s", "phi2_delay_s", "ph2ao_delay_s", "ph2o_delay_s")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^error|\berror:|cannot|"
                     r"could not find|unknown subckt|no such vector", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# DECKS
def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(deck, folder, header, netlist):
    """The deck with the corner's models and cells after its title line."""
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    title, body = (ROOT / deck).read_text().split("\n", 1)
    text = "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {stdcells / 'sg13g2_stdcell.spice'}", body.replace("$ROOT", str(ROOT))])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "run.sp"
    path.write_text(text)
    return path


def simulate(runs):
    """Run each (folder, deck) in its own ngspice, JOBS at a time; the figures of each."""
    pending, running, results = list(runs), [], {}
    while pending or running:
        while pending and len(running) < JOBS:
            folder, deck = pending.pop(0)
            log = open(folder / "run.log", "w")
            running.append((folder, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                                          stdout=log, stderr=subprocess.STDOUT)))
        folder, log, process = running.pop(0)
        process.wait()
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        failure = FAILURE.search(text)
        if process.returncode != 0 or failure:
            reason = failure.group(0) if failure else f"exit {process.returncode}"
            raise BenchError(f"{folder.name}: ngspice failed ({reason}), see {folder / 'run.log'}")
        results[folder.name] = figures(text)
    return results


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, run, name):
    if name not in found[run]:
        raise BenchError(f"{run}: no figure {name}")
    return found[run][name]


# STIMULUS
def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in points) + ")"


def level_sources(levels):
    """Input sources for one level a conversion, each changed in the middle of the previous hold."""
    plus, minus = [], []
    for number, level in enumerate(levels):
        change = 0.0 if number == 0 else FIRST_HOLD + (number - 1) * PERIOD + 50e-9
        if number:
            plus.append((change, plus[-1][1]))
            minus.append((change, minus[-1][1]))
        plus.append((change + (1e-9 if number else 0.0), 0.55 + level / 2))
        minus.append((change + (1e-9 if number else 0.0), 0.55 - level / 2))
    return [f"Vinp_source vinp_source 0 {pwl(plus)}", f"Vinn_source vinn_source 0 {pwl(minus)}"]


def code_sources(codes, vdd):
    """Decision sources: for code c, q0 to q(c-1) rise in hold and the rest of the qb."""
    lines = []
    for bit in range(6):
        for name, decided in ((f"q{bit}", True), (f"qb{bit}", False)):
            points = [(0.0, 0.0)]
            for number, code in enumerate(codes):
                if (bit < code) == decided:
                    rise = FIRST_HOLD + number * PERIOD + DECISION_DELAY
                    fall = FIRST_HOLD + number * PERIOD + PERIOD / 2 + DECISION_CLEAR
                    points += [(rise, 0.0), (rise + 0.2e-9, vdd), (fall, vdd), (fall + 0.2e-9, 0.0)]
            lines.append(f"V{name}_source {name}_source 0 {pwl(points)}")
    return lines


# MDAC RUNS
def mdac_conversions(data, vdd):
    """Each conversion of a forced-code run: input, forced code, residue and the phase times.

    The input is the source's, ahead of its 50 Ohm, so that what the stage's own
    sampling does to its pins counts in the fitted lines.
    """
    time, half = data["time"], vdd / 2
    clock_falls = stage.falling_edges(time, data["v(clk)"], half)
    clock_rises = stage.rising_edges(time, data["v(clk)"], half)
    hold_starts = stage.rising_edges(time, data["v(phi2)"], half)
    hold_ends = stage.falling_edges(time, data["v(ph2o)"], half)
    result = []
    for start, end in stage.sample_judge_pairs(time, data["v(phi1a)"], data["v(ph2ao)"], half):
        fall = max((t for t in clock_falls if t < start), default=None)
        rise = max((t for t in clock_rises if t < end), default=None)
        hold = min((t for t in hold_starts if t > start), default=None)
        ended = min((t for t in hold_ends if t > end), default=None)
        if None in (fall, rise, hold, ended):
            raise stage.RecordError(f"conversion at {start * 1e9:.1f} ns: a clock or phase edge is missing")
        vin = stage.value_at(time, data["v(vinp_source)"], start) - stage.value_at(time, data["v(vinn_source)"], start)
        residue = stage.value_at(time, data["v(resp)"], end) - stage.value_at(time, data["v(resn)"], end)
        code = sum(stage.value_at(time, data[f"v(q{i})"], end) > half for i in range(6))
        result.append(dict(vin=vin, code=code, residue=residue, hold=hold, end=end,
                           phi1a_delay=start - fall, phi2_delay=hold - fall,
                           ph2ao_delay=end - rise, ph2o_delay=ended - rise))
    return result


def slew_rate(data, conversion):
    """Steepest 1 ns slope of the largest residue in its hold, after the flip-around step."""
    time = data["time"]
    differential = [p - n for p, n in zip(data["v(resp)"], data["v(resn)"])]
    sign = 1.0 if conversion["residue"] > 0 else -1.0
    slopes = []
    for step in range(1, 20):
        start = conversion["hold"] + step * 1e-9
        before = stage.value_at(time, differential, start)
        after = stage.value_at(time, differential, start + 1e-9)
        slopes.append(sign * (after - before) / 1e-9)
    if max(slopes) <= 0:
        raise stage.RecordError("the largest residue does not move toward its final value in hold")
    return max(slopes)


def mdac_parameters(records, vdd):
    """Gain and offset of each code from two forced conversions, slew and phase times."""
    converted = []
    for number, data in enumerate(records):
        conversions = mdac_conversions(data, vdd)
        if len(conversions) != 8:
            raise stage.RecordError(f"{len(conversions)} conversions found, 8 expected")
        converted += [dict(c, record=number) for c in conversions[1:]]
    parameters = {}
    for code in range(7):
        pair = [c for c in converted if c["code"] == code]
        if len(pair) != 2:
            raise stage.RecordError(f"code {code} forced {len(pair)} times, 2 expected")
        first, second = pair
        if abs(second["vin"] - first["vin"]) < 0.02:
            raise stage.RecordError(f"code {code}: its two inputs are too close to fit a gain")
        gain = (second["residue"] - first["residue"]) / (second["vin"] - first["vin"])
        centre = (code - 3) * stage.VREF / 4
        parameters[f"gain_c{code}"] = gain
        parameters[f"offset_c{code}"] = first["residue"] - gain * (first["vin"] - centre)
    largest = max(converted, key=lambda c: abs(c["residue"]))
    parameters["slew_v_per_s"] = slew_rate(records[largest["record"]], largest)
    for name in ("phi1a_delay", "phi2_delay", "ph2ao_delay", "ph2o_delay"):
        parameters[f"{name}_s"] = sum(c[name] for c in converted) / len(converted)
    return parameters, converted


# BLOCK RUNS
def block_runs(folder, header, netlist, vdd, temp, extra=()):
    """Every block run of the model's parameters, and any extra runs given as (name, deck, stimulus)."""
    runs = []
    for name, deck, stimulus in (
        ("mdac_low", "benches/model_mdac.sp", mdac_stimulus(0, vdd)),
        ("mdac_high", "benches/model_mdac.sp", mdac_stimulus(1, vdd)),
        *extra,
        ("trips", "benches/model_trips.sp", None),
        ("skew", "benches/switch_track.sp", None),
        ("ratio", "benches/cap_ratio.sp", None),
        ("ota", "benches/ota_gbw.sp", None),
    ):
        run_folder = folder / name
        deck_path = prepare(deck, run_folder, header, netlist)
        if stimulus is not None:
            (run_folder / "stimulus.sp").write_text("\n".join(stimulus) + "\n")
        runs.append((run_folder, deck_path))
    found = simulate(runs)

    records = [stage.read_record(folder / name / "mdac.txt", MDAC_COLUMNS) for name in ("mdac_low", "mdac_high")]
    parameters, _ = mdac_parameters(records, vdd)
    for j in range(6):
        parameters[f"trip_{j}"] = need(found, "trips", f"trip_{j}")
    parameters["skew_s"] = need(found, "skew", "comparator_instant_ns") * 1e-9
    ratio_p, ratio_n = need(found, "ratio", "ratio_p"), need(found, "ratio", "ratio_n")
    parameters["ratio"] = (ratio_p + ratio_n) / 2
    sampled = need(found, "ratio", "total_pf") * 1e-12
    parameters["noise_v"] = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / sampled)
    parameters["open_loop_gain"] = 10 ** (need(found, "ota", "open_loop_gain_db") / 20)
    parameters["gbw_hz"] = need(found, "ota", "gbw_mhz") * 1e6
    return parameters, found


def mdac_stimulus(half, vdd):
    levels = (WARM_UP[0], *MDAC_LEVELS[half])
    codes = (WARM_UP[1], *range(7))
    return level_sources(levels) + code_sources(codes, vdd)


def write_parameters(parameters, path):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name in NAMES if not math.isfinite(parameters[name])]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    path.write_text("".join(f"{name} {parameters[name]:.9g}\n" for name in NAMES))


def corner():
    """The corner's files and conditions from signoff's environment."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run under signoff") from None


def main():
    try:
        folder, header, netlist, vdd, temp = corner()
        parameters, _ = block_runs(folder, header, netlist, vdd, temp)
        write_parameters(parameters, folder / "params.txt")
    except (BenchError, stage.RecordError, OSError) as error:
        sys.stderr.write(f"model_params: {error}\n")
        return 1
    for name in NAMES:
        print(f"{name} {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
