# Integral nonlinearity of the transfer

import dataclasses
import math
import re

import numpy as np

FULL_SCALE_CODES = 240
UNDERFLOW_CODE = 0
OVERFLOW_CODE = 255


class GarbledInput(ValueError):
    pass


@dataclasses.dataclass
class Linearity:
    inl_pct: float
    gain: float
    offset: float
    residuals: list


def _number(value, what):
    if value is None:
        raise GarbledInput(f"{what} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise GarbledInput(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise GarbledInput(f"{what} is not a number: {value!r}")
    return number


def linearity(charges_fc, codes):
    """Straight-line fit of code against charge; the INL is the worst residual in % of 240 codes."""
    charges_fc, codes = list(charges_fc), list(codes)
    if len(charges_fc) != len(codes):
        raise GarbledInput(f"{len(charges_fc)} charges but {len(codes)} codes")
    if len(charges_fc) < 3:
        raise GarbledInput(f"{len(charges_fc)} points; a line and its residual need at least 3")

    # Check every point
    x, y = [], []
    for index, (charge, code) in enumerate(zip(charges_fc, codes), 1):
        x.append(_number(charge, f"the charge of point {index}"))
        y.append(_number(code, f"the code of point {index} ({x[-1]:g} fC)"))
        if y[-1] < 0 or y[-1] != round(y[-1]):
            raise GarbledInput(f"the code of point {index} ({x[-1]:g} fC) is {code!r}, not a code")
        if y[-1] == UNDERFLOW_CODE:
            raise GarbledInput(f"point {index} ({x[-1]:g} fC) gave code 0, an underflow")
        if y[-1] >= OVERFLOW_CODE:
            raise GarbledInput(f"point {index} ({x[-1]:g} fC) gave code {y[-1]:g}, an overflow")
        if index > 1 and x[-1] <= x[-2]:
            raise GarbledInput(f"the charges do not increase at point {index} ({x[-2]:g} then {x[-1]:g} fC)")

    # Fit the line
    x, y = np.array(x), np.array(y)
    gain, offset = np.polyfit(x, y, 1)
    if gain <= 0:
        raise GarbledInput(f"the codes fall as the charge rises (gain {gain:.3g} codes/fC)")
    residuals = y - (gain * x + offset)
    inl_pct = float(np.max(np.abs(residuals))) / FULL_SCALE_CODES * 100
    return Linearity(inl_pct, float(gain), float(offset), [float(value) for value in residuals])


def read_codes(text, count):
    """The codes that a deck printed as code_1 = N ... code_COUNT = N; None for any not read."""
    found = {}
    for index, value in re.findall(r"(?m)^\s*code_(\d+)\s*=\s*(\S*)\s*$", text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            found[int(index)] = None
    failed = {int(index) for index in re.findall(r"(?im)^\s*meas\w*\s+tran\s+b\d_(\d+)\b.*failed", text)}
    codes = []
    for index in range(1, count + 1):
        code = found.get(index)
        codes.append(None if index in failed or code is None or code < 0 else int(round(code)))
    return codes
