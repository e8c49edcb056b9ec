import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/dogwatch_cal.sv", "benches/logic_reset.sv"]


def figure(log, name, source):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"logic_reset: {len(values)} lines of {name} in {source}")
    return int(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_reset.vvp"

    # BUILD
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *SOURCES],
                           capture_output=True, text=True)
    build_log = folder / "logic_reset_build.log"
    build_log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"logic_reset: iverilog failed, see {build_log}")

    # RUN
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    run_log = folder / "logic_reset_run.log"
    run_log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        sys.exit(f"logic_reset: vvp failed, see {run_log}")

    if figure(run.stdout, "samples", run_log.name) == 0:
        sys.exit("logic_reset: no output was sampled")
    print(f"unknown_outputs = {figure(run.stdout, 'unknown_outputs', run_log.name)}")


if __name__ == "__main__":
    main()
