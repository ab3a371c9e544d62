"""Tests of design/ota_lo.py: biquad 1's first OTA derived from culmen_ota."""
import pytest

import ota_lo

OTA = (ota_lo.ROOT / "cells" / "culmen_ota.spice").read_text()


def test_cell_file_is_current():
    assert ota_lo.main(["--check"]) == 0


def test_only_the_pair_changes():
    new = ota_lo.variant(OTA).splitlines()
    pair = [ln for ln in new if ln.split()[:1] in (["XM1"], ["XM2"])]
    assert len(pair) == 2
    for ln in pair:
        assert " w=240 l=2 " in ln and "ad=69.6 as=69.6 pd=480.58 ps=480.58" in ln
    def others(lines):
        return {ln for ln in lines if ln.startswith("X") and ln.split()[0] not in ("XM1", "XM2")}
    assert others(OTA.splitlines()) == others(new)
    assert new[2].startswith(".subckt culmen_ota_lo ") and new[-1] == ".ends culmen_ota_lo"


def test_missing_pair_fails():
    text = "\n".join(ln for ln in OTA.splitlines() if not ln.startswith("XM2 "))
    with pytest.raises(SystemExit):
        ota_lo.variant(text)


def test_wrong_title_fails():
    with pytest.raises(SystemExit):
        ota_lo.variant("* something else\n" + OTA)
