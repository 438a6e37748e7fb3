import math

import numpy
import pytest

import model_bench as bench
import model_params
from spicedata import DataError

KNOWN = """model_bench: compiled
gain_db = 40.08
hp_khz = 10.36
fc_khz = 47.26
fc_khz = 47.30
agreement_pct = 1.25
cnoise_af = 0.0021
"""


def test_figures_known_output():
    found = bench.figures(KNOWN)
    assert found["gain_db"] == 40.08
    assert found["fc_khz"] == 47.30
    assert found["agreement_pct"] == 1.25
    assert "model_bench" not in found


def test_figures_garbled():
    with pytest.raises(bench.BenchError):
        bench.figures("gain_db = 40.0\nagreement_pct = nan\n")
    with pytest.raises(bench.BenchError):
        bench.figures("agreement_pct = 1.2.3\n")


def test_figures_missing():
    with pytest.raises(bench.BenchError, match="cnoise_af"):
        bench.require(bench.figures("agreement_pct = 1.0\n"), "agreement_pct", "cnoise_af")


def record(height, base=-6.0):
    """A filter output that steps by height at the bench's step time, 10 ns points."""
    time = numpy.arange(0, bench.STOP + 5e-9, 10e-9)
    value = numpy.where(time < bench.STEP_AT, base,
                        base + height * (1 - numpy.exp(-(time - bench.STEP_AT) / 3.4e-6)))
    return list(time), list(value)


def read_mean(height, tau=3.4e-6):
    """Mean over the read frames of height x (1 - exp(-(t - STEP_AT) / tau))."""
    start = bench.FIRST_FRAME + bench.READ_FRAMES[0] * bench.FRAME
    stop = bench.FIRST_FRAME + (bench.READ_FRAMES[-1] + 1) * bench.FRAME
    tail = tau / (stop - start) * (math.exp(-(start - bench.STEP_AT) / tau) - math.exp(-(stop - bench.STEP_AT) / tau))
    return height * (1 - tail)


def channel_runs(height, seed=3):
    """(with the step, without it): one start-up that still drifts, on two time grids."""
    generator = numpy.random.default_rng(seed)
    grids = []
    for _ in range(2):
        steps = generator.uniform(2e-9, 10e-9, 16000)
        time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
        time = time[time < bench.STOP]
        grids.append(numpy.append(time, bench.STOP))

    def start_up(time):
        return -16.7 * numpy.exp(-time / 6e-6) + 3.0 * numpy.exp(-time / 25e-6) + 0.3 * numpy.sin(2e6 * math.pi * time)

    since = numpy.clip(grids[0] - bench.STEP_AT, 0, None)
    with_step = (grids[0], start_up(grids[0]) + height * (1 - numpy.exp(-since / 3.4e-6)))
    return with_step, (grids[1], start_up(grids[1]))


def test_run_difference_cancels_the_start_up():
    with_step, without = channel_runs(36.9)
    assert len(with_step[0]) != len(without[0])
    difference = bench.run_difference(with_step, without)
    assert bench.difference_height(*difference) == pytest.approx(read_mean(36.9), rel=1e-5)
    # the run with the step alone, less its own baseline, keeps the drift
    assert abs(bench.step_height(*with_step) / read_mean(36.9) - 1) > 0.01


def test_run_difference_sign():
    with_step, without = channel_runs(36.9)
    swapped = bench.run_difference(without, with_step)
    assert bench.difference_height(*swapped) == pytest.approx(-read_mean(36.9), rel=1e-5)
    falling, rest = channel_runs(-36.9)
    assert bench.difference_height(*bench.run_difference(falling, rest)) == pytest.approx(-read_mean(36.9), rel=1e-5)
    model = record(36.9)
    assert bench.agreement(swapped, model)[2] == pytest.approx(200.0, abs=0.1)


