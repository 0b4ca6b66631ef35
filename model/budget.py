from dataclasses import dataclass

import numpy as np
from scipy.special import ndtri

from compression import compress
from eye import DRIVER_LEVELS_MV, cubic_range, midway_thresholds, peak_distortion_eye
from pulse import cursors

BUDGET_RATE = 1e-6
RESIDUAL_OFFSET_MV = 6.0    # design value after trim; the row holds 12 mV
APERTURE_PS = 25.0
PLACEMENT_PS = 30.0         # +-15 ps left after the measured clock-path delay
SIDES = ("lower", "upper")


@dataclass
class Budget:
    levels_mv: np.ndarray       # four levels after compression, main cursor only
    bands_mv: np.ndarray        # (level, low/high) reach of each level at peak distortion
    thresholds_mv: np.ndarray   # three thresholds
    main_mv: float
    isi_mv: float               # sum of |cursors| other than the main one, per mV of driver level
    width_ps: float
    noise_mv: float
    jitter_ps: float

    @property
    def residual_isi_pct(self):
        return 100.0 * self.isi_mv / self.main_mv

    @property
    def eye_heights_mv(self):
        return self.bands_mv[1:, 0] - self.bands_mv[:-1, 1]

    @property
    def edges_mv(self):
        """Threshold to the edge below it and above it, (eye, side)."""
        below = self.thresholds_mv - self.bands_mv[:-1, 1]
        above = self.bands_mv[1:, 0] - self.thresholds_mv
        return np.stack([below, above], axis=1)

    @property
    def noise_term_mv(self):
        return -ndtri(BUDGET_RATE) * self.noise_mv

    @property
    def jitter_term_ps(self):
        return 2.0 * -ndtri(BUDGET_RATE) * self.jitter_ps

    @property
    def left_mv(self):
        return self.edges_mv - RESIDUAL_OFFSET_MV - self.noise_term_mv

    @property
    def timing_left_ps(self):
        return self.width_ps - self.jitter_term_ps - APERTURE_PS - PLACEMENT_PS


def make_budget(pulse, alpha, phase_ps, tracked_levels_mv, noise_mv, jitter_ps):
    """Voltage and timing budget at one sampling phase, each threshold midway between tracked levels."""
    index, values = cursors(pulse, phase_ps)
    main = float(values[index == 0][0])
    if main <= 0:
        raise ValueError("main cursor is not positive at the sampling phase")
    isi = float(np.abs(values[index != 0]).sum())

    linear = DRIVER_LEVELS_MV * main
    spread = DRIVER_LEVELS_MV.max() * isi
    low, high = cubic_range(linear - spread, linear + spread, alpha)
    eye = peak_distortion_eye(pulse, alpha)
    width = eye.width_ui * eye.ui_ps
    return Budget(compress(linear, alpha), np.stack([low, high], axis=1),
                  midway_thresholds(tracked_levels_mv), pulse.amplitude_mv * main,
                  isi * pulse.amplitude_mv, width, noise_mv, jitter_ps)


def budget_figures(budget):
    figures = {"residual_isi_pct": budget.residual_isi_pct}
    for level, value in enumerate(budget.levels_mv):
        figures[f"budget_level{level}_mv"] = value
    for eye, height in enumerate(budget.eye_heights_mv):
        figures[f"budget_pd_eye{eye}_mv"] = height
    for (eye, side), value in np.ndenumerate(budget.edges_mv):
        figures[f"budget_eye{eye}_{SIDES[side]}_edge_mv"] = value
    figures["budget_offset_mv"] = RESIDUAL_OFFSET_MV
    figures["budget_noise_mv"] = budget.noise_term_mv
    for (eye, side), value in np.ndenumerate(budget.left_mv):
        figures[f"budget_eye{eye}_{SIDES[side]}_left_mv"] = value
    figures["budget_left_mv"] = budget.left_mv.min()
    figures["budget_width_ps"] = budget.width_ps
    figures["budget_jitter_ps"] = budget.jitter_term_ps
    figures["budget_aperture_ps"] = APERTURE_PS
    figures["budget_placement_ps"] = PLACEMENT_PS
    figures["budget_timing_left_ps"] = budget.timing_left_ps
    return figures
