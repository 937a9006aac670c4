"""Production trim of the Ladlux transimpedance."""
import math
from dataclasses import dataclass

CODES = 32
RESET_CODE = 14
NOMINAL_SENSITIVE = 100e3
GUARD_PCT = 1.5
PLAUSIBLE = (0.6, 1.4)
REPEATS = 2
REPEAT_TOLERANCE = 1e-3
# the trim table: each code multiplies the transimpedance by 1 + STEP
STEP = 0.0135


class TrimError(Exception):
    """The part fails trim, or its readings cannot be trusted."""


@dataclass
class TrimResult:
    code: int
    error_pct: float
    readings: dict


def read_checked(measure, code, nominal):
    """Read the transimpedance at a code, repeated, and reject bad readings."""
    values = []
    for _ in range(REPEATS):
        try:
            value = float(measure(code))
        except (TypeError, ValueError) as error:
            raise TrimError(f"code {code}: unreadable measurement ({error})") from error
        if not math.isfinite(value):
            raise TrimError(f"code {code}: measurement is not finite ({value})")
        if not PLAUSIBLE[0] * nominal <= value <= PLAUSIBLE[1] * nominal:
            raise TrimError(f"code {code}: {value:.6g} Ohm lies outside "
                            f"{PLAUSIBLE[0]:.0%} to {PLAUSIBLE[1]:.0%} of nominal")
        values.append(value)
    if max(values) - min(values) > REPEAT_TOLERANCE * nominal:
        raise TrimError(f"code {code}: repeated readings disagree ({values})")
    return sum(values) / len(values)


def trim(measure, nominal=NOMINAL_SENSITIVE, start=RESET_CODE, log=print):
    """Pick the code whose transimpedance lies closest to nominal.

    measure(code) returns the differential transimpedance in Ohm. The
    transimpedance rises with the code. The search starts at the reset code,
    steps towards nominal until the error changes sign, and keeps the closer
    of the two codes around the crossing. An end code is kept when the target
    lies beyond it, and is judged by the guard alone.
    """
    readings = {}

    def error_at(code):
        readings[code] = read_checked(measure, code, nominal)
        error = readings[code] / nominal - 1
        log(f"trim: code {code} reads {readings[code]:.6g} Ohm, error {100 * error:+.3f}%")
        return error

    error = error_at(start)
    predicted = min(CODES - 1, max(0, start - round(math.log1p(error) / math.log1p(STEP))))
    code = predicted
    if predicted != start:
        log(f"trim: the trim table predicts code {predicted}")
        error = error_at(predicted)
    kept = (code, error)
    if error != 0:
        direction = -1 if error > 0 else 1
        while True:
            following = code + direction
            if not 0 <= following < CODES:
                break
            following_error = error_at(following)
            # Stepping must move the reading towards nominal, else the table law is broken.
            if (following_error - error) * direction <= 0:
                raise TrimError(f"code {following}: the reading moved away from nominal")
            if following_error == 0 or (following_error > 0) != (error > 0):
                kept = min((code, error), (following, following_error), key=lambda item: abs(item[1]))
                break
            code, error = following, following_error
            kept = (code, error)

    code, error = kept
    if abs(error) * 100 > GUARD_PCT:
        raise TrimError(f"code {code}: kept error {100 * error:+.3f}% exceeds {GUARD_PCT}%")
    log(f"trim: kept code {code}, error {100 * error:+.3f}%")
    return TrimResult(code, 100 * error, readings)
