# ==========================================================================
# test_model.py    known-answer tests of lna/model.py
# ==========================================================================
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from lna import blocks, model, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import ideal_core  # noqa: E402

F0 = 2.44e9
W0 = 2 * math.pi * F0
GM, CT, LS = 0.03, 0.8e-12, 1.5e-9

# lossless parts, Cin and Cout shorts, no line loads or pad, Lg tuning Ct with Ls
LOSSLESS = model.Design(lg=1 / (W0 ** 2 * CT) - LS, ls=LS, ld=4e-9, cin=1.0, cout=1.0, q=1e12,
                        line_gi=0.0, line_gl=0.0, line_sl=0.0, line_out=0.0, pad=0.0, line_rfin=0.0)


def ideal(**changes):
    tank = 1 / (W0 ** 2 * LOSSLESS.ld)
    return ideal_core.ideal_parameters(rp=500.0, ct_tank=tank, **changes)


# cascades

def test_friis_two_stages():
    # 10 dB and F = 2, then F = 5: 2 + 4 / 10
    assert model.friis([(10.0, 2.0), (100.0, 5.0)]) == pytest.approx(2.4)


def test_friis_order_matters():
    assert model.friis([(100.0, 5.0), (10.0, 2.0)]) == pytest.approx(5.01)


def test_iip3_cascade():
    assert model.cascade_iip3(1.0, 2.0) == pytest.approx(1 / math.sqrt(1.25))
    assert model.cascade_iip3(2.0, 1.0) == pytest.approx(1 / math.sqrt(1.25))
    assert model.cascade_iip3(1.0, 2.0) < 1.0


def test_iip3_cascade_refuses_nonpositive():
    with pytest.raises(model.ModelError):
        model.cascade_iip3(1.0, 0.0)


def test_cubic_iip3_amplitude():
    assert model.cubic_iip3_amplitude(1.0, -0.75) == pytest.approx(math.sqrt(4 / 3 / 0.75))


# large signals of a known cubic

def cubic_transfer(a1=1.0, a3=-0.1):
    offsets = numpy.linspace(-3, 3, 3001)
    return model.curve(offsets, a1 * offsets + a3 * offsets ** 3)


def test_cubic_p1db_is_iip3_less_9_64_db():
    transfer = cubic_transfer(a3=-1.0)
    levels = numpy.linspace(-30, 5, 701)
    gains = [20 * math.log10(model.describing_gain(transfer, model.emf_amplitude(level))) for level in levels]
    p1db = model.level_for_drop(levels, gains, 0.0, 1.0)
    iip3 = model.available_dbm(model.cubic_iip3_amplitude(1.0, -1.0))
    assert p1db - iip3 == pytest.approx(-9.64, abs=0.02)


def test_describing_gain_of_cubic():
    transfer = cubic_transfer()
    assert model.describing_gain(transfer, 1.2) == pytest.approx(1 - 0.75 * 0.1 * 1.44, rel=1e-4)


def test_blocker_gain_drop_of_cubic():
    # small-signal slope under a blocker B: a1 + 3/2 a3 B^2
    transfer = cubic_transfer()
    blocker = 1.5
    expected = 1 - 1.5 * 0.1 * blocker ** 2
    assert model.incremental_gain(transfer, blocker) == pytest.approx(expected, rel=1e-4)
    drop = -20 * math.log10(model.incremental_gain(transfer, blocker))
    assert drop == pytest.approx(-20 * math.log10(expected), abs=1e-3)


def test_swing_beyond_curve_fails():
    with pytest.raises(model.ModelError):
        model.describing_gain(cubic_transfer(), 3.5)


def test_level_for_drop_interpolates_first_crossing():
    levels = [-30, -20, -10, 0]
    gains = [10.0, 9.5, 8.5, 5.0]
    assert model.level_for_drop(levels, gains, 10.0, 1.0) == pytest.approx(-15.0)


def test_level_for_drop_never_reached_fails():
    with pytest.raises(model.ModelError):
        model.level_for_drop([-30, -20], [10.0, 9.9], 10.0, 1.0)


# the worst of unequal values, in both orders

@pytest.mark.parametrize("values", [[2.1, 2.7, 2.4], [2.4, 2.7, 2.1], [2.7, 2.4, 2.1], [2.1, 2.4, 2.7]])
def test_worst_noise_figure_any_order(values):
    assert model.worst(values) == 2.7
    assert model.worst(values, larger_is_worse=False) == 2.1


