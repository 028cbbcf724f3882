"""The SystemVerilog model against its own equations in bench/model_flow.py, on a hand-made parameter file."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params_example.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("model_unit")
    sources = [ROOT / "model" / "model_params.sv", ROOT / "model" / "dapod_model.sv", CASES / "model_unit_tb.sv"]
    result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                             "--top-module", "model_unit_tb", "-Mdir", str(folder), "-o", "unit",
                             "-CFLAGS", "-O1"] + [str(path) for path in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return folder / "unit"


def simulate(binary, *arguments):
    return subprocess.run([str(binary), "+model_quiet=1"] + list(arguments), capture_output=True, text=True,
                          timeout=120)


def lines(text, tag):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]


@pytest.fixture(scope="module")
def plain(binary):
    result = simulate(binary, f"+model_params={PARAMS}")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def model():
    params = model_flow.read_params(PARAMS)
    return model_flow.Model(params, params["temp_start_c"],
                            params["vdd_hi"], params["vddq_hi"])


def test_master_follows_the_line_equation(plain, model):
    rows = lines(plain, "master")
    assert len(rows) == 22
    for trim, delay, hit_2ui, hit_90 in rows:
        expected = model.master_ps(160, int(trim))
        assert float(delay) == pytest.approx(expected, abs=0.01)
        turn = (expected / 1250.0) % 1.0
        quarter = ((expected - 312.5) / 1250.0) % 1.0
        assert int(hit_2ui) == int(0 < turn < 0.5), trim
        assert int(hit_90) == int(0 < quarter < 0.5), trim
    # the longest delay is at the weakest trim, and both slicer senses occur
    delays = [float(row[1]) for row in rows]
    assert delays == sorted(delays)
    assert {row[2] for row in rows} == {"0", "1"}


def test_zq_comparator_flips_at_240_ohm(plain, model):
    rows = lines(plain, "zq_pu")
    assert len(rows) == 64
    for code, ohm, comp in rows:
        assert float(ohm) == pytest.approx(model.pull_up_ohm(int(code), 1), rel=1e-4)
        assert int(comp) == int(float(ohm) < 240.0), code
    assert {row[2] for row in rows} == {"0", "1"}
    reference = model.pull_up_ohm(32, 1)
    for code, ohm, comp in lines(plain, "zq_pd"):
        assert int(comp) == int(float(ohm) > reference), code


def test_zq_open_resistor_reads_high(binary):
    result = simulate(binary, f"+model_params={PARAMS}", "+model_zq_open=1")
    assert result.returncode == 0
    assert {row[2] for row in lines(result.stdout, "zq_pu")} == {"1"}


@pytest.mark.parametrize("tail", [1.0, 0.93])
def test_margin_agrees_with_the_lane_measurement(binary, tmp_path, model, tail):
    # without offset and overdrive the model's peak-distortion margin must match the lane's way of
    # measuring a PRBS7 waveform, also where the pulse leaves a slow tail out (sums to less than one)
    params = model_flow.read_params(PARAMS)
    params["overdrive_v"] = 0.0
    params["offset_v"] = [0.0] * 8
    params["pulse"] = [value * tail for value in params["pulse"]]
    path = tmp_path / "plain.params"
    model_flow.write_params(path, params)
    result = simulate(binary, f"+model_params={path}")
    assert result.returncode == 0
    trimmed = model_flow.Model(params, params["temp_start_c"], params["vdd_hi"], params["vddq_hi"])
    bits = measure.prbs7(127)
    time_s, volts, starts = trimmed.waveform(bits, 32)
    threshold = trimmed.reference_v(36)
    checked = 0
    for code, margin, _, strobe in lines(result.stdout, "margin"):
        assert float(strobe) == pytest.approx(trimmed.strobe_ps(int(code), 48), abs=0.01)
        phase = (float(strobe) % 625.0) / 625.0
        expected = model_flow.sampling_margin(time_s, volts, starts, bits, threshold, phase)
        assert float(margin) == pytest.approx(expected, abs=0.02), code
        checked += 1
    assert checked == 17


def test_offset_and_overdrive_narrow_the_margin(plain, binary, tmp_path):
    params = model_flow.read_params(PARAMS)
    params["overdrive_v"] = 0.0
    params["offset_v"] = [0.0] * 8
    path = tmp_path / "plain.params"
    model_flow.write_params(path, params)
    loose = {row[0]: float(row[1]) for row in lines(simulate(binary, f"+model_params={path}").stdout, "margin")}
    tight = {row[0]: float(row[1]) for row in lines(plain, "margin")}
    best = max(loose, key=loose.get)
    assert tight[best] < loose[best]


def test_eye_height_positive_and_below_the_swing(plain, model):
    eye = float(lines(plain, "eye")[0][0])
    swing = model.vddq - model.low_v(32)
    assert 0.3 * swing < eye < swing


def received(text, dq):
    stream = []
    for row in lines(text, "word"):
        if int(row[0]) == dq:
            stream += [int(bit) for bit in reversed(row[2])]
    return stream


def best_code(text):
    rows = lines(text, "margin")
    return int(max(rows, key=lambda row: float(row[1]))[0])


def test_read_bursts_come_back(plain, binary):
    code = best_code(plain)
    result = simulate(binary, f"+model_params={PARAMS}", f"+code={code}")
    assert result.returncode == 0
    sent = [1, 0] * 8 + measure.prbs7(16) + [1] * 8
    stream = received(result.stdout, 0)
    assert len(stream) == 32
    assert any(stream == sent[shift:shift + 32] for shift in range(4)), stream


def test_open_dq_reads_ones(plain, binary):
    code = best_code(plain)
    result = simulate(binary, f"+model_params={PARAMS}", f"+code={code}", "+model_open_dq=3")
    assert result.returncode == 0
    assert received(result.stdout, 3) == [1] * 32
    assert received(result.stdout, 0) != [1] * 32


def gapped(text):
    """After the gapped reads start: the rx_clk rises of DQ0 as (time, samples in arrival order), its falls,
    and the model's clock-to-output."""
    marker = text.index("gapped ")
    after = text[marker:].splitlines()
    clk_to_q = float(after[0].split()[1])
    rises = [(int(row[1]), [int(bit) for bit in reversed(row[2])]) for row in
             (line.split()[1:] for line in after if line.startswith("word 0 "))]
    falls = [int(line.split()[2]) for line in after if line.startswith("low 0 ")]
    return rises, falls, clk_to_q


