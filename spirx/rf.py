"""RF measurements on ngspice wrdata output: S-parameters, mu, noise figure, tones."""

import math
from pathlib import Path

import numpy
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


class MeasurementError(RuntimeError):
    pass


# WRDATA FILES

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns (real, imaginary). The header line is required,
    so a file written without names, or cut short, fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    if len(header) != columns:
        raise MeasurementError(f"{path}: header has {len(header)} columns, expected {columns}")
    if not body:
        raise MeasurementError(f"{path}: no data rows")
    rows = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not a finite number")
        rows.append(values)
    return header, numpy.array(rows)


def read_complex(path, vectors):
    """Scale and complex vectors from an .ac wrdata file."""
    _, data = read_wrdata(path, 1 + 2 * vectors)
    scale = data[:, 0]
    if numpy.any(numpy.diff(scale) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return scale, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(vectors)]


def read_real(path, vectors):
    """Scale and real vectors from a .tran or .noise wrdata file."""
    _, data = read_wrdata(path, 1 + vectors)
    scale = data[:, 0]
    if numpy.any(numpy.diff(scale) < 0):
        raise MeasurementError(f"{path}: scale falls")
    return scale, [data[:, 1 + index] for index in range(vectors)]


# TWO-PORTS

def two_port(frequency, forward, reverse, emf=1.0):
    """Network from port voltages with each port driven in turn by an EMF behind Z0.

    forward = (v1, v2) with port 1 driven, reverse = (v1, v2) with port 2 driven, and the
    undriven port terminated in Z0. Then S11 = 2 v1/E - 1 and S21 = 2 v2/E.
    """
    v1_forward, v2_forward = (numpy.asarray(vector) for vector in forward)
    v1_reverse, v2_reverse = (numpy.asarray(vector) for vector in reverse)
    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_forward / emf - 1
    s[:, 1, 0] = 2 * v2_forward / emf
    s[:, 0, 1] = 2 * v1_reverse / emf
    s[:, 1, 1] = 2 * v2_reverse / emf - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def mu_factor(network):
    """Edwards-Sinsky mu (load side); above 1 means unconditionally stable."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * numpy.conj(s11)) + abs(s12 * s21))


def db20(value):
    return 20 * numpy.log10(numpy.maximum(numpy.abs(value), 1e-30))


# PICKING

def band(frequency, low, high):
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not numpy.any(mask):
        raise MeasurementError(f"no point between {low:g} and {high:g} Hz")
    if frequency[mask][0] > low * (1 + 1e-6) or frequency[mask][-1] < high * (1 - 1e-6):
        raise MeasurementError(f"points do not reach {low:g} to {high:g} Hz")
    return mask


def value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    return float(numpy.interp(target, frequency, values))


def worst_high(values):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return float(values.max())


def worst_low(values):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return float(values.min())


def crossing_band(frequency, values, limit, centre):
    """Edges of the run of values at or below `limit` that holds `centre`, interpolated.

    Where the centre itself lies above the limit there is no band, and both edges are the
    centre. Fails where the run reaches an end of the sweep, since the bandwidth is then not known.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not frequency[0] < centre < frequency[-1]:
        raise MeasurementError(f"{centre:g} Hz lies outside the sweep")
    if value_at(frequency, values, centre) > limit:
        return float(centre), float(centre)
    below = values <= limit
    index = int(numpy.searchsorted(frequency, centre))
    low = index if below[index] else index - 1
    while low > 0 and below[low - 1]:
        low -= 1
    high = index if below[index] else index - 1
    while high < len(values) - 1 and below[high + 1]:
        high += 1
    if low == 0 or high == len(values) - 1:
        raise MeasurementError(f"the band below {limit:g} reaches the end of the sweep")
    edge_low = numpy.interp(limit, [values[low], values[low - 1]], [frequency[low], frequency[low - 1]])
    edge_high = numpy.interp(limit, [values[high], values[high + 1]], [frequency[high], frequency[high + 1]])
    return float(edge_low), float(edge_high)


# NOISE

def noise_figure_db(inoise_density, resistance=Z0):
    """NF from input-referred noise (V/sqrt(Hz)) with a noiseless source resistor.

    The source's own noise is taken at T0 = 290 K by definition, whatever the
    circuit's temperature, so F = 1 + inoise^2 / (4 k T0 R).
    """
    density = numpy.asarray(inoise_density, dtype=float)
    if numpy.any(density < 0) or not numpy.all(numpy.isfinite(density)):
        raise MeasurementError("noise density must be finite and not negative")
    return 10 * numpy.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * resistance))