def test_run_difference_bad_inputs():
    with_step, without = channel_runs(36.9)
    time, value = with_step
    with pytest.raises(bench.BenchError, match="empty"):
        bench.run_difference(([], []), without)
    with pytest.raises(bench.BenchError, match="empty"):
        bench.run_difference(with_step, ([], []))
    with pytest.raises(bench.BenchError, match="time points"):
        bench.run_difference((time, value[:-1]), without)
    with pytest.raises(bench.BenchError, match="span"):
        bench.run_difference(with_step, (without[0][:-100], without[1][:-100]))
    with pytest.raises(bench.BenchError, match="backwards"):
        bench.run_difference((time[::-1], value[::-1]), without)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.run_difference((time, numpy.where(time > 50e-6, numpy.nan, value)), without)


def test_difference_height_needs_one_start():
    with_step, without = channel_runs(36.9)
    shifted = (without[0], without[1] + 0.5)
    with pytest.raises(bench.BenchError, match="before the step"):
        bench.difference_height(*bench.run_difference(with_step, shifted))
    flat = bench.run_difference(without, without)
    with pytest.raises(bench.BenchError, match="no step"):
        bench.difference_height(*flat)


def test_agreement_arithmetic():
    difference, model = record(44.0, base=0.0), record(45.32, base=-5.0)
    height_t, height_m, pct = bench.agreement(difference, model)
    assert height_t == pytest.approx(read_mean(44.0), rel=1e-4)
    assert height_m == pytest.approx(read_mean(45.32), rel=1e-4)
    assert pct == pytest.approx(3.0, abs=0.01)
    assert bench.agreement(record(45.32, base=0.0), record(44.0))[2] == pytest.approx(100 * 1.32 / 45.32, abs=0.01)
    low = record(42.68)
    assert bench.agreement(difference, low)[2] == pytest.approx(3.0, abs=0.01)


def test_agreement_sign_counts():
    assert bench.agreement(record(44.0, base=0.0), record(-44.0))[2] == pytest.approx(200.0, abs=0.1)


def test_agreement_flat_or_short_record():
    with pytest.raises(bench.BenchError):
        bench.agreement(record(0.0, base=0.0), record(44.0))
    time, value = record(44.0, base=0.0)
    cut = len(time) // 2
    with pytest.raises(DataError):
        bench.agreement((time[:cut], value[:cut]), record(44.0))
    with pytest.raises(DataError):
        bench.agreement((time, value), (time[:cut], value[:cut]))


def test_shape_difference():
    with_step, without = channel_runs(36.9)
    difference = bench.run_difference(with_step, without)
    height = bench.difference_height(*difference)
    assert bench.shape_difference(difference, record(36.9), height) == pytest.approx(0.0, abs=0.02)
    # a model that steps 3 % high differs by 3 % of its response's rms over the window
    grid = numpy.arange(bench.STEP_AT, bench.STOP, 10e-9)
    response = 1 - numpy.exp(-(grid - bench.STEP_AT) / 3.4e-6)
    expected = 3 * 36.9 * float(numpy.sqrt(numpy.mean(response ** 2))) / height
    assert bench.shape_difference(difference, record(36.9 * 1.03), height) == pytest.approx(expected, rel=0.01)


def test_filter_corner_of_an_rc():
    freq = list(numpy.logspace(2, 7, 201))
    gain = [1 / math.sqrt(1 + (f / 47e3) ** 2) for f in freq]
    assert bench.filter_corner(freq, gain) == pytest.approx(47e3, rel=5e-3)


def test_ac_figures_band_pass():
    freq = numpy.logspace(2, 8, 301)
    s = 2j * math.pi * freq
    high, low = 2 * math.pi * 10e3, 2 * math.pi * 10e6
    gain = list(100 * (s / (s + high)) * (low / (s + low)))
    node = [complex(1.5e-3)] * len(freq)
    found = bench.ac_figures(list(freq), gain, node, imbalance=1.0)
    assert found["hp_khz"] == pytest.approx(10.0, rel=0.02)
    assert found["bw_mhz"] == pytest.approx(10.0, rel=0.02)
    assert found["gain_db"] == pytest.approx(20 * math.log10(100 / math.sqrt(1.01)), abs=0.01)
    assert found["gain_1m"] > 0
    assert found["knode_mv_per_ff"] == pytest.approx(1.8)
    inverted = bench.ac_figures(list(freq), [-value for value in gain], node, imbalance=1.0)
    assert inverted["gain_1m"] < 0


