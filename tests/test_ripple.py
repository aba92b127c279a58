# ==========================================================================
# test_ripple.py    known-answer tests of lna/ripple.py
# ==========================================================================
import math

import numpy
import pytest

from lna import measure, ripple

CARRIER = 2.44e9
RIPPLE = 10e6
START, STOP = 100e-9, 200e-9
PIN_DBM = -40
EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))


def modulated(amplitude=5e-3, am_index=0.0, pm_deviation=0.0, carrier_phase=0.7, am_phase=0.3, pm_phase=-1.2,
              ripple_volts=0.01, stop=210e-9, step=2e-12):
    """A carrier with known AM and PM at the ripple frequency, sampled unevenly, and its supply."""
    time = numpy.arange(0, stop + step, step)
    time[1:-1] += 0.3 * step * numpy.sin(numpy.arange(1, len(time) - 1))
    ripple_angle = 2 * math.pi * RIPPLE * time
    envelope = amplitude * (1 + am_index * numpy.cos(ripple_angle + am_phase))
    phase = carrier_phase + pm_deviation * numpy.sin(ripple_angle + pm_phase)
    output = envelope * numpy.cos(2 * math.pi * CARRIER * time + phase) + 0.4
    supply = 1.2 + ripple_volts * numpy.sin(ripple_angle)
    return time, output, supply


def figures(time, output, supply, start=START, stop=STOP):
    return ripple.ripple_figures(time, output, supply, PIN_DBM, CARRIER, RIPPLE, start, stop)


def write(path, time, output, supply, header=" time            v(rfout)        v(vdd)"):
    with open(path, "w") as out:
        out.write(header + "\n")
        for row in zip(time, output, supply):
            out.write("".join(f" {value:.12e}" for value in row) + "\n")


# complex amplitudes

def test_complex_amplitude_of_a_cosine():
    time = numpy.linspace(0, 210e-9, 200001)
    signal = 0.3 * numpy.cos(2 * math.pi * CARRIER * time + 0.5) + 1.0
    (amplitude,) = ripple.complex_amplitudes(time, signal, [CARRIER], START, STOP)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(amplitude) == pytest.approx(0.5, abs=1e-3)


# modulation read back

@pytest.mark.parametrize("carrier_phase", [0.0, 0.7, 2.9])
def test_am_index_read_back(carrier_phase):
    am_index = 0.0186
    result = figures(*modulated(am_index=am_index, carrier_phase=carrier_phase))
    assert result["am_db_per_10mv"] == pytest.approx(20 * math.log10(1 + am_index), abs=1e-4)
    assert result["pm_deg_per_10mv"] == pytest.approx(0, abs=1e-3)
    assert result["sideband_lower_dbc"] == pytest.approx(20 * math.log10(am_index / 2), abs=0.01)
    assert result["sideband_upper_dbc"] == pytest.approx(20 * math.log10(am_index / 2), abs=0.01)


@pytest.mark.parametrize("carrier_phase", [0.0, 0.7, 2.9])
def test_pm_deviation_read_back(carrier_phase):
    deviation = math.radians(0.5)
    result = figures(*modulated(pm_deviation=deviation, carrier_phase=carrier_phase))
    assert result["pm_deg_per_10mv"] == pytest.approx(0.5, rel=1e-3)
    assert result["am_db_per_10mv"] == pytest.approx(0, abs=1e-4)
    assert result["sideband_upper_dbc"] == pytest.approx(20 * math.log10(deviation / 2), abs=0.01)


