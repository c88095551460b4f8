import re
import sys


def main():
    raw_path, schematic_path, out_path = sys.argv[1:4]
    name = re.sub(r"\.sch$", "", schematic_path.rsplit("/", 1)[-1])
    with open(raw_path) as handle:
        lines = handle.read().splitlines()

    if any("IS MISSING" in line for line in lines):
        sys.exit(f"{raw_path}: symbol missing, see the xschem log")

    # keep the top subcircuit only; children come from their own netlists
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                inside = True
                body.append(line)
            continue
        if words and words[0].lower() == ".ends":
            body.append(".ends")
            break
        if line.startswith("*.PININFO") or line.startswith("*+") or line.startswith("**"):
            continue
        if not words:
            continue
        body.append(line)
    else:
        sys.exit(f"{raw_path}: no complete .subckt {name}")

    with open(out_path, "w") as handle:
        handle.write(f"* generated from {schematic_path} by make netlists (xschem); do not edit\n")
        handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main()
