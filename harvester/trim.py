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
