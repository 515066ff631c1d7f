import math

import numpy as np
import pytest

from opaltank import benchpost, decks, measure

TIME_STEP = 5e-12
NS = 1e-9
MHZ = 1e6
TUNES = (0.3, 0.6, 0.9)


def write_wrdata(path, time, *vectors):
    columns = []
    for value in vectors:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def sine(time, frequency, vpp, phase=0.0):
    return vpp / 2 * np.sin(2 * np.pi * frequency * time + phase)


def stepped_sine(time, schedule, vpp):
    """Phase-continuous sine whose frequency changes at each (start, frequency) of schedule, each step advancing
    the phase as the trapezoidal rule does, by 2 atan(pi f h)."""
    frequency = np.full_like(time, schedule[0][1])
    for start, value in schedule:
        frequency[time >= start] = value
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(np.pi * frequency[:-1] * np.diff(time)))))
    return vpp / 2 * np.sin(phase)


def trapezoidal_sine(time, frequency, vpp):
    return stepped_sine(time, [(0.0, frequency)], vpp)


def growing_sine(time, vpp, step, centre, tau, frequency=5e9):
    envelope = vpp / (1 + np.exp(-(time - centre) / tau))
    return np.where(time > step, envelope, 0.0) / 2 * np.sin(2 * np.pi * frequency * time)


# read_wrdata

def test_read_wrdata_round_trip(tmp_path):
    time = np.arange(100) * TIME_STEP
    path = write_wrdata(tmp_path / "supply.txt", time, np.sin(time * 1e10), np.full_like(time, 3e-3))
    read_time, waves = measure.read_wrdata(path, ["vd", "idd"])
    assert np.allclose(read_time, time, rtol=1e-8, atol=0)
    assert np.allclose(waves["vd"], np.sin(time * 1e10), rtol=1e-8, atol=1e-15)
    assert np.allclose(waves["idd"], 3e-3)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "tune.txt", ["vd"])


def test_read_wrdata_garbled_file(tmp_path):
    path = tmp_path / "tune.txt"
    path.write_text("time vd\nthe run stopped early\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(path, ["vd"])


@pytest.mark.parametrize("vectors, columns", [(2, ["vd"]), (1, ["vd", "idd"]), (1, ["vd0", "vd1"])])
def test_read_wrdata_wrong_columns(tmp_path, vectors, columns):
    time = np.arange(50) * TIME_STEP
    path = write_wrdata(tmp_path / "wave.txt", time, *[np.zeros_like(time)] * vectors)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, columns)


@pytest.mark.parametrize("swap", [True, False])
def test_read_wrdata_time_not_increasing(tmp_path, swap):
    time = np.arange(50) * TIME_STEP
    if swap:
        time[[20, 21]] = time[[21, 20]]
    else:
        time[30] = time[29]
    path = write_wrdata(tmp_path / "tune.txt", time, np.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="not increasing"):
        measure.read_wrdata(path, ["vd"])


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_read_wrdata_not_finite(tmp_path, word):
    path = tmp_path / "startup.txt"
    path.write_text(f"0 0 0 0\n1e-12 0.1 1e-12 {word}\n2e-12 0.2 2e-12 0.3\n")
    with pytest.raises(measure.MeasureError, match="nan or inf"):
        measure.read_wrdata(path, ["vd0", "vd1"])


# frequency and swing

def test_frequency_and_swing_of_a_known_sine():
    time = np.arange(0, 40 * NS, TIME_STEP)
    value = sine(time, 5.137e9, 0.84, phase=0.4)
    assert measure.frequency(time, value, 7 * NS, 12 * NS, trapezoidal=False) == pytest.approx(5.137e9, rel=1e-4)
    assert measure.swing(time, value, 7 * NS, 12 * NS) == pytest.approx(0.84, rel=1e-2)


