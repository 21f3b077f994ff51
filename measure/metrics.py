"""Sample-and-hold figures: held samples, errors, settling and THD."""
import numpy as np
from scipy import fft


class MeasureError(ValueError):
    pass


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[idx], time[idx + 1]
    v0, v1 = wave[idx], wave[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("instant outside the waveform")
    return np.interp(instants, time, wave)


def periods(clock_rises, first=0):
    """Consecutive (start, end) pairs from the hold-start edges, skipping the first ones."""
    rises = np.asarray(clock_rises)[first:]
    if rises.size < 2:
        raise MeasureError("fewer than two clock edges")
    return np.column_stack([rises[:-1], rises[1:]])


def held_values(time, out, windows):
    """Output at the end of each period."""
    return value_at(time, out, windows[:, 1])


def hold_fractions(time, out, windows, band, step=10e-12):
    """Share of each period in which the output lies within band of its value at the period end."""
    shares = []
    for start, end in windows:
        grid = np.arange(start, end, step)
        if grid.size < 10:
            raise MeasureError("period too short for its grid")
        wave = np.interp(grid, time, out)
        final = np.interp(end, time, out)
        shares.append(np.mean(np.abs(wave - final) <= band))
    return np.array(shares)


def sample_phase_excursions(time, out, windows, starts):
    """Largest distance of the output from its value at each period's end, from that period's
    start instant (the fall of PHH) to its end, sign kept."""
    if len(starts) != len(windows):
        raise MeasureError(f"{len(starts)} sample phase starts for {len(windows)} periods")
    time = np.asarray(time)
    out = np.asarray(out)
    values = []
    for (start, end), begin in zip(windows, starts):
        if not start <= begin < end:
            raise MeasureError(f"sample phase start {begin:.4g} s outside the period at {start:.4g} s")
        inside = time[(time > begin) & (time < end)]
        instants = np.concatenate(([begin], inside, [end]))
        values.append(worst(value_at(time, out, instants) - value_at(time, out, [end])[0]))
    return np.array(values)


def sample_references(time, source, sample_edges, windows):
    """Source value at the phi_se edge that opens each period's sample."""
    edges = np.asarray(sample_edges)
    refs = []
    for start, end in windows:
        # the phi_se edge lies within a few ns of the hold-start edge
        near = edges[np.abs(edges - start) < 0.25 * (end - start)]
        if near.size != 1:
            raise MeasureError(f"{near.size} phi_se edges near the period at {start:.4g} s")
        refs.append(near[0])
    return value_at(time, source, refs)


def worst(values):
    """Largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    return values[np.argmax(np.abs(values))]


def settle_time(ends, held, band):
    """End of the first period after which every held sample lies within band of the last one."""
    held = np.asarray(held, dtype=float)
    if held.size < 3:
        raise MeasureError("too few held samples to judge settling")
    off = np.abs(held - held[-1]) > band
    if off[-2]:
        raise MeasureError("not settled by the end of the run")
    last_off = np.nonzero(off)[0]
    k = 0 if last_off.size == 0 else last_off[-1] + 1
    return ends[k]


def recovery_periods(refs, held, full_scale, band, least_after=3):
    """Worst count, over the overload bursts, of periods from a burst's end to the first
    sample from which every sample up to the next burst lies within band of its input.

    A sample is overload where its input lies beyond full_scale. 1 means the first normal
    sample after the burst is already valid.
    """
    refs = np.asarray(refs, dtype=float)
    held = np.asarray(held, dtype=float)
    if refs.shape != held.shape:
        raise MeasureError("references and held samples differ in number")
    over = np.abs(refs) > full_scale
    if not over.any():
        raise MeasureError("no overload sample")
    worst = 0
    k = 0
    while k < refs.size:
        if not over[k]:
            k += 1
            continue
        end = k
        while end + 1 < refs.size and over[end + 1]:
            end += 1
        stop = end + 1
        while stop < refs.size and not over[stop]:
            stop += 1
        if stop - end - 1 < least_after:
            raise MeasureError(f"only {stop - end - 1} normal samples after the burst at {end}")
        valid = np.abs(held[end + 1:stop] - refs[end + 1:stop]) <= band
        if not valid[-1]:
            raise MeasureError(f"the burst ending at sample {end} is not recovered from")
        bad = np.nonzero(~valid)[0]
        worst = max(worst, 1 if bad.size == 0 else bad[-1] + 2)
        k = stop
    return worst


def harmonic_bins(n, cycles, orders=range(2, 10)):
    bins = []
    for h in orders:
        b = (h * cycles) % n
        bins.append(min(b, n - b))
    return bins


def thd_dbc(samples, cycles):
    """THD of a coherent record: harmonics 2 to 9, folded, over the fundamental."""
    x = np.asarray(samples, dtype=float)
    n = x.size
    if n < 16 or np.gcd(n, cycles) != 1:
        raise MeasureError(f"record of {n} samples with {cycles} cycles is not coherent")
    spectrum = np.abs(fft.rfft(x - x.mean())) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    harmonics = sum(spectrum[b] for b in harmonic_bins(n, cycles))
    return 10 * np.log10(harmonics / fundamental)


def tian_loop_gain(a, d):
    """Loop gain from Tian's two injections.

    a is the amplifier-side node voltage with the series probe source at 1,
    d the current through that source with the shunt probe source at 1.
    """
    tv = (1 - a) / a
    ti = d / (1 - d)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing; 0 where the loop is positive at DC."""
    gain = np.asarray(gain)
    if abs(gain[0]) <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    if gain[0].real <= 0:
        return 0.0
    phase = np.unwrap(np.angle(gain))
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses one")
    k = below[0]
    # interpolate on log magnitude against log frequency
    m0, m1 = np.log(abs(gain[k - 1])), np.log(abs(gain[k]))
    share = m0 / (m0 - m1)
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(crossing))


def unity_frequency(freq, gain):
    gain = np.abs(np.asarray(gain))
    below = np.nonzero(gain < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no unity crossing")
    k = below[0]
    lf, lg = np.log(freq[k - 1:k + 1]), np.log(gain[k - 1:k + 1])
    return float(np.exp(lf[0] + (0 - lg[0]) * (lf[1] - lf[0]) / (lg[1] - lg[0])))
