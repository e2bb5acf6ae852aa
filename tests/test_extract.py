import shutil
import stat
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cedar_peak import cli, extract
from cedar_peak.layout import build_cell
from cedar_peak.extract import ExtractionError
from cedar_peak.netlist import PORTS
from cedar_peak.spice import SimulationError, kit_root

ROOT = Path(__file__).resolve().parent.parent
INNER = {"c1p", "c1n", "tail", "vcas", "vb"}

EXTRACTED = """*** NGSPICE file created by KLayout-PEX 0.11.1

.SUBCKT pcf_stage inp inn outp outn ibias vcc vee c1n c1p
+ tail vcas
X$1 c1p.P0.Metal2 inp.P0.Metal2 tail.P0.Metal1 vee npn13G2 le=9e-07
+ we=7e-08 Nx=1 m=1
X$2 vee.P1.Metal1 vee.P0.Metal2 vee.P3.Metal1 vee npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
Rext_1 c1n c1n.$105.Metal3 0.5324
Cext_41 c1n.$103.Metal3 c1p 0.0540181f
.ENDS pcf_stage
"""

PROBLEMS = [
    "the netlist has ports without pin in the schematic: c1n, c1p, tail and 1 more",
    "the schematic has Σ m = 1 of class npn13G2, the LVS netlist 2",
]
SCHEMATIC = ".subckt pcf_stage inp inn outp outn ibias vcc vee\nXQ1p0 c1p inp tail vee npn13G2 Nx=1\nXRV0 c1n vcas vee rppd w=1u l=2u b=0\n.ends pcf_stage\n"


def test_cut_keeps_the_seven_ports_and_every_other_line():
    text = extract.cut(EXTRACTED, "pcf_stage", INNER, "x.spice")
    lines = text.splitlines()
    assert lines[2] == ".SUBCKT pcf_stage " + " ".join(PORTS)
    assert lines[:2] + lines[3:] == EXTRACTED.splitlines()[:2] + EXTRACTED.splitlines()[4:]


@pytest.mark.parametrize(
    "garbled, reason",
    [
        (EXTRACTED.replace(".SUBCKT pcf_stage", "* pcf_stage"), "0 .SUBCKT"),
        (EXTRACTED + EXTRACTED, "2 .SUBCKT"),
        (EXTRACTED.replace(".SUBCKT pcf_stage inp", ".SUBCKT cdp_stage inp"), "names cdp_stage"),
        (EXTRACTED.replace(".SUBCKT pcf_stage inp inn outp outn ibias vcc vee c1n c1p\n+ tail vcas", ".SUBCKT"), "names no cell"),
        (EXTRACTED.replace(" ibias vcc", " vcc"), "lacks the ports ibias"),
        (EXTRACTED.replace("+ tail vcas", "+ tail vcas stray"), "no net of the schematic: stray"),
        (EXTRACTED.replace(".ENDS pcf_stage", ""), "no .ENDS"),
    ],
)
def test_cut_fails_on_a_garbled_or_missing_subckt(garbled, reason):
    with pytest.raises(ExtractionError, match=reason):
        extract.cut(garbled, "pcf_stage", INNER, "x.spice")


def test_the_two_known_problems_of_kpex_pass_once_confirmed():
    extract.accept(PROBLEMS, extract.joined(EXTRACTED), SCHEMATIC)


@pytest.mark.parametrize(
    "problems, reason",
    [
        (["the schematic has pins without port in the netlist: ibias"], "pins without port"),
        (["the schematic has Σ m = 1 of class npn13G2, the LVS netlist 3"], "1 of its netlist's 2 are dummies"),
        (["the schematic has Σ m = 1 of class npn13G2, the LVS netlist 1"], "1 of its netlist's 2 are dummies"),
        (["the schematic has Σ m = 2 of class npn13G2, the LVS netlist 3"], "which has 1"),
    ],
)
def test_any_other_problem_of_kpex_fails(problems, reason):
    with pytest.raises(ExtractionError, match=reason):
        extract.accept(problems, extract.joined(EXTRACTED), SCHEMATIC)


def logs(folder, ac, dc):
    for bench, text in (("ac", ac), ("dc", dc)):
        (folder / bench).mkdir(parents=True)
        (folder / bench / "run.out").write_text(text)


AC = "gain_db             =  1.725818e+01\ngain_peak           =  1.726368e+01 at=  6.925334e+08\nbw_ghz = 25.89\npeaking_db = 0.0055\n"
DC = "idd_ma = 8.0136\nvce_max_v = 1.15\n"


