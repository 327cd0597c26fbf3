import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import slodrop_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_bench"


# thresholds

def test_thresholds_divide_the_trip_level_by_each_ratio():
    ratios = np.linspace(0.38, 0.36, 8)
    vth = model.thresholds(ratios, 0.6)
    assert vth == pytest.approx(0.6 / ratios)
    assert model.trim_steps(vth) == pytest.approx(np.diff(0.6 / ratios))


def test_thresholds_refuse_a_short_or_negative_ratio_list():
    with pytest.raises(ValueError):
        model.thresholds([0.37] * 7, 0.6)
    with pytest.raises(ValueError):
        model.thresholds([0.37] * 7 + [-0.1], 0.6)


# crossings

def test_falling_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.0, 1.0, 0.0, 0.0])
    assert model.falling_crossing(time, values, 0.25) == pytest.approx(1.75)


def test_falling_crossing_skips_edges_before_after():
    time = np.arange(6.0)
    values = np.array([1, 0, 1, 1, 0, 0], dtype=float)
    assert model.falling_crossing(time, values, 0.5) == pytest.approx(0.5)
    assert model.falling_crossing(time, values, 0.5, after=2.0) == pytest.approx(3.5)


def test_falling_crossing_ignores_a_rising_edge_and_fails_without_a_fall():
    time = np.arange(4.0)
    with pytest.raises(ValueError):
        model.falling_crossing(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.5)


# divider

def test_divider_settles_to_its_ratio_through_the_zero_and_poles():
    # tau_zero = tau_pole leaves the switch pole alone: r (1 - exp(-t / tau))
    divider = model.Divider(0.37, 1e-6, 1e-6, 2e-9)
    time = np.arange(0, 20e-9, 0.01e-9)
    vcore = np.where(time > 0, 1.7, 1.8)
    vdiv = divider.response(time, vcore)
    # the simulator's step is a ramp over the first interval, half a step late
    expected = 0.37 * 1.8 - 0.37 * 0.1 * (1 - np.exp(-(time - 0.005e-9) / 2e-9))
    assert vdiv[0] == pytest.approx(0.37 * 1.8)
    assert np.max(np.abs(vdiv[10:] - expected[10:])) < 2e-5


def test_divider_shows_the_capacitive_ratio_at_first():
    # the capacitive ratio 10 % high, so VDIV first falls 10 % further
    divider = model.Divider(0.37, 1.1e-6, 1e-6, 1e-10)
    time = np.arange(0, 10e-6, 0.5e-9)
    vcore = np.where(time > 0, 1.7, 1.8)
    vdiv = divider.response(time, vcore)
    early = np.interp(5e-9, time, vdiv)
    assert 0.37 * 1.8 - early == pytest.approx(0.037 * 1.1, rel=0.01)
    assert vdiv[-1] == pytest.approx(0.37 * 1.7, abs=1e-5)


