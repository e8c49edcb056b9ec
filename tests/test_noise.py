import math
import struct

import numpy as np
import pytest
from scipy import special

from dogwatch import noise


# KT/C AND SCALING

def test_ktc_of_one_picofarad_at_300_kelvin():
    assert noise.ktc_rms(1e-12, 26.85) == pytest.approx(64.3580e-6, rel=1e-5)
    assert noise.ktc_rms(0.25e-12, 26.85) == pytest.approx(2 * 64.3580e-6, rel=1e-5)


def test_ktc_rejects_nonsense():
    for capacitance, temp_c in ((0, 27), (-1e-12, 27), (1e-12, -300)):
        with pytest.raises(ValueError):
            noise.ktc_rms(capacitance, temp_c)


def test_in_band_share_of_white_sampled_noise():
    assert noise.in_band(1e-3) == pytest.approx(1e-3 * math.sqrt(0.0039))
    assert noise.in_band(1e-3, band_hz=500e3) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        noise.in_band(1e-3, band_hz=600e3)
    with pytest.raises(ValueError):
        noise.in_band(-1e-3)


def test_root_sum_square():
    assert noise.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)
    assert noise.root_sum_square({"a": 12.0, "b": 5.0}.values()) == pytest.approx(13.0)
    for values in ([], [1.0, float("nan")], [1.0, -1.0]):
        with pytest.raises(ValueError):
            noise.root_sum_square(values)


def test_plate_events_match_the_budget_at_85_c():
    # C1 and CR at 0.2 pF, two events a plate and cycle on both halves: 27.8 uV in band
    capacitance = {"c1": 0.2e-12, "c1l": 0.2e-12, "cr": 0.2e-12, "ct": 10e-15}
    sigmas = noise.plate_sigmas(capacitance, 0.2e-12, 85.0, 0)
    assert set(sigmas) == {"c1", "cr", "ct"}
    plates = noise.root_sum_square([sigmas["c1"], sigmas["cr"]])
    assert noise.in_band(plates) == pytest.approx(27.8e-6, abs=0.05e-6)
    # CT and its dummy are both sampled, so the pair gives sqrt(2) times one half's 3.1 uV
    assert noise.in_band(sigmas["ct"]) == pytest.approx(math.sqrt(2) * 3.1e-6, abs=0.05e-6)


def test_plate_events_in_the_low_range():
    capacitance = {"c1": 0.2e-12, "c1l": 0.2e-12, "cr": 0.2e-12, "ct": 10e-15}
    sigmas = noise.plate_sigmas(capacitance, 0.4e-12, 27.0, 1)
    assert set(sigmas) == {"c1", "c1l", "cr", "ct"}
    # 4 kT C / C_in^2 with C_in = 2 C gives kT/C for each plate
    assert sigmas["c1l"] == pytest.approx(noise.ktc_rms(0.2e-12, 27.0), rel=1e-9)


def test_noise1_in_both_ranges():
    assert noise.noise1(1e-3, 0) == pytest.approx(1e-3 * 0.2 / 0.9)
    assert noise.noise1(1e-3, 1) == pytest.approx(1e-3 * 0.2 / 0.45)


# SAMPLED VARIANCE

def grid(first=1.0, last=1e9, per_decade=20):
    return np.logspace(math.log10(first), math.log10(last), int(per_decade * math.log10(last / first)) + 1)


def test_white_noise_in_one_phase_integrates_plainly():
    freq = grid()
    density = np.full(freq.size, 10e-9)
    variance = noise.sampled_variance(freq, density, np.zeros(freq.size))
    assert variance == pytest.approx(1e-16 * (freq[-1] - freq[0]), rel=1e-12)


def test_white_noise_in_both_phases_matches_the_exact_integral():
    # 2 S (F - f0) - 2 S (sin(w F) - sin(w f0)) / w, on a log grid far coarser than the cosine
    freq = grid(last=3.3e6)
    density = np.full(freq.size, 10e-9)
    omega = 2 * np.pi * noise.SAMPLE_SPACING
    exact = 2e-16 * (freq[-1] - freq[0]) - 2e-16 * (math.sin(omega * freq[-1])
                                                    - math.sin(omega * freq[0])) / omega
    assert noise.sampled_variance(freq, density, density) == pytest.approx(exact, rel=1e-9)


