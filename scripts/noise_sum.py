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

# Noise of the switches is the kT/C part, and the bench's own sources, drivers and ties are not the
# modulator's, so only these cells count as circuit noise.
CIRCUIT_CELLS = ("xota1", "xota2", "xbias", "xcomparator")
SWITCH_CELLS = ("xfrontend", "xsc1", "xsc2")
# The kit's poly resistors give their thermal and flicker sources the same names (body, end), so their
# flicker stays counted. In the bias they are far below 0.1% of stage 1's part, and check_flat would catch
# more.
FLICKER_SOURCES = ("flicker", "1overf")

# Shot noise of gate and junction leakage is left out. In a frozen phase it integrates on the floating
# summing node and reads as 1/f^2 down to the ties, while in the running modulator a sample holds one cycle
# of it, about 1 uVrms at the input for 1 nA.
LEAKAGE_SOURCES = ("igs", "igd", "ibs", "ibd")

# the kept circuit density at the lowest frequency may exceed its value at FLAT_FROM by this much at most
FLAT_FROM = 1e6
FLAT_RISE = 1.5

# the per-device parts must add up to ngspice's own total within this
PARTS_TOLERANCE = 0.01

# A tie at a level that the network holds carries almost no current. More means that the frozen operating
# point is not the running one.
TIE_LIMIT = 1e-6
TIE_NAMES = ("sum1p", "sum1n", "y1p", "y1n", "cmc1", "sum2p", "sum2n", "y2p", "y2n", "cmc2",
             "c3l1", "b1l2", "c3l2")

TOP_COUNT = 5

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


# ngspice noise output

def read_raw(path):
    """(names, columns) of a binary ngspice raw file with real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: only real vectors are read")
    start = header.index("Variables:") + 1 if "Variables:" in header else len(header)
    names = [line.split()[1] for line in header[start:start + count] if len(line.split()) >= 2]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds nan or inf")
    return names, values


def device_white(names, columns, label):
    """Frequency, output and input densities, and each device's white density squared.

    ngspice names a device's total onoise_DEVICE and its sources onoise_DEVICE_SOURCE. Flicker and leakage
    shot sources are left out, every other source of the device is kept. Returns the left-out power
    densities too, by kind."""
    if not names or names[0] != "frequency":
        raise MeasureError(f"{label}: the first vector is not the frequency")
    vectors = {}
    for name, column in zip(names, columns):
        vectors.setdefault(name, []).append(column)
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in vectors:
            raise MeasureError(f"{label}: no {needed} vector")
    present = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name for name in present if name.rsplit("_", 1)[0] not in present}
    if not totals:
        raise MeasureError(f"{label}: no device contributions (was the noise run given a summary count?)")
    children = {}
    for name in present - totals:
        children.setdefault(name.rsplit("_", 1)[0], []).append(name)
    zero = np.zeros_like(columns[0])
    white, left_out, every = {}, {"flicker": zero.copy(), "leakage": zero.copy()}, zero.copy()
    for total in totals:
        device = total[len("onoise_"):]
        if total in children:
            squares = [(name.rsplit("_", 1)[1].lower(), column ** 2)
                       for name in children[total] for column in vectors[name]]
        else:
            squares = [("", column ** 2) for column in vectors[total]]
        white[device] = zero.copy()
        for source, square in squares:
            if source in FLICKER_SOURCES:
                left_out["flicker"] += square
            elif source in LEAKAGE_SOURCES:
                left_out["leakage"] += square
            else:
                white[device] += square
            every += square
    output = vectors["onoise_spectrum"][0]
    if not np.allclose(every, output ** 2, rtol=PARTS_TOLERANCE, atol=0):
        worst = float(np.max(np.abs(every / np.maximum(output ** 2, 1e-300) - 1)))
        raise MeasureError(f"{label}: the device contributions miss the total density by {worst * 100:.1f}%")
    return vectors["frequency"][0], output, vectors["inoise_spectrum"][0], white, left_out


def device_group(device):
    """circuit, switches or bench, by the top instance that holds the device."""
    parts = device.lower().split(".")
    if len(parts) < 2 or len(parts[0]) != 1:
        return "bench"
    if parts[1] in CIRCUIT_CELLS:
        return "circuit"
    if parts[1] in SWITCH_CELLS:
        return "switches"
    return "bench"


def device_label(device):
    """The device's instance path without its type letter and the kit's inner device."""
    parts = device.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        return ".".join(parts[1:-1]) if parts[-1].lower().startswith(("nsg13", "nr")) else ".".join(parts[1:])
    return device


# integration

def integrated_noise(frequency, density):
    """Variance in V2 of a white density in V/rtHz from DC: flat below the first frequency, then the trapezoid
    rule over log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise density holds nan, inf or a negative value")
    per_log = density ** 2 * frequency
    return float(frequency[0] * density[0] ** 2
                 + np.sum((per_log[1:] + per_log[:-1]) / 2 * np.diff(np.log(frequency))))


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
    """Low-frequency gain from the OTA input to the sampled voltage."""
    low = frequency <= frequency[0] * 10 ** GAIN_DECADES
    if np.any(input_density[low] <= 0):
        raise MeasureError(f"{label}: input-referred density is zero")
    gain = float(np.median(output_density[low] / input_density[low]))
    if not gain > 0:
        raise MeasureError(f"{label}: no gain from the OTA input to the sampled voltage")
    return gain


