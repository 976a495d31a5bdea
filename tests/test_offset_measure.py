# Offset measure tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset_measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "offset_measure.py")


def write_sweep(folder, offset_mv, supply=1.2, step_mv=0.5, span_mv=40.0, period=2e-9):
    """Write a clean sweep whose decisions flip at offset_mv."""
    count = int(2 * span_mv / step_mv) + 1
    lines = [" tsae tsae vin vq supply"]
    for cycle in range(count):
        vin_mv = -span_mv + cycle * step_mv + 0.1
        q = supply if vin_mv > offset_mv else 0.0
        time = 5.5e-9 + cycle * period
        lines.append(f" {time:.8e} {time:.8e} {vin_mv * 1e-3:.8e} {q:.8e} {supply:.8e}")
    path = os.path.join(folder, offset_measure.TABLE)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_script(folder):
    """Run the post script as signoff does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


def figure(output):
    """Pick offset_mv out of the script's output."""
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith("offset_mv =")]
    assert len(values) == 1, output
    return float(values[0])


def edit_sweep(path, edit):
    """Rewrite the cycle table's lines through edit."""
    with open(path) as handle:
        lines = handle.readlines()
    edit(lines)
    with open(path, "w") as handle:
        handle.writelines(lines)


def replace_line(lines, index, text):
    lines[index] = text


def set_q(lines, index, value):
    fields = lines[index].split()
    fields[3] = value
    lines[index] = " " + " ".join(fields) + "\n"


def assert_rejected(folder):
    result = run_script(folder)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("offset_mv", [7.3, -7.3, 0.0, 25.0])
def test_known_offset(tmp_path, offset_mv):
    print(f"sweep with a {offset_mv} mV offset")
    write_sweep(tmp_path, offset_mv)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(offset_mv, abs=0.3)


def test_sign_and_scale(tmp_path):
    print("positive and negative offsets of unequal size")
    for offset_mv in (3.0, -12.0):
        write_sweep(tmp_path, offset_mv)
        result = run_script(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout) == pytest.approx(offset_mv, abs=0.3)


def test_other_supply(tmp_path):
    print("q judged against its own supply")
    write_sweep(tmp_path, -4.0, supply=1.08)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(-4.0, abs=0.3)


def test_missing_file(tmp_path):
    print("no cycle table")
    assert_rejected(tmp_path)


def test_garbled_file(tmp_path):
    print("cycle table with text in it")
    path = write_sweep(tmp_path, 5.0)
    edit_sweep(path, lambda lines: replace_line(lines, 40, " 8.1e-08 8.1e-08 nan? 1.2 1.2\n"))
    assert_rejected(tmp_path)


def test_truncated_file(tmp_path):
    print("cycle table cut short")
    path = write_sweep(tmp_path, 5.0)
    edit_sweep(path, lambda lines: replace_line(lines, slice(10, None), []))
    assert_rejected(tmp_path)


def test_no_transition(tmp_path):
    print("offset beyond the sweep")
    write_sweep(tmp_path, 60.0)
    assert_rejected(tmp_path)


def test_two_transitions(tmp_path):
    print("decisions that flip back")
    path = write_sweep(tmp_path, 0.0)
    edit_sweep(path, lambda lines: set_q(lines, 150, "0.0"))
    assert_rejected(tmp_path)


def test_narrow_band_gives_its_middle(tmp_path):
    print("one decision going back just past the offset")
    path = write_sweep(tmp_path, 0.0)
    edit_sweep(path, lambda lines: set_q(lines, 82, "0.0"))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(0.35, abs=0.01)


def test_band_wider_than_the_limit(tmp_path):
    print("decisions going back over 3 mV")
    path = write_sweep(tmp_path, 0.0)
    edit_sweep(path, lambda lines: set_q(lines, 87, "0.0"))
    assert_rejected(tmp_path)


def test_stale_sample(tmp_path):
    print("a sense-enable time repeated, as a failed measure leaves it")
    path = write_sweep(tmp_path, 0.0)
    edit_sweep(path, lambda lines: replace_line(lines, 30, lines[29]))
    assert_rejected(tmp_path)


def test_halfway_q(tmp_path):
    print("q left between the rails")
    path = write_sweep(tmp_path, 0.0)
    edit_sweep(path, lambda lines: set_q(lines, 81, "0.6"))
    assert_rejected(tmp_path)
