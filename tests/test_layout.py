import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402

LVTN = core.LAYERS["lvtn"]
TOPS = ["bitcell_svt", "bitcell_lvtpg", "bitcell_lvt", "bitcell_quad", "precharge", "dl_precharge",
        "mux_leg", "write_driver", "sense_amp", "sense_slice", "replica_load", "replica_periphery"]


def shapes(cell, layer):
    number, datatype = core.LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def nmos_gates(cell):
    """Gates below the nwell: poly over diffusion, one polygon a gate"""
    nwell_bottom = min(point[1] for polygon in shapes(cell, "nwell") for point in polygon.points)
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    return [gate for gate in gates if gate.bounding_box()[1][1] < nwell_bottom]


def lvt_gates(cell, gates):
    covered = gdstk.boolean(gates, shapes(cell, "lvtn"), "and")
    return [gate for gate in gates if any(abs(piece.area() - gate.area()) < 1e-6 for piece in covered)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), "--out", str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def test_every_block_is_written_with_its_own_top(built):
    for name in TOPS:
        library = gdstk.read_gds(str(built / f"{name}.gds"))
        assert [cell.name for cell in library.top_level()] == [name]


@pytest.mark.parametrize("flavour, expected", [("svt", 0), ("lvtpg", 2), ("lvt", 4)])
def test_lvt_implant_covers_the_right_gates(flavour, expected):
    cell = core.bitcell(flavour)
    gates = nmos_gates(cell)
    assert len(gates) == 4
    assert len(lvt_gates(cell, gates)) == expected


def test_flavours_share_one_footprint():
    def drawn(flavour):
        cell = core.bitcell(flavour)
        cell.filter([LVTN])
        return sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(4).tolist())))
                      for polygon in cell.polygons)

    assert drawn("svt") == drawn("lvtpg") == drawn("lvt")


def test_lvt_gate_clears_the_svt_gate_on_its_diffusion():
    # Magic's lvtn.3b: 0.415 um between an lvt gate and a non-lvt gate along one diffusion
    cell = core.bitcell("lvtpg")
    gates = nmos_gates(cell)
    lvt = lvt_gates(cell, gates)
    others = [gate for gate in gates if all(gate is not chosen for chosen in lvt)]
    gaps = []
    for a in lvt:
        for b in others:
            (ax0, ay0), (ax1, ay1) = a.bounding_box()
            (bx0, by0), (bx1, by1) = b.bounding_box()
            if ay0 < by1 and by0 < ay1:
                gaps.append(max(bx0 - ax1, ax0 - bx1))
    assert len(gaps) == 4
    assert min(gaps) >= 0.415 - 1e-9


def test_quad_abuts_on_the_cell_pitch():
    quad, _ = core.quad()
    origins = sorted((round(x, 6), round(y, 6)) for x, y in (reference.origin for reference in quad.references))
    width, height = round(core.CELL_WIDTH, 6), round(2 * core.CELL_HEIGHT, 6)
    assert origins == [(0, 0), (0, height), (width, 0), (width, height)]


def test_replica_load_has_four_replica_cells_at_the_far_end():
    load, _ = core.replica_load()
    straps = {}
    for reference in load.references:
        straps.setdefault(reference.cell.name, []).append(reference.origin)
    assert len(straps["bitcell_lvt"]) == sum(core.REPLICA_HEIGHTS) == 392
    assert len(straps["idle_strap"]) == 388
    top_row = round(core.SLICE_ROWS * core.CELL_HEIGHT, 6)
    assert sorted(round(x / core.CELL_WIDTH, 6) for x, y in straps["replica_strap"] if round(y, 6) == top_row) == [0, 1, 2, 3]


def test_replica_periphery_has_six_copies_and_five_sense_amplifiers():
    periphery, _ = core.replica_periphery()
    origins = {}
    for reference in periphery.references:
        origins.setdefault(reference.cell.name, []).append(round(reference.origin[0], 6))
    assert "precharge" not in origins
    for name in ("mux_leg", "dl_precharge", "write_driver"):
        assert len(origins[name]) == core.REPLICA_PERIPHERY_COPIES == 6
    assert len(origins["sense_amp"]) == 5
    steps = sorted(origins["mux_leg"])
    assert [round(b - a, 6) for a, b in zip(steps, steps[1:])] == [core.PERIPHERY_PITCH] * 5
    assert max(origins["sense_amp"]) < max(origins["write_driver"])


def data_line(cell, level, shift=0):
    """met2 shapes centred on a data line's level, moved left by shift"""
    found = []
    for polygon in shapes(cell, "met2"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs((y0 + y1) / 2 - level) < 1e-6:
            found.append((round(x0 - shift, 4), round(x1 - shift, 4)))
    return sorted(found)


def test_every_replica_copy_carries_the_slice_data_line():
    slice_cell, _ = core.sense_slice()
    periphery, _ = core.replica_periphery()
    blocks = core.periphery_blocks()
    level = core.periphery(gdstk.Cell("probe"), blocks, {name: block for name, block, _, _ in blocks})["levels"]["dl"]
    expected = data_line(slice_cell, level)
    assert expected
    pitch = core.PERIPHERY_PITCH
    for copy in range(core.REPLICA_PERIPHERY_COPIES):
        shift = copy * pitch
        window = [(x0, x1) for x0, x1 in data_line(periphery, level, shift) if -1 < x0 and x1 < pitch - 1]
        assert window == expected


# MERGED NETLIST
MERGE_CASES = ROOT / "tests" / "cases" / "merge"


def merged_lines(case):
    import merge
    return merge.merge((MERGE_CASES / case).read_text().splitlines()).splitlines()


def test_merge_joins_parallel_devices_in_either_orientation():
    lines = merged_lines("parallel.spice")
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 3
    idle = next(words for words in devices if words[1:5] == ["bl", "vss", "vss", "vss"])
    sizes = dict(word.split("=") for word in idle[6:])
    assert sizes["m"] == "3"
    assert float(sizes["ad"]) == pytest.approx(0.12) and float(sizes["as"]) == pytest.approx(0.1)
    assert float(sizes["pd"]) == pytest.approx(1.4) and float(sizes["ps"]) == pytest.approx(1.0)
    pull_up = next(words for words in devices if words[5] == "sky130_fd_pr__pfet_01v8")
    assert "m=3" in pull_up
    access = next(words for words in devices if words[2] == "wl")
    assert not any(word.startswith("m=") for word in access)


def test_merge_sums_capacitors_and_drops_shorted_ones():
    lines = merged_lines("parallel.spice")
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert capacitors == {("bl", "vss"): pytest.approx(3.5e-15), ("bl", "wl"): pytest.approx(3e-17)}
    assert "Rfloat0 q 0 1e15" in lines
    assert lines[0].startswith(".subckt pair bl wl vdd vss") and lines[-1] == ".ends pair"


@pytest.mark.parametrize("case", ["garbled.spice", "unknown.spice", "missing.spice"])
def test_merge_refuses_what_it_cannot_read(case, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(MERGE_CASES / case),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "merge:" in result.stderr
    assert not (tmp_path / "out.spice").exists()
