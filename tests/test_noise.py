import math
import struct

import numpy as np
import pytest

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
    "x4": (["ap", "gin", "inp", "vss"], "sky130_fd_pr__nfet_01v8_lvt"),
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
