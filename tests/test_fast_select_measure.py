import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import fast_select_measure as fast_select  # noqa: E402
from measure import MeasureError  # noqa: E402

from test_scripts import figures  # noqa: E402

VDD = 1.2
NS = 1e-9
PS = 1e-12
TIMES = {"kept": 30 * NS, "back": 60 * NS, "switch": 100 * NS, "off": 370 * NS, "plain": 410 * NS, "end": 440 * NS}
FAST = 20 * NS
EDGE = 100 * PS


class Ring:
    """Period of a ring that runs base + band steps + the unit, with a dip while fast is high and a
    kick after fast falls that decays with tau."""

    def __init__(self, base=2000 * PS, lsb=90 * PS, unit=54 * PS, dip=-20 * PS, kick=30 * PS, tau=20 * NS,
                 band=6, creep=0.0, quick_kick=0.0, vbn_rise=0.02, vbn_fall=-0.025):
        self.base, self.lsb, self.unit = base, lsb, unit
        self.dip, self.kick, self.tau, self.band = dip, kick, tau, band
        self.creep, self.quick_kick = creep, quick_kick
        self.vbn_rise, self.vbn_fall = vbn_rise, vbn_fall

    def vbn(self, time, times=TIMES):
        """Tail bias that jumps to vbn_rise when fast rises and to vbn_fall when it falls, each
        decaying with tau."""
        rise, fall = times["switch"], times["switch"] + FAST
        since_rise = np.clip(time - rise, 0.0, None)
        since_fall = np.clip(time - fall, 0.0, None)
        value = np.where((time >= rise) & (time < fall), self.vbn_rise * np.exp(-since_rise / self.tau), 0.0)
        value = value + np.where(time >= fall, self.vbn_fall * np.exp(-since_fall / self.tau), 0.0)
        return 0.5 + value

    def controls(self, time, times=TIMES, skew=0.0, fast_length=FAST):
        b = self.band
        steps = [(0.0, b, 1), (times["kept"], b + 1, 1), (times["back"], b, 1),
                 (times["switch"], b + 1, 0), (times["off"], b, 0), (times["plain"], b + 1, 0)]
        waves = {}
        for index, name in enumerate(("band0", "band1", "band2", "band3", "track")):
            points_t, points_v = [0.0], []
            level = None
            for start, band, track in steps:
                value = ((band >> index) & 1) if index < 4 else track
                if level is None:
                    points_v.append(value * VDD)
                elif value != level:
                    begin = start + skew * index
                    points_t += [begin, begin + EDGE]
                    points_v += [level * VDD, value * VDD]
                level = value
            waves[name] = np.interp(time, points_t, points_v)
        rise, fall = times["switch"], times["switch"] + fast_length
        waves["fast"] = np.interp(time, [0.0, rise, rise + EDGE, fall, fall + EDGE], [0.0, 0.0, VDD, VDD, 0.0])
        return waves

    def period(self, time, times=TIMES):
        time = np.asarray(time, dtype=float)
        b = self.band
        band = np.where((time >= times["kept"]) & (time < times["back"]), b + 1, b)
        band = np.where((time >= times["switch"]) & (time < times["off"]), b + 1, band)
        band = np.where(time >= times["plain"], b + 1, band)
        unit = (time < times["switch"]).astype(float)
        period = self.base + (band - b) * self.lsb + unit * self.unit
        fast = (time >= times["switch"]) & (time < times["switch"] + FAST)
        after = time >= times["switch"] + FAST
        period = period + np.where(fast, self.dip, 0.0)
        decay = np.exp(-np.clip(time - times["switch"] - FAST, 0.0, None) / self.tau)
        quick = np.exp(-np.clip(time - times["switch"] - FAST, 0.0, None) / (1.5 * NS))
        period = period + np.where(after & (time < times["off"]), self.kick * decay + self.quick_kick * quick, 0.0)
        kept = (time >= times["kept"]) & (time < times["back"])
        return period + np.where(kept, self.creep * (time - times["kept"]), 0.0)

    def record(self, step=10 * PS, times=TIMES, **options):
        time = np.arange(0.0, times["end"] + step / 2, step)
        fine = np.arange(0.0, times["end"] + PS, PS)
        cycles = np.concatenate(([0.0], np.cumsum(PS / self.period(fine[:-1], times))))
        phase = np.interp(time, fine, cycles) + 0.25
        waves = {"s1p": 0.9 + 0.15 * np.sin(2 * np.pi * phase), "s1n": 0.9 - 0.15 * np.sin(2 * np.pi * phase)}
        waves.update(self.controls(time, times, **options))
        waves["vbn"] = self.vbn(time, times)
        return time, waves

    def lag(self, start, before, after, end, window=1e-6):
        """Lag behind a clock at `before`, `window` after `start`, integrated from the period profile;
        past `end` the ring runs at `after`."""
        time = np.arange(start, end, 0.1 * PS)
        inside = float(np.sum(1.0 - before / self.period(time)) * 0.1 * PS)
        return inside + (start + window - end) * (1.0 - before / after)


