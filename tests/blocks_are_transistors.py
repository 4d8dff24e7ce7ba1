"""The project's own check that every leaf block is transistors from the kit.

signoff's kind models does not check that blocks are transistors, so the project does: every
element line of blocks/*.spice (leaf blocks and the top) must be an X instance of a
sky130_fd_pr device or of a subcircuit defined in blocks/, or a wire-load capacitor named Cwl...
(the only C elements allowed until a block is drawn). B, E, F, G, H, R, V, I, L, M and XSPICE (A)
elements fail, as does a file that cannot be read or holds no subcircuit.

    python3 tests/blocks_are_transistors.py      # prints one line a file, exits 1 on any fault
"""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["pfd", "cp", "lf", "vco", "div", "bias", "mux"]


def logical_lines(path):
    """Lines with continuations joined, comments and in-line '$' comments dropped."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.split("$", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not out:
                    raise ValueError(f"{path}: continuation before any line")
                out[-1] += " " + line.lstrip()[1:]
            else:
                out.append(line.strip())
    return out


def main():
    files = sorted(glob.glob(os.path.join(ROOT, "blocks", "*.spice")))
    names = {os.path.basename(f)[:-6] for f in files}
    missing = [b for b in LEAVES if b not in names]
    faults = [f"blocks/{b}.spice: missing" for b in missing]
    defined = set()
    parsed = {}
    for f in files:
        try:
            parsed[f] = logical_lines(f)
        except (OSError, ValueError) as e:
            faults.append(str(e))
            continue
        for l in parsed[f]:
            t = l.split()
            if t[0].lower() == ".subckt":
                defined.add(t[1].lower())
    for f, lines in parsed.items():
        rel = os.path.relpath(f, ROOT)
        counts = {"fet": 0, "res": 0, "cap": 0, "sub": 0, "cwl": 0}
        nsub = 0
        for l in lines:
            t = l.split()
            head = t[0].lower()
            if head.startswith("."):
                if head == ".subckt":
                    nsub += 1
                elif head not in (".ends",):
                    faults.append(f"{rel}: control line not allowed in a block: {l[:60]}")
                continue
            kind = head[0]
            if kind == "x":
                model = next((w for w in reversed(t[1:]) if "=" not in w), "").lower()
                if model.startswith("sky130_fd_pr__") and ("fet" in model):
                    counts["fet"] += 1
                elif model.startswith("sky130_fd_pr__res_"):
                    counts["res"] += 1
                elif model.startswith("sky130_fd_pr__cap_"):
                    counts["cap"] += 1
                elif model in defined:
                    counts["sub"] += 1
                else:
                    faults.append(f"{rel}: {t[0]} instantiates {model or '?'}, neither a kit device nor a block subcircuit")
            elif kind == "c" and head.startswith("cwl"):
                counts["cwl"] += 1
            else:
                faults.append(f"{rel}: element {t[0]} is not a kit device or a wire load")
        if nsub == 0:
            faults.append(f"{rel}: no subcircuit")
        print(f"{rel}: {counts['fet']} transistors, {counts['res']} resistors, {counts['cap']} MIM, "
              f"{counts['sub']} sub-instances, {counts['cwl']} wire loads")
    for x in faults:
        print("FAULT " + x)
    print(f"blocks are transistors: {len(files) - len(set(x.split(':')[0] for x in faults))} files clean, "
          f"{len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
