import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

import make_channel
import prbs

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "channel" / "channel.toml"
PAD = 200e-15


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    params, figures = make_channel.build(PARAMS, folder)
    network = skrf.Network(str(folder / "channel.s4p"))
    return {"folder": folder, "params": params, "figures": figures, "network": network}


def run_ngspice(deck, folder, name):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return np.loadtxt(folder / f"{name}.txt")


def db(value):
    return 20 * np.log10(np.abs(value))


# LOSS TARGET

def test_network_meets_loss_target(built):
    network = built["network"]
    loss = db(make_channel.with_pads(network, PAD))
    assert np.interp(1e9, network.f, loss) == pytest.approx(-7.0, abs=0.2)
    assert built["figures"]["sdd21_1ghz_db"] == pytest.approx(-7.0, abs=0.2)


def test_touchstone_matches_modal_model(built):
    network = built["network"]
    padded = make_channel.with_pads(network, PAD)
    direct = make_channel.sdd21(built["params"], network.f)
    band = network.f <= 4e9
    assert np.max(np.abs(db(padded[band]) - db(direct[band]))) < 0.01
    assert np.max(np.abs(np.angle(padded[band] / direct[band]))) < 0.01


def test_with_pads_on_series_resistors():
    # 50 ohm in each line and 200 fF at every port: the odd mode has a known ABCD
    f = np.array([0.0, 1e9, 3e9])
    y_line = np.array([[1, 0, -1, 0], [0, 1, 0, -1], [-1, 0, 1, 0], [0, -1, 0, 1]]) / 50.0
    s = skrf.network.y2s(np.repeat(y_line[None], len(f), axis=0).astype(complex), z0=50)
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    y_pad = 2j * np.pi * np.where(f > 0, f, 1.0) * PAD
    a = 1 + 50 * y_pad
    b = 50.0
    c = 2 * y_pad + 50 * y_pad ** 2
    want = 2 / (a + b / 50 + c * 50 + a)
    assert np.allclose(make_channel.with_pads(network, PAD), want, rtol=1e-6)
    assert abs(want[0]) == pytest.approx(2 / 3, rel=1e-6)


# LADDER IN NGSPICE

def test_ladder_ac_matches_network(built):
    folder = built["folder"]
    data = run_ngspice(f"""channel ladder ac
.include {folder / 'channel.spice'}
vsrcp sp 0 dc 0 ac 0.5
vsrcn sn 0 dc 0 ac -0.5
rsrcp sp ip 50
rsrcn sn in 50
cpadip ip 0 200f
cpadin in 0 200f
xchannel ip in op on channel
cpadop op 0 200f
cpadon on 0 200f
rloadp op 0 50
rloadn on 0 50
.control
set num_threads=1
ac lin 200 10meg 2g
wrdata ac.txt 2*(v(op)-v(on))
.endc
.end
""", folder, "ac")
    f = data[:, 0]
    ladder = data[:, 1] + 1j * data[:, 2]
    network = built["network"]
    reference = make_channel.with_pads(network, PAD)
    reference = np.interp(f, network.f, reference.real) + 1j * np.interp(f, network.f, reference.imag)
    assert np.max(np.abs(db(ladder) - db(reference))) < 0.5
    assert db(np.interp(1e9, f, ladder.real) + 1j * np.interp(1e9, f, ladder.imag)) == pytest.approx(-7.0, abs=0.2)


def test_ladder_pulse_matches_inverse_fft(built):
    folder = built["folder"]
    before = 4
    symbols = [0] * before + [2] + [0] * 22
    delay = 0.2e-9
    stop = delay + len(symbols) * prbs.UI

    # The AC-coupled driver steps from rest to its first level at the start, so the run with the
    # background alone is subtracted and the pulse stands on its own.
    waves = []
    for name, pattern in (("pulse", symbols), ("background", [0] * len(symbols))):
        prbs.write_driver(folder / "driver.spice", pattern, delay)
        data = run_ngspice(f"""channel ladder pulse
.include {folder / 'channel.spice'}
.include {folder / 'driver.spice'}
xdriver ip in pam4_driver
xchannel ip in op on channel
cpadop op 0 200f
cpadon on 0 200f
rloadp op ct 50
rloadn on ct 50
cct ct 0 10p
.control
set num_threads=1
tran 1p {stop * 1e9:.3f}n 0 2p
wrdata {name}.txt v(op)-v(on)
.endc
.end
""", folder, name)
        waves.append(data)
    t = waves[0][:, 0]
    wave = waves[0][:, 1] - np.interp(t, waves[1][:, 0], waves[1][:, 1])
    ladder = make_channel.cursors(t, wave, prbs.UI)

    amplitude = (prbs.LEVELS_MV[2] - prbs.LEVELS_MV[0]) / 1000
    centre = delay + (before + 0.5) * prbs.UI
    network = built["network"]
    t_ref, wave_ref = make_channel.pulse_response(network.f, make_channel.with_pads(network, PAD),
                                                  amplitude, prbs.UI, prbs.EDGE, centre)
    reference = make_channel.cursors(t_ref, wave_ref, prbs.UI)

    assert ladder["main"] == pytest.approx(reference["main"], rel=0.05)
    assert ladder["peak_time"] == pytest.approx(reference["peak_time"], abs=20e-12)
    assert ladder["post"] == pytest.approx(reference["post"], abs=0.05 * reference["main"])


