# -----------------------------------------------------------------------------
# sfdr80.py    80 MS/s command bench: block benches, record and model
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from holdwell import fitting, model, post, spread
from holdwell.record import RecordError, read_record
from holdwell.sampling import COLUMNS, SamplingError
from holdwell.spectrum import SpectrumError, analyse
from holdwell.tone import (BLOCKS, FIXTURE, INCLUDE, RAMP, RECORD, ROOT, SPREAD,  # noqa: F401
                           SPREAD_LEVEL, BenchError, deck_parameters, ramp_triangle,
                           record_tone)

TOP_CELL   = "circuits/holdwell.spice"
STATIC     = "benches/model_static.sp"
TRACKING   = "benches/model_track.sp"
NOISE      = "benches/noise.sp"
SPREAD_AT  = "tt"
SEEDS      = 200
SEED       = 2026
SAMPLES    = 128
CYCLES     = 31
NOISE_SEED = 80
LEVEL_GAP  = 0.01       # V, staircase samples closer than this share a level
KIT_OSDI   = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LEVEL_RUNS = {"spread_plus": 1, "spread_minus": -1}     # run and polarity of the level deck
LEVEL_RECORD = "spread_level.txt"                       # record name in the level deck
RAMP_RECORD  = "ramp.txt"                               # record name in the ramp deck


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def compose(deck, header, netlist, root=ROOT):
    """The deck with signoff's header and cells in place of the block files."""
    lines = (root / deck).read_text().splitlines()
    out = [lines[0], f".include {header}"]
    out += _expand(lines[1:], netlist, root)
    return "\n".join(out) + "\n"


def _expand(lines, netlist, root):
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line.replace("$ROOT", str(root)))
        elif match.group(1) == BLOCKS:
            out += [f".include {netlist}", f".include {root / TOP_CELL}"]
        else:
            out += _expand((root / match.group(1)).read_text().splitlines(), netlist, root)
    return out


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

def start(name, text, directory):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = open(directory / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory,
                               stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


CPU_SECONDS = {}     # user plus system time of each finished simulation


def finish(job, directory, wanted=()):
    name, process, log = job
    # wait4 rather than wait, to keep the simulation's own CPU time
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    log.close()
    text = (directory / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)
              or "timestep too small" in line]
    if code != 0 or errors:
        first = errors[0] if errors else f"exit status {code}"
        raise BenchError(f"{name}: simulation failed ({first.strip()})")
    for output in wanted:
        if not (directory / output).is_file():
            raise BenchError(f"{name}: simulation left no {output}")
    return text


# -----------------------------------------------------------------------------
# Source of the fixture
# -----------------------------------------------------------------------------

def source_resistance(root=ROOT):
    for line in (root / FIXTURE).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "rsigp":
            return float(fields[3])
    raise BenchError(f"{FIXTURE}: no source resistor rsigp")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

@dataclass
class Environment:
    header:    Path
    netlist:   Path
    directory: Path
    corner:    str
    vdd:       float


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return Environment(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]))


def transistor_figures(env, log):
    args = post.build_parser().parse_args(
        ["spectrum", "--samples", str(SAMPLES), "--cycles", str(CYCLES),
         "--record", str(env.directory / post.RECORD_NAME), "--vdd", str(env.vdd)])
    figures = post.measure(args)
    match = re.search(r"^power_mw = (\S+)$", log, re.MULTILINE)
    if not match:
        raise BenchError("sfdr80: no power_mw line in the record's log")
    figures["power_mw"] = float(match.group(1))
    return figures


def common_mode(root=ROOT):
    """Input common mode of the row benches, from the fixture."""
    values = deck_parameters(FIXTURE, root=root)
    if "common" not in values:
        raise BenchError(f"{FIXTURE}: no numeric .param common")
    return values["common"]


def fit(env, tracking_log, noise_log):
    common = common_mode()
    record = read_record(env.directory / "staircase.txt", fitting.STAIRCASE_COLUMNS)
    stairs = fitting.staircase_samples(record, env.vdd)
    tracking, load, resistance = fitting.fit_tracking(tracking_log, source_resistance())
    noise = fitting.fit_noise(noise_log)
    parameters = fitting.parameters_from(stairs, tracking, noise, common=common, corner=env.corner)
    ramp = read_record(env.directory / RAMP_RECORD, COLUMNS)
    aperture, ramp_residual = fitting.fit_aperture(ramp, parameters, ramp_triangle(), env.vdd)
    parameters = fitting.with_aperture(parameters, aperture)
    model.write_parameters(parameters, env.directory / "model_parameters.json",
                           f"generated by holdwell/sfdr80.py at {env.corner}")
    _, residual = fitting.fit_paths(stairs)
    details = {
        "model_hold_residual_mv": 1e3 * max(residual.values()),
        "model_ramp_residual_mv": 1e3 * ramp_residual,
        "model_load_pf":          1e12 * float(np.interp(common, tracking.levels, load)),
        "model_ron_mid_ohm":      float(np.interp(common, tracking.levels, resistance)),
    }
    # the paths share the terms
    details["model_aperture_ps"] = 1e12 * aperture["A"]["aperture0"]
    details["model_aperture_slope_ps_per_v"] = 1e12 * aperture["A"]["aperture1"]
    details["model_aperture_curve_ps_per_v2"] = 1e12 * aperture["A"]["aperture2"]
    refits = leave_one_out(stairs, tracking, noise, env.corner, aperture)
    return parameters, details, refits