@pytest.mark.parametrize("step", [5e-12, 2.5e-12])
def test_frequency_takes_out_the_trapezoidal_lag(step):
    time = np.arange(0, 40 * NS, step)
    value = trapezoidal_sine(time, 5.137e9, 0.84)
    raw = measure.frequency(time, value, 7 * NS, 12 * NS, trapezoidal=False)
    assert 1 - raw / 5.137e9 == pytest.approx((2 * np.pi * 5.137e9 * step) ** 2 / 12, rel=0.02)
    assert measure.frequency(time, value, 7 * NS, 12 * NS) == pytest.approx(5.137e9, rel=1e-6)


def test_trapezoidal_correction_on_uneven_steps():
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 5e-12, 4000)
    true = 6.1e9
    measured = 2 * np.arctan(np.pi * true * steps).sum() / (2 * np.pi * steps.sum())
    assert measure.trapezoid_true_frequency(measured, steps) == pytest.approx(true, rel=1e-9)


@pytest.mark.parametrize("steps", [[], [5e-12, 0.0], [5e-12, -1e-12]])
def test_trapezoidal_correction_refuses_bad_steps(steps):
    with pytest.raises(measure.MeasureError, match="no time steps"):
        measure.trapezoid_true_frequency(5e9, steps)


def test_trapezoidal_correction_refuses_a_step_near_a_period():
    with pytest.raises(measure.MeasureError, match="too long"):
        measure.trapezoid_true_frequency(5e9, [40e-12] * 10)


def test_frequency_needs_enough_crossings():
    time = np.arange(0, 40 * NS, TIME_STEP)
    value = sine(time, 5e9, 0.8)
    with pytest.raises(measure.MeasureError, match="rising crossings"):
        measure.frequency(time, value, 7 * NS, 9 * NS)


def test_swing_refuses_a_coarse_time_step():
    time = np.arange(0, 100 * NS, 0.3 * NS)
    value = sine(time, 1e9, 0.8)
    with pytest.raises(measure.MeasureError, match="time step"):
        measure.swing(time, value, 20 * NS, 80 * NS)


def test_swing_sparse_samples_read_true_or_raise():
    time = np.arange(0, 100 * NS, NS / 6)
    value = sine(time, 1e9, 0.8)
    try:
        result = measure.swing(time, value, 20 * NS, 80 * NS)
    except measure.MeasureError:
        return
    assert result == pytest.approx(0.8, rel=1e-2)


# mean_over

def test_mean_over_constant():
    time = np.arange(0, 40 * NS, TIME_STEP)
    assert measure.mean_over(time, np.full_like(time, 3.3e-3), 10 * NS, 20 * NS) == pytest.approx(3.3e-3)


def test_mean_over_ramp():
    time = np.arange(0, 40 * NS, TIME_STEP)
    value = 2e-3 + 1e5 * time
    assert measure.mean_over(time, value, 10 * NS, 30 * NS) == pytest.approx(4e-3, abs=1e-6)


@pytest.mark.parametrize("start, end", [(10.001 * NS, 10.004 * NS), (50 * NS, 60 * NS)])
def test_mean_over_empty_window(start, end):
    time = np.arange(0, 40 * NS, TIME_STEP)
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.mean_over(time, np.ones_like(time), start, end)


# tune_figures

def tune_table(steps_mhz=None, span_mhz=40.0, top_ghz=5.6):
    steps_mhz = [50.0] * 15 if steps_mhz is None else steps_mhz
    offsets = {0.3: span_mhz, 0.6: 0.0, 0.9: -span_mhz}
    freq = {}
    mid = top_ghz * 1e9
    for code in range(16):
        for vtune in TUNES:
            freq[(code, vtune)] = mid + offsets[vtune] * MHZ
        if code < 15:
            mid -= steps_mhz[code] * MHZ
    return freq


def swings(freq, vpp=0.8):
    return {key: vpp for key in freq}


