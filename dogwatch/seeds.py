import re
import sys

import numpy as np

FIGURE = re.compile(r"\bsndr_db[=\s]+(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


def sndr_values(lines):
    """The sndr_db figure of each line; a line without one fails."""
    values = []
    for line in lines:
        match = FIGURE.search(line)
        if not match:
            raise ValueError(f"no sndr_db figure in: {line.strip()[:120]}")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise ValueError(f"{len(values)} figures; the spread needs at least two")
    return np.array(values)


def main():
    values = sndr_values([line for line in sys.stdin if line.strip()])
    for seed, value in enumerate(values, start=1):
        print(f"seed {seed}: sndr_db = {value:.2f}")
    print(f"seeds = {values.size}")
    print(f"sndr_mean_db = {np.mean(values):.2f}")
    print(f"sndr_spread_db = {np.std(values, ddof=1):.2f}")
    print(f"sndr_least_db = {np.min(values):.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"seeds: {error}")
