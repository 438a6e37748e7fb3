import math

import pytest

import noise_groups

GROUPS = [("input pair", ["x1.xcore.xpre.xm1", "x1.xcore.xpre.xm2"]),
          ("preamp loads and bleed", ["x1.xcore.xpre"]),
          ("bench return (dcreturn)", ["xret"])]

# output noise in V/rtHz at 1 kHz and 1 MHz; gains 10 and 100 from the sense nodes
VECTORS = [
    ("frequency", "frequency grid=3", [1e3, 1e6]),
    ("inoise_spectrum", "voltage-density", [1.0, 1.0]),
    ("onoise_n.x1.xcore.xpre.xm1.nsg13_lv_nmos", "voltage-density", [50e-9, 500e-9]),
    ("onoise_n.x1.xcore.xpre.xm1.nsg13_lv_nmos_flicker", "voltage-density", [0.0, 0.0]),
    ("onoise_n.x1.xcore.xpre.xm1.nsg13_lv_nmos_flicker", "voltage-density", [40e-9, 300e-9]),
    ("onoise_n.x1.xcore.xpre.xm1.nsg13_lv_nmos_idid", "voltage-density", [30e-9, 400e-9]),
    ("onoise_n.x1.xcore.xpre.xl1.nsg13_lv_nmos", "voltage-density", [0.0, 400e-9]),
    ("onoise_n.x1.xcore.xpre.xl1.nsg13_lv_nmos_idid", "voltage-density", [0.0, 400e-9]),
    ("onoise_r.xret.rnp", "voltage-density", [12e-6, 200e-9]),
    ("onoise_r.xret.rnp_thermal", "voltage-density", [12e-6, 200e-9]),
    ("onoise_rcarn", "voltage-density", [0.0, 300e-9]),
]


def total(vectors, point):
    devices = [name for name, _, _ in vectors if name.count("_") and not name.startswith(("inoise", "frequency"))
               and name.split("_")[-1] not in ("flicker", "idid", "thermal")]
    return math.sqrt(sum(values[point] ** 2 for name, _, values in vectors if name in devices))


def raw(vectors, spectrum=None):
    vectors = vectors + [("onoise_spectrum", "voltage-density", spectrum or [total(vectors, 0), total(vectors, 1)])]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(2):
        lines.append(f" {point}\t{vectors[0][2][point]:.10e}")
        lines += [f"\t{values[point]:.10e}" for _, _, values in vectors[1:]]
    return "\n".join(lines) + "\n"


def test_breakdown_known_answer(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw(VECTORS))
    names, points = noise_groups.read_raw(str(path))
    results, others = noise_groups.breakdown(names, points, [10.0, 100.0], GROUPS)
    low, top = results
    pair, pair_flicker = top["groups"]["input pair"]
    assert math.sqrt(pair) == pytest.approx(5e-9)
    assert pair_flicker / pair == pytest.approx(0.36)
    assert math.sqrt(top["groups"]["preamp loads and bleed"][0]) == pytest.approx(4e-9)
    assert math.sqrt(top["total"]) == pytest.approx(math.sqrt(25 + 16 + 4 + 9) * 1e-9)
    assert math.sqrt(low["groups"]["bench return (dcreturn)"][0]) == pytest.approx(1.2e-6)
    assert list(others) == ["rcarn"]
    assert math.sqrt(others["rcarn"][1]) == pytest.approx(3e-9)


def test_a_missing_contribution_fails(tmp_path):
    path = tmp_path / "noise.raw"
    short = [vector for vector in VECTORS if not vector[0].startswith("onoise_rcarn")]
    path.write_text(raw(short, spectrum=[total(VECTORS, 0), total(VECTORS, 1)]))
    names, points = noise_groups.read_raw(str(path))
    with pytest.raises(noise_groups.NoiseError, match="rss"):
        noise_groups.breakdown(names, points, [10.0, 100.0], GROUPS)


def test_group_of_takes_the_longest_prefix():
    assert noise_groups.group_of("x1.xcore.xpre.xm1.nsg13_lv_nmos", GROUPS) == "input pair"
    assert noise_groups.group_of("x1.xcore.xpre.xm10.nsg13_lv_nmos", GROUPS) == "preamp loads and bleed"
    assert noise_groups.group_of("xret.rnp", GROUPS) == "bench return (dcreturn)"
    assert noise_groups.group_of("x1.xsw.xmn.nsg13_lv_pmos", GROUPS) == "other"


def test_instance_path():
    assert noise_groups.instance_path("n.x1.xcore.xpre.xm1.nsg13_lv_nmos") == "x1.xcore.xpre.xm1.nsg13_lv_nmos"
    assert noise_groups.instance_path("r.xret.rnp") == "xret.rnp"
    assert noise_groups.instance_path("rcarn") == "rcarn"


@pytest.mark.parametrize("change", [lambda text: text.replace("Values:", "Valeurs:"),
                                    lambda text: text.rsplit("\t", 1)[0] + "\n",
                                    lambda text: text.replace("1.2000000000e-05", "1.2e-05x"),
                                    lambda text: text.replace("1.2000000000e-05", "nan"),
                                    lambda text: text.replace(" 1\t", " 7\t")])
def test_garbled_raw_fails(tmp_path, change):
    path = tmp_path / "noise.raw"
    path.write_text(change(raw(VECTORS)))
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.read_raw(str(path))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise_groups.NoiseError, match="cannot read"):
        noise_groups.read_raw(str(tmp_path / "none.raw"))


def test_group_prefixes_follow_the_netlists(monkeypatch, tmp_path):
    files = {
        "bench/smallsignal.inc": "xret sp sn vrst dcreturn\nx1 vdd 0 sp sn kadsense\n",
        "cir/kadsense.spice": ".subckt kadsense vdd vss sp sn\nxb nb vdd vss bias\nxc sp sn nb vss core\n"
                              "xo a b dda_out\nxf a b dda_fb\nxd a b trim_dac\n.ends kadsense\n",
        "cir/core.spice": ".subckt core sp sn nb vss\nxp sp sn a b nb vdd vss preamp\nxi a b dda_in\n.ends core\n",
        "cir/preamp.spice": ".subckt preamp sp sn pre_p pre_n nbias vdd vss\n"
                            "xa pre_n sp t vss sg13_lv_nmos w=30u l=0.4u ng=6\n"
                            "xb pre_p sn t vss sg13_lv_nmos w=30u l=0.4u ng=6\n"
                            "xtail t nbias vss vss sg13_lv_nmos w=24u l=2u\n.ends preamp\n",
    }
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(text)
    monkeypatch.chdir(tmp_path)
    groups = dict(noise_groups.group_prefixes())
    assert groups["input pair"] == ["x1.xc.xp.xa", "x1.xc.xp.xb"]
    assert groups["preamp tail"] == ["x1.xc.xp.xtail"]
    assert groups["preamp loads and bleed"] == ["x1.xc.xp"]
    assert groups["DDA (dda_in, dda_out)"] == ["x1.xc.xi", "x1.xo"]
    assert groups["divider and dc path (dda_fb)"] == ["x1.xf"]
    assert groups["bench return (dcreturn)"] == ["xret"]
