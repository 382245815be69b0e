#!/usr/bin/env python3
"""Wake-up time, first residue and ready behaviour of a wake bench record."""
import sys

import stage_measure as stage

VCM = 0.55
WAKE_LIMIT_S = 2e-6
COLUMNS = ("time", "v(enable)", "v(ready)", "v(vinp)", "v(vinn)", stage.SAMPLE, stage.JUDGE,
           "v(resp)", "v(resn)", *(f"v(d{i})" for i in range(6)))


def enable_windows(time, enable, half):
    rises = stage.rising_edges(time, enable, half)
    falls = stage.falling_edges(time, enable, half)
    windows = []
    for start in rises:
        later = [t for t in falls if t > start]
        windows.append((start, later[0] if later else time[-1], bool(later)))
    return windows


def measure(data, vdd):
    time = data["time"]
    half = vdd / 2
    ready_rises = stage.rising_edges(time, data["v(ready)"], half)
    windows = enable_windows(time, data["v(enable)"], half)
    if not windows:
        raise stage.RecordError("enable never rises")
    judged = [stage.judge(c) for c in stage.conversions(data, vdd)]

    # READY WHILE DISABLED
    false_ready = sum(1 for t in ready_rises if not any(a <= t < b for a, b, _ in windows))
    if stage.value_at(time, data["v(ready)"], time[0]) > half:
        false_ready += 1
    for start, end, closed in windows:
        if closed and stage.value_at(time, data["v(ready)"], end + 10e-9) > half:
            false_ready += 1

    # EACH WAKE
    wakes = []
    for start, end, closed in windows:
        inside = [t for t in ready_rises if start <= t < end]
        if inside:
            ready = inside[0]
            first = [c for c in judged if c["sample_ns"] * 1e-9 > ready and c["end_ns"] * 1e-9 <= end]
            if not first:
                raise stage.RecordError(f"no conversion after ready at {ready * 1e6:.3f} us")
            conversion = first[0]
            if conversion["error_mv"] is None:
                raise stage.RecordError("first conversion after ready is over range")
            resp = stage.value_at(time, data["v(resp)"], ready)
            resn = stage.value_at(time, data["v(resn)"], ready)
            wakes.append(dict(enable_us=start * 1e6, ready_us=(ready - start) * 1e6,
                              error_mv=conversion["error_mv"], wrong_bits=conversion["wrong_bits"],
                              vocm_mv=((resp + resn) / 2 - VCM) * 1e3))
        elif end - start >= WAKE_LIMIT_S:
            wakes.append(dict(enable_us=start * 1e6, ready_us=(end - start) * 1e6,
                              error_mv=None, wrong_bits=0, vocm_mv=None))
    done = [w for w in wakes if w["error_mv"] is not None]
    if not done:
        raise stage.RecordError("no wake reached ready")
    return dict(
        wakes=wakes,
        ready_us=max(w["ready_us"] for w in wakes),
        first_residue_error_mv=max(abs(w["error_mv"]) for w in done),
        first_code_misses=sum(w["wrong_bits"] for w in done),
        vocm_at_ready_mv=max(abs(w["vocm_mv"]) for w in done),
        false_ready=false_ready,
    )


def report(result, out):
    for w in result["wakes"]:
        if w["error_mv"] is None:
            out.write(f"wake at {w['enable_us']:.3f} us: no ready within {w['ready_us']:.3f} us\n")
        else:
            out.write(f"wake at {w['enable_us']:.3f} us: ready after {w['ready_us']:.3f} us, "
                      f"first residue error {w['error_mv']:+.3f} mV, common mode {w['vocm_mv']:+.2f} mV\n")
    out.write(f"ready_us = {result['ready_us']:.4f}\n")
    out.write(f"first_residue_error_mv = {result['first_residue_error_mv']:.4f}\n")
    out.write(f"first_code_misses = {result['first_code_misses']}\n")
    out.write(f"vocm_at_ready_mv = {result['vocm_at_ready_mv']:.3f}\n")
    out.write(f"false_ready = {result['false_ready']}\n")


def main(argv):
    path = stage.record_path(argv, "wake.txt")
    return stage.judge_record("wake_measure", path, COLUMNS, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
