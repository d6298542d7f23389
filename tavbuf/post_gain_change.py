"""Gain-change post step"""

import numpy as np

from . import measure, wrdata
from .post import environment_float, main_guard, report, run_dir

# Vectors as benches/pga/gain_change.sp writes them, with wr_singlescale and wr_vecnames
NAMES = ("v(en)", "v(source_open)", "v(load_open)", "v(xdut.amp_on)", "v(xdut.charge)",
         "v(xdut.mute)", "v(ready)", "v(gain0)", "v(gain1)")

PERIOD = 10e-9
WINDOW_DB = 1.0
SETTLED_PERIODS = 8
FLAT_DB = 0.1
MERGE = 5e-9


def read(path):
    time, vectors = wrdata.read(path, names=NAMES, single_scale=True, scale="time")
    return time, dict(zip(("enable", "source", "load", "amp_on", "charge", "mute", "ready", "gain0", "gain1"),
                          vectors))


def pin_changes(time, gain0, gain1, vdd, after):
    """Code changes at the gain pins after a time, as (time, old code, new code)."""
    level = 0.5 * vdd
    edges = np.sort(np.concatenate([measure.crossings(time, pin, level) for pin in (gain0, gain1)]))
    edges = edges[edges > after]

    # Merge edges of the two bits that fall within one clock half-period
    groups = []
    for edge in edges:
        if groups and edge - groups[-1][-1] < MERGE:
            groups[-1].append(edge)
        else:
            groups.append([edge])

    # Read the code on each side of a change
    def code_at(moment):
        bit0 = np.interp(moment, time, gain0) > level
        bit1 = np.interp(moment, time, gain1) > level
        return int(bit0) + 2 * int(bit1)

    changes = []
    for group in groups:
        old = code_at(group[0] - 1e-9)
        new = code_at(group[-1] + 1e-9)
        if old == new:
            raise measure.MeasureError(f"gain pins return to code {old} within {MERGE * 1e9:g} ns "
                                       f"at {group[0] * 1e9:.1f} ns")
        changes.append((group[0], old, new))
    return changes


def settled(ends, gain, offset, stop):
    """Settled gain and load offset over the whole periods that end by stop."""
    inside = np.nonzero(ends <= stop + 1e-12)[0][-SETTLED_PERIODS:]
    if inside.size < SETTLED_PERIODS:
        raise measure.MeasureError(f"fewer than {SETTLED_PERIODS} periods before {stop * 1e9:.1f} ns")
    slope = np.polyfit(ends[inside] - ends[inside[0]], gain[inside], 1)[0] * 100e-9
    if abs(slope) > FLAT_DB:
        raise measure.MeasureError(f"gain before {stop * 1e9:.1f} ns drifts {slope:+.3f} dB per 100 ns, "
                                   f"more than {FLAT_DB} dB")
    return float(np.mean(gain[inside])), float(np.mean(offset[inside]))


def change_duration(ends, gain, moment, stop, before_gain, new_gain, old, new):
    """Time from the pins' change until the period gains stay within 1 dB of the new settled gain.

    A change that leaves the gain where it was, or moves it the wrong way, reads the whole
    segment, so that it fails its row.
    """
    during = (ends > moment) & (ends <= stop + 1e-12)
    step = new_gain - before_gain
    if abs(step) <= WINDOW_DB or (step > 0) != (new < old):
        return stop - moment
    outside = np.nonzero(during & (np.abs(gain - new_gain) > WINDOW_DB))[0]
    return 0.0 if outside.size == 0 else float(ends[outside[-1]] - moment)


def figures(folder, vdd):
    time, vectors = read(folder / "gain_change.txt")
    edge = measure.crossing(time, vectors["enable"], 0.5 * vdd, rising=True)

    # Measure the tone in each period, keeping the clock's phase
    ends, source_amplitude, _ = measure.period_fit(time, vectors["source"], 1.0 / PERIOD, time[0])
    _, load_amplitude, offset = measure.period_fit(time, vectors["load"], 1.0 / PERIOD, time[0])
    if np.any(source_amplitude <= 0):
        raise measure.MeasureError("source tone is missing")
    gain = measure.db(load_amplitude / (0.5 * source_amplitude))

    # Find the changes, each running until the next or the record's end
    changes = pin_changes(time, vectors["gain0"], vectors["gain1"], vdd, edge)
    if not changes:
        raise measure.MeasureError("the gain pins never change after en")
    if changes[0][1] != 0:
        raise measure.MeasureError(f"the wake runs at code {changes[0][1]}, not 0")
    stops = [moment for moment, _, _ in changes[1:]] + [float(ends[-1])]

    # Settle the wake and each change
    before_gain, before_offset = settled(ends, gain, offset, changes[0][0])
    codes = {0: [before_gain]}
    results = {}
    releases = measure.crossings(time, vectors["charge"], 0.5 * vdd, rising=False)
    for (moment, old, new), stop in zip(changes, stops):
        new_gain, new_offset = settled(ends, gain, offset, stop)
        codes.setdefault(new, []).append(new_gain)
        name = f"{old}_to_{new}"
        print(f"post_gain_change: code {old} to {new} at {moment * 1e9:.1f} ns, "
              f"{before_gain:.2f} dB to {new_gain:.2f} dB")

        change_time = change_duration(ends, gain, moment, stop, before_gain, new_gain, old, new)
        during = (ends > moment) & (ends <= stop + 1e-12)
        load_step = float(np.max(np.abs(offset[during] - new_offset)))

        # Look for the glitch up to the change's charge release
        release = releases[(releases > moment) & (releases < stop)]
        if release.size == 0:
            raise measure.MeasureError(f"no charge release after the change at {moment * 1e9:.1f} ns")
        glitch = measure.glitch(time, vectors["load"], moment, float(release[0]), new_offset, 1.0 / PERIOD, time[0])

        results[name] = (change_time, load_step, glitch)
        before_gain = new_gain

    # Report each change, then the worst
    values = {}
    for name, (change_time, load_step, glitch) in results.items():
        values[f"t_change_{name}_ns"] = change_time * 1e9
        values[f"load_step_{name}_mv"] = load_step * 1e3
        values[f"glitch_{name}_mv"] = glitch * 1e3
    for code in sorted(codes):
        values[f"gain_code{code}_db"] = float(np.mean(codes[code]))
    values["t_change_ns"] = max(change_time for change_time, _, _ in results.values()) * 1e9
    values["load_step_mv"] = max(load_step for _, load_step, _ in results.values()) * 1e3
    values["glitch_mv"] = max(glitch for _, _, glitch in results.values()) * 1e3
    return values


def main():
    main_guard(lambda: report(figures(run_dir(), environment_float("SIGNOFF_VDD"))))


if __name__ == "__main__":
    main()
