"""Chip decoding, latency, pulse width, power and SNR of the receive bench."""

import numpy as np

from waveform import BenchError, column, crossings, main, read_noise, read_table

CHIP = 1e-6
CHIPS = 12
LATENCY_LIMIT = 400e-9


def sent_chips(time, envelope, expected=CHIPS):
    """Burst start and end, and the chips that the envelope sends. The pattern must end on a high chip,
    and the record must run on past its last fall for as long as the last chip is judged."""
    rises = crossings(time, envelope, 0.5, True)
    falls = crossings(time, envelope, 0.5, False)
    if not len(rises) or not len(falls):
        raise BenchError("the envelope has no burst")
    start, end = rises[0], falls[-1]
    count = int(round((end - start) / CHIP))
    if abs((end - start) - count * CHIP) > 0.05 * CHIP:
        raise BenchError("the burst is not a whole number of chips")
    if count != expected:
        raise BenchError(f"the burst sends {count} chips, not {expected}")
    if time[-1] < end + LATENCY_LIMIT + 0.5 * CHIP:
        raise BenchError(f"the record ends {(time[-1] - end) * 1e9:.0f} ns after the last fall, before the "
                         f"latency limit and half a chip")
    centres = start + (np.arange(count) + 0.5) * CHIP
    chips = np.interp(centres, time, envelope) > 0.5
    return start, end, chips


def decode(time, envelope, dout, supply, expected=CHIPS):
    """Burst start and end, the chips sent and those read on dout, and the first edge's latency."""
    start, end, chips = sent_chips(time, envelope, expected)
    half = 0.5 * np.max(supply)
    out_rises = crossings(time, dout, half, True)
    out_rises = out_rises[out_rises > start]
    first_edge = out_rises[0] - start if len(out_rises) else np.nan

    # sample each chip at its centre, moved by the first edge's latency up to the latency limit
    shift = min(first_edge, LATENCY_LIMIT) if np.isfinite(first_edge) else 0.0
    seen = np.interp(start + (np.arange(len(chips)) + 0.5) * CHIP + shift, time, dout) > half
    return start, end, chips, seen, first_edge


def measure(time, envelope, dout, differential, supply, current, noise_rms, expected=CHIPS):
    start, end, chips, seen, first_edge = decode(time, envelope, dout, supply, expected)
    half = 0.5 * np.max(supply)
    errors = int(np.sum(seen != chips))

    # pulse widths against the envelope's own
    window = (start, end + LATENCY_LIMIT + 0.5 * CHIP)
    sent = np.sort(np.concatenate([crossings(time, envelope, 0.5, True), crossings(time, envelope, 0.5, False)]))
    got = np.sort(np.concatenate([crossings(time, dout, half, True), crossings(time, dout, half, False)]))
    got = got[(got > window[0]) & (got < window[1])]
    if errors or len(got) != len(sent):
        distortion = np.nan
    else:
        distortion = np.max(np.abs(np.diff(got) - np.diff(sent))) / CHIP * 100

    inside = (time >= start) & (time <= end)
    power = np.trapezoid((supply * current)[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    # settled step at the end of the longest high run, against the idle level before the burst
    runs, run_start = [], None
    for index, chip in enumerate(list(chips) + [False]):
        if chip and run_start is None:
            run_start = index
        elif not chip and run_start is not None:
            runs.append((index - run_start, run_start, index))
            run_start = None
    _, _, last = max(runs)
    high_end = start + last * CHIP
    high = (time > high_end - 0.2 * CHIP) & (time <= high_end)
    idle = (time > start - 0.2 * CHIP) & (time <= start)
    if not high.any() or not idle.any():
        raise BenchError("the record has no idle time before the burst")
    step = np.mean(differential[high]) - np.mean(differential[idle])

    return {
        "chip_errors": errors,
        "first_edge_ns": first_edge * 1e9,
        "pwd_pct": distortion,
        "power_uw": power * 1e6,
        "step_mv": step * 1e3,
        "noise_uv": noise_rms * 1e6,
        "step_over_noise": step / noise_rms,
    }


def from_folder(folder):
    table = read_table(folder / "receive.dat")
    noise = read_noise(folder)
    return measure(column(table, "time"), column(table, "v(env)"), column(table, "v(dout)"),
                   column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)"), column(table, "v(vdd)"),
                   column(table, "idd"), noise)


if __name__ == "__main__":
    main(from_folder)
