"""Band table figures from the oscillator bench"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import vco_post  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "vco_post.py")


def table(base=3.0, step=0.03, down=0.08, up=0.12):
    """Bands step evenly, and each point lies down below or up above its band's mid-rail point."""
    result = {}
    for band in range(16):
        mid = base + step * band
        result[(band, "low")] = mid - down
        result[(band, "mid")] = mid
        result[(band, "high")] = mid + up
    return result


def log_lines(entries):
    names = {(band, point): "f_b%02d_%s_ghz" % (band, point) for band, point in entries}
    return ["%s = %.6f" % (names[key], value) for key, value in sorted(entries.items())]


def write_log(folder, lines):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("vdd 1.8, window 0.45 0.9 1.35\n")
        handle.write("\n".join(lines) + "\n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_known_table():
    print("checking an even table with 80 MHz below and 120 MHz above mid-rail")
    values = vco_post.figures(table())
    assert values["fmin_ghz"] == pytest.approx(2.92)
    assert values["fmax_ghz"] == pytest.approx(3.57)
    assert values["overlap_steps"] == pytest.approx((0.2 - 0.03) / 0.03)
    assert values["kvco_b07_mhz_v"] == pytest.approx(200 / 0.9)
    assert values["reach_up_b07_mhz"] == pytest.approx(120)
    assert values["reach_down_b07_mhz"] == pytest.approx(80)
    assert values["step_b07_mhz"] == pytest.approx(30)
    assert values["kvco_half_spread_pct"] == pytest.approx(20)


def test_falling_gain_is_negative():
    print("checking that a table falling with vctrl gives a negative gain")
    values = vco_post.figures(table(down=-0.1, up=-0.1))
    assert values["kvco_b00_mhz_v"] == pytest.approx(-200 / 0.9)


@pytest.mark.parametrize("narrow", [2, 12])
def test_overlap_takes_the_narrowest_pair(narrow):
    print(f"checking the overlap with band {narrow} reaching 50 MHz less")
    entries = table()
    entries[(narrow, "high")] -= 0.05
    values = vco_post.figures(entries)
    assert values["overlap_steps"] == pytest.approx((0.15 - 0.03) / 0.03)


@pytest.mark.parametrize("band", [0, 15])
def test_extremes_wherever_they_lie(band):
    print(f"checking fmin and fmax with the extremes in band {band}")
    entries = table()
    entries[(band, "low")] = 2.5
    entries[(band, "high")] = 3.9
    values = vco_post.figures(entries)
    assert values["fmin_ghz"] == pytest.approx(2.5)
    assert values["fmax_ghz"] == pytest.approx(3.9)


def test_log_gives_the_figures(tmp_path):
    print("checking the script on a whole log")
    write_log(tmp_path, log_lines(table()))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "fmin_ghz = 2.92" in result.stdout
    assert "overlap_steps = 5.667" in result.stdout


def test_missing_log_fails(tmp_path):
    print("checking a missing run.log")
    assert run_script(tmp_path).returncode != 0


def test_missing_point_fails(tmp_path):
    print("checking a log without band 9 at its high point")
    entries = table()
    del entries[(9, "high")]
    write_log(tmp_path, log_lines(entries))
    assert run_script(tmp_path).returncode != 0


def test_garbled_point_fails(tmp_path):
    print("checking a log with a garbled frequency")
    lines = log_lines(table())
    lines[5] = lines[5].split("=")[0] + "= 3.1x"
    write_log(tmp_path, lines)
    assert run_script(tmp_path).returncode != 0


def test_frequency_without_prefix_fails(tmp_path):
    print("checking a log with a frequency in Hz")
    entries = table()
    entries[(4, "mid")] = 3.1e9
    write_log(tmp_path, log_lines(entries))
    assert run_script(tmp_path).returncode != 0


def test_band_out_of_order_fails():
    print("checking a bank whose band 8 lies below band 7")
    entries = table()
    for point in ("low", "mid", "high"):
        entries[(8, point)] -= 0.1
    with pytest.raises(SystemExit):
        vco_post.figures(entries)
