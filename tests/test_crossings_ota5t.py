"""Crossings of volinv_ota5t"""

from pathlib import Path

import pytest

from volinv.ota5t import crossings

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = {"dc_gain": 40.0, "gbw": 10.0, "phase_margin": 60.0}


def figures(**changes):
    found = {"iref_ua": 10.0, "idd_ua": 30.0, "gain_db": 42.0, "gbw_mhz": 14.0, "pm_deg": 87.0, "fp2_mhz": 170.0}
    found.update(changes)
    return found


def test_limits_come_from_the_locked_file():
    assert crossings.limits() == BOUNDS


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(crossings.CrossingError, match="cannot read the limits"):
        crossings.limits(path)


@pytest.mark.parametrize("name, row, edge", [("gain_db", "dc_gain", 40.0), ("gbw_mhz", "gbw", 10.0),
                                             ("pm_deg", "phase_margin", 60.0)])
def test_case_just_past_each_limit_breaks(name, row, edge):
    assert crossings.verdict(figures(**{name: edge}), BOUNDS) == "holds"
    shown = crossings.verdict(figures(**{name: edge - 0.01}), BOUNDS)
    print(shown)
    assert shown.startswith(f"breaks {row} ")


def test_fixed_code_replaces_the_search_once():
    text = (ROOT / "benches" / "ota5t_ac.sp").read_text()
    deck = crossings.fixed_code(text, 0b10110, 5, 3.0)
    print("\n".join(line for line in deck.splitlines() if "vtrim" in line and "alter" in line))
    assert "trim_search.inc" not in deck
    assert "alter vtrim1 dc = 3" in deck and "alter vtrim0 dc = 0" in deck and "alter vtrim4 dc = 3" in deck
    assert "echo trim_code = 22" in deck


def test_deck_without_the_search_fails():
    with pytest.raises(crossings.CrossingError, match="0 times"):
        crossings.fixed_code("* deck\n.control\nop\n.endc\n", 3, 5, 3.3)


def test_missing_reference_netlist_fails(tmp_path, capsys):
    code = crossings.main(["--reference", str(tmp_path / "none.spice"), "--report", str(tmp_path / "out.md")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "no reference netlist" in error and not (tmp_path / "out.md").exists()


def test_report_names_each_case_and_its_verdict():
    results = [(("ss_typ", -40.0, 3.0, "trimmed"), {**figures(), "trim_code": 15}),
               (("ss_typ", 125.0, 3.0, 0), {**figures(gbw_mhz=9.9), "trim_code": 0})]
    text = crossings.report_text(results, BOUNDS, "python3 -m volinv crossings --block ota5t", "abc1234")
    print(text)
    assert "at commit abc1234" in text and "build/pex/volinv_betaref.spice" in text
    assert "| ss_typ | -40 | 3 | 15 (search) |" in text and text.rstrip().endswith("breaks gbw 9.90 below 10 |")
