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

STOP_US     = 18
VREF_DIFF   = 0.4
TRANSFERS   = 64
SEEDS       = range(1, 41)
OTA_SEEDS   = range(1, 21)
NOISE_BAND  = 200e3

# two squares of unequal perimeter over area, in um
CAP_UNITS   = ((8.0, 8.0), (40.0, 40.0))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _includes(*files: Path) -> list[str]:
    return [f'.include "{path}"' for path in files]


def cap_deck() -> str:
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    lines = ["* model: cap_cmim units at the corner"]
    lines += _includes(header, netlist)
    for index, (w, l) in enumerate(CAP_UNITS, 1):
        lines += [f"vu{index} u{index} 0 dc 0 ac 1",
                  f"xu{index} u{index} 0 cap_cmim w={w}u l={l}u"]
    lines += [".options num_threads=1",
              ".control",
              f"ac dec 1 {model_post.CAP_HZ:g} {10 * model_post.CAP_HZ:g}",
              "wrdata cap_ac.txt " + " ".join(f"i(vu{index})" for index in range(1, len(CAP_UNITS) + 1)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Integrators around the OTA
# ----------------------------------------------------------------------------
# Each integrator is built around its own copy of ota_fc in its integrating
# phase and in its hold phase, with the capacitor banks of the netlist: its
# integrating capacitor in feedback, the branches on its virtual ground in
# that phase, and on its output the branches of the next stages that take
# it then. A test source in series with each gate stands for the input
# noise. The virtual grounds get their DC level through 1 TH chokes, open
# above 1 Hz, so the sweep sees only the capacitors.

BANK_OF = {"ci1": "capbank1", "cin": "capbank1", "ct1": "capbank1", "c21": "capbank1",
           "cf1": "capbank1", "ctest": "capbank1", "ci2": "capbank2", "c12": "capbank2",
           "c32": "capbank2", "ci3": "capbank3", "c23": "capbank3", "ct3": "capbank3",
           "cf3": "capbank3"}

# integrator, phase, and the capacitors in feedback, on the virtual ground
# and on the output
LOOPS = {
    "int1":  (1, 1, ("ci1",), ("cin", "ct1", "c21", "ctest", "cf1"), ("cf3",)),
    "hold1": (1, 2, ("ci1",), ("cf1",), ("cf3", "ct1", "c12")),
    "int2":  (2, 2, ("ci2",), ("c12", "c32"), ()),
    "hold2": (2, 1, ("ci2",), (), ("c21", "c23")),
    "int3":  (3, 1, ("ci3", "ct3"), ("c23", "cf3"), ("cf1",)),
    "hold3": (3, 2, ("ci3",), ("cf3",), ("cf1", "c32")),
}


def bench_load_pf() -> float:
    """Load of each output of the ladder in the fixture."""
    for line in (ROOT / "benches" / "fixture.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "colp":
            return spice_netlist.spice_number(fields[3]) * 1e12
    raise measure.MeasureError("benches/fixture.sp has no output load colp")


def output_wire_pf(netlist: Path) -> tuple[float, float, float]:
    """Wire capacitance on each integrator's output, the ladder's load on integrator 3."""
    cells = spice_netlist.subcircuits(netlist)
    first = (capacitors.wire_pf(netlist, "integ1_top", ("outp", "outn"))
             if "integ1_top" in cells else 0.0)
    return (first,
            capacitors.wire_pf(ROOT / "spice" / "integ2.sp", "integ2", ("outp", "outn")),
            capacitors.wire_pf(ROOT / "spice" / "integ3.sp", "integ3", ("outp", "outn")) + bench_load_pf())


def _bank_line(name: str, bank: str, nodes: dict[str, str]) -> str:
    ports = [f"{cap}_{side}{plate}" for cap in capacitors.BANKS[bank] for side in "pn" for plate in "tb"]
    return f"{name} " + " ".join(nodes.get(port, "0") for port in ports) + f" {bank}"


def bank_lines(tag: str, feedback, ground, load, vg=("xn", "xp"), out=("outp", "outn")) -> list[str]:
    """Banks wired as one integrator sees them; every other capacitor sits on ground."""
    nodes: dict[str, dict[str, str]] = {}
    for names, top, bottom in ((feedback, vg, out), (ground, vg, ("0", "0")), (load, ("0", "0"), out)):
        for cap in names:
            for side, t, b in zip("pn", top, bottom):
                nodes.setdefault(BANK_OF[cap], {}).update({f"{cap}_{side}t": t, f"{cap}_{side}b": b})
    return [_bank_line(f"xb{bank[-1]}_{tag}", bank, ports) for bank, ports in sorted(nodes.items())]


def loop_lines(tag: str, spec: tuple, vg_wire: float, out_wire: float) -> list[str]:
    index, phase, feedback, ground, load = spec
    p1, p2 = ("high", "low") if phase == 1 else ("low", "high")
    lines = [f"* integrator {index}, phase {phase}"]
    lines += [f"e{line}_{tag} {line}_{tag} 0 {line} 0 1" for line in ("vbp", "vbpc", "vbnc", "vbn", "vcmi")]
    lines += [f"lgp_{tag} xp_{tag} vcmi_{tag} 1t",
              f"lgn_{tag} xn_{tag} vcmi_{tag} 1t",
              f"vtp_{tag} xp_{tag} gp_{tag} dc 0 ac 0.5",
              f"vtn_{tag} xn_{tag} gn_{tag} dc 0 ac 0.5 180",
              f"ecmc_{tag} cmc_s_{tag} 0 vol='v(vbn_{tag}) + 100*((v(outp_{tag})+v(outn_{tag}))/2 - v(vcm))'",
              f"rcmc_{tag} cmc_s_{tag} cmc_{tag} 1g",
              f"xota_{tag} gp_{tag} gn_{tag} outp_{tag} outn_{tag} cmc_{tag} vbp_{tag} vbpc_{tag} "
              f"vbnc_{tag} vbn_{tag} vdd_o 0 ota_fc"]
    # integrator 2's CMFB takes the phases the other way round
    phases = f"{p1} {p2} {p2} {p1}" if index != 2 else f"{p2} {p1} {p1} {p2}"
    lines += [f"xcmfb_{tag} outp_{tag} outn_{tag} cmc_{tag} vcm vbn_{tag} {phases} vdd_o 0 cmfb_sc"]
    lines += bank_lines(tag, feedback, ground, load, (f"xn_{tag}", f"xp_{tag}"), (f"outp_{tag}", f"outn_{tag}"))
    lines += [f"cwgp_{tag} xp_{tag} 0 {vg_wire:.4g}p", f"cwgn_{tag} xn_{tag} 0 {vg_wire:.4g}p",
              f"cwop_{tag} outp_{tag} 0 {out_wire:.4g}p", f"cwon_{tag} outn_{tag} 0 {out_wire:.4g}p",
              f".nodeset v(outp_{tag})={{vdd/2}} v(outn_{tag})={{vdd/2}}", ""]
    return lines


def ota_deck() -> str:
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    vg_wire, out_wire = summing_wire_pf(netlist), output_wire_pf(netlist)
    lines = ["* model: OTA of integrator 1, gain, input capacitance and noise; each integrator's closed loop"]
    lines += _includes(header, netlist, ROOT / "benches" / "model_ota.sp")
    lines += [".param loop=0", "",
              "* open-loop OTA in integrator 1's load in phase 1"]
    lines += bank_lines("ol", ("ci1",), (), ("cf3",), ("gn_s", "gp_s"))
    lines += [f"cwop_ol outp 0 {out_wire[0]:.4g}p", f"cwon_ol outn 0 {out_wire[0]:.4g}p", ""]
    for tag, spec in LOOPS.items():
        lines += loop_lines(tag, spec, vg_wire[spec[0] - 1], out_wire[spec[0] - 1])
    closed = " ".join(f"v(outp_{tag})-v(outn_{tag}) v(xp_{tag})-v(xn_{tag})" for tag in LOOPS)
    lines += ["* KLU gives wrong .noise results, so the sparse solver is used.",
              ".options sparse num_threads=1",
              ".control",
              "op",
              "let ota_out_diff = v(outp) - v(outn)",
              "print ota_out_diff",
              "ac dec 20 1 1g",
              "wrdata ota_ac.txt v(outp)-v(outn) i(vmp)",
              f"wrdata ota_closed.txt {closed}",
              "noise v(outp,outn) vd dec 20 10 1g",
              "setplot noise1",
              "wrdata ota_noise.txt inoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck() -> str:
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    lines = ["* model: three tones through the ladder"]
    lines += _includes(header, netlist, *command_levels(netlist),
                       ROOT / "benches" / "fixture.sp", ROOT / "benches" / "idle.sp",
                       ROOT / "benches" / "model_tone.sp")
    lines += ["",
              ".options method=gear reltol=1e-3 num_threads=1",
              ".save v(outp) v(outn) v(ips) v(ins) v(xl.p1e)",
              ".control",
              f"tran 5n {STOP_US}u 0 5n uic",
              "wrdata tone.txt v(outp)-v(outn) v(ips)-v(ins) v(xl.p1e)",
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


def decks(folder: Path) -> tuple[Path, Path, Path, list[Path]]:
    cap = _run_folder(folder / "cap", cap_deck())
    ota = _run_folder(folder / "ota", ota_deck())
    tone = _run_folder(folder / "tone", tone_deck())
    header = signoff_file("SIGNOFF_HEADER").read_text()
    offsets = []
    for seed in OTA_SEEDS:
        run = _run_folder(folder / f"offset_{seed}", offset_deck(seed))
        (run / "header.spice").write_text(mismatch_header(header, seed))
        offsets.append(run)
    return cap, ota, tone, offsets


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


def corner_table(halves: list[capacitors.Half], area_pf: float, perimeter_pf: float) -> ldi.RatioTable:
    """Mean of both halves of each capacitor in pF, at the corner's cap_cmim coefficients."""
    sums: dict[str, float] = {}
    for half in halves:
        pf = sum(device.m * ldi.cmim_pf(device.w_um, device.l_um, area_pf, perimeter_pf)
                 for device in half.devices)
        sums[half.branch] = sums.get(half.branch, 0.0) + 0.5 * pf
    return ldi.RatioTable(**sums)


def closed_loops(folder: Path) -> dict[str, dict]:
    """Output and virtual-ground transfer of each integrator's test source, and its bandwidth."""
    freq, vectors = measure.read_wrdata_complex(folder / "ota_closed.txt", 2 * len(LOOPS))
    loops = {}
    for number, tag in enumerate(LOOPS):
        out, ground = vectors[2 * number], vectors[2 * number + 1]
        loops[tag] = {"freq": freq, "out": out, "ground": ground,
                      "bandwidth_hz": model_post.bandwidth_hz(freq, out)}
    return loops


def parameters(table: ldi.RatioTable, netlist: Path, ota: dict, loops: dict | None = None,
               noise: tuple[np.ndarray, np.ndarray] | None = None) -> errors.Parameters:
    summing = tuple(wire + ota["cin_pf"] for wire in summing_wire_pf(netlist))
    params = errors.Parameters(table, gain=(ota["gain"],) * 3, summing_pf=summing,
                               offset_v=(ota["offset_v"],) * 3,
                               temp_c=float(os.environ.get("SIGNOFF_TEMP", "27")))
    if loops is None or noise is None:
        return params

    # the switched branches take the virtual ground's noise at the end of
    # the integrating phase, the next stages the output's in the hold
    integrating, held = [], []
    for index in errors.INTEGRATORS:
        run, hold = loops[f"int{index}"], loops[f"hold{index}"]
        integrating.append(model_post.sampled_v2(*noise, run["freq"], run["ground"]))
        held.append(model_post.sampled_v2(*noise, hold["freq"], hold["out"]))
    return replace(params, ota_noise_v2=tuple(integrating), ota_hold_v2=tuple(held))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder: Path) -> dict:
    netlist = signoff_file("SIGNOFF_NETLIST")
    cap_folder, ota_folder, tone_folder, offset_folders = decks(folder)
    for run in [cap_folder, ota_folder, *offset_folders, tone_folder]:
        simulate([run])

    area_pf, perimeter_pf = model_post.cmim_coefficients(cap_folder, CAP_UNITS)
    halves = capacitors.read_halves(netlist)
    table = corner_table(halves, area_pf, perimeter_pf)
    ota = model_post.ota_figures(ota_folder)
    loops = closed_loops(ota_folder)
    params = parameters(table, netlist, ota, loops, model_post.input_noise(ota_folder))
    drawn = np.array([model_post.loop_offset_v(run, ota["gain"]) for run in offset_folders])
    out_mean, out_sigma = errors.offset_spread(params, float(drawn.std(ddof=1)))
    design = ldi.design()

    # model and ideal response take the transistors' own input samples
    times, transistors, vin = model_post.tone_samples(tone_folder)
    tran = model_post.tone_amplitudes(times, transistors)
    modelled = model_post.tone_amplitudes(times, errors.simulate(params, vin)[:, 2])
    ideal = model_post.tone_amplitudes(times, errors.simulate(errors.ideal(design), vin)[:, 2])
    names = [f"{hz / 1e3:.0f}k" for hz in model_post.TONES_HZ]
    model_diff = dict(zip(names, 20.0 * np.log10(modelled / tran)))
    ideal_diff = dict(zip(names, 20.0 * np.log10(ideal / tran)))
    first = model_post.TONES_HZ.index(model_post.TONE_HZ)

    terms = errors.noise_terms(params, NOISE_BAND)
    noise = errors.noise_v2(params, NOISE_BAND)
    ripples = [errors.ripple_db(replace(params, table=capacitors.ratio_table(
                   halves, capacitors.mismatch_draws(halves, seed)))) for seed in SEEDS]
    held = errors.held_levels(params, VREF_DIFF, TRANSFERS)
    settled = errors.offset_outputs(params)
    shares = errors.error_shares(design, params, model_post.TONE_HZ)

    result = {
        "gain_diff_db": float(model_diff[names[first]]),
        "tone_model_mv": 1e3 * modelled[first],
        "tone_tran_mv": 1e3 * tran[first],
    }
    for name in names:
        result[f"model_diff_{name}_db"] = float(model_diff[name])
    for name in names:
        result[f"ideal_diff_{name}_db"] = float(ideal_diff[name])
    result["tones_diff_worst_db"] = float(model_post.worst_difference_db(model_diff)[1])
    result |= {
        "noise_uvrms": 1e6 * math.sqrt(sum(noise.values())),
        "noise_ktc_uvrms": 1e6 * math.sqrt(noise["ktc"]),
        "noise_ota_uvrms": 1e6 * math.sqrt(noise["ota"] + noise["hold"]),
        "noise_ota_integrating_uvrms": 1e6 * math.sqrt(noise["ota"]),
        "noise_ota_hold_uvrms": 1e6 * math.sqrt(noise["hold"]),
    }
    for name, value in terms.items():
        result[f"noise_{name}_uvrms"] = 1e6 * math.sqrt(value)
    for index in errors.INTEGRATORS:
        result[f"closed_bw_int{index}_mhz"] = 1e-6 * loops[f"int{index}"]["bandwidth_hz"]
        result[f"closed_bw_hold{index}_mhz"] = 1e-6 * loops[f"hold{index}"]["bandwidth_hz"]
    result |= {
        "cmim_area_ff_um2": 1e3 * area_pf,
        "cmim_perimeter_af_um": 1e6 * perimeter_pf,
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