@pytest.mark.parametrize("gap", [0, 1, 2, 3, 5])
def test_reads_after_a_gap_are_framed_afresh(plain, binary, gap):
    # With the gate open throughout, the divider is preset once the delayed strobe has been quiet for
    # quiet_ps (3,870 ps unless the file says), so each read gives its preamble byte and two bytes; two reads
    # with no gap are one train. The bytes after each preamble byte hold the burst's PRBS at the DQ's shift.
    code = best_code(plain)
    result = simulate(binary, f"+model_params={PARAMS}", f"+code={code}", f"+gap={gap}")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rises, falls, clk_to_q = gapped(result.stdout)
    trains = [rises] if gap == 0 else [rises[:3], rises[3:]]
    assert len(rises) == (5 if gap == 0 else 6), rises
    sent = measure.prbs7(48)[16:48]
    bursts = [sent] if gap == 0 else [sent[:16], sent[16:]]
    for train, bits in zip(trains, bursts):
        # edge e samples bit e + shift, an idle one past the train; the preamble byte ends with edges -2, -1
        taken = train[0][1][6:] + [bit for _, byte in train[1:] for bit in byte]
        assert any(taken == ([1] * 2 + bits + [1] * 2)[2 - shift:2 - shift + len(taken)] for shift in range(3)), taken
    # the preset takes rx_clk low quiet_ps after each train's last delayed falling edge
    for train in trains:
        last_fall = train[-1][0] - clk_to_q - 20.0
        low = min(time for time in falls if time > train[-1][0])
        assert low - last_fall == pytest.approx(3870.0, abs=1.0)


def test_quiet_time_comes_from_the_parameter_file(plain, binary, tmp_path):
    code = best_code(plain)
    path = tmp_path / "quiet.params"
    path.write_text(PARAMS.read_text() + "quiet_ps = 2000\n")
    result = simulate(binary, f"+model_params={path}", f"+code={code}", "+gap=2")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rises, falls, clk_to_q = gapped(result.stdout)
    assert len(rises) == 6
    for train in (rises[:3], rises[3:]):
        low = min(time for time in falls if time > train[-1][0])
        assert low - (train[-1][0] - clk_to_q - 20.0) == pytest.approx(2000.0, abs=1.0)


@pytest.mark.parametrize("value", ["500", "625", "8750", "20000", "3e3x"])
def test_quiet_time_outside_its_range_fails(binary, tmp_path, value):
    # longer than the strobe's low inside a burst (one UI) and shorter than 14 UI; a garbled value fails too
    path = tmp_path / "quiet.params"
    path.write_text(PARAMS.read_text() + f"quiet_ps = {value}\n")
    result = simulate(binary, f"+model_params={path}")
    assert result.returncode != 0
    assert "model:" in result.stdout + result.stderr


