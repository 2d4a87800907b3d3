# ----------------------------------------------------------------------------
# codes.py   Nearest generator code to a wanted VTUNE
# ----------------------------------------------------------------------------

from . import MeasurementError, finite_number

ROUNDS = 4


def nearest_code(outputs, target, top, guess, rounds=ROUNDS):
    """The code from 0 to TOP whose output lies nearest TARGET, and that output.

    outputs(codes) returns {code: volts} from one simulator run, and the
    output must rise with the code. Each run asks for the guess and its
    neighbours, and the guess then moves by their slope until two adjacent
    codes straddle the target.
    """
    target = finite_number(target, "target")
    for name, value in (("top", top), ("guess", guess), ("rounds", rounds)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise MeasurementError(f"{name} {value!r} is not an integer")
    if top < 2 or not 0 <= guess <= top or rounds < 1:
        raise MeasurementError(f"guess {guess} outside 0 to {top}, or {rounds} rounds")
    known = {}

    def ask(codes):
        fresh = sorted({code for code in codes if 0 <= code <= top and code not in known})
        if not fresh:
            return
        found = outputs(fresh)
        if sorted(found) != fresh:
            raise MeasurementError(f"outputs for codes {sorted(found)}, expected {fresh}")
        for code in fresh:
            known[code] = finite_number(found[code], f"output of code {code}")

    def straddle():
        for code in sorted(known):
            if code + 1 in known and known[code] <= target <= known[code + 1]:
                return min((code, code + 1), key=lambda c: abs(known[c] - target))
        return None

    for _ in range(rounds):
        ask([guess - 1, guess, guess + 1])
        found = straddle()
        if found is not None:
            return found, known[found]

        low, high = max(guess - 1, 0), min(guess + 1, top)
        slope = (known[high] - known[low]) / (high - low)
        if not slope > 0:
            raise MeasurementError(f"output does not rise from code {low} to {high}")
        if (guess == 0 and target < known[0]) or (guess == top and target > known[top]):
            raise MeasurementError(f"{target:.4f} V beyond the output of code {guess}, "
                                   f"{known[guess]:.4f} V")

        # at least one code a run toward the target
        step = round((target - known[guess]) / slope)
        if step == 0:
            step = 1 if target > known[guess] else -1
        guess = min(max(guess + step, 0), top)
    raise MeasurementError(f"no two adjacent codes straddle {target:.4f} V after {rounds} runs")
