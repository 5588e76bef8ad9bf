# ==============================================================================
# test_bench_checks.py : known answers of the benches' own loop checks
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_checks"


def run_bench(deck, stand_in, folder):
    """Run a channel bench on an ideal stand-in of the channel, with the
    corner's parameters given at typical."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (ROOT / deck).read_text()
    include = ".include $ROOT/cells/channel.spice"
    assert include in text, f"{deck} no longer includes the channel"
    title, rest = text.split("\n", 1)
    rest = rest.replace(include, f".include {CASES / stand_in}").replace("$ROOT", str(ROOT))
    text = f"{title}\n.param vdd = 3.3\n.param vdd_logic = 1.2\n" + rest
    path = folder / Path(deck).name
    path.write_text(text)

    # an empty init folder keeps any user .spiceinit out of the run
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value and name.strip().isidentifier():
            values[name.strip()] = float(value.split()[0])
    return values


def test_bias_bench_reads_a_carrying_loop(tmp_path):
    values = figures(run_bench("benches/bias.sp", "channel_ideal.spice", tmp_path))
    assert values["vdet_max_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert values["vdet_min_mv"] == pytest.approx(-0.3, abs=1e-6)


def test_bias_bench_withholds_a_clamped_loop(tmp_path):
    output = run_bench("benches/bias.sp", "channel_clamped.spice", tmp_path)
    assert "vdet_max_mv" not in figures(output)
    assert "vdet_min_mv" not in figures(output)
    assert "does not carry the photocurrent" in output


def test_frame_bias_bench_reads_a_carrying_loop(tmp_path):
    values = figures(run_bench("benches/frame_bias.sp", "channel_ideal.spice", tmp_path))
    assert values["frame_vdet_max_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert values["frame_vdet_min_mv"] == pytest.approx(-0.3, abs=1e-6)


def test_frame_bias_bench_withholds_a_clamped_loop(tmp_path):
    output = run_bench("benches/frame_bias.sp", "channel_clamped.spice", tmp_path)
    assert "frame_vdet_max_mv" not in figures(output)
    assert "frame_vdet_min_mv" not in figures(output)
    assert "did not carry the photocurrent" in output


def test_injection_bench_counts_the_shunt_current(tmp_path):
    # det at -0.3 mV returns 15 pA through the 20 MOhm shunt, against 10 nA
    values = figures(run_bench("benches/injection.sp", "channel_ideal.spice", tmp_path))
    assert values["efficiency_pct"] == pytest.approx(99.85, abs=1e-3)
    assert values["latched"] == 0


def test_injection_bench_withholds_a_clamped_loop(tmp_path):
    output = run_bench("benches/injection.sp", "channel_clamped.spice", tmp_path)
    assert "efficiency_pct" not in figures(output)
    assert "latched" not in figures(output)
    assert "does not carry the photocurrent" in output
