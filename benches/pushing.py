"""Pushing bench: trim both cores with the logic, then run each held code at two supplies 60 mV apart.

ngspice hangs on a second transient in one run with d_cosim, so every held-code run is a deck of its
own with no logic in it. Each starts from its own operating point, so no supply step disturbs the bias.
The null run repeats the first supply with the enable 137 ps later, which moves the sampling phase.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "post"))
import rawfile  # noqa: E402
import vco_measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|no such command", re.M)


def compose(name, folder, params):
    """The deck with signoff's header and netlist, the kit's standard cells and absolute includes."""
    lines = (BENCHES / name).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1].endswith(".inc"):
            # the bench's own includes are copied in, since they name the logic image under $ROOT
            body += (BENCHES / match[1]).read_text().split("\n")
            continue
        if match:
            line = f".include {(BENCHES / match[1]).resolve()}"
        body.append(line)
    body = [line.replace("$ROOT/build/rtl/trim_logic.vvp", "./trim_logic.vvp") for line in body]
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    head = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", f".include {cells}"]
    tail = [f".param {key}={value}" for key, value in params.items()]
    deck = folder / name
    end = body.index(".end") if ".end" in body else len(body)
    deck.write_text("\n".join(head + body[:end] + tail + [".end", ""]))
    return deck


def simulate(deck, folder):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    found = ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise RuntimeError(f"ngspice failed on {deck.name}: {found[0].strip() if found else f'exit {done.returncode}'}; see {log}")
    return done.stdout


def figure(text, name):
    found = re.findall(rf"^\s*(?:\w+\.)?{name}\s*=\s*([-+\d.eE]+)", text, re.M)
    if not found:
        raise RuntimeError(f"the trim run printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    image = Path("build/rtl/trim_logic.vvp").resolve()
    if not image.is_file():
        raise RuntimeError(f"{image} is missing; run make build")
    link = folder / "trim_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    trim = simulate(compose("pushing_trim.sp", folder, {}), folder)
    codes = {}
    for core in ("low", "high"):
        if figure(trim, f"trim_done_{core}") != 1:
            raise RuntimeError(f"the {core} core's search did not finish")
        codes[f"code_{core}"] = int(figure(trim, f"trim_code_{core}"))

    supply = float(os.environ["SIGNOFF_VDD"])
    other = supply + 0.06 if supply < 1.29 else supply - 0.06
    cases = {"first": (supply, 0), "second": (other, 0), "null": (supply, 0.137)}
    runs, logs = {}, [trim]
    for core, name in ((0, "low"), (1, "high")):
        runs[core] = {}
        for case, (level, delay) in cases.items():
            params = {"code": codes[f"code_{name}"], "core_high": core, "supply": level, "en_delay": delay}
            run = folder / f"{name}_{case}"
            run.mkdir(exist_ok=True)
            logs.append(simulate(compose("pushing_hold.sp", run, params), run))
            runs[core][case] = vco_measure.held_frequency(rawfile.read(run / "hold.raw"))
    figures = vco_measure.pushing(runs)
    seconds = sum(float(value) for text in logs for value in re.findall(r"Total analysis time \(seconds\) = *([\d.eE+-]+)", text))
    for name, value in {**codes, **figures, "cpu_s": seconds}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, vco_measure.MeasureError, rawfile.RawError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
