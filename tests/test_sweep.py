import pytest

import spicenet
import sweep

PREAMP = """* preamp
.subckt preamp sp sn pre_p pre_n nbias vdd vss
xm1 pre_n sp tail vss sg13_lv_nmos w=30u l=0.4u ng=6 $ pair
xm2 pre_p sn tail vss sg13_lv_nmos w=30u
+ l=0.4u ng=6 $ matched
xl1 vdd vdd pre_n vss sg13_lv_nmos w=3.6u l=2u
xt tail nbias vss vss sg13_lv_nmos w=24u l=2u ng=12
.ends preamp
"""


def row(width, cn, tt, ss, ff):
    return {"width": width, "cn_af": cn, "vn_nv": {"tt": tt, "ss_cold": ss, "ff_hot": ff}}


def test_pair_geometry_and_tail():
    assert spicenet.pair_geometry(PREAMP) == (30, 5)
    pair, tail = spicenet.pair_and_tail(PREAMP)
    assert [inst["name"] for inst in pair] == ["xm1", "xm2"]
    assert [inst["name"] for inst in tail] == ["xt"]


def test_unequal_pair_is_refused():
    with pytest.raises(spicenet.NetlistError):
        spicenet.pair_geometry(PREAMP.replace("w=30u\n+", "w=40u\n+"))


def test_width_rewrite_keeps_the_design_finger():
    text = spicenet.with_pair_width(PREAMP, 45)
    assert "xm1 pre_n sp tail vss sg13_lv_nmos w=45u l=0.4u ng=9 $ pair" in text
    assert "xm2 pre_p sn tail vss sg13_lv_nmos w=45u l=0.4u ng=9 $ matched" in text
    assert "xl1 vdd vdd pre_n vss sg13_lv_nmos w=3.6u l=2u" in text
    assert "xt tail nbias vss vss sg13_lv_nmos w=24u l=2u ng=12" in text
    assert spicenet.pair_geometry(text) == (45, 5)


def test_fingers_round_half_up_and_keep_one():
    assert spicenet.fingers_for(25, 10) == 3
    assert spicenet.fingers_for(24, 10) == 2
    assert spicenet.fingers_for(2, 10) == 1
    assert "ng=1 " in spicenet.with_pair_width(PREAMP, 2) + " "


def test_select_least_capacitance_noise_in_either_order():
    rows = [row(20, 0.0031, 15, 14, 15.9), row(30, 0.0030, 14, 13, 15), row(40, 0.0033, 13, 12, 14)]
    assert sweep.select(rows)["width"] == 30
    assert sweep.select(rows[::-1])["width"] == 30


def test_select_excludes_a_width_over_the_limit_at_one_corner():
    rows = [row(20, 0.0029, 15, 14, 16.1), row(30, 0.0030, 14, 13, 15), row(40, 0.0033, 13, 12, 14)]
    assert sweep.select(rows)["width"] == 30
    rows[0]["vn_nv"]["ff_hot"] = 16.0
    assert sweep.select(rows)["width"] == 20


def test_select_with_no_width_in_the_limit_raises():
    with pytest.raises(sweep.SweepError, match="no width"):
        sweep.select([row(20, 0.003, 17, 14, 15), row(30, 0.004, 14, 16.5, 15)])


def test_figures_take_the_last_value():
    text = "ctot_ff = 300\nvn_nv = 11\nctot_ff = 310\n"
    assert sweep.figures(text, ("ctot_ff", "vn_nv")) == {"ctot_ff": 310, "vn_nv": 11}


@pytest.mark.parametrize("text", ["ctot_ff = 300\n", "ctot_ff = 300\nvn_nv = -NAN\n",
                                  "ctot_ff = 300\nvn_nv = 1.2.3\n", "ctot_ff = 300\nvn_nv = \n", ""])
def test_garbled_run_log_raises(text):
    with pytest.raises(sweep.SweepError, match="vn_nv|ctot_ff"):
        sweep.figures(text, ("ctot_ff", "vn_nv"))


def test_net_path_follows_ports_up():
    chain = [("x1", ["vdd", "0", "sp"], ["vdd", "vss", "sp"]),   # top, kadsense, core
             ("xcore", ["sp", "vss"], ["sp", "vss"]),
             ("xpre", ["sp", "pre_n", "vss"], ["sp", "pre_n", "vss"])]
    assert spicenet.net_path("sp", chain) == "sp"
    assert spicenet.net_path("pre_n", chain) == "x1.xcore.pre_n"
    assert spicenet.net_path("tail", chain) == "x1.xcore.xpre.tail"
    assert spicenet.net_path("vss", chain) == "0"


def test_deck_fills_the_input_device(monkeypatch, tmp_path):
    files = {"bench/smallsignal.inc": "x1 vdd 0 sp sn kadsense\n",
             "cir/kadsense.spice": ".subckt kadsense vdd vss sp sn\nxcore sp sn n1 vss core\n.ends kadsense\n",
             "cir/core.spice": ".subckt core sp sn nb vss\nxpre sp sn a b nb vdd vss preamp\n.ends core\n"}
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(text)
    monkeypatch.chdir(tmp_path)
    template = "@PAIR_DEVICE[cgs] v(PAIR_DRAIN) v(PAIR_SOURCE) v(PAIR_GATE)"
    assert sweep.deck(template, PREAMP) == "@n.x1.xcore.xpre.xm1.nsg13_lv_nmos[cgs] v(x1.xcore.b) v(x1.xcore.xpre.tail) v(sp)"
    with pytest.raises(sweep.SweepError, match="PAIR_GATE"):
        sweep.deck("@PAIR_DEVICE PAIR_DRAIN PAIR_SOURCE", PREAMP)


def test_failed_widths_are_listed_and_none_is_silent():
    assert sweep.failure_lines([]) == []
    lines = sweep.failure_lines([(15.0, "width 15 um, ss_cold: the run printed ctot_ff = '', not a number")])
    text = "\n".join(lines)
    assert "1 width gave no figures" in text
    assert "* 15 um: width 15 um, ss_cold" in text
    two = "\n".join(sweep.failure_lines([(15.0, "a"), (80.0, "b")]))
    assert "2 widths gave no figures" in two and "* 80 um: b" in two
