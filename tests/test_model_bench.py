import pathlib

import pytest

from scripts import model_bench as bench
from scripts import model_params

CASES = pathlib.Path(__file__).parent / "cases" / "model"
NS = 1e-9


def ramp(points):
    """A wave from (time in ns, value) corners."""
    return ([t * NS for t, _ in points], [v for _, v in points])


# WAVE MEASUREMENTS
def test_crossing_finds_the_rising_and_falling_edge():
    wave = ramp([(0, 0), (1, 0), (2, 1.8), (5, 1.8), (6, 0)])
    assert bench.crossing(wave, 0.9, "rise", 0) == pytest.approx(1.5 * NS)
    assert bench.crossing(wave, 0.9, "fall", 0) == pytest.approx(5.5 * NS)
    assert bench.crossing(wave, 0.9, "rise", 3 * NS) is None
    assert bench.crossing(wave, 0.9, "fall", 0, before=4 * NS) is None
    with pytest.raises(ValueError):
        bench.crossing(wave, 0.9, "up", 0)


def test_delay_between_two_waves_and_a_swapped_edge():
    first = ramp([(0, 0), (1, 0), (1.2, 1.8), (9, 1.8)])
    second = ramp([(0, 1.8), (3, 1.8), (3.2, 0), (9, 0)])
    assert bench.delay(first, "rise", second, "fall", 0.9, 0, 8 * NS) == pytest.approx(2.0 * NS)
    with pytest.raises(bench.BenchError):
        bench.delay(first, "rise", second, "rise", 0.9, 0, 8 * NS)
    with pytest.raises(bench.BenchError):
        bench.delay(first, "fall", second, "fall", 0.9, 0, 8 * NS)


def test_charge_of_a_known_current():
    current = ramp([(0, 0), (1, 1e-3), (11, 1e-3), (12, 0)])
    assert bench.charge(current, 1 * NS, 11 * NS) == pytest.approx(10e-12)
    assert bench.charge(current, 0, 12 * NS) == pytest.approx(11e-12)
    with pytest.raises(bench.BenchError):
        bench.charge(current, 5 * NS, 20 * NS)


def test_value_at_interpolates_and_rejects_times_outside():
    wave = ramp([(0, 0), (2, 1.0)])
    assert bench.value_at(wave, 0.5 * NS) == pytest.approx(0.25)
    with pytest.raises(bench.BenchError):
        bench.value_at(wave, 3 * NS)


def test_read_table_and_broken_tables(tmp_path):
    table = tmp_path / "a.tab"
    table.write_text(" 0 0.0 0 1.8\n 1e-9 1.8 1e-9 0.0\n")
    waves = bench.read_table(table, ["a", "b"])
    assert waves["a"][1] == [0.0, 1.8]
    assert waves["b"][1] == [1.8, 0.0]
    with pytest.raises(bench.BenchError):
        bench.read_table(table, ["a"])
    table.write_text(" 0 0.0 0 1.8\n 1e-9 nan? 1e-9 0.0\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(table, ["a", "b"])
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "missing.tab", ["a", "b"])


def test_level_source_merges_touching_windows():
    line = bench.level_source("x", "x_s", [(15, 25), (5, 15)], vdd="1.8")
    times = [float(word[:-1]) for word in line.split("(")[1].split()[0::2]]
    assert times == sorted(times)
    assert line.count(" 1.8") == 2


# CALIBRATION FIGURES
def act_wave(skipped=(), stuck=None, vdd=1.8):
    """act rising 0.3 ns after each path-run edge and falling 4 ns later, except at the skipped
    edges; from the edge 'stuck' on, it never falls again."""
    points = [(0, 0)]
    for k in range(1, bench.READ_EDGES[-1] + 1):
        edge = bench.edge_ns(k)
        if k in skipped or (stuck is not None and k > stuck):
            continue
        points += [(edge + 0.2, 0), (edge + 0.4, vdd)]
        if stuck != k:
            points += [(edge + 4.2, vdd), (edge + 4.4, 0)]
    points.append((bench.edge_ns(bench.READ_EDGES[-1] + 1), points[-1][1]))
    return {"xctl.act": ramp(points)}


def test_lost_accesses_counts_edges_that_start_no_access():
    assert bench.lost_accesses(act_wave(), 1.8) == 0
    assert bench.lost_accesses(act_wave(skipped={13}), 1.8) == 1
    assert bench.lost_accesses(act_wave(skipped={13, bench.WRITE_EDGE}), 1.8) == 2
    # an access that never ends loses every edge after it
    assert bench.lost_accesses(act_wave(stuck=14), 1.8) == len(bench.TRIAL_EDGES) - 14 + 3
    # a wave at another supply is not read at the wrong level
    assert bench.lost_accesses(act_wave(skipped={2}, vdd=1.62), 1.62) == 1


