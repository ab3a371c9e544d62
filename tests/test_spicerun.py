import re

import pytest

import spicerun

FLAT = """* a flat block
.subckt blk a b out vdd vss
X0 out x1_g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=1
X1 x1_g x1_g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X2 out net_1 vss sky130_fd_pr__res_high_po_1p41 l=10
X3 net_1 x1_vs vss sky130_fd_pr__res_high_po_1p41 l=10
X4 out mid vss sky130_fd_pr__res_high_po_1p41 l=10
X5 mid a vss sky130_fd_pr__res_high_po_1p41 l=10
X6 a out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 a x1_g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X8 mid2 out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 mid2 a vss vss sky130_fd_pr__nfet_03v3_nvt ad=1 pd=1 as=1 ps=1 w=1 l=0.5
Cw0 out vss 1f
Cw1 out x1_g 1f
Cw2 mid2 x1_g 1f
.ends blk
"""


def nets_of(text, name):
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] == name:
            return tok[1:]
    raise KeyError(name)


def test_split_moves_the_inner_side_only():
    out = spicerun.split_net(FLAT, "blk", "out", "x1_", set())
    for name in ("X0", "X2", "Cw1"):
        assert "out_d" in nets_of(out, name) and "out" not in nets_of(out, name)[:2]
    # X8 reaches the inner net x1_g only through the wiring capacitance Cw2
    for name in ("X4", "X6", "X8", "Cw0"):
        assert "out" in nets_of(out, name) and "out_d" not in nets_of(out, name)
    # the path from X4 through mid ends at the port a, which the inner gate X7 also
    # touches: ports stop the search
    assert nets_of(out, "X5") == nets_of(FLAT, "X5")


def test_split_fails_without_two_sides():
    with pytest.raises(spicerun.SpiceError):
        spicerun.split_net(FLAT, "blk", "out", "x9_", set())
    with pytest.raises(spicerun.SpiceError):
        spicerun.split_net(FLAT, "blk", "nonet", "x1_", set())
    with pytest.raises(spicerun.SpiceError):
        spicerun.split_net(FLAT, "other", "out", "x1_", set())


def test_rewire_and_add_lines():
    text, count = spicerun.rewire(FLAT, "blk", lambda nets, model: "nfet" in model and nets[1] == "x1_g",
                                  0, "probe")
    assert count == 2
    assert nets_of(text, "X1")[0] == "probe" and nets_of(text, "X7")[0] == "probe"
    assert nets_of(text, "X0")[0] == "out"
    text = spicerun.add_lines(text, "blk", ["Vp x1_g probe 0"])
    lines = text.splitlines()
    assert lines.index("Vp x1_g probe 0") == lines.index(".ends blk") - 1


def test_flat_or_schematic():
    schematic = ".subckt top a b\nX1 a b culmen_ota\n.ends top\n"
    assert spicerun.is_flat(FLAT, "blk")
    assert not spicerun.is_flat(schematic, "top")
    assert not spicerun.is_flat(FLAT, "top")
    assert not spicerun.defines(spicerun.drop_subckt(FLAT, "blk"), "blk")


def test_garbled_element_line_fails():
    bad = FLAT.replace("Cw0 out vss 1f", "X9 out vss nomodel w=1")
    with pytest.raises(spicerun.SpiceError):
        spicerun.split_net(bad, "blk", "out", "x1_", set())


RC_DECK = """* rc
V1 a 0 dc 1
R1 a b 1k
C1 b 0 1n
.control
echo "marker line"
tran 1n {stop}
wrdata rc.txt v(b)
.endc
.end
"""


def test_run_writes_its_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = spicerun.run("rc", RC_DECK.format(stop="1u"), ["rc.txt"])
    assert "marker line" in log and (tmp_path / "rc.txt").is_file()


def test_run_stops_on_a_matching_line(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicerun.SpiceError, match="stopped on: marker line"):
        spicerun.run("rc", RC_DECK.format(stop="10"), ["rc.txt"], timeout=60,
                     stop_on=re.compile("marker"))


def test_run_fails_on_a_missing_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicerun.SpiceError, match="no other.txt"):
        spicerun.run("rc", RC_DECK.format(stop="1u"), ["rc.txt", "other.txt"])


def test_environment_names_biquad_2_as_the_netlist_brings_it():
    drawn = spicerun.environment(".subckt culmen_bq2 vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8\n.ends\n")
    assert "v(xdut.xbq2.x1_d1)" in drawn and "xdut.xbq2.x1.d1" not in drawn
    schematic = spicerun.environment(".subckt culmen_bq2 vdd vss\nX1 vdd vss ap an culmen_ota\n.ends\n")
    assert "v(xdut.xbq2.x1.d1)" in schematic and "v(xdut.xbq2.x2.x2)" in schematic
    assert "xbq2.x1_" not in schematic and "xbq2.x2_" not in schematic
    # biquad 1 is the schematic either way
    assert "v(xdut.xbq1.x1.d1)" in drawn and "v(xdut.xbq1.x1.d1)" in schematic
    assert not any(ln.lower().startswith(".include") for ln in schematic.splitlines())
    missing = spicerun.environment(".subckt culmen_ota vdd vss\n.ends\n")
    assert "v(xdut.xbq2.x1.d1)" in missing


def test_ota_of_each_place():
    assert spicerun.ota_of("bq1", "X1") == "culmen_ota_lo"
    assert spicerun.ota_of("bq1", "X2") == "culmen_ota"
    assert spicerun.ota_of("bq2", "X1") == "culmen_ota"
    with pytest.raises(spicerun.SpiceError):
        spicerun.ota_of("bq2", "X3")
