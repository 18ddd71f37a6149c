from dataclasses import dataclass, replace

CODE_MID = 32
CODE_MAX = 63
BITS = (32, 16, 8, 4, 2, 1)


@dataclass(frozen=True)
class TrimResult:
    code: int
    offset_before_mv: float
    offset_after_mv: float
    measurements: int
    drift_mv: float | None = None


def search_code(measure):
    offsets = {}

    def offset(code):
        if code not in offsets:
            offsets[code] = measure(code)
        return offsets[code]

    # successive approximation, a positive offset means too much correction
    code = 0
    for bit in BITS:
        if offset(code | bit) <= 0:
            code |= bit

    # settle on the best neighbour
    candidates = sorted({max(code - 1, 0), code, min(code + 1, CODE_MAX)})
    best = min(candidates, key=lambda candidate: abs(offset(candidate)))
    return TrimResult(best, offset(CODE_MID), offset(best), len(offsets))


def run_sample(measure, drift_temperatures=(-40.0, 125.0)):
    result = search_code(lambda code: measure(code, None))
    drift = max(abs(measure(result.code, temperature)) for temperature in drift_temperatures)
    return replace(result, drift_mv=drift)


def worst_sample(results):
    if not results:
        raise ValueError("no samples to compare")

    # full key, so equal magnitudes give the same pick in any order
    return max(results, key=lambda result: (abs(result.offset_after_mv), result.offset_after_mv,
                                            result.code, result.offset_before_mv))
