#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, minimize, nnls

SEGMENTS = ("board", "package")          # driver side first
SEGMENT_KEYS = ("length_mm", "l_nh_per_mm", "lm_nh_per_mm", "c_pf_per_mm", "cm_pf_per_mm",
                "r_dc_ohm_per_mm", "r_skin_ohm_per_mm", "tan_delta")
SECTION_KEYS = {
    "pads": ("c_ff", "z_diff_ohm"),
    "target": ("frequency_ghz", "sdd21_db", "tune"),
    "ladder": ("sections_per_wavelength", "wavelength_ghz", "skin_branches",
               "dielectric_branches", "fit_low_ghz", "fit_high_ghz", "loss_every"),
}

# Wideband Debye (Djordjevic-Sarkar) dielectric between these corners
DEBYE_LOW_HZ = 1e3
DEBYE_HIGH_HZ = 1e12
REFERENCE_HZ = 1e9                       # C, Cm, skin resistance and tan delta are given here

# Driver pulse for the cursor figures, per volt at a matched load
UI = 500e-12
EDGE = 80e-12
PULSE_CENTRE = 1e-9

FREQUENCY_STEP_HZ = 10e6
FREQUENCY_STOP_HZ = 20e9


# PARAMETERS

def load_params(path):
    path = Path(path)
    try:
        params = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read channel parameters {path}: {error}") from None

    expected = {name: SEGMENT_KEYS for name in SEGMENTS} | SECTION_KEYS
    for section, keys in expected.items():
        table = params.get(section)
        if not isinstance(table, dict):
            raise ValueError(f"{path}: section [{section}] is missing")
        unknown = set(table) - set(keys)
        if unknown:
            raise ValueError(f"{path}: unknown key(s) in [{section}]: {', '.join(sorted(unknown))}")
        for key in keys:
            if key not in table:
                raise ValueError(f"{path}: [{section}] {key} is missing")
            value = table[key]
            if key == "tune":
                if value not in SEGMENTS:
                    raise ValueError(f"{path}: [target] tune must name a segment, not {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path}: [{section}] {key} must be a number, not {value!r}")
            if key == "sdd21_db":
                if not value < 0:
                    raise ValueError(f"{path}: [target] sdd21_db must be negative")
            elif key == "lm_nh_per_mm" or key == "cm_pf_per_mm":
                if value < 0:
                    raise ValueError(f"{path}: [{section}] {key} must not be negative")
            elif not value > 0:
                raise ValueError(f"{path}: [{section}] {key} must be positive")

    for name in SEGMENTS:
        segment = params[name]
        if segment["lm_nh_per_mm"] >= segment["l_nh_per_mm"]:
            raise ValueError(f"{path}: [{name}] Lm must be smaller than L")
    ladder = params["ladder"]
    for key in ("skin_branches", "dielectric_branches", "loss_every", "sections_per_wavelength"):
        if not isinstance(ladder[key], int):
            raise ValueError(f"{path}: [ladder] {key} must be an integer")
    if ladder["fit_low_ghz"] >= ladder["fit_high_ghz"]:
        raise ValueError(f"{path}: [ladder] fit band is empty")
    return params


def frequencies():
    return np.arange(0.0, FREQUENCY_STOP_HZ + FREQUENCY_STEP_HZ / 2, FREQUENCY_STEP_HZ)


# PHYSICAL MODEL

def permittivity_ratio(f, tan_delta):
    """Complex permittivity over its real part at the reference frequency."""
    f = np.asarray(f, dtype=float)
    span = math.atan(REFERENCE_HZ / DEBYE_LOW_HZ) - math.atan(REFERENCE_HZ / DEBYE_HIGH_HZ)
    slope = tan_delta * math.log(10) / span
    at_reference = 0.5 * math.log10((DEBYE_HIGH_HZ ** 2 + REFERENCE_HZ ** 2)
                                    / (DEBYE_LOW_HZ ** 2 + REFERENCE_HZ ** 2))
    high = 1.0 - slope * at_reference
    return high + slope * np.log10((DEBYE_HIGH_HZ + 1j * f) / (DEBYE_LOW_HZ + 1j * f))


def internal_impedance(f, r_dc, r_skin):
    """Resistance and internal reactance of a line, R_dc*sqrt(1 + j*f/f_skin).

    f_skin is chosen so that the resistance grows as r_skin*sqrt(f/1 GHz) well above it.
    """
    f_skin = REFERENCE_HZ * (r_dc / r_skin) ** 2 / 2
    return r_dc * np.sqrt(1 + 1j * np.asarray(f, dtype=float) / f_skin)


