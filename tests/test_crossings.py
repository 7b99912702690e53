"""Op bench at the crossings"""

import pytest

from volinv.betaref import crossings

LINE = "op ss_bcs temp=-40.0 vdd=3.0: trim_code=3, iout_ua=8.4636, idd_ua=52.46, startup_leg_pct=2.7115e-08"


def test_result_line_is_read():
    figures = crossings.read_result(f"noise\n{LINE}\nrow startup_leg_off, met\n", "ss_bcs", -40.0, 3.0)
    print(figures)
    assert figures == {"trim_code": 3.0, "iout_ua": 8.4636, "idd_ua": 52.46, "startup_leg_pct": 2.7115e-08}


@pytest.mark.parametrize("text, message", [
    ("", "0 op result lines"),
    (LINE + "\n" + LINE, "2 op result lines"),
    (LINE.replace("ss_bcs", "ff_wcs"), "0 op result lines"),
    (LINE.replace("idd_ua=52.46", "idd_ua=abc"), "garbled figure 'idd_ua=abc'"),
    (LINE.replace(", startup_leg_pct=2.7115e-08", ""), "no startup_leg_pct"),
])
def test_missing_or_garbled_result_fails(text, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.read_result(text, "ss_bcs", -40.0, 3.0)


@pytest.mark.parametrize("figures, expected", [
    ({"iout_ua": 10.0, "startup_leg_pct": 0.99, "idd_ua": 60.0}, "holds"),
    ({"iout_ua": 10.0, "startup_leg_pct": 1.01, "idd_ua": 60.0}, "breaks startup_leg_off"),
    ({"iout_ua": 4.99, "startup_leg_pct": 0.0, "idd_ua": 60.0}, "breaks: the loop is not started"),
    ({"iout_ua": 10.0, "startup_leg_pct": 0.0, "idd_ua": 70.1}, "holds, IDD above the 70 uA of the stretch row"),
    ({"iout_ua": 10.0, "startup_leg_pct": 0.0, "idd_ua": 69.9}, "holds"),
])
def test_verdict_at_each_limit(figures, expected):
    assert crossings.verdict(figures) == expected