def test_correlated_flicker_cancels_and_white_noise_adds():
    freq = grid()
    flicker = np.sqrt(1e-12 / freq)
    both = noise.sampled_variance(freq, flicker, flicker)
    alone = noise.sampled_variance(freq, flicker, np.zeros(freq.size))
    assert both < 0.5 * 2 * alone
    white = np.full(freq.size, 10e-9)
    assert noise.sampled_variance(freq, white, white) == pytest.approx(
        2 * noise.sampled_variance(freq, white, np.zeros(freq.size)), rel=1e-3)


def test_nearly_equal_steep_densities_keep_their_small_difference():
    # k/f in one network and (1 + e) k/f in the other leave
    #   k^2 (e^2 (1/f0 - 1/F) + 2 (1 + e) [G(f)] from f0 to F),  G = -(1 - cos w f)/f + w Si(w f),
    # some 1e-5 of either network's own variance, which the trapezoid of the squares used
    # before read 2.6 times too high
    freq = grid(last=1e7)
    k, excess = 1e-10, 1e-4
    omega = 2 * np.pi * noise.SAMPLE_SPACING

    def primitive(f):
        return -(1 - np.cos(omega * f)) / f + omega * special.sici(omega * f)[0]

    exact = k ** 2 * (excess ** 2 * (1 / freq[0] - 1 / freq[-1])
                      + 2 * (1 + excess) * (primitive(freq[-1]) - primitive(freq[0])))
    density = k / freq
    assert noise.sampled_variance(freq, density, (1 + excess) * density) == pytest.approx(
        exact, rel=0.01)


def test_sampled_variance_rejects_bad_input():
    freq = grid()
    density = np.full(freq.size, 1e-9)
    with pytest.raises(ValueError):
        noise.sampled_variance(freq[::-1], density, density)
    with pytest.raises(ValueError):
        noise.sampled_variance(freq, density[:-1], density)
    with pytest.raises(ValueError):
        noise.sampled_variance(freq, np.append(density[:-1], np.nan), density)


# GENERATORS

def test_leaf_generators_drop_device_totals():
    names = ["frequency", "onoise_spectrum", "inoise_spectrum",
             "onoise_r1", "onoise_r1_thermal", "onoise_r1_1overf", "onoise_r10_thermal",
             "onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8_lvt.id",
             "onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8_lvt.1overf"]
    assert noise.leaf_generators(names) == [
        "onoise_r1_thermal", "onoise_r1_1overf", "onoise_r10_thermal",
        "onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8_lvt.id",
        "onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8_lvt.1overf"]


INSTANCES = {
    "x16": (["xota_fp", "xp", "xota_ts", "xota_ts"], "sky130_fd_pr__pfet_01v8_lvt"),
    "x27": (["pp", "s3", "xp", "vss"], "sky130_fd_pr__nfet_01v8"),
    "x50": (["rn", "s5", "xn", "vss"], "sky130_fd_pr__nfet_01v8"),
    "x7": (["rn", "s4", "vcmx", "vss"], "sky130_fd_pr__nfet_01v8"),
    "x4": (["ap", "p1", "selp", "vss"], "sky130_fd_pr__nfet_01v8_lvt"),
    "x5": (["seln", "calb", "inn", "vss"], "sky130_fd_pr__nfet_01v8_lvt"),
    "x9": (["tn", "p2", "vcm", "vss"], "sky130_fd_pr__nfet_01v8_lvt"),
    "x99": (["calb", "cal", "vss", "vss"], "sky130_fd_pr__nfet_01v8"),
    "xota": (["vdd", "vss", "xp"], "ota_main"),
}


