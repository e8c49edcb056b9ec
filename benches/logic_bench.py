import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SOURCES = ["rtl/dogwatch_cal.sv", "model/dogwatch_modulator.sv", "benches/logic_bench.sv"]
BIT_DELAYS_NS = (0, 5, 10)
IDEAL = "model/ideal_parameters.txt"


def figure(log, name, source):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"logic_bench: {len(values)} lines of {name} in {source}")
    return int(values[0])


def simulate(program, folder, parameters, lowrange, delay):
    log = folder / f"logic_bench_lowrange{lowrange}_delay{delay}ns.log"
    command = [str(program), f"+parameters={parameters}", f"+lowrange={lowrange}",
               f"+bit_delay_ns={delay}", "+noise=0", "+seed=1"]
    with open(log, "w") as stream:
        run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
    return run.returncode, log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--high-parameters", default=IDEAL)
    parser.add_argument("--low-parameters", default=IDEAL)
    arguments = parser.parse_args()
    parameters = {0: Path(arguments.high_parameters).resolve(),
                  1: Path(arguments.low_parameters).resolve()}
    for path in parameters.values():
        if not path.is_file():
            sys.exit(f"logic_bench: no parameter file {path}")

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # BUILD
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module",
         "logic_bench", "--Mdir", str(folder / "logic_bench_obj"), "-o", "logic_bench", *SOURCES],
        capture_output=True, text=True)
    build_log = folder / "logic_bench_build.log"
    build_log.write_text(build.stdout + build.stderr)
    program = folder / "logic_bench_obj" / "logic_bench"
    if build.returncode != 0 or not program.is_file():
        sys.exit(f"logic_bench: Verilator build failed, see {build_log}")

    # RUNS
    # Two simulations at a time, one for each range
    runs = [(lowrange, delay) for delay in BIT_DELAYS_NS for lowrange in (0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(
            lambda run: simulate(program, folder, parameters[run[0]], *run), runs))

    failures = 0
    for status, log in results:
        text = log.read_text()
        if status != 0 or "failures = " not in text:
            sys.exit(f"logic_bench: the simulation failed, see {log}")
        if figure(text, "searches", log.name) == 0:
            sys.exit(f"logic_bench: no search ran in {log}")
        failures += figure(text, "failures", log.name)
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{log.stem.removeprefix('logic_bench_')}: {line}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
