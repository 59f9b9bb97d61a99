"""Prepare both netlists of gustr_ref_amp for netgen."""

import re
import sys


def joined_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def main(reference, extracted, reference_out, extracted_out):
    # The schematic's capacitors are estimated wire loads that the layout replaces
    with open(reference_out, "w") as out:
        for line in joined_lines(reference):
            if re.match(r"^\s*C", line, re.IGNORECASE):
                continue
            out.write(line + "\n")

    # Dummies have every terminal on one net; netgen would count them as devices
    dropped = 0
    with open(extracted_out, "w") as out:
        for line in joined_lines(extracted):
            fields = line.split()
            if fields and fields[0][0] in "XxMm" and len(fields) > 5:
                if "fet" in fields[5] and len(set(fields[1:5])) == 1:
                    dropped += 1
                    continue
            out.write(line + "\n")
    print(f"dummies dropped: {dropped}")


if __name__ == "__main__":
    main(*sys.argv[1:5])
