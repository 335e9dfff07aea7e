"""Pushing bench: trim both cores with the logic, then run each held code at two supplies 60 mV apart.

ngspice hangs on a second transient in one run with d_cosim, so every held-code run is a deck of its
own with no logic in it. Each starts from its own operating point, so no supply step disturbs the bias.
The null run repeats the first supply with the enable 137 ps later, which moves the sampling phase.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "post"))
import decks  # noqa: E402
import rawfile  # noqa: E402
import vco_measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes, trim = decks.held_codes(folder)

    supply = float(os.environ["SIGNOFF_VDD"])
    other = supply + 0.06 if supply < 1.29 else supply - 0.06
    cases = {"first": (supply, 0), "second": (other, 0), "null": (supply, 0.137)}
    runs, logs = {}, [trim]
    for core, name in ((0, "low"), (1, "high")):
        runs[core] = {}
        for case, (level, delay) in cases.items():
            params = {"code": codes[name], "core_high": core, "supply": level, "en_delay": delay}
            run = folder / f"{name}_{case}"
            run.mkdir(exist_ok=True)
            logs.append(decks.simulate(decks.compose("pushing_hold.sp", run, params), run))
            runs[core][case] = vco_measure.held_frequency(rawfile.read(run / "hold.raw"))
    figures = vco_measure.pushing(runs)
    held = {f"code_{name}": code for name, code in codes.items()}
    for name, value in {**held, **figures, "cpu_s": decks.cpu_seconds(logs)}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, vco_measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
