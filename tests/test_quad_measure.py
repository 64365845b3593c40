import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402
import quad_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 2e-9
CYCLES = 25


def phase_wave(time, offset_deg, period=PERIOD, rise=60e-12):
    """Clock with 50% duty whose rising vdd/2 crossings lag t = 0 by offset_deg."""
    shift = offset_deg / 360.0 * period
    where = np.mod(time - shift + period / 4, period) - period / 4
    value = np.clip((where + rise / 2) / rise, 0, 1) - np.clip((where - period / 2 + rise / 2) / rise, 0, 1)
    return VDD * value


def ring_wave(time, rise_deg, fall_deg, period=PERIOD, edge=150e-12):
    """+1 from the rising to the falling crossing and -1 after it, with linear edges through 0."""
    rise = rise_deg / 360.0 * period
    high = ((fall_deg - rise_deg) % 360.0) / 360.0 * period
    where = np.mod(time - rise + period / 4, period) - period / 4
    square = np.clip((where + edge / 2) / edge, 0, 1) - np.clip((where - high + edge / 2) / edge, 0, 1)
    return 2 * square - 1


def ring_waves(time, crossings, common=0.9, swing=0.15):
    """Ring nodes whose stage 1 and 3 differences cross zero at (rise 1, rise 3, fall 1, fall 3) degrees."""
    rise1, rise3, fall1, fall3 = crossings
    stage1 = ring_wave(time, rise1, fall1)
    stage3 = ring_wave(time, rise3, fall3)
    return {"s1p": common + swing * stage1, "s1n": common - swing * stage1,
            "s3p": common + swing * stage3, "s3n": common - swing * stage3}


def waves_at(offsets, period=PERIOD, ring=(0, 90, 180, 270)):
    time = np.linspace(0, CYCLES * period, CYCLES * 400 + 1)
    waves = {name: phase_wave(time, offset, period) for name, offset in zip(quad_measure.PHASES, offsets)}
    if ring is not None:
        waves.update(ring_waves(time, ring))
    return time, waves


def test_known_offsets():
    time, waves = waves_at((0, 92, 180, 268))
    period, pairs, error = quad_measure.quadrature(time, waves, VDD)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert pairs["0_90"] == pytest.approx(92, abs=0.05)
    assert pairs["90_180"] == pytest.approx(88, abs=0.05)
    assert pairs["180_270"] == pytest.approx(88, abs=0.05)
    assert pairs["270_0"] == pytest.approx(92, abs=0.05)
    assert error == pytest.approx(2, abs=0.05)


def test_ideal_quadrature_reads_zero():
    time, waves = waves_at((30, 120, 210, 300))
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("offsets", [(0, 92.5, 181, 270), (0, 89, 180, 267.5)])
def test_worst_pair_in_either_place(offsets):
    time, waves = waves_at(offsets)
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(2.5, abs=0.05)


def test_swapped_phases_read_large():
    time, waves = waves_at((0, 270, 180, 90))
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(180, abs=0.1)


def test_period_follows_the_wave():
    time, waves = waves_at((0, 90, 180, 270), period=2.5e-9)
    period, _, error = quad_measure.quadrature(time, waves, VDD)
    assert period == pytest.approx(2.5e-9, rel=1e-3)
    assert error == pytest.approx(0, abs=0.05)


def test_whole_record_is_read():
    # The deck writes only settled periods, so a phase that is off in the first three counts.
    time, waves = waves_at((0, 90, 180, 270))
    early = time < 3 * PERIOD
    waves["ph90"] = np.where(early, phase_wave(time, 94), waves["ph90"])
    # ph90 edges 0 to 2 of 25 lag by 4 deg, so the 90-180 pair reads 12/25 deg short
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(0.48, abs=0.02)


def test_threshold_is_half_the_supply():
    # A phase that tops out at 0.9 V crosses 0.6 V a sixth of its 60 ps edge late.
    time, waves = waves_at((0, 90, 180, 270))
    waves["ph180"] = 0.75 * waves["ph180"]
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(360 * 10e-12 / PERIOD, abs=0.05)


def places_of(time, waves):
    return quad_measure.reading(quad_measure.output_edges(time, waves, VDD))[2]


