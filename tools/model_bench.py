#!/usr/bin/env python3
"""Stage model against the transistors at one corner, its parameters from block runs."""
import subprocess
import sys
from pathlib import Path

import model_params as blocks
import stage_measure as stage

# COMPARISON INPUTS
# One level in each region, each 25 mV or more from every threshold, none of
# them an input of the MDAC runs. A mid-scale conversion comes first and is not
# compared.
LEVELS = (-0.345, -0.205, -0.085, 0.025, 0.115, 0.215, 0.355)
MATCH_NS = 5.0

STAGE_COLUMNS = ("time", "v(clk)", "v(enable)", "v(vinp_source)", "v(vinn_source)", *stage.COLUMNS[1:])


def comparison_stimulus():
    return blocks.level_sources((blocks.WARM_UP[0], *LEVELS))


# MODEL RUN
def source_conversions(data, vdd):
    """The transistor run's conversions, each input taken at its source ahead of the 50 Ohm."""
    result = []
    for conversion in stage.conversions(data, vdd):
        start = conversion["sample_ns"] * 1e-9
        vin = (stage.value_at(data["time"], data["v(vinp_source)"], start)
               - stage.value_at(data["time"], data["v(vinn_source)"], start))
        result.append(dict(conversion, vin=vin))
    return result


def replay(data, vdd, path):
    """The transistor run's input sources, clock and enable, one line a time point."""
    half = vdd / 2
    with open(path, "w") as out:
        for t, plus, minus, clk, enable in zip(data["time"], data["v(vinp_source)"], data["v(vinn_source)"],
                                               data["v(clk)"], data["v(enable)"]):
            out.write(f"{t * 1e9:.4f} {plus:.7f} {minus:.7f} {int(clk > half)} {int(enable > half)}\n")


def run_model(folder, parameters_path, stimulus_path):
    simulation = folder / "model.vvp"
    residues = folder / "model_residues.txt"
    sources = [blocks.ROOT / "model" / "metmdac_model.sv", blocks.ROOT / "rtl" / "sequencer.sv",
               blocks.ROOT / "tb" / "model_agreement_tb.sv"]
    for command in (["iverilog", "-g2012", "-o", str(simulation), *map(str, sources)],
                    ["vvp", "-n", str(simulation), f"+metmdac_params={parameters_path}",
                     f"+stimulus={stimulus_path}", f"+residues={residues}"]):
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "model.log").open("a").write(run.stdout + run.stderr)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise blocks.BenchError(f"{command[0]} failed, see {folder / 'model.log'}")
    return read_model_residues(residues)


def read_model_residues(path):
    result = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 3 or len(words[2]) != 6 or set(words[2]) - {"0", "1"}:
            raise stage.RecordError(f"{path}:{number}: not 'time residue code'")
        try:
            end_ns, residue = float(words[0]), float(words[1])
        except ValueError:
            raise stage.RecordError(f"{path}:{number}: not a number") from None
        bits = [bit == "1" for bit in reversed(words[2])]
        result.append(dict(end_ns=end_ns, residue=residue, bits=bits))
    return result


# COMPARISON
def compare(transistor, model, expected):
    """Largest model and ideal differences from the transistors over the compared conversions."""
    if len(transistor) != expected:
        raise stage.RecordError(f"{len(transistor)} transistor conversions compared, {expected} expected")
    rows = []
    for conversion in transistor:
        near = [m for m in model if abs(m["end_ns"] - conversion["end_ns"]) < MATCH_NS]
        if len(near) != 1:
            raise stage.RecordError(f"no single model conversion at {conversion['end_ns']:.1f} ns")
        k = sum(conversion["bits"]) - 3
        ideal = 4 * conversion["vin"] - k * stage.VREF
        rows.append(dict(conversion, model=near[0]["residue"], model_bits=near[0]["bits"], ideal=ideal,
                         model_error=near[0]["residue"] - conversion["residue"],
                         ideal_error=ideal - conversion["residue"]))
    agreement = max(abs(r["model_error"]) for r in rows) * 1e3
    ideal = max(abs(r["ideal_error"]) for r in rows) * 1e3
    if ideal <= 0:
        raise stage.RecordError("the ideal stage matches the transistors exactly, so no ratio can be formed")
    return dict(rows=rows, agreement_mv=agreement, ideal_mv=ideal, agreement_ratio=agreement / ideal)


def report(result, parameters, out):
    for name in blocks.NAMES:
        out.write(f"parameter {name} {parameters[name]:.6g}\n")
    for number, row in enumerate(result["rows"]):
        out.write(f"conversion {number}: vin {row['vin'] * 1e3:+.2f} mV transistors {row['residue'] * 1e3:+.3f} mV "
                  f"model {row['model_error'] * 1e3:+.3f} mV ideal {row['ideal_error'] * 1e3:+.3f} mV from them\n")
    out.write(f"agreement_mv = {result['agreement_mv']:.4f}\n")
    out.write(f"ideal_mv = {result['ideal_mv']:.4f}\n")
    out.write(f"agreement_ratio = {result['agreement_ratio']:.4f}\n")


def main():
    try:
        folder, header, netlist, vdd, temp = blocks.corner()
        extra = [("stage", "benches/model_stage.sp", comparison_stimulus())]
        parameters, _ = blocks.block_runs(folder, header, netlist, vdd, temp, extra)
        blocks.write_parameters(parameters, folder / "params.txt")

        data = stage.read_record(folder / "stage" / "stage.txt", STAGE_COLUMNS)
        transistor = source_conversions(data, vdd)[1:]
        replay(data, vdd, folder / "replay.txt")
        model = run_model(folder, folder / "params.txt", folder / "replay.txt")
        result = compare(transistor, model, len(LEVELS))
    except (blocks.BenchError, stage.RecordError, OSError) as error:
        sys.stderr.write(f"model_bench: {error}\n")
        return 1
    report(result, parameters, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
