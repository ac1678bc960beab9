import re
import shutil
import subprocess


def arithmetic(deck, first, last):
    """The control lines of a bench from the first line starting with `first` to the one starting with `last`."""
    lines = deck.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(first))
    end = next(number for number, line in enumerate(lines) if line.startswith(last))
    return lines[start:end + 1]


def run_ngspice(folder, lines, title="deck arithmetic"):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = folder / "arithmetic.sp"
    deck.write_text("\n".join([title, ".control", "set numdgt=12", *lines, "quit", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout, done.stderr


def printed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    assert len(found) == 1, text
    return float(found[0])
