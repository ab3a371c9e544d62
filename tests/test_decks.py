"""The decks that benches testpath and power build: what each run sets and writes."""
import pytest

import power
import spicerun
import testpath


def captured(module, monkeypatch):
    seen = {}

    def run(name, text, outputs):
        seen["text"], seen["outputs"] = text, outputs
        raise spicerun.SpiceError("deck only")

    monkeypatch.setattr(module.filter_bench, "deck", lambda title, params, analysis:
                        params + "\n.control\n" + analysis + "\n.endc")
    monkeypatch.setattr(module.spicerun, "run", run)
    assert module.main() == 1
    return seen


def test_testpath_runs_in_order(monkeypatch):
    seen = captured(testpath, monkeypatch)
    lines = seen["text"].splitlines()
    writes = [ln for ln in lines if ln.startswith("wrdata")]
    assert writes == ["wrdata tp_sel0.txt tp vi m1 vo", "wrdata tp_sel1.txt tp vi m1 vo",
                      "wrdata tp_c7.txt m1 vo"]
    assert seen["outputs"] == ["tp_sel0.txt", "tp_sel1.txt", "tp_c7.txt"]
    assert ".param code1=8 code2=8 tsel=0 ten=1" in lines
    # tsel goes to 1 between the first two sweeps, the codes to 7 before the last
    at = {ln: i for i, ln in enumerate(lines)}
    assert at[writes[0]] < at["alterparam tsel = 1"] < at[writes[1]]
    assert at[writes[1]] < at["alterparam code1 = 7"] < at[writes[2]]
    assert at[writes[1]] < at["alterparam code2 = 7"] < at[writes[2]]
    assert "let tp = v(tpp) - v(tpn)" in lines and "let m1 = v(xdut.m1p) - v(xdut.m1n)" in lines


def test_power_runs_step_00_then_11(monkeypatch):
    seen = captured(power, monkeypatch)
    lines = seen["text"].splitlines()
    at = {ln: i for i, ln in enumerate(lines)}
    assert seen["outputs"] == ["power.txt", "power18.txt"]
    assert "ten=0" in lines[0]
    assert (at["wrdata power.txt idd vdd"] < at["alterparam gstep = 3"] < at["reset"]
            < at["wrdata power18.txt idd vdd"])
    assert sum(ln.startswith("tran 20n 40u") for ln in lines) == 2


def test_search_code_alters_put_each_bit_on_its_source():
    import filter as filter_bench
    lines = filter_bench.code_alters(5)
    # code 5 is 0101: bits 0 and 2 high on both words, 1 and 3 low
    assert "alter v10 dc = 1.8" in lines and "alter v12 dc = 1.8" in lines
    assert "alter v11 dc = 0" in lines and "alter v13 dc = 0" in lines
    assert "alter v20 dc = 1.8" in lines and "alter v23 dc = 0" in lines
    assert len(lines) == 8
    # code 8 against code 1: the MSB and the LSB are not swapped
    assert "alter v13 dc = 1.8" in filter_bench.code_alters(8)
    assert "alter v10 dc = 0" in filter_bench.code_alters(8)
    assert "alter v10 dc = 1.8" in filter_bench.code_alters(1)
    assert "alter v13 dc = 0" in filter_bench.code_alters(1)
    for bad in (-1, 16):
        with pytest.raises(ValueError):
            filter_bench.code_alters(bad)


def test_search_sources_are_the_environments_word_sources():
    import re
    import filter as filter_bench
    env = (spicerun.ROOT / "benches" / "env_culmen.inc").read_text()
    for src in filter_bench.WORD_SOURCES:
        w, k = src[1], src[2]
        assert re.search(rf"^{src}\s+s{w}{k}\s+0\s+\{{vdd\*bit\(code{w},{k}\)\}}", env,
                         re.I | re.M), src


def test_search_deck_steps_codes_without_reset(monkeypatch):
    import filter as filter_bench
    seen = {}

    def run(name, text, outputs):
        seen["text"] = text
        raise spicerun.SpiceError("deck only")

    monkeypatch.setattr(filter_bench, "deck", lambda title, params, analysis, temp, vdd:
                        f"vdd={vdd} temp={temp}\n" + params + "\n.control\n" + analysis + "\n.endc")
    monkeypatch.setattr(filter_bench.spicerun, "run", run)
    with pytest.raises(spicerun.SpiceError):
        filter_bench.search()
    lines = seen["text"].splitlines()
    assert lines[0] == "vdd=1.8 temp=27"
    assert "reset" not in lines and not any(ln.startswith("alterparam") for ln in lines)
    # one sweep a code, from the reference to the target
    assert sum(ln == "ac lin 3 100000 1.0146e+06" for ln in lines) == 16
    assert "let gr = g[0]" in lines and "let gt = g[2]" in lines
    # the last code's word is on its sources before its two readings
    last = lines.index("alter v13 dc = 1.8", len(lines) - 20)
    assert last < lines.index('echo "searchrow 15 ref $&gr"')


def search_log(monkeypatch, log):
    import filter as filter_bench
    monkeypatch.setattr(filter_bench, "deck", lambda *a, **k: "")
    monkeypatch.setattr(filter_bench.spicerun, "run", lambda name, text, outputs: log)
    return filter_bench


def table_log(ref_hz="100000", target_hz="1.0146E+06"):
    rows = []
    for c in range(16):
        rows += [f"searchfreq {c} {ref_hz} {target_hz}",
                 f"searchrow {c} ref -1.40", f"searchrow {c} target {-1.2 - 1.3 * c:.2f}"]
    return "\n".join(rows)


def test_search_reads_its_table(monkeypatch):
    filter_bench = search_log(monkeypatch, table_log())
    code, table = filter_bench.search()
    assert table[0] == (-1.40, -1.2) and table[15] == (-1.40, -1.2 - 1.3 * 15)
    assert 0 <= code <= 15


@pytest.mark.parametrize("ref, target", [("1.0146E+06", "100000"), ("200000", "1.0146E+06"),
                                         ("100000", "2.0292E+06")])
def test_search_refuses_other_frequencies(monkeypatch, ref, target):
    import meas
    filter_bench = search_log(monkeypatch, table_log(ref, target))
    with pytest.raises(meas.MeasureError, match="not at"):
        filter_bench.search()


@pytest.mark.parametrize("log", [
    table_log().replace("searchfreq 3 100000 1.0146E+06", "searchfreq 3 100000"),
    table_log().replace("searchfreq 3 100000 1.0146E+06\n", ""),
    table_log().replace("searchrow 9 target", "searchrow 9 tgt"),
    "",
])
def test_search_fails_on_a_garbled_or_short_table(monkeypatch, log):
    import meas
    filter_bench = search_log(monkeypatch, log)
    with pytest.raises(meas.MeasureError):
        filter_bench.search()
