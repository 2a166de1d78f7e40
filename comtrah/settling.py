import numpy as np

from . import waveform


def hold_errors(time, clock, differential, level, delay=10e-9, least_hold=100e-9):
    """Error 10 ns into each long hold against the value at its end, in volts, one per hold.

    Hold starts at a falling clock edge and ends at the next rising one. Only holds longer than
    least_hold count, because the final value needs the hold stretched well past settling.
    """
    falls = waveform.edges(time, clock, level, falling=True)
    rises = waveform.edges(time, clock, level, falling=False)
    errors = []
    for start in falls:
        later = rises[rises > start]
        if not len(later) or later[0] - start < least_hold:
            continue
        end = later[0] - 0.5e-9
        early, final = waveform.at(time, differential, [start + delay, end])
        errors.append(early - final)
    if not errors:
        raise waveform.WaveformError("no hold longer than %.0f ns in the record" % (least_hold * 1e9))
    return np.array(errors)

