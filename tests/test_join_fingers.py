import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/join_fingers.py"
CASE = ROOT / "tests/cases/fingers.spice"

spec = importlib.util.spec_from_file_location("join_fingers", SCRIPT)
join_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_fingers)


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


def test_parallel_fingers_join_with_summed_areas():
    merged, count = join_fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert count == 3
    assert set(found) == {"X0", "X3", "X4"}
    joined = params(found["X0"])
    assert joined["ng"] == "3"
    assert join_fingers.value(joined["w"]) == pytest.approx(3.9e-6)
    # X1 has drain and source the other way round, so its source area counts as drain area.
    assert join_fingers.value(joined["ad"]) == pytest.approx(0.2e-12 + 0.1e-12 + 0.2e-12)
    assert join_fingers.value(joined["as"]) == pytest.approx(0.3e-12 + 0.4e-12 + 0.3e-12)
    assert join_fingers.value(joined["pd"]) == pytest.approx(1.5e-6 + 1e-6 + 1.5e-6)
    assert join_fingers.value(joined["ps"]) == pytest.approx(2e-6 + 2.5e-6 + 2e-6)


def test_other_nets_or_length_stay_apart():
    merged, _ = join_fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert params(found["X3"])["ng"] == "1"
    assert join_fingers.value(params(found["X4"])["l"]) == pytest.approx(0.13e-6)
    assert "Cw0 out vss 1.5e-15" in merged


def test_drain_and_source_keep_their_nets():
    merged, _ = join_fingers.merge(CASE.read_text().splitlines())
    fields = devices(merged)["X0"].split()
    assert sorted((fields[1], fields[3])) == ["out", "vreg"]
    assert fields[2] == "in" and fields[4] == "vreg"


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_parameter_fails(tmp_path):
    result = run(tmp_path, ".subckt a d g s\nX0 d g s s sg13_lv_nmos ad=zz pd=1u as=1p ps=1u w=1u l=1u\n.ends\n")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_transistor_fails(tmp_path):
    result = run(tmp_path, ".subckt a d s\nC0 d s 1f\n.ends\n")
    assert result.returncode != 0
