#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  model bench, block runs and model figures
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import core                                               # noqa: E402
import output                                             # noqa: E402
import path                                               # noqa: E402
from blocks import BenchError, folder, show, simulate    # noqa: E402
from paua import model                                    # noqa: E402
from paua.spectrum import db                              # noqa: E402

P_REF = -25.0
TYPICAL_LEVELS = (-35.0, -25.0, -15.0)
SWEEP_DBM = np.arange(-35.0, -14.5, 1.0)
PARALLEL = 3


def typical():
    """The typical corner itself, not a temperature or supply moved from it."""
    return (os.environ.get("SIGNOFF_PROCESS") == "tt"
            and math.isclose(float(os.environ["SIGNOFF_VDD"]), 1.8)
            and math.isclose(float(os.environ["SIGNOFF_TEMP"]), 27.0))


def level_name(level):
    return f"m{-level:.0f}"


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def core_terms(run, pins, b3):
    """Tone gain, effective a3 and the injection's effect of one core run.

    The run's pins sit about 1 % under the whole circuit's, behind the bench
    resistors, so the tones are referred to the pins it measured and a3 to
    the gates it measured.
    """
    tones, im3 = run["tones"], run["im3_off"]
    buffer = np.array([b3[0] * tones[0] ** 2 * np.conj(tones[1]),
                       b3[1] * tones[1] ** 2 * np.conj(tones[0])])
    own = im3 - buffer
    gate_low, gate_high = run["gates"]
    a3 = np.array([own[0] / (0.75 * tones[0] * gate_low * np.conj(gate_high)),
                   own[1] / (0.75 * tones[1] * gate_high * np.conj(gate_low))])

    # The known window's tones move a little with the injection, so each
    # product is taken against its own window's tone.
    change = run["im3_known"] / run["tones_known"] - im3 / tones
    injected = run["injected"]
    if abs(injected) < 1e-6:
        raise BenchError("the core run's known injection did not reach VGRF")
    a2 = np.array([change[0] / np.conj(injected), change[1] / injected])

    # per source amplitude at the whole circuit's pins, a SIN source being
    # -j times its amplitude
    return tones * -1j * pins / run["pins"], a3, a2


def build_params(levels, amplifier, network, cores, detectors, buffer, noise):
    pins = network["pins"]
    # transient phasors per source amplitude: a SIN source is -j times it
    gate = -1j * network["gates"]
    reference = cores[levels.index(P_REF)]
    b3 = buffer["b3"]

    tone_low, tone_high, a3_low, a3_high, a2_low, a2_high, conv = ([] for _ in range(7))
    for run, detected in zip(cores, detectors):
        tone, a3, a2 = core_terms(run, pins, b3)
        tone_low.append(tone[0])
        tone_high.append(tone[1])
        a3_low.append(a3[0])
        a3_high.append(a3[1])
        a2_low.append(a2[0])
        a2_high.append(a2[1])
        measured = detected["pins"]
        per_pins = detected["beat"] / (measured[1] * np.conj(measured[0]))
        conv.append(per_pins * pins[1] * np.conj(pins[0]))

    params = {
        "p_ref_dbm": P_REF, "levels_dbm": np.array(levels),
        "gate_gain_low": gate[0], "gate_gain_high": gate[1],
        "tone_gain_low": np.array(tone_low), "tone_gain_high": np.array(tone_high),
        "a3_low": np.array(a3_low), "a3_high": np.array(a3_high),
        "a2_low": np.array(a2_low), "a2_high": np.array(a2_high),
        "gm1_eff": reference["gm1_eff"], "gm3_eff": reference["gm3_eff"],
        "buffer_b3_low": b3[0], "buffer_b3_high": b3[1],
        "det_conv": np.array(conv),
        "path_gain": amplifier["path_gain"],
        "noise_out_a": noise["noise_out_a"], "noise_out_b": noise["noise_out_b"],
        "noise_gain": abs(tone_low[levels.index(P_REF)]),
    }
    raw = model.export_params(params)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    raw["generated_by"] = (f"benches/model/run.py, block runs at {corner}, "
                           f"{os.environ.get('SIGNOFF_TEMP', '?')} C, "
                           f"{os.environ.get('SIGNOFF_VDD', '?')} V")
    return raw


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def run_blocks(work, levels, compare):
    with ThreadPoolExecutor(PARALLEL) as pool:
        comparison = (pool.submit(simulate, output.comparison_deck(work / "compare"))
                      if compare else None)

        amplifier = path.amplifier(work / "amplifier")
        network = core.input_network(work / "input", amplifier["vgrf"])
        pins = network["pins"]

        core_jobs = [pool.submit(simulate, core.core_deck(
            work, amplifier["vgrf"], pins, level)) for level in levels]
        detector_jobs = [pool.submit(simulate, path.detector_deck(
            work / f"detector_{level_name(level)}", pins, level))
            for level in levels]
        noise_job = pool.submit(simulate, output.noise_deck(
            work / "noise", amplifier["vgrf"]))

        reference = core.core_figures(core_jobs[levels.index(P_REF)].result())
        atone = float(np.mean(np.abs(reference["out_tones"]))) / 2
        buffer = output.buffer_figures(simulate(output.buffer_deck(
            work / "buffer", atone, reference["vout"])))

        cores = [core.core_figures(job.result()) for job in core_jobs]
        detectors = [path.detector_figures(job.result()) for job in detector_jobs]
        noise = output.noise_figures(noise_job.result())
        whole = (output.comparison_figures(comparison.result())
                 if comparison else None)
    return amplifier, network, cores, detectors, buffer, noise, whole


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------

