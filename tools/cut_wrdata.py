"""Copy of an ngspice wrdata file with only the rows at or after a start time.

Usage: python3 tools/cut_wrdata.py RUN.txt OUTPUT.txt START_SECONDS
"""
import sys


def main(source, output, start):
    with open(source) as handle:
        header = handle.readline()
        rows = [line for line in handle if line.strip() and float(line.split()[0]) >= start]
    if not rows:
        sys.exit(f"{source} has no rows after {start:g} s")
    with open(output, "w") as handle:
        handle.write(header)
        handle.writelines(rows)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
