import numpy as np

UI_PS = 500.0
T0_PS = 1000.0


def triangle(tau_ps, center_ps, half_width_ps):
    return np.clip(1 - np.abs(tau_ps - center_ps) / half_width_ps, 0, None)


def two_tap_response(tau_ps, main=0.6, post=0.15, center_ps=700.0, half_width_ps=200.0):
    """Per-mV pulse whose cursors at center_ps are exactly main and one post-cursor."""
    return (main * triangle(tau_ps, center_ps, half_width_ps)
            + post * triangle(tau_ps, center_ps + UI_PS, half_width_ps))


def write_pulse(path, amplitude_mv=266.7, baseline_mv=3.0, scale=1.0, time_scale=1e-12,
                header=True, **shape):
    time_ps = np.arange(0.0, 6000.0, 2.0)
    v_mv = baseline_mv + amplitude_mv * two_tap_response(time_ps - T0_PS, **shape)
    lines = []
    if header:
        lines += [f"# amplitude_mv {amplitude_mv}", f"# ui_ps {UI_PS}", f"# t0_ps {T0_PS}"]
    lines += [f"{t * time_scale:.6e} {v * scale:.6f}" for t, v in zip(time_ps, v_mv)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_linear_ctle(path, gain=1.2, alpha_in=0.0):
    vin = np.linspace(-500, 500, 101)
    vout = gain * (vin - alpha_in * vin ** 3)
    path.write_text("".join(f"{a:.4f} {b:.6f}\n" for a, b in zip(vin, vout)))
    return path


def write_dac(path, step_mv=5.0, count=128):
    path.write_text("".join(f"{code} {(code - 64) * step_mv:.3f}\n" for code in range(count)))
    return path