def check_flat(frequency, density, label):
    """Fail if the kept density rises towards DC, which no white source does."""
    if not frequency[0] < FLAT_FROM < frequency[-1]:
        raise MeasureError(f"{label}: the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not span "
                           f"{FLAT_FROM:.3g} Hz")
    floor = float(np.interp(np.log(FLAT_FROM), np.log(frequency), density))
    if density[0] > FLAT_RISE * floor:
        raise MeasureError(f"{label}: the white density at {frequency[0]:.3g} Hz is {density[0] / floor:.2f} times "
                           f"its value at {FLAT_FROM:.3g} Hz, so a source that is not white is still counted")


def network_noise(path, label):
    """Variances (V2) of one sampled voltage: each circuit device's white part, and the three groups."""
    frequency, output, inputs, white, left_out = device_white(*read_raw(path), label)
    groups = {"circuit": np.zeros_like(frequency), "switches": np.zeros_like(frequency),
              "bench": np.zeros_like(frequency)}
    for device, square in white.items():
        groups[device_group(device)] += square
    if not np.any(groups["circuit"] > 0):
        raise MeasureError(f"{label}: no noise from {', '.join(CIRCUIT_CELLS)}")
    check_converged(frequency, np.sqrt(groups["circuit"]), label)
    check_flat(frequency, np.sqrt(groups["circuit"]), label)
    devices = {device: integrated_noise(frequency, np.sqrt(square))
               for device, square in white.items() if device_group(device) == "circuit"}
    shares = {name: integrated_noise(frequency, np.sqrt(square)) for name, square in groups.items()}
    whole = integrated_noise(frequency, output)
    dropped = {name: integrated_noise(frequency, np.sqrt(square)) / whole for name, square in left_out.items()}
    gain = noise_gain(frequency, output, inputs, label)
    print(f"noise: {label} sampled {math.sqrt(shares['circuit']) * 1e6:.1f} uVrms from the circuit, "
          f"{math.sqrt(shares['switches']) * 1e6:.1f} from the switches (kT/C part), "
          f"{math.sqrt(shares['bench']) * 1e6:.1f} from the bench; left out: flicker "
          f"{dropped['flicker'] * 100:.1f}% and leakage {dropped['leakage'] * 100:.1f}% of the power; "
          f"gain from the OTA input {gain:.3f}", flush=True)
    return {"variance": shares["circuit"], "devices": devices, "gain": gain}


def largest(contributions, count=TOP_COUNT):
    """The count largest (name, value) pairs, largest first."""
    return sorted(contributions.items(), key=lambda item: item[1], reverse=True)[:count]


# referral to the modulator input
# The end of S freezes the voltage across C3, whose charge reaches the input through C3/C1. The end of T
# freezes the charge that C1 and C3 take from the summing node, which the bench already gives over C1.
# Each sample is taken once a cycle, so its white power spreads over 0..fs/2.

def stage_inband_vrms2(sampling, transfer, c1, c3, osr):
    """(S part, T part) of the in-band variance at the stage input, from the sampled variances."""
    return sampling * (c3 / c1) ** 2 * inband_fraction(osr), transfer * inband_fraction(osr)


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


# bench files

def check_weights(path, stage1, stage2):
    """The deck's charge weights of the T samples must be the netlist's capacitor ratios."""
    rows = read_weights(path)
    expected = (stage1["c3"] / stage1["c1"], stage2["cd"] / stage2["c1"], stage2["c3"] / stage2["c1"])
    for name, value, wanted in zip(("stage 1 C3/C1", "stage 2 Cd/C1", "stage 2 C3/C1"), rows, expected):
        if not math.isclose(value, wanted, rel_tol=2e-3):
            raise MeasureError(f"{path}: the deck weighs {name} {value:.4f}, the netlist gives {wanted:.4f}")


