import math


def mirror_ratio(params, current):
    # k(I) interpolated in log current, held at the end values outside the table
    table = params.mirror
    if current <= table[0][0]:
        return table[0][1]
    if current >= table[-1][0]:
        return table[-1][1]
    for (low, k_low), (high, k_high) in zip(table, table[1:]):
        if low <= current <= high:
            fraction = math.log(current / low) / math.log(high / low)
            return k_low + fraction * (k_high - k_low)
    raise ValueError(f"no mirror interval holds {current}")


def charge_range1(params):
    return params.c1 * params.swing + params.qinj1


def charge_range2(params, current):
    # S sits Iout/Gm1 below VREFL while the OTA sources the mirror output
    iout = current / mirror_ratio(params, current)
    return params.c2 * (params.swing + iout / params.gm1) + params.qinj2


def period(params, current, range_number):
    if range_number == 1:
        net = current + params.ileak
        if net <= 0:
            return math.inf
        return charge_range1(params) / net + params.tbreak
    if range_number == 2:
        if current <= 0:
            return math.inf
        k = mirror_ratio(params, current)
        return charge_range2(params, current) * k / current + params.tbreak
    raise ValueError(f"range {range_number!r} is neither 1 nor 2")


def rate(params, current, range_number):
    return 1.0 / period(params, current, range_number)


def ramp_rate(params, current):
    # a range-1 reading from the OUT ramp: no break time, and low by the OTA's finite gain
    net = current + params.ileak
    gain_error = (1.0 + params.cs / params.c1) / params.a0
    return net / charge_range1(params) * (1.0 - gain_error)


def jitter(params, current, range_number):
    # an estimate of one crossing's time noise: the OTA's input noise from .noise, times the noise
    # gain at OUT, over the ramp slope. ngspice has no periodic noise analysis, so the switches'
    # sampled noise is not in it. In range 1 the sensor sits on S, in range 2 it does not
    if range_number == 1:
        noise = params.noise_v * (1.0 + params.cs / params.c1)
        slope = (current + params.ileak) / params.c1
    elif range_number == 2:
        noise = params.noise_v
        slope = current / mirror_ratio(params, current) / params.c2
    else:
        raise ValueError(f"range {range_number!r} is neither 1 nor 2")
    if slope <= 0:
        return math.inf
    return noise / slope
