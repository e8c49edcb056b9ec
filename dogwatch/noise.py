import math
import os
import re
import sys

import numpy as np

from dogwatch import spice

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
CLOCK_HZ = 1e6
BAND_HZ = 1950
SAMPLE_SPACING = 0.5e-6     # end of the dump to the end of the next transfer
INPUT_GAIN = 0.2
FULL_SCALE = {0: 0.9, 1: 0.45}
CELL = "cds_integrator"
SCHEMATIC = "circuits/cds_integrator.spice"
NOISE_DECK = "benches/noise/first_integrator.sp"
ISLAND_DECK = "benches/noise/island.sp"
ISLAND_HZ = 1e6
SUM_TOLERANCE = 1e-6
TOTAL_TOLERANCE = 0.01

# Sampled plates of the first integrator (both halves) and the ranges that switch them
PLATES = {
    "c1": (("XC1P", "XC1N"), (0, 1)),
    "c1l": (("XC1LP", "XC1LN"), (1,)),
    "cr": (("XCRP", "XCRN"), (0, 1)),
    "ct": (("XCTP", "XCTN"), (0, 1)),
}
INPUT_CAPACITORS = {0: ("XC1P",), 1: ("XC1P", "XC1LP")}

# Where each noise generator of the noise deck belongs. Plate switches and the input source
# are left out, because the plates' kT/C already holds all the noise of the network that
# samples each plate. The references and the trim DAC sit behind plate switches too, so
# adding them is a slight overcount.
DECK_ROLES = {"xref1": "plate", "rinp": "plate", "rinn": "plate",
              "xtrim": "reference", "rrefp": "reference", "rrefn": "reference",
              "rcm": "reference", "xbias": "bias", "ribias": "bias", "xint2": "next_stage"}
# S3 and S5 each leave the noise of the mesh that they open (C2 or C3, the output and C_X) on
# the island. The two networks hold it at X, so these events are taken from the X noise as the
# OTA's is, not as kT/C of one capacitor. S4 counts only through its noise at X in P1, since the
# dump network sets the island charge again whatever S4 left on C3.
X_SOURCES = ("ota", "c2_switch", "c3_switch", "reference", "bias", "next_stage", "other")
PLATE_NODES = {"ap", "an", "alp", "aln", "tp", "tn"}


# ARITHMETIC