def per_metre(segment):
    return {
        "l": segment["l_nh_per_mm"] * 1e-6,
        "lm": segment["lm_nh_per_mm"] * 1e-6,
        "c": segment["c_pf_per_mm"] * 1e-9,
        "cm": segment["cm_pf_per_mm"] * 1e-9,
        "r_dc": segment["r_dc_ohm_per_mm"] * 1e3,
        "r_skin": segment["r_skin_ohm_per_mm"] * 1e3,
        "length": segment["length_mm"] * 1e-3,
    }


def mode_lc(segment, mode):
    line = per_metre(segment)
    if mode == "odd":
        return line["l"] - line["lm"], line["c"] + 2 * line["cm"]
    return line["l"] + line["lm"], line["c"]


def slowest_velocity(segment):
    return min(1 / math.sqrt(l * c) for l, c in (mode_lc(segment, "odd"), mode_lc(segment, "even")))


def line_abcd(segment, f, mode):
    """ABCD (f x 2 x 2) of one mode of a coupled segment, per line of the pair."""
    line = per_metre(segment)
    f = np.where(np.asarray(f) > 0, f, 1.0)
    omega = 2 * np.pi * f
    inductance, capacitance = mode_lc(segment, mode)
    z = internal_impedance(f, line["r_dc"], line["r_skin"]) + 1j * omega * inductance
    y = 1j * omega * capacitance * permittivity_ratio(f, segment["tan_delta"])
    gamma_l = np.sqrt(z * y) * line["length"]
    impedance = np.sqrt(z / y)
    abcd = np.empty((len(f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cosh(gamma_l)
    abcd[:, 0, 1] = impedance * np.sinh(gamma_l)
    abcd[:, 1, 0] = np.sinh(gamma_l) / impedance
    abcd[:, 1, 1] = np.cosh(gamma_l)
    return abcd


def shunt_abcd(f, capacitance):
    abcd = np.zeros((len(f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = 2j * np.pi * np.asarray(f) * capacitance
    return abcd


def abcd_to_s(abcd, z0):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def mode_abcd(params, f, mode, pads):
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2))
    if pads:
        total = total @ shunt_abcd(f, params["pads"]["c_ff"] * 1e-15)
    for name in SEGMENTS:
        total = total @ line_abcd(params[name], f, mode)
    if pads:
        total = total @ shunt_abcd(f, params["pads"]["c_ff"] * 1e-15)
    return total


def sdd21(params, f, pads=True):
    z0 = params["pads"]["z_diff_ohm"] / 2
    return abcd_to_s(mode_abcd(params, f, "odd", pads), z0)[:, 1, 0]


def network(params, f=None):
    """Single-ended 4-port of the channel without pads: 0 inp, 1 inn, 2 outp, 3 outn."""
    f = frequencies() if f is None else np.asarray(f, dtype=float)
    z0 = params["pads"]["z_diff_ohm"] / 2
    odd = abcd_to_s(mode_abcd(params, f, "odd", False), z0)
    even = abcd_to_s(mode_abcd(params, f, "even", False), z0)
    s = np.empty((len(f), 4, 4), dtype=complex)
    for end_i in range(2):
        for end_j in range(2):
            for line_i in range(2):
                for line_j in range(2):
                    sign = 1 if line_i == line_j else -1
                    s[:, 2 * end_i + line_i, 2 * end_j + line_j] = (
                        even[:, end_i, end_j] + sign * odd[:, end_i, end_j]) / 2
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=z0, name="channel")


def tune_length(params):
    target = params["target"]
    name = target["tune"]
    f = np.array([target["frequency_ghz"] * 1e9])

    def error(length_mm):
        trial = {**params, name: {**params[name], "length_mm": length_mm}}
        return 20 * np.log10(abs(sdd21(trial, f)[0])) - target["sdd21_db"]

    low, high = 1e-3, 1e4
    if error(low) < 0 or error(high) > 0:
        raise ValueError(f"no {name} length between {low} and {high} mm gives "
                         f"{target['sdd21_db']} dB at {target['frequency_ghz']} GHz")
    length_mm = round(brentq(error, low, high, xtol=1e-6), 1)
    return {**params, name: {**params[name], "length_mm": length_mm}}


# BRANCH FITS

def weights_for_poles(f, target, poles, with_capacitor):
    """Non-negative weights of s/(s+p) terms (and of s if asked) and the residual."""
    s = 2j * np.pi * f
    columns = [s[:, None] / (s[:, None] + poles[None, :])]
    if with_capacitor:
        columns.insert(0, s[:, None])
    basis = np.hstack(columns)

    # Weight real and imaginary parts each by its own size, because the loss term of
    # the dielectric is about 1 % of its susceptance and would otherwise be ignored.
    system = np.vstack([basis.real / np.abs(target.real)[:, None],
                        basis.imag / np.abs(target.imag)[:, None]])
    wanted = np.concatenate([np.sign(target.real), np.sign(target.imag)])
    scale = np.abs(system).max(axis=0)
    solution, residual = nnls(system / scale, wanted)
    return solution / scale, residual


def pole_fit(params, target_of, count, with_capacitor):
    """Poles (rad/s) and weights of a fit over the ladder's band, poles placed by search."""
    ladder = params["ladder"]
    low, high = ladder["fit_low_ghz"] * 1e9, ladder["fit_high_ghz"] * 1e9
    f = np.logspace(math.log10(low), math.log10(high), 200)
    target = target_of(f)

    def poles_of(exponents):
        return 2 * np.pi * 10 ** np.sort(exponents)

    start = np.linspace(math.log10(low), math.log10(high), count)
    search = minimize(lambda exponents: weights_for_poles(f, target, poles_of(exponents), with_capacitor)[1],
                      start, method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-9, "maxiter": 5000})
    poles = poles_of(search.x)
    weights, _ = weights_for_poles(f, target, poles, with_capacitor)
    return poles, weights


def fit_skin(params, segment):
    """Parallel R||L blocks in series with R_dc, per metre of line."""
    line = per_metre(segment)
    poles, resistances = pole_fit(
        params, lambda f: internal_impedance(f, line["r_dc"], line["r_skin"]) - line["r_dc"],
        params["ladder"]["skin_branches"], with_capacitor=False)
    keep = resistances > 0
    return resistances[keep], resistances[keep] / poles[keep]


def fit_dielectric(params, tan_delta):
    """Capacitor and series R-C branches for 1 F of capacitance at the reference."""
    poles, weights = pole_fit(params, lambda f: 2j * np.pi * f * permittivity_ratio(f, tan_delta),
                              params["ladder"]["dielectric_branches"], with_capacitor=True)
    conductances = weights[1:]
    keep = conductances > 0
    return weights[0], 1 / conductances[keep], conductances[keep] / poles[keep]


# LADDER

def section_counts(params):
    ladder = params["ladder"]
    counts = {}
    for name in SEGMENTS:
        segment = params[name]
        wavelength = slowest_velocity(segment) / (ladder["wavelength_ghz"] * 1e9)
        step = wavelength / ladder["sections_per_wavelength"]
        counts[name] = max(1, math.ceil(segment["length_mm"] * 1e-3 / step))
    return counts


def loss_weights(count, every):
    """Weight of the loss networks in each section, lumped into the middle of groups."""
    weights = [0] * count
    for first in range(0, count, every):
        size = min(every, count - first)
        weights[first + size // 2] = size
    return weights


def ladder_model(params):
    """Series branches of every section and shunt branches of every node."""
    counts = section_counts(params)
    every = params["ladder"]["loss_every"]
    series = []
    shunts = [{} for _ in range(sum(counts.values()) + 1)]
    for name in SEGMENTS:
        segment = params[name]
        line = per_metre(segment)
        step = line["length"] / counts[name]
        skin_r, skin_l = fit_skin(params, segment)
        c_high, branch_r, branch_c = fit_dielectric(params, segment["tan_delta"])
        for weight in loss_weights(counts[name], every):
            index = len(series)
            series.append({
                "r": line["r_dc"] * step,
                "l": line["l"] * step,
                "k": line["lm"] / line["l"],
                "skin_r": skin_r * step * weight if weight else np.zeros(0),
                "skin_l": skin_l * step * weight if weight else np.zeros(0),
            })

            # Half of the section's shunt goes to each end (pi section). The dielectric
            # branches of a group sit on one node only, to halve their count.
            for node in (index, index + 1):
                shunt = shunts[node].setdefault(name, {
                    "c": 0.0, "cm": 0.0, "c_loss": 0.0, "cm_loss": 0.0,
                    "c_high": c_high, "branch_r": branch_r, "branch_c": branch_c})
                shunt["c"] += line["c"] * step / 2
                shunt["cm"] += line["cm"] * step / 2
                if node == index + 1:
                    shunt["c_loss"] += line["c"] * step * weight
                    shunt["cm_loss"] += line["cm"] * step * weight
    return series, shunts


def ladder_sdd21(params, f, pads=True):
    """Sdd21 of the lumped ladder, computed here for the report and the tests."""
    f = np.where(np.asarray(f) > 0, f, 1.0)
    s = 2j * np.pi * f
    z0 = params["pads"]["z_diff_ohm"] / 2
    series, shunts = ladder_model(params)

    def shunt_admittance(by_segment):
        total = 0
        for shunt in by_segment.values():
            branches = sum(1 / (r + 1 / (s * c)) for r, c in zip(shunt["branch_r"], shunt["branch_c"]))
            total = total + s * shunt["c_high"] * (shunt["c"] + 2 * shunt["cm"])
            total = total + branches * (shunt["c_loss"] + 2 * shunt["cm_loss"])
        return total

    total = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2))
    if pads:
        total = total @ shunt_abcd(f, params["pads"]["c_ff"] * 1e-15)
    for index, by_segment in enumerate(shunts):
        step = shunt_abcd(f, 0)
        step[:, 1, 0] = shunt_admittance(by_segment)
        total = total @ step
        if index < len(series):
            section = series[index]
            skin = sum(r * s * l / (r + s * l) for r, l in zip(section["skin_r"], section["skin_l"]))
            step = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2)).copy()
            step[:, 0, 1] = section["r"] + s * section["l"] * (1 - section["k"]) + skin
            total = total @ step
    if pads:
        total = total @ shunt_abcd(f, params["pads"]["c_ff"] * 1e-15)
    return abcd_to_s(total, z0)[:, 1, 0]


