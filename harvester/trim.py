"""Search of a monotonic trim code for the code whose figure lies nearest a target."""
from harvester.waveform import MeasurementError


def nearest_code(measure, target, codes=16, increasing=True):
    """Bisect for the two codes that bracket target, then keep the nearer one.

    measure(code) returns the figure at that code. With increasing None, the direction is
    taken from the two end codes. Returns (code, figure, trials), where trials maps each code
    tried to its figure.
    """
    trials = {}

    def figure(code):
        if code not in trials:
            trials[code] = measure(code)
        return trials[code]

    if increasing is None:
        if figure(codes - 1) == figure(0):
            raise MeasurementError(f"the end codes give the same figure {figure(0):g}")
        increasing = figure(codes - 1) > figure(0)

    def below(code):
        return (figure(code) < target) == increasing

    # the virtual codes -1 and codes bracket every target, so no end is simulated unless needed
    low, high = -1, codes
    while high - low > 1:
        middle = (low + high) // 2
        if below(middle):
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if 0 <= code < codes]
    if len(candidates) == 2 and figure(low) == figure(high):
        raise MeasurementError(f"codes {low} and {high} give the same figure {figure(low):g}")
    best = min(candidates, key=lambda code: abs(figure(code) - target))
    return best, figure(best), trials


def predicted_code(measure, target, step, start=8, codes=16):
    """Trim by prediction from the measured step: start, the predicted code, then one neighbour.

    step is the expected change of the figure for one code, whose sign gives the direction.
    A figure that does not move in that direction between the codes tried is an error.
    Returns (code, figure, trials) as nearest_code does.
    """
    trials = {}

    def figure(code):
        if code not in trials:
            trials[code] = measure(code)
        return trials[code]

    def clamp(code):
        return min(max(code, 0), codes - 1)

    def toward_target(code, slope):
        return 1 if (target - figure(code)) / slope > 0 else -1

    def check(first, second):
        slope = (figure(second) - figure(first)) / (second - first)
        if slope == 0 or (slope > 0) != (step > 0):
            raise MeasurementError(
                f"codes {first} and {second} give {figure(first):g} and {figure(second):g}, "
                f"not a figure that moves by {step:g} a code")
        return slope

    # first prediction from the expected step
    predicted = clamp(start + round((target - figure(start)) / step))
    if predicted == start:
        predicted = clamp(start + toward_target(start, step))
    measured = check(*sorted((start, predicted)))

    # one neighbour of the prediction, on the side of the target
    neighbour = clamp(predicted + toward_target(predicted, measured))
    if neighbour != predicted:
        check(*sorted((predicted, neighbour)))

    best = min(trials, key=lambda code: abs(trials[code] - target))
    return best, trials[best], trials