def test_table_reads_each_figure(tmp_path):
    logs(tmp_path, AC, DC)
    values = extract.row(tmp_path)
    assert values == {"gain_db": 17.25818, "bw_ghz": 25.89, "peaking_db": 0.0055, "idd_ma": 8.0136}
    table = extract.table("pcf_stage", "estimate", [("tt", values)])
    assert "| tt | estimate | 17.26 | 25.89 | 0.0055 | 8.014 |" in table


@pytest.mark.parametrize("ac, dc", [(AC.replace("bw_ghz = 25.89\n", ""), DC), (AC, DC.replace("idd_ma = 8.0136\n", "")), (AC.replace("1.725818e+01", "nan"), DC)])
def test_table_fails_on_a_missing_figure(tmp_path, ac, dc):
    logs(tmp_path, ac, dc)
    with pytest.raises(SimulationError):
        extract.row(tmp_path)


def test_table_fails_without_a_log(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        extract.row(tmp_path)


def project(tmp_path, gds=True):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "pcf_stage.spice", tmp_path / "cells")
    if gds:
        (tmp_path / "build" / "gds").mkdir(parents=True)
        (tmp_path / "build" / "gds" / "pcf_stage.gds").write_bytes(b"not read before kpex is found")
    return tmp_path


@pytest.mark.parametrize("cells", [("pcf_stage", "cdp_stage"), ("cdp_stage", "pcf_stage")])
def test_the_cells_extracted_at_once_keep_their_own_netlists_and_tables(tmp_path, monkeypatch, cells):
    root = project(tmp_path)
    shutil.copy(ROOT / "cells" / "cdp_stage.spice", root / "cells")
    shutil.copytree(ROOT / "benches", root / "benches")
    (root / "build" / "gds" / "cdp_stage.gds").write_bytes(b"not read by the stand-in extractor")
    gains = {"pcf_stage": 15.0, "cdp_stage": 11.0}

    def netlist_text(paths, extractor, kpex):
        return f"* stand-in netlist of {paths.cell}\n", 1.0

    def run(deck, folder, names=()):
        cell = "pcf_stage" if "stand-in netlist of pcf_stage" in Path(deck.split(".include ")[1].split()[0]).read_text() else "cdp_stage"
        folder.mkdir(parents=True, exist_ok=True)
        lines = {"ac": f"gain_db = {gains[cell]}\nbw_ghz = {gains[cell] + 1}\npeaking_db = 0.5\n", "dc": f"idd_ma = {gains[cell] / 2}\n"}
        (folder / "run.out").write_text(lines[folder.name])
        return {}

    monkeypatch.setattr(extract, "netlist_text", netlist_text)
    monkeypatch.setattr(extract.spice, "run", run)
    extract.main(list(cells), ["tt", "slow_hot"], "estimate", None, root, ROOT / "signoff/pcf_stage.limits.toml")
    for cell, gain in gains.items():
        assert (root / "build" / "pex" / f"{cell}.spice").read_text() == f"* stand-in netlist of {cell}\n"
        table = (root / "build" / "pex" / cell / "table.md").read_text()
        assert f"| tt | estimate | {gain:.4g} | {gain + 1:.4g} | 0.5 | {gain / 2:.4g} |" in table
        assert f"| slow_hot | estimate | {gain:.4g} |" in table



def stand_in(tmp_path, monkeypatch, failing):
    """A project whose stand-in ngspice fails every run of the folders in failing under the solver settings listed there."""
    root = project(tmp_path)
    (root / "build" / "gds" / "pcf_stage.gds").write_bytes(b"not read by the stand-in extractor")
    shutil.copytree(ROOT / "benches", root / "benches")
    tried = []

    def run(deck, folder, names=()):
        solver = deck.splitlines()[1]
        tried.append((folder.parent.name, folder.name, solver))
        folder.mkdir(parents=True, exist_ok=True)
        if solver in failing.get((folder.parent.name, folder.name), ()):
            (folder / "run.out").write_text("Error: Transient op failed, timestep too small\n")
            raise SimulationError(f"{folder}: Error: Transient op failed, timestep too small")
        number = extract.SOLVERS.index(solver)
        lines = {"ac": f"gain_db = 15\nbw_ghz = 20\npeaking_db = 0.5\n", "dc": f"idd_ma = {8 + number}\n"}
        (folder / "run.out").write_text(lines[folder.name])
        return {}

    monkeypatch.setattr(extract, "netlist_text", lambda paths, extractor, kpex: (f"* stand-in netlist of {paths.cell}\n", 1.0))
    monkeypatch.setattr(extract.spice, "run", run)
    return root, tried


