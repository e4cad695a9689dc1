#!/usr/bin/env python3
"""The pumdq lane: one PRBS7 period written, and 128 bits read from data bit 0, through pads and channel, on transistors."""
import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lanedeck  # noqa: E402
import lanemeas  # noqa: E402
import ngrun  # noqa: E402
import status  # noqa: E402
from meas import wave  # noqa: E402

# Largest transient step, integration and looser Newton tolerances. Against a run with gear
# at a 1 ps step and ngspice's default tolerances (--reference), the write eye height must
# move by less than 2 mV, and the read strobe margin and each sampler's margins by less than
# 2 ps. At tt, trapezoidal integration at 4 ps moved them by 1.3 mV and 1.5 ps at most, for
# 64% fewer Newton iterations. Gear at 2 ps moved them as much for 44% fewer, and trap at
# 8 ps by 3.2 mV and 4.6 ps. At ss, trap at 4 ps stayed within 0.1 mV and 0.1 ps of gear
# at 2 ps.
MAX_STEP = 4e-12
METHOD = "trap"
TOLERANCES = "reltol=2e-3 abstol=1e-9 vntol=1e-5"

_idle_states = {}


def idle_state(codes, includes, folder):
    """.ic values for VPU and the VREF ladder, from one idle run a pair of ZQ and VREF codes.

    The lane starts from zero (uic) because the whole slice has no DC solution that ngspice
    finds, but the replica's reservoir and the ladder's filters would take about 400 ns to
    charge from zero, so they start from their idle state.
    """
    key = (codes["zq"], codes["vref"], tuple(map(str, includes)))
    if key not in _idle_states:
        folder = folder / f"idle_zq{codes['zq']}_vref{codes['vref']}"
        folder.mkdir(parents=True, exist_ok=True)
        ngrun.write_spiceinit(folder)
        (folder / "idle.sp").write_text(lanedeck.idle_deck(codes, includes))
        ngrun.run("idle.sp", folder)
        _idle_states[key] = lanedeck.idle_state(*lanemeas.last_rows(folder / "idle.txt"))
    return _idle_states[key]


def trained_codes(corner, header, netlist, folder):
    """Codes and bit-slip for byte 0 and the model's figures, from the logic trained on the model at this corner."""
    import model
    result = model.train(corner, header, netlist, folder)
    missing = [name for name in ("zq_code", "vref_code0", "strobe_code0", "bitslip0", "model_write_eye_mv",
                                 "model_read_strobe_margin_ps") if name not in result]
    if missing:
        raise ValueError(f"training at {corner} gave no {', '.join(missing)}")
    codes = {"zq": int(result["zq_code"]), "vref": int(result["vref_code0"]), "strobe": int(result["strobe_code0"]),
             "bitslip": int(result["bitslip0"])}
    return codes, {name: str(value) if isinstance(value, pathlib.PurePath) else value
                   for name, value in result.items()}


def training_status(trained):
    """Flag names of the trained STATUS word and the strobe_clipped figure. A failure flag or DONE
    clear fails, as it would have in training."""
    if "training_status" not in trained:
        raise ValueError("the trained figures hold no training_status")
    flags = status.names(trained["training_status"])
    # A codes.json written before STATUS was printed whole holds 0 here, and fails on DONE clear.
    failures, _ = status.split(flags, finished=True)
    if failures:
        raise ValueError(f"the trained codes carry {status.text(failures)}")
    return flags, status.clipped(flags)


