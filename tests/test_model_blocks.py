import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import bench  # noqa: E402
import blocks  # noqa: E402


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param mismatch_factor=1\n")
    netlist.write_text("")
    values = {"SIGNOFF_CORNER": "tt_1v80_27c", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# figures printed by a deck

def test_figures_known():
    text = "ngspice chatter\nc1p = 2.1e-11\n  cs1p = 1.65e-12  \nc1p_other = 3\n"
    assert blocks.read_figures(text, ["c1p", "cs1p"]) == {"c1p": 2.1e-11, "cs1p": 1.65e-12}


def test_figures_missing_garbled_or_twice():
    with pytest.raises(blocks.BlockError, match="cs1p"):
        blocks.read_figures("c1p = 2.1e-11\n", ["c1p", "cs1p"])
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_figures("c1p = 2.1e-11,0.0\n", ["c1p"])
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("c1p = nan\n", ["c1p"])
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_figures("c1p = 1\nc1p = 2\n", ["c1p"])


def test_deck_runs_and_fails(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert blocks.run_deck(str(tmp_path), "divider", deck, ["half"])["half"] == pytest.approx(0.75)
    broken = deck.replace("let half = v(b)", "let half = v(nowhere)")
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(str(tmp_path), "broken", broken, ["half"])


# OTA noise from a printed noise2 plot

def test_ota_noise_known():
    path = os.path.join(CASES, "model_noise_print.txt")
    assert blocks.ota_noise_power(path, "1") == pytest.approx(3e-5 ** 2 + 2e-5 ** 2)
    assert blocks.ota_noise_power(path, "2") == pytest.approx(1e-5 ** 2)


def test_ota_noise_missing_or_garbled(tmp_path):
    with pytest.raises(blocks.BlockError, match="no such file"):
        blocks.ota_noise_power(str(tmp_path / "none.txt"), "1")
    text = open(os.path.join(CASES, "model_noise_print.txt")).read()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("2.000000e-05", "2.0e-05x"))
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.ota_noise_power(str(garbled), "1")
    with pytest.raises(blocks.BlockError, match="no noise of OTA 3"):
        blocks.ota_noise_power(os.path.join(CASES, "model_noise_print.txt"), "3")
    # devices louder than the whole output cannot be right
    louder = tmp_path / "louder.txt"
    louder.write_text(text.replace("onoise_total = 5.000000e-05", "onoise_total = 1.000000e-05"))
    with pytest.raises(blocks.BlockError, match="against a total"):
        blocks.ota_noise_power(str(louder), "1")


# capacitor units of the core

def test_core_units_both_forms():
    units = blocks.core_units(open(os.path.join(CASES, "model_core.spice")).read())
    assert len(units["c1p"]) == 2 and units["c1p"][0] == (8.73, 8.73, 1)
    assert len(units["c1n"]) == 127
    assert len(units["cs3n"]) == 10
    assert len(units["bit3p"]) == 4
    assert sorted(units["bit0p"]) == [(2.0, 2.0, -1), (2.0, 3.86, 1)]
    assert sorted(units["bit0n"]) == [(2.0, 2.0, -1), (2.0, 3.86, 1)]


def test_core_units_missing():
    text = open(os.path.join(CASES, "model_core.spice")).read()
    with pytest.raises(blocks.BlockError, match="cs2p"):
        blocks.core_units(text.replace("xs2p s2rp s2lp", "xs2p s2rp vss"))
    with pytest.raises(blocks.BlockError, match="no subcircuit"):
        blocks.core_units(text.replace("pocband_core", "other_core"))
    with pytest.raises(blocks.BlockError, match="xs2n"):
        blocks.core_units(text.replace("xs2n s2rn s2ln sky130_fd_pr__cap_mim_m3_1 w=6.86",
                                       "xs2n s2rn s2ln sky130_fd_pr__cap_mim_m3_1 w=six"))


# trim terms

def test_trim_terms_known():
    fixed, weights = 394e-15, [8.5e-15, 17e-15, 36e-15, 71e-15]
    measured = {code: fixed + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
                for code in blocks.TRIM_CODES}
    measured[15] += 0.5e-15
    terms, misfit = blocks.trim_terms({"p": measured, "n": measured})
    assert terms["p"][0] == pytest.approx(fixed)
    assert terms["p"][1] == pytest.approx(weights)
    assert misfit["n"] == pytest.approx(0.5e-15)
    np.testing.assert_allclose(bench.input_codes(fixed, weights)[[0, 1, 5, 15]],
                               [fixed, fixed + 8.5e-15, fixed + 44.5e-15, fixed + 132.5e-15])


# mismatch of MIM units

def test_mim_mismatch_from_the_kit(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param mismatch_factor=1\n.include {models}\n")
    corner = blocks.Corner("tt", str(tmp_path), str(header), str(header), 27, 1.8)
    assert blocks.mim_mismatch(corner) == pytest.approx(0.0047)
    header.write_text(f".include {models}\n")
    with pytest.raises(blocks.BlockError, match="mismatch_factor"):
        blocks.mim_mismatch(corner)
    header.write_text(".param mismatch_factor=1\n")
    with pytest.raises(blocks.BlockError, match="sw_mm_cmim"):
        blocks.mim_mismatch(corner)


def test_unit_spread_known():
    rng = np.random.default_rng(3)
    area, edge, sigma = 2e-15, 0.15, 0.0047
    one = bench.unit_spread([(8.73, 8.73, 1)], area, edge, sigma, rng, 40000)
    expected = area * 8.88 ** 2 * sigma / 8.88
    assert np.std(one) == pytest.approx(expected, rel=0.02)
    assert abs(np.mean(one)) < 0.02 * expected
    # a unit taken away from the other side adds its spread, it does not cancel it
    pair = bench.unit_spread([(8.73, 8.73, 1), (8.73, 8.73, -1)], area, edge, sigma, rng, 40000)
    assert np.std(pair) == pytest.approx(np.sqrt(2) * expected, rel=0.02)
    hundred = bench.unit_spread([(8.73, 8.73, 1)] * 100, area, edge, sigma, rng, 40000)
    assert np.std(hundred) == pytest.approx(10 * expected, rel=0.02)


# corner from the environment

def test_corner_known(tmp_path):
    corner = blocks.Corner.from_environment(environment(tmp_path, SIGNOFF_TEMP="-40", SIGNOFF_VDD="1.62"))
    assert corner.temperature_c == -40 and corner.vdd == 1.62 and corner.name == "tt_1v80_27c"


def test_corner_missing_or_garbled(tmp_path):
    with pytest.raises(blocks.BlockError, match="SIGNOFF_NETLIST"):
        blocks.Corner.from_environment(environment(tmp_path, SIGNOFF_NETLIST=None))
    with pytest.raises(blocks.BlockError, match="SIGNOFF_TEMP"):
        blocks.Corner.from_environment(environment(tmp_path, SIGNOFF_TEMP="warm"))
    with pytest.raises(blocks.BlockError, match="not a file"):
        blocks.Corner.from_environment(environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none")))


def test_comparator_header_needs_mismatch_switch(tmp_path):
    corner = blocks.Corner.from_environment(environment(tmp_path))
    with pytest.raises(blocks.BlockError, match="MC_MM_SWITCH"):
        blocks.comparator_trip(corner, 1, 0.0)


def test_bench_fails_without_its_corner(tmp_path, monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1


def test_ota_offset_header_needs_mismatch_switch(tmp_path):
    corner = blocks.Corner.from_environment(environment(tmp_path))
    with pytest.raises(blocks.BlockError, match="MC_MM_SWITCH"):
        blocks.ota_offset(corner, 1)


def test_ota_offsets_need_two_samples(tmp_path):
    corner = blocks.Corner.from_environment(environment(tmp_path))
    with pytest.raises(blocks.BlockError, match="two samples"):
        blocks.ota_offsets(corner, 1)


# comparator trip search over a widening span

def fake_comparator(monkeypatch, trip_v):
    calls = []

    def run_deck(folder, name, deck, names):
        low = float(re.search(r"let low = (\S+)", deck).group(1))
        high = float(re.search(r"let high = (\S+)", deck).group(1))
        steps = int(re.search(r"while step < (\d+)", deck).group(1))
        calls.append((low, high))
        for _ in range(steps):
            middle = (low + high) / 2
            if middle > trip_v:
                high = middle
            else:
                low = middle
        return {"trip": (low + high) / 2, "trip_low": low, "trip_high": high}

    monkeypatch.setattr(blocks, "mismatch_header", lambda corner, seed: "header_mm.spice")
    monkeypatch.setattr(blocks, "run_deck", run_deck)
    return calls


def test_comparator_trip_inside_span(tmp_path, monkeypatch):
    corner = blocks.Corner.from_environment(environment(tmp_path))
    calls = fake_comparator(monkeypatch, 0.0052)
    assert abs(blocks.comparator_trip(corner, 1, 0.0) - 0.0052) < 5e-5
    assert calls == [(-0.012, 0.012)]


def test_comparator_trip_widens_span(tmp_path, monkeypatch):
    corner = blocks.Corner.from_environment(environment(tmp_path))
    calls = fake_comparator(monkeypatch, -0.030)
    assert abs(blocks.comparator_trip(corner, 1, 0.0) + 0.030) < 5e-5
    assert calls == [(-0.012, 0.012), (-0.024, 0.024), (-0.048, 0.048)]


def test_comparator_trip_beyond_widest_span(tmp_path, monkeypatch):
    corner = blocks.Corner.from_environment(environment(tmp_path))
    fake_comparator(monkeypatch, 0.5)
    with pytest.raises(blocks.BlockError, match="end of the \\+-384 mV span"):
        blocks.comparator_trip(corner, 1, 0.0)
