import numpy as np

CODES = np.arange(-63, 64)


def compose(codes, trips):
    """Trip-point shift (V) of every signed code -63 to 63 against code 0.

    Each magnitude bit's shift is measured alone on its own side (codes +-1, +-2 ... +-32), and a
    code's shift is the sum over its bits. A code that was measured itself keeps its own value.
    Returns the shifts and, for every measured code that is not a single bit, the measured shift
    less the sum.
    """
    measured = dict(zip((int(c) for c in codes), (float(t) for t in trips)))
    if len(measured) != len(codes):
        raise ValueError("a code was measured twice")
    if 0 not in measured:
        raise ValueError("code 0 was not measured")
    bits = {}
    for sign in (-1, 1):
        for bit in range(6):
            code = sign * 2 ** bit
            if code not in measured:
                raise ValueError(f"code {code} was not measured")
            bits[code] = measured[code] - measured[0]
    shifts = np.zeros(CODES.size)
    errors = {}
    for index, code in enumerate(CODES):
        sign = 1 if code > 0 else -1
        total = sum(bits[sign * 2 ** bit] for bit in range(6) if abs(code) >> bit & 1)
        if code in measured:
            own = measured[code] - measured[0]
            if code not in bits and code != 0:
                errors[int(code)] = own - total
            total = own
        shifts[index] = total
    return shifts, errors