def test_am_and_pm_together():
    # the two parts add on one side and cancel in part on the other
    result = figures(*modulated(am_index=0.02, pm_deviation=0.01, am_phase=0.3, pm_phase=0.3))
    assert result["am_db_per_10mv"] == pytest.approx(20 * math.log10(1.02), abs=1e-4)
    assert result["pm_deg_per_10mv"] == pytest.approx(math.degrees(0.01), rel=2e-3)
    assert result["sideband_upper_dbc"] == pytest.approx(20 * math.log10(0.015), abs=0.01)
    assert result["sideband_lower_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.01)


def test_gain_and_ripple():
    # 2 x 5 mV out of a 6.32 mV emf
    result = figures(*modulated(amplitude=5e-3, ripple_volts=0.01))
    assert result["lg_gain_db"] == pytest.approx(20 * math.log10(2 * 5e-3 / EMF), abs=0.01)
    assert result["ripple_mv"] == pytest.approx(10, rel=1e-3)


def test_no_ripple_reads_a_low_floor():
    result = figures(*modulated(ripple_volts=0.0))
    assert result["sideband_lower_dbc"] < -80
    assert result["sideband_upper_dbc"] < -80
    assert result["ripple_mv"] == pytest.approx(0, abs=1e-6)


# windows

@pytest.mark.parametrize("stop", [199e-9, 150e-9])
def test_window_must_hold_whole_periods(stop):
    # 50 ns holds 122 periods of the carrier but half a period of the ripple
    with pytest.raises(measure.MeasureError, match="periods"):
        figures(*modulated(am_index=0.02), stop=stop)


def test_reversed_window_fails():
    with pytest.raises(measure.MeasureError, match="empty"):
        figures(*modulated(am_index=0.02), start=STOP, stop=START)


def test_window_outside_run():
    with pytest.raises(measure.MeasureError, match="covers"):
        figures(*modulated(am_index=0.02, stop=150e-9))


def test_flat_output_fails():
    time, _, supply = modulated()
    with pytest.raises(measure.MeasureError, match="carrier"):
        figures(time, numpy.full_like(time, 0.4), supply)


def test_carrier_within_20_db_of_a_sideband_fails():
    # an AM index of 0.5 puts each sideband 12 dB under the carrier
    with pytest.raises(measure.MeasureError, match="carrier"):
        figures(*modulated(am_index=0.5))


# files and the command line

ARGUMENTS = ["--pin-dbm", "-40", "--carrier", "2.44e9", "--ripple-frequency", "10e6",
             "--start", "100e-9", "--stop", "200e-9"]


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    time, output, supply = modulated(am_index=0.0186, step=5e-12)
    write(tmp_path / "ripple.txt", time, output, supply)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["ripple.txt"] + ARGUMENTS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"lg_gain_db", "sideband_lower_dbc", "sideband_upper_dbc",
                            "am_db_per_10mv", "pm_deg_per_10mv", "ripple_mv"}
    assert float(printed["am_db_per_10mv"]) == pytest.approx(20 * math.log10(1.0186), abs=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["absent.txt"] + ARGUMENTS) == 2
    output = capsys.readouterr()
    assert "measure error" in output.err
    assert " = " not in output.out


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    time, output, supply = modulated(step=5e-12)
    write(tmp_path / "ripple.txt", time, output, supply)
    lines = (tmp_path / "ripple.txt").read_text().splitlines()
    lines[1000] = " 2.000000000000e-09  nan?  1.2"
    (tmp_path / "ripple.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["ripple.txt"] + ARGUMENTS) == 2
    output = capsys.readouterr()
    assert "not a line of numbers" in output.err
    assert " = " not in output.out


def test_table_without_supply_fails(tmp_path):
    time, output, supply = modulated(step=5e-12)
    write(tmp_path / "ripple.txt", time, output, supply, header=" time            v(rfout)        v(out)")
    with pytest.raises(measure.MeasureError, match="no column v"):
        ripple.table_figures(tmp_path / "ripple.txt", PIN_DBM, CARRIER, RIPPLE, START, STOP)


def test_command_line_fails_on_a_broken_window(tmp_path, monkeypatch, capsys):
    time, output, supply = modulated(step=5e-12)
    write(tmp_path / "ripple.txt", time, output, supply)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ARGUMENTS[:-1] + ["199e-9"]
    assert ripple.main(["ripple.txt"] + arguments) == 2
    assert "periods" in capsys.readouterr().err
