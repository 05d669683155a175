# ============================================================================
# model_bench.py  -  error and noise model against a transistor tone run
# ============================================================================

import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

import measure
import model_post
from post_common import ROOT, command_bench, command_levels
from testmode import signoff_file, simulate
from model import capacitors, errors, ldi, netlist as spice_netlist

STOP_US     = 16
VREF_DIFF   = 0.4
TRANSFERS   = 64
SEEDS       = range(1, 41)
OTA_SEEDS   = range(1, 21)
NOISE_BAND  = 200e3


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _includes(*files: Path) -> list[str]:
    return [f'.include "{path}"' for path in files]


def ota_deck() -> str:
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    lines = ["* model: OTA of integrator 1, gain, input capacitance and noise"]
    lines += _includes(header, netlist, ROOT / "benches" / "model_ota.sp")
    lines += [".param loop=0",
              "",
              "* KLU gives wrong .noise results, so the sparse solver is used.",
              ".options sparse num_threads=1",
              ".control",
              "op",
              "let ota_out_diff = v(outp) - v(outn)",
              "print ota_out_diff",
              "ac dec 20 1 1g",
              "wrdata ota_ac.txt v(outp)-v(outn) i(vmp)",
              "noise v(outp,outn) vd dec 20 10 1g",
              "setplot noise1",
              "wrdata ota_noise.txt inoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck() -> str:
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    lines = ["* model: 100 kHz tone through the ladder"]
    lines += _includes(header, netlist, *command_levels(netlist),
                       ROOT / "benches" / "fixture.sp", ROOT / "benches" / "idle.sp",
                       ROOT / "benches" / "model_tone.sp")
    lines += ["",
              ".options method=gear reltol=1e-3 num_threads=1",
              ".save v(outp) v(outn) v(ips) v(ins) v(xl.p1)",
              ".control",
              f"tran 5n {STOP_US}u 0 5n uic",
              "wrdata tone.txt v(outp)-v(outn) v(ips)-v(ins) v(xl.p1)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# signoff draws mismatch only for a row's samples, and benches share no
# results, so the offset runs load the kit's mismatch section of the
# low-voltage MOS themselves, each with a fixed seed of its own.

MOS_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+)[ \t]*$", re.M)
SEED_OPTION = re.compile(r"^\.option seed=\d+", re.M)


def mismatch_header(text: str, seed: int) -> str:
    """The corner's header with its low-voltage MOS drawn for mismatch at seed."""
    drawn, libraries = MOS_LIBRARY.subn(r"\1_mismatch", text)
    seeded, options = SEED_OPTION.subn(f".option seed={seed}", drawn)
    if libraries != 1 or options != 1:
        raise measure.MeasureError(f"the corner's header has {libraries} low-voltage MOS libraries "
                                   f"and {options} seed options, not one of each")
    return seeded


def offset_deck(seed: int) -> str:
    netlist = signoff_file("SIGNOFF_NETLIST")
    lines = [f"* model: OTA of integrator 1 in unity feedback, mismatch seed {seed}"]
    lines += _includes(Path("header.spice"), netlist, ROOT / "benches" / "model_ota.sp")
    lines += [".param loop=1",
              "",
              ".options num_threads=1",
              ".control",
              "op",
              "let ota_out_diff = v(outp) - v(outn)",
              "print ota_out_diff",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run_folder(folder: Path, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    return folder


def decks(folder: Path) -> tuple[Path, Path, list[Path]]:
    ota = _run_folder(folder / "ota", ota_deck())
    tone = _run_folder(folder / "tone", tone_deck())
    header = signoff_file("SIGNOFF_HEADER").read_text()
    offsets = []
    for seed in OTA_SEEDS:
        run = _run_folder(folder / f"offset_{seed}", offset_deck(seed))
        (run / "header.spice").write_text(mismatch_header(header, seed))
        offsets.append(run)
    return ota, tone, offsets


# ----------------------------------------------------------------------------
# Model parameters at this corner
# ----------------------------------------------------------------------------

def summing_wire_pf(netlist: Path) -> tuple[float, float, float]:
    """Wire capacitance at each summing node, drawn integrator 1 from its extraction."""
    cells = spice_netlist.subcircuits(netlist)
    first = capacitors.wire_pf(netlist, "integ1_top") if "integ1_top" in cells else 0.0
    return (first,
            capacitors.wire_pf(ROOT / "spice" / "integ2.sp", "integ2"),
            capacitors.wire_pf(ROOT / "spice" / "integ3.sp", "integ3"))


def parameters(netlist: Path, ota: dict, ota_folder: Path | None) -> errors.Parameters:
    table = capacitors.ratio_table(capacitors.read_halves(netlist))
    summing = tuple(wire + ota["cin_pf"] for wire in summing_wire_pf(netlist))
    params = errors.Parameters(table, gain=(ota["gain"],) * 3, summing_pf=summing,
                               offset_v=(ota["offset_v"],) * 3,
                               temp_c=float(os.environ.get("SIGNOFF_TEMP", "27")))
    if ota_folder is None:
        return params

    # each OTA settles with its own feedback factor in its integrating phase
    noise = []
    for index, ci in zip(errors.INTEGRATORS, (table.ci1, table.ci2, table.ci3)):
        beta = ci / (ci + errors.branch_pf(table, index) + summing[index - 1])
        noise.append(model_post.ota_noise_v2(ota_folder, beta * ota["unity_hz"]))
    return replace(params, ota_noise_v2=tuple(noise))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder: Path) -> dict:
    netlist = signoff_file("SIGNOFF_NETLIST")
    ota_folder, tone_folder, offset_folders = decks(folder)
    for run in [ota_folder, *offset_folders, tone_folder]:
        simulate([run])

    ota = model_post.ota_figures(ota_folder)
    params = parameters(netlist, ota, ota_folder)
    drawn = np.array([model_post.loop_offset_v(run, ota["gain"]) for run in offset_folders])
    out_mean, out_sigma = errors.offset_spread(params, float(drawn.std(ddof=1)))
    design = ldi.design()

    times, transistors, vin = model_post.tone_samples(tone_folder)
    modelled = errors.simulate(params, vin)[:, 2]
    gain_model = model_post.tone_amplitude(times, modelled)
    gain_tran = model_post.tone_amplitude(times, transistors)

    noise = errors.noise_v2(params, NOISE_BAND)
    halves = capacitors.read_halves(netlist)
    ripples = [errors.ripple_db(replace(params, table=capacitors.ratio_table(
                   halves, capacitors.mismatch_draws(halves, seed)))) for seed in SEEDS]
    held = errors.held_levels(params, VREF_DIFF, TRANSFERS)
    settled = errors.offset_outputs(params)
    shares = errors.error_shares(design, params, model_post.TONE_HZ)

    result = {
        "gain_diff_db": 20.0 * math.log10(gain_model / gain_tran),
        "tone_model_mv": 1e3 * gain_model,
        "tone_tran_mv": 1e3 * gain_tran,
        "noise_uvrms": 1e6 * math.sqrt(noise["ktc"] + noise["ota"]),
        "noise_ktc_uvrms": 1e6 * math.sqrt(noise["ktc"]),
        "noise_ota_uvrms": 1e6 * math.sqrt(noise["ota"]),
        "ripple_pp_db": max(ripples),
        "ripple_nominal_db": errors.ripple_db(params),
        "ota_gain_db": 20.0 * math.log10(ota["gain"]),
        "ota_unity_mhz": 1e-6 * ota["unity_hz"],
        "ota_cin_ff": 1e3 * ota["cin_pf"],
        "ota_offset_uv": 1e6 * ota["offset_v"],
        "ota_offset_seed_mean_uv": 1e6 * float(drawn.mean()),
        "ota_offset_seed_sigma_uv": 1e6 * float(drawn.std(ddof=1)),
        "offset_out_mean_mv": 1e3 * out_mean[2],
        "offset_out_sigma_mv": 1e3 * out_sigma[2],
    }
    for index in errors.INTEGRATORS:
        result[f"held_int{index}_pred_mv"] = 1e3 * held[index - 1]
    for index in errors.INTEGRATORS:
        result[f"offset_int{index}_mv"] = 1e3 * settled[index - 1]
    for name, value in shares.items():
        result[f"err_{name}_db"] = value
    return result


# --decks-only writes the decks and runs nothing, for the test of command decks
if __name__ == "__main__":
    try:
        sys.exit(command_bench(decks, figures))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
