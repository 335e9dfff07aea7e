"""Command benches' decks: composed with signoff's header and netlist, run, and their CPU time read."""

import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|no such command|can not be reused", re.M)


def compose(name, folder, params):
    """The deck with signoff's header and netlist, the kit's standard cells and absolute includes.

    $ROOT, which signoff fills in for its own decks, becomes the project's root here, in the deck and in
    a copy of every included file that names it.
    """
    lines = (BENCHES / name).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            path = (BENCHES / match[1]).resolve()
            text = path.read_text()
            if "$ROOT" in text:
                path = folder / path.name
                path.write_text(text.replace("$ROOT", str(ROOT)))
            line = f".include {path}"
        body.append(line.replace("$ROOT", str(ROOT)))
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


def cpu_seconds(logs):
    """Analysis time summed over the logs; each log must report one."""
    total = 0.0
    for text in logs:
        found = re.findall(r"Total analysis time \(seconds\) = *([\d.eE+-]+)", text)
        if not found:
            raise RuntimeError("a run reported no analysis time; its deck must end with 'rusage everything'")
        total += sum(float(value) for value in found)
    return total
