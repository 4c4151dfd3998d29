#!/usr/bin/env python3
"""Logic bench of fromb_ctrl: the self-checking testbench around the filter model and the reset test in Icarus.

Run by signoff as the command bench logic, or directly as scripts/logic.py --model FILE.
"""

import argparse
import os
from pathlib import Path
import shutil
import subprocess
import sys

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fromb import simlog  # noqa: E402

RTL = ROOT / "rtl/fromb_ctrl.sv"
BENCH = ROOT / "tb/fromb_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb/fromb_ctrl_reset_tb.sv"
MODEL = ROOT / "model/fromb_model.sv"
TIME_LIMIT = 600
SEED = 1

BENCH_COUNTS = ("failures", "failures_ready", "failures_ready_drop", "failures_ready_early", "failures_banks",
                "failures_overlap", "failures_break_before_make", "failures_mixed_code", "failures_tone",
                "bench_errors", "unknowns", "writes", "loads", "resets", "clock_stops", "checks", "tone_checks")
BENCH_VALUES = ("tone_gain_db_code0", "tone_gain_db_code1", "tone_gain_db_code2", "tone_gain_db_code3",
                "tone_error_db_max")
RESET_COUNTS = ("unknowns", "unknown_state", "samples", "reset_windows")


class BenchError(RuntimeError):
    pass


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not end within {TIME_LIMIT} s") from None
    log = folder / f"{what.replace(' ', '_')}.log"
    log.write_text(done.stdout)
    return done, log


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def lint(folder):
    done, log = run([tool("verilator"), "--lint-only", "-Wall", str(RTL)], folder, "lint")
    if done.returncode != 0 or simlog.error_lines(done.stdout):
        raise BenchError(f"verilator lint of {RTL.name} failed; see {log}")
    return len(simlog.warning_lines(done.stdout))


def model_bench_verilator(folder, model):
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    # unreset registers start random rather than zero, so that the 2-state run can see them
    command = [tool("verilator"), "--binary", "--timing", "-Wno-fatal", "--x-assign", "unique",
               "--x-initial", "unique", "--top-module", "fromb_ctrl_tb", "-Mdir", str(build), "-j", "1",
               str(BENCH), str(RTL), str(model)]
    done, log = run(command, folder, "verilator build")
    binary = build / "Vfromb_ctrl_tb"
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator could not build the bench; see {log}")
    done, log = run([str(binary), "+verilator+rand+reset+2", f"+verilator+seed+{SEED}",
                     "+verilator+error+limit+1000000"], folder, "bench")
    return done, log


def model_bench_icarus(folder, model):
    image = folder / "bench.vvp"
    image.unlink(missing_ok=True)
    done, log = run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(RTL), str(model)], folder,
                    "icarus build")
    if done.returncode != 0 or not image.exists() or simlog.error_lines(done.stdout):
        raise BenchError(f"iverilog could not build the bench; see {log}")
    return run([tool("vvp"), "-n", str(image)], folder, "bench")


def model_bench(folder, model, simulator):
    if not model.is_file():
        raise BenchError(f"the model {model} does not exist")
    build = model_bench_verilator if simulator == "verilator" else model_bench_icarus
    done, log = build(folder, model)
    if done.returncode != 0:
        raise BenchError(f"the bench stopped with exit {done.returncode}; see {log}")
    found = simlog.figures(done.stdout, "bench finished", BENCH_COUNTS, BENCH_VALUES)

    # assertions of the model (a bank joined and parked at once) count as failures too
    found["model_errors"] = len(simlog.error_lines(done.stdout))
    if found["checks"] < 1000 or found["tone_checks"] < 4 or found["loads"] < 16:
        raise BenchError(f"the bench checked too little ({found['checks']} checks, {found['tone_checks']} tones, "
                         f"{found['loads']} loads); see {log}")
    return found


def reset_test(folder):
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    done, log = run([tool("iverilog"), "-g2012", "-o", str(image), str(RESET_BENCH), str(RTL)], folder,
                    "reset build")
    if done.returncode != 0 or not image.exists() or simlog.error_lines(done.stdout):
        raise BenchError(f"iverilog could not build the reset test; see {log}")
    done, log = run([tool("vvp"), "-n", str(image)], folder, "reset test")
    if done.returncode != 0 or simlog.error_lines(done.stdout):
        raise BenchError(f"the reset test failed to run; see {log}")
    found = simlog.figures(done.stdout, "reset test finished", RESET_COUNTS)
    if found["samples"] < 1000 or found["reset_windows"] < 3:
        raise BenchError(f"the reset test sampled too little; see {log}")
    return found


def main():
    parser = argparse.ArgumentParser(description="logic bench of fromb_ctrl")
    parser.add_argument("--model", type=Path, default=MODEL, help="real-number filter model (SystemVerilog)")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator")
    arguments = parser.parse_args()
    model = arguments.model if arguments.model.is_absolute() else ROOT / arguments.model

    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)

    warnings = lint(folder)
    bench = model_bench(folder, model, arguments.simulator)
    reset = reset_test(folder)

    print(f"logic bench around {model.relative_to(ROOT) if model.is_relative_to(ROOT) else model}", file=sys.stderr)
    for name in BENCH_COUNTS[1:] + BENCH_VALUES:
        if name != "unknowns":
            print(f"{name} = {bench[name]:.6g}" if isinstance(bench[name], float) else f"{name} = {bench[name]}")
    print(f"model_errors = {bench['model_errors']}")
    print(f"lint_warnings = {warnings}")
    print(f"bench_unknowns = {bench['unknowns']}")
    print(f"failures = {bench['failures'] + bench['model_errors'] + warnings}")
    print(f"unknown_state = {reset['unknown_state']}")
    print(f"reset_samples = {reset['samples']}")
    print(f"unknowns = {reset['unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, simlog.SimulationLogError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