def test_error_only_against_ph0():
    # Each spacing is 1 deg off, but ph180 stands 2 deg late against ph0.
    time, waves = waves_at((0, 91, 182, 271))
    period, pairs, error = quad_measure.quadrature(time, waves, VDD)
    assert quad_measure.spacing_error(pairs) == pytest.approx(1, abs=0.05)
    assert error == pytest.approx(2, abs=0.05)
    places = places_of(time, waves)
    assert places[("ph90", "ph0")] == pytest.approx(1, abs=0.05)
    assert places[("ph180", "ph0")] == pytest.approx(2, abs=0.05)
    assert places[("ph270", "ph0")] == pytest.approx(1, abs=0.05)
    assert places[("ph270", "ph90")] == pytest.approx(0, abs=0.05)


def test_early_ph180_reads_negative():
    time, waves = waves_at((0, 89, 178, 269))
    places = places_of(time, waves)
    assert places[("ph180", "ph0")] == pytest.approx(-2, abs=0.05)
    assert places[("ph270", "ph90")] == pytest.approx(0, abs=0.05)
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(2, abs=0.05)


def test_error_from_one_spacing():
    # The 90-180 spacing is 4 deg short, and no phase stands over 2 deg from its place.
    time, waves = waves_at((0, 92, 178, 270))
    _, pairs, error = quad_measure.quadrature(time, waves, VDD)
    assert pairs["90_180"] == pytest.approx(86, abs=0.05)
    assert error == pytest.approx(4, abs=0.05)
    assert max(abs(value) for value in places_of(time, waves).values()) == pytest.approx(2, abs=0.05)


def test_ph270_against_ph90():
    time, waves = waves_at((0, 90, 181, 272))
    places = places_of(time, waves)
    assert places[("ph270", "ph90")] == pytest.approx(2, abs=0.05)
    assert places[("ph180", "ph0")] == pytest.approx(1, abs=0.05)
    assert places[("ph270", "ph0")] == pytest.approx(2, abs=0.05)


def test_ring_error_only_against_ph0():
    time, waves = waves_at((0, 90, 180, 270), ring=(0, 91, 182, 271))
    _, pairs, error = quad_measure.ring_quadrature(time, waves)
    assert quad_measure.spacing_error(pairs) == pytest.approx(1, abs=0.05)
    assert error == pytest.approx(2, abs=0.05)
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(0, abs=0.05)


def test_ring_known_crossings():
    time, waves = waves_at((0, 90, 180, 270), ring=(0, 91, 183, 268))
    _, pairs, error = quad_measure.ring_quadrature(time, waves)
    assert pairs["0_90"] == pytest.approx(91, abs=0.05)
    assert pairs["90_180"] == pytest.approx(92, abs=0.05)
    assert pairs["180_270"] == pytest.approx(85, abs=0.05)
    assert pairs["270_0"] == pytest.approx(92, abs=0.05)
    assert error == pytest.approx(5, abs=0.05)


def test_ring_and_phases_read_apart():
    time, waves = waves_at((0, 93, 180, 270), ring=(0, 90, 181.5, 270))
    assert quad_measure.quadrature(time, waves, VDD)[2] == pytest.approx(3, abs=0.05)
    assert quad_measure.ring_quadrature(time, waves)[2] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("crossings", [(0, 92.5, 181, 270), (0, 89, 180, 267.5)])
def test_ring_worst_pair_in_either_place(crossings):
    time, waves = waves_at((0, 90, 180, 270), ring=crossings)
    assert quad_measure.ring_quadrature(time, waves)[2] == pytest.approx(2.5, abs=0.05)


def test_ring_swapped_stage_reads_large():
    time, waves = waves_at((0, 90, 180, 270))
    waves["s3p"], waves["s3n"] = waves["s3n"], waves["s3p"]
    assert quad_measure.ring_quadrature(time, waves)[2] == pytest.approx(180, abs=0.1)


def test_ring_falling_crossing_is_ph180():
    # Stage 1 high for 190 degrees: ph180 at 190, so the pairs about it read 100 and 80.
    time, waves = waves_at((0, 90, 180, 270), ring=(0, 90, 190, 270))
    pairs = quad_measure.ring_quadrature(time, waves)[1]
    assert pairs["90_180"] == pytest.approx(100, abs=0.05)
    assert pairs["180_270"] == pytest.approx(80, abs=0.05)


