# ============================================================================
# booster.py  -  loop gain of each cascode booster, main loop closed
# ============================================================================

import re
import sys
from pathlib import Path

import testmode
from post_common import ROOT, command_bench, command_levels, cpu_seconds
import measure

LOOP_DECK   = ROOT / "benches" / "loop.sp"
INTEGRATING = {1: 1, 2: 2, 3: 1}
SIDES       = {0: "n", 1: "p"}
RATIO_MIN   = 1.5

# a merged device line: name, drain, gate, source, bulk, model
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos\b.*)$", re.I)


# ----------------------------------------------------------------------------
# Split copies of the amplifier
# ----------------------------------------------------------------------------

def subcircuit(text: str, name: str) -> str:
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if not found:
        raise measure.MeasureError(f"the netlist has no subcircuit {name}")
    return found[0]


def split(body: str, name: str, prefix: str, index: int, strict: bool = True) -> str:
    """A copy of subcircuit body named name, each cascode gate apart from its booster.

    The cascode is found by its gate and its fold node on either diffusion,
    since an extracted device may name source and drain either way round.
    The cascode's gate goes to a new node, gcX_g, and Tian's probe joins it
    to the booster's output gcX. Every extracted capacitance stays on the
    booster's side. The probe of this copy is live when bsel is index.
    """
    lines = body.splitlines()
    lines[0] = re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", lines[0], flags=re.I)
    probes = []
    for side, half in SIDES.items():
        gate, fold = f"{prefix}gc{half}", f"{prefix}fold{half}"
        hits = [number for number, line in enumerate(lines)
                if (m := DEVICE.match(line)) and m[3] == gate and fold in (m[2], m[4])]
        if len(hits) != 1:
            if strict:
                raise measure.MeasureError(f"{name}: {len(hits)} cascodes with gate {gate} over {fold}")
            continue
        m = DEVICE.match(lines[hits[0]])
        lines[hits[0]] = " ".join([m[1], m[2], f"{gate}_g", m[4], m[5], m[6]])
        live = f"bsel == {index} && bside == {side}"
        probes += [f"vbk{half} {gate}_g {gate} dc 0 ac {{{live} && brun == 1 ? 1 : 0}}",
                   f"ibk{half} 0 {gate}_g dc 0 ac {{{live} && brun == 2 ? 1 : 0}}"]
    return "\n".join(lines[:-1] + probes + lines[-1:]) + "\n"


def split_netlist(netlist: Path, strict: bool = True) -> str:
    text = netlist.read_text()
    ota = subcircuit(text, "ota_fc")
    copies = [split(subcircuit(text, "integ1"), "integ1_boost", "xota_", 1, strict)]
    copies += [split(ota, f"ota_fc_boost{index}", "", index, strict) for index in (2, 3)]
    return "\n".join(copies)


def level_copy(path: Path, index: int) -> str:
    """An integrator level whose amplifier is the split copy."""
    text = path.read_text()
    text, count = re.subn(r"\bota_fc$", f"ota_fc_boost{index}", text, flags=re.M)
    if count != 1:
        raise measure.MeasureError(f"{path.name}: {count} amplifiers, expected 1")
    return re.sub(rf"\b(integ{index})\b", rf"\1_boost", text)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def circuit() -> str:
    """The loop bench's circuit, with its integrators on the split copies."""
    text = LOOP_DECK.read_text()
    start, end = text.index(".include"), text.index(".control")
    body = text[start:end].split("\n", 1)[1]
    for index in (1, 2, 3):
        body, count = re.subn(rf"\binteg{index}$", f"integ{index}_boost", body, flags=re.M)
        if count != 1:
            raise measure.MeasureError(f"loop deck: {count} instances of integ{index}")
    return body


def control() -> list[str]:
    nodes = {1: ("xi1.xota_gc{h}_g", "v.xi1.vbk{h}"),
             2: ("xi2.xota.gc{h}_g", "v.xi2.xota.vbk{h}"),
             3: ("xi3.xota.gc{h}_g", "v.xi3.xota.vbk{h}")}
    lines = [".control"]
    for index, phase in INTEGRATING.items():
        lines += [f"* integrator {index}, phase {phase}",
                  f"alterparam phase = {phase}", "alterparam bsel = 0", f"alterparam sel = {index}"]
        for run in (1, 2):
            lines += [f"alterparam run = {run}", "reset", "ac dec 20 10k 1g",
                      f"wrdata main_{index}_{run}.txt (v(x{index}po)-v(x{index}no))/2 "
                      f"(i(v.xq{index}.vdp)-i(v.xq{index}.vdn))/2"]
        lines += ["alterparam sel = 0", f"alterparam bsel = {index}"]
        for side, half in SIDES.items():
            node, source = (part.format(h=half) for part in nodes[index])
            for run in (1, 2):
                lines += [f"alterparam bside = {side}", f"alterparam brun = {run}", "reset",
                          "ac dec 20 10k 1g", f"wrdata boost_{index}_{half}_{run}.txt v({node}) i({source})"]
    lines += [f"shell python3 {ROOT}/benches/cpu_time.py", ".endc", ".end"]
    return lines


def decks(folder: Path, strict: bool = False) -> list[Path]:
    header = testmode.signoff_file("SIGNOFF_HEADER")
    netlist = testmode.signoff_file("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split_netlist(netlist, strict))
    levels = []
    for path in command_levels(netlist):
        index = next((n for n in (2, 3) if path.name == f"integ{n}.sp"), None)
        if index is None:
            levels.append(path)
        else:
            copy = folder / f"integ{index}_boost.sp"
            copy.write_text(level_copy(path, index))
            levels.append(copy)
    lines = ["* booster: loop gain of each cascode booster, main loop closed"]
    lines += [f'.include "{path}"' for path in (header, netlist, folder / "split.spice", *levels)]
    lines += [".param bsel = 0 bside = 0 brun = 1", circuit().replace("$ROOT", str(ROOT))]
    lines += control()
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return [deck]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def loop_margin(folder: Path, stem: str) -> tuple[float, float]:
    runs = []
    for run in (1, 2):
        freq, (vx, ix) = measure.read_wrdata_complex(folder / f"{stem}_{run}.txt", 2)
        runs.append((vx, ix))
    return measure.phase_margin(freq, measure.tian(runs[0][0], runs[0][1], runs[1][0], runs[1][1]))


def booster_figures(folder: Path) -> dict:
    result, margins, ratios = {}, {}, {}
    for index in (1, 2, 3):
        _, main_fc = loop_margin(folder, f"main_{index}")
        result[f"main_fc_int{index}_mhz"] = main_fc / 1e6
        for half in SIDES.values():
            pm, fc = loop_margin(folder, f"boost_{index}_{half}")
            key = f"int{index}_{half}"
            margins[key], ratios[key] = pm, fc / main_fc
            result[f"booster_pm_{key}_deg"] = pm
            result[f"booster_fc_{key}_mhz"] = fc / 1e6
            result[f"booster_ratio_{key}"] = fc / main_fc
    result["booster_pm_min_deg"] = measure.worst(margins, lowest=True)[1]
    result["booster_ratio_min"] = measure.worst(ratios, lowest=True)[1]
    return result


def figures(folder: Path) -> dict:
    decks(folder, strict=True)
    testmode.simulate([folder])
    result = booster_figures(folder)
    result["cpu_s"] = cpu_seconds(folder)
    return result


if __name__ == "__main__":
    sys.exit(command_bench(decks, figures))