def test_worst_refuses_nan():
    with pytest.raises(model.ModelError):
        model.worst([2.0, float("nan")])


# the textbook input stage

def test_input_real_part_is_gm_ls_over_ct():
    parameters = ideal(gm=GM, ct=CT)
    z = model.core_input_impedance(LOSSLESS, parameters, parameters.high, F0)
    assert z.real == pytest.approx(GM * LS / CT, rel=1e-6)
    assert z.imag == pytest.approx(W0 * LS - 1 / (W0 * CT), rel=1e-6)


def test_matched_gain():
    # gm Ls / Ct = 50 ohm: ig = vs / 100, id = gm ig / (w Ct), out = id Rp, unity follower
    ls = 50 * CT / GM
    design = replace(LOSSLESS, ls=ls, lg=1 / (W0 ** 2 * CT) - ls)
    tank = 1 / (W0 ** 2 * design.ld)
    parameters = ideal_core.ideal_parameters(rp=500.0, ct_tank=tank, gm=GM, ct=CT, b3=-1e-9)
    assert abs(model.reflection(design, parameters, parameters.high, F0)) < 1e-6
    expected = 2 * 500.0 * GM / (100 * W0 * CT)
    assert abs(model.s21(design, parameters, parameters.high, F0)) == pytest.approx(expected, rel=1e-4)


def test_pad_shunts_the_input():
    # the pad and Cin's plate sit across the matched input: Zin = 50 || 1/(jw C)
    ls = 50 * CT / GM
    design = replace(LOSSLESS, ls=ls, lg=1 / (W0 ** 2 * CT) - ls, pad=80e-15, line_rfin=20e-15)
    tank = 1 / (W0 ** 2 * design.ld)
    parameters = ideal_core.ideal_parameters(rp=500.0, ct_tank=tank, gm=GM, ct=CT, b3=-1e-9)
    expected = 1 / (1 / 50 + 1j * W0 * 100e-15)
    assert model.input_impedance(design, parameters, parameters.high, F0) == pytest.approx(expected, rel=1e-6)


def test_pad_divides_the_source():
    # the source EMF reaches Cin through 50 ohm across the pad: 1 / (1 + jw C 50)
    parameters = ideal(gm=GM, ct=CT)
    design = replace(LOSSLESS, pad=100e-15)
    _, gain_source, gain_lg = model.source_thevenin(design, parameters, parameters.high, F0)
    assert gain_source / gain_lg == pytest.approx(1 / (1 + 1j * W0 * 100e-15 * 50), rel=1e-9)


def test_matched_drain_noise_term():
    # at the match the degeneration halves the drain noise current at the output
    ls = 50 * CT / GM
    design = replace(LOSSLESS, ls=ls, lg=1 / (W0 ** 2 * CT) - ls)
    tank = 1 / (W0 ** 2 * design.ld)
    parameters = ideal_core.ideal_parameters(rp=500.0, ct_tank=tank, gm=GM, ct=CT, b3=-1e-9)
    terms = model.noise_terms(design, parameters, parameters.high, F0)
    signal = (GM / (100 * W0 * CT)) ** 2
    expected = 1e-22 * 0.25 / (4 * model.BOLTZMANN * model.T0 * 50 * signal)
    assert terms["m1"] == pytest.approx(expected, rel=1e-4)


def test_matched_iip3_of_m1():
    ls = 50 * CT / GM
    design = replace(LOSSLESS, ls=ls, lg=1 / (W0 ** 2 * CT) - ls)
    tank = 1 / (W0 ** 2 * design.ld)
    parameters = ideal_core.ideal_parameters(rp=500.0, ct_tank=tank, gm=GM, ct=CT, a3=-0.2, b3=-1e-12)
    vgs = 1 / (100 * W0 * CT)
    amplitude = math.sqrt(4 / 3 * GM / (0.2 * 0.5 * vgs ** 2))
    assert model.iip3_dbm(design, parameters, parameters.high) == pytest.approx(model.available_dbm(amplitude), abs=0.01)


def test_feedback_at_low_frequency_is_degeneration():
    # at 10 MHz the gate hardly moves: F = -R / (1 + gm R), R the loss of Ls
    design = replace(LOSSLESS, q=8.0)
    parameters = ideal_core.ideal_parameters(gm=GM, ct=CT)
    resistance = design.series_ohms(design.ls)
    feedback = model.gate_feedback(design, parameters, parameters.high, 10e6)
    assert feedback.real == pytest.approx(-resistance / (1 + GM * resistance), rel=0.02)


