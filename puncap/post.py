# Testbench figures from ngspice raw files

import argparse
import math
import os
import sys

import numpy as np

from puncap import contrib, loop, noise, response, supply, tone
from puncap.rawfile import read_plot

NOISE_PLOT = "Noise Spectral Density Curves"
AC_PLOT = "AC Analysis"
TRANSIENT_PLOT = "Transient Analysis"


def raw_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def noise_figures(options):
    plot = read_plot(raw_path(options.raw), NOISE_PLOT)
    frequency = plot["frequency"]
    density = plot["inoise_spectrum"]
    f_lo, f_hi = options.band
    return {
        "noise_1mhz": noise.density_at(frequency, density, options.at) * 1e9,
        "noise_band": noise.band_noise(frequency, density, f_lo, f_hi) * 1e6,
    }


def ac_figures(options):
    plot = read_plot(raw_path(options.raw), AC_PLOT)
    frequency = plot["frequency"].real
    transfer = plot[options.out]
    if options.ref is not None:
        reference = plot[options.ref]
        if (reference == 0).any():
            raise ValueError(f"{plot.path}: reference vector '{options.ref}' is zero at some frequency")
        transfer = transfer / reference
    f_lo, f_hi = options.band
    band_min, band_max = response.gain_range_db(frequency, transfer, f_lo, f_hi)
    return {
        "gain_db": response.gain_db(frequency, transfer, options.at),
        "flatness_db": response.flatness_db(frequency, transfer, f_lo, f_hi),
        "hp_corner_khz": response.highpass_corner(frequency, transfer, options.at) / 1e3,
        "gain_min_db": band_min,
        "gain_max_db": band_max,
    }


def tone_figures(options):
    plot = read_plot(raw_path(options.raw), TRANSIENT_PLOT)
    time = plot["time"]
    out = plot[options.out]
    t0, t1 = options.window
    figures = {}
    if options.ref is not None:
        figures["gain_db"] = tone.gain_db(time, out, plot[options.ref], options.f0, t0, t1)
    figures["hd2_dbc"] = tone.hd2_dbc(time, out, options.f0, t0, t1)
    figures["hd3_dbc"] = tone.hd3_dbc(time, out, options.f0, t0, t1)
    return figures


def psrr_figures(options):
    supply_run = read_plot(raw_path(options.supply_raw), AC_PLOT)
    emf_run = read_plot(raw_path(options.emf_raw), AC_PLOT)
    frequency = supply_run["frequency"].real
    if not np.array_equal(frequency, emf_run["frequency"].real):
        raise ValueError("the supply and EMF runs have different frequency points")
    supply_source = supply_run[options.supply]
    emf_source = emf_run[options.emf]
    if (supply_source == 0).any() or (emf_source == 0).any():
        raise ValueError("a source vector is zero at some frequency")
    supply_transfer = supply_run[options.out] / supply_source
    emf_transfer = emf_run[options.out] / emf_source
    f_lo, f_hi = options.band
    return supply.rejection_figures(frequency, supply_transfer, emf_transfer, options.at, f_lo, f_hi)


def loop_figures(options):
    forward_run = read_plot(raw_path(options.voltage_raw), AC_PLOT)
    current_run = read_plot(raw_path(options.current_raw), AC_PLOT)
    frequency = forward_run["frequency"].real
    if not np.array_equal(frequency, current_run["frequency"].real):
        raise ValueError("the two injection runs have different frequency points")
    gain = loop.loop_gain(forward_run[options.forward], forward_run[options.ret], current_run[options.current])
    crossing, margin = loop.margins(frequency, gain)
    return {"pm_deg": margin, "ugf_mhz": crossing / 1e6}


