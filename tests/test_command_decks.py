# ============================================================================
# test_command_decks.py  -  no command deck defines a listed cell twice
# ============================================================================
# signoff drops a listed cell's own definition only from plain decks, and
# ngspice keeps the first of two definitions with no more than a warning.
# Each command bench's command must take --decks-only, write its decks into
# $SIGNOFF_DIR and run nothing.

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("integ1", "integ1_top")

# benches that run no SPICE deck: capgeom reads the netlist's geometry, the
# logic benches run Icarus and the flow runs OpenROAD
NO_DECKS = {"capgeom": "benches", "logic_bench": "verif", "logic_reset": "verif", "flow": "flow"}

# signoff's header and the model bench's mismatch copies of it carry the
# kit's model libraries
HEADER = "header.spice"
HEADER_TEXT = ".lib /nowhere/cornerMOSlv.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"

INCLUDE = re.compile(r"""^\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def configuration(path: Path) -> dict:
    """Benches and listed cells of a configuration and the files it includes."""
    text = tomllib.loads(path.read_text())
    found = {"bench": list(text.get("bench", [])),
             "cells": list(text.get("library", {}).get("cells", []))
             + [entry["name"] for entry in text.get("cell", [])]}
    if "include" in text:
        below = configuration(ROOT / text["include"])
        found = {key: below[key] + found[key] for key in found}
    return found


def command_benches() -> list[tuple[str, dict, list[str]]]:
    benches = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = configuration(path)
        benches += [(f"{path.name}:{entry['name']}", entry, sorted(set(config["cells"])))
                    for entry in config["bench"]
                    if "command" in entry and entry["name"] not in NO_DECKS]
    return benches


def definitions(deck: Path, seen=()) -> list[tuple[str, Path]]:
    """Every subcircuit defined in a deck and the files it includes, with its file."""
    found, control = [], False
    for line in deck.read_text(errors="replace").splitlines():
        line = line.strip()
        word = line.split()[0].lower() if line else ""
        control = word == ".control" or control and word != ".endc"
        if control or not line or line.startswith("*"):
            continue
        if match := SUBCKT.match(line):
            found.append((match[1].lower(), deck))
        elif match := INCLUDE.match(line):
            if match[1].lower() == "lib":
                if deck.name != HEADER:
                    raise AssertionError(f"{deck}: {line}: a command deck takes its models from $SIGNOFF_HEADER")
                continue
            name = os.path.expandvars(match[2].replace("$ROOT", str(ROOT)))
            other = (deck.parent / name).resolve()
            if not other.is_file():
                raise AssertionError(f"{deck}: {line}: no such file")
            if other in seen:
                raise AssertionError(f"{deck}: {line}: included in a loop")
            found += definitions(other, (*seen, deck.resolve()))
    return found


def write_decks(command: str, folder: Path, cells: list[str]) -> tuple[list[Path], Path]:
    """The decks that a command writes against a netlist that defines cells."""
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    header = folder / HEADER
    header.write_text(HEADER_TEXT)
    runs = folder / "run"
    runs.mkdir()
    environment = os.environ | {
        "SIGNOFF_DIR": str(runs), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1"}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command + " --decks-only"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"{command} --decks-only failed: {done.stderr.strip()[-400:]}"
    decks = sorted(runs.rglob("*.sp"))
    assert decks, f"{command} --decks-only wrote no deck"
    return decks, netlist


def twice(deck: Path) -> dict[str, list[str]]:
    where = {}
    for name, path in definitions(deck):
        where.setdefault(name, []).append(str(path))
    return {name: paths for name, paths in where.items() if len(paths) > 1}


def own_cells(deck: Path, netlist: Path, listed: list[str]) -> list[str]:
    """Listed cells that the deck defines outside its netlist."""
    wanted = {cell.lower() for cell in listed}
    return sorted({name for name, path in definitions(deck) if name in wanted and path != netlist.resolve()})


# ----------------------------------------------------------------------------
# Every command bench of signoff/
# ----------------------------------------------------------------------------

MODEL = {"name": "model", "command": "python3 benches/model_bench.py",
         "cell": ["integ1_top", "ota_fc", "cmfb_sc", "bias_casc", "sw_tg", "sw_n", "clkgen", "testmux",
                  "capbank1", "capbank2", "capbank3", "sg13g2_inv_1"]}


def with_model(benches: list) -> list:
    """The model bench joins the checks before the ladder's configuration lists it."""
    if any(entry["name"] == "model" for _, entry, _ in benches):
        return benches
    listed = sorted(set(configuration(ROOT / "signoff" / "ladder.toml")["cells"]))
    return [*benches, ("ladder.toml:model", MODEL, listed)]


BENCHES = with_model(command_benches())


def test_signoff_has_command_benches():
    assert BENCHES, "no command bench in signoff/: the testmode bench is one"


@pytest.mark.parametrize("label, entry, listed", BENCHES, ids=[bench[0] for bench in BENCHES])
def test_command_deck_defines_each_cell_once(tmp_path, label, entry, listed):
    decks, _ = write_decks(entry["command"], tmp_path, sorted(set(listed) | set(DRAWN)))
    for deck in decks:
        assert not twice(deck), f"{label}: {deck.name} defines {twice(deck)} twice"


@pytest.mark.parametrize("label, entry, listed", BENCHES, ids=[bench[0] for bench in BENCHES])
def test_command_deck_takes_listed_cells_from_netlist(tmp_path, label, entry, listed):
    # with the netlist of its own cell list, a deck that still defines a
    # listed cell would simulate that copy and not the configured one
    decks, netlist = write_decks(entry["command"], tmp_path, entry.get("cell", []))
    for deck in decks:
        assert not own_cells(deck, netlist, listed), (
            f"{label}: {deck.name} defines {own_cells(deck, netlist, listed)}, which cell does not list")


# ----------------------------------------------------------------------------
# The check itself
# ----------------------------------------------------------------------------

def test_definitions_catch_a_second_copy(tmp_path):
    level = tmp_path / "level.sp"
    level.write_text(".SUBCKT integ1 a b\n.ends\n.subckt other a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integ1 a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.include \"{netlist}\"\n.include {level.name}\n.control\n.include nowhere.sp\n.endc\n")
    assert list(twice(deck)) == ["integ1"]
    assert own_cells(deck, netlist, ["integ1", "ota_fc"]) == ["integ1"]
    level.write_text(".subckt other a b\n.ends\n")
    assert twice(deck) == {}


def test_definitions_fail_on_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include missing.sp\n")
    with pytest.raises(AssertionError):
        definitions(deck)


def test_geometry_benches_run_no_simulator():
    for name, folder in NO_DECKS.items():
        assert "ngspice" not in (ROOT / folder / f"{name}.py").read_text()