def test_ac_figures_read_corners_against_the_1mhz_gain_not_a_peak():
    freq = numpy.logspace(2, 8, 601)
    s = 2j * math.pi * freq
    high, low = 2 * math.pi * 10e3, 2 * math.pi * 10e6
    # a 6 dB resonance at 20 MHz above a flat band
    w0, q = 2 * math.pi * 20e6, 2.0
    peak = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    gain = list(100 * (s / (s + high)) * peak)
    found = bench.ac_figures(list(freq), gain, [complex(1.5e-3)] * len(freq), imbalance=1.0)
    assert found["hp_khz"] == pytest.approx(10.0, rel=0.02)
    assert found["bw_mhz"] > 25


def test_edge_response_and_poles():
    tau, delay = 9e-9, 1e-9
    time = numpy.arange(0, 2e-6, 0.2e-9)
    edge = 1.025e-6
    since = numpy.clip(time - edge - delay, 0, None)
    fast = 1 - (1 + since / tau) * numpy.exp(-since / tau)
    droop = numpy.exp(-time / 16e-6)
    value = 0.1 * droop + 0.05 * fast * droop
    height, deficit, rise = bench.edge_response(list(time), list(value), edge)
    assert height == pytest.approx(0.05 * math.exp(-edge / 16e-6), rel=0.01)
    assert deficit == pytest.approx(2 * tau + delay, rel=0.02)
    found_delay, slow, quick = bench.fit_poles(deficit, rise)
    assert slow == pytest.approx(tau, rel=0.03)
    assert quick == pytest.approx(tau, rel=0.03)
    assert found_delay == pytest.approx(delay, abs=0.3e-9)


def test_fit_poles_single_and_split():
    assert bench.fit_poles(10e-9, 10e-9 * math.log(9)) == (0.0, 10e-9, 0.0)
    delay, slow, fast = bench.fit_poles(12e-9, bench.two_pole_rise(10e-9, 2e-9))
    assert delay == 0.0
    assert slow == pytest.approx(10e-9, rel=0.01)
    assert fast == pytest.approx(2e-9, rel=0.05)
    with pytest.raises(bench.BenchError):
        bench.fit_poles(-1e-9, 1e-9)


def test_dac_figures():
    lines = []
    for code in bench.CODES:
        lines.append(f"level {code} high {-(code - 31.5) * 1e-3}")
        lines.append(f"level {code} low {(code - 31.5) * 1e-3}")
    lines += ["level 32r high 0.0", "level 32r low 0.0"]
    found = bench.dac_figures(bench.dac_outputs("\n".join(lines)), ratio=1.2, noise_v=1e-6)
    assert found["span_pos_ff"] == pytest.approx(0.063)
    assert found["span_neg_ff"] == pytest.approx(-0.063)
    assert found["bit5_ff"] == pytest.approx(0.064)
    assert found["bit0_ff"] == pytest.approx(0.002)
    assert found["rounding_ff"] == pytest.approx(-0.001)
    assert found["dac_noise_af"] == pytest.approx(2e-3)
    with pytest.raises(bench.BenchError, match="code 63"):
        bench.dac_figures(bench.dac_outputs("\n".join(lines[:-4])), ratio=1.2, noise_v=0)


def test_noise_floor_of_white_noise():
    sample = 250e-9
    density = 2e-4
    generator = numpy.random.default_rng(7)
    value = generator.normal(0, density / math.sqrt(2 * sample), 16000)
    time = bench.NOISE_SKIP + sample * numpy.arange(len(value))
    per_capacitor, bridge = bench.noise_floor(list(time), list(value), sample, sensitivity=100.0)
    assert bridge == pytest.approx(density / 100.0 * 1e3, rel=0.1)
    assert per_capacitor == pytest.approx(bridge / 4)
    with pytest.raises(bench.BenchError):
        bench.noise_floor(list(time[:3000]), list(value[:3000]), sample, sensitivity=100.0)


