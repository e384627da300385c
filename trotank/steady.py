"""Steady state of the store from the sign of its mean net current."""
import math


class SteadyStateError(RuntimeError):
    pass


def solve(net_current, low, high, width=0.002, limit=24, report=print):
    """Find the store voltage at which net_current(v) crosses zero, falling with v.

    net_current(low) must be positive and net_current(high) negative. An
    Illinois false-position search keeps both ends, so the answer is a bracket
    [lower, upper] no wider than `width`. Returns (lower, upper).
    """
    def measure(volts):
        value = net_current(volts)
        if not math.isfinite(value):
            raise SteadyStateError(f"net current at {volts:.4f} V is {value}")
        return value

    f_low = measure(low)
    f_high = measure(high)
    report(f"  bracket {low:.4f} V: {f_low:+.3e} A, {high:.4f} V: {f_high:+.3e} A")
    if not (f_low > 0 > f_high):
        raise SteadyStateError(
            f"no crossing between {low:.3f} V ({f_low:+.3e} A) and {high:.3f} V ({f_high:+.3e} A)")

    side = 0
    steps = 0
    while high - low > width:
        steps += 1
        if steps > limit:
            raise SteadyStateError(f"bracket still {1e3 * (high - low):.1f} mV wide after {limit} steps")
        guess = (low * f_high - high * f_low) / (f_high - f_low)

        # Keep the guess off the ends so both sides keep moving
        margin = 0.1 * (high - low)
        guess = min(max(guess, low + margin), high - margin)
        value = measure(guess)
        report(f"  {guess:.4f} V: {value:+.3e} A")
        if value > 0:
            low, f_low = guess, value
            if side == 1:
                f_high /= 2
            side = 1
        elif value < 0:
            high, f_high = guess, value
            if side == -1:
                f_low /= 2
            side = -1
        else:
            return guess, guess
    return low, high
