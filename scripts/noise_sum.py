"""In-band input-referred thermal noise from the noise bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (  # noqa: E402
    MeasureError, fail, inband_fraction, ktc_noise_vrms2, read_columns, run_folder)

OSR = 32

# capacitor groups by the nets of their plates, p side (the n side must match)
STAGE1_GROUPS = {"c1": ("c1rp", "c1lp"), "c2": ("sump", "outp"), "c3": ("c3rp", "c3lp")}
STAGE2_GROUPS = {"c1": ("b1rp", "b1lp"), "cd": ("b1rp", "bdlp"), "c2": ("sump", "outp"), "c3": ("c3rp", "c3lp")}

# the kit's cmim_core, for a sanity bound on the coefficients that the bench measures
NOMINAL_AREA = 1.5e-3
NOMINAL_EDGE = 40e-12

# noise gain from the lowest two decades of the band
GAIN_DECADES = 2
# the density at the top of the band must be this far below the peak of its upper four decades
TOP_FALL = 0.1
UPPER_DECADES = 4

# Below this frequency the OTAs' flicker noise rises over the white floor. The chopper moves it out of the
# band, so the density there is replaced by its value at this frequency.
WHITE_FROM = 1e6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# capacitors from the netlist

def subcircuit_lines(text, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if not words:
            continue
        if words[0] in (".subckt", "**.subckt") and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] in (".ends", "**.ends"):
            return lines
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"subcircuit {name} not found or not closed")


def mim_units(text, cell):
    """(plate nets, w, l, m) of every cap_cmim in a subcircuit."""
    units = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if "cap_cmim" not in (word.lower() for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = spice_number(values["w"]), spice_number(values["l"])
            m = spice_number(values.get("m", "1"))
        except KeyError:
            raise MeasureError(f"{cell}: cap_cmim without w or l: {line[:60]}") from None
        units.append((frozenset(word.lower() for word in words[1:3]), w, l, m))
    if not units:
        raise MeasureError(f"{cell}: no cap_cmim found")
    return units


def mim_coefficients(rows):
    """Area (F/m2) and edge (F/m) capacitance fitted to reference units (w, l, C)."""
    w, l, capacitance = rows
    if len(w) < 2:
        raise MeasureError("fewer than two reference capacitors")
    design = np.column_stack([w * l, 2 * (w + l)])
    (area, edge), *_ = np.linalg.lstsq(design, capacitance, rcond=None)
    if not (0.5 * NOMINAL_AREA < area < 1.5 * NOMINAL_AREA and 0 <= edge < 3 * NOMINAL_EDGE):
        raise MeasureError(f"MIM coefficients {area:.3e} F/m2 and {edge:.3e} F/m are far from the kit's")
    return area, edge


def group_capacitance(units, groups, area, edge, cell):
    """Capacitance of each named group, checked for equal p and n sides."""
    result = {}
    for name, (top, bottom) in groups.items():
        totals = []
        for side in ("p", "n"):
            nets = frozenset((top[:-1] + side, bottom[:-1] + side))
            totals.append(sum(m * (area * w * l + edge * 2 * (w + l)) for plates, w, l, m in units if plates == nets))
        if totals[0] <= 0:
            raise MeasureError(f"{cell}: no units between {top} and {bottom}")
        if not math.isclose(totals[0], totals[1], rel_tol=1e-6):
            raise MeasureError(f"{cell}: {name} differs between sides ({totals[0]:.4e} and {totals[1]:.4e} F)")
        result[name] = totals[0]
    return result


# sampled noise of one network

def integrated_noise(frequency, density):
    """Variance in V2 of an output noise density in V/rtHz, by the trapezoid rule over log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise density holds nan, inf or a negative value")
    per_log = density ** 2 * frequency
    return float(np.sum((per_log[1:] + per_log[:-1]) / 2 * np.diff(np.log(frequency))))


def check_converged(frequency, density, label):
    """Fail unless the density falls off towards the top of the band."""
    upper = frequency >= frequency[-1] / 10 ** UPPER_DECADES
    peak = density[upper].max()
    if peak <= 0:
        raise MeasureError(f"{label}: the noise density is zero")
    if density[-1] > TOP_FALL * peak:
        raise MeasureError(f"{label}: the density at {frequency[-1]:.3g} Hz is {density[-1] / peak:.2f} of its peak, "
                           "so the integral has not converged; widen the band")
    decade = frequency <= frequency[-1] / 10
    if not np.any(decade) or density[-1] >= density[decade][-1]:
        raise MeasureError(f"{label}: the density does not fall over the last decade")


def noise_gain(frequency, output_density, input_density, label):
    """Low-frequency gain from the OTA input to the stage output."""
    low = frequency <= frequency[0] * 10 ** GAIN_DECADES
    if np.any(input_density[low] <= 0):
        raise MeasureError(f"{label}: input-referred density is zero")
    gain = float(np.median(output_density[low] / input_density[low]))
    if not gain > 0:
        raise MeasureError(f"{label}: no gain from the OTA input to the output")
    return gain


