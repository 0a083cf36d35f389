# ----------------------------------------------------------------------
# measure/thd.py  Total harmonic distortion of the section's output
# ----------------------------------------------------------------------

import argparse
import re
import sys

import numpy as np

from sercaplayout.measure import response, spiceout
from sercaplayout.measure.spiceout import MeasureError

RECORD_FILE = "thd.txt"
BIN         = 15
RECORD      = 256
HARMONICS   = tuple(range(2, 11))
FOURIER     = re.compile(r"^\s*Fourier analysis for (\S+):")
FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def folded_bin(harmonic, tone_bin, record):
    """Bin of a record of the given length on which harmonic h of the tone falls."""
    folded = (harmonic * tone_bin) % record
    return record - folded if folded > record // 2 else folded


def harmonic_bins(tone_bin, record, harmonics=HARMONICS):
    """{harmonic: bin}; every harmonic must fall on a bin of its own, away from DC and the tone."""
    if not 0 < tone_bin < record / 2:
        raise MeasureError(f"the tone bin {tone_bin} must lie between 0 and {record // 2} exclusive")
    bins = {h: folded_bin(h, tone_bin, record) for h in harmonics}
    taken = [tone_bin, 0]
    for h, b in bins.items():
        if b in taken:
            raise MeasureError(f"harmonic {h} of bin {tone_bin} folds onto bin {b}, which another line "
                               f"uses, in a {record}-sample record")
        taken.append(b)
    return bins


def thd_db(y, tone_bin=BIN, record=RECORD, harmonics=HARMONICS):
    """10 log10 of the harmonics' power over the tone's, from the DFT of y[n]."""
    y = np.asarray(y, dtype=float)
    if y.shape != (record,):
        raise MeasureError(f"a record of {y.size} samples, expected {record}")
    if not np.all(np.isfinite(y)):
        raise MeasureError("a sample is NaN or infinite")
    spectrum = np.abs(np.fft.fft(y - np.mean(y)))
    tone = spectrum[tone_bin]
    if not tone > 0 or tone < 0.5 * np.max(spectrum[1:record // 2 + 1]):
        raise MeasureError(f"no tone at bin {tone_bin}: the largest line is elsewhere")
    power = sum(spectrum[b] ** 2 for b in harmonic_bins(tone_bin, record, harmonics).values())
    if not power > 0:
        raise MeasureError("no harmonic power at all: the record is not a simulated output")
    return 10.0 * np.log10(power / tone ** 2)


# The deck runs fourier on the 256 samples with the record's frequency
# (fs/256) as fundamental, so the tone is its line 15 and harmonic h its
# line 15 h.
def read_fourier(text, vector):
    """{line: magnitude} of ngspice's fourier table of one vector in a log."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if (found := FOURIER.match(line)) and found.group(1) == vector]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} fourier tables of {vector} in the log, expected 1")
    magnitudes = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            if magnitudes:
                break
            continue
        found = FOURIER_ROW.match(line)
        if not found:
            if magnitudes:
                raise MeasureError(f"fourier table of {vector}: unparsed line '{line.strip()}'")
            continue
        try:
            magnitudes[int(found.group(1))] = float(found.group(3))
        except ValueError:
            raise MeasureError(f"fourier table of {vector}: not a number in '{line.strip()}'") from None
    if not magnitudes:
        raise MeasureError(f"the fourier table of {vector} has no rows")
    return magnitudes


def thd_fourier_db(magnitudes, tone_line=BIN, harmonics=HARMONICS):
    """THD in dB from fourier lines tone_line * h of a fundamental at the record's frequency."""
    wanted = [tone_line] + [tone_line * h for h in harmonics]
    missing = [line for line in wanted if line not in magnitudes]
    if missing:
        raise MeasureError(f"the fourier table lacks lines {', '.join(str(line) for line in missing)}; "
                           "set nfreqs above the highest")
    tone = magnitudes[tone_line]
    if not tone > 0:
        raise MeasureError(f"fourier line {tone_line} of the tone is zero")
    power = sum(magnitudes[tone_line * h] ** 2 for h in harmonics)
    if not power > 0:
        raise MeasureError("no harmonic power in the fourier table")
    return 10.0 * np.log10(power / tone ** 2)


def measure(y, log_text, tone_bin=BIN, record=RECORD, harmonics=HARMONICS, vector="yd"):
    bins = harmonic_bins(tone_bin, record, harmonics)
    spectrum = np.abs(np.fft.fft(np.asarray(y, dtype=float)))
    figures = {"thd_db": thd_db(y, tone_bin, record, harmonics),
               "thd_fourier_db": thd_fourier_db(read_fourier(log_text, vector), tone_bin, harmonics),
               "tone_vpk": 2.0 * spectrum[tone_bin] / record}
    lines = [f"harmonics of bin {tone_bin} in a {record}-sample record, dB below the tone"]
    for h, b in bins.items():
        level = 20.0 * np.log10(max(spectrum[b], 1e-300) / spectrum[tone_bin])
        lines.append(f"  h{h:<2d} bin {b:3d} {level:8.2f}")
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sercaplayout.measure.thd",
                                     description=f"THD of y[n] from {RECORD_FILE}, and from the fourier table "
                                                 "of the same samples in run.log, in $SIGNOFF_DIR.")
    parser.add_argument("--record", help=f"wrdata file (default $SIGNOFF_DIR/{RECORD_FILE})")
    parser.add_argument("--log", help="run log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--first-period", type=int, default=31, help="first recorded period")
    parser.add_argument("--periods", type=int, default=RECORD, help="periods in the record")
    parser.add_argument("--bin", type=int, default=BIN, help="tone bin")
    args = parser.parse_args(argv)
    try:
        conditions = response.Conditions(first_period=args.first_period, record=args.periods, bins=(args.bin,))
        path = args.record or spiceout.run_folder() / RECORD_FILE
        _, y = response.read_samples(path, conditions)
        figures, lines = measure(y, spiceout.read_log(args.log), args.bin, args.periods)
    except MeasureError as error:
        print(f"error: thd: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + spiceout.figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