def lane_run(codes, includes, folder, max_step, tolerances, method, log):
    folder.mkdir(parents=True, exist_ok=True)
    ngrun.write_spiceinit(folder)
    state = idle_state(codes, includes, folder)
    (folder / "lane.sp").write_text(lanedeck.deck(codes, includes, state, max_step, tolerances, method=method))
    log(f"lane: {folder / 'lane.sp'} at a maximum step of {max_step * 1e12:g} ps, method {method}, "
        f"tolerances {tolerances or 'as ngspice sets them'}")
    ngrun.run("lane.sp", folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--cwire", type=float, help="wire load on every local net (F), outside signoff only")
    parser.add_argument("--reference", action="store_true",
                        help="gear at a 1 ps step and ngspice's default tolerances, "
                             "to check MAX_STEP, METHOD and TOLERANCES")
    parser.add_argument("--max-step-ps", type=float, help="development only: another maximum step with TOLERANCES")
    parser.add_argument("--method", choices=sorted(lanedeck.METHODS),
                        help="development only: another integration method with TOLERANCES")
    parser.add_argument("--tolerances", help="development only: .options settings instead of TOLERANCES")
    parser.add_argument("--measure-only", action="store_true", help="measure the last run again")
    parser.add_argument("--fixed-codes", action="store_true",
                        help="development only: take --zq, --vref and --strobe instead of training")
    parser.add_argument("--zq", type=int)
    parser.add_argument("--vref", type=int)
    parser.add_argument("--strobe", type=int)
    parser.add_argument("--bitslip", type=int)
    parser.add_argument("--params", help="development only: model parameter file that gives sampler_aperture")
    parser.add_argument("--aperture-ps", type=float, help="development only: one aperture delay for all samplers")
    args = parser.parse_args()

    def log(text):
        print(text, file=sys.stderr, flush=True)

    if args.reference and (args.max_step_ps or args.method or args.tolerances):
        parser.error("--reference sets its own step and method")
    if args.fixed_codes and None in (args.zq, args.vref, args.strobe, args.bitslip):
        parser.error("--fixed-codes needs --zq, --vref, --strobe and --bitslip")
    if not args.fixed_codes and (args.params or args.aperture_ps is not None):
        parser.error("trained codes take the aperture delays from training's own parameter file")
    if os.environ.get("SIGNOFF_HEADER") and args.cwire is not None:
        parser.error("--cwire is for runs outside signoff, whose header sets the corner's cwire")
    folder, header, netlist = ngrun.bench_setup(args.run, ROOT / "build" / "lane" / args.corner, args.corner,
                                                params=None if args.cwire is None else {"cwire": args.cwire})
    values = ngrun.corner_values(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or values["vdd"])
    vddq = float(os.environ.get("SIGNOFF_VDDQ") or values["vddq"])
    includes = lanedeck.includes_for(header, netlist)

    # codes
    if args.measure_only:
        saved = json.loads((folder / "codes.json").read_text())
    else:
        if args.fixed_codes:
            codes = {"zq": args.zq, "vref": args.vref, "strobe": args.strobe, "bitslip": args.bitslip}
            model = {}
            log(f"codes: fixed on the command line (zq {args.zq}, vref {args.vref}, strobe {args.strobe}, "
                f"bit-slip {args.bitslip}), for development only; no comparison with the model")
        else:
            codes, model = trained_codes(args.corner, header, netlist, folder / "train")
            log(f"codes: trained on the model at {args.corner} (zq {codes['zq']}, vref {codes['vref']}, "
                f"strobe {codes['strobe']}, bit-slip {codes['bitslip']}, byte 0)")
        # strobe instants are placed as in the model, with each sampler's own aperture delay
        params = model.get("params") or args.params
        if args.aperture_ps is not None:
            apertures = [args.aperture_ps * 1e-12] * 4
        elif params:
            apertures = lanemeas.parameter(params, "sampler_aperture", 4)
        else:
            raise SystemExit("lane: no aperture delays for the samplers (no parameter file from training, "
                             "no --params, no --aperture-ps)")
        saved = {"codes": codes, "trained": not args.fixed_codes, "model": model, "apertures": apertures,
                 "max_step": 1e-12 if args.reference else (args.max_step_ps or MAX_STEP * 1e12) * 1e-12,
                 "tolerances": "" if args.reference else args.tolerances or TOLERANCES,
                 "method": "gear" if args.reference else args.method or METHOD}
        lane_run(codes, includes, folder, saved["max_step"], saved["tolerances"], saved["method"], log)
        (folder / "codes.json").write_text(json.dumps(saved, indent=1))

    # figures
    if "bitslip" not in saved["codes"]:
        raise SystemExit(f"lane: {folder / 'codes.json'} holds no bit-slip to frame the read")
    data = wave.load(folder / "lane.txt")
    figures = lanemeas.measure(data, vdd, vddq, saved["apertures"], lanedeck.Timeline(), saved["codes"]["bitslip"])
    figures["cpu_seconds_per_bit"] = ngrun.child_seconds(folder) / (lanedeck.PERIOD + lanedeck.READ_COMPARED)
    figures["max_step_ps"] = saved["max_step"] * 1e12
    figures["reference_step"] = int(not saved.get("tolerances"))
    figures["method"] = saved.get("method", "gear")
    effort = lanemeas.printed_values((folder / "run.log").read_text(), ["time_points", "Transient iterations"])
    figures["time_points"] = int(effort["time_points"])
    figures["newton_iterations"] = int(effort["Transient iterations"])
    for key, value in saved["codes"].items():
        figures[f"{key}_code"] = value
    figures["codes_trained"] = int(saved["trained"])
    for k, aperture in enumerate(saved["apertures"]):
        figures[f"aperture{k}_ps"] = aperture * 1e12
    summary = "codes fixed, not trained"
    if saved["trained"]:
        try:
            flags, figures["strobe_clipped"] = training_status(saved["model"])
        except ValueError as error:
            raise SystemExit(f"lane: {error}") from None
        summary = status.text(flags)
        for name in ("zq_code_a", "zq_code_b", "training_status", "model_write_eye_mv", "model_read_strobe_margin_ps",
                     "model_read_margin_left_ps", "model_read_margin_right_ps",
                     *(f"model_read_{side}_ps_b0_s{k}" for k in range(4) for side in ("left", "right"))):
            if name in saved["model"]:
                figures[name] = saved["model"][name]
        figures.update(lanemeas.model_errors(figures, saved["model"]))
    figures["corner"] = args.corner
    figures["netlist"] = "transistor schematic"
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    print(f"training status: {summary}")
    for name, value in figures.items():
        if isinstance(value, str):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
