# ============================================================================
# test_stability_deck.py: cell includes of the command-bench decks
# ============================================================================

from benches import decks


def tree(folder):
    (folder / "cells").mkdir()
    (folder / "benches").mkdir()
    (folder / "cells" / "stage.sp").write_text(".subckt stage a b\n.ends\n")
    (folder / "cells" / "slicer.sp").write_text(".subckt slicer a b\n.ends\n")
    (folder / "benches" / "rig.sp").write_text("vref ref 0 1\n")
    bench = folder / "benches" / "pair.sp"
    bench.write_text("title\n.include ../cells/stage.sp\n.include ../cells/slicer.sp\n.include rig.sp\nx1 a b stage\n")
    return bench


def test_cells_of_the_netlist_are_left_out(tmp_path):
    text = decks.inlined(tree(tmp_path), decks.subcircuits(".SUBCKT stage a b\n.ends\n"))
    lines = text.splitlines()
    assert not any("stage.sp" in line for line in lines)
    assert f".include {(tmp_path / 'cells' / 'slicer.sp').resolve()}" in lines
    assert "vref ref 0 1" in lines and "x1 a b stage" in lines


def test_every_cell_is_kept_without_a_netlist_definition(tmp_path):
    lines = decks.inlined(tree(tmp_path), set()).splitlines()
    assert sum(line.startswith(".include") for line in lines) == 2
    assert not any("rig.sp" in line for line in lines)


def test_a_full_netlist_leaves_no_include(tmp_path):
    netlist = ".subckt stage a b\n.ends\n.subckt SLICER a b\n.ends\n"
    lines = decks.inlined(tree(tmp_path), decks.subcircuits(netlist)).splitlines()
    assert not any(line.startswith(".include") for line in lines)


def test_inner_nets_take_their_extracted_names_in_a_flat_stage():
    text = "xh1 xs1.xota.cmc out hold\nlet g = v(xs2.xsw.xcfop.gate) - v(xs2.sump)\n"
    flat = decks.flat_names(text, {"mdac", "comparator"})
    assert "xs1.xota_cmc" in flat and "v(xs2.xsw_xcfop_gate)" in flat and "v(xs2.sump)" in flat
    assert decks.flat_names(text, {"mdac", "ota", "comparator"}) == text


def test_a_parent_cell_is_pasted_with_its_leaf_cells_from_the_netlist(tmp_path):
    bench = tree(tmp_path)
    (tmp_path / "cells" / "top.sp").write_text(".include stage.sp\n.include slicer.sp\n.subckt top a b\nx1 a b stage\n.ends\n")
    bench.write_text("title\n.include ../cells/top.sp\n")
    lines = decks.inlined(bench, decks.subcircuits(".subckt stage a b\n.ends\n")).splitlines()
    assert ".subckt top a b" in lines
    assert not any("stage.sp" in line for line in lines)
    assert f".include {(tmp_path / 'cells' / 'slicer.sp').resolve()}" in lines
    netlist = ".subckt stage a b\n.ends\n.subckt slicer a b\n.ends\n.subckt top a b\n.ends\n"
    assert decks.inlined(bench, decks.subcircuits(netlist)).splitlines() == ["title"]
