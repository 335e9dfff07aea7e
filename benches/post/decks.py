"""Command benches' decks: composed with signoff's header and netlist, run, and their figures read."""

import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent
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
        raise RuntimeError(f"the run printed no {name}")
    return float(found[-1])


def held_codes(folder):
    """Codes that the logic's search holds for the low and high core at this corner, and the run's log."""
    image = Path("build/rtl/trim_logic.vvp").resolve()
    if not image.is_file():
        raise RuntimeError(f"{image} is missing; run make build")
    link = folder / "trim_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    log = simulate(compose("trim_codes.sp", folder, {}), folder)
    codes = {}
    for core in ("low", "high"):
        if figure(log, f"trim_done_{core}") != 1:
            raise RuntimeError(f"the {core} core's search did not finish")
        codes[core] = int(figure(log, f"trim_code_{core}"))
    return codes, log


def cpu_seconds(logs):
    """Analysis time summed over the logs; each log must report one."""
    total = 0.0
    for text in logs:
        found = re.findall(r"Total analysis time \(seconds\) = *([\d.eE+-]+)", text)
        if not found:
            raise RuntimeError("a run reported no analysis time; its deck must end with 'rusage everything'")
        total += sum(float(value) for value in found)
    return total
