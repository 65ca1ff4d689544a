# ------------------------------------------------------------------------------
# search.py -- bisection and step search on the trim code
# ------------------------------------------------------------------------------

import math

from kaza_quad.constants import CODE_MAX, CODE_MIN, TARGET_HZ
from kaza_quad.decks import DeckError, check_code


class TrimError(DeckError):
    """The trim cannot land a code, so no figure is valid."""


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def _sign(value):
    return (value > 0) - (value < 0)


def _check_code(code):
    try:
        check_code(code)
    except DeckError as error:
        raise TrimError(str(error)) from None


def step_search(code, error_pct):
    """Best code near code, given error_pct(code) in % (frequency falls as the code rises).

    Returns (best code, its error, {code: error} of every code evaluated).
    """
    _check_code(code)
    errors = {}

    def error_at(c):
        if c not in errors:
            errors[c] = float(error_pct(c))
            if not math.isfinite(errors[c]):
                raise TrimError(f"the error at code {c} is not a finite number")
        return errors[c]

    # first window
    window = [c for c in (code - 1, code, code + 1) if CODE_MIN <= c <= CODE_MAX]
    signs = {_sign(error_at(c)) for c in window}

    # One sign over the window, so the crossing lies outside it. Step on from
    # the end with the smaller error until the sign changes.
    if len(signs) == 1 and 0 not in signs:
        sign = signs.pop()
        low, high = window[0], window[-1]
        direction = 1 if abs(error_at(high)) < abs(error_at(low)) else -1
        c = high if direction > 0 else low
        while _sign(error_at(c)) == sign:
            if c == (CODE_MAX if direction > 0 else CODE_MIN):
                raise TrimError(f"the error keeps its sign ({error_at(c):+.3f} %) up to code {c}, the end of the bank")
            c += direction

    best = min(errors, key=lambda c: (abs(errors[c]), c))
    return best, errors[best], errors


def bisect_code(frequency_hz, target_hz=TARGET_HZ, low=CODE_MIN, high=CODE_MAX):
    """Code whose frequency is nearest target_hz, for a frequency that falls as the code rises.

    A target outside the range returns the end code, so the step search that
    follows is left to fail at the end of the bank.
    """
    cache = {}

    def f(c):
        if c not in cache:
            cache[c] = float(frequency_hz(c))
        return cache[c]

    if f(low) <= target_hz:
        return low
    if f(high) >= target_hz:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if f(middle) > target_hz:
            low = middle
        else:
            high = middle
    return low if f(low) - target_hz < target_hz - f(high) else high


def error_pct_of(f_hz, target_hz=TARGET_HZ):
    return 100.0 * (f_hz / target_hz - 1.0)