# MEASUREMENTS

def flat_grid():
    return np.arange(0, 200e9 + 1, 100e6)


def test_pulse_response_of_a_thru():
    f = flat_grid()
    t, wave = make_channel.pulse_response(f, np.ones(len(f)), 0.5, 500e-12, 80e-12, 2e-9)
    assert wave.max() == pytest.approx(0.5, rel=0.01)
    above = t[wave > 0.25]
    assert above.min() == pytest.approx(1.75e-9, abs=3e-12)
    assert above.max() == pytest.approx(2.25e-9, abs=3e-12)
    rising = (t > 1.6e-9) & (t < 1.9e-9)
    edge = np.interp(0.4, wave[rising], t[rising]) - np.interp(0.1, wave[rising], t[rising])
    assert edge == pytest.approx(48e-12, abs=3e-12)


def test_pulse_response_of_a_delay_and_gain():
    f = flat_grid()
    # a Gaussian roll-off rounds the top, so the peak sits at the pulse centre
    transfer = 0.5 * np.exp(-(f / 3e9) ** 2) * np.exp(-2j * np.pi * f * 1.3e-9)
    t, wave = make_channel.pulse_response(f, transfer, 1.0, 500e-12, 80e-12, 1e-9)
    figures = make_channel.cursors(t, wave, 500e-12)
    assert figures["main"] == pytest.approx(0.5, rel=0.01)
    assert figures["peak_time"] == pytest.approx(2.3e-9, abs=5e-12)
    assert abs(figures["post"]) < 0.01
    assert abs(figures["pre"]) < 0.01


def test_cursors_known_taps():
    ui = 500e-12
    t = np.arange(0, 10e-9, 1e-12)
    taps = {3e-9: 0.1, 3.5e-9: 1.0, 4e-9: 0.3}
    wave = sum(height * np.exp(-((t - at) / 60e-12) ** 2) for at, height in taps.items())
    figures = make_channel.cursors(t, wave, ui)
    assert figures["peak_time"] == pytest.approx(3.5e-9, abs=1e-12)
    assert figures["main"] == pytest.approx(1.0, rel=1e-3)
    assert figures["post"] == pytest.approx(0.3, rel=1e-3)
    assert figures["pre"] == pytest.approx(0.1, rel=1e-3)

    swapped = sum(height * np.exp(-((t - (6.5e-9 - at)) / 60e-12) ** 2) for at, height in taps.items())
    figures = make_channel.cursors(t, swapped, ui)
    assert figures["post"] == pytest.approx(0.1, rel=1e-3)
    assert figures["pre"] == pytest.approx(0.3, rel=1e-3)


def test_measurements_reject_garbled_input():
    f = flat_grid()
    with pytest.raises(ValueError):
        make_channel.pulse_response(f[1:], np.ones(len(f) - 1), 1.0, 500e-12, 80e-12, 1e-9)
    with pytest.raises(ValueError):
        make_channel.pulse_response(f, np.ones(len(f) - 3), 1.0, 500e-12, 80e-12, 1e-9)
    transfer = np.ones(len(f))
    transfer[5] = np.nan
    with pytest.raises(ValueError):
        make_channel.pulse_response(f, transfer, 1.0, 500e-12, 80e-12, 1e-9)
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        make_channel.cursors(t, np.exp(-((t - 0.7e-9) / 50e-12) ** 2), 500e-12)
    with pytest.raises(ValueError):
        make_channel.cursors(t, np.full(len(t), np.nan), 100e-12)


# PARAMETER INPUT

def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "missing key": lambda text: edited(text, "tan_delta = 0.020\n", ""),
    "missing section": lambda text: edited(text, "[pads]", "[padz]"),
    "not a number": lambda text: edited(text, "r_dc_ohm_per_mm = 0.0098", 'r_dc_ohm_per_mm = "0.0098"'),
    "negative length": lambda text: edited(text, "length_mm = 6.0", "length_mm = -6.0"),
    "unknown key": lambda text: edited(text, "[pads]\n", "[pads]\nc_pf = 0.2\n"),
    "Lm above L": lambda text: edited(text, "lm_nh_per_mm = 0.0307", "lm_nh_per_mm = 0.5"),
    "positive loss target": lambda text: edited(text, "sdd21_db = -7.0", "sdd21_db = 7.0"),
    "broken syntax": lambda text: edited(text, "[board]", "[board"),
    "unknown segment": lambda text: edited(text, 'tune = "board"', 'tune = "cable"'),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameters_fail(tmp_path, case):
    path = tmp_path / "channel.toml"
    path.write_text(GARBLED[case](PARAMS.read_text()))
    with pytest.raises(ValueError):
        make_channel.build(path, tmp_path / "out")
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "make_channel.py"), str(path),
                             str(tmp_path / "cli")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "cli" / "channel.spice").exists()


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(ValueError):
        make_channel.build(tmp_path / "nothing.toml", tmp_path / "out")


def test_unreachable_target_fails(tmp_path):
    path = tmp_path / "channel.toml"
    path.write_text(edited(PARAMS.read_text(), "sdd21_db = -7.0", "sdd21_db = -0.01"))
    with pytest.raises(ValueError):
        make_channel.build(path, tmp_path / "out")
