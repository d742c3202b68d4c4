import numpy as np

# fewer rising crossings than this in a window read 0 MHz
MIN_CROSSINGS = 3


def rising_crossings(time, wave, threshold):
    below = wave[:-1] < threshold
    at_or_above = wave[1:] >= threshold
    index = np.nonzero(below & at_or_above)[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, wave, threshold):
    return rising_crossings(time, -wave, -threshold)


def frequency_mhz(crossings):
    if len(crossings) < MIN_CROSSINGS:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e6


def mean_between(time, wave, start, end):
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return area / (end - start)