def test_divider_refuses_an_uneven_grid():
    divider = model.Divider(0.37, 1e-6, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        divider.response(np.array([0.0, 1e-9, 3e-9]), np.ones(3))


def test_divider_fit_recovers_known_time_constants():
    known = model.Divider(0.37, 0.68e-6, 0.70e-6, 0.5e-9)
    time = np.arange(0, 4e-6, 0.05e-9)
    vcore = np.interp(time, [0, 100e-9, 101e-9], [1.8, 1.8, 1.7])
    vdiv = known.response(time, vcore)
    fitted = model.fit_divider(time, vcore, vdiv, 0.37)
    assert fitted.tau_zero / fitted.tau_pole == pytest.approx(0.68 / 0.70, rel=1e-3)
    assert fitted.tau_pole == pytest.approx(0.70e-6, rel=0.02)
    assert fitted.tau_switch == pytest.approx(0.5e-9, rel=0.05)


# comparator

def step_input(overdrive, v_fall=0.6, start=0.66, step=0.1e-9, length=400e-9):
    time = np.arange(-10e-9, length, step)
    return time, np.where(time >= 0, v_fall - overdrive, start)


def test_comparator_trips_after_charge_over_drive_plus_latency():
    comparator = model.Comparator(0.6, 0.61, 5e-9, 2e-10, 1.0)
    time, vdiv = step_input(0.02)
    assert comparator.trip_time(time, vdiv) == pytest.approx(5e-9 + 2e-10 / 0.02, abs=0.2e-9)
    time, vdiv = step_input(0.04)
    assert comparator.trip_time(time, vdiv) == pytest.approx(5e-9 + 2e-10 / 0.04, abs=0.2e-9)


def test_comparator_never_trips_above_its_trip_level():
    comparator = model.Comparator(0.6, 0.61, 5e-9, 2e-10, 1.0)
    time, vdiv = step_input(-0.02)
    assert np.isnan(comparator.trip_time(time, vdiv))


def test_comparator_state_leaks_back_on_a_short_pulse():
    comparator = model.Comparator(0.6, 0.61, 0.0, 1e-9, 1.0)
    time = np.arange(0, 400e-9, 0.1e-9)
    # 20 mV below for 30 ns builds 0.6 of the charge, then 20 mV above for 30 ns removes it
    pulse = np.where(time < 30e-9, 0.58, np.where(time < 60e-9, 0.62, 0.58))
    trip = comparator.trip_time(time, pulse)
    assert trip == pytest.approx(60e-9 + 50e-9, abs=0.3e-9)


def pulse_input(overdrive, width, v_fall=0.6, start=0.66, step=0.1e-9, length=400e-9):
    time = np.arange(-10e-9, length, step)
    return time, np.where((time >= 0) & (time < width), v_fall - overdrive, start)


def known_runs(known):
    runs = []
    for overdrive in [0.006, 0.01, 0.03, 0.06, 0.12]:
        time, vdiv = step_input(overdrive, length=600e-9)
        runs.append((time, vdiv, known.trip_time(time, vdiv) - model.falling_crossing(time, vdiv, 0.6)))
    pulses = []
    for width in [20e-9, 30e-9, 40e-9, 50e-9, 60e-9]:
        time, vdiv = pulse_input(0.037, width, length=600e-9)
        pulses.append((time, vdiv, known.trip_time(time, vdiv) - model.falling_crossing(time, vdiv, 0.6)))
    return runs, pulses


def test_a_committed_trip_falls_after_a_short_pulse_has_ended():
    comparator = model.Comparator(0.6, 0.61, 20e-9, 1e-9, 1.0)
    # 50 ns of 20 mV fills the charge, and rst_n falls 20 ns later
    time, vdiv = pulse_input(0.02, 55e-9)
    assert comparator.trip_time(time, vdiv) == pytest.approx(70e-9, abs=0.3e-9)
    time, vdiv = pulse_input(0.02, 45e-9)
    assert np.isnan(comparator.trip_time(time, vdiv))


def test_comparator_fit_recovers_a_known_comparator():
    known = model.Comparator(0.6, 0.61, 12e-9, 1.0e-8, 0.5)
    steps, pulses = known_runs(known)
    assert any(np.isnan(delay) for _, _, delay in pulses)
    fitted = model.fit_comparator(0.6, 0.61, steps, pulses)
    time, vdiv = step_input(0.0185, length=600e-9)
    assert fitted.trip_time(time, vdiv) == pytest.approx(known.trip_time(time, vdiv), rel=0.01)
    assert fitted.latency == pytest.approx(12e-9, rel=0.1)
    assert fitted.exponent == pytest.approx(0.5, rel=0.05)
    worst, agrees = model.fit_error(fitted, steps + pulses)
    assert worst < 0.01 and agrees


def test_fit_error_flags_a_wrong_comparator():
    known = model.Comparator(0.6, 0.61, 12e-9, 1.0e-8, 0.5)
    steps, pulses = known_runs(known)
    slow = model.Comparator(0.6, 0.61, 12e-9, 2.0e-8, 0.5)
    worst, agrees = model.fit_error(slow, steps + pulses)
    assert worst > 0.5 and not agrees
    eager = model.Comparator(0.6, 0.61, 12e-9, 0.7e-8, 0.5)
    assert not model.fit_error(eager, pulses)[1]


def test_comparator_fit_needs_three_steps_and_bracketing_pulses():
    known = model.Comparator(0.6, 0.61, 12e-9, 1.0e-8, 0.5)
    steps, pulses = known_runs(known)
    with pytest.raises(ValueError):
        model.fit_comparator(0.6, 0.61, steps[:2], pulses)
    with pytest.raises(ValueError):
        model.fit_comparator(0.6, 0.61, steps, [run for run in pulses if not np.isnan(run[2])])
    with pytest.raises(ValueError):
        model.fit_comparator(0.6, 0.61, steps, [run for run in pulses if np.isnan(run[2])])


# delay against overdrive

def test_step_delay_with_a_flat_divider_is_the_comparator_delay():
    divider = model.Divider(0.37, 1e-6, 1e-6, 1e-13)
    comparator = model.Comparator(0.6, 0.61, 4e-9, 1e-9, 1.0)
    vth = 0.6 / 0.37
    delay = model.step_delay(divider, comparator, vth, 0.05)
    # VCORE crosses vth within the 1 ns edge, VDIV follows at once, and the
    # overdrive at VDIV is 0.37 of 50 mV once the edge is over
    edge_share = (1.8 - vth) / (1.8 - vth + 0.05)
    expected = (1 - edge_share) * 1e-9 + 4e-9 + (1e-9 - 0.5 * 0.37 * 0.05 * (1 - edge_share) * 1e-9) / (0.37 * 0.05)
    assert delay == pytest.approx(expected, rel=0.01)
    assert model.step_delay(divider, comparator, vth, 0.1) < delay


# noise

def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(0, 7, 141)
    density = np.full_like(frequency, 100e-9)
    assert model.integrated_noise(frequency, density) == pytest.approx(100e-9 * np.sqrt(1e7 - 1), rel=1e-6)


def test_integrated_noise_of_a_one_over_f_density():
    frequency = np.logspace(0, 7, 8)
    density = 1e-6 / np.sqrt(frequency)
    assert model.integrated_noise(frequency, density) == pytest.approx(1e-6 * np.sqrt(np.log(1e7)), rel=1e-6)


def test_integrated_noise_stops_at_ten_megahertz():
    frequency = np.logspace(0, 8, 161)
    density = np.full_like(frequency, 100e-9)
    assert model.integrated_noise(frequency, density) == pytest.approx(100e-9 * np.sqrt(1e7 - 1), rel=1e-6)


def test_integrated_noise_refuses_a_short_or_bad_spectrum():
    with pytest.raises(ValueError):
        model.integrated_noise(np.logspace(0, 6, 10), np.ones(10))
    with pytest.raises(ValueError):
        model.integrated_noise(np.logspace(0, 7, 10), np.zeros(10))
    with pytest.raises(ValueError):
        model.integrated_noise(np.logspace(7, 0, 10), np.ones(10))


def test_switch_noise_is_four_k_t_r_over_the_band_referred_to_vcore():
    noise = model.switch_noise(1000, 300, 0.5)
    assert noise == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300 * 1000 * (1e7 - 1)) / 0.5)


