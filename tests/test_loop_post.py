import math

import numpy as np
import pytest

import loop

FREQUENCY = np.logspace(0, 8, 801)


def two_pole(unity_hz, pole_hz):
    """Integrator with unity gain at unity_hz and one more pole, so the margin is known in closed form."""
    s = 1j * FREQUENCY
    return (unity_hz / s) / (1 + s / pole_hz)


def write(path, **vectors):
    names = list(vectors)
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCY):
        values = " ".join(f"{vectors[name][index].real:.9e} {vectors[name][index].imag:.9e}" for name in names)
        lines.append(f"{frequency:.9e} {values}")
    path.write_text("\n".join(lines) + "\n")
    return path


def exact_margin(unity_hz, pole_hz):
    # |T| = 1 where (f/u)^2 (1 + (f/p)^2) = 1
    crossing = pole_hz * math.sqrt((-1 + math.sqrt(1 + 4 * (unity_hz / pole_hz) ** 2)) / 2)
    return 90 - math.degrees(math.atan(crossing / pole_hz)), crossing


def piecewise(points, frequency=FREQUENCY):
    """Straight lines in log frequency through (Hz, value) points."""
    hertz, values = zip(*points)
    return np.interp(np.log10(frequency), np.log10(hertz), values)


def bumped(phases):
    """A loop gain that falls through unity near 250 Hz, rises through it near 3.2 kHz and falls again near
    17.8 kHz, with the phase held at phases[0], [1] and [2] around those crossings."""
    decibels = piecewise([(1, 40), (1e3, -10), (1e4, 10), (1e8, -150)])
    phase = np.select([FREQUENCY < 1e3, FREQUENCY < 1e4], phases[:2], phases[2])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("unity_hz, pole_hz", [(1e3, 1e4), (1e4, 1e4), (1e5, 2e4)])
def test_margin_matches_closed_form(unity_hz, pole_hz):
    degrees, crossing, _ = loop.margins(FREQUENCY, two_pole(unity_hz, pole_hz))
    expected, expected_crossing = exact_margin(unity_hz, pole_hz)
    assert degrees == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_positive_feedback_gives_negative_margin():
    degrees, _, _ = loop.margins(FREQUENCY, -two_pole(1e3, 1e4))
    assert degrees == pytest.approx(exact_margin(1e3, 1e4)[0] - 180, abs=0.3)


@pytest.mark.parametrize("phases, worst, where", [
    ((-120, -160, -100), 20, 10 ** 3.5),
    ((-160, -120, -100), 20, 10 ** 2.4),
    ((-100, -120, -160), 20, 10 ** (4 + 10 / 40)),
])
def test_worst_of_every_crossing_in_any_order(phases, worst, where):
    degrees, crossing, _ = loop.margins(FREQUENCY, bumped(phases))
    assert degrees == pytest.approx(worst, abs=1e-6)
    assert crossing == pytest.approx(where, rel=0.01)


def test_gain_margin_of_three_poles():
    # integrator at 1 kHz and two poles at 10 kHz: the phase is -180 degrees at 10 kHz, where |T| = 0.05
    s = 1j * FREQUENCY
    gain = (1e3 / s) / (1 + s / 1e4) ** 2
    _, _, gain_margin = loop.margins(FREQUENCY, gain)
    assert gain_margin == pytest.approx(-20 * math.log10(0.05), abs=0.05)


def test_no_gain_margin_without_a_phase_crossing():
    assert loop.margins(FREQUENCY, two_pole(1e3, 1e4))[2] is None


def test_loop_below_unity_everywhere_fails():
    with pytest.raises(ValueError, match="never reaches 1"):
        loop.margins(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def test_sweep_ending_above_unity_fails():
    with pytest.raises(ValueError, match="before the crossover"):
        loop.margins(FREQUENCY, two_pole(1e9, 1e10))


def test_both_loops_printed_in_either_order(tmp_path, capsys):
    fast, slow = two_pole(1e5, 2e4), two_pole(1e3, 1e4)
    loop.main([str(write(tmp_path / "a.txt", control=fast, regulation=slow))])
    first = capsys.readouterr().out
    loop.main([str(write(tmp_path / "b.txt", regulation=fast, control=slow))])
    second = capsys.readouterr().out
    pick = lambda text, name: float(next(line.split("=")[1] for line in text.split("\n") if line.startswith(name)))
    assert pick(first, "pm_control_deg") == pytest.approx(pick(second, "pm_regulation_deg"))
    assert pick(first, "pm_regulation_deg") == pytest.approx(pick(second, "pm_control_deg"))
    assert pick(first, "pm_control_deg") < pick(first, "pm_regulation_deg")


def test_named_loop_alone(tmp_path, capsys):
    loop.main([str(write(tmp_path / "a.txt", regulation=two_pole(1e3, 1e4))), "regulation"])
    out = capsys.readouterr().out
    assert "pm_regulation_deg" in out and "pm_control_deg" not in out


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.main([str(tmp_path / "absent.txt")])


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "loop.txt", control=two_pole(1e3, 1e4), regulation=two_pole(1e3, 1e4))
    text = path.read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(ValueError, match="unreadable"):
        loop.main([str(path)])


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "loop.txt", control=two_pole(1e3, 1e4))
    with pytest.raises(ValueError, match="no vector regulation"):
        loop.main([str(path)])