def test_tune_figures_uniform_steps():
    freq = tune_table()
    amplitude = swings(freq)
    amplitude[(9, 0.9)] = 0.71
    figures = measure.tune_figures(freq, amplitude)
    assert figures["f_max_ghz"] == pytest.approx(5.64)
    assert figures["f_min_ghz"] == pytest.approx(4.81)
    assert figures["overlap_min_pct"] == pytest.approx(60.0)
    assert figures["step_ratio_min"] == pytest.approx(1.0)
    assert figures["step_ratio_max"] == pytest.approx(1.0)
    assert figures["swing_min_vpp"] == pytest.approx(0.71)
    assert figures["steps_mhz"] == pytest.approx([50.0] * 15)


def test_tune_figures_uneven_steps():
    steps = [50.0] * 15
    steps[4], steps[11] = 30.0, 70.0
    freq = tune_table(steps)
    figures = measure.tune_figures(freq, swings(freq))
    assert figures["f_min_ghz"] == pytest.approx(4.81)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 10 / 70)
    assert figures["step_ratio_min"] == pytest.approx(0.6)
    assert figures["step_ratio_max"] == pytest.approx(1.4)


@pytest.mark.parametrize("under, over", [(2, 9), (9, 2)])
def test_tune_figures_least_overlap_near_the_limit(under, over):
    freq = tune_table()

    # overlap is 30 MHz of a 50 MHz step; pull the next code's top down to 9.95 and 10.05 MHz
    freq[(under + 1, 0.3)] -= 20.05 * MHZ
    freq[(over + 1, 0.3)] -= 19.95 * MHZ

    figures = measure.tune_figures(freq, swings(freq))
    assert figures["overlap_min_pct"] == pytest.approx(19.9)
    assert figures["overlap_min_pct"] < 20


@pytest.mark.parametrize("change", ["drop", "nan"])
def test_tune_figures_missing_code(change):
    freq = tune_table()
    if change == "drop":
        del freq[(7, 0.9)]
    else:
        freq[(7, 0.9)] = math.nan
    with pytest.raises(measure.MeasureError, match="code 7"):
        measure.tune_figures(freq, swings(freq))


@pytest.mark.parametrize("step_mhz", [-50.0, 0.0])
def test_tune_figures_codes_that_do_not_lower_f(step_mhz):
    freq = tune_table([step_mhz] * 15, top_ghz=4.9)
    with pytest.raises(measure.MeasureError, match="do not lower f"):
        measure.tune_figures(freq, swings(freq))


# startup

def test_startup_growing_sine():
    time = np.arange(0, 40 * NS, TIME_STEP)
    step, centre, tau = 1 * NS, 12 * NS, 1 * NS
    amplitude, t90 = measure.startup(time, growing_sine(time, 1.0, step, centre, tau), step)
    assert amplitude == pytest.approx(1.0, rel=1e-2)

    # the envelope passes 90 % at centre + tau ln 9, and the first whole cycle above it ends within two periods
    hand = centre + tau * math.log(9) - step
    assert t90 == pytest.approx(hand + 0.2 * NS, abs=0.2 * NS)


@pytest.mark.parametrize("vpp, alive", [(0.0, False), (0.3, False), (0.58, False), (0.62, True)])
def test_startup_threshold(vpp, alive):
    time = np.arange(0, 40 * NS, TIME_STEP)
    amplitude, t90 = measure.startup(time, growing_sine(time, vpp, 1 * NS, 8 * NS, 0.5 * NS), 1 * NS)
    assert amplitude == pytest.approx(vpp, rel=1e-2, abs=1e-9)
    assert (t90 is not None) is alive
    if alive:
        assert 0 < t90 < 12 * NS


def test_startup_kick_that_rings_down():
    time = np.arange(0, 40 * NS, TIME_STEP)
    value = np.where(time > 2 * NS, np.exp(-(time - 2 * NS) / (2 * NS)), 0.0) * sine(time, 5e9, 1.2)
    amplitude, t90 = measure.startup(time, value, 1 * NS)
    assert amplitude < 0.01
    assert t90 is None