# droop records

def test_band_limited_noise_has_the_asked_rms_and_bandwidth():
    rng = np.random.default_rng(1)
    noise = model.band_limited_noise(rng, (50, 20000), 0.5e-9, 1e-3)
    assert np.std(noise) == pytest.approx(1e-3, rel=0.05)
    # a first-order low-pass with 10 MHz of noise bandwidth has its corner at 6.37 MHz
    lag_one = np.mean(noise[:, 1:] * noise[:, :-1]) / np.mean(noise * noise)
    assert lag_one == pytest.approx(np.exp(-2 * np.pi * 6.366e6 * 0.5e-9), abs=0.002)


def test_droop_record_trips_below_and_not_above_without_noise():
    divider = model.Divider(0.37, 1e-6, 1e-6, 1e-10)
    comparator = model.Comparator(0.6, 0.61, 5e-9, 0.5e-9, 1.0)
    vth = 0.6 / 0.37
    trips, detected = model.droop_record(divider, comparator, vth, [-0.02, 0.02], [20e-9, 300e-9],
                                         count=4, noise_rms=0.0, seed=1)
    # 20 mV below for 300 ns trips; 20 ns is too short; 20 mV above never trips
    assert trips.tolist() == [[0, 4], [0, 0]]
    assert detected.tolist() == [[0, 4], [0, 0]]


def test_droop_record_counts_a_late_trip_as_a_trip_but_not_as_detected():
    divider = model.Divider(0.37, 1e-6, 1e-6, 1e-10)
    # 7.4 mV at VDIV fills 1 nVs in 135 ns, later than the 100 ns window
    comparator = model.Comparator(0.6, 0.61, 5e-9, 1e-9, 1.0)
    trips, detected = model.droop_record(divider, comparator, 0.6 / 0.37, [-0.02], [300e-9],
                                         count=3, noise_rms=0.0, seed=1)
    assert trips.tolist() == [[3]]
    assert detected.tolist() == [[0]]


# the bench's figures and readers

