# ==============================================================================
# __main__.py   loop figures of one parameter file
# ==============================================================================
import os
import re
import sys

from model import figures, params


# The words of lock_words_us and misalignment_words_ps run in up to this many
# processes (MODEL_JOBS in the environment, default 4 or the machine's cores).
def jobs():
    text = os.environ.get("MODEL_JOBS", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SystemExit(f"MODEL_JOBS={text!r} is not a whole number of 1 or more")
        return int(text)
    return max(1, min(4, os.cpu_count() or 1))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model PARAMS.json", file=sys.stderr)
        return 2
    corner = params.load(argv[1])
    origin = "measured, " + corner.source if corner.measured else "test example, not a measurement"
    results = figures.all_figures(corner, jobs=jobs())

    print(f"note: model figures from the parameters of corner {corner.corner} ({origin})")
    print("note: the random part of jitter_ps is an estimate from .noise and the impulse "
          "sensitivity function (ring), the reference path's jitter and the crystal floor; "
          "jitter_dtc_and_dac_ps comes from the sampled simulation")
    print(f"note: worst fractional spur at FCW {results.pop('frac_spur_fcw'):.6f}, "
          f"{results.pop('frac_spur_mhz'):.3f} MHz")
    print("note: lock_words_us and misalignment_words_ps come from runs with only CONTROL, "
          "FCW and PRESET written, every other register at its reset value")
    for name, unit in (("lock_words", "us"), ("misalignment_words", "ps")):
        by_word = ", ".join(f"{word:g} ({value:.4g} {unit})"
                            for word, value in results.pop(f"{name}_by_fcw").items())
        print(f"note: {name}_{unit} is worst at FCW {results.pop(f'{name}_fcw'):g} of {by_word}")
    for name, value in results.items():
        print(f"{re.sub(r'[^0-9A-Za-z]+', '_', name)} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