def test_flat_ring_stage_fails():
    time, waves = waves_at((0, 90, 180, 270))
    waves["s3p"] = waves["s3n"].copy()
    with pytest.raises(MeasureError):
        quad_measure.ring_quadrature(time, waves)


def test_flat_phase_fails():
    time, waves = waves_at((0, 90, 180, 270))
    waves["ph270"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        quad_measure.quadrature(time, waves, VDD)


def test_short_record_fails():
    time, waves = waves_at((0, 90, 180, 270))
    kept = time < 4 * PERIOD
    with pytest.raises(MeasureError):
        quad_measure.quadrature(time[kept], {name: wave[kept] for name, wave in waves.items()}, VDD)


COLUMNS = quad_measure.PHASES + quad_measure.RING_NODES


def write_wrdata(path, time, waves, names=COLUMNS):
    with path.open("w") as handle:
        for row in range(time.size):
            handle.write(" ".join(f"{time[row]:.9e} {waves[name][row]:.9e}" for name in names))
            handle.write("\n")


def run_script(folder, vdd="1.2"):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPTS / "quad_measure.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    time, waves = waves_at((0, 93, 180, 270))
    write_wrdata(tmp_path / "quad.dat", time, waves)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_deg"]) == pytest.approx(3, abs=0.05)
    assert float(figures["ring_error_deg"]) == pytest.approx(0, abs=0.05)
    assert float(figures["freq_mhz"]) == pytest.approx(500, rel=1e-3)


def test_ring_swing_is_the_least_node():
    time, waves = waves_at((0, 90, 180, 270))
    assert quad_measure.ring_swing(waves) == pytest.approx(0.3, abs=1e-6)
    waves["s3n"] = 0.9 + 0.5 * (waves["s3n"] - 0.9)
    assert quad_measure.ring_swing(waves) == pytest.approx(0.15, abs=1e-6)


def test_script_reads_the_ring_columns(tmp_path):
    time, waves = waves_at((0, 90, 180, 270), ring=(0, 91.5, 180, 270))
    write_wrdata(tmp_path / "quad.dat", time, waves)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_deg"]) == pytest.approx(0, abs=0.05)
    assert float(figures["ring_error_deg"]) == pytest.approx(1.5, abs=0.05)
    assert float(figures["ring_pair_0_90_deg"]) == pytest.approx(91.5, abs=0.05)
    assert float(figures["ring_swing_v"]) == pytest.approx(0.3, abs=1e-3)


def test_script_prints_places(tmp_path):
    time, waves = waves_at((0, 91, 182, 271), ring=(0, 90, 181.5, 272))
    write_wrdata(tmp_path / "quad.dat", time, waves)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["error_deg"] == pytest.approx(2, abs=0.05)
    assert figures["spacing_deg"] == pytest.approx(1, abs=0.05)
    assert figures["ph180_from_ph0_deg"] == pytest.approx(2, abs=0.05)
    assert figures["ph270_from_ph90_deg"] == pytest.approx(0, abs=0.05)
    assert figures["ring_error_deg"] == pytest.approx(2, abs=0.05)
    assert figures["ring_spacing_deg"] == pytest.approx(2, abs=0.05)
    assert figures["ring_ph180_from_ph0_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["ring_ph270_from_ph90_deg"] == pytest.approx(2, abs=0.05)
    assert figures["ring_ph270_from_ph0_deg"] == pytest.approx(2, abs=0.05)


def test_script_without_ring_columns_fails(tmp_path):
    time, waves = waves_at((0, 90, 180, 270))
    write_wrdata(tmp_path / "quad.dat", time, waves, names=quad_measure.PHASES)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in result.stdout


def test_script_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in result.stdout


def test_script_garbled_file_fails(tmp_path):
    time, waves = waves_at((0, 90, 180, 270))
    write_wrdata(tmp_path / "quad.dat", time, waves)
    text = (tmp_path / "quad.dat").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / "quad.dat").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in result.stdout


def test_script_without_supply_fails(tmp_path):
    time, waves = waves_at((0, 90, 180, 270))
    write_wrdata(tmp_path / "quad.dat", time, waves)
    assert run_script(tmp_path, vdd=None).returncode != 0
