"""Pushing bench: each core at its held code, at two supplies 60 mV apart, each run from its own operating point.

The codes are the ones that the macro bench's search holds at each corner, so this bench needs no search
of its own, and it fails under 400 mVpp. The null run, on the high core, repeats the first supply with
the enable 137 ps later, which moves the sampling phase.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "post"))
import decks  # noqa: E402
import rawfile  # noqa: E402
import vco_measure  # noqa: E402

# low and high core, searched by the macro bench at 27 C and 1.2 V on each corner's process and
# passives (drawn cells extracted)
HELD = {"tt": (18, 21), "slow_cold": (26, 28), "fast_hot": (18, 16)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in HELD:
        raise RuntimeError(f"no held code is known for corner {corner}")
    supply = float(os.environ["SIGNOFF_VDD"])
    other = supply + 0.06 if supply < 1.29 else supply - 0.06
    cases = {"first": (supply, 0), "second": (other, 0), "null": (supply, 0.137)}
    runs, logs = {}, []
    for core, name in ((0, "low"), (1, "high")):
        runs[core] = {}
        for case, (level, delay) in cases.items():
            if case == "null" and core == 0:
                continue
            params = {"code": HELD[corner][core], "core_high": core, "supply": level, "en_delay": delay}
            run = folder / f"{name}_{case}"
            run.mkdir(exist_ok=True)
            logs.append(decks.simulate(decks.compose("pushing_hold.sp", run, params), run))
            runs[core][case] = vco_measure.held_frequency(rawfile.read(run / "hold.raw"))
    figures = vco_measure.pushing(runs)
    for name in ("low", "high"):
        if figures[f"amp_{name}_mvpp"] < 400:
            raise RuntimeError(f"the {name} core gives {figures[f'amp_{name}_mvpp']:.0f} mVpp at its held code, under 400")
    codes = {"code_low": HELD[corner][0], "code_high": HELD[corner][1]}
    for name, value in {**codes, **figures, "cpu_s": decks.cpu_seconds(logs)}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, vco_measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