def test_params_render():
    found = {figure: 1.5 for _, figure, _ in model_params.PARAMETERS if figure}
    text = model_params.render(found, "run X")
    assert text.splitlines()[0].startswith("// kadsense_model parameters, generated by scripts/model_params.py")
    assert "run X" in text.splitlines()[1]
    assert "localparam real GAIN             = 1.5;" in text
    assert "localparam real DT_NS            = 1;" in text
    del found["gain_mid"]
    with pytest.raises(bench.BenchError, match="gain_mid"):
        model_params.render(found, "run X")


def pwl_value(points, moment):
    """Value of an ngspice PWL list 't v t v ...' at moment."""
    numbers = [float(field) for field in points.split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(numpy.interp(moment, times, values))


def level_sources(text):
    """{source: PWL points} from the level transient's alter lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("alter @"):
            name = line[len("alter @"):line.index("[")]
            found[name] = line[line.index("= [") + 3:line.rindex("]")]
    return found


def test_level_commands_set_each_code_in_its_windows():
    text = bench.level_commands("1.2")
    sources = level_sources(text)
    assert sorted(sources) == ["vse", "vt0", "vt1", "vt2", "vt3", "vt4", "vt5"]
    settings = bench.level_settings()
    assert [key for key, _, _ in settings] == [str(code) for code in bench.CODES] + ["32r"]
    for index, (key, code, search) in enumerate(settings):
        for start, stop in bench.level_windows(index).values():
            for moment in (start, (start + stop) / 2, stop):
                bits = [pwl_value(sources[f"vt{bit}"], moment) for bit in range(6)]
                assert sum(1 << bit for bit, level in enumerate(bits) if level == 1.2) == code
                assert all(level in (0.0, 1.2) for level in bits)
                assert pwl_value(sources["vse"], moment) == (1.2 if search else 0.0)
    # code 63 then the rounded 32: every bit but bit 5 falls, search rises
    assert pwl_value(sources["vt0"], bench.level_windows(7)["low"][1]) == 1.2
    assert pwl_value(sources["vt0"], bench.level_windows(8)["high"][0]) == 0.0


def test_level_windows_sit_in_settled_half_periods():
    # bench carrier: rising edges at 25 ns + k us, falling at 525 ns + k us, 5 ns long
    count = len(bench.level_settings())
    for index in range(count):
        windows = bench.level_windows(index)
        start = bench.LEVEL_START + index * bench.LEVEL_PERIOD
        change = start + bench.LEVEL_CHANGE + bench.LEVEL_EDGE
        high, low = windows["high"], windows["low"]
        assert start + 0.03e-6 < change + 0.1e-6 <= high[0] < high[1] < start + 0.525e-6
        assert start + 0.53e-6 < low[0] < low[1] < start + 1.025e-6
        assert low[1] < bench.level_stop(count)
        if index:
            assert bench.level_windows(index - 1)["low"][1] < change - bench.LEVEL_EDGE
    assert bench.level_windows(0)["high"][0] >= 2e-6


def test_level_commands_echo_what_dac_outputs_reads():
    text = bench.level_commands("1.08")
    measures = [line for line in text.splitlines() if line.startswith("meas tran")]
    echoes = [line for line in text.splitlines() if line.startswith("echo")]
    assert len(measures) == len(echoes) == 2 * len(bench.level_settings())
    assert "tran 1n" in text and "reset" == text.splitlines()[0]
    # ngspice puts each measured value in place of $&name
    values = {}
    printed = []
    for number, (measure, echo) in enumerate(zip(measures, echoes)):
        name = measure.split()[2]
        values[name] = (number - 9) * 1e-3
        assert echo.startswith('echo "') and echo.endswith('"')
        printed.append(echo[len('echo "'):-1].replace(f"$&{name}", f"{values[name]:g}"))
    outputs = bench.dac_outputs("\n".join(printed))
    assert outputs[("63", "high")] == pytest.approx(values["lv_63_high"])
    assert outputs[("32r", "low")] == pytest.approx(values["lv_32r_low"])
    assert len(outputs) == 2 * len(bench.level_settings())


def test_dac_outputs_unresolved_measure_fails():
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.dac_outputs("level 63 high $&lv_63_high\n")

