"""Block runs at one corner, then 200 calibrated Monte Carlo draws of the model and its noise estimate."""

import csv
import dataclasses
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import pocband_model as model  # noqa: E402

DRAWS = 200
DRAW_SEED = 20261
# about 13 s a sample, which keeps one corner near 8 minutes on one core
COMPARATOR_SAMPLES = 30
OTA_OFFSET_SAMPLES = 16

TONE_HZ = 100e3
TONE_V = 0.1
THRESHOLD_V = 0.4
TARGET_DB = 12.0
TOLERANCE_DB = 0.4


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Everything the model takes from the block runs of one corner."""

    mim_area: float      # F/um2
    mim_edge: float      # um, added to each side
    mim_sigma: float     # relative, 1 um2
    units: dict          # capacitor name to MIM units (w, l, sign)
    core: dict           # capacitors of each side and virtual-ground totals, F
    trim: dict           # side to (fixed part, four bit weights), F
    trim_misfit: dict    # side to code-15 misfit of the bit sum, F
    ota: dict
    comparator: np.ndarray  # trip errors of the samples, V
    ota_offsets: np.ndarray  # input offsets of OTA1 and OTA2, a row a sample, V


def run_blocks(corner, comparator_samples=COMPARATOR_SAMPLES, ota_samples=OTA_OFFSET_SAMPLES):
    """Block runs of the corner; with no comparator samples, only those that the filter needs."""
    area, edge = blocks.mim_terms(corner)
    sigma = blocks.mim_mismatch(corner)
    units = blocks.core_units(open(corner.netlist).read())
    core = blocks.core_capacitors(corner)
    trim, misfit = blocks.trim_terms(blocks.input_capacitors(corner))
    ota = blocks.otas(corner)
    trips = blocks.comparator(corner, comparator_samples, ota["cm1_p1"]) if comparator_samples else np.array([])
    offsets = blocks.ota_offsets(corner, ota_samples) if comparator_samples else np.zeros((0, 2))
    return Blocks(area, edge, sigma, units, core, trim, misfit, ota, trips, offsets)


def nominal_filter(corner):
    """Filter of the corner without mismatch, from the block runs in the corner's folder."""
    found = run_blocks(corner, comparator_samples=0)
    return filter_of(found, nominal_sides(found))


def unit_spread(units, area, edge, sigma, rng, draws):
    """Capacitance change (F) of each draw, every MIM unit drawn on its own."""
    width = np.array([unit[0] for unit in units]) + edge
    length = np.array([unit[1] for unit in units]) + edge
    sign = np.array([unit[2] for unit in units])
    scale = sign * area * width * length * sigma / np.sqrt(width * length)
    return rng.standard_normal((draws, len(units))) @ scale


def input_codes(fixed, weights):
    """Cin at every code from its fixed part and bit weights, codes on the last axis."""
    codes = np.arange(model.CODES)
    bits = (codes[:, None] >> np.arange(4)) & 1
    weights = np.stack(np.broadcast_arrays(*weights), axis=-1)
    return np.asarray(fixed)[..., None] + weights @ bits.T


def nominal_sides(found):
    sides = {name: found.core[name] for name in blocks.CORE_FIGURES if not name.startswith("g")}
    for side in "pn":
        fixed, weights = found.trim[side]
        sides[f"cin{side}"] = input_codes(fixed, weights)
    return sides


def drawn_sides(found, rng, draws):
    sides = {}
    for name in ("c1p", "c1n", "c2p", "c2n", "cs1p", "cs1n", "cs2p", "cs2n", "cs3p", "cs3n"):
        sides[name] = found.core[name] + unit_spread(
            found.units[name], found.mim_area, found.mim_edge, found.mim_sigma, rng, draws)
    for side in "pn":
        fixed, weights = found.trim[side]
        fixed = fixed + unit_spread(found.units[f"cin{side}"], found.mim_area, found.mim_edge,
                                    found.mim_sigma, rng, draws)
        weights = [weight + unit_spread(found.units[f"bit{bit}{side}"], found.mim_area, found.mim_edge,
                                        found.mim_sigma, rng, draws) for bit, weight in enumerate(weights)]
        sides[f"cin{side}"] = input_codes(fixed, weights)
    return sides


