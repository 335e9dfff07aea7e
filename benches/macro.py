"""Macro bench: the production search at 27 C and 1.2 V, then the held codes at the corner's own temperature and supply.

The two runs are separate ngspice sessions, because d_cosim cannot run a second analysis in one. A nominal
run at the corner's own supply also starts each core at the crossings of the temperature and supply ranges.
signoff runs a row's `at` values in a folder named after the corner and those values (fast_hot_vdd_1.32),
and that run starts no crossings: at fast_hot it is the nominal run again.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "post"))
import decks  # noqa: E402
import rawfile  # noqa: E402
import vco_measure  # noqa: E402

LOGIC = decks.ROOT / "build/rtl/trim_logic.vvp"

# the specification's corners at their own supply, the crossings in the order of the hold deck's loops,
# and the supply at which the peak vce is judged
SUPPLY = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
CROSSINGS = ((-40, 1.08), (-40, 1.32), (105, 1.08), (105, 1.32))
VCE_SUPPLY = 1.32


def crossings(corner, celsius, supply, seed, run):
    """The crossings that a run starts its cores at.

    None in a mismatch sample, away from the corner's own supply, or in a run whose folder is not named
    after the corner alone.
    """
    if seed or run != corner or corner not in SUPPLY or abs(supply - SUPPLY[corner]) > 1e-6:
        return []
    return [(temp, level) for temp, level in CROSSINGS if abs(temp - celsius) > 1e-6 or abs(level - supply) > 1e-6]


def mask(conditions):
    """The hold deck's crossings parameter: a bit for each crossing, the first the lowest."""
    return sum(1 << index for index, condition in enumerate(CROSSINGS) if condition in conditions)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    celsius = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    if not LOGIC.is_file():
        raise RuntimeError(f"{LOGIC} is missing; make build writes it")
    # a raw file left by an earlier run here would pass for this run's
    for stale in folder.glob("*.raw"):
        stale.unlink()
    logs = []

    # search
    logs.append(decks.simulate(decks.compose("macro_search.sp", folder, {}), folder))
    found = vco_measure.search(rawfile.read(folder / "search.raw"))
    codes = {core: found[core]["code"] for core in (0, 1)}

    # hold
    conditions = crossings(corner, celsius, supply, os.environ.get("SIGNOFF_SEED"), folder.name)
    params = {"code_low": codes[0], "code_high": codes[1], "crossings": mask(conditions)}
    logs.append(decks.simulate(decks.compose("macro_hold.sp", folder, params), folder))
    # the vtune 0.1 V start-ups first, then those at 1.1 V
    cores, starts = vco_measure.hold(rawfile.read(folder / "hold.raw"), codes)
    up_cores, up_starts = vco_measure.hold(rawfile.read(folder / "hold_up.raw"), codes)
    for core in (0, 1):
        cores[core] += up_cores[core]
        starts[core] += up_starts[core]
    figures = vco_measure.macro_figures(found, cores, starts)

    # crossings
    rows = {}
    if conditions:
        runs = {(temp, level): rawfile.read(folder / f"held_{temp}_{level:.2f}.raw") for temp, level in conditions}
        held, rows = vco_measure.held(runs, codes, VCE_SUPPLY)
        figures.update(held)
    figures["cpu_s"] = decks.cpu_seconds(logs)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if not conditions:
        print(f"no held crossings in run {folder.name}: only a nominal run at the corner's own supply starts them")
    for ((temp, level), core), (mvpp, t90, vce) in sorted(rows.items()):
        print(f"held {('low', 'high')[core]} core at {temp} C and {level:.2f} V: {mvpp:.1f} mVpp, t90 {t90:.1f} ns, "
              f"vce peak {vce:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, vco_measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