def contrib_figures(options):
    figures = {}
    for path, label in zip(options.raw, options.labels):
        plot = read_plot(raw_path(path), NOISE_PLOT)
        if len(plot["frequency"]) != 1:
            raise ValueError(f"{plot.path}: one frequency point is expected, found {len(plot['frequency'])}")
        vectors = {name: float(plot[name][0].real) for name in plot.vectors if name != "frequency"}
        for group, density in sorted(contrib.grouped_at_input(vectors).items()):
            figures[f"{group}_{label}_nv"] = density * 1e9
    return figures


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m puncap.post",
                                     description="Print testbench figures from ngspice ASCII raw files "
                                                 "found in $SIGNOFF_DIR (default: the current folder).")
    kinds = parser.add_subparsers(dest="kind", required=True)

    # noise
    parser_noise = kinds.add_parser("noise", help="input-referred noise at a frequency and over a band")
    parser_noise.add_argument("--raw", required=True, help="raw file holding plot noise1")
    parser_noise.add_argument("--at", type=float, required=True, metavar="HZ")
    parser_noise.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LO", "F_HI"))
    parser_noise.set_defaults(compute=noise_figures)

    # ac
    parser_ac = kinds.add_parser("ac", help="gain, flatness and high-pass corner")
    parser_ac.add_argument("--raw", required=True, help="raw file holding an AC plot")
    parser_ac.add_argument("--out", required=True, metavar="VECTOR")
    parser_ac.add_argument("--ref", metavar="VECTOR", help="divide by this vector (default: none)")
    parser_ac.add_argument("--at", type=float, required=True, metavar="HZ")
    parser_ac.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LO", "F_HI"))
    parser_ac.set_defaults(compute=ac_figures)

    # tone
    parser_tone = kinds.add_parser("tone", help="tone gain, second and third harmonic")
    parser_tone.add_argument("--raw", required=True, help="raw file holding a transient plot")
    parser_tone.add_argument("--out", required=True, metavar="VECTOR")
    parser_tone.add_argument("--ref", metavar="VECTOR", help="EMF vector, needed for gain_db")
    parser_tone.add_argument("--f0", type=float, required=True, metavar="HZ")
    parser_tone.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    parser_tone.set_defaults(compute=tone_figures)

    # supply rejection
    parser_psrr = kinds.add_parser("psrr", help="supply-to-output gain, and the same referred to the EMF")
    parser_psrr.add_argument("--supply-raw", required=True, help="AC plot of the run driven from the supply")
    parser_psrr.add_argument("--emf-raw", required=True, help="AC plot of the run driven from the EMF")
    parser_psrr.add_argument("--out", required=True, metavar="VECTOR")
    parser_psrr.add_argument("--supply", required=True, metavar="VECTOR", help="supply vector, run 1")
    parser_psrr.add_argument("--emf", required=True, metavar="VECTOR", help="EMF vector, run 2")
    parser_psrr.add_argument("--at", type=float, nargs="+", required=True, metavar="HZ")
    parser_psrr.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LO", "F_HI"))
    parser_psrr.set_defaults(compute=psrr_figures)

    # loop
    parser_loop = kinds.add_parser("loop", help="phase margin and unity-gain frequency by double injection")
    parser_loop.add_argument("--voltage-raw", required=True, help="AC plot of the voltage injection run")
    parser_loop.add_argument("--current-raw", required=True, help="AC plot of the current injection run")
    parser_loop.add_argument("--forward", required=True, metavar="VECTOR", help="forward node voltage, run 1")
    parser_loop.add_argument("--return", dest="ret", required=True, metavar="VECTOR",
                             help="return node voltage, run 1")
    parser_loop.add_argument("--current", required=True, metavar="VECTOR",
                             help="current into the forward network, run 2")
    parser_loop.set_defaults(compute=loop_figures)

    # contributions
    parser_contrib = kinds.add_parser("contrib", help="noise of each block referred to the input")
    parser_contrib.add_argument("--raw", required=True, nargs="+", help="one-point noise plots with ptspersum")
    parser_contrib.add_argument("--labels", required=True, nargs="+", help="a label for each raw file")
    parser_contrib.set_defaults(compute=contrib_figures)

    options = parser.parse_args(arguments)
    if options.kind == "contrib" and len(options.raw) != len(options.labels):
        parser.error("give one label for each raw file")
    return options


def main(arguments=None):
    options = parse_arguments(arguments)

    # Compute every figure before printing any, so a failure prints none.
    try:
        figures = options.compute(options)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} came out as {value}")
    except (ValueError, OSError) as error:
        print(f"puncap.post {options.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