def filter_of(found, sides, clock_hz=model.CLOCK_HZ):
    core, ota = found.core, found.ota
    # what stays on each virtual ground: the OTA input in its integrating phase and the core's own share
    wiring1 = ((core["g1p"] - core["c1p"]) + (core["g1n"] - core["c1n"])) / 2
    wiring2 = ((core["g2p"] - core["c2p"]) + (core["g2n"] - core["c2n"])) / 2
    gains = {
        "gain1_integrate": ota["gain1_p2"],
        "gain1_hold": ota["gain1_p1"],
        "gain2_integrate": ota["gain2_p1"],
        "gain2_hold": ota["gain2_p2"],
    }
    return model.differential(sides, cp1=ota["input1_p2"] + wiring1, cp2=ota["input2_p1"] + wiring2,
                              gains=gains, clock_hz=clock_hz)


def monte_carlo(found, draws=DRAWS, seed=DRAW_SEED, amplitude_v=TONE_V, frequency_hz=TONE_HZ,
                threshold_v=THRESHOLD_V):
    rng = np.random.default_rng(seed)
    drawn = filter_of(found, drawn_sides(found, rng, draws))
    mean, sigma = np.mean(found.comparator), np.std(found.comparator, ddof=1)
    trips = rng.normal(mean, sigma, draws)
    # OTA2's input offset stands at the bandpass output as a DC offset, which the comparator reads as
    # a trip error of either sign. OTA1's offset moves only the lowpass output.
    offsets = rng.normal(0, np.std(found.ota_offsets[:, 1], ddof=1), draws)
    result = model.calibrate(drawn, trips + offsets, amplitude_v=amplitude_v, frequency_hz=frequency_hz,
                             threshold_v=threshold_v)
    peak_hz, peak_db = model.peak_gain(drawn, result.code)
    f0, q, _ = model.natural_frequency(drawn, result.code)
    return {
        "code": result.code, "cal_low": result.cal_low, "cal_high": result.cal_high, "trip": trips,
        "offset": offsets,
        "peak_hz": peak_hz, "peak_db": peak_db, "f0": f0, "q": q,
    }


def figures(corner, found, draws):
    nominal = filter_of(found, nominal_sides(found))
    f0, q, _ = model.natural_frequency(nominal, model.RESET_CODE)
    centred = model.calibrate(nominal, np.mean(found.comparator), amplitude_v=TONE_V, frequency_hz=TONE_HZ)
    code = int(centred.code)
    noise = model.output_noise(nominal, code, corner.temperature_c, model.OtaNoise(
        integrate1=found.ota["noise1_p2"], integrate2=found.ota["noise2_p1"],
        hold1_band=found.ota["noise1_p1_band"]))

    result = {
        "cal_yield_pct": calibrated_yield(draws),
        "f0_khz": f0 / 1e3,
        "q": q,
        "gain_code2_db": float(model.gain_db(nominal, 2, TONE_HZ)),
        "noise_uvrms": noise.total_uvrms,
        "noise_ktc_uvrms": noise.ktc_uvrms,
        "noise_ota_uvrms": noise.ota_uvrms,
        "nominal_code": code,
        "peak_min_db": np.min(draws["peak_db"]),
        "peak_max_db": np.max(draws["peak_db"]),
        "cal_low_draws": int(np.sum(draws["cal_low"])),
        "cal_high_draws": int(np.sum(draws["cal_high"])),
    }
    counts = np.bincount(draws["code"], minlength=model.CODES)
    for index, count in enumerate(counts):
        result[f"code{index}_draws"] = int(count)

    core, ota = found.core, found.ota
    result.update({
        "ota1_gain_db": 20 * math.log10(ota["gain1_p2"]),
        "ota1_hold_gain_db": 20 * math.log10(ota["gain1_p1"]),
        "ota2_gain_db": 20 * math.log10(ota["gain2_p1"]),
        "ota2_hold_gain_db": 20 * math.log10(ota["gain2_p2"]),
        "ota1_input_ff": 1e15 * ota["input1_p2"],
        "ota2_input_ff": 1e15 * ota["input2_p1"],
        "virtual_ground1_ff": 1e15 * nominal.cp1,
        "virtual_ground2_ff": 1e15 * nominal.cp2,
        "ota1_cm_mv": 1e3 * ota["cm1_p1"],
        "c1_pf": 1e12 * nominal.c1,
        "c2_pf": 1e12 * nominal.c2,
        "cs1_c2_ratio": nominal.cs1 / nominal.c2,
        "cs3_c1_ratio": nominal.cs3 / nominal.c1,
        "cs2_c1_ratio": nominal.cs2 / nominal.c1,
        "cin2_cs2_ratio": nominal.cin[2] / nominal.cs2,
        "cin_fixed_ff": 1e15 * (found.trim["p"][0] + found.trim["n"][0]) / 2,
    })
    for bit in range(4):
        result[f"trim_step{bit}_ff"] = 1e15 * (found.trim["p"][1][bit] + found.trim["n"][1][bit]) / 2
    result.update({
        "trim_misfit_ff": 1e15 * max(found.trim_misfit.values(), key=abs),
        "mim_area_ff_um2": 1e15 * found.mim_area,
        "mim_edge_um": found.mim_edge,
        "comp_samples": len(found.comparator),
        "comp_mean_mv": 1e3 * np.mean(found.comparator),
        "comp_sigma_mv": 1e3 * np.std(found.comparator, ddof=1),
        "ota_offset_samples": len(found.ota_offsets),
        "ota1_offset_sigma_mv": 1e3 * np.std(found.ota_offsets[:, 0], ddof=1),
        "ota2_offset_sigma_mv": 1e3 * np.std(found.ota_offsets[:, 1], ddof=1),
    })
    return result