def number(value):
    return f"{value:.6g}"


def spice_ladder(params):
    series, shunts = ladder_model(params)
    count = len(series)

    def node(line, index):
        if index == 0:
            return "in" + line
        if index == count:
            return "out" + line
        return f"{line}{index}"

    lines = [".subckt channel inp inn outp outn"]

    # SERIES BRANCHES
    for index, section in enumerate(series):
        for line in "pn":
            name = f"{line}{index}"
            blocks = len(section["skin_r"])
            after_l = f"{name}s0" if blocks else node(line, index + 1)
            lines.append(f"r{name} {node(line, index)} {name}r {number(section['r'])}")
            lines.append(f"l{name} {name}r {after_l} {number(section['l'])}")
            for block in range(blocks):
                end = node(line, index + 1) if block == blocks - 1 else f"{name}s{block + 1}"
                lines.append(f"r{name}s{block} {name}s{block} {end} {number(section['skin_r'][block])}")
                lines.append(f"l{name}s{block} {name}s{block} {end} {number(section['skin_l'][block])}")
        lines.append(f"k{index} lp{index} ln{index} {number(section['k'])}")

    # SHUNT BRANCHES
    for index, by_segment in enumerate(shunts):
        for tag, shunt in zip("ab", by_segment.values()):
            pieces = [(f"g{line}{index}{tag}", node(line, index), "0", shunt["c"], shunt["c_loss"])
                      for line in "pn"]
            pieces.append((f"m{index}{tag}", node("p", index), node("n", index), shunt["cm"], shunt["cm_loss"]))
            for name, plus, minus, capacitance, lossy in pieces:
                if capacitance == 0:
                    continue
                lines.append(f"c{name} {plus} {minus} {number(shunt['c_high'] * capacitance)}")
                if lossy == 0:
                    continue
                for branch, (r, c) in enumerate(zip(shunt["branch_r"], shunt["branch_c"])):
                    lines.append(f"r{name}d{branch} {plus} {name}d{branch} {number(r / lossy)}")
                    lines.append(f"c{name}d{branch} {name}d{branch} {minus} {number(c * lossy)}")

    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# NETWORK MEASUREMENTS

