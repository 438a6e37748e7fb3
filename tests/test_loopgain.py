import cmath
import math

import pytest

import loopgain
from spicedata import DataError


def probe(amplifier, zx, zy):
    """vx, vy and ip of both injections for an inverting amplifier A driving zy through zx."""
    vy1 = 1 / (1 + amplifier + zx / zy)
    vx1 = vy1 - 1
    vy2 = 1 / (1 / zy + (amplifier + 1) / zx)
    ip2 = vy2 / zy
    return vx1, vy1, ip2


def two_pole(f, gain=1000.0, p1=1e3, p2=2e6):
    s = 2j * math.pi * f
    return gain / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def expected_margin(ratio_of):
    """Phase margin by bisection on |T| = 1, independent of the script's interpolation."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(ratio_of(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(ratio_of(low)))


def sweep(zx=2e3, zy=50e3, **amp):
    frequency = [10 ** (1 + k / 50) for k in range(401)]
    data = [probe(two_pole(f, **amp), zx, zy) for f in frequency]
    return frequency, data


def test_return_ratio_matches_loaded_gain():
    a, zx, zy = 37.0 - 12j, 3e3, 20e3
    ratio = loopgain.return_ratio(*probe(a, zx, zy))
    assert ratio == pytest.approx(a * zy / (zx + zy), rel=1e-9)


@pytest.mark.parametrize("p2", [2e6, 6e6, 30e6])
def test_margin_of_two_pole_loop(p2):
    frequency, data = sweep(p2=p2)
    ratio = [loopgain.return_ratio(*point) for point in data]
    found = loopgain.margins(frequency, ratio)
    assert len(found) == 1
    want = expected_margin(lambda f: two_pole(f, p2=p2) * 50e3 / 52e3)
    assert found[0][1] == pytest.approx(want, abs=0.5)


def test_margin_catches_factor_of_two():
    frequency, data = sweep()
    ratio = [loopgain.return_ratio(*point) for point in data]
    doubled = [loopgain.return_ratio(vx * 2, vy, ip) for vx, vy, ip in data]
    assert abs(loopgain.margins(frequency, ratio)[0][1] - loopgain.margins(frequency, doubled)[0][1]) > 5


def test_swapped_sign_of_probe_current_changes_margin():
    # equal impedances either side, where both injections count
    frequency, data = sweep(zx=10e3, zy=10e3, p2=6e6)
    good = loopgain.margins(frequency, [loopgain.return_ratio(*point) for point in data])
    try:
        bad = loopgain.margins(frequency, [loopgain.return_ratio(vx, vy, -ip) for vx, vy, ip in data])
    except DataError:
        return
    assert not bad or abs(bad[0][1] - good[0][1]) > 5


def write(path, frequency, data):
    with open(path, "w") as handle:
        handle.write(" frequency vx vx vy vy ip ip\n")
        for f, (vx, vy, ip) in zip(frequency, data):
            handle.write(f" {f:.10e} {vx.real:.10e} {vx.imag:.10e} {vy.real:.10e} {vy.imag:.10e} {ip.real:.10e} {ip.imag:.10e}\n")


@pytest.mark.parametrize("order", [(2e6, 30e6), (30e6, 2e6)])
def test_main_prints_least_margin_of_a_loop_in_either_order(tmp_path, capsys, monkeypatch, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = []
    for number, p2 in enumerate(order):
        frequency, data = sweep(p2=p2)
        write(tmp_path / f"cm{number}.txt", frequency, data)
        names.append(f"cmfb=cm{number}.txt")
    assert loopgain.main(["loopgain.py"] + names) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("pm_cmfb_deg")]
    want = expected_margin(lambda f: two_pole(f, p2=2e6) * 50e3 / 52e3)
    assert float(printed[0].split("=")[1]) == pytest.approx(want, abs=0.5)


def test_no_crossing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency, data = sweep(gain=0.5)
    write(tmp_path / "low.txt", frequency, data)
    assert loopgain.main(["loopgain.py", "gain=low.txt"]) == 2


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["loopgain.py", "gain=absent.txt"]) == 2
    (tmp_path / "bad.txt").write_text(" frequency vx vx vy vy ip ip\n 1e3 1 0 1 x 1 0\n")
    assert loopgain.main(["loopgain.py", "gain=bad.txt"]) == 2
    (tmp_path / "short.txt").write_text(" frequency vx vx vy vy\n 1e3 1 0 1 0\n 1e4 1 0 1 0\n")
    assert loopgain.main(["loopgain.py", "gain=short.txt"]) == 2
    assert loopgain.main(["loopgain.py"]) == 2
    with pytest.raises(DataError):
        loopgain.return_ratio(1, 0, 1)


def test_magnitude_at_carrier_of_two_pole_loop():
    frequency, data = sweep(p2=30e6)
    ratio = [loopgain.return_ratio(*point) for point in data]
    want = abs(two_pole(1e6, p2=30e6) * 50e3 / 52e3)
    assert loopgain.magnitude_at(frequency, ratio, 1e6) == pytest.approx(want, rel=0.01)
    half = [value / 2 for value in ratio]
    assert loopgain.magnitude_at(frequency, half, 1e6) == pytest.approx(want / 2, rel=0.01)
    assert loopgain.magnitude_at(frequency[:100], ratio[:100], 1e6) is None


def test_t0_fit_of_single_pole_loop():
    frequency = [10 ** (3 + k / 50) for k in range(251)]
    for t0, pole in ((20.0, 0.6e6), (40.0, 0.3e6)):
        ratio = [t0 / (1 + 1j * f / pole) for f in frequency]
        fitted, crossing = loopgain.single_pole_t0(frequency, ratio)
        assert fitted == pytest.approx(t0, rel=0.02)
        assert crossing == pytest.approx(t0 * pole, rel=0.02)


def test_t0_fit_fails_without_a_pole_or_span(tmp_path):
    frequency = [10 ** (3 + k / 50) for k in range(251)]
    with pytest.raises(DataError):
        loopgain.single_pole_t0(frequency, [1e-3 * f for f in frequency])
    with pytest.raises(DataError):
        loopgain.single_pole_t0(frequency[:100], [10.0] * 100)


def test_main_prints_t0_of_gain_loop_only(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency, data = sweep(gain=20.0, p1=0.5e6, p2=300e6)
    write(tmp_path / "g.txt", frequency, data)
    write(tmp_path / "c.txt", frequency, data)
    assert loopgain.main(["loopgain.py", "gain=g.txt", "cmfb=c.txt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    t0 = [line for line in printed if line.startswith("t0_")]
    assert len(t0) == 1 and t0[0].startswith("t0_gain = ")
    # a loop of 20 with its pole at 0.5 MHz, loaded by 50k against 52k, is 20 x 50/52 at dc
    assert float(t0[0].split("=")[1]) == pytest.approx(20 * 50 / 52, rel=0.03)
