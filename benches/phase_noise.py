"""Phase-noise bench: a Leeson estimate for each core at the code that the search holds at this corner.

The codes come from a search by the logic (trim_codes.sp), and benches/phase_noise.sp runs each core
at its code in a deck of its own.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "post"))
import decks  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes, trim = decks.held_codes(folder)
    logs = [trim]
    worst = None
    for core, name in ((0, "low"), (1, "high")):
        run = folder / name
        run.mkdir(exist_ok=True)
        log = decks.simulate(decks.compose("phase_noise.sp", run, {"core_high": core, "code": codes[name]}), run)
        logs.append(log)
        for found in re.finditer(r"^(\w+) = (\S+)$", log, re.M):
            print(f"{found[1]}_{name} = {found[2]}")
        pn = decks.figure(log, "pn_total_dbc_hz")
        worst = pn if worst is None else max(worst, pn)
        print(f"code_{name} = {codes[name]}")
    print(f"pn_1mhz_dbc_hz = {worst:.6g}")
    print(f"cpu_s = {decks.cpu_seconds(logs):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