# -----------------------------------------------------------------------------
# Leave-one-out refits of the staircase
# -----------------------------------------------------------------------------

def staircase_levels(stairs):
    """Input levels of the staircase samples, lowest first."""
    values = np.sort(stairs.level)
    groups = np.split(values, np.flatnonzero(np.diff(values) > LEVEL_GAP) + 1)
    return [float(np.mean(group)) for group in groups if len(group)]


def refit_without(stairs, level, tracking, noise, corner, aperture):
    """Parameters fitted with every sample of one staircase level left out,
    with the sampling instant of the full fit."""
    out = np.abs(stairs.level - level) < LEVEL_GAP
    # fit_paths pairs each sample with the one before it, so the samples of the
    # level stay in place for the path fit and only lose their clean mark. The
    # buffer fit takes no pairs, so they are dropped from it.
    marked = replace(stairs, clean=stairs.clean & ~out)
    kept = fitting.Staircase(**{field.name: getattr(stairs, field.name)[~out]
                                for field in fields(stairs)})
    try:
        parameters = fitting.parameters_from(marked, tracking, noise, common=common_mode(),
                                             corner=corner)
        buffer, _ = fitting.fit_buffer(kept)
    except model.ModelError as error:
        raise model.ModelError(f"refit without the {level:+.3f} V level: {error}") from None
    return fitting.with_aperture(replace(parameters, buffer=buffer), aperture)


def leave_one_out(stairs, tracking, noise, corner, aperture):
    return [refit_without(stairs, level, tracking, noise, corner, aperture)
            for level in staircase_levels(stairs)]


def sfdr_spread(parameters, refits, tone):
    """Largest minus smallest model SFDR of the full fit and its refits."""
    # The full fit is one of the values, so the spread is never below its
    # distance to any refit.
    values = [model_spectrum(fitted, tone).sfdr_db for fitted in (parameters, *refits)]
    return max(values) - min(values)


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------

def model_spectrum(parameters, tone):
    return analyse(model.run(parameters, tone, SAMPLES, seed=NOISE_SEED), CYCLES)


def model_figures(parameters, tone, transistor):
    spectrum = model_spectrum(parameters, tone)
    return {
        "model_sfdr_db":       spectrum.sfdr_db,
        "model_sndr_db":       spectrum.sndr_db,
        "model_hd2_dbc":       spectrum.hd2_dbc,
        "model_hd3_dbc":       spectrum.hd3_dbc,
        "model_image_dbc":     spectrum.image_dbc,
        "model_half_rate_dbc": spectrum.half_rate_dbc,
        "model_error_db":      abs(spectrum.sfdr_db - transistor["sfdr_db"]),
        "model_offset_a_mv":   1e3 * model.dc_output(parameters, "A"),
        "model_offset_b_mv":   1e3 * model.dc_output(parameters, "B"),
        "model_gain_a":        parameters.a.gain,
        "model_gain_b":        parameters.b.gain,
        "model_k_a":           parameters.a.k,
        "model_k_b":           parameters.b.k,
        "model_skew_ps":       1e12 * (parameters.a.delay - parameters.b.delay),
        "model_noise_uv":      1e6 * parameters.noise,
    }