def train_params(tmp_path, lead, early=0.0, late=0.0):
    params = model_flow.read_params(PARAMS)
    params.update(train_rise_lo_ps=[15.0] * 4, train_rise_hi_ps=[25.0] * 4, train_duty_lo_ps=[20.0] * 4,
                  train_duty_hi_ps=[30.0] * 4, train_lead_lo_ps=[lead] * 4, train_lead_hi_ps=[lead] * 4,
                  train_early_lo_ps=[early] * 4, train_early_hi_ps=[early] * 4, train_late_lo_ps=[late] * 4,
                  train_late_hi_ps=[late] * 4, train_edges=[5.0] * 4)
    path = tmp_path / f"train_{lead:g}_{early:g}_{late:g}.params"
    model_flow.write_params(path, params)
    return params, path


def test_edges_of_a_train_follow_the_settling_law(binary, tmp_path):
    params, path = train_params(tmp_path, 40.0)
    result = simulate(binary, f"+model_params={path}", "+code=60")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    model = model_flow.Model(params, params["temp_start_c"], params["vdd_hi"], params["vddq_hi"])
    rows = lines(result.stdout, "edge")
    assert len(rows) == 32
    # the second burst continues the first's strobe, so its edges count on from the first's
    for slot, edge, delay in rows:
        count = 16 * int(slot) + int(edge)
        assert float(delay) == pytest.approx(model.edge_ps(60, 48, count), abs=0.01), (slot, edge)
    assert float(rows[0][2]) < float(rows[-2][2]) - 30.0


@pytest.mark.parametrize("early, late", [(40.0, 0.0), (0.0, 40.0)])
def test_train_spread_narrows_the_margin(binary, tmp_path, early, late):
    margins = {}
    for scale in (0.0, 1.0):
        _, path = train_params(tmp_path, 0.0, early * scale, late * scale)
        result = simulate(binary, f"+model_params={path}")
        assert result.returncode == 0
        margins[scale] = {int(row[0]): float(row[1]) for row in lines(result.stdout, "margin")}
    assert all(margins[1.0][code] <= margins[0.0][code] + 1e-6 for code in margins[0.0])
    # where the margin is set by the eye's edge on that side, the train's instants reach 40 ps (0.064 UI) closer
    narrowed = [margins[0.0][code] - margins[1.0][code] for code in margins[0.0]]
    assert max(narrowed) == pytest.approx(40.0 / 625.0, abs=0.005)


def test_missing_parameter_file_fails(binary, tmp_path):
    assert simulate(binary).returncode != 0
    assert simulate(binary, f"+model_params={tmp_path / 'absent.params'}").returncode != 0


@pytest.mark.parametrize("damage", ["garbled", "missing", "duplicate"])
def test_damaged_parameter_file_fails(binary, tmp_path, damage):
    text = PARAMS.read_text()
    if damage == "garbled":
        text = text.replace("vref_f1 = ", "vref_f1 = 0.0x", 1)
    elif damage == "missing":
        text = re.sub(r"(?m)^dram_ohm = .*\n", "", text)
    else:
        text += "dram_ohm = 40\n"
    path = tmp_path / "damaged.params"
    path.write_text(text)
    result = simulate(binary, f"+model_params={path}")
    assert result.returncode != 0
    assert "model:" in result.stdout + result.stderr


def test_outside_the_grid_fails(binary):
    result = simulate(binary, f"+model_params={PARAMS}", "+temp=101")
    assert result.returncode != 0
    assert "outside the fitted grid" in result.stdout + result.stderr
    assert simulate(binary, f"+model_params={PARAMS}", "+model_vdd=1.62").returncode != 0


def test_an_axis_of_one_value_weighs_its_one_point(binary, tmp_path, model):
    # the lane's fit at its corner alone: temperature fixed at the cold points, whose entries the hot ones
    # repeat; damaged hot entries would show in every strobe figure
    params = model_flow.read_params(PARAMS)
    one = dict(params, temp_c_hi=params["temp_c_lo"], temp_start_c=params["temp_c_lo"])
    for name in model_flow.GRID_NAMES:
        one[name] = [params[name][0], params[name][1], params[name][0], params[name][1]]
    path = tmp_path / "one.params"
    model_flow.write_params(path, one)
    result = simulate(binary, f"+model_params={path}")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    full = {row[0]: row[1:] for row in lines(simulate(binary, f"+model_params={PARAMS}").stdout, "margin")}
    rows = lines(result.stdout, "margin")
    assert len(rows) == 17 and all(row[1:] == full[row[0]] for row in rows)
    assert model_flow.Model(one, params["temp_c_lo"], params["vdd_hi"], params["vddq_hi"]).strobe_ps(100, 48) == \
        pytest.approx(model.strobe_ps(100, 48), abs=1e-9)
    # a grid from high to low is refused
    backwards = dict(params, temp_c_lo=params["temp_c_hi"], temp_c_hi=params["temp_c_lo"])
    model_flow.write_params(tmp_path / "backwards.params", backwards)
    result = simulate(binary, f"+model_params={tmp_path / 'backwards.params'}")
    assert result.returncode != 0 and "high to low" in result.stdout + result.stderr
