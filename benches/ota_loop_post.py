# ============================================================================
# ota_loop_post.py  -  amplifier figures from the bench's raw records
# ============================================================================

import sys

import numpy as np

from post_common import main, measure

FALLBACK   = "Transient op started"
RANGE_END  = 0.36
CM_FROM    = 4e-6
CM_AGREE_V = 1e-4
OP_NODES   = ("outp1", "outn1", "vgp1", "vgn1", "cmc1", "outp2", "outn2", "cmc2", "xota1.tail")
STACK      = ("xmsp", "xmsn", "xmcp", "xmcn", "xmncp", "xmncn", "xmtp", "xmtn", "xmpcp", "xmpcn")


def fallbacks(text):
    """Operating points of the run that ngspice solved by its transient fallback."""
    if "Doing analysis" not in text:
        raise measure.MeasureError("the log holds no analysis")
    return text.count(FALLBACK)


def raw_records(text):
    """The deck's raw lines, each split into its fields after the word raw."""
    records = {"op": {}, "tran": {}, "end": {}, "device": {}, "cm_shift": None}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "raw":
            continue
        try:
            kind = fields[1]
            if kind in ("op", "tran"):
                records[kind][fields[2]] = float(fields[3])
            elif kind == "end":
                end = int(fields[2])
                out_re, out_im, in_re, in_im = map(float, fields[4:8])
                records["end"][end] = (float(fields[3]), complex(out_re, out_im), complex(in_re, in_im))
            elif kind == "device":
                end, name, polarity = int(fields[2]), fields[3], fields[4]
                records["device"][(end, name)] = (polarity, float(fields[5]), float(fields[6]))
            elif kind == "cm_shift":
                records["cm_shift"] = float(fields[2])
            else:
                raise measure.MeasureError(f"unknown raw record: {line.strip()}")
        except (IndexError, ValueError) as error:
            raise measure.MeasureError(f"unreadable raw record: {line.strip()}") from error
    return records


def saturation_margin_v(polarity, vds, vdsat):
    """Vds less Vdsat, both taken as magnitudes for a PMOS."""
    if polarity == "pmos":
        return abs(vds) - abs(vdsat)
    if polarity == "nmos":
        return vds - vdsat
    raise measure.MeasureError(f"unknown device polarity {polarity}")


def range_figures(records):
    """Gain and each device's saturation margin at both ends of the output range."""
    result = {}
    gains, margins = {}, {}
    for end, label in ((1, "hi"), (-1, "lo")):
        if end not in records["end"]:
            raise measure.MeasureError(f"no operating point at the {label} end of the range")
        _, out_ac, in_ac = records["end"][end]
        if in_ac == 0:
            raise measure.MeasureError(f"no input at the {label} end of the range")
        gains[label] = 20.0 * np.log10(abs(out_ac / in_ac))
        result[f"gain_{label}_db"] = gains[label]
        for device in STACK:
            if (end, device) not in records["device"]:
                raise measure.MeasureError(f"no record of {device} at the {label} end")
            margin = 1e3 * saturation_margin_v(*records["device"][(end, device)])
            margins[f"{device}_{label}"] = margin
            result[f"margin_{device}_{label}_mv"] = margin
    result["gain_min_db"] = measure.worst(gains, lowest=True)[1]
    result["sat_margin_min_mv"] = measure.worst(margins, lowest=True)[1]
    return result


def op_move_mv(records):
    """Largest move of a measured node from the operating point to the settled transient."""
    moves = {}
    for node in OP_NODES:
        if node not in records["op"] or node not in records["tran"]:
            raise measure.MeasureError(f"node {node} lacks its operating point or its transient level")
        moves[node] = 1e3 * abs(records["tran"][node] - records["op"][node])
    return measure.worst(moves, lowest=False)[1]


def common_mode_shift(folder, deck_shift):
    """The clocked copy's output common mode over vcm, checked against the deck's own average."""
    data = measure.read_wrdata(folder / "ota_loop_cm.txt", 2)
    time, common, vcm = data[:, 0], data[:, 1], data[:, 2]
    keep = time >= CM_FROM
    if keep.sum() < 2:
        raise measure.MeasureError("the clocked run ends before the common mode is read")
    shift = np.trapezoid(common[keep], time[keep]) / (time[keep][-1] - time[keep][0]) - vcm[-1]
    if deck_shift is None:
        raise measure.MeasureError("the deck printed no common-mode shift")
    if abs(shift - deck_shift) > CM_AGREE_V:
        raise measure.MeasureError(f"common-mode shift {shift:.6g} V against the deck's {deck_shift:.6g} V")
    return shift


def loop_figures(folder):
    freq, (phase1, phase2, open_loop) = measure.read_wrdata_complex(folder / "ota_loop_dm.txt", 3)
    result = {}
    result["pm_phase1_deg"], result["crossover_phase1_hz"] = measure.phase_margin(freq, phase1)
    result["pm_phase2_deg"], result["crossover_phase2_hz"] = measure.phase_margin(freq, phase2)
    _, result["ugf_hz"] = measure.phase_margin(freq, open_loop)
    result["dc_gain_db"] = 20.0 * np.log10(abs(open_loop[0]))
    common = {}
    for phase in (1, 2):
        freq, (loop,) = measure.read_wrdata_complex(folder / f"ota_loop_cm{phase}.txt", 1)
        common[phase], result[f"cm_crossover_phase{phase}_hz"] = measure.phase_margin(freq, loop)
        result[f"cm_pm_phase{phase}_deg"] = common[phase]
    result["cm_pm_deg"] = min(common.values())
    return result


def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    text = log.read_text()
    records = raw_records(text)
    result = {"op_fallbacks": fallbacks(text)}
    result["cm_shift_mv"] = 1e3 * common_mode_shift(folder, records["cm_shift"])
    result.update(loop_figures(folder))
    result.update(range_figures(records))
    result["op_tran_diff_mv"] = op_move_mv(records)
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
