# ----------------------------------------------------------------------------
# closed_loop.py
# Phase margin from a closed-loop AC response
# ----------------------------------------------------------------------------
"""Phase margin of a feedback amplifier from its closed-loop response.

The deck writes the complex response with ngspice ``wrdata`` (with
``wr_singlescale`` and ``wr_vecnames`` set) as three columns: frequency, real
part and imaginary part. ``python3 -m ataxic_dither.closed_loop FILE`` prints
``name = value`` lines, which the sign-off run judges.

Near its bandwidth the loop is taken as a two-pole loop,
T(s) = wn^2 / (s (s + 2 zeta wn)), whose dominant pole lies far below the
band. The response from a port also carries the port's direct feedthrough
to the output, taken as capacitive, H0(s) = c s (the port drives the OTA's
output through Cs and Cf). By the asymptotic-gain model (Rosenstark, A
generalized approach to feedback amplifiers, 1974), the response is then

    H(s) = (Hinf T + H0) / (1 + T)
         = (Hinf wn^2 + c s^2 (s + 2 zeta wn)) / (s^2 + 2 zeta wn s + wn^2)

with real Hinf and c. The fit runs from a thirtieth to three quarters of
the -3 dB frequency, above the DC paths of the floating nodes and below
the far poles and zeros (switch resistances, the right-half-plane zero),
which the two-pole loop leaves out. The damping of the fitted pole pair
gives the phase margin of the two-pole loop (Gray, Hurst, Lewis and Meyer,
Analysis and Design of Analog Integrated Circuits, 5th ed., section 9.4):

    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

Left out, the feedthrough reads as excess phase and lowers the figure by
about 3 deg on the residue stage. The response at the first frequency of
the record sets the passband level.
"""

import math
import sys

import numpy as np

from ataxic_dither import measure
from ataxic_dither.measure import MeasureError

BAND_LOW = 1 / 30              # fit band, as shares of the -3 dB frequency
BAND_HIGH = 3 / 4
LEAST_POINTS = 12
NATURAL_RANGE = (0.05, 20.0)   # searched pole-pair frequencies, times the -3 dB frequency
DAMPING_RANGE = (0.15, 3.0)
GRID = 41
ZOOM_LEVELS = 12


class LoopError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_response(path):
    """Frequency and complex response of a three-column wrdata file."""
    try:
        record = measure.read_wrdata(path, first="frequency")
    except MeasureError as error:
        raise LoopError(str(error)) from error
    if len(record) != 3:
        raise LoopError(f"{path}: the first line must name frequency, real and imaginary parts")
    frequency, real, imaginary = record.values()
    data = np.column_stack((frequency, real, imaginary))
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: the response is not finite")
    if frequency[0] <= 0:
        raise LoopError(f"{path}: frequency must be positive and increasing")
    return frequency, real + 1j * imaginary


# ---------------------------------------------------------------- two-pole loop

def phase_margin_deg(damping):
    """Phase margin of the two-pole loop whose closed-loop poles have this damping."""
    if damping <= 0:
        raise LoopError("the damping must be positive")
    root = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan(2 * damping / root))


def bandwidth_hz(frequency, response):
    """-3 dB frequency against the response at the first frequency."""
    level = np.abs(response) / abs(response[0])
    below = np.nonzero(level < 10 ** (-3 / 20))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the response does not fall 3 dB within the record")
    k = below[0]
    low, high = 20 * np.log10(level[k - 1:k + 1])
    share = (-3 - low) / (high - low)
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def _residuals(s, response, natural, damping):
    """Least-squares residual of each candidate pole pair, with Hinf and c solved."""
    natural = np.atleast_1d(natural)[:, None]
    damping = np.atleast_1d(damping)[:, None]
    denominator = s ** 2 + 2 * damping * natural * s + natural ** 2
    closed = natural ** 2 / denominator
    feedthrough = s ** 2 * (s + 2 * damping * natural) / (natural * denominator)

    def dot(x, y):
        return np.sum((np.conj(x) * y).real, axis=1)

    aa, ab, bb = dot(closed, closed), dot(closed, feedthrough), dot(feedthrough, feedthrough)
    ah, bh = dot(closed, response[None, :]), dot(feedthrough, response[None, :])
    det = aa * bb - ab * ab
    gain = (bb * ah - ab * bh) / det
    feed = (aa * bh - ab * ah) / det
    error = response[None, :] - gain[:, None] * closed - feed[:, None] * feedthrough
    return np.sum(np.abs(error) ** 2, axis=1)


def fit_pole_pair(frequency, response):
    """(natural frequency in Hz, damping) of the two-pole loop with feedthrough."""
    s = 2j * np.pi * frequency
    scale = 2 * np.pi * math.sqrt(frequency[0] * frequency[-1])
    s, response = s / scale, response / np.mean(np.abs(response))

    # The coarse grid spans the whole range, because the residual can hold a
    # second, distant valley where a search from one start point settles.
    # Finer grids then close in on the best point.
    corner = 2 * np.pi * frequency[-1] / (BAND_HIGH * scale)
    low_n, high_n = np.log(corner * np.array(NATURAL_RANGE))
    low_d, high_d = DAMPING_RANGE
    for level in range(ZOOM_LEVELS):
        naturals = np.linspace(low_n, high_n, GRID)
        dampings = np.linspace(low_d, high_d, GRID)
        grid_n, grid_d = (axis.ravel() for axis in np.meshgrid(naturals, dampings))
        best = int(np.argmin(_residuals(s, response, np.exp(grid_n), grid_d)))
        i, j = best % GRID, best // GRID
        if level == 0 and (i in (0, GRID - 1) or j in (0, GRID - 1)):
            raise LoopError("no two-pole loop fits the response inside the searched range")
        step_n, step_d = naturals[1] - naturals[0], dampings[1] - dampings[0]
        low_n, high_n = naturals[i] - 2 * step_n, naturals[i] + 2 * step_n
        low_d, high_d = dampings[j] - 2 * step_d, dampings[j] + 2 * step_d
    natural, damping = math.exp(naturals[i]), dampings[j]
    return float(natural * scale / (2 * np.pi)), float(damping)


def loop_figures(frequency, response):
    """Phase margin and pole pair of a closed-loop response."""
    bandwidth = bandwidth_hz(frequency, response)
    low, high = BAND_LOW * bandwidth, BAND_HIGH * bandwidth
    if low < frequency[0]:
        raise LoopError("the record must start a thirtieth of the bandwidth or lower")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < LEAST_POINTS:
        raise LoopError(f"{np.count_nonzero(band)} points in the fit band, {LEAST_POINTS} needed")
    natural, damping = fit_pole_pair(frequency[band], response[band])
    return {
        "phase_margin_deg": phase_margin_deg(damping),
        "damping": damping,
        "pole_pair_mhz": natural / 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
    }


# ---------------------------------------------------------------- command line

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ataxic_dither.closed_loop FILE", file=sys.stderr)
        return 2
    try:
        figures = loop_figures(*read_response(argv[1]))
    except LoopError as error:
        print(f"closed_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
