import pathlib
import re

import pytest

from scripts import gen_tops

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def texts():
    flavours = gen_tops.read_map(ROOT / "array" / "flavour_map.txt")
    return {key: top.text("map").splitlines() for key, top in gen_tops.tops(flavours).items()}


def test_far_bit_takes_column_31_from_the_slice(texts):
    lines = texts["far_bit"]
    slices = [index for index, line in enumerate(lines) if line.startswith("Xslice")]
    assert len(slices) == 1
    ports = (lines[slices[0]] + " " + lines[slices[0] + 1][1:]).split()[1:-1]
    assert len(ports) == 30 and ports[15] == "wl63_31" and set(ports[:15]) == {"vss"}
    assert ports[16:30] == ["pre_n", "rsel_n3", "wsel3", "wd7", "wen", "sae", "outp7", "outn7",
                            "bl31", "blb31", "dl7_s", "dlb7_s", "vdd", "vss"]

    # no wire, cell, precharge, leg or bit periphery of its own for column 31 and bit 7
    names = [line.split()[0] for line in lines if line.strip()]
    assert [name for name in names if re.search(r"\D31_|_31$", name)] == ["Rwl63_31"]
    assert not set(names) & {"Xpc31", "Xmx31", "Xdlw7", "Xdlbw7", "Xdp7", "Xwd7", "Xsa7"}
    assert "Rwl63_31 wl63_30 wl63_31 sky130_fd_pr__res_generic_l1 w=0.17 l=2.75" in lines

    legs = [line.split() for line in lines if line.endswith(" mux_leg")]
    assert len(legs) == 3 and all(words[3:5] == ["dl7_s", "dlb7_s"] for words in legs)


def test_far_bit_replica_has_its_cell_array_drawn(texts):
    kinds = [line.split()[-1] for line in texts["far_bit"] if line.startswith("X")]
    for kind in ("replica_load", "replica_precharge", "replica_mux_legs", "replica_data_line", "replica_sense_input"):
        assert kinds.count(kind) == 1
    assert "replica_column" not in kinds


def test_whole_top_stays_schematic(texts):
    kinds = [line.split()[-1] for line in texts["whole"] if line.startswith("X")]
    assert "sense_slice" not in kinds and "replica_load" not in kinds
    assert kinds.count("replica_column") == 1 and kinds.count("sense_amp") == 8


def test_a_map_without_lvt_in_column_31_is_refused():
    flavours = gen_tops.read_map(ROOT / "array" / "flavour_map.txt")
    flavours[40][31] = "lvtpg"
    with pytest.raises(ValueError, match="column 31"):
        gen_tops.tops(flavours)