@pytest.mark.parametrize("name, role", [
    ("onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8_lvt.id", "ota"),
    ("onoise.m.xdut.xota.xmip.msky130_fd_pr__pfet_01v8_lvt.id", "ota"),
    ("onoise.m.xdut.x27.msky130_fd_pr__nfet_01v8.id", "c2_switch"),
    ("onoise.m.xdut.x50.msky130_fd_pr__nfet_01v8.rd", "c3_switch"),
    ("onoise.m.xdut.x7.msky130_fd_pr__nfet_01v8.id", "c3_switch"),
    ("onoise.m.xdut.x4.msky130_fd_pr__nfet_01v8_lvt.id", "plate"),
    ("onoise.m.xdut.x5.msky130_fd_pr__nfet_01v8_lvt.id", "plate"),
    ("onoise.m.xdut.x9.msky130_fd_pr__nfet_01v8_lvt.id", "plate"),
    ("onoise.m.xdut.x99.msky130_fd_pr__nfet_01v8.id", "other"),
    ("onoise.m.xref1.xpp.xmp.msky130_fd_pr__pfet_01v8.id", "plate"),
    ("onoise_r.xtrim.xr0.rbody_thermal", "reference"),
    ("onoise_r.xbias.xr1.rhead_thermal", "bias"),
    ("onoise_rrefp_thermal", "reference"),
    ("onoise_rcm_1overf", "reference"),
    ("onoise_rinn_thermal", "plate"),
    ("onoise.m.xint2.xota.xm1.msky130_fd_pr__nfet_01v8.id", "next_stage"),
])
def test_generator_roles(name, role):
    assert noise.generator_role(name, INSTANCES) == role


@pytest.mark.parametrize("name", [
    "inoise_spectrum",
    "onoise.m.xdut.x12345.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xclock.x1.msky130_fd_pr__nfet_01v8.id",
    "onoise_rstray_thermal",
])
def test_unknown_generators_fail(name):
    with pytest.raises(ValueError):
        noise.generator_role(name, INSTANCES)


# OTA GROUPS

def test_every_device_of_the_schematic_ota_falls_in_a_group():
    instances = noise.cell_instances(noise.SCHEMATIC, "ota_main")
    groups = {name: noise.ota_group(nodes) for name, (nodes, model) in instances.items()
              if model.startswith("sky130_fd_pr__") and "fet" in model}
    assert groups["xmip"] == groups["xmid"] == "input_pair"
    assert groups["xmsp"] == "sinks"
    assert groups["xmncp"] == groups["xmpcn"] == "cascodes"
    assert groups["xmtp"] == "sources"
    assert groups["xmt"] == "tail"
    assert groups["xmbnap"] == groups["xmbplp"] == groups["xmbptn"] == "boosters"
    assert groups["xs1pn"] == groups["xs4np"] == "cmfb"
    assert set(groups.values()) == set(noise.OTA_GROUPS)


def test_a_device_outside_the_groups_fails():
    with pytest.raises(ValueError):
        noise.ota_group(["outp", "xp", "vss", "vss"])
    with pytest.raises(ValueError):
        noise.ota_group(["fp", "xp", "ts"])


FLAT = """* extracted core
.subckt cds_integrator VDD VSS XP XN OUTP OUTN FBP FBN CMFB VBP VBN GNP CGNP
X16 xota_fp XP xota_ts xota_ts sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5
X5 VDD VBP xota_ts VDD sky130_fd_pr__pfet_01v8 w=16 l=2
X9 xota_fn CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1
X10 xota_fp CGNP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X11 GNP xota_bndp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X0 xota_csbn VBN FBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
X27 pp S3 XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X30 xota_fp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X124 pp FBP sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw310 FBP pp 4.59326e-14
Cw1161 VSS pp 92.3f
.ends cds_integrator
"""