def spread_deck(env, run="spread"):
    """The zero-input spread deck, or the level deck of one of LEVEL_RUNS."""
    text = env.netlist.read_text()
    if run == "spread":
        shifted = env.directory / "cells_spread.spice"
        shifted.write_text(spread.shifted_netlist(text))
        deck = compose(SPREAD, env.header, shifted)
        title, rest = deck.split("\n", 1)
        return f"{title}\n{spread.slot_parameters(env.vdd, spread.read_bench())}{rest}"

    drivers = spread.driver_sizes(text)
    shifted = env.directory / "cells_spread_level.spice"
    shifted.write_text(spread.shifted_netlist(text, spread.LEVEL_KINDS, drivers))
    deck, count = re.subn(rf"^wrdata {re.escape(LEVEL_RECORD)} ", f"wrdata {run}.txt ",
                          compose(SPREAD_LEVEL, env.header, shifted), flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{SPREAD_LEVEL}: the record {LEVEL_RECORD} is not written exactly once")
    slots = spread.slot_parameters(env.vdd, spread.read_level_bench(),
                                   spread.LEVEL_KINDS + drivers, spread.LEVEL_SLOTS)
    title, rest = deck.split("\n", 1)
    return f"{title}\n.param polarity = {LEVEL_RUNS[run]}\n{slots}{rest}"


def spread_figures(env, parameters, tone):
    record = read_record(env.directory / "spread.txt", spread.SPREAD_COLUMNS)
    spreads = spread.spreads(record, env.vdd, spread.read_bench(), parameters)
    plus, minus = (read_record(env.directory / f"{run}.txt", spread.LEVEL_COLUMNS)
                   for run in sorted(LEVEL_RUNS, key=LEVEL_RUNS.get, reverse=True))
    shares = spread.level_shares(plus, minus, env.vdd, spread.read_level_bench(), parameters)
    total = spread.measured(spreads, shares)
    drawn = spread.seeds(parameters, tone, total, SEEDS, SAMPLES, CYCLES, SEED)
    figures = {
        "model_sndr_worst_db":      drawn["sndr_worst_db"],
        "model_image_3sigma_dbc":   drawn["image_3sigma_dbc"],
        "model_offset_mean_mv":     drawn["offset_mean_mv"],
        "model_offset_sigma_mv":    drawn["offset_sigma_mv"],
        "model_path_offset_sigma_mv": 1e3 * total.offset,
        "model_path_delay_sigma_ps":  1e12 * total.delay,
        "model_path_gain_sigma":      total.gain,
        "model_spread_resolution_uv": 1e6 * total.resolution,
        "model_gain_difference_sigma_pct": 100.0 * math.sqrt(2.0) * total.gain,
        "model_cut_skew_sigma_ps":         1e12 * math.sqrt(2.0) * total.delay,
        "model_path_delay_hand_sigma_ps":  1e12 * spreads.delay,
        "model_gain_resolution_ppm":       1e6 * shares.gain_resolution,
        "model_delay_resolution_ps":       1e12 * shares.delay_resolution,
    }
    for name, value in spreads.offsets.items():
        figures[f"model_sigma_{name}_uv"] = 1e6 * value
    # hand formula of the edge stages, for comparison
    for name, value in spreads.delays.items():
        figures[f"model_sigma_{name}_ps"] = 1e12 * value
    for name, value in total.gains.items():
        figures[f"model_gain_{name}_ppm"] = 1e6 * value
    for name, value in total.delays.items():
        figures[f"model_delay_{name}_ps"] = 1e12 * value
    return figures


def run_bench(env):
    env.directory.mkdir(parents=True, exist_ok=True)
    (env.directory / ".spiceinit").write_text(spiceinit())
    blocks = [("static", compose(STATIC, env.header, env.netlist), ["staircase.txt"]),
              ("ramp", compose(RAMP, env.header, env.netlist), [RAMP_RECORD]),
              ("tracking", compose(TRACKING, env.header, env.netlist), []),
              ("noise", compose(NOISE, env.header, env.netlist), [])]
    mismatch = env.corner == SPREAD_AT
    if mismatch:
        blocks[1:1] = [(run, spread_deck(env, run), [f"{run}.txt"])
                       for run in ("spread", *LEVEL_RUNS)]

    # the record runs beside the block benches
    record = start("record", compose(RECORD, env.header, env.netlist), env.directory)
    try:
        logs = {name: finish(start(name, deck, env.directory), env.directory, wanted)
                for name, deck, wanted in blocks}
    except BaseException:
        record[1].kill()
        record[1].wait()
        record[2].close()
        raise
    record_log = finish(record, env.directory, [post.RECORD_NAME])

    python_start = time.process_time()
    transistor = transistor_figures(env, record_log)
    parameters, details, refits = fit(env, logs["tracking"], logs["noise"])
    tone = record_tone()
    figures = dict(transistor)
    figures.update(model_figures(parameters, tone, transistor))
    figures["model_sfdr_spread_db"] = sfdr_spread(parameters, refits, tone)
    figures.update(details)
    if mismatch:
        figures.update(spread_figures(env, parameters, tone))

    for name, seconds in CPU_SECONDS.items():
        figures[f"{name}_cpu_min"] = seconds / 60.0
    blocks_seconds = sum(seconds for name, seconds in CPU_SECONDS.items() if name != "record")
    figures["model_cpu_min"] = (blocks_seconds + time.process_time() - python_start) / 60.0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdwell.sfdr80",
                                     description="80 MS/s record and model, run by signoff.")
    parser.parse_args(argv)
    try:
        figures = run_bench(environment())
    except (BenchError, model.ModelError, RecordError, SamplingError, SpectrumError,
            OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"error: figures are not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(post.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