def test_second_order_interaction_adds_to_a3():
    parameters = ideal(gm=GM, ct=CT, a2=0.1, a3=-0.2)
    core = parameters.high
    share = model.second_order_share(LOSSLESS, parameters, core, 20e6, 20e6, 2 * F0)
    expected = 2 / 3 * 0.01 * (2 * model.gate_feedback(LOSSLESS, parameters, core, 20e6)
                               + model.gate_feedback(LOSSLESS, parameters, core, 2 * F0))
    assert share == pytest.approx(expected)
    assert model.two_tone_a3(LOSSLESS, parameters, core) == pytest.approx(-0.2 + expected)


# parameter files

def saved(tmp_path, parameters):
    path = tmp_path / "parameters.json"
    model.save(parameters, path)
    return path


def test_parameters_round_trip(tmp_path):
    parameters = ideal(gm=GM, ct=CT)
    again = model.load(saved(tmp_path, parameters))
    assert again.high.y_gate == pytest.approx(parameters.high.y_gate)
    assert again.rb == parameters.rb


def test_range_left_unfitted_round_trips_and_cannot_be_used(tmp_path):
    parameters = replace(ideal(gm=GM, ct=CT), low=None, third=None)
    again = model.load(saved(tmp_path, parameters))
    assert again.low is None and again.third is None
    assert again.range("high").gm == pytest.approx(GM)
    with pytest.raises(model.ModelError, match="third range was not fitted"):
        again.range("third")


def test_third_range_joined_from_its_own_bench(tmp_path):
    both = replace(ideal(gm=GM, ct=CT), third=None)
    only_third = replace(ideal(gm=2 * GM, ct=CT), low=None)
    only_third = replace(only_third, third=only_third.high, high=None)
    for bench, parameters, figures in (("model", both, {"model_hg_s21_db": 15.0, "s21_err_db": 0.1}),
                                       ("model_vlg", only_third, {"model_vlg_s21_db": -4.0, "s21_err_db": 0.3})):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        model.save(parameters, folder / "model_parameters.json")
        (folder / "model_figures.json").write_text(json.dumps(figures))
    joined = model.load_run(tmp_path / "spec" / "model" / "tt")
    assert joined.third.gm == pytest.approx(2 * GM) and joined.high.gm == pytest.approx(GM)
    assert model.figures_of_run(tmp_path / "spec" / "model" / "tt") == {"model_hg_s21_db": 15.0,
                                                                        "model_vlg_s21_db": -4.0}


def test_missing_parameter_fails(tmp_path):
    path = saved(tmp_path, ideal())
    data = json.loads(path.read_text())
    del data["high"]["a3"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="a3"):
        model.load(path)


def test_garbled_parameter_fails(tmp_path):
    path = saved(tmp_path, ideal())
    data = json.loads(path.read_text())
    data["gm4"] = "fast"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="gm4"):
        model.load(path)


def test_nonfinite_parameter_fails(tmp_path):
    path = saved(tmp_path, ideal())
    text = path.read_text().replace('"rb": 1000000000.0', '"rb": NaN')
    path.write_text(text)
    with pytest.raises(model.ModelError, match="rb"):
        model.load(path)


def test_truncated_file_fails(tmp_path):
    path = saved(tmp_path, ideal())
    path.write_text(path.read_text()[:200])
    with pytest.raises(model.ModelError):
        model.load(path)


def test_frequency_beyond_runs_fails():
    parameters = ideal()
    with pytest.raises(model.ModelError, match="outside"):
        model.s21(LOSSLESS, parameters, parameters.high, 6.0e9)


def test_frequency_between_run_bands_fails():
    parameters = ideal()
    with pytest.raises(model.ModelError, match="between"):
        model.s21(LOSSLESS, parameters, parameters.high, 3.0e9)


# the bench and its tables

def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lna.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr
    assert "s21_err_db" not in done.stdout


def test_complex_table_reads_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency y_gate y_gate\n 2.44e9 1e-3 2e-2\n 2.45e9 2e-3 3e-2\n")
    table = blocks.complex_table(path, ["y_gate"])
    assert table["y_gate"][1] == complex(2e-3, 3e-2)


