"""The ldostart deck's waveform measures: when PG first rises and how often, and when VREG comes within 1 % of its
value at the deck's end, counted from the input's rise and from PG's first rise.

Figures:
  pg_delay_us           the input's rise to PG's first rise through VDD/2, us
  pg_rises              rises of PG through VDD/2 (one for a clean start)
  settle_us             VREG within SETTLE_SHARE of its end value from this time on, us
  settle_after_pg_us    the same, less PG's first rise, us
"""

import os
import sys

SETTLE_SHARE = 0.01


def read_waveform(path):
    """(time, VREG, PG) columns of the deck's wrdata file."""
    times, vreg, pg = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 4:
                raise ValueError("%s line %d: %d columns, not 4" % (path, number, len(words)))
            times.append(float(words[0]))
            vreg.append(float(words[1]))
            pg.append(float(words[3]))
    if len(times) < 2:
        raise ValueError("%s: %d points" % (path, len(times)))
    return times, vreg, pg


def rises(times, values, level):
    """Times at which the values cross the level upwards, by linear interpolation."""
    found = []
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def settle_time(times, values, share):
    """The first time after which every value stays within share of the last one."""
    end = values[-1]
    last_out = None
    for k, value in enumerate(values):
        if abs(value - end) > share * abs(end):
            last_out = k
    return times[0] if last_out is None else times[last_out + 1]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, vreg, pg = read_waveform(os.path.join(folder, "start.txt"))
    pg_rises = rises(times, pg, vdd / 2)
    if not pg_rises:
        raise ValueError("PG never rises through %g V" % (vdd / 2))
    settle = settle_time(times, vreg, SETTLE_SHARE)
    print("pg_delay_us = %.5f" % (1e6 * pg_rises[0]))
    print("pg_rises = %d" % len(pg_rises))
    print("settle_us = %.4f" % (1e6 * settle))
    print("settle_after_pg_us = %.4f" % (1e6 * (settle - pg_rises[0])))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print("ldostart: %s" % error, file=sys.stderr)
        sys.exit(1)