def test_lost_accesses_fails_on_a_short_run():
    waves = act_wave()
    kept = [(t, v) for t, v in zip(*waves["xctl.act"]) if t < 150 * NS]
    short = {"xctl.act": ([t for t, _ in kept], [v for _, v in kept])}
    with pytest.raises(bench.BenchError):
        bench.lost_accesses(short, 1.8)


def test_path_run_has_no_idle_cycle_between_trials():
    assert bench.TRIAL_EDGES == list(range(1, 17))


def linear_figures(step_ns=0.02):
    return {"t_timing_wl_ns": 0.8, "t_delay_ns": 0.2, "t_code1_ns": step_ns, "t_code2_ns": 2 * step_ns,
            "t_code4_ns": 4 * step_ns, "t_code8_ns": 8 * step_ns, "t_strobe_ns": 0.8, "t_launch_ns": 0.9,
            "t_replica_wl_ns": 0.7, "t_kill_ns": 0.85, "t_trip_ns": 0.3, "i_cell_ua": 100.0,
            "c_sensed_ff": 100.0}


def test_first_firing_code():
    assert bench.first_firing([False] * 4 + [True] * 12) == 4
    assert bench.first_firing([False] * 16) == 16
    assert bench.first_firing([True] * 16) == 0
    with pytest.raises(bench.BenchError):
        bench.first_firing([False, True, False] + [True] * 13)


def test_trip_window_lies_between_the_last_quiet_and_first_firing_code():
    figures = linear_figures()
    fires = [code >= 6 for code in range(16)]
    window = bench.trip_window(figures, fires)
    assert bench.detector_window_ns(figures, 5) < window < bench.detector_window_ns(figures, 6)
    figures["t_trip_ns"] = window
    assert bench.model_threshold(figures) == 6
    figures["t_trip_ns"] = bench.trip_window(figures, [False] * 16)
    assert bench.model_threshold(figures) == 16
    figures["t_trip_ns"] = bench.trip_window(figures, [True] * 16)
    assert bench.model_threshold(figures) == 0


def test_delay_line_weights_and_split():
    figures = linear_figures(0.025)
    assert bench.delay_line_ns(figures, 0) == pytest.approx(0.2)
    assert bench.delay_line_ns(figures, 5) == pytest.approx(0.2 + 5 * 0.025)
    figures["delays_ns"] = [0.2 + 0.025 * code for code in range(16)]
    figures["delays_ns"][15] += 0.01
    assert bench.delay_fit_error_ps(figures) == pytest.approx(10.0)
    # 100 uA for the development window into 100 fF
    development = bench.development_ns(figures, 4)
    assert bench.split_mv(figures, 4) == pytest.approx(1e3 * development)


def test_map_counts(tmp_path):
    counts = bench.map_counts()
    assert sum(counts.values()) == 2048
    broken = tmp_path / "map.txt"
    broken.write_text("\n".join(["s" * 31 + "x"] * 64) + "\n")
    with pytest.raises(bench.BenchError):
        bench.map_counts(broken)
    broken.write_text("\n".join(["s" * 32] * 63) + "\n")
    with pytest.raises(bench.BenchError):
        bench.map_counts(broken)


def test_cell_figures_average_both_states_and_need_every_value():
    text = (CASES / "cell.log").read_text()
    figures = bench.cell_figures(text)
    assert figures["i_leak_svt_pa"] == pytest.approx(15.0)
    assert figures["i_leak_lvt_pa"] == pytest.approx(40.0)
    assert figures["i_cell_ua"] == pytest.approx(120.0)
    with pytest.raises(bench.BenchError):
        bench.cell_figures(text.replace("read_current", "read_currant"))
    with pytest.raises(bench.BenchError):
        bench.cell_figures(text.replace("read_current = 1.2e-04", "read_current = -1.2e-04"))


# TRANSISTOR REFERENCE
def reference_waves(dout_points, code=5, vdd=1.8):
    clock = [(0, 0)]
    for k in range(len(bench.REFERENCE_ACCESSES) + 1):
        edge = bench.edge_ns(k)
        clock += [(edge - 0.05, 0), (edge + 0.05, vdd), (edge + 4.95, vdd), (edge + 5.05, 0)]
    stop = bench.edge_ns(len(bench.REFERENCE_ACCESSES) + 1)
    waves = {"clk": ramp(clock), "dout7": ramp(dout_points + [(stop, dout_points[-1][1])])}
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0.0
        waves[f"trim{bit}"] = ramp([(0, level), (stop, level)])
    return waves