def read_weights(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    words = path.read_text().split()
    if len(words) != 3:
        raise MeasureError(f"{path}: expected 3 weights, found {len(words)}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a number: {' '.join(words)[:60]}") from None


def check_ties(path, phase):
    """Largest tie current of a frozen phase, which must stay under TIE_LIMIT."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    words = path.read_text().split()
    if len(words) != len(TIE_NAMES):
        raise MeasureError(f"{path}: expected {len(TIE_NAMES)} tie currents, found {len(words)}")
    try:
        currents = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a number: {' '.join(words)[:60]}") from None
    if not all(math.isfinite(current) for current in currents):
        raise MeasureError(f"{path}: holds nan or inf")
    name, current = max(zip(TIE_NAMES, currents), key=lambda item: abs(item[1]))
    print(f"noise: end of {phase} largest tie current {current * 1e9:.1f} nA at {name}", flush=True)
    if abs(current) > TIE_LIMIT:
        raise MeasureError(f"end of {phase}: {current * 1e6:.2f} uA flows through the {name} tie, so the frozen "
                           "operating point is not the one of the running network")
    return current


def check_levels(path):
    """Tie levels that the transient gave, 13 for the end of T and 10 for the end of S, within the supply."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if [len(line) for line in lines] != [len(TIE_NAMES), len(TIE_NAMES) - 3]:
        raise MeasureError(f"{path}: expected {len(TIE_NAMES)} levels for T and {len(TIE_NAMES) - 3} for S, "
                           "so a measurement of the transient failed")
    try:
        levels = [[float(word) for word in line] for line in lines]
    except ValueError:
        raise MeasureError(f"{path}: not a number, so a measurement of the transient failed") from None
    for phase, values in zip("TS", levels):
        if not all(math.isfinite(value) and 0 < value < 1.5 for value in values):
            raise MeasureError(f"{path}: a level of the end of {phase} is outside the supply")
        named = dict(zip(TIE_NAMES, values))
        print(f"noise: end of {phase} stage 1 outputs {named['y1p']:.4f} and {named['y1n']:.4f} V, summing nodes "
              f"{named['sum1p']:.4f} and {named['sum1n']:.4f} V, CMFB {named['cmc1']:.4f} V", flush=True)
    return levels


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
    check_weights(folder / "weights.txt", stage1, stage2)

    # operating points of the frozen phases
    check_levels(folder / "tie_levels.txt")
    for phase in ("T", "S"):
        check_ties(folder / f"ties_{phase}.txt", phase)

    # sampled voltages of each network
    networks = {}
    for stage in (1, 2):
        for phase in ("T", "S"):
            networks[stage, phase] = network_noise(folder / f"noise_stage{stage}_{phase}.raw", f"stage {stage} {phase}")
    for stage, caps in ((1, stage1), (2, stage2)):
        parasitic = caps["c2"] * (networks[stage, "S"]["gain"] - 1)
        print(f"noise: stage {stage} summing-node parasitic from the S gain {parasitic * 1e15:.0f} fF", flush=True)

    # stage 1 at the modulator input, with its largest devices
    part_s, part_t = stage_inband_vrms2(networks[1, "S"]["variance"], networks[1, "T"]["variance"],
                                        stage1["c1"], stage1["c3"], OSR)
    ota1 = part_s + part_t
    for phase, part in (("S", part_s), ("T", part_t)):
        print(f"noise: stage 1 end of {phase} {math.sqrt(part) * 1e6:.1f} uVrms at the input, "
              f"{part / ota1 * 100:.0f}% of the circuit part", flush=True)
        network = networks[1, phase]
        for name, variance in largest(network["devices"]):
            print(f"noise:   {device_label(name)} {variance / network['variance'] * 100:.1f}% "
                  f"({math.sqrt(variance * part / network['variance']) * 1e6:.1f} uVrms at the input)", flush=True)

    # stage 2 through stage 1
    a1 = stage1["c1"] / stage1["c2"]
    ota2_white = sum(stage_inband_vrms2(networks[2, "S"]["variance"], networks[2, "T"]["variance"],
                                        stage2["c1"], stage2["c3"], 1))
    ota2 = stage2_to_input(ota2_white, a1, OSR)
    ktc = ktc_inband_vrms2(stage1["c1"], stage1["c3"], temperature_c, OSR)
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