def write_draws(path, draws):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "code", "cal_low", "cal_high", "trip_mv", "offset_mv", "peak_db", "peak_khz",
                         "f0_khz", "q"])
        for index in range(len(draws["code"])):
            writer.writerow([index, int(draws["code"][index]), int(draws["cal_low"][index]),
                             int(draws["cal_high"][index]), f"{1e3 * draws['trip'][index]:.4f}",
                             f"{1e3 * draws['offset'][index]:.4f}",
                             f"{draws['peak_db'][index]:.4f}", f"{draws['peak_hz'][index] / 1e3:.4f}",
                             f"{draws['f0'][index] / 1e3:.4f}", f"{draws['q'][index]:.4f}"])


def write_response(path, found, code):
    """Gain of the nominal filter at the reset code and at its calibrated code, for the datasheet."""
    nominal = filter_of(found, nominal_sides(found))
    frequencies = np.linspace(80e3, 120e3, 401)
    gains = [20 * np.log10(np.abs(model.frequency_response(nominal, value, frequencies))) for value in (model.RESET_CODE, code)]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_khz", f"code{model.RESET_CODE}_db", f"code{code}_db"])
        for row in zip(frequencies / 1e3, *gains):
            writer.writerow([f"{value:.4f}" for value in row])


def read_blocks(path):
    """Blocks as write_blocks left them in a model run's folder."""
    with open(path) as handle:
        record = json.load(handle)
    record["comparator"] = np.array(record["comparator"])
    record["ota_offsets"] = np.array(record["ota_offsets"]).reshape(-1, 2)
    return Blocks(**record)


def calibrated_yield(draws):
    return 100 * np.mean(np.abs(draws["peak_db"] - TARGET_DB) <= TOLERANCE_DB)


def write_blocks(path, found):
    record = dataclasses.asdict(found)
    record["comparator"] = list(map(float, found.comparator))
    record["ota_offsets"] = [list(map(float, row)) for row in found.ota_offsets]
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def main():
    try:
        corner = blocks.Corner.from_environment()
        found = run_blocks(corner)
        draws = monte_carlo(found)
        result = figures(corner, found, draws)
    except (blocks.BlockError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    write_blocks(os.path.join(corner.folder, "blocks.json"), found)
    write_draws(os.path.join(corner.folder, "draws.csv"), draws)
    write_response(os.path.join(corner.folder, "response.csv"), found, int(result["nominal_code"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