def test_a_run_without_an_operating_point_takes_the_next_solver_setting(tmp_path, monkeypatch):
    root, tried = stand_in(tmp_path, monkeypatch, {("slow_hot", "dc"): extract.SOLVERS[:1]})
    extract.main(["pcf_stage"], ["tt", "slow_hot"], "estimate", None, root, ROOT / "signoff/pcf_stage.limits.toml")
    table = (root / "build" / "pex" / "pcf_stage" / "table.md").read_text()
    # the figures of slow_hot come from the second setting, and tt keeps the first
    assert "| slow_hot | estimate | 15 | 20 | 0.5 | 9 |" in table and "| tt | estimate | 15 | 20 | 0.5 | 8 |" in table
    assert f"but the dc run at slow_hot with '{extract.SOLVERS[1]}'" in table
    assert [solver for corner, bench, solver in tried if (corner, bench) == ("slow_hot", "dc")] == list(extract.SOLVERS[:2])
    assert sum(1 for corner, bench, solver in tried if (corner, bench) != ("slow_hot", "dc")) == 3


def test_a_run_that_no_setting_settles_fails_and_writes_no_table(tmp_path, monkeypatch):
    root, _ = stand_in(tmp_path, monkeypatch, {("tt", "ac"): extract.SOLVERS})
    with pytest.raises(SimulationError, match="no solver setting ran .*tt/ac clean; the first said .*timestep too small"):
        extract.main(["pcf_stage"], ["tt", "slow_hot"], "estimate", None, root, ROOT / "signoff/pcf_stage.limits.toml")
    assert not (root / "build" / "pex" / "pcf_stage" / "table.md").exists()


