import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import make_benches  # noqa: E402
import sequences  # noqa: E402

PRODUCT = make_benches.NETLIST.read_text()
BLOCKS = sequences.SUPPLY.blocks

TOY = """* toy
.subckt top VDD VSS A Y
xa VDD VSS A B inner
xb B VDD VSS Y buf
.ends top
.subckt inner VDD VSS A Y
xbias VDD VSS A
+ Y bias_cell
c1 Y VSS 1f
.ends inner
"""


def split_elements():
    lines, _ = make_benches.split_netlist(PRODUCT, "hesfir", BLOCKS)
    return make_benches.subcircuits("\n".join(lines))


def test_committed_decks_match_the_generator():
    decks = [(bench.name, make_benches.deck(bench)) for bench in sequences.ALL]
    decks.append((f"{sequences.SEQ.name}_tight", make_benches.deck(sequences.SEQ, "tight")))
    for name, text in decks:
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, f"benches/{name}.sp is stale"


def test_each_instance_moves_to_its_own_block_net():
    product = make_benches.subcircuits(PRODUCT)
    split = split_elements()
    want = {"xbias": "VDD_BIAS", "xcmpbias": "VDD_CMPBIAS", "xtr2": "VDD_TAPS", "xplate3_3": "VDD_TAPS",
            "xadd": "VDD_ADD", "xtout": "VDD_TOUT", "xgatein": "VDD_GLUE", "xbufard": "VDD_GLUE"}
    before = {words[0]: words for words in product["hesfir_core"][1]}
    after = {words[0]: words for words in split["split_hesfir_core"][1]}
    for instance, net in want.items():
        assert after[instance] == [net if word == "VDD" else word for word in before[instance]]
    ctrl = {words[0]: words for words in split["split_hesfir"][1]}["xctrl"]
    assert ctrl[1] == "VDD_CTRL" and ctrl[-1] == "hesfir_ctrl"


def test_no_vdd_is_left_and_the_product_cells_keep_their_names():
    split = split_elements()
    assert sorted(split) == ["split_hesfir", "split_hesfir_core"]
    for ports, elements in split.values():
        assert "VDD" not in ports
        assert all("VDD" not in words for words in elements)
    models = [words[-1] for words in split["split_hesfir_core"][1] if words[0].startswith("x")]
    assert models.count("hesfir_tr") == 4
    assert models.count("hesfir_plate") == 7
    ports = split["split_hesfir"][0]
    assert ports[:8] == ["VDD_BIAS", "VDD_CMPBIAS", "VDD_TAPS", "VDD_ADD", "VDD_TOUT", "VDD_GLUE", "VDD_CTRL", "VSS"]


def test_the_supply_deck_meters_every_part_from_the_one_supply():
    deck = make_benches.deck(sequences.SUPPLY)
    lines = deck.splitlines()
    assert ".include cells/hesfir.spice" not in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert ".meas tran iavg AVG i(vdd) FROM=1000.0n TO=1800.0n" in lines
    assert ".meas tran idd_ua param='-iavg*1e6'" in lines
    for part in sequences.SUPPLY.parts:
        assert f"vidd_{part} vdd vdd_{part} 0" in lines
        assert f".meas tran iavg_{part} AVG i(vidd_{part}) FROM=1000.0n TO=1800.0n" in lines
        assert f".meas tran idd_{part}_ua param='iavg_{part}*1e6'" in lines
    assert "iref vdd_ref iref 10u" in lines and "rref vdd_ref iref 10meg" in lines
    # nothing else may hang on the supply node itself
    on_vdd = [line.split()[0] for line in lines if line[:1].isalpha() and "vdd" in line.split()[1:3]]
    assert sorted(on_vdd) == sorted(["vdd", *(f"vidd_{part}" for part in sequences.SUPPLY.parts)])


def test_the_other_decks_keep_the_product_netlist():
    deck = make_benches.deck(sequences.IMPULSE)
    assert ".include cells/hesfir.spice" in deck.splitlines()
    assert "split_" not in deck


def test_a_toy_split():
    lines, order = make_benches.split_netlist(TOY, "top", {"bias": r"xbias", "glue": r"xb"})
    assert order == ["bias", "glue"]
    split = make_benches.subcircuits("\n".join(lines))
    assert split["split_top"][0] == ["VDD_BIAS", "VDD_GLUE", "VSS", "A", "Y"]
    assert split["split_top"][1] == [["xa", "VDD_BIAS", "VSS", "A", "B", "split_inner"],
                                     ["xb", "B", "VDD_GLUE", "VSS", "Y", "buf"]]
    assert split["split_inner"][1][0] == ["xbias", "VDD_BIAS", "VSS", "A", "Y", "bias_cell"]


def test_an_instance_on_vdd_in_no_block_fails():
    with pytest.raises(make_benches.SplitError, match="xb"):
        make_benches.split_netlist(TOY, "top", {"bias": r"xbias"})


def test_a_block_with_no_instance_fails():
    with pytest.raises(make_benches.SplitError, match="ctrl"):
        make_benches.split_netlist(TOY, "top", {"bias": r"xbias", "glue": r"xb", "ctrl": r"xctrl"})


def test_a_device_on_vdd_fails():
    with pytest.raises(make_benches.SplitError, match="c1"):
        make_benches.split_netlist(TOY.replace("c1 Y VSS", "c1 Y VDD"), "top", {"bias": r"xbias", "glue": r"xb"})


def test_an_absent_top_fails():
    with pytest.raises(make_benches.SplitError, match="hesfir"):
        make_benches.split_netlist(TOY, "hesfir", BLOCKS)
