import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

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
BALANCE_TOLERANCE = 1e-7
TOTAL_TOLERANCE = 0.01
MIM = "sky130_fd_pr__cap_mim_m3_1"
PROBE_SCALE = 1e12          # the charge probe reads in pC
PROBE_NODE = "charge"

# Sampled plates of the first integrator (both halves) and the ranges that switch them
PLATES = {
    "c1": (("XC1P", "XC1N"), (0, 1)),
    "c1l": (("XC1LP", "XC1LN"), (1,)),
    "cr": (("XCRP", "XCRN"), (0, 1)),
    "ct": (("XCTP", "XCTN"), (0, 1)),
}
INPUT_CAPACITORS = {0: ("XC1P",), 1: ("XC1P", "XC1LP")}

# Where each noise generator of the noise deck belongs. Plate switches and the input source
# are left out of the total, which takes the plates' kT/C in their place; that is the share of
# an ideal virtual ground and an upper bound, and their own charge is printed beside it. The
# references and the trim DAC sit behind plate switches too, so adding them is a slight
# overcount.
DECK_ROLES = {"xref1": "plate", "rinp": "plate", "rinn": "plate",
              "xtrim": "reference", "rrefp": "reference", "rrefn": "reference",
              "rcm": "reference", "xbias": "bias", "ribias": "bias", "xint2": "next_stage"}
# The X-side switches open before any plate switch moves, so the island's charge changes only
# when S3 or S5 opens, and the charge that each leaves on P or R is the island's with its sign
# changed. Every source but the plates is counted by that charge, not by its noise at X times
# C_X, because above some 100 MHz the plates float behind their own switches and the island
# holds less than C_X. S4 counts only through the charge on P in P1, since the dump network
# sets the island charge again whatever S4 left on C3.
X_SOURCES = ("ota", "c2_switch", "c3_switch", "reference", "bias", "next_stage", "other")
# The input select's switches sit in series with the input switches, behind the same plates.
PLATE_NODES = {"ap", "an", "alp", "aln", "tp", "tn", "selp", "seln"}

# The node whose charge each network leaves behind: S3 opens P (C2) at the end of the transfer,
# S5 opens R (C3) at the end of the dump.
PROBED_NODES = {1: ("pp", "pn"), 2: ("rp", "rn")}

# Device groups of the first OTA, by the channel nets of each MOSFET as named inside ota_main
OTA_GROUPS = ("input_pair", "sinks", "cascodes", "sources", "tail", "boosters", "cmfb")
BOOSTER_NETS = {"bnsp", "bndp", "bnsn", "bndn", "bpsp", "bpdp", "bpsn", "bpdn",
                "gnp", "gnn", "gpp", "gpn"}
CMFB_NETS = {"cstp", "csbp", "cstn", "csbn"}
OTA_CHANNELS = {
    "input_pair": ({"fp", "ts"}, {"fn", "ts"}, {"ts"}),
    "sinks": ({"fp", "vss"}, {"fn", "vss"}),
    "cascodes": ({"outp", "fp"}, {"outn", "fn"}, {"outp", "tp"}, {"outn", "tn"}),
    "sources": ({"tp", "vdd"}, {"tn", "vdd"}),
    "tail": ({"ts", "vdd"},),
}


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


GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(5)