def test_a_missing_gds_fails_and_writes_nothing(tmp_path, capsys):
    root = project(tmp_path, gds=False)
    assert cli.main(["extract", "pcf_stage", "--extractor", "estimate", "--root", str(root), "--limits", str(ROOT / "signoff/pcf_stage.limits.toml")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "pcf_stage.gds is missing" in error
    assert not (root / "build" / "pex").exists()


def test_a_missing_kpex_fails(tmp_path, capsys):
    root = project(tmp_path)
    missing = tmp_path / "nokpex" / "bin" / "kpex"
    arguments = ["extract", "pcf_stage", "--extractor", "kpex", "--kpex", str(missing), "--root", str(root)]
    assert cli.main(arguments + ["--limits", str(ROOT / "signoff/pcf_stage.limits.toml")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"klayout-pex is not installed at {missing}" in error
    assert not (root / "build" / "pex").exists()


def test_auto_takes_kpex_only_where_it_is_installed(tmp_path):
    assert extract.choose("auto", tmp_path / "nokpex") == "estimate"
    fake = tmp_path / "kpex"
    fake.write_text("#!/bin/sh\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    assert extract.choose("auto", fake) == "kpex"
    assert extract.choose("estimate", fake) == "estimate"


def test_an_unknown_corner_fails(capsys):
    assert cli.main(["extract", "pcf_stage", "--corner", "tt", "nocorner", "--root", str(ROOT)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "unknown corner 'nocorner'" in error


def track(path):
    """A Metal3 track vcas, 40 um by 0.5 um, and a Metal1 track tail that reaches a Metal2 pad through one Via1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("track")
    cell.shapes(layout.layer(30, 0)).insert(db.Box(0, 0, 40000, 500))
    cell.shapes(layout.layer(30, 25)).insert(db.Text("vcas", db.Trans(db.Vector(1000, 250))))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 5000, 10000, 5300))
    cell.shapes(layout.layer(19, 0)).insert(db.Box(9000, 5055, 9190, 5245))
    cell.shapes(layout.layer(10, 0)).insert(db.Box(8900, 4900, 9900, 5900))
    cell.shapes(layout.layer(10, 25)).insert(db.Text("tail", db.Trans(db.Vector(9400, 5400))))
    layout.write(str(path))


def hand(area, perimeter, thickness, below):
    """Sakurai and Tamaru's line over a plane, with the dielectrics below in series."""
    height = sum(layer[0] for layer in below)
    permittivity = 8.8541878128e-18 * height / sum(layer[0] / layer[1] for layer in below)
    return permittivity * (1.15 * area / height + 1.40 * (thickness / height) ** 0.222 * perimeter)


def test_estimate_of_a_track_against_hand_calculation(tmp_path):
    track(tmp_path / "track.gds")
    itf = extract.read_itf(kit_root() / "ihp-sg13g2" / extract.ITF)
    found = extract.capacitances(extract.Drawing(tmp_path / "track.gds", "track"), itf)

    # thickness in um and relative permittivity of the dielectrics below each metal, from sg13g2_typ.itf
    substrate = [(0.64, 4.1), (0.04, 6.5), (0.4, 3.95), (0.4, 8.85)]
    metal2 = [(0.92, 4.1)] + substrate
    metal3 = [(1.03, 4.1)] + metal2

    # about 3.1 fF, nine tenths of it from the edges of the narrow track
    vcas = hand(40 * 0.5, 2 * (40 + 0.5), 0.49, metal3)
    tail = hand(10 * 0.3, 2 * (10 + 0.3), 0.42, substrate) + hand(1.0, 4.0, 0.49, metal2)
    assert vcas == pytest.approx(3.11e-15, rel=0.01)
    assert found["vcas"] == pytest.approx(vcas, rel=0.01)
    assert found["tail"] == pytest.approx(tail, rel=0.01)
    assert set(found) == {"vcas", "tail"}


def test_a_net_without_label_fails(tmp_path):
    track(tmp_path / "track.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "track.gds"))
    layout.top_cell().shapes(layout.layer(30, 0)).insert(db.Box(0, 9000, 4000, 9500))
    layout.write(str(tmp_path / "stray.gds"))
    with pytest.raises(ExtractionError, match="has no label"):
        extract.Drawing(tmp_path / "stray.gds", "track")


def fake_kpex(folder, exit_code, errors):
    """A kpex that writes the result file and netlist of a real run of version 0.11.1, without extracting."""
    script = folder / "kpex"
    result = {"kpex_version": "0.11.1", "exit_code": exit_code, "errors": errors, "check_problems": PROBLEMS}
    script.write_text(
        f"#!{sys.executable}\n"
        "import json, sys\n"
        "arguments = sys.argv[1:]\n"
        "where = {key: arguments[arguments.index(key) + 1] for key in ('--out-result', '--out-netlist')}\n"
        f"open(where['--out-netlist'], 'w').write({EXTRACTED!r})\n"
        f"json.dump({result!r}, open(where['--out-result'], 'w'))\n"
        f"sys.exit({exit_code})\n"
    )
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def test_kpex_netlist_is_cut_and_names_its_extractor(tmp_path):
    root = project(tmp_path)
    (root / "cells" / "pcf_stage.spice").write_text(SCHEMATIC)
    text = extract.run_kpex(extract.Paths(root, "pcf_stage"), fake_kpex(tmp_path, 0, []))
    lines = text.splitlines()
    assert lines[0].startswith("* pcf_stage extracted by klayout-pex 0.11.1")
    assert ".SUBCKT pcf_stage " + " ".join(PORTS) in lines


def test_a_failed_kpex_run_fails(tmp_path):
    root = project(tmp_path)
    with pytest.raises(ExtractionError, match="klayout-pex failed on pcf_stage: LVS found no cell"):
        extract.run_kpex(extract.Paths(root, "pcf_stage"), fake_kpex(tmp_path, 2, ["LVS found no cell\nmore"]))


def test_estimate_of_the_drawn_stage(tmp_path):
    root = project(tmp_path, gds=False)
    shutil.copy(ROOT / "cells" / "pcf_stage.json", root / "cells")
    build_cell("pcf_stage", root=root)
    text = extract.estimate(extract.Paths(root, "pcf_stage"))
    lines = text.splitlines()
    assert lines[0].startswith("* pcf_stage, own estimate of cedar-peak extract")
    assert lines[1] == ".subckt pcf_stage " + " ".join(PORTS)

    schematic = [line.split() for line in (root / "cells" / "pcf_stage.spice").read_text().splitlines() if line.startswith("X")]
    estimated = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert len(estimated) == len(schematic)
    for words in schematic:
        drawn = estimated[words[0]]
        assert [word if "=" in word else extract.base(word) for word in drawn[1:]] == words[1:]
        if words[-2] == "npn13G2":
            assert drawn[1:4] == [f"{net}__{words[0]}_{pin}" for net, pin in zip(words[1:4], "cbe")]

    resistors = [line.split() for line in lines if line.startswith("R")]
    assert resistors and all(0 < float(words[3]) < 100 for words in resistors)
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("C")}
    nets = {net for words in schematic for net in [word for word in words[1:] if "=" not in word][:-1]} - {"vee"}
    assert set(capacitors) == nets
    # The Metal1 straps between the segments of a resistor string hold a few tenths of a fF.
    assert all(1e-16 < value < 1e-12 for value in capacitors.values())
    assert min(capacitors[net] for net in ("c1p", "c1n", "outp", "outn", "tail")) > 1e-15