@pytest.mark.parametrize("text", [
    " frequency y_gate\n 2.44e9 1e-3\n",
    " frequency y_gate y_gate\n 2.44e9 1e-3 oops\n",
    " frequency y_out y_out\n 2.44e9 1e-3 2e-2\n",
])
def test_complex_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        blocks.complex_table(path, ["y_gate"])


def test_logic_levels_set_on_every_core():
    body = ("X1  g1 s1 o1 so1 lg lg2 en iref1 vdd 0 lna_core\n"
            "* X9 in a comment lna_core\n"
            "Xdut rfin rfout lg lg2 en iref vdd 0 lna_top\n"
            "Xload out vdd 0 lc_load\n")
    lines = blocks.nodesets(body)
    assert len(lines) == 2
    assert "v(x1.xsteer_hg)=" in lines[0]
    assert "v(xdut.xcore.enb)=0" in lines[1]


def test_logic_levels_follow_the_range():
    # hg is the NOR of lg and lg2, lg2s follows lg2 and lg2r is its inverse
    for low_gain, third, hg, lg2s in ((0, 0, 1, 0), (1, 0, 0, 0), (0, 1, 0, 1), (1, 1, 0, 1)):
        levels = {net: eval(text.strip("{}"), {"vdd": 1.2, "low_gain": low_gain, "third": third})
                  for net, text in blocks.LOGIC_LEVELS.items()}
        assert levels["xsteer_hg"] == pytest.approx(1.2 * hg)
        assert levels["xsteer_hgb"] == pytest.approx(1.2 * (1 - hg))
        assert levels["xsteer_lg2s"] == pytest.approx(1.2 * lg2s)
        assert levels["xsteer_lg2r"] == pytest.approx(1.2 * (1 - lg2s))


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    # ngspice's fall-back when gmin and source stepping fail
    monkeypatch.setattr(blocks.spice, "run_text",
                        lambda text, folder, title: "source stepping failed\nTransient op started\nvg0 = 0.5\n")
    monkeypatch.setattr(blocks, "deck_text", lambda *arguments: "")
    with pytest.raises(model.ModelError, match="operating point"):
        blocks.run("core_op", tmp_path, "header.spice", "cells.spice", {})


# ngspice logs

def test_singular_start_solved_by_gmin_stepping_passes():
    log = ("Warning: singular matrix:  check node x.vdm\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\nvg0 = 0.5\n")
    assert spice.failure(log, 0) is None


def test_singular_matrix_left_unsolved_fails():
    log = "Warning: singular matrix:  check node x.vdm\nvg0 = 0.5\n"
    assert "singular matrix" in spice.failure(log, 0)


def test_error_or_exit_code_fails():
    assert spice.failure("Error: no such model\n", 0).startswith("Error")
    assert spice.failure("vg0 = 0.5\n", 1) == "exit code 1"
    assert spice.failure("Note: Dynamic gmin stepping completed\ntimestep too small\n", 0) == "timestep too small"


def test_inductor_loss_follows_temperature():
    # tc1 = 3e-3/K against 27 C: Q of 8 at 27 C, 10.0 at -40 C and 6.81 at 85 C
    design = model.Design()
    reactance = 2 * math.pi * 2.44e9 * design.ld
    for temp_c, q in ((27.0, 8.0), (-40.0, 10.01), (85.0, 6.813)):
        loss = design.at_temperature(temp_c).series_ohms(design.ld)
        assert reactance / loss == pytest.approx(q, rel=1e-3)
    assert design.at_temperature(85.0).series_ohms(design.ls) > design.series_ohms(design.ls)


def test_large_signal_figures_left_out_past_the_sweep(capsys):
    from lna import model_bench
    design = replace(LOSSLESS, q=8.0)
    compressing = ideal_core.ideal_parameters(gm=GM, ct=CT, a3=-0.2)
    small = model.compressed_gain_db(design, compressing, compressing.high, model_bench.LEVELS[0])
    found = model_bench.large_signal_figures(design, compressing, compressing.high, "hg", small)
    assert set(found) == {"model_hg_p1db_dbm", "model_hg_blocker_1db_dbm", "model_hg_blocker_3db_dbm"}

    # a nearly linear M1 swings past the DC sweep before it compresses
    linear = ideal_core.ideal_parameters(gm=GM, ct=CT, a3=-1e-9)
    small = model.compressed_gain_db(design, linear, linear.high, model_bench.LEVELS[0])
    assert model_bench.large_signal_figures(design, linear, linear.high, "hg", small) == {}
    assert "model_hg_p1db_dbm not computed" in capsys.readouterr().err