def sampled_variance(freq, density_p1, density_p2, spacing=SAMPLE_SPACING):
    """Variance of one generator's share of e_dump - e_transfer, two samples spacing apart.

    density_p1 and density_p2 are the generator's output densities (V/rtHz) in the two
    networks. The generator is the same in both, so the low-frequency part (offset, 1/f)
    cancels by cos(2 pi f spacing). Both amplitudes are taken as linear over each interval of
    the grid. Where an interval spans many periods of the cosine, a^2 + b^2 - 2 a b cos is
    integrated exactly, so a coarse log grid does not alias it; where it spans less than one
    radian, the integrand is taken as (a - b)^2 + 4 a b sin^2 at Gauss points, which cannot
    cancel below zero when the two densities are nearly equal.
    """
    freq = np.asarray(freq, dtype=float)
    a = np.abs(np.asarray(density_p1, dtype=float))
    b = np.abs(np.asarray(density_p2, dtype=float))
    if freq.ndim != 1 or freq.size < 2 or a.shape != freq.shape or b.shape != freq.shape:
        raise ValueError("frequency and densities must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("frequency or density holds nan or inf")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise ValueError("frequency must rise from zero or above")
    omega = 2 * np.pi * spacing
    f0, f1 = freq[:-1], freq[1:]
    width = f1 - f0
    a0, a1, b0, b1 = a[:-1], a[1:], b[:-1], b[1:]
    direct = width * (a0 ** 2 + a0 * a1 + a1 ** 2 + b0 ** 2 + b0 * b1 + b1 ** 2) / 3

    # long intervals: the product a b = c0 + c1 u + c2 u^2 against the cosine, exactly
    c0 = a0 * b0
    c1 = (a0 * (b1 - b0) + b0 * (a1 - a0)) / width
    c2 = (a1 - a0) * (b1 - b0) / width ** 2

    def antiderivative(u, f):
        level, slope = c0 + c1 * u + c2 * u ** 2, c1 + 2 * c2 * u
        return (level * np.sin(omega * f) / omega + slope * np.cos(omega * f) / omega ** 2
                - 2 * c2 * np.sin(omega * f) / omega ** 3)

    long_share = direct - 2 * (antiderivative(width, f1) - antiderivative(0.0, f0))

    # short intervals: a form with no cancellation, at five Gauss points
    fraction = (GAUSS_NODES + 1) / 2
    points = f0[:, None] + width[:, None] * fraction
    a_at = a0[:, None] + (a1 - a0)[:, None] * fraction
    b_at = b0[:, None] + (b1 - b0)[:, None] * fraction
    integrand = (a_at - b_at) ** 2 + 4 * a_at * b_at * np.sin(omega * points / 2) ** 2
    short_share = integrand @ GAUSS_WEIGHTS * width / 2

    variance = float(np.sum(np.where(omega * width < 1, short_share, long_share)))
    if variance < -1e-9 * np.sum(direct):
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


def cell_elements(path, cell=CELL):
    """Ports and element lines of one subcircuit, as lower-case word lists."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    ports, elements, inside, found = [], [], False, False
    for line in _logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                found = True
                ports = [word.lower() for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append([word.lower() for word in words])
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return ports, elements


def cell_instances(path, cell=CELL):
    """Instances of one subcircuit as name: (nodes, model), lower case."""
    instances = {}
    for words in cell_elements(path, cell)[1]:
        if words[0][0] in "xcrm":
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise ValueError(f"{path}: cannot read instance line {' '.join(words)!r}")
            instances[words[0]] = (fields[:-1], fields[-1])
    if not instances:
        raise ValueError(f"{path}: subcircuit {cell} holds no instances")
    return instances


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def node_capacitors(path, node, cell=CELL):
    """Linear capacitors of one subcircuit on one node, as (other node, farads) for C elements
    and (other node, (w, l, m)) for MIM instances. Device junctions are left out."""
    found = []
    for words in cell_elements(path, cell)[1]:
        values = dict(word.split("=", 1) for word in words if "=" in word)
        fields = [word for word in words if "=" not in word]
        if words[0][0] == "c":
            if len(fields) >= 4:
                value = spice_number(fields[3])
            elif "c" in values:
                value = spice_number(values["c"])
            else:
                raise ValueError(f"{path}: cannot read the value of {words[0]}")
        elif words[0][0] == "x" and len(fields) == 4 and fields[3] == MIM:
            try:
                value = (float(values["w"]), float(values["l"]), int(values.get("m", 1)))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: cannot read the size of {words[0]}") from None
        else:
            continue
        ends = fields[1:3]
        if node in ends and ends[0] != ends[1]:
            found.append((ends[1] if ends[0] == node else ends[0], value))
    if not found:
        raise ValueError(f"{path}: no capacitor on {node} in {cell}")
    return found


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


def generator_path(name):
    """Instance path of one leaf noise generator, from its ngspice name."""
    match = re.fullmatch(r"onoise(?:\.[mrd]\.|_[mrd]\.|_)(.+)", name)
    if not match:
        raise ValueError(f"cannot read noise generator {name!r}")
    return match.group(1).split(".")


def generator_role(name, instances):
    """Source of one leaf noise generator, from its ngspice name."""
    path = generator_path(name)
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


def ota_group(nodes):
    """Device group of one MOSFET of the first OTA, from its nets (d g s b) as named inside
    ota_main."""
    if len(nodes) != 4:
        raise ValueError(f"OTA device on nets {nodes} is not a MOSFET")
    channel = {nodes[0], nodes[2]}
    if channel & BOOSTER_NETS:
        return "boosters"
    if channel & CMFB_NETS:
        return "cmfb"
    for group, channels in OTA_CHANNELS.items():
        if channel in channels:
            return group
    raise ValueError(f"OTA device on nets {' '.join(nodes)} falls in no group")


def ota_nets(path=SCHEMATIC):
    """Names inside ota_main of the first integrator's nets that reach the OTA's ports, from
    the schematic's OTA instance."""
    ports, _ = cell_elements(path, "ota_main")
    instance = cell_instances(path).get("xota")
    if instance is None or instance[1] != "ota_main" or len(instance[0]) != len(ports):
        raise ValueError(f"{path}: {CELL} has no OTA instance matching ota_main")
    return dict(zip(instance[0], ports))


def ota_grouper(netlist, instances):
    """Function from a generator name of the OTA to its device group. The schematic's OTA is
    the instance xota; in the extracted core the OTA is flat, so each device is placed by its
    nets, named xota_NET inside the OTA or by the core's own port nets."""
    hierarchical = {name for name, (_, model) in instances.items() if model == "ota_main"}
    inner = cell_instances(netlist, "ota_main") if hierarchical else {}
    outer = ota_nets()

    def group(name):
        path = generator_path(name)
        if len(path) < 2 or path[0] != "xdut" or path[1] not in instances:
            raise ValueError(f"noise generator {name!r} is not a device of {CELL}")
        if path[1] in hierarchical:
            if len(path) < 3 or path[2] not in inner:
                raise ValueError(f"noise generator {name!r} names no instance of ota_main")
            return ota_group(inner[path[2]][0])
        nodes = []
        for node in instances[path[1]][0]:
            if node.startswith("xota_"):
                nodes.append(node[len("xota_"):])
            elif node in outer:
                nodes.append(outer[node])
            else:
                raise ValueError(f"noise generator {name!r}: net {node} is not the OTA's")
        return ota_group(nodes)

    return group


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


def noise_run(output, source, first_hz=10, last_hz=100e9, per_decade=20):
    """Control block of a .noise run that writes every generator's density to noise.raw."""
    return [".control", "set num_threads=1",
            f"noise v({output}) {source} dec {per_decade} {first_hz:g} {last_hz:g} 1",
            "print onoise_total", "setplot previous", "write noise.raw", ".endc"]


def check_balance(text, folder):
    """The CMFB control level that the deck's search found, once its residual current is small."""
    residual = printed_value(text, "cmfb_balance_error")
    if abs(residual) > BALANCE_TOLERANCE:
        raise ValueError(f"{folder}: the CMFB search left {residual:g} A on the outputs")
    return printed_value(text, "cmfb_level")


def noise_densities(folder, deck):
    """Frequencies, the output density of every leaf generator and the CPU time of one .noise
    deck. The generators must add up to ngspice's own output spectrum and total."""
    text, cpu = spice.run(folder, deck)
    data = read_raw(os.path.join(folder, "noise.raw"))
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise ValueError(f"{folder}: raw file lacks the frequency or the output spectrum")
    freq = data["frequency"]
    leaves = leaf_generators(data)
    if not leaves:
        raise ValueError(f"{folder}: raw file holds no noise generators")
    summed = sum(data[name] ** 2 for name in leaves)
    if np.max(np.abs(summed - data["onoise_spectrum"] ** 2)) > SUM_TOLERANCE * np.max(summed):
        raise ValueError(f"{folder}: generators do not add up to the output spectrum")
    total = math.sqrt(np.trapezoid(data["onoise_spectrum"] ** 2, freq))
    printed = printed_value(text, "onoise_total")
    if abs(total - printed) > TOTAL_TOLERANCE * printed:
        raise ValueError(f"{folder}: integrated {total:g} V against ngspice's {printed:g} V")
    return freq, {name: data[name] for name in leaves}, cpu


def deck_nets(deck_path, netlist, cell=CELL):
    """Map from the cell's ports to the nets of the deck's Xdut line."""
    ports, _ = cell_elements(netlist, cell)
    lines = [line.split() for line in _logical_lines(deck_path)]
    rows = [words for words in lines if words and words[0].lower() == "xdut"]
    if len(rows) != 1 or len(rows[0]) != len(ports) + 2 or rows[0][-1].lower() != cell:
        raise ValueError(f"{deck_path}: needs one Xdut line of {cell} with its {len(ports)} ports")
    return dict(zip(ports, (net.lower() for net in rows[0][1:-1])))


def charge_probe(capacitors, nets, farads_of):
    """A noiseless source whose voltage is the charge on the probed node of the positive half
    less that of the negative half, in pC. capacitors holds, for each of the two nodes, its
    (other node, value) list from node_capacitors."""
    def deck_node(node):
        return nets.get(node, f"xdut.{node}")

    terms = []
    for (node, found), sign in zip(capacitors, ("+", "-")):
        for other, value in found:
            farads = farads_of(value)
            if not farads > 0:
                raise ValueError(f"capacitor from {node} to {other} has no positive value")
            difference = f"v({deck_node(node)})"
            if deck_node(other) != "0":
                difference += f"-v({deck_node(other)})"
            terms.append(f"{sign}{PROBE_SCALE * farads:.9g}*({difference})")
    lines = ["* CHARGE PROBE", f"B{PROBE_NODE} {PROBE_NODE} 0 v = 0"]
    lines += [f"+ {term}" for term in terms]
    return lines


def noise_network(folder, phase, lowrange, header, netlist, probe):
    """Frequencies and the probe's density from every generator of one phase network."""
    deck = spice.compose(NOISE_DECK, header, netlist, {"phase": phase, "lowrange": lowrange},
                         probe + noise_run(PROBE_NODE, "vin_src"))
    freq, densities, cpu = noise_densities(folder, deck)
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        check_balance(log.read(), folder)
    # res_high_po must show noise in .noise, or the trim DAC and bias terms mean nothing
    poly = [name for name in densities if "rbody" in name and "thermal" in name]
    if not poly or min(np.max(densities[name]) for name in poly) <= 0:
        raise ValueError(f"{folder}: the poly resistors make no noise")
    return freq, densities, cpu


def island_capacitance(folder, lowrange, header, netlist, extra_units=None):
    """Differential capacitance on each virtual ground, the sampled capacitors and any extra
    MIM units given as name: (w, l, m), at the corner."""
    names = [name for pair, _ in PLATES.values() for name in pair]
    geometry = {**capacitor_geometry(SCHEMATIC, names), **(extra_units or {})}
    extra = ["* CAPACITOR UNITS",
             "* the sampled capacitors, sized as in the schematic, and the MIM units of the probes"]
    for name, (width, length, count) in geometry.items():
        extra.append(f"Vunit_{name} unit_{name} 0 dc 0 ac 1")
        extra.append(f"Xunit_{name} unit_{name} 0 {MIM} w={width} l={length} m={count}")
    extra += [".control", "set num_threads=1", f"ac lin 1 {ISLAND_HZ:g} {ISLAND_HZ:g}",
              "print i(vxp) i(vxn)"] + [f"print i(vunit_{name})" for name in geometry] + [".endc"]
    deck = spice.compose(ISLAND_DECK, header, netlist, {"lowrange": lowrange}, extra)
    text, cpu = spice.run(folder, deck)
    check_balance(text, folder)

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


def schematic_core(netlist, path):
    """Copy of a netlist with its first integrator replaced by the schematic's, written to path."""
    with open(netlist) as source:
        lines = source.read().splitlines()
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            skipping = words[1].lower() in (CELL, "ota_main")
        if not skipping:
            kept.append(line)
        if len(words) > 0 and words[0].lower() == ".ends" and skipping:
            skipping = False
    if skipping:
        raise ValueError(f"{netlist}: a subcircuit has no .ends")
    with open(os.path.join(spice.ROOT, SCHEMATIC)) as source:
        kept += ["* the first integrator as drawn in the schematic"] + source.read().splitlines()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as output:
        output.write("\n".join(kept) + "\n")
    return path


# ESTIMATE

def estimate(folder, temp_c, lowrange, header, netlist):
    """Per-source and total noise, input-referred, with the OTA's device groups and the CPU
    time of each run."""
    instances = cell_instances(netlist)
    extracted = not any(model == "ota_main" for _, model in instances.values())
    group_of = ota_grouper(netlist, instances)
    probed = {phase: [(node, node_capacitors(netlist, node)) for node in nodes]
              for phase, nodes in PROBED_NODES.items()}
    sizes = sorted({value[:2] for pairs in probed.values() for _, found in pairs
                    for _, value in found if isinstance(value, tuple)})
    mim_units = {f"probe{index}": (width, length, 1) for index, (width, length) in enumerate(sizes)}
    cx, units, cpu_island = island_capacitance(os.path.join(folder, "island"), lowrange, header,
                                               netlist, mim_units)
    unit_of = {(width, length): units[name] for name, (width, length, _) in mim_units.items()}

    def farads_of(value):
        return value if isinstance(value, float) else unit_of[value[:2]] * value[2]

    capacitance = {source: sum(units[name.lower()] for name in pair) / 2
                   for source, (pair, _) in PLATES.items()}
    input_capacitance = sum(units[name.lower()] for name in INPUT_CAPACITORS[lowrange])
    if cx <= capacitance["c1"] + capacitance["cr"] + capacitance["ct"]:
        raise ValueError(f"C_X = {cx:g} F is less than the capacitors wired to X")
    sigmas = plate_sigmas(capacitance, input_capacitance, temp_c, lowrange)
    cpu = {"island": cpu_island}

    # The charge that S3 leaves on P at the end of the transfer and S5 on R at the end of the
    # dump, both 500 ns apart, is the island's charge with the sign changed.
    nets = deck_nets(NOISE_DECK, netlist)
    densities = {}
    # the two networks and the schematic's island side by side, each on one thread
    with ThreadPoolExecutor(max_workers=len(probed) + 1) as pool:
        networks = {phase: pool.submit(noise_network, os.path.join(folder, f"p{phase}"), phase,
                                       lowrange, header, netlist,
                                       charge_probe(pairs, nets, farads_of))
                    for phase, pairs in probed.items()}
        if extracted:
            cells = schematic_core(netlist, os.path.join(folder, "island_schematic", "cells.spice"))
            schematic = pool.submit(island_capacitance, os.path.join(folder, "island_schematic"),
                                    lowrange, header, cells)
        results = {phase: future.result() for phase, future in networks.items()}
        if extracted:
            cx_schematic, _, cpu["island_schematic"] = schematic.result()
    for phase in probed:
        freq, densities[phase], cpu[f"p{phase}"] = results[phase]
        if phase == 1:
            freq1 = freq
        elif freq.shape != freq1.shape or np.any(freq != freq1):
            raise ValueError("the two networks were swept over different frequencies")
    zero = np.zeros_like(freq1)
    variances, groups = {}, dict.fromkeys(OTA_GROUPS, 0.0)
    for name in set(densities[1]) | set(densities[2]):
        role = generator_role(name, instances)
        variance = sampled_variance(freq1, densities[1].get(name, zero),
                                    densities[2].get(name, zero)) / PROBE_SCALE ** 2
        variances[role] = variances.get(role, 0.0) + variance
        if role == "ota":
            groups[group_of(name)] += variance
    for required in ("ota", "c2_switch", "c3_switch"):
        if variances.get(required, 0) <= 0:
            raise ValueError(f"no noise from {required}: the deck or the netlist is not as expected")
    if abs(sum(groups.values()) - variances["ota"]) > 1e-9 * variances["ota"]:
        raise ValueError("the OTA's device groups do not add up to its total")
    for source in X_SOURCES:
        if source in variances:
            sigmas[source] = math.sqrt(variances[source]) / input_capacitance
    group_sigmas = {group: math.sqrt(variance) / input_capacitance
                    for group, variance in groups.items()}
    # The plate switches' own charge at P and R, a check on the plates' kT/C that the total keeps
    plates_by_charge = math.sqrt(variances.get("plate", 0.0)) / input_capacitance
    total = root_sum_square(sigmas.values())
    result = {"sigmas": sigmas, "total": total,
              "in_band": {**{source: in_band(sigma) for source, sigma in sigmas.items()},
                          "total": in_band(total)},
              "groups": {group: in_band(sigma) for group, sigma in group_sigmas.items()},
              "plates_by_charge": in_band(plates_by_charge),
              "total_by_charge": in_band(root_sum_square(
                  [sigma for source, sigma in sigmas.items() if source in X_SOURCES]
                  + [plates_by_charge])),
              "cx": cx, "input_capacitance": input_capacitance,
              "probed": {node: sum(farads_of(value) for _, value in found)
                         for pairs in probed.values() for node, found in pairs},
              "cpu": cpu, "estimate": True}
    if extracted:
        result["cx_schematic"] = cx_schematic
    return result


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
    print("note: noise is an estimate from .noise of the charge that the static P1 and P2 "
          "networks leave on P and R and kT/C of the plate events, since ngspice has no periodic "
          "noise analysis")
    for source, sigma in result["sigmas"].items():
        print(f"noise_{source}_uv = {1e6 * result['in_band'][source]:.6g}")
        print(f"noise_{source}_cycle_uv = {1e6 * sigma:.6g}")
    for group, value in result["groups"].items():
        print(f"noise_ota_{group}_uv = {1e6 * value:.6g}")
    print(f"noise_plates_by_charge_uv = {1e6 * result['plates_by_charge']:.6g}")
    print(f"noise_total_by_charge_uv = {1e6 * result['total_by_charge']:.6g}")
    print(f"noise_total_uv = {1e6 * result['in_band']['total']:.6g}")
    print(f"noise_total_cycle_uv = {1e6 * result['total']:.6g}")
    print(f"noise1 = {noise1(result['total'], lowrange):.6g}")
    print(f"noise_cx_ff = {1e15 * result['cx']:.6g}")
    if "cx_schematic" in result:
        print(f"noise_cx_schematic_ff = {1e15 * result['cx_schematic']:.6g}")
    for node, farads in result["probed"].items():
        print(f"noise_node_{node}_ff = {1e15 * farads:.6g}")
    print(f"noise_cin_ff = {1e15 * result['input_capacitance']:.6g}")
    for run, seconds in result["cpu"].items():
        print(f"noise_cpu_{run}_s = {seconds:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"noise: {error}")
