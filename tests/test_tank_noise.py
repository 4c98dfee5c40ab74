import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402
from ip import tank_noise  # noqa: E402
STEP = tank_noise.STEP_PS * 1e-12


def test_the_built_table_is_the_generators_output():
    built = ROOT / tank_noise.OUTPUT
    assert built.is_file(), f"{built} is missing: make noise"
    assert built.read_text() == tank_noise.text()


def test_samples_are_unit_gaussian_and_start_and_end_at_zero():
    values = tank_noise.samples()
    assert values[0] == 0.0 and values[-1] == 0.0
    assert len(values) == tank_noise.SPAN_NS * 1000 // tank_noise.STEP_PS + 1
    assert abs(np.mean(values)) < 0.02
    assert 0.97 < np.std(values) < 1.03


def test_the_density_at_60_ghz_is_the_coil_models_formula():
    # Linear interpolation of unit samples every ts: one-sided density 2 ts sinc^4(f ts).
    values = tank_noise.samples()
    fine = 8
    t = np.arange((len(values) - 1) * fine + 1) * STEP / fine
    wave = np.interp(t, np.arange(len(values)) * STEP, values)
    segment = 2048
    dt = STEP / fine
    spectra = []
    for start in range(0, len(wave) - segment, segment):
        piece = wave[start:start + segment]
        spectra.append(2 * dt / segment * np.abs(np.fft.rfft(piece)) ** 2)
    density = np.mean(spectra, axis=0)
    f = np.fft.rfftfreq(segment, dt)
    band = (f > 55e9) & (f < 65e9)
    measured = np.mean(density[band])
    expected = np.mean(2 * STEP * np.sinc(f[band] * STEP) ** 4)
    assert measured == pytest.approx(expected, rel=0.15)


def test_the_segments_add_up_to_one_interpolation():
    values = tank_noise.samples()
    pieces = tank_noise.segments(values)
    assert len(pieces) == -(-tank_noise.SPAN_NS // tank_noise.SEGMENT_NS)
    t = np.arange(len(values) * 4) * STEP / 4
    total = sum(np.interp(t, [index * STEP for index, _ in points], [value for _, value in points])
                for points in pieces)
    assert np.max(np.abs(total - np.interp(t, np.arange(len(values)) * STEP, values))) < 1e-12
    # each segment is zero at both ends of the table, so its end slopes extend as zero
    for points in pieces:
        assert points[0] == (0, 0.0) and points[-1] == (len(values) - 1, 0.0)


@pytest.mark.parametrize("start_ns", [0, tank_noise.SEGMENT_NS - 0.02, 2 * tank_noise.SEGMENT_NS - 0.02])
def test_ngspice_reads_the_table_as_drawn(tmp_path, start_ns):
    values = tank_noise.samples()
    deck = tmp_path / "noise.sp"
    stop_ns = start_ns + 0.04
    deck.write_text(f"* tank noise table read back\n.include {ROOT / tank_noise.OUTPUT}\n"
                    "X1 a 0 tank_noise sigma=1\nR1 a 0 1\n.options method=trap\n.control\n"
                    f"set num_threads=1\ntran 0.5p {stop_ns}n {start_ns}n 0.5p\n"
                    "wrdata out.txt v(a)\nquit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "out.txt")
    # The current flows from P through the source to N, so node a sits at minus the table.
    drawn = np.round(values, tank_noise.DIGITS)
    expected = -np.interp(data[:, 0], np.arange(len(values)) * STEP, drawn)
    assert np.max(np.abs(data[:, 1] - expected)) < 1e-3
    assert np.ptp(expected) > 0.5
    # No breakpoints: after the first few points every step but the last is the maximum step.
    steps = np.diff(data[:, 0])
    assert np.all(steps[10:-1] > 0.49e-12)


def test_a_transient_past_the_table_is_refused():
    harness.transient("ok", ("v(a)",), tank_noise.SPAN_NS * 1e-9, 0.5e-12)
    with pytest.raises(harness.BenchError):
        harness.transient("long", ("v(a)",), tank_noise.SPAN_NS * 1e-9 + 1e-9, 0.5e-12)