def with_pads(net, c_pad, z_diff=100.0):
    """Sdd21 of a single-ended 4-port (0 inp, 1 inn, 2 outp, 3 outn) with a shunt C at every port."""
    if net.nports != 4:
        raise ValueError(f"expected a 4-port, got {net.nports} ports")
    omega = 2 * np.pi * np.where(net.f > 0, net.f, 1.0)
    y = net.y + 1j * omega[:, None, None] * c_pad * np.eye(4)
    padded = skrf.Network(frequency=net.frequency, s=skrf.network.y2s(y, z0=z_diff / 2), z0=z_diff / 2)
    padded.se2gmm(p=2)
    return padded.s[:, 1, 0]


def pulse_response(f, transfer, amplitude, width, edge, centre, step=1e-12):
    """Response to a trapezoid pulse (50 % width, 0-100 % edges) centred at centre.

    The transfer is sampled on a uniform grid starting at 0 Hz and is taken as zero
    above its last point. The amplitude is that of the pulse at a matched load.
    """
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer)
    if len(f) < 2 or f[0] != 0 or len(transfer) != len(f):
        raise ValueError("the transfer must be sampled from 0 Hz on a uniform grid")
    spacing = f[1] - f[0]
    if not np.allclose(np.diff(f), spacing, rtol=1e-6) or not np.all(np.isfinite(transfer)):
        raise ValueError("the transfer must be finite and sampled on a uniform grid")
    spectrum = (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
                * np.exp(-2j * np.pi * f * centre))
    points = int(round(1 / (spacing * step)))
    points += points % 2
    wave = np.fft.irfft(transfer * spectrum, points) * points * spacing
    return np.arange(points) / (points * spacing), wave


