#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  make_cases.py   Generates the wrdata tables in this folder
# ------------------------------------------------------------------------------
# Every *.txt file beside this script is written by it. The good table comes
# from ngspice itself, and the faulty ones are cut or damaged copies of it.
# Run from anywhere with ngspice on the PATH: python3 tests/cases/make_cases.py

import pathlib
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent

# Two sources at 2.4 GHz with Q lagging I by 90 degrees, 6 periods long.
DECK = """\
* wrdata table of quadrature sources for the waveform extractor tests
vip out_ip 0 sin(0.9 0.3 2.4e9 0 0 90)
vqp out_qp 0 sin(0.9 0.3 2.4e9 0 0 0)
rip out_ip 0 1k
rqp out_qp 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2.5n
wrdata {output} v(out_ip) v(out_qp)
.endc
.end
"""


def simulate():
    """Run the deck and return the lines of its wrdata table."""
    if shutil.which("ngspice") is None:
        sys.exit("make_cases.py: ngspice not found on the PATH")
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "iq.cir"
        table = pathlib.Path(folder) / "iq.txt"
        deck.write_text(DECK.format(output=table))
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
        return table.read_text().splitlines()


def write(name, lines):
    """Write one case file."""
    (HERE / name).write_text("".join(line + "\n" for line in lines))


def main():
    lines = simulate()
    header, rows = lines[0], lines[1:]
    short = rows[:20]

    # good table
    write("iq_2g4.txt", lines)

    # simulation stopped at about 1.2 ns of 2.5 ns
    write("iq_2g4_truncated.txt", [header] + rows[: len(rows) // 2])

    # empty file and header alone
    write("empty.txt", [])
    write("header_only.txt", [header])

    # table written without wr_vecnames
    write("no_header.txt", short)

    # corrupted time field (letter O for zero)
    garbled = list(short)
    garbled[10] = garbled[10].replace("00", "O0", 1)
    write("garbled.txt", [header] + garbled)

    # row cut short by a partial write
    cut = list(short)
    cut[10] = cut[10].rsplit(None, 1)[0]
    write("short_row.txt", [header] + cut)

    # time going backwards
    swapped = list(short)
    swapped[10], swapped[11] = swapped[11], swapped[10]
    write("backwards_time.txt", [header] + swapped)


if __name__ == "__main__":
    main()
