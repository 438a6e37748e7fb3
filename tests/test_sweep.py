import pytest

import sweep

PREAMP = """* preamp
xm1 pre_n sp tail vss sg13_lv_nmos w=120u l=0.4u ng=12 $ pair
xm2 pre_p sn tail vss sg13_lv_nmos w=120u l=0.4u ng=12 $ matched
xl1 vdd vdd pre_n vss sg13_lv_nmos w=3.6u l=2u
"""


def test_pair_width():
    assert sweep.pair_width(PREAMP) == 120


def test_unequal_pair_is_refused():
    with pytest.raises(sweep.SweepError):
        sweep.pair_width(PREAMP.replace("w=120u l=0.4u ng=12 $ matched", "w=100u l=0.4u ng=10 $ matched"))


def test_with_width_keeps_fingers_and_loads():
    text = sweep.with_width(PREAMP, 40)
    assert "xm1 pre_n sp tail vss sg13_lv_nmos w=40u l=0.4u ng=4 $ pair" in text
    assert "xm2 pre_p sn tail vss sg13_lv_nmos w=40u l=0.4u ng=4 $ matched" in text
    assert "xl1 vdd vdd pre_n vss sg13_lv_nmos w=3.6u l=2u" in text


def test_figures_take_the_last_value():
    text = "ctot_ff = 300\nvn_nv = 11\ncn_af = 0.1\nctot_ff = 310\n"
    assert sweep.figures(text) == {"ctot_ff": 310, "vn_nv": 11, "cn_af": 0.1}


def test_missing_figure_fails():
    with pytest.raises(sweep.SweepError, match="cn_af"):
        sweep.figures("ctot_ff = 300\nvn_nv = 11\n")