def show_complex(name, value, scale=1.0, digits=4):
    show(name, abs(value) * scale, digits)
    show(f"{name}_deg", float(np.degrees(np.angle(value))), 2)


def print_biases(amplifier, network, cores, detectors, whole, levels):
    """Block runs' bias nets beside the whole mixer's, in mV from it."""
    reference = cores[levels.index(P_REF)]
    detector = detectors[levels.index(P_REF)]
    runs = {"amplifier": amplifier, "input": network, "core": reference,
            "detector": detector}
    for net in ("vref", "vglo", "vgrf"):
        show(f"chain_{net}_v", whole[net], 4)
        worst = 0.0
        for name, run in runs.items():
            if net in run:
                show(f"{name}_{net}_v", run[net], 4)
                worst = max(worst, abs(run[net] - whole[net]))
        show(f"bias_{net}_worst_mv", 1e3 * worst, 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--export", help="also write the parameters here")
    args = parser.parse_args()
    work = folder()
    compare = typical()
    levels = list(TYPICAL_LEVELS) if compare else [P_REF]

    amplifier, network, cores, detectors, buffer, noise, whole = run_blocks(
        work, levels, compare)

    raw = build_params(levels, amplifier, network, cores, detectors, buffer, noise)
    params = model.check_params(raw)
    text = json.dumps(raw, indent=2) + "\n"
    (work / "params.json").write_text(text)
    if args.export:
        pathlib.Path(args.export).write_text(text)

    # block figures
    reference = cores[levels.index(P_REF)]
    source = model.source_amplitude(P_REF)
    show("model_gate_mv", 1e3 * abs(params["gate_gain_low"]) * source, 3)
    show("model_core_gate_ratio",
         float(np.mean(np.abs(reference["gates"]))) / (abs(params["gate_gain_low"]) * source))
    show("drain_margin_v", reference["drain_margin"])
    show("triode_share", reference["triode_share"])
    show("model_gm1_eff_ma_v", 1e3 * params["gm1_eff"])
    show("model_gm3_eff_ma_v3", 1e3 * params["gm3_eff"])
    for name, k in (("low", 0), ("high", 1)):
        for level in levels:
            tag = level_name(level)
            a3 = model.at_level(params, f"a3_{name}", level)
            a2 = model.at_level(params, f"a2_{name}", level)
            show_complex(f"model_a3_{name}_{tag}", a3)
            show_complex(f"model_a2_{name}_{tag}", a2)
        show(f"model_buffer_{name}_dbc",
             db(abs(params[f"buffer_b3_{name}"])) + 2 * db(abs(reference["tones"][k])), 2)

    # buffer alone at full swing, and its conversion of the core's common mode
    check = output.buffer_check(work / "buffer_check", work / core.level_name(P_REF),
                                core.OFF, reference["vout"])
    show("model_buffer_imd3_dbc", check["imd3_dbc"], 2)
    show("model_buffer_gain_db", check["gain_db"], 2)
    show("model_buffer_idd_ma", check["idd_ma"], 3)
    show("model_buffer_core_cm_mv", check["core_cm_mv"], 3)
    show("model_buffer_cm_fraction", check["cm_fraction"], 3)
    show("model_buffer_triode_v", check["triode_v"], 3)
    show("model_buffer_tail_v", check["tail_v"], 3)
    for level in levels:
        show_complex(f"model_det_conv_{level_name(level)}",
                     model.at_level(params, "det_conv", level))
    show_complex("model_path_gain", params["path_gain"])
    show("model_nf_dsb_db", model.nf_dsb_db(params), 2)

    # balance at the reference level, from the block runs
    need = model.need(params, P_REF)
    injected = model.delivered(params, P_REF)
    ratio = model.ratio(params, P_REF)
    predicted = model.suppression_pair_db(params, P_REF)
    off = model.imd3_dbc(params, P_REF, injection=False)
    show_complex("delivered_mv", injected, 1e3)
    for name, k in (("low", 0), ("high", 1)):
        show(f"imd3_off_{name}_dbc", off[k], 2)
        show_complex(f"need_{name}_mv", need[k], 1e3)
        show_complex(f"ratio_{name}", ratio[k])
        show(f"pred_supp_{name}_db", predicted[k], 2)
    worst = int(np.argmax(np.abs(np.abs(ratio) - 1)))
    show("ratio_worst", abs(ratio[worst]))
    angles = np.degrees(np.angle(ratio))
    show("ratio_phase_worst_deg", angles[np.argmax(np.abs(angles))], 2)
    show("pred_supp_db", min(predicted), 2)

    # level sweep of the model
    sweep = [model.suppression_db(params, level) for level in SWEEP_DBM]
    if not all(math.isfinite(value) for value in sweep):
        raise BenchError("model suppression is not finite over the sweep")
    for level in levels:
        show(f"model_supp_{level_name(level)}_db", model.suppression_db(params, level), 2)
    show("supp_min_db", min(sweep), 2)

    if whole is None:
        return

    # transistors: the two-tone case of the whole mixer at typical
    print_biases(amplifier, network, cores, detectors, whole, levels)
    on_off = (whole["on"][2:] / whole["on"][:2]) / (whole["off"][2:] / whole["off"][:2])
    achieved = whole["supp"]
    for name, k in (("low", 0), ("high", 1)):
        show(f"chain_imd3_off_{name}_dbc", db(abs(whole["off"][2 + k] / whole["off"][k])), 2)
        show_complex(f"chain_ratio_{name}", 1 - on_off[k])
        show(f"chain_supp_{name}_db", achieved[k], 2)
    show("model_supp_db", min(predicted), 2)
    show("chain_supp_db", min(achieved), 2)
    show("supp_error_db", abs(min(predicted) - min(achieved)), 2)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
