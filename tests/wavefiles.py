"""Waveform files that the bench tests write with wrdata, and the crossings in them."""

import numpy


def waveforms(path):
    """time and each vector of a wrdata file, which repeats the time before every vector."""
    table = numpy.loadtxt(path)
    return table[:, 0], [table[:, column] for column in range(1, table.shape[1], 2)]


def crossings(time, signal):
    """Rising and falling zero crossings, each interpolated between its two samples."""
    rising, falling = [], []
    for k in numpy.nonzero(numpy.diff(signal > 0))[0]:
        at = time[k] - signal[k] * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        (rising if signal[k + 1] > signal[k] else falling).append(at)
    return rising, falling