def values(ring, **options):
    time, waves = ring.record(**options)
    return dict(fast_select.figures(time, waves, VDD))


def write_record(path, time, waves):
    names = fast_select.VECTORS
    header = " ".join(f"time v({name})" for name in names)
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")


def run(folder, arguments=("--measure",), vdd="1.2", extra=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    environment.update(extra or {})
    return subprocess.run([sys.executable, str(SCRIPTS / "fast_select_measure.py"), *arguments],
                          cwd=SCRIPTS.parent, env=environment, capture_output=True, text=True, timeout=120)


# Known answers

def test_switch_back_known_answers():
    ring = Ring()
    found = values(ring)
    on, off_next = 2054 * PS, 2090 * PS
    assert found["freq_before_mhz"] == pytest.approx(1e-6 / on, rel=1e-4)
    assert found["freq_after_mhz"] == pytest.approx(1e-6 / off_next, rel=1e-4)
    assert found["step_pct"] == pytest.approx(100 * (on / off_next - 1), rel=1e-3)
    assert found["step_pct"] < 0
    assert found["unit_share"] == pytest.approx(0.6, abs=2e-3)
    assert found["settle_tau_ns"] == pytest.approx(20, rel=0.03)
    expected = ring.lag(TIMES["switch"], on, off_next, TIMES["off"])
    assert found["phase_ps"] == pytest.approx(expected / PS, rel=0.01)
    assert found["phase_ps"] > 0
    # the first period after fast falls: 2090 ps and most of the 30 ps kick
    assert 55 < found["period_change_ps"] < 66
    assert found["band"] == 6
    # 20 mV above its level while fast is high, then 25 mV below
    assert found["vbn_kick_mv"] == pytest.approx(-25, abs=0.3)


def test_kept_and_plain_steps():
    ring = Ring()
    found = values(ring)
    on, on_next, off, off_next = 2054 * PS, 2144 * PS, 2000 * PS, 2090 * PS
    assert found["freq_before_kept_mhz"] == pytest.approx(1e-6 / on, rel=1e-4)
    assert found["freq_after_kept_mhz"] == pytest.approx(1e-6 / on_next, rel=1e-4)
    assert found["step_kept_pct"] == pytest.approx(100 * (on / on_next - 1), rel=1e-3)
    assert found["period_change_kept_ps"] == pytest.approx(90, abs=1.5)
    assert found["phase_kept_ps"] == pytest.approx(ring.lag(TIMES["kept"], on, on_next, TIMES["back"]) / PS, rel=0.01)
    assert found["freq_before_plain_mhz"] == pytest.approx(1e-6 / off, rel=1e-4)
    assert found["freq_after_plain_mhz"] == pytest.approx(1e-6 / off_next, rel=1e-4)
    assert found["step_plain_pct"] == pytest.approx(100 * (off / off_next - 1), rel=1e-3)
    assert found["phase_plain_ps"] == pytest.approx(ring.lag(TIMES["plain"], off, off_next, TIMES["end"]) / PS, rel=0.01)


def test_unit_larger_than_a_band_step_speeds_the_ring_up():
    ring = Ring(unit=117 * PS)
    found = values(ring)
    assert found["unit_share"] == pytest.approx(1.3, abs=3e-3)
    assert found["step_pct"] > 0
    assert found["phase_ps"] < 0
    assert found["phase_ps"] == pytest.approx(ring.lag(TIMES["switch"], 2117 * PS, 2090 * PS, TIMES["off"]) / PS,
                                              rel=0.01)


def test_largest_period_change_in_either_order():
    dip_first = values(Ring(unit=90 * PS, dip=-50 * PS, kick=20 * PS))
    assert dip_first["period_change_ps"] == pytest.approx(-50, abs=1.5)
    kick_first = values(Ring(unit=90 * PS, dip=-20 * PS, kick=45 * PS))
    assert 35 < kick_first["period_change_ps"] < 46


def test_vbn_kick_in_either_order():
    assert values(Ring(vbn_rise=0.03, vbn_fall=-0.02))["vbn_kick_mv"] == pytest.approx(30, abs=0.3)
    assert values(Ring(vbn_rise=0.01, vbn_fall=-0.02))["vbn_kick_mv"] == pytest.approx(-20, abs=0.3)


def test_time_constant_follows_the_decay():
    assert values(Ring(tau=10 * NS))["settle_tau_ns"] == pytest.approx(10, rel=0.03)
    assert values(Ring(tau=30 * NS))["settle_tau_ns"] == pytest.approx(30, rel=0.03)


def test_time_constant_of_the_slow_part():
    # a 1.5 ns part of twice the size right after fast falls leaves the 30 ns part to the fit
    assert values(Ring(tau=30 * NS, quick_kick=60 * PS))["settle_tau_ns"] == pytest.approx(30, rel=0.03)


def test_skewed_bits_make_one_step():
    # band 7 to 8 changes every bit; bits crossing 0.2 ns apart are still one step
    found = values(Ring(band=7), skew=0.2 * NS)
    assert found["band"] == 7
    assert found["unit_share"] == pytest.approx(0.6, abs=2e-3)


# Faults

def test_band_above_running_faster_fails():
    with pytest.raises(MeasureError, match="runs faster"):
        values(Ring(lsb=-90 * PS, unit=-54 * PS, kick=-30 * PS, dip=20 * PS))


def test_unsettled_switch_back_fails():
    with pytest.raises(MeasureError, match="time constants"):
        values(Ring(tau=55 * NS))


def test_period_still_moving_fails():
    # 0.3 ps a ns moves the last six periods by about 3.6 ps from one half to the other
    with pytest.raises(MeasureError, match="still moves"):
        values(Ring(creep=0.3 * PS / NS))
    values(Ring(creep=0.02 * PS / NS))


def test_missing_fast_fall_fails():
    with pytest.raises(MeasureError, match="fast does not fall"):
        values(Ring(), fast_length=TIMES["off"] - TIMES["switch"] + 5 * NS)


def test_swapped_band_bits_fail():
    time, waves = Ring().record()
    waves["band0"], waves["band1"] = waves["band1"], waves["band0"]
    with pytest.raises(MeasureError):
        fast_select.figures(time, waves, VDD)


@pytest.mark.parametrize("name", ["track", "fast"])
def test_inverted_control_fails(name):
    time, waves = Ring().record()
    waves[name] = VDD - waves[name]
    with pytest.raises(MeasureError):
        fast_select.figures(time, waves, VDD)


def test_missing_step_fails():
    times = dict(TIMES, plain=TIMES["end"] + 10 * NS)
    time, waves = Ring().record(times=dict(times, end=TIMES["end"]))
    with pytest.raises(MeasureError, match="no plain band step"):
        fast_select.figures(time, waves, VDD)


def test_short_read_window_fails():
    times = dict(TIMES, back=TIMES["kept"] + 10 * NS)
    time, waves = Ring().record(times=times)
    with pytest.raises(MeasureError, match="whole periods"):
        fast_select.figures(time, waves, VDD)


# Command line

def test_command_line_reads_the_record(tmp_path):
    time, waves = Ring().record(step=40 * PS)
    write_record(tmp_path / "fast_select.dat", time, waves)
    found = figures(run(tmp_path))
    assert found["unit_share"] == pytest.approx(0.6, abs=3e-3)
    assert found["step_pct"] == pytest.approx(100 * (2054 / 2090 - 1), rel=2e-3)


def test_command_line_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert result.stdout == ""


def test_command_line_garbled_record_fails(tmp_path):
    time, waves = Ring().record(step=40 * PS)
    write_record(tmp_path / "fast_select.dat", time, waves)
    lines = (tmp_path / "fast_select.dat").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 3)
    (tmp_path / "fast_select.dat").write_text("\n".join(lines))
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_line_without_signoff_fails(tmp_path):
    assert run(None).returncode == 1
    assert run(tmp_path, vdd=None).returncode == 1
    result = run(tmp_path, arguments=())
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