def test_startup_decayed_core_with_noise_crossings():
    # a dead core's last nanoseconds: microvolt noise whose zero crossings come a few samples apart; the run
    # that showed it (a dead core in tests/test_vco_startup.py) first failed for the time step, not the swing
    time = np.arange(0, 40 * NS, TIME_STEP)
    rng = np.random.default_rng(7)
    value = 1e-6 * rng.standard_normal(time.size)
    amplitude, t90 = measure.startup(time, value, 1 * NS)
    assert amplitude < 1e-5
    assert t90 is None


# benchpost

def startup_file(folder, vpp0, vpp1):
    time = np.arange(0, 40 * NS, TIME_STEP)
    step = decks.STARTUP["step_ns"] * NS
    vd0 = growing_sine(time, vpp0, step, 10 * NS, 1 * NS)
    vd1 = growing_sine(time, vpp1, step, 14 * NS, 1 * NS, frequency=4.6e9)
    write_wrdata(folder / "startup.txt", time, vd0, vd1)


def test_benchpost_startup_alive(tmp_path, capsys):
    startup_file(tmp_path, 1.0, 0.9)
    assert benchpost.main(["startup", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    t90 = [float(line.split("=")[1]) for line in lines if line.startswith("t90_ns =")]
    assert len(t90) == 1
    assert t90[0] == pytest.approx(14 + math.log(9) - 1 + 0.2, abs=0.3)


@pytest.mark.parametrize("dead", [0, 1])
def test_benchpost_startup_dead_code(tmp_path, capsys, dead):
    vpp = [1.0, 1.0]
    vpp[dead] = 0.3
    startup_file(tmp_path, *vpp)
    assert benchpost.main(["startup", str(tmp_path)]) == 1
    errors = [line for line in capsys.readouterr().out.splitlines() if line.startswith("error: startup:")]
    assert len(errors) == 1
    assert f"code [{decks.STARTUP['codes'][dead]}]" in errors[0]


def test_benchpost_startup_diverged_run(tmp_path, capsys):
    startup_file(tmp_path, 1.0, 1.0)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    time, vd0 = lines[-1].split()[:2]
    lines[-1] = f"{time} {vd0} {time} nan"
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    assert benchpost.main(["startup", str(tmp_path)]) == 1
    assert "error: startup:" in capsys.readouterr().out


def test_benchpost_startup_missing_file(tmp_path, capsys):
    assert benchpost.main(["startup", str(tmp_path)]) == 1
    assert "error: startup:" in capsys.readouterr().out


def code_runs(folder, files, table, vpp=0.8, current=None):
    """One waveform file per run in the layout of the bench decks, from f[(code, key)] of each run's key."""
    states = decks.code_states()
    time = np.arange(0, states[-1][2] + 0.1 * NS, TIME_STEP)
    starts = [0.0] + [end for _, _, end in states[:-1]]
    for name, key in files:
        vd = stepped_sine(time, [(start, table[(code, key)]) for code, start in enumerate(starts)], vpp)
        columns = [vd]
        if current is not None:
            idd = np.zeros_like(time)
            for code, start in enumerate(starts):
                idd[time >= start] = current[(code, key)]
            columns.append(idd)
        write_wrdata(folder / name, time, *columns)


@pytest.mark.parametrize("pushing", [(60.0, 140.0), (140.0, 60.0)])
def test_benchpost_supply_reports_the_larger_pushing(tmp_path, monkeypatch, capsys, pushing):
    monkeypatch.setattr(decks, "CODES", 2)
    files = decks.supply_files()
    assert [offset for _, offset in files] == [-0.06, 0.0, 0.06]
    freq = {(code, offset): 5.2e9 - code * 100 * MHZ + pushing[code] * MHZ * offset
            for code in range(2) for _, offset in files}
    current = {(code, offset): (3.1e-3 + 0.4e-3 * code) * (1 + offset) for code in range(2) for _, offset in files}
    code_runs(tmp_path, files, freq, current=current)

    assert benchpost.main(["supply", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["pushing_mhz_per_v"]) == pytest.approx(140.0, rel=1e-2)
    assert float(figures["i_core_ma"]) == pytest.approx(3.5, rel=1e-3)


def kvco_table(slopes):
    """f at the five tuning voltages of the bench, falling by each code's slopes in MHz/V."""
    freq = tune_table()
    tunes = decks.TUNE["full"]
    for code in range(16):
        top = freq[(code, 0.3)]
        value = top
        freq[(code, tunes[0])] = value
        for (low, high), slope in zip(zip(tunes[:-1], tunes[1:]), slopes(code)):
            value -= slope * (high - low) * MHZ
            freq[(code, high)] = value
    return freq


def test_benchpost_tune_full_on_the_real_schedule(tmp_path, capsys):
    freq = kvco_table(lambda code: [100.0 + code, 400.0, 300.0, 200.0])
    code_runs(tmp_path, decks.tune_files(decks.TUNE["full"]), freq)

    assert benchpost.main(["tune_full", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["f_max_ghz"]) == pytest.approx(freq[(0, 0.3)] / 1e9, rel=1e-6)
    assert float(figures["f_min_ghz"]) == pytest.approx(freq[(15, 0.9)] / 1e9, rel=1e-6)
    assert float(figures["swing_min_vpp"]) == pytest.approx(0.8, rel=1e-2)
    assert float(figures["kvco_min_00_mhz_per_v"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["kvco_max_00_mhz_per_v"]) == pytest.approx(400.0, rel=1e-3)
    assert float(figures["kvco_min_15_mhz_per_v"]) == pytest.approx(115.0, rel=1e-3)
    assert float(figures["kvco_min_mhz_per_v"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["kvco_max_mhz_per_v"]) == pytest.approx(400.0, rel=1e-3)


def test_benchpost_tune_short_form(tmp_path, capsys):
    freq = kvco_table(lambda code: [100.0, 300.0, 200.0, 400.0])
    assert decks.tune_files() == [("tune0.txt", 0.3), ("tune1.txt", 0.6), ("tune2.txt", 0.9)]
    code_runs(tmp_path, decks.tune_files(), freq)

    assert benchpost.main(["tune", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 0.3 to 0.6 V falls by 15 + 45 MHz and 0.6 to 0.9 V by 30 + 60 MHz
    assert float(figures["kvco_min_00_mhz_per_v"]) == pytest.approx(200.0, rel=1e-3)
    assert float(figures["kvco_max_00_mhz_per_v"]) == pytest.approx(300.0, rel=1e-3)
    assert float(figures["step_ratio_min"]) == pytest.approx(1.0, rel=1e-3)


def test_benchpost_tune_missing_run_fails(tmp_path, capsys):
    freq = kvco_table(lambda code: [200.0] * 4)
    code_runs(tmp_path, decks.tune_files(), freq)
    (tmp_path / decks.tune_files()[1][0]).unlink()
    assert benchpost.main(["tune", str(tmp_path)]) == 1
    assert "error: tune: no waveform file" in capsys.readouterr().out


@pytest.mark.parametrize("slopes", [(50.0, 300.0), (300.0, 50.0)])
def test_kvco_least_and_largest_in_either_order(slopes):
    tunes = (0.3, 0.6, 0.9)
    freq = {(0, 0.3): 5.0e9, (0, 0.6): 5.0e9 - slopes[0] * 0.3 * MHZ}
    freq[(0, 0.9)] = freq[(0, 0.6)] - slopes[1] * 0.3 * MHZ
    assert measure.kvco(freq, tunes, codes=1)[0] == pytest.approx((50.0, 300.0))


def test_kvco_rising_f_reads_negative():
    freq = {(0, 0.3): 5.0e9, (0, 0.6): 5.03e9}
    assert measure.kvco(freq, (0.3, 0.6), codes=1)[0] == pytest.approx((-100.0, -100.0))


def test_kvco_missing_point_fails():
    with pytest.raises(measure.MeasureError, match="no frequency at code 0"):
        measure.kvco({(0, 0.3): 5e9}, (0.3, 0.6), codes=1)