# TRANSIENTS

def window(time, start, stop):
    if stop <= start:
        raise MeasurementError("window ends before it starts")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    mask = (time >= start) & (time <= stop)
    if numpy.count_nonzero(mask) < 16:
        raise MeasurementError("too few points in the window")
    return mask


def tone_phasor(time, values, frequency, start, stop):
    """Complex peak amplitude of one Fourier component over [start, stop] on any time grid.

    The window should hold whole periods of the tone and of anything else periodic.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    grid = numpy.union1d(time[window(time, start, stop)], [start, stop])
    samples = numpy.interp(grid, time, values)
    phasor = samples * numpy.exp(-2j * math.pi * frequency * grid)
    return complex(2 * numpy.trapezoid(phasor, grid) / (stop - start))


def tone_amplitude(time, values, frequency, start, stop):
    return abs(tone_phasor(time, values, frequency, start, stop))


def residual_peak_to_peak(time, values, frequency, start, stop):
    """Peak to peak over [start, stop] of what is left once the tone and the mean are taken out."""
    _, rest = tone_residual(time, values, frequency, start, stop)
    return float(rest.max() - rest.min())


def tone_residual(time, values, frequency, start, stop):
    """Times and values over [start, stop] with the tone fitted over that window taken out."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    phasor = tone_phasor(time, values, frequency, start, stop)
    mask = window(time, start, stop)
    return time[mask], values[mask] - (phasor * numpy.exp(2j * math.pi * frequency * time[mask])).real


def burst_after_edges(time, values, frequency, start, stop, edges, span):
    """Greatest residual peak to peak over [edge, edge + span] for the edges whose span lies in [start, stop].

    The tone is fitted once over the whole window, as for residual_peak_to_peak.
    """
    inside, rest = tone_residual(time, values, frequency, start, stop)
    slack = 1e-9 * span
    bursts = []
    for edge in numpy.asarray(edges, dtype=float):
        if edge < start - slack or edge + span > stop + slack:
            continue
        part = rest[(inside >= edge) & (inside <= edge + span)]
        if part.size < 16:
            raise MeasurementError(f"too few points after the edge at {edge:g} s")
        bursts.append(float(part.max() - part.min()))
    if not bursts:
        raise MeasurementError(f"no edge with {span:g} s after it lies in {start:g} to {stop:g} s")
    return worst_high(bursts)


def settling_time(time, values, frequency, final, step, tolerance_db, start=0.0):
    """Time after which the tone's amplitude stays within tolerance_db of its amplitude in `final`.

    The windows are `final` moved back by whole steps, as far as `start`, and each stands
    for the time at its centre. The answer is interpolated between the last window outside
    the tolerance and the next. Where every window lies inside, it is the first centre.
    A tone that is still outside the tolerance in the window before the last has not
    settled within the run, and fails.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.isfinite(time)):
        raise MeasurementError("time and values must be finite and of one length")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time falls")
    final_start, final_stop = final
    length = final_stop - final_start
    if not (step > 0 and length > 0 and tolerance_db > 0):
        raise MeasurementError("window, step and tolerance must be positive")
    count = int(math.floor((final_start - start) / step + 1e-9)) + 1
    if count < 2:
        raise MeasurementError("the run holds fewer than two windows")
    offsets = step * numpy.arange(count)[::-1]
    starts = numpy.maximum(final_start - offsets, start)
    amplitudes = numpy.array([tone_amplitude(time, values, frequency, first, first + length) for first in starts])
    if not amplitudes[-1] > 0:
        raise MeasurementError("no tone in the final window")
    deviation = numpy.abs(db20(amplitudes / amplitudes[-1]))
    centres = starts + length / 2
    outside = numpy.flatnonzero(deviation > tolerance_db)
    if outside.size == 0:
        return float(centres[0])
    last = outside[-1]
    if last >= count - 2:
        raise MeasurementError(f"the tone is still {deviation[-2]:.3g} dB from its final amplitude one step before the end")
    share = (deviation[last] - tolerance_db) / (deviation[last] - deviation[last + 1])
    return float(centres[last] + share * (centres[last + 1] - centres[last]))


def time_within(time, reference, values, tolerance, stop):
    """Time after which `values` stays within `tolerance` (a fraction) of `reference`, sample by sample.

    It is the first sample of the last stretch inside. Values that are outside at the last
    sample have not got there within the run, and give the run's length. The run must reach
    `stop`, so a file cut short fails instead of reading as a late start.
    """
    time = numpy.asarray(time, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not (time.shape == reference.shape == values.shape) or time.size < 2:
        raise MeasurementError("time, reference and values must be of one length")
    if not all(numpy.all(numpy.isfinite(vector)) for vector in (time, reference, values)):
        raise MeasurementError("time, reference and values must be finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time falls")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run ends at {time[-1]:g} s, before {stop:g} s")
    if not numpy.all(reference > 0):
        raise MeasurementError("the reference is not positive throughout")
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")

    outside = numpy.flatnonzero(numpy.abs(values - reference) > tolerance * reference)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        return float(time[-1])
    return float(time[outside[-1] + 1])


def peak_to_peak(time, values, start, stop):
    values = numpy.asarray(values, dtype=float)[window(numpy.asarray(time, dtype=float), start, stop)]
    return float(values.max() - values.min())


def mean_over(time, values, start, stop):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    grid = numpy.union1d(time[window(time, start, stop)], [start, stop])
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid) / (stop - start))


def available_power_emf(dbm, resistance=Z0):
    """Peak EMF of a source behind `resistance` that delivers `dbm` into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