def white_floor(frequency, density):
    """The density with its part below WHITE_FROM held at its value there."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] < WHITE_FROM < frequency[-1]:
        raise MeasureError(f"the noise sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not span "
                           f"{WHITE_FROM:.3g} Hz")
    floor = float(np.interp(np.log(WHITE_FROM), np.log(frequency), density))
    return np.where(frequency < WHITE_FROM, floor, density)


def network_noise(path, label):
    """(output variance V2, noise gain) of one network from its wrdata file, white floor only."""
    frequency, output_density, input_density = read_columns(path, 3)
    check_converged(frequency, output_density, label)
    whole = integrated_noise(frequency, output_density)
    variance = integrated_noise(frequency, white_floor(frequency, output_density))
    print(f"noise: {label} flicker excess below {WHITE_FROM:.3g} Hz left out, "
          f"{(1 - variance / whole) * 100:.1f}% of the output power", flush=True)
    return variance, noise_gain(frequency, output_density, input_density, label)


# referral to the modulator input
# Each OTA noise variance is taken to the OTA input through the low-frequency gain of its network.
# The end of T then counts (C1+C3)/C1 and the end of S 2(C2+Cp)/C1 at the input (two samples a cycle).
# In S the gain is (C2+Cp)/C2, so Cp is read from it.
# Switch and reference noise in a network's output is counted as OTA noise, so this part is an upper bound.

def ota_inband_vrms2(transfer, sampling, c1, c2, c3, osr):
    """In-band variance at the stage input from the T and S networks, each (variance, gain)."""
    return sum(ota_phase_vrms2(transfer, sampling, c1, c2, c3, osr))


def ota_phase_vrms2(transfer, sampling, c1, c2, c3, osr):
    """(T part, S part) of the in-band variance at the stage input."""
    (variance_t, gain_t), (variance_s, gain_s) = transfer, sampling
    weight_t = (c1 + c3) / c1
    weight_s = 2 * c2 * gain_s / c1
    share = inband_fraction(osr)
    return variance_t / gain_t ** 2 * weight_t ** 2 * share, variance_s / gain_s ** 2 * weight_s ** 2 * share


def ktc_inband_vrms2(c1, c3, temperature_c, osr, other=0.0):
    """kT/C of both sides in band: every capacitor on the summing node samples twice a cycle, and its
    charge reaches the input through C1."""
    per_side = 2 * ktc_noise_vrms2(c1, temperature_c) * (c1 + c3 + other) / c1
    return 2 * per_side * inband_fraction(osr)


def first_order_share(osr):
    """Share of white noise over 0..fs/2 left in a band of fs/(2 osr) at fs/2 after shaping by 1+z^-1."""
    if osr < 1:
        raise MeasureError("oversampling ratio below 1")
    return 2 / osr - 2 / math.pi * math.sin(math.pi / osr)


def stage2_to_input(white_vrms2, a1, osr):
    """Stage 2 noise, white at its own input, referred to the modulator input in band.

    Stage 1 gives a1/|1+z^-1| in front of it, so the noise reaches the input shaped by |1+z^-1|/a1,
    whose zero sits at fs/2 in the middle of the chopped band."""
    return white_vrms2 * first_order_share(osr) / a1 ** 2


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set; run the bench through signoff")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def main():
    folder = run_folder()
    temperature_c = temperature()

    # capacitors at this corner
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: missing")
    netlist = cells.read_text()
    area, edge = mim_coefficients(read_columns(folder / "cmim.txt", 3))
    stage1 = group_capacitance(mim_units(netlist, "saichop_sc1"), STAGE1_GROUPS, area, edge, "saichop_sc1")
    stage2 = group_capacitance(mim_units(netlist, "saichop_sc2"), STAGE2_GROUPS, area, edge, "saichop_sc2")
    print(f"noise: MIM {area * 1e3:.4f} fF/um2 and {edge * 1e12:.2f} aF/um at {temperature_c:g} C", flush=True)
    print("noise: stage 1 " + ", ".join(f"{k} {v * 1e12:.4f} pF" for k, v in stage1.items()), flush=True)
    print("noise: stage 2 " + ", ".join(f"{k} {v * 1e15:.2f} fF" for k, v in stage2.items()), flush=True)

    # sampled output noise of each network
    networks = {}
    for stage in (1, 2):
        for phase in ("T", "S"):
            label = f"stage {stage} {phase}"
            variance, gain = network_noise(folder / f"noise_stage{stage}_{phase}.txt", label)
            networks[stage, phase] = (variance, gain)
            print(f"noise: {label} output {math.sqrt(variance) * 1e6:.1f} uVrms, gain {gain:.3f}, "
                  f"at the OTA input {math.sqrt(variance) / gain * 1e6:.1f} uVrms", flush=True)
    for stage, caps in ((1, stage1), (2, stage2)):
        parasitic = caps["c2"] * (networks[stage, "S"][1] - 1)
        print(f"noise: stage {stage} summing-node parasitic from the S gain {parasitic * 1e15:.0f} fF", flush=True)

    # parts at the modulator input
    a1 = stage1["c1"] / stage1["c2"]
    ktc = ktc_inband_vrms2(stage1["c1"], stage1["c3"], temperature_c, OSR)
    ota1 = ota_inband_vrms2(networks[1, "T"], networks[1, "S"], stage1["c1"], stage1["c2"], stage1["c3"], OSR)
    part_t, part_s = ota_phase_vrms2(networks[1, "T"], networks[1, "S"], stage1["c1"], stage1["c2"], stage1["c3"], OSR)
    print(f"noise: OTA1 share from the end of T {part_t / ota1 * 100:.0f}%, from the end of S "
          f"{part_s / ota1 * 100:.0f}%", flush=True)
    ota2_white = ota_inband_vrms2(networks[2, "T"], networks[2, "S"], stage2["c1"], stage2["c2"],
                                  stage2["c3"] + stage2["cd"], 1)
    ota2 = stage2_to_input(ota2_white, a1, OSR)
    ktc2 = stage2_to_input(ktc_inband_vrms2(stage2["c1"], stage2["c3"], temperature_c, 1, stage2["cd"]), a1, OSR)
    total = ktc + ota1 + ota2 + ktc2
    for name, value in (("ktc_uvrms", ktc), ("ota1_uvrms", ota1), ("ota2_uvrms", ota2),
                        ("stage2_ktc_uvrms", ktc2), ("inband_uvrms", total)):
        print(f"{name} = {math.sqrt(value) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