def cursors(t, wave, ui):
    """Peak time, main cursor and the first pre- and post-cursor at 1 UI spacing."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(t) != len(wave) or len(t) < 3 or not np.all(np.isfinite(wave)):
        raise ValueError("garbled pulse response")
    peak = int(np.argmax(wave))
    peak_time = t[peak]
    if peak_time - ui < t[0] or peak_time + ui > t[-1]:
        raise ValueError("the pulse response does not reach 1 UI either side of its peak")
    return {
        "peak_time": peak_time,
        "main": wave[peak],
        "pre": float(np.interp(peak_time - ui, t, wave)),
        "post": float(np.interp(peak_time + ui, t, wave)),
    }


# REPORT AND OUTPUTS

def summary(params):
    counts = section_counts(params)
    f = np.array([1e9, 2e9])
    model = 20 * np.log10(np.abs(sdd21(params, f)))
    ladder = 20 * np.log10(np.abs(ladder_sdd21(params, f)))
    dc = abs(sdd21(params, np.array([0.0]))[0])
    f_all = frequencies()
    t, wave = pulse_response(f_all, sdd21(params, f_all), 1.0, UI, EDGE, PULSE_CENTRE)
    pulse = cursors(t, wave, UI)
    return {
        "board_length_mm": params["board"]["length_mm"],
        "package_length_mm": params["package"]["length_mm"],
        "board_sections": counts["board"],
        "package_sections": counts["package"],
        "sdd21_1ghz_db": model[0],
        "sdd21_2ghz_db": model[1],
        "ladder_sdd21_1ghz_db": ladder[0],
        "ladder_sdd21_2ghz_db": ladder[1],
        "sdd21_dc_db": 20 * math.log10(dc),
        "outer_level_pad_mv": 400 * dc,
        "pulse_latency_ps": (pulse["peak_time"] - PULSE_CENTRE) * 1e12,
        "pulse_main_cursor": pulse["main"],
        "pulse_pre_cursor": pulse["pre"],
        "pulse_post_cursor": pulse["post"],
    }


def plot_loss(params, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.arange(0, 4e9 + 1, 10e6)
    loss = 20 * np.log10(np.abs(sdd21(params, f)))
    target = params["target"]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    ladder = 20 * np.log10(np.abs(ladder_sdd21(params, f)))
    axes.plot(f / 1e9, loss, color="tab:blue", label="RLGC lines, 200 fF pads")
    axes.plot(f / 1e9, ladder, "--", color="tab:orange", label="lumped ladder, 200 fF pads")
    axes.plot([target["frequency_ghz"]], [target["sdd21_db"]], "o", color="tab:red")
    axes.annotate(f"{target['sdd21_db']:.1f} dB at {target['frequency_ghz']:g} GHz",
                  (target["frequency_ghz"], target["sdd21_db"]), textcoords="offset points",
                  xytext=(8, 6), fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_xlim(0, 4)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def build(params_path, out_dir):
    params = tune_length(load_params(params_path))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    figures = summary(params)

    network(params).write_touchstone(str(out_dir / "channel"))
    (out_dir / "channel_figures.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))

    # the ladder goes last, so a failed run leaves no make target behind
    header = [f"* channel: {name} = {value:.4g}" for name, value in figures.items()]
    (out_dir / "channel.spice").write_text("\n".join(header) + "\n" + spice_ladder(params))
    return params, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the channel ladder and network.")
    parser.add_argument("params", help="channel parameters (TOML)")
    parser.add_argument("out", help="output folder")
    parser.add_argument("--plot", help="write the loss plot here")
    args = parser.parse_args(argv)
    try:
        params, figures = build(args.params, args.out)
    except ValueError as error:
        print(f"make_channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        plot_loss(params, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