def ktc_rms(capacitance, temp_c):
    """rms voltage of kT/C noise on a capacitor at temp_c."""
    if capacitance <= 0 or temp_c <= -CELSIUS:
        raise ValueError("capacitance and absolute temperature must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + CELSIUS) / capacitance)


def in_band(sigma_per_cycle, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """In-band rms of white sampled noise of rms sigma_per_cycle."""
    if sigma_per_cycle < 0 or not 0 < band_hz <= clock_hz / 2:
        raise ValueError("sigma must be non-negative and the band within Nyquist")
    return sigma_per_cycle * math.sqrt(2 * band_hz / clock_hz)


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("need finite non-negative rms values")
    return float(np.sqrt(np.sum(values ** 2)))


def plate_sigmas(capacitance, input_capacitance, temp_c, lowrange):
    """Per-cycle input-referred sigma (V, differential) of each plate's switching events.

    Each plate is sampled at the end of P1 and dumped at the end of P2, and each event leaves
    kT C of charge variance, so a plate gives 2 kT C a cycle. Both halves add, and the
    differential input charge is C_in v, so a plate's variance is 4 kT C / C_in^2. The low-range
    plate C1L floats in the high range and has no events there.
    """
    if input_capacitance <= 0:
        raise ValueError("input capacitance must be positive")
    kt = BOLTZMANN * (temp_c + CELSIUS)
    sigmas = {}
    for source, (_, ranges) in PLATES.items():
        if lowrange in ranges:
            if capacitance[source] <= 0:
                raise ValueError(f"{source}: capacitance must be positive")
            sigmas[source] = math.sqrt(4 * kt * capacitance[source]) / input_capacitance
    return sigmas


def sampled_variance(freq, density_p1, density_p2, spacing=SAMPLE_SPACING):
    """Variance of one generator's share of e_dump - e_transfer, two samples spacing apart.

    density_p1 and density_p2 are the generator's output densities (V/rtHz) in the two
    networks. The generator is the same in both, so the low-frequency part (offset, 1/f)
    cancels by cos(2 pi f spacing); the cosine is integrated exactly over each interval of a
    piecewise-linear amplitude, so a coarse log grid does not alias it.
    """
    freq = np.asarray(freq, dtype=float)
    s1 = np.asarray(density_p1, dtype=float) ** 2
    s2 = np.asarray(density_p2, dtype=float) ** 2
    if freq.ndim != 1 or freq.size < 2 or s1.shape != freq.shape or s2.shape != freq.shape:
        raise ValueError("frequency and densities must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s1)) and np.all(np.isfinite(s2))):
        raise ValueError("frequency or density holds nan or inf")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise ValueError("frequency must rise from zero or above")
    direct = np.trapezoid(s1 + s2, freq)
    amplitude = np.sqrt(s1 * s2)
    omega = 2 * np.pi * spacing
    slope = np.diff(amplitude) / np.diff(freq)
    f0, f1 = freq[:-1], freq[1:]

    def antiderivative(f, start, value0):
        level = value0 + slope * (f - start)
        return level * np.sin(omega * f) / omega + slope * np.cos(omega * f) / omega ** 2

    crossed = np.sum(antiderivative(f1, f0, amplitude[:-1]) - antiderivative(f0, f0, amplitude[:-1]))
    variance = float(direct - 2 * crossed)
    if variance < -1e-9 * direct:
        raise ValueError("sampled variance came out negative")
    return max(variance, 0.0)


def noise1(sigma_input_v, lowrange):
    """Per-cycle sigma as a step of the model's state x1, in units of the reference."""
    return sigma_input_v * INPUT_GAIN / FULL_SCALE[lowrange]


# NETLISTS

def _logical_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def cell_instances(path, cell=CELL):
    """Instances of one subcircuit as name: (nodes, model), lower case."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    instances, inside, found = {}, False, False
    for line in _logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xcrm":
            fields = [word.lower() for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise ValueError(f"{path}: cannot read instance line {line!r}")
            instances[keyword] = (fields[:-1], fields[-1])
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if not instances:
        raise ValueError(f"{path}: subcircuit {cell} holds no instances")
    return instances


def capacitor_geometry(path, names):
    """(w, l, m) of the named MIM instances of the schematic."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in _logical_lines(path):
        words = line.split()
        if words and words[0].lower() in wanted:
            if len(words) < 4 or words[3] != "sky130_fd_pr__cap_mim_m3_1":
                raise ValueError(f"{path}: {words[0]} is not a MIM capacitor")
            values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                found[words[0].lower()] = (float(values["w"]), float(values["l"]),
                                           int(values.get("m", 1)))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: cannot read the size of {words[0]}") from None
    missing = wanted - set(found)
    if missing:
        raise ValueError(f"{path}: no capacitor {', '.join(sorted(missing))}")
    return found


def device_role(nodes, model):
    """Source that a device of the first integrator feeds (MOSFET nodes d g s b)."""
    if model == "ota_main" or any(node.startswith("xota_") for node in nodes):
        return "ota"
    if len(nodes) != 4:
        return "other"
    if nodes[1] == "s3":
        return "c2_switch"
    if nodes[1] in ("s4", "s5"):
        return "c3_switch"
    if PLATE_NODES & {nodes[0], nodes[2]}:
        return "plate"
    return "other"


def generator_role(name, instances):
    """Source of one leaf noise generator, from its ngspice name."""
    match = re.fullmatch(r"onoise(?:\.[mrd]\.|_[mrd]\.|_)(.+)", name)
    if not match:
        raise ValueError(f"cannot read noise generator {name!r}")
    path = match.group(1).split(".")
    top = path[0]
    if top == "xdut":
        if len(path) < 2 or path[1] not in instances:
            raise ValueError(f"noise generator {name!r} names no instance of {CELL}")
        return device_role(*instances[path[1]])
    if len(path) == 1:
        top = top.rsplit("_", 1)[0]
    if top not in DECK_ROLES:
        raise ValueError(f"noise generator {name!r} belongs to no known part of the deck")
    return DECK_ROLES[top]


def leaf_generators(names):
    """Generators that ngspice does not split further (a device's total is left out)."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    present, parents = set(names), set()
    for name in names:
        for index, char in enumerate(name):
            if char in "._" and name[:index] in present:
                parents.add(name[:index])
    return [name for name in names if name not in parents]


# RAW FILES

def read_raw(path):
    """Vectors of a real binary ngspice raw file holding one plot."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip()] = (value.strip(), index)
    try:
        count = int(fields["No. Variables"][0])
        points = int(fields["No. Points"][0])
        first = fields["Variables"][1] + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags", ("",))[0] != "real":
        raise ValueError(f"{path}: only real plots are read")
    names = [line.split()[1] for line in header[first:first + count]]
    body = content[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points or points < 2:
        raise ValueError(f"{path}: truncated or malformed")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# NGSPICE RUNS

def printed_value(text, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"log holds {len(values)} values of {name}, not one")
    return float(values[0])


def noise_network(folder, phase, lowrange, header, netlist, instances):
    """Frequencies and the output density of every generator of one phase network, by source."""
    deck = spice.compose(NOISE_DECK, header, netlist, {"phase": phase, "lowrange": lowrange})
    text, cpu = spice.run(folder, deck)
    data = read_raw(os.path.join(folder, "noise.raw"))
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise ValueError(f"{folder}: raw file lacks the frequency or the output spectrum")
    freq = data["frequency"]
    leaves = leaf_generators(data)
    if not leaves:
        raise ValueError(f"{folder}: raw file holds no noise generators")
    groups = {}
    for name in leaves:
        role = generator_role(name, instances)
        groups.setdefault(role, {})[name] = data[name]
    summed = sum(data[name] ** 2 for name in leaves)
    if np.max(np.abs(summed - data["onoise_spectrum"] ** 2)) > SUM_TOLERANCE * np.max(summed):
        raise ValueError(f"{folder}: generators do not add up to the output spectrum")
    total = math.sqrt(np.trapezoid(data["onoise_spectrum"] ** 2, freq))
    printed = printed_value(text, "onoise_total")
    if abs(total - printed) > TOTAL_TOLERANCE * printed:
        raise ValueError(f"{folder}: integrated {total:g} V against ngspice's {printed:g} V")
    # res_high_po must show noise in .noise, or the trim DAC and bias terms mean nothing
    poly = [name for name in leaves if "rbody" in name and "thermal" in name]
    if not poly or min(np.max(data[name]) for name in poly) <= 0:
        raise ValueError(f"{folder}: the poly resistors make no noise")
    return freq, groups, cpu


def island_capacitance(folder, lowrange, header, netlist):
    """Differential capacitance on each virtual ground and the sampled capacitors, at the corner."""
    names = [name for pair, _ in PLATES.values() for name in pair]
    geometry = capacitor_geometry(SCHEMATIC, names)
    extra = ["* CAPACITOR UNITS", "* the sampled capacitors, sized as in the schematic"]
    for name, (width, length, count) in geometry.items():
        extra.append(f"Vunit_{name} unit_{name} 0 dc 0 ac 1")
        extra.append(f"Xunit_{name} unit_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length} m={count}")
    extra += [".control", "set num_threads=1", f"ac lin 1 {ISLAND_HZ:g} {ISLAND_HZ:g}",
              "print i(vxp) i(vxn)"] + [f"print i(vunit_{name})" for name in geometry] + [".endc"]
    deck = spice.compose(ISLAND_DECK, header, netlist, {"lowrange": lowrange}, extra)
    text, cpu = spice.run(folder, deck)

    def capacitance(source, amplitude):
        values = re.findall(rf"^i\({re.escape(source)}\)\s*=\s*(\S+),\s*(\S+)", text,
                            re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise ValueError(f"{folder}: log holds {len(values)} values of i({source}), not one")
        # a source's current flows into its positive node, so a capacitor draws -j w C V
        value = -float(values[0][1]) / (2 * np.pi * ISLAND_HZ * amplitude)
        if value <= 0:
            raise ValueError(f"{folder}: i({source}) gives no capacitance")
        return value

    # XN is driven in antiphase
    island = (capacitance("vxp", 0.5) + capacitance("vxn", -0.5)) / 2
    units = {name: capacitance(f"vunit_{name}", 1.0) for name in geometry}
    return island, units, cpu


# ESTIMATE

def estimate(folder, temp_c, lowrange, header, netlist):
    """Per-source and total noise, input-referred, with the CPU time of each run."""
    instances = cell_instances(netlist)
    cx, units, cpu_island = island_capacitance(os.path.join(folder, "island"), lowrange, header,
                                               netlist)
    capacitance = {source: sum(units[name.lower()] for name in pair) / 2
                   for source, (pair, _) in PLATES.items()}
    input_capacitance = sum(units[name.lower()] for name in INPUT_CAPACITORS[lowrange])
    if cx <= capacitance["c1"] + capacitance["cr"] + capacitance["ct"]:
        raise ValueError(f"C_X = {cx:g} F is less than the capacitors wired to X")
    sigmas = plate_sigmas(capacitance, input_capacitance, temp_c, lowrange)

    freq1, groups1, cpu1 = noise_network(os.path.join(folder, "p1"), 1, lowrange, header,
                                         netlist, instances)
    freq2, groups2, cpu2 = noise_network(os.path.join(folder, "p2"), 2, lowrange, header,
                                         netlist, instances)
    if freq1.shape != freq2.shape or np.any(freq1 != freq2):
        raise ValueError("the two networks were swept over different frequencies")
    zero = np.zeros_like(freq1)
    # The island keeps C_X e at each opening of S3 and S5, and the state takes the difference,
    # so a sampled error e reaches the input as C_X e / C_in.
    for source in X_SOURCES:
        names = set(groups1.get(source, {})) | set(groups2.get(source, {}))
        variance = sum(sampled_variance(freq1, groups1.get(source, {}).get(name, zero),
                                        groups2.get(source, {}).get(name, zero))
                       for name in names)
        if names:
            sigmas[source] = cx / input_capacitance * math.sqrt(variance)
    for required in ("ota", "c2_switch", "c3_switch"):
        if sigmas.get(required, 0) <= 0:
            raise ValueError(f"no noise from {required}: the deck or the netlist is not as expected")
    total = root_sum_square(sigmas.values())
    return {"sigmas": sigmas, "total": total,
            "in_band": {**{source: in_band(sigma) for source, sigma in sigmas.items()},
                        "total": in_band(total)},
            "cx": cx, "input_capacitance": input_capacitance,
            "cpu": {"island": cpu_island, "p1": cpu1, "p2": cpu2}, "estimate": True}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        lowrange = float(os.environ["SIGNOFF_LOWRANGE"])
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set")
    if lowrange not in FULL_SCALE:
        raise SystemExit(f"SIGNOFF_LOWRANGE = {lowrange}: must be 0 or 1")
    lowrange = int(lowrange)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SystemExit(f"{path}: no such file")
    result = estimate(os.path.join(os.path.abspath(folder), "noise"), temp_c, lowrange,
                      os.path.abspath(header), os.path.abspath(netlist))
    print("note: noise is an estimate from .noise of the static P1 and P2 networks and kT/C of "
          "the plate events, since ngspice has no periodic noise analysis")
    for source, sigma in result["sigmas"].items():
        print(f"noise_{source}_uv = {1e6 * result['in_band'][source]:.6g}")
        print(f"noise_{source}_cycle_uv = {1e6 * sigma:.6g}")
    print(f"noise_total_uv = {1e6 * result['in_band']['total']:.6g}")
    print(f"noise_total_cycle_uv = {1e6 * result['total']:.6g}")
    print(f"noise1 = {noise1(result['total'], lowrange):.6g}")
    print(f"noise_cx_ff = {1e15 * result['cx']:.6g}")
    print(f"noise_cin_ff = {1e15 * result['input_capacitance']:.6g}")
    for run, seconds in result["cpu"].items():
        print(f"noise_cpu_{run}_s = {seconds:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"noise: {error}")
