"""Decks of the command benches"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class DeckError(Exception):
    pass


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def compose(body, header, netlist, folder, name="run.sp"):
    """Write a bench deck with the corner's header and cells in front of its body."""
    body, header, netlist, folder = Path(body), Path(header), Path(netlist), Path(folder)
    for path in (body, header, netlist):
        if not path.is_file():
            raise DeckError(f"{path} is missing")
    cells = subcircuits(netlist.read_text(errors="replace"))
    lines = body.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise DeckError(f"{body.name} has no title line")
    deck = [lines[0], f".include {header}", f".include {netlist}"]

    # Inline the project's own files, leaving out those whose cells come netlisted
    for line in lines[1:]:
        found = INCLUDE.match(line.strip())
        if not found:
            deck.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = ROOT / found.group(1)
        if not path.is_file():
            raise DeckError(f"{body.name} includes {path}, which is missing")
        text = path.read_text()
        defined = subcircuits(text)
        if defined and defined <= cells:
            deck.append(f"* {found.group(1)}: its cells come from the corner's netlist")
            continue
        deck.extend(text.replace("$ROOT", str(ROOT)).splitlines())

    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    target.write_text("\n".join(deck) + "\n")
    return target


def run(deck, log_name=None):
    """Run ngspice in batch on a deck in its own folder; raise on a failed run."""
    deck = Path(deck)
    log = deck.with_suffix(".log") if log_name is None else deck.parent / log_name
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    if errors := [line for line in text.splitlines() if line.lower().startswith("error")]:
        raise DeckError(f"ngspice reported on {deck.name}: {errors[0].strip()}")
    return text
