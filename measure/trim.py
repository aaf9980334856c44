"""Trim code selection and output error against nominal."""

import math

DEFAULT_CODE = 8


def best_code(results):
    """Code with the smallest figure; ties go to the code nearest the default, then the lower one."""
    if not results:
        raise ValueError("no trim results")
    for code, figure in results.items():
        if code != int(code) or not 0 <= code <= 15:
            raise ValueError(f"trim code {code!r} is outside 0 to 15")
        if not math.isfinite(figure):
            raise ValueError(f"figure for code {code} is {figure}")

    return int(min(results, key=lambda code: (results[code], abs(code - DEFAULT_CODE), code)))


def vref_error_pct(v1, v2, nominal1=0.3, nominal2=0.6):
    """Worse of the two relative output errors, in percent."""
    return 100 * max(abs(v1 / nominal1 - 1), abs(v2 / nominal2 - 1))