# TWO TONES

def whole_periods(frequencies, start, stop, tolerance=1e-6):
    """Fails unless [start, stop] holds a whole number of periods of every frequency.

    A window of whole periods keeps each tone's leakage out of the others' Fourier components,
    which matters where a product lies 50 dB or more under its tones.
    """
    length = stop - start
    if not length > 0:
        raise MeasurementError("window ends before it starts")
    for frequency in frequencies:
        cycles = frequency * length
        if round(cycles) < 1 or abs(cycles - round(cycles)) > tolerance:
            raise MeasurementError(f"{start:g} to {stop:g} s holds {cycles:.6g} periods of {frequency:g} Hz, not a whole number")


def power_dbm(amplitude, resistance=Z0):
    """Power in dBm that a tone of peak `amplitude` delivers into `resistance`."""
    return 10 * math.log10(max(abs(amplitude), 1e-30) ** 2 / (2 * resistance) / 1e-3)


def third_order_products(low, high):
    return 2 * low - high, 2 * high - low


def hann_tone_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one Fourier component over [start, stop] under a Hann window.

    Over whole periods a steady tone leaks only into the components one window period
    away. The leakage of a slow drift of its amplitude falls with the cube of the distance,
    against the distance itself under tone_amplitude.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    grid = numpy.union1d(time[window(time, start, stop)], [start, stop])
    weight = 1 - numpy.cos(2 * math.pi * (grid - start) / (stop - start))
    phasor = weight * numpy.interp(grid, time, values) * numpy.exp(-2j * math.pi * frequency * grid)
    return float(abs(2 * numpy.trapezoid(phasor, grid) / numpy.trapezoid(weight, grid)))


def two_tone_intercept(time, values, tones, start, stop, input_dbm, resistance=Z0):
    """Output levels of both tones and both third-order products, and the input intercept.

    input_dbm is the available power of each tone. The intercept is taken from the larger
    product against the mean of the two tones' levels in dB, so it is the lower of the two.
    The window must hold whole periods of all four, and the tones must lie two window
    periods apart or more, so that no tone leaks into a product under the Hann window.
    """
    low, high = sorted(tones)
    products = third_order_products(low, high)
    whole_periods((low, high, *products), start, stop)
    if (high - low) * (stop - start) < 2 - 1e-6:
        raise MeasurementError(f"tones {high - low:g} Hz apart need a window of {2 / (high - low):g} s or more")
    levels = [power_dbm(hann_tone_amplitude(time, values, frequency, start, stop), resistance)
              for frequency in (low, high, *products)]
    fundamental = (levels[0] + levels[1]) / 2
    return {
        "fundamental_low_dbm": levels[0],
        "fundamental_high_dbm": levels[1],
        "im3_low_dbm": levels[2],
        "im3_high_dbm": levels[3],
        "iip3_dbm": input_dbm + (fundamental - max(levels[2:])) / 2,
    }