def dout_for(delays, vdd=1.8):
    """dout moving after each read's edge by the given delay, from 0."""
    points, level = [(0, 0.0)], 0.0
    reads = [(k, data) for k, (kind, data) in enumerate(bench.REFERENCE_ACCESSES) if kind == "read"]
    for (k, data), delay in zip(reads, delays):
        target = vdd if data else 0.0
        if target != level:
            moment = bench.edge_ns(k) + delay
            points += [(moment - 0.05, level), (moment + 0.05, target)]
            level = target
    return points


def test_reference_access_picks_the_worst_read_in_both_orders():
    assert bench.reference_figures(reference_waves(dout_for([2.0, 2.5, 3.5])), 1.8, 5) == pytest.approx(3.5 - 0.0, abs=0.01)
    assert bench.reference_figures(reference_waves(dout_for([2.0, 3.5, 2.5])), 1.8, 5) == pytest.approx(3.5, abs=0.01)


def test_reference_fails_on_wrong_data_or_code():
    wrong = [(0, 0.0), (bench.edge_ns(4) + 2, 0.0)]
    with pytest.raises(bench.BenchError):
        bench.reference_figures(reference_waves(wrong), 1.8, 5)
    with pytest.raises(bench.BenchError):
        bench.reference_figures(reference_waves(dout_for([2.0, 2.5, 3.0]), code=6), 1.8, 5)


# MODEL
def model_figures():
    figures = dict(linear_figures(), vdd=1.8, t_clock_ns=0.3, t_precharge_ns=0.4, t_sense_en_ns=0.8,
                   t_sense_ns=0.1, t_output_ns=0.2, e_read_pj=7.0, e_write_pj=8.0, i_leak_svt_pa=10.0,
                   i_leak_lvtpg_pa=12.0, i_leak_lvt_pa=14.0)
    return figures


def test_model_access_is_the_sum_of_its_stages(tmp_path):
    figures = model_figures()
    counts = {"s": 384, "p": 1216, "l": 448}
    values = bench.run_model(tmp_path, figures, counts)
    code = bench.model_threshold(figures) + 1
    assert values["model_code"] == code
    expected = (0.3 + 0.4 + 0.8 + bench.delay_line_ns(figures, code) + 0.8 + 0.1 + 0.2)
    assert values["model_access_ns"] == pytest.approx(expected, abs=0.002)
    assert values["model_cal_fail"] == 0
    assert values["model_ready_cycles"] == 15


def test_model_calibration_fails_at_both_ends(tmp_path):
    counts = {"s": 384, "p": 1216, "l": 448}
    for trip in (-5.0, 50.0):
        figures = dict(model_figures(), t_trip_ns=trip)
        values = bench.run_model(tmp_path, figures, counts)
        assert values["model_cal_fail"] == 1
        assert values["model_code"] == 15


# PARAMETER INCLUDE
def test_model_params_reads_a_define_and_writes_every_corner(tmp_path):
    good = (CASES / "model_parameters.svh")
    parameters = model_params.read_parameters(good)
    assert parameters["T_CLOCK_NS"] == "0.29"
    text = model_params.include_text({corner: parameters for corner in model_params.CORNERS}, "a test run")
    assert text.count("`define TSURU_MODEL_") == 5
    assert "`define TSURU_MODEL_SS_COLD #(.T_CLOCK_NS(0.29)" in text
    with pytest.raises(model_params.ParamsError):
        model_params.include_text({"tt": parameters}, "a test run")
    broken = tmp_path / "model_parameters.svh"
    broken.write_text(good.read_text().replace("0.29", "0.2x9"))
    with pytest.raises(model_params.ParamsError):
        model_params.read_parameters(broken)
    with pytest.raises(model_params.ParamsError):
        model_params.read_parameters(tmp_path / "missing.svh")


def test_delay_weights_fit_each_bit():
    delays = [0.2 + 0.01 * (code & 1) + 0.03 * (code >> 1 & 1) + 0.05 * (code >> 2 & 1) + 0.2 * (code >> 3 & 1)
              for code in range(16)]
    weights = bench.delay_weights(delays)
    assert weights["t_delay_ns"] == pytest.approx(0.2)
    assert weights["t_code1_ns"] == pytest.approx(0.01)
    assert weights["t_code2_ns"] == pytest.approx(0.03)
    assert weights["t_code4_ns"] == pytest.approx(0.05)
    assert weights["t_code8_ns"] == pytest.approx(0.2)
    with pytest.raises(bench.BenchError):
        bench.delay_weights(delays[:8])
