import re

import numpy as np
import pytest

import dc

LSB = 1.22 / 256


def sweep():
    return np.arange(0.05, 0.76001, 0.0025)


def table(path, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write(folder, vin, out, vid, vidr=None, fingers=None, device_vin=None):
    """dc.txt and dc_devices.txt; fingers: role to a list of {quantity: values} for each device,
    on device_vin (default: the same sweep as the node voltages)."""
    device_vin = vin if device_vin is None else device_vin
    n = len(device_vin)
    vidr = vid if vidr is None else vidr
    table(folder / "dc.txt", {"source": vin, "vin": vin, "out": out, "vid": vid,
                              "rout": out, "vidr": vidr})
    vin = device_vin
    plain = {
        "mc": [{"id": np.full(n, 1e-4), "vds": np.full(n, 0.5), "vdsat": np.full(n, 0.1)}],
        "m6r": [{"id": np.full(n, 1e-4), "vds": np.full(n, 0.5), "vdsat": np.full(n, 0.1)}],
        "m6": [{"id": np.full(n, 2e-4), "vds": np.full(n, 0.5), "vdsat": np.full(n, 0.1)}],
        "pair": [{"vds": np.full(n, 0.5), "vdsat": np.full(n, 0.1)}],
    }
    plain.update(fingers or {})
    columns = {"v-sweep": device_vin}
    for role, devices in plain.items():
        for index, quantities in enumerate(devices):
            for quantity, values in quantities.items():
                columns[f"{role}_{quantity}_{index}"] = values
    table(folder / "dc_devices.txt", columns)


def figures(folder):
    return dc.figures(folder / "dc.txt", folder / "dc_devices.txt")


def test_gain_from_known_input_difference(tmp_path):
    vin = sweep()
    out = 2 * vin + 0.01
    # 1 mV peak to peak over the range: 61.73 dB
    vid = -5e-3 + 1e-3 * (vin - 0.1) / 0.61
    write(tmp_path, vin, out, vid)
    result, _ = figures(tmp_path)
    assert result["gain_db"] == pytest.approx(20 * np.log10(1.22 / 1e-3), abs=0.05)


def test_swing_follows_a_clipped_output(tmp_path):
    vin = sweep()
    out = np.clip(2 * vin, 0.3, 1.3)
    write(tmp_path, vin, out, np.zeros_like(vin) + 1e-6 * vin)
    result, notes = figures(tmp_path)
    assert result["swing_low_v"] == pytest.approx(0.3, abs=LSB)
    assert result["swing_high_v"] == pytest.approx(1.3, abs=LSB)
    assert result["swing_low_v"] < result["swing_high_v"]
    assert notes == []


def test_currents_are_summed_over_fingers_and_taken_at_their_least(tmp_path):
    vin = sweep()
    low_dip = np.where(vin < 0.12, 2e-5, 1e-4)
    high_dip = np.where(vin > 0.68, 3e-5, 1e-4)
    flat = np.full_like(vin, 1e-4)
    # id of a finger with its ends swapped comes with the other sign
    write(tmp_path, vin, 2 * vin, 1e-6 * vin, fingers={
        "mc": [{"id": low_dip, "vds": flat + 0.5, "vdsat": flat},
               {"id": -flat, "vds": flat + 0.5, "vdsat": flat}],
        "m6r": [{"id": high_dip, "vds": flat + 0.5, "vdsat": flat}],
        "m6": [{"id": flat, "vds": flat + 0.5, "vdsat": flat}, {"id": 2 * flat, "vds": flat + 0.5, "vdsat": flat},
               {"id": high_dip, "vds": flat + 0.5, "vdsat": flat}],
    })
    result, _ = figures(tmp_path)
    assert result["mc_min_ma"] == pytest.approx(0.12)
    assert result["m6r_min_ma"] == pytest.approx(0.03)
    assert result["m6_min_ma"] == pytest.approx(0.33)


def headroom_fingers(vin, first_worst_high):
    """Two Mc fingers: one with the larger V_DS(sat), one with the smaller V_SD near the top."""
    v_sd = 1.8 - 2 * vin
    wide = {"id": np.full_like(vin, 1e-4), "vds": v_sd, "vdsat": np.full_like(vin, -0.2)}
    # ends swapped: vds comes negative
    narrow = {"id": np.full_like(vin, 1e-4), "vds": -(v_sd - 0.05 * (vin > 0.5)),
              "vdsat": np.full_like(vin, 0.1)}
    return [narrow, wide] if first_worst_high else [wide, narrow]


@pytest.mark.parametrize("first_worst_high", [True, False])
def test_headroom_of_the_worst_finger_at_each_end(tmp_path, first_worst_high):
    vin = sweep()
    fingers = headroom_fingers(vin, first_worst_high)
    pair = [{"vds": 0.35 + vin, "vdsat": np.full_like(vin, 0.1)},
            {"vds": -(0.3 + vin), "vdsat": np.full_like(vin, 0.08)}]
    write(tmp_path, vin, 2 * vin, 1e-6 * vin,
          fingers={"mc": fingers, "m6r": fingers[::-1], "m6": fingers, "pair": pair})
    result, _ = figures(tmp_path)
    # top: 1.8 - 1.42 = 0.38 V less 0.2 V (wide) or 0.05 V and 0.1 V (narrow)
    assert result["mc_sat_high_v"] == pytest.approx(0.18, abs=1e-6)
    assert result["m6r_sat_high_v"] == pytest.approx(0.18, abs=1e-6)
    assert result["m6_sat_high_v"] == pytest.approx(0.18, abs=1e-6)
    # bottom: 1.6 V less 0.2 V (wide) against 0.1 V (narrow)
    assert result["mc_sat_low_v"] == pytest.approx(1.4, abs=1e-6)
    assert result["m6r_sat_low_v"] == pytest.approx(1.4, abs=1e-6)
    # pair: 0.4 - 0.08 against 0.45 - 0.1 at 0.1 V, 1.01 - 0.08 against 1.06 - 0.1 at 0.71 V
    assert result["pair_sat_low_v"] == pytest.approx(0.32, abs=1e-6)
    assert result["pair_sat_high_v"] == pytest.approx(0.93, abs=1e-6)


@pytest.mark.parametrize("first_worst_high", [True, False])
def test_worst_finger_differs_between_the_ends(tmp_path, first_worst_high):
    vin = sweep()
    fingers = headroom_fingers(vin, first_worst_high)
    for finger in fingers:
        if np.all(finger["vdsat"] < 0):
            finger["vdsat"] = np.full_like(vin, 0.12)
    write(tmp_path, vin, 2 * vin, 1e-6 * vin, fingers={"mc": fingers})
    result, _ = figures(tmp_path)
    assert result["mc_sat_high_v"] == pytest.approx(0.38 - 0.05 - 0.1, abs=1e-6)
    assert result["mc_sat_low_v"] == pytest.approx(1.6 - 0.12, abs=1e-6)


def test_offsets_at_mid_code_keep_their_sign(tmp_path):
    vin = sweep()
    out = 2 * vin + 0.002
    # out crosses 0.81 V at vin = 0.404 V
    vid = 1e-3 * (vin - 0.3)
    vidr = -2e-3 + 1e-3 * (vin - 0.404)
    write(tmp_path, vin, out, vid, vidr)
    result, _ = figures(tmp_path)
    assert result["main_offset_mv"] == pytest.approx(0.104, abs=1e-6)
    assert result["replica_offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert result["replica_offset_abs_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["replica_offset_excess_mv"] == pytest.approx(2.104, abs=1e-6)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        figures(tmp_path)
    vin = sweep()
    write(tmp_path, vin, 2 * vin, 1e-6 * vin)
    (tmp_path / "dc_devices.txt").unlink()
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_garbled_files_fail(tmp_path):
    vin = sweep()
    write(tmp_path, vin, 2 * vin, 1e-6 * vin)
    (tmp_path / "dc.txt").write_text(" source vin out\n 0.1 0.2 nonsense\n")
    with pytest.raises(SystemExit):
        figures(tmp_path)
    write(tmp_path, vin, 2 * vin, 1e-6 * vin)
    text = (tmp_path / "dc_devices.txt").read_text().splitlines()
    (tmp_path / "dc_devices.txt").write_text("\n".join(text[:40] + ["0.5 oops"] + text[41:]) + "\n")
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_device_file_that_lacks_a_quantity_fails(tmp_path):
    vin = sweep()
    write(tmp_path, vin, 2 * vin, 1e-6 * vin, fingers={"pair": [{"vds": np.full_like(vin, 0.5)}]})
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_coarse_device_sweep_gives_the_same_figures(tmp_path):
    vin = sweep()
    coarse = np.linspace(0.1, 0.71, 11)
    fingers = {"mc": [{"id": 1e-4 + 1e-4 * coarse, "vds": 1.8 - 2 * coarse, "vdsat": np.full_like(coarse, 0.1)}]}
    write(tmp_path, vin, 2 * vin, 1e-6 * vin, fingers=fingers, device_vin=coarse)
    result, _ = figures(tmp_path)
    assert result["mc_min_ma"] == pytest.approx(0.11)
    assert result["mc_sat_high_v"] == pytest.approx(0.28, abs=1e-6)
    assert result["mc_sat_low_v"] == pytest.approx(1.5, abs=1e-6)


def test_blocks_of_the_template_take_every_device_point_once():
    with open(dc.TEMPLATE) as handle:
        text = handle.read()
    bounds = {name: [float(value) for value in values.split()]
              for name, values in re.findall(r"^compose (device_\w+) values (.+)$", text, re.MULTILINE)}
    points = []
    for block, (first, last) in enumerate(zip(bounds["device_first"], bounds["device_last"])):
        # each point goes to the block whose fine sweep (0.05 V + 0.12 V a block) is nearest
        for point in np.arange(first, last + 1e-9, 0.061):
            assert int(np.argmin(np.abs(point - (0.105 + 0.12 * np.arange(6))))) == block
            points.append(point)
    assert points == pytest.approx(list(np.linspace(0.1, 0.71, 11)), abs=1e-12)


def test_device_sweep_short_of_the_range_fails(tmp_path):
    vin = sweep()
    coarse = np.linspace(0.1, 0.65, 11)
    write(tmp_path, vin, 2 * vin, 1e-6 * vin, device_vin=coarse)
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    vin = np.arange(0.3, 0.4, 0.0025)
    write(tmp_path, vin, 2 * vin, 1e-6 * vin)
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_starting_points_move_with_process_and_temperature():
    typical = dc.starting_points("tt", 27.0)
    assert typical == pytest.approx({"vsg": 1.128, "vbn": 0.732, "vdp": 0.527})
    # operating points of V_SG on the extracted core: 1.244 V (ss, -40 C), 1.027 V (ff, 85 C),
    # 1.220 V (ff, -40 C) and 1.054 V (ss, 85 C)
    assert dc.starting_points("ss", -40.0)["vsg"] == pytest.approx(1.244, abs=0.01)
    assert dc.starting_points("ff", 85.0)["vsg"] == pytest.approx(1.027, abs=0.01)
    assert dc.starting_points("ff", -40.0)["vsg"] == pytest.approx(1.220, abs=0.01)
    assert dc.starting_points("ss", 85.0)["vsg"] == pytest.approx(1.054, abs=0.01)
    assert dc.starting_points("ss", -40.0)["vdp"] > typical["vdp"] > dc.starting_points("ff", 85.0)["vdp"]


def test_starting_points_of_an_unknown_process_fail():
    with pytest.raises(SystemExit):
        dc.starting_points("nokit", 27.0)


def test_corner_parameters_need_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    line = dc.corner_parameters()
    assert line.startswith(".param vsg=")
    assert float(line.split()[1].split("=")[1]) == pytest.approx(1.0263, abs=1e-4)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit):
        dc.corner_parameters()


# Trim search

SEARCH_HEADER = "trim n1_16 vdum_16 n1_240 vdum_240 criterion"


def write_search(folder, rows):
    """rows: (code, criterion in V); the readings are made up around it."""
    lines = [SEARCH_HEADER]
    for code, criterion in rows:
        n1_16, dum_16, dum_240 = 0.67, 0.665, 0.662
        n1_240 = dum_240 + (n1_16 - dum_16) + criterion
        lines.append(f"{code} {n1_16:.6g} {dum_16:.6g} {n1_240:.6g} {dum_240:.6g} {criterion:.6g}")
    (folder / dc.SEARCH_FILE).write_text("\n".join(lines) + "\n")


def linear_search(null, slope=0.002):
    """The rows that the deck's successive approximation and neighbour check measure, for a
    criterion that reaches the target (one 2 mV step above its null) at the code null."""
    criterion = {code: dc.SEARCH_TARGET + slope * (code - null) for code in range(32)}
    rows, found = [], 0
    for bit in (16, 8, 4, 2, 1):
        trial = found + bit
        rows.append((trial, criterion[trial]))
        if criterion[trial] <= dc.SEARCH_TARGET:
            found = trial
    measured = {code for code, _ in rows}
    for code in (found, min(found + 1, 31)):
        if code not in measured:
            rows.append((code, criterion[code]))
            measured.add(code)
    return rows


@pytest.mark.parametrize("null, expected", [(15.2, 15), (15.8, 16), (3.4, 3), (26.6, 27), (-2.0, 0), (40.0, 31)])
def test_search_ends_on_the_code_nearest_the_target(tmp_path, null, expected):
    write_search(tmp_path, linear_search(null))
    code, criterion = dc.search(tmp_path / dc.SEARCH_FILE)
    assert code == expected
    assert criterion == pytest.approx(dc.SEARCH_TARGET + 0.002 * (expected - null), abs=2e-6)


def test_search_aims_one_step_above_the_null(tmp_path):
    # a criterion of 2 mV a step through zero at code 12 reaches the target at code 13
    rows = [(code, 0.002 * (code - 12)) for code in (16, 8, 12, 14, 13)]
    write_search(tmp_path, rows)
    assert dc.search(tmp_path / dc.SEARCH_FILE)[0] == 13


def test_search_in_either_order_of_rows(tmp_path):
    rows = linear_search(9.7)
    write_search(tmp_path, rows[::-1])
    assert dc.search(tmp_path / dc.SEARCH_FILE)[0] == 10


def test_search_that_skipped_a_code_fails(tmp_path):
    rows = [row for row in linear_search(9.7) if row[0] != 8]
    write_search(tmp_path, rows)
    with pytest.raises(SystemExit):
        dc.search(tmp_path / dc.SEARCH_FILE)


def test_search_criterion_that_does_not_follow_its_readings_fails(tmp_path):
    write_search(tmp_path, linear_search(9.7))
    lines = (tmp_path / dc.SEARCH_FILE).read_text().splitlines()
    words = lines[2].split()
    words[-1] = str(-float(words[-1]))
    lines[2] = " ".join(words)
    (tmp_path / dc.SEARCH_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        dc.search(tmp_path / dc.SEARCH_FILE)


def test_search_criterion_follows_readings_above_one_volt(tmp_path):
    # n1 near 1.7 V on a die whose criterion stays far above the target at every code: six
    # digits carry 5 uV there, and the search ends on code 0
    lines = [SEARCH_HEADER,
             "16 0.562082 0.665071 1.69825 0.660907 1.14034",
             "8 0.563242 0.665102 1.67584 0.661007 1.11669",
             "4 0.565565 0.665109 1.659 0.661058 1.09749",
             "2 0.566827 0.665111 1.64755 0.661084 1.08476",
             "1 0.567472 0.665113 1.6405 0.661096 1.07704",
             "0 0.568123 0.665114 1.63205 0.661109 1.06793"]
    (tmp_path / dc.SEARCH_FILE).write_text("\n".join(lines) + "\n")
    assert dc.search(tmp_path / dc.SEARCH_FILE) == (0, pytest.approx(1.06793))


def test_search_criterion_off_by_50_uv_fails(tmp_path):
    write_search(tmp_path, linear_search(9.7))
    lines = (tmp_path / dc.SEARCH_FILE).read_text().splitlines()
    words = lines[2].split()
    words[-1] = f"{float(words[-1]) + 50e-6:.6g}"
    lines[2] = " ".join(words)
    (tmp_path / dc.SEARCH_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="does not follow"):
        dc.search(tmp_path / dc.SEARCH_FILE)


def test_printed_rounding_is_half_the_sixth_digit():
    assert dc.printed_rounding(np.array([1.69825, 0.562082, -0.00123456])) == pytest.approx(
        [5e-6, 5e-7, 5e-9])


def test_missing_or_garbled_search_fails(tmp_path):
    with pytest.raises(SystemExit):
        dc.search(tmp_path / dc.SEARCH_FILE)
    (tmp_path / dc.SEARCH_FILE).write_text(SEARCH_HEADER + "\n16 0.67 0.66 oops 0.66 0.001\n")
    with pytest.raises(SystemExit):
        dc.search(tmp_path / dc.SEARCH_FILE)


def test_trim_code_line_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: x\ntrim_code = 26\n")
    assert dc.trim_code_printed(log) == 26
    log.write_text("trim_code = 26\ntrim_code = 3\n")
    with pytest.raises(SystemExit):
        dc.trim_code_printed(log)
    log.write_text("no code\n")
    with pytest.raises(SystemExit):
        dc.trim_code_printed(log)


def test_untrimmed_gain_reads_its_own_file(tmp_path):
    vin = sweep()
    write(tmp_path, vin, 2 * vin, 1e-6 * vin)
    (tmp_path / "dc.txt").rename(tmp_path / dc.UNTRIMMED_FILE)
    # 0.61 uV peak to peak: 126 dB
    assert dc.untrimmed_gain_db(tmp_path / dc.UNTRIMMED_FILE) == pytest.approx(20 * np.log10(1.22 / 0.61e-6), abs=0.05)


def test_settings_put_the_search_at_test_and_the_sweeps_at_the_corner():
    deck = "* title\n" + "\n".join(dc.SETTINGS) + "\n.end\n"
    text = dc.with_settings(deck, "ss", -40.0, 1.62)
    lines = text.splitlines()
    assert lines[1].startswith(".param vsg=1.2435")
    search = lines.index("alterparam vsupply = 1.8")
    corner = lines.index("alterparam vsupply = 1.62")
    assert search < lines.index("option temp = 27.0") < corner < lines.index("option temp = -40.0")
    assert "alterparam rsupply = 2.0" in lines[search:corner]
    assert "alterparam vsg = 1.1410" in lines[search:corner]
    assert "alterparam vsg = 1.2435" in lines[corner:]
    assert "let search = 1" in lines
    # the deck drives the trim bits and the test gates at the search's supply by alter
    assert "let search_supply = 1.8" in lines


def test_settings_without_the_search_sweep_once():
    deck = "* title\n" + "\n".join(dc.SETTINGS) + "\n.end\n"
    lines = dc.with_settings(deck, "tt", 27.0, 1.8, search=False).splitlines()
    assert "let search = 0" in lines and "let passes = 1" in lines


def test_template_without_a_settings_marker_fails():
    deck = "* title\n" + "\n".join(dc.SETTINGS[:3]) + "\n.end\n"
    with pytest.raises(SystemExit):
        dc.with_settings(deck, "tt", 27.0, 1.8)
