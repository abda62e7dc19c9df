"""Model parameters from block simulations: thresholds, spreads and the residue's line."""

import math

import numpy as np


class FigureError(ValueError):
    """A block figure can't be found from what the simulation gave."""


def _finite(values, what, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise FigureError(f"{what}: needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{what}: holds NaN or infinity")
    return array


def locate_threshold(vins, preamp, decisions):
    """Input at which one comparator changes its decision, interpolated on its preamp output.

    The decisions must change exactly once along the sorted inputs, from 0 below to 1 above, and
    the preamp output must change sign between the same two inputs.
    """
    vins = _finite(vins, "inputs", 2)
    preamp = _finite(preamp, "preamp outputs", 2)
    if len(decisions) != vins.size or preamp.size != vins.size:
        raise FigureError(f"{vins.size} inputs, {preamp.size} preamp outputs and {len(decisions)} decisions")
    order = np.argsort(vins)
    vins, preamp = vins[order], preamp[order]
    decided = [bool(decisions[k]) for k in order]
    if np.any(np.diff(vins) == 0):
        raise FigureError("two conversions at the same input")
    changes = [k for k in range(len(decided) - 1) if decided[k] != decided[k + 1]]
    if len(changes) != 1 or decided[0] or not decided[-1]:
        raise FigureError(f"the decisions do not change once from 0 to 1 along the inputs: {decided}")
    low = changes[0]
    below, above = preamp[low], preamp[low + 1]
    if not below < 0 < above:
        raise FigureError(f"the preamp output ({below:.4g}, {above:.4g}) does not change sign where the decision does "
                          f"({vins[low]:.4f} to {vins[low + 1]:.4f} V)")
    return float(vins[low] + (vins[low + 1] - vins[low]) * -below / (above - below))


def sigma(values):
    """Sample standard deviation of the values of several mismatch samples."""
    return float(np.std(_finite(values, "samples", 2), ddof=1))


def spread_to_taps(where, spreads, taps):
    """Spreads measured at some tap voltages, interpolated (and held at the ends) onto every tap."""
    where = _finite(where, "measured taps", 2)
    spreads = _finite(spreads, "spreads", 2)
    if where.size != spreads.size or np.any(np.diff(where) <= 0):
        raise FigureError("the measured taps must rise and match the spreads one for one")
    return [float(value) for value in np.interp(taps, where, spreads)]


def step_spread(samples):
    """Local and common sigma of the vernier step from several stages' steps in each mismatch sample.

    The local part differs from stage to stage: its variance is the mean over samples of the variance
    among one sample's stages. The common part is shared by every stage of a sample: the variance of
    the samples' mean steps, less the local variance over the number of stages, floored at zero.
    """
    table = np.asarray(samples, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise FigureError(f"steps need at least 2 samples of 2 stages, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise FigureError("a step is NaN or infinite")
    local_variance = float(np.mean(np.var(table, axis=1, ddof=1)))
    common_variance = float(np.var(table.mean(axis=1), ddof=1)) - local_variance / table.shape[1]
    return math.sqrt(local_variance), math.sqrt(max(common_variance, 0.0))


def residue_figures(found):
    """Subtractor gain from residues of either sign, and its output offset at zero residue."""
    try:
        positive = found["vs_pos_sample"] - found["vs_pos_dac"]
        negative = found["vs_neg_sample"] - found["vs_neg_dac"]
        if positive - negative <= 0:
            raise FigureError(f"the residues {positive:.4g} and {negative:.4g} V are not of opposite sign")
        gain = (found["vd_pos"] - found["vd_neg"]) / (positive - negative)
        offsets = [found[f"vd_zero{tap}"] - gain * (found[f"vs_zero{tap}_sample"] - found[f"vs_zero{tap}_dac"])
                   for tap in (3, 4)]
    except KeyError as missing:
        raise FigureError(f"the residue run gave no {missing}") from None
    if not all(math.isfinite(value) for value in [gain] + offsets):
        raise FigureError("the residue's gain or offset is not finite")
    return {"gain": float(gain), "offset_v": float(np.mean(offsets)), "offsets_v": offsets}


def flash_figures(wave, vdd, period, strobe_lead=50e-12, sample_lead=100e-12):
    """Sample gain and offset, thresholds in VIN and DAC taps, from a flash run of one warm-up conversion and
    then one conversion an input.

    The sample is VS just before the comparators' preamp-side switches open (PHE falls), because their
    charge kicks VS by tens of mV on the edge itself. The preamp output is read just before the strobe,
    and the decision 45 ns into the conversion.
    """
    from meas import spiceraw

    time, half = wave["time"], vdd / 2
    frames = int(round(time[-1] / period))
    if frames < 3:
        raise FigureError(f"the flash run holds {frames} conversions")
    vins, samples, preamps, decisions, taps = [], [], [[] for _ in range(7)], [[] for _ in range(7)], []
    for frame in range(1, frames):
        start = frame * period
        vins.append(spiceraw.at(time, wave["v(vin_src)"], start + 9e-9))
        sample = spiceraw.crossing(time, wave["v(phe)"], half, start + 5e-9, rising=False)
        strobe = spiceraw.crossing(time, wave["v(stb)"], half, start + 10e-9)
        if not (math.isfinite(sample) and math.isfinite(strobe)):
            raise FigureError(f"conversion {frame}: no PHE fall or strobe")
        samples.append(spiceraw.at(time, wave["v(vs)"], sample - sample_lead))
        for index in range(7):
            plus = spiceraw.at(time, wave[f"v(xflash.xcmp{index}.op)"], strobe - strobe_lead)
            minus = spiceraw.at(time, wave[f"v(xflash.xcmp{index}.on)"], strobe - strobe_lead)
            preamps[index].append(plus - minus)
            decisions[index].append(spiceraw.at(time, wave[f"v(ct{index})"], start + 45e-9) > half)
        taps.append([spiceraw.at(time, wave[f"v(t{2 * code + 1})"], start + 45e-9) for code in range(8)])
    gain, offset = np.polyfit(_finite(vins, "inputs", 3), _finite(samples, "samples", 3), 1)
    thresholds = [locate_threshold(vins, preamps[index], decisions[index]) for index in range(7)]
    return {"sample_gain": float(gain), "sample_offset_v": float(offset), "threshold_vin": thresholds,
            "dac_tap_v": [float(value) for value in np.mean(taps, axis=0)]}


def line_fit(leads, arrivals, skip=2):
    """Step, stage delay and the lead at the first stage's input from the edges along the line.

    leads[k] and arrivals[k] are the lead of UP over DN and the mean edge time at the input of vernier
    stage k (the last entry after the last stage). Straight lines through the stages from `skip` on give
    the step (the lead lost a stage), the stage delay and the lead extrapolated back to stage 0.
    """
    leads = _finite(leads, "leads", skip + 3)
    arrivals = _finite(arrivals, "arrivals", skip + 3)
    if leads.size != arrivals.size:
        raise FigureError(f"{leads.size} leads and {arrivals.size} arrival times")
    stage = np.arange(leads.size)
    slope, intercept = np.polyfit(stage[skip:], leads[skip:], 1)
    delay = np.polyfit(stage[skip:], arrivals[skip:], 1)[0]
    if slope >= 0 or delay <= 0:
        raise FigureError(f"the lead grows ({slope:.4g} a stage) or the edges go back in time ({delay:.4g} a stage)")
    return {"step_s": float(-slope), "lead0_s": float(intercept), "stage_delay_s": float(delay)}


def line_figures(wave, vdd, lead_stages=9, stages=48):
    """The V2D's lead, the launch delay and the line fit from a run of the V2D and the whole line."""
    from meas import spiceraw

    time, half = wave["time"], vdd / 2
    launch = spiceraw.crossing(time, wave["v(launch)"], half, 0.0)
    up, down = (spiceraw.crossing(time, wave[f"v({node})"], half, launch) for node in ("up", "dn"))
    leads, arrivals = [], []
    for stage in range(stages + 1):
        node = lead_stages + stage
        rise_up = spiceraw.crossing(time, wave[f"v(xvdl.u{node})"], half, launch)
        rise_down = spiceraw.crossing(time, wave[f"v(xvdl.d{node})"], half, launch)
        leads.append(rise_down - rise_up)
        arrivals.append((rise_up + rise_down) / 2)
    if not all(math.isfinite(value) for value in [launch, up, down] + leads):
        raise FigureError("an edge of the line run never crossed half the supply")
    found = line_fit(leads, arrivals)
    found.update({"v2d_lead_s": float(down - up), "launch_delay_s": float(arrivals[0] - launch), "leads_s": leads})
    return found
