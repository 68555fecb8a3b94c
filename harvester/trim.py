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

    low, high = 0, codes - 1
    if below(high):
        return high, figure(high), trials
    if not below(low):
        return low, figure(low), trials
    while high - low > 1:
        middle = (low + high) // 2
        if below(middle):
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(figure(code) - target))
    if figure(low) == figure(high):
        raise MeasurementError(f"codes {low} and {high} give the same figure {figure(low):g}")
    return best, figure(best), trials
