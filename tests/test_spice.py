import numpy as np
import pytest

from bauquad import loop
from bauquad.spice import Bench, SimulationError, read_state, read_waves

SIGNALS = ["v(ck0)", "v(ck180)"]
STOP = 2e-9


# WRDATA FILES

ROWS = [
    (0.000000000000000e+00, 1.183358234929995e+00, 1.000000000000000e-03),
    (7.800045221261166e-10, 6.480302919526224e-02, 8.286119852046807e-01),
    (1.500000000000000e-09, -8.109450309320662e-03, 1.200000000000000e+00),
    (2.000000000000000e-09, 1.183814809379385e+00, 3.000000000000000e-15),
]


def wrdata(path, names=("time", *SIGNALS), rows=ROWS):
    # Column layout as ngspice writes it with wr_singlescale and wr_vecnames
    lines = [" " + "".join(f"{name:<23}" for name in names)]
    lines += [" " + "".join(f"{value:.15e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_come_back_exactly(tmp_path):
    waves = read_waves(wrdata(tmp_path / "waves.txt"), SIGNALS, STOP)
    assert sorted(waves) == sorted(["time", *SIGNALS])
    columns = np.array(ROWS).T
    assert waves["time"].tolist() == columns[0].tolist()
    assert waves["v(ck0)"].tolist() == columns[1].tolist()
    assert waves["v(ck180)"].tolist() == columns[2].tolist()


def test_waves_of_one_signal(tmp_path):
    path = wrdata(tmp_path / "waves.txt", ("time", "v(vreg)"), [row[:2] for row in ROWS])
    waves = read_waves(path, ["v(vreg)"], STOP)
    assert waves["v(vreg)"][-1] == 1.183814809379385


def test_waves_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_waves(tmp_path / "waves.txt", SIGNALS, STOP)


@pytest.mark.parametrize("names, rows", [
    pytest.param(("time", "v(ck0)"), [row[:2] for row in ROWS], id="one column short"),
    pytest.param(("time", *SIGNALS, "v(ck90)"), [row + (0.6,) for row in ROWS], id="one column over"),
    pytest.param(("time", *SIGNALS), [row[:2] for row in ROWS], id="data short of header"),
    pytest.param(("v(ck0)", "time", "v(ck180)"), ROWS, id="time not first"),
    pytest.param(("time",), [], id="header only"),
    pytest.param(("time", "v(ck0)", "v(ck90)"), ROWS, id="other signal"),
    pytest.param(("time", "v(ck180)", "v(ck0)"), ROWS, id="signals swapped"),
])
def test_waves_wrong_columns(tmp_path, names, rows):
    with pytest.raises(SimulationError):
        read_waves(wrdata(tmp_path / "waves.txt", names, rows), SIGNALS, STOP)


@pytest.mark.parametrize("rows", [ROWS[:3], ROWS[-1:]], ids=["ends at 1.5 ns", "one point"])
def test_waves_run_stopped_early(tmp_path, rows):
    with pytest.raises(SimulationError):
        read_waves(wrdata(tmp_path / "waves.txt", rows=rows), SIGNALS, STOP)


def test_waves_partial_point(tmp_path):
    path = wrdata(tmp_path / "waves.txt")
    text = path.read_text().rstrip("\n")
    path.write_text(text[:text.rindex(" ", 0, len(text) - 2)] + "\n")
    with pytest.raises(SimulationError):
        read_waves(path, SIGNALS, STOP)


def test_waves_empty_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(SimulationError):
        read_waves(path, SIGNALS, STOP)


# ASCII RAW FILES

VARIABLES = [("time", "time"), ("v(a)", "voltage"), ("v(xbq.b)", "voltage"), ("i(vsupply)", "current")]
POINTS = [
    (0.0, 0.0, 1.2, -1e-3),
    (1e-9, 0.25, 1.0, -2e-3),
    (2e-9, 1.183814809379385, -8.109450309320662e-03, -3e-3),
]


def raw(path, variables=VARIABLES, points=POINTS, declared=None, values="Values:"):
    # Layout of ngspice's ASCII write, one value a line after the point index
    lines = ["Title: * hand", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(variables) if declared is None else declared}",
             f"No. Points: {len(POINTS)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append(values)
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_state_is_the_last_point(tmp_path):
    assert read_state(raw(tmp_path / "snapshot.raw")) == {"a": 1.183814809379385, "xbq.b": -8.109450309320662e-03}


def test_state_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_state(tmp_path / "snapshot.raw")


@pytest.mark.parametrize("values", ["Binary:", ""])
def test_state_not_ascii_raw(tmp_path, values):
    with pytest.raises(SimulationError):
        read_state(raw(tmp_path / "snapshot.raw", values=values))


def test_state_partial_point(tmp_path):
    path = raw(tmp_path / "snapshot.raw")
    text = path.read_text().rstrip("\n")
    path.write_text(text[:text.rindex("\n")] + "\n")
    with pytest.raises(SimulationError):
        read_state(path)


def test_state_run_stopped_early(tmp_path):
    with pytest.raises(SimulationError):
        read_state(raw(tmp_path / "snapshot.raw", points=POINTS[:2]))


@pytest.mark.parametrize("declared", [
    pytest.param(3, id="count one under"),
    pytest.param(5, id="count one over"),
])
def test_state_wrong_columns(tmp_path, declared):
    with pytest.raises(SimulationError):
        read_state(raw(tmp_path / "snapshot.raw", declared=declared))


# A REAL RUN

@pytest.fixture(scope="module")
def settling_run(tmp_path_factory):
    # A settling run of the lock runner, cut to 2 ns, on the ring held at a level of its own
    bench = Bench.hand("tt", tmp_path_factory.mktemp("settle"))
    run = loop.Run(band=13, vctrl=0.55, first_edge=1.0, stop=2e-9)
    loop.simulate(bench, "settle_b13", run, reduced=True, snapshot=True, start=1e-9, hold=1.1937,
                  signals=[loop.RING_CURRENT])
    return bench.workdir / "settle_b13"


def test_state_of_a_real_run(settling_run):
    run = settling_run
    text = (run / "snapshot.raw").read_text()
    header = text[:text.index("Values:")].splitlines()
    voltages = [line.split()[1][2:-1] for line in header if line.endswith("\tvoltage")]
    state = read_state(run / "snapshot.raw")
    assert sorted(state) == sorted(voltages)
    assert "time" not in state
    assert len(state) > 100

    # Band bits from the folder name, and vreg at the level the settling run held it to
    band = int(run.name.removeprefix("settle_b"))
    assert [state[f"band{bit}"] for bit in range(5)] == [
        state["vdd"] if band >> bit & 1 else 0.0 for bit in range(5)]
    held = next(line for line in (run.parent / "top_held.spice").read_text().splitlines()
                if line.startswith("Vhold "))
    assert state["vreg"] == pytest.approx(float(held.split()[-1]), abs=1e-6)
    assert state["vreg"] == pytest.approx(1.1937, abs=1e-6)