def test_agreement_is_relative_to_the_transistors():
    assert model_bench.agreement_pct(80.0, 100.0) == pytest.approx(20.0)
    assert model_bench.agreement_pct(100.0, 80.0) == pytest.approx(25.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(80.0, 0.0)


def test_shortest_width_needs_a_clean_bracket():
    nan = float("nan")
    assert model_bench.shortest([30, 40, 50], [nan, 60e-9, 58e-9]) == 40
    for delays in ([nan, nan, nan], [60e-9, 59e-9, 58e-9], [nan, 60e-9, nan]):
        with pytest.raises(model_bench.BenchError):
            model_bench.shortest([30, 40, 50], delays)


def test_trip_delay_is_from_the_input_crossing_to_the_output_fall():
    time = np.arange(0, 100e-9, 1e-9)
    vdiv = np.where(time < 10e-9, 0.65, 0.55)
    rst_n = np.where(time < 60e-9, 3.3, 0.0)
    crossing, delay = model_bench.trip_delay(time, vdiv, rst_n, 0.6, 1.65)
    assert crossing == pytest.approx(9.5e-9)
    assert delay == pytest.approx(50e-9)
    _, never = model_bench.trip_delay(time, vdiv, np.full_like(time, 3.3), 0.6, 1.65)
    assert np.isnan(never)


def test_figures_reads_each_name_once():
    log = "ratio_code0 = 0.38\nsomething else\nratio_code1 = 0.37\n"
    assert model_bench.figures(log, ["ratio_code0", "ratio_code1"]) == {"ratio_code0": 0.38, "ratio_code1": 0.37}


@pytest.mark.parametrize("log", [
    "ratio_code0 = 0.38\n",
    "ratio_code0 = 0.38\nratio_code1 = \n",
    "ratio_code0 = 0.38\nratio_code1 = nope\n",
    "ratio_code0 = 0.38\nratio_code1 = 0.37\nratio_code1 = 0.36\n",
])
def test_figures_refuse_a_missing_garbled_or_repeated_value(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(log, ["ratio_code0", "ratio_code1"])


def test_waveform_reads_a_wrdata_file():
    time, vdiv, rst_n = model_bench.waveform(CASES / "step_good", ["v(vdiv)", "v(rst_n)"])
    assert len(time) == 12
    assert vdiv[0] == pytest.approx(0.6665)
    assert rst_n[-1] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["step_columns", "step_short", "step_garbled", "empty"])
def test_waveform_refuses_wrong_short_or_garbled_files(name):
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.waveform(CASES / name, ["v(vdiv)", "v(rst_n)"])


def test_threshold_figures_from_known_ratios_and_trips():
    ratios = np.array([0.40, 0.39, 0.38, 0.375, 0.37, 0.365, 0.36, 0.35])
    found = model_bench.threshold_figures(ratios, 0.6, 0.61)
    assert found["vth_fall_mv"] == pytest.approx(600 / 0.37)
    assert found["vth_rise_mv"] == pytest.approx(610 / 0.37)
    assert found["hyst_mv"] == pytest.approx(10 / 0.37)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    steps = np.diff(600 / ratios)
    assert found["trim_step_min_mv"] == pytest.approx(steps.min())
    assert found["trim_step_max_mv"] == pytest.approx(steps.max())


def test_threshold_figures_put_the_rising_trip_above_the_falling_one():
    ratios = np.full(8, 0.37)
    found = model_bench.threshold_figures(ratios, 0.61, 0.6)
    assert found["vth_fall_mv"] > found["vth_rise_mv"]
    assert found["hyst_mv"] == pytest.approx(-10 / 0.37)


def test_threshold_figures_refuse_a_short_ratio_list():
    with pytest.raises(ValueError):
        model_bench.threshold_figures(np.full(7, 0.37), 0.6, 0.61)


def test_trip_deck_runs_the_comparator_decks_fixture_and_first_ramp():
    decks = ROOT / "bench" / "model"
    trip = (decks / "trip.sp").read_text()
    comparator = (decks / "comparator.sp").read_text()
    fixture = ".include @ROOT@/bench/model/comparator.inc"
    assert fixture in trip and fixture in comparator
    ramp = comparator[comparator.index("tran 100n 558u"):comparator.index('echo "vdiv_rise_mv')]
    assert ramp in trip
    assert comparator[:comparator.index(fixture)].splitlines()[1:] == trip[:trip.index(fixture)].splitlines()[1:]
