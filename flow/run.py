import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("flow/config.mk").resolve()
SDC = Path("flow/constraint.sdc").resolve()
DERATE = 0.05
CORNER_LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design dogwatch_cal
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "worst_setup_ns [worst_slack -max]"
puts "worst_hold_ns [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def make_command(work, *targets, **variables):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    command += [f"{name}={value}" for name, value in variables.items()]
    return command + list(targets)


def run_logged(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_variables(work, names):
    output = subprocess.run(make_command(work, *[f"print-{name}" for name in names]),
                            capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", output.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if output.returncode != 0 or missing:
        raise FlowError(f"the flow did not give {', '.join(missing) or 'its variables'}")
    return {name: values[name].strip() for name in names}


def read_report(path):
    if not Path(path).is_file():
        raise FlowError(f"missing report {path}")
    return Path(path).read_text()


def last_count(text, pattern, source):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no line matching '{pattern}' in {source}")
    return int(counts[-1])


# VIOLATIONS
def routing_violations(reports, logs):
    marked = read_report(f"{reports}/5_route_drc.rpt").count("violation type:")
    logged = last_count(read_report(f"{logs}/5_2_route.log"),
                        r"Number of violations = (\d+)\.", "5_2_route.log")
    if marked != logged:
        raise FlowError(f"5_route_drc.rpt marks {marked} violations, 5_2_route.log counts {logged}")
    return marked


def antenna_violations(logs):
    return last_count(read_report(f"{logs}/5_2_route.log"),
                      r"Found (\d+) net violations\.", "5_2_route.log")


def drc_violations(reports):
    database = read_report(f"{reports}/6_drc.lyrdb")
    if "<report-database>" not in database:
        raise FlowError("6_drc.lyrdb is not a KLayout report")
    count = read_report(f"{reports}/6_drc_count.rpt").strip()
    if not count.isdigit() or int(count) != database.count("<value>"):
        raise FlowError(f"6_drc_count.rpt reads '{count}' against 6_drc.lyrdb")
    return int(count)


# TIMING
def parse_timing(text, source):
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.S | re.M)
    if section is None:
        raise FlowError(f"no check_setup section in {source}")
    if section.group(1).strip():
        raise FlowError(f"check_setup reports in {source}: {section.group(1).strip()}")
    if re.search(r"^(Error|Warning)", text, re.M):
        raise FlowError(f"OpenSTA errors or warnings in {source}")

    slacks = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^worst_{check}_ns (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"{len(values)} worst_{check}_ns lines in {source}")
        try:
            slack = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable worst_{check}_ns '{values[0]}' in {source}") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"worst_{check}_ns {slack} in {source} times no path")
        slacks[check] = slack
    return slacks


def corner_slacks(work, corner, library, results):
    script = Path(work, f"sta_{corner}.tcl")
    log = Path(work, f"sta_{corner}.log")
    script.write_text(STA_SCRIPT.format(
        library=library, netlist=f"{results}/6_final.v", spef=f"{results}/6_final.spef",
        sdc=SDC, early=1 - DERATE, late=1 + DERATE))
    for path in (library, f"{results}/6_final.v", f"{results}/6_final.spef"):
        if not Path(path).is_file():
            raise FlowError(f"missing {path}")
    run_logged(["sta", "-no_init", "-no_splash", "-exit", str(script)], log)
    return parse_timing(log.read_text(), log.name)


def main():
    started = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", "build"), "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # FLOW
    run_logged(make_command(work), work / "make.log")
    paths = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "KLAYOUT_DRC_FILE",
                                  *CORNER_LIBRARIES.values()])

    # DRC
    # The platform's deck asks for four threads, so a copy for one thread is run.
    deck = Path(paths["KLAYOUT_DRC_FILE"]).read_text()
    if len(re.findall(r"^threads\(\d+\)$", deck, re.M)) != 1:
        raise FlowError("the platform's DRC deck sets its threads other than on one line")
    one_thread = work / "drc_one_thread.lydrc"
    one_thread.write_text(re.sub(r"^threads\(\d+\)$", "threads(1)", deck, flags=re.M))
    run_logged(make_command(work, "drc", KLAYOUT_DRC_FILE=one_thread), work / "drc.log")

    violations = (routing_violations(paths["REPORTS_DIR"], paths["LOG_DIR"])
                  + drc_violations(paths["REPORTS_DIR"])
                  + antenna_violations(paths["LOG_DIR"]))

    # TIMING
    figures = {"violations": violations}
    for corner, variable in CORNER_LIBRARIES.items():
        slacks = corner_slacks(work, corner, paths[variable], paths["RESULTS_DIR"])
        figures[f"setup_{corner}_ns"] = slacks["setup"]
        figures[f"hold_{corner}_ns"] = slacks["hold"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {time.monotonic() - started:.0f} s elapsed, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
