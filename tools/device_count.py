import re
import sys
from pathlib import Path


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(folder):
    children = {}
    current = None
    for path in sorted(Path(folder).glob("*.spice")):
        for text in logical_lines(path.read_text()):
            lower = text.lower()
            if lower.startswith(".subckt"):
                current = text.split()[1].lower()
                children[current] = []
            elif lower.startswith(".ends"):
                current = None
            elif current and lower.startswith("x"):
                names = [token for token in text.split()[1:] if "=" not in token]
                children[current].append(names[-1].lower())
    return children


def devices(children, name):
    if name.startswith("sky130_fd_pr__"):
        return 1
    if name not in children:
        raise KeyError(f"subcircuit {name} is not defined")
    return sum(devices(children, child) for child in children[name])


def main(argv):
    folder = argv[1] if len(argv) > 1 else "spice"
    children = subcircuits(folder)
    for name in sorted(children):
        if re.fullmatch(r"dalsine_[a-z]+", name):
            print(f"{name} {devices(children, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
