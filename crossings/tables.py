"""Print the figure tables of doc/crossings.rst from the logs of `make crossings`."""
import sys
import tomllib
from pathlib import Path

CORNERS = {
    "slow_cold": "SC", "fast_hot_low_supply": "FHL", "slow_hot": "SH",
    "fast_cold_high_supply": "FCH", "slow_low_passives": "SLP", "fast_high_passives": "FHP",
}
BENCHES = {
    "bias": ("Bias", "Currents in uA, voltages in V. vrp1_drop_v is VDD less VRP1."),
    "comparator": ("Comparator", "Thresholds, offset and hysteresis in mV, times in ns."),
    "clock_gen": ("Clock generator", "All in ns."),
    "loop": ("First integrator loop", "Phase margins in deg, tail_vsd in V, dc_gain_db in dB."),
    "loop2": ("Second integrator loop", "Phase margins in deg, dc_gain_db in dB."),
    "trim_taps": ("Trim DAC taps", "In mV; monotonic is 1 when all 64 codes rise."),
    "trim": ("Trim step", "Offsets and the step in uV, charges in fC, cm_error_mv in mV."),
    "offset": ("First integrator offset", "offset_uv in uV, cm_error_mv in mV."),
}


def limits(config):
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    found = {}
    for row in rows:
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}"
        elif low is not None:
            text = f"{low:g} min"
        elif high is not None:
            text = f"{high:g} max"
        else:
            continue
        found[row["figure"]] = text
    return found


def figures(log, bench, corner):
    prefix = f"{bench} {corner}: "
    for line in Path(log).read_text().splitlines():
        if line.startswith(prefix):
            pairs = (item.split("=", 1) for item in line[len(prefix):].split(", "))
            # raw measures of the comparator and edge times of the clock generator stay in the logs
            return {name: value for name, value in pairs if not name.startswith(("t_", "d_"))}
    raise SystemExit(f"{log}: no line starting '{prefix}'")


def table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(text + [rule])


def main(folder="build/crossings", config="crossings/crossings.toml", *benches):
    bounds = limits(config)
    for bench, (title, units) in BENCHES.items():
        if benches and bench not in benches:
            continue
        columns = {corner: figures(f"{folder}/{bench}.{corner}.log", bench, corner) for corner in CORNERS}
        names = list(columns["slow_cold"])
        rows = [["figure", "limit"] + list(CORNERS.values())]
        rows += [[name, bounds.get(f"{bench}.{name}", "")] + [columns[c].get(name, "") for c in CORNERS]
                 for name in names]
        print(f"{title}\n{'~' * len(title)}\n")
        print(f"Each column was made by ``signoff sim crossings/crossings.toml {bench} --corner CORNER --out")
        print(f"build/crossings/{bench}.CORNER`` with CORNER its crossing.\n{units}\n")
        print(table(rows) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