def test_flat_ota_devices_are_placed_by_their_nets(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(FLAT)
    instances = noise.cell_instances(str(path))
    group = noise.ota_grouper(str(path), instances)
    device = "onoise.m.xdut.{}.msky130_fd_pr__nfet_01v8.id".format
    assert group(device("x16")) == "input_pair"
    assert group(device("x5")) == "tail"
    assert group(device("x9")) == "sinks"
    assert group(device("x10")) == "cascodes"
    assert group(device("x11")) == "boosters"
    assert group(device("x0")) == "cmfb"
    # a switch of the core is not the OTA's, and a device from a folding node to VDD fits no group
    for name in ("x27", "x30"):
        with pytest.raises(ValueError):
            group(device(name))


def test_hierarchical_ota_devices_are_placed_through_ota_main():
    instances = noise.cell_instances(noise.SCHEMATIC)
    group = noise.ota_grouper(noise.SCHEMATIC, instances)
    assert group("onoise.m.xdut.xota.xmsn.msky130_fd_pr__nfet_01v8.id") == "sinks"
    assert group("onoise.m.xdut.xota.xmbpmp.msky130_fd_pr__pfet_01v8_lvt.1overf") == "boosters"
    with pytest.raises(ValueError):
        group("onoise.m.xdut.xota.xmnone.msky130_fd_pr__nfet_01v8.id")


# CHARGE PROBE

def test_spice_numbers():
    assert noise.spice_number("4.59326e-14") == pytest.approx(4.59326e-14)
    assert noise.spice_number("92.3f") == pytest.approx(92.3e-15)
    assert noise.spice_number("1.5pF") == pytest.approx(1.5e-12)
    assert noise.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        noise.spice_number("c2")


def test_capacitors_on_a_node_and_their_probe(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(FLAT)
    found = noise.node_capacitors(str(path), "pp")
    assert found == [("fbp", (15.65, 15.65, 1)), ("fbp", pytest.approx(4.59326e-14)),
                     ("vss", pytest.approx(92.3e-15))]
    with pytest.raises(ValueError):
        noise.node_capacitors(str(path), "rp")
    nets = {"fbp": "out1p", "vss": "0"}
    lines = noise.charge_probe([("pp", found), ("pn", [("vss", 1e-13)])], nets,
                               lambda value: 0.5e-12 if isinstance(value, tuple) else value)
    assert lines[1] == "Bcharge charge 0 v = 0"
    assert lines[2:] == ["+ +0.5*(v(xdut.pp)-v(out1p))", "+ +0.0459326*(v(xdut.pp)-v(out1p))",
                         "+ +0.0923*(v(xdut.pp))", "+ -0.1*(v(xdut.pn))"]


def test_deck_nets_of_the_noise_deck():
    nets = noise.deck_nets(noise.NOISE_DECK, noise.SCHEMATIC)
    assert nets["vss"] == "0" and nets["fbp"] == "out1p" and nets["s4"] == "p1"
    assert nets["s5"] == "p2" and nets["xn"] == "xn"


def test_schematic_core_replaces_the_extracted_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT + ".subckt bias A B\nR1 A B 1k\n.ends bias\n")
    copy = noise.schematic_core(str(path), str(tmp_path / "out" / "cells.spice"))
    instances = noise.cell_instances(copy)
    assert instances["xota"][1] == "ota_main" and "x16" not in instances
    assert "xmip" in noise.cell_instances(copy, "ota_main")
    assert noise.cell_instances(copy, "bias") == {"r1": (["a", "b"], "1k")}


# FILES

def raw_file(path, names, rows, flags="real", points=None):
    header = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves",
              f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return str(path)


def test_read_raw_round_trip(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["frequency", "onoise_spectrum"],
                    [(10.0, 1e-8), (100.0, 2e-8), (1000.0, 3e-8)])
    data = noise.read_raw(path)
    assert list(data) == ["frequency", "onoise_spectrum"]
    assert data["frequency"] == pytest.approx([10, 100, 1000])
    assert data["onoise_spectrum"] == pytest.approx([1e-8, 2e-8, 3e-8])


def test_read_raw_rejects_bad_files(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(str(tmp_path / "missing.raw"))
    truncated = raw_file(tmp_path / "b.raw", ["frequency", "onoise_spectrum"],
                         [(10.0, 1e-8), (100.0, 2e-8)], points=3)
    with pytest.raises(ValueError):
        noise.read_raw(truncated)
    complex_plot = raw_file(tmp_path / "c.raw", ["frequency", "v(out)"],
                            [(10.0, 1.0), (100.0, 1.0)], flags="complex")
    with pytest.raises(ValueError):
        noise.read_raw(complex_plot)
    text = tmp_path / "d.raw"
    text.write_text("Title: test\nValues:\n0 1 2\n")
    with pytest.raises(ValueError):
        noise.read_raw(str(text))


NETLIST = """* test cells
.subckt other A B
XM1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt cds_integrator VDD VSS XP S3
XMs3p PP S3 XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58
XC1P XP AP sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
Cw1 XP VSS 1e-16
.ends cds_integrator
"""


def test_cell_instances(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    instances = noise.cell_instances(str(path))
    assert instances["xms3p"] == (["pp", "s3", "xp", "vss"], "sky130_fd_pr__nfet_01v8")
    assert "xm1" not in instances
    with pytest.raises(ValueError):
        noise.cell_instances(str(path), cell="integrator2")
    with pytest.raises(ValueError):
        noise.cell_instances(str(tmp_path / "missing.spice"))


def test_capacitor_geometry_of_the_schematic():
    sizes = noise.capacitor_geometry(noise.SCHEMATIC, ["XC1P", "XCRN", "XCTP", "XC1LN"])
    assert sizes["xc1p"] == (6.91, 6.91, 2)
    assert sizes["xcrn"] == (6.91, 6.91, 2)
    assert sizes["xc1ln"] == (6.91, 6.91, 2)
    assert sizes["xctp"] == (2.09, 2.09, 1)
    with pytest.raises(ValueError):
        noise.capacitor_geometry(noise.SCHEMATIC, ["XC9P"])


# KNOWN NETWORKS
# Each deck runs in ngspice at its default 27 C through the functions of the estimate, and
# the charge left on the probed capacitor is compared with its closed form.

KT = noise.BOLTZMANN * (27 + noise.CELSIUS)


def charge_variance(tmp_path, title, lines, spacing=None):
    """Charge variance (C^2) of every generator of a deck whose node charge holds the charge in pC,
    for one sample, or for the difference of two samples of the same network."""
    deck = "\n".join([title, "Vin in 0 dc 0 ac 1", *lines,
                      *noise.noise_run(noise.PROBE_NODE, "vin"), ".end", ""])
    freq, densities, _ = noise.noise_densities(str(tmp_path), deck)
    zero = np.zeros_like(freq)
    return {name: (noise.sampled_variance(freq, density, zero) if spacing is None else
                   noise.sampled_variance(freq, density, density, spacing))
            / noise.PROBE_SCALE ** 2 for name, density in densities.items()}


def test_switch_between_two_capacitors_leaves_kt_times_their_series_capacitance(tmp_path):
    variance = charge_variance(tmp_path, "switch between two capacitors", [
        "Lx x in 1T", "C1 x 0 0.4p", "Rsw x p 1k", "C2 p 0 0.6p",
        "Bcharge charge 0 v = 0.6*v(p)"])
    assert sorted(variance) == ["onoise_rsw_1overf", "onoise_rsw_thermal"]
    assert variance["onoise_rsw_thermal"] == pytest.approx(KT * 0.24e-12, rel=0.02)


def test_a_plate_behind_its_own_switch_takes_its_share_of_kt_cs(tmp_path):
    # The loop Ra, C1, Rsw, C2 leaves kT Cs in all, and each resistor's share is its part of
    # Ra + Rsw. The island x then sees C1 only below the plate's pole, so C1 times the noise
    # at x would count Rsw's noise far above the pole and overstate it.
    variance = charge_variance(tmp_path, "plate behind its switch", [
        "Ra a in 1k", "C1 a x 0.4p", "Rsw x p 3k", "C2 p 0 0.6p", "Lp p 0 1T",
        "Bcharge charge 0 v = 0.6*v(p)"])
    assert variance["onoise_rsw_thermal"] == pytest.approx(KT * 0.24e-12 * 3 / 4, rel=0.02)
    assert variance["onoise_ra_thermal"] == pytest.approx(KT * 0.24e-12 / 4, rel=0.02)


def test_plate_switch_into_a_virtual_ground_leaves_kt_c1(tmp_path):
    # With X held by a fast, high-gain amplifier every charge that the plate switch moves
    # through C1 reaches C2, which is the plate's kT/C of the budget.
    variance = charge_variance(tmp_path, "plate switch into a virtual ground", [
        "Ra a in 5k", "C1 a x 0.2p", "Cg x 0 0.2p", "C2 x out 1p", "Lx x 0 1T",
        "Eamp out 0 0 x 1e6", "Bcharge charge 0 v = 1*(v(x)-v(out))"])
    assert variance["onoise_ra_thermal"] == pytest.approx(KT * 0.2e-12, rel=0.02)


def test_one_pole_transconductor_in_a_capacitive_loop(tmp_path):
    # Island x with C_X, C_F from x to the output, C_L on the output and a transconductance gm
    # whose input noise 4 kT gamma / gm is a resistor gamma / gm into its gate. The charge
    # on C_F is -C_X v_x, and
    #   q = C_X beta gm v_n / (s (C_L + C_S) + gm beta),  beta = C_F / (C_X + C_F),
    # with C_S = C_X C_F / (C_X + C_F), so its variance is kT gamma C_X C_S / (C_L + C_S).
    gm, gamma, cx, cf, cl = 1e-3, 2.0, 0.6e-12, 1e-12, 1e-12
    series = cx * cf / (cx + cf)
    lines = ["Lx x in 1T", f"Cx x 0 {cx}", f"Cf x out {cf}", f"Cl out 0 {cl}", "Lout out 0 1T",
             f"Rn x g {gamma / gm}", f"Gm out 0 g 0 {gm}",
             f"Bcharge charge 0 v = {cf * 1e12}*(v(x)-v(out))"]
    variance = charge_variance(tmp_path, "one-pole transconductor", lines)
    expected = KT * gamma * cx * series / (cl + series)
    assert variance["onoise_rn_thermal"] == pytest.approx(expected, rel=0.02)
    # with the loop at 72 MHz the two samples 500 ns apart are independent
    both = charge_variance(tmp_path / "two", "one-pole transconductor", lines, noise.SAMPLE_SPACING)
    assert both["onoise_rn_thermal"] == pytest.approx(2 * expected, rel=0.02)


def test_plate_switch_into_a_one_pole_integrator_matches_a_nodal_solve(tmp_path):
    # The loop of gm, C2 and the load closes near 70 MHz, below the plate's 160 MHz, so part of
    # the plate's noise stays on the island's own capacitance and C2 takes about half of kT C1.
    # The reference is the same network solved here node by node and integrated on a fine grid.
    ra, c1, cg, c2, cl, gm, held = 5e3, 0.2e-12, 0.4e-12, 1e-12, 1e-12, 1e-3, 1e12
    variance = charge_variance(tmp_path, "plate switch into a one-pole integrator", [
        f"Ra a in {ra}", f"C1 a x {c1}", f"Cg x 0 {cg}", f"C2 x out {c2}", f"Cl out 0 {cl}",
        f"Lx x 0 {held}", f"Lout out 0 {held}", f"Gm out 0 x 0 {gm}",
        f"Bcharge charge 0 v = {c2 * 1e12}*(v(x)-v(out))"])
    freq = np.logspace(1, 11, 20001)
    s = 2j * np.pi * freq
    zero = np.zeros_like(s)
    admittance = np.stack([
        np.stack([1 / ra + s * c1, -s * c1, zero], axis=-1),
        np.stack([-s * c1, s * (c1 + cg + c2) + 1 / (s * held), -s * c2], axis=-1),
        np.stack([zero, gm - s * c2, s * (cl + c2) + 1 / (s * held)], axis=-1)], axis=-2)
    injected = np.broadcast_to(np.array([[1.0], [0.0], [0.0]]), (freq.size, 3, 1))
    nodes = np.linalg.solve(admittance, injected)[..., 0]
    charge = np.abs(c2 * (nodes[:, 1] - nodes[:, 2])) ** 2 * 4 * KT / ra
    expected = np.trapezoid(charge, freq)
    assert variance["onoise_ra_thermal"] == pytest.approx(expected, rel=0.02)
    assert 0.4 < expected / (KT * c1) < 0.6


# CMFB BALANCE

def test_balance_search_is_read_and_a_large_residual_fails():
    text = "cmfb_level = 8.56556e-01\ncmfb_balance_error = 2.1e-09\n"
    assert noise.check_balance(text, "deck") == pytest.approx(0.856556)
    with pytest.raises(ValueError):
        noise.check_balance(text.replace("2.1e-09", "3.0e-06"), "deck")
    with pytest.raises(ValueError):
        noise.check_balance("cmfb_level = 0.85\n", "deck")
