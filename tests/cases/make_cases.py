"""Writes the small waveform files of tests/cases; run it from this folder."""

import math

STAMP = "# written by tests/cases/make_cases.py"
HEADER = " time              v(out)            i(vddr)           "


def rows():
    for index in range(40):
        t = index * 25e-12
        yield f" {t:.10e}  {0.6 + 0.5 * math.sin(2 * math.pi * 1e9 * t):.10e}  {-1e-4:.10e} "


def write(name, lines):
    with open(name, "w") as stream:
        stream.write("\n".join([STAMP, *lines]) + "\n")


def main():
    good = [HEADER, *rows()]
    write("wave_good.txt", good)
    write("wave_truncated.txt", good[:20] + [good[20].rsplit(None, 1)[0]])
    garbled = list(good)
    garbled[11] = " 2.5000000000e-10  nan-ish  -1.0e-04 "
    write("wave_garbled.txt", garbled)
    write("wave_no_header.txt", good[1:])
    write("wave_backwards.txt", good[:10] + [good[3]] + good[10:])


if __name__ == "__main__":
    main()
