import argparse
import sys
from pathlib import Path

import numpy as np

from filpass import allpass, frontend, slicer, spice, summer
from model import corner as corners

SLICER_NOISE_MV = 1.0
LIMIT_BAND, LIMIT_CODE = 4, 12  # allpass compression taken mid-range


def measure(folder, header, netlist=None, term_code=frontend.TERM_NOMINAL):
    """The block runs that the model needs at one corner, merged into one dict of figures and arrays.

    The pads and front end are terminated at term_code, the code that calibration found at this corner."""
    folder = Path(folder)
    figures = {"term_code": term_code}
    figures.update(frontend.measure_frontend(folder / "frontend", header, netlist, term_code))
    figures.update(frontend.measure_chain(folder / "chain", header, netlist, term_code))
    figures.update(allpass.measure_bands(folder / "allpass", header, netlist,
                                         figures["summer_load_ohm"], figures["summer_load_ff"]))
    figures.update(allpass.measure_linearity(folder / "linearity", header, netlist, band=LIMIT_BAND, code=LIMIT_CODE,
                                             load_ohm=figures["summer_load_ohm"], load_ff=figures["summer_load_ff"]))
    figures.update(summer.measure_summer(folder / "summer", header, netlist))
    figures.update(slicer.measure_slicer(folder / "slicer", header, netlist))
    figures["summer_gain"] = figures["summer_ac_gain"]
    figures["summer_cin_ff"] = figures["summer_load_ff"] / 2
    return figures


def assemble(name, figures, run=""):
    """The CornerModel of one corner from the figures and arrays of measure()."""
    chain = figures["chain"]
    responses = figures["responses"]
    grid = None
    table = {}
    for key, (f, h) in responses.items():
        if grid is None:
            grid = f
        elif f.shape != grid.shape or not np.allclose(f, grid, rtol=1e-9):
            raise corners.CornerError(f"allpass response {key} is on its own frequency grid")
        table[key] = h
    where = f" ({run})" if run else ""
    sources = {
        "frontend": f"benches/decks/frontend_ac.sp{where}: channel, pads, termination code {figures['term_code']}, allpass band 4 "
                    "code 16, both summers",
        "allpass": f"benches/decks/allpass_bands_ac.sp{where}: every band and code, loaded by "
                   f"{figures['summer_load_ohm']:.1f} ohm and {figures['summer_load_ff']:.1f} fF per side",
        "summer": f"benches/decks/frontend_ac.sp{where}: single pole fitted up to 3 GHz; limit from a tanh fit "
                  "to summer_sweep.sp",
        "taps_dlev_offset": f"benches/decks/summer_tb.sp{where}: operating point, slicer loads",
        "error_threshold": f"benches/decks/strongarm_tb.sp{where}: error-slicer threshold at two dLev codes, real summer "
                           "as the source",
        "allpass_limit": f"benches/decks/allpass_tran.sp{where}: tanh fitted to the compression of a 400 mV sine "
                         f"at 100 MHz, band {LIMIT_BAND} code {LIMIT_CODE}, summer load",
        "clock_delay": f"benches/decks/clock_delay.sp{where}: data step swept across the clock edge",
        "slicer_offset": f"benches/decks/strongarm_tb.sp{where}: threshold bisection",
        "noise": f"benches/decks/frontend_ac.sp{where}: .noise at the summer output, 1 MHz to 20 GHz",
        "slicer_noise": f"assumed {SLICER_NOISE_MV} mV rms, not simulated",
        "termination": f"benches/decks/termination_tb.sp{where}: mean of both sides per code",
    }
    return corners.CornerModel(
        name=name, ui=625e-12, clock_delay_ps=figures["clock_delay_ps"],
        freq_fe=chain["frequency"], frontend=chain["frontend"], freq_ap=grid, allpass=table,
        summer_gain=figures["summer_ac_gain"], summer_tau_ps=figures["summer_ac_tau_ps"],
        summer_limit_mv=figures["summer_limit_mv"], ap_limit_mv=figures["ap_limit_mv"],
        tap_lsb_mv=[figures["tap1_lsb_mv"], figures["tap2_lsb_mv"], figures["tap3_lsb_mv"]],
        dlev_lsb_mv=figures["error_lsb_mv"], dlev_zero_mv=figures["error_zero_mv"],
        offset_lsb_mv=figures["ofs_lsb_mv"], slicer_offset_mv=-figures["slicer_offset_mv"],
        noise_mv=figures["chain_noise_mv"], slicer_noise_mv=SLICER_NOISE_MV, term_ohm=figures["term_table"],
        ap_offset_mv=0.0,
        data_delay_ps=figures.get("data_delay_ps", 0.0), sources=sources)


def reuse_log(deck, folder, timeout=None):
    """The output of an earlier run of deck, from its log; a deck without a log fails."""
    log = Path(folder) / (Path(deck).stem + ".log")
    if not log.is_file():
        raise spice.SimulationError(f"{log}: no earlier run to reuse")
    return log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the model's block decks at one corner and write its JSON")
    parser.add_argument("--header", required=True, help="corner header, as signoff writes it")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--netlist", help="leaf netlist in place of circuits/")
    parser.add_argument("--name", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--reuse", action="store_true",
                        help="read each deck's output from its log in --dir instead of running ngspice again")
    args = parser.parse_args(argv)
    if args.reuse:
        spice.run = reuse_log
    figures = measure(Path(args.dir).resolve(), args.header, args.netlist)
    figures["data_delay_ps"] = figures["ap_delay_ps"] + np.log(2) * figures["summer_tau_ps"]
    run = f"{args.name} run in {args.dir}"
    model = assemble(args.name, figures, run)
    reuse = " --reuse" if args.reuse else ""
    corners.save(model, args.out,
                 generator=f"written by python -m model.build --header {args.header} --dir {args.dir} "
                           f"--name {args.name}{reuse}, do not edit")
    for key in ("clock_delay_ps", "summer_gain", "summer_tau_ps", "summer_limit_mv", "chain_noise_mv",
                "ap_flatness_db", "ap_gain_db"):
        value = figures.get(key)
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
