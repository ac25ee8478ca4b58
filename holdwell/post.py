# -----------------------------------------------------------------------------
# post.py    Figures of a held-output record, command line
# -----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from holdwell.command import Parser, UsageError, run_reader
from holdwell.record import read_record
from holdwell.sampling import COLUMNS, held_samples
from holdwell.spectrum import (SpectrumError, analyse, check_plan, check_tone,
                               path_figures, path_offset, power_spectrum,
                               sine_fit)
from holdwell.tone import RESET_SAMPLES

RECORD_NAME   = "held.txt"
MODES         = ("function", "spectrum", "offset")


def build_parser():
    parser = Parser(prog="python3 -m holdwell.post",
                    description="Measure a held-output record of holdwell-pair.")
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--record", type=Path,
                        help=f"record file (default: $SIGNOFF_DIR/{RECORD_NAME})")
    parser.add_argument("--samples", type=int, required=True,
                        help="held samples kept after the reset samples")
    parser.add_argument("--cycles", type=int,
                        help="tone cycles in the kept samples")
    parser.add_argument("--vdd", type=float,
                        help="logic high (V), default: max of v(clk)")
    parser.add_argument("--plot", type=Path, help="spectrum PNG to write")
    parser.add_argument("--title", help="title of the spectrum PNG")
    return parser


def record_path(args):
    if args.record is not None:
        return args.record
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise UsageError("no --record given and SIGNOFF_DIR is not set")
    return Path(directory) / RECORD_NAME


# -----------------------------------------------------------------------------
# Modes
# -----------------------------------------------------------------------------

def tone_of(held, args):
    if args.cycles is None:
        raise UsageError(f"{args.mode} needs --cycles")
    check_plan(len(held), args.cycles)
    return args.cycles * held.rate / len(held)


def function_figures(held, args):
    frequency = tone_of(held, args)
    check_tone(power_spectrum(held.end), args.cycles)
    fit = sine_fit(held.times - held.times[0], held.end, frequency)
    residual = float(np.max(np.abs(fit.residual))) * 1e3
    droop = float(np.max(np.abs(held.late - held.end))) * 1e3
    return {
        "held_error_mv":   max(residual, droop),
        "fit_residual_mv": residual,
        "hold_droop_mv":   droop,
        "amplitude_mv":    fit.amplitude * 1e3,
    }


def spectrum_figures(held, args):
    frequency = tone_of(held, args)
    spectrum = analyse(held.end, args.cycles)
    paths = path_figures(held.times, held.end, held.labels, frequency)
    fit = sine_fit(held.times - held.times[0], held.end, frequency)
    figures = {
        "sfdr_db":       spectrum.sfdr_db,
        "sfdr_bin":      spectrum.sfdr_bin,
        "sndr_db":       spectrum.sndr_db,
        "hd2_dbc":       spectrum.hd2_dbc,
        "hd3_dbc":       spectrum.hd3_dbc,
        "image_dbc":     spectrum.image_dbc,
        "half_rate_dbc": spectrum.half_rate_dbc,
        "gain_a":        paths.gain_a,
        "gain_b":        paths.gain_b,
        "offset_a_mv":   paths.offset_a_mv,
        "offset_b_mv":   paths.offset_b_mv,
        "skew_ps":       paths.skew_ps,
        "amplitude_mv":  fit.amplitude * 1e3,
    }
    return figures, spectrum


def offset_figures(held, args):
    if len(held) % 2:
        raise UsageError(f"offset needs an even number of samples, got {len(held)}")
    return {"path_offset_mv": path_offset(held.end, held.labels) * 1e3}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def measure(args):
    if args.samples < 2:
        raise UsageError(f"--samples must be at least 2, got {args.samples}")
    if args.plot is not None and args.mode == "offset":
        raise UsageError("--plot needs a tone, offset mode has none")

    record = read_record(record_path(args), COLUMNS)
    held = held_samples(record, args.samples + RESET_SAMPLES, vdd=args.vdd)
    held = held.drop(RESET_SAMPLES)

    spectrum = None
    if args.mode == "function":
        figures = function_figures(held, args)
    elif args.mode == "spectrum":
        figures, spectrum = spectrum_figures(held, args)
    else:
        figures = offset_figures(held, args)

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SpectrumError(f"figures are not finite: {', '.join(bad)}")

    if args.plot is not None:
        from holdwell.plot import plot_spectrum
        plot_spectrum(spectrum or analyse(held.end, args.cycles), held.rate, args.plot,
                      args.title)
    return figures


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {value:.6f}"


def main(argv=None):
    return run_reader(build_parser, measure, format_figure, argv)


if __name__ == "__main__":
    sys.exit(main())
