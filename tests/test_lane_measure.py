"""Lane window measurements on synthetic waveforms with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_measure", ROOT / "benches/lane_measure.py")
lane_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_measure)

VDD = 1.2
PERIOD = 2e-9
STEP = 10e-12
BITS = 130
PATTERN = [(k * 37 + 11) % 5 < 2 for k in range(BITS + 1)]
ONES = [k for k in range(lane_measure.BITS) if PATTERN[k]]
ZEROS = [k for k in range(lane_measure.BITS) if not PATTERN[k]]
RISES = [k for k in ONES if k and not PATTERN[k - 1]]
FALLS = [k for k in ZEROS if k and PATTERN[k - 1]]

# Edges after each transmit rise, at VDD/2: sense enable rises at 525 ps and falls at 1225 ps,
# set passes VDD/2 at 660 ps in a one and reset at 710 ps in a zero, the gate closes at 1305 ps.
# q passes VDD/2 120 ps after the decision, and rx_clk rises through VDD/2 at 360 ps.
ONE_DECISION = 660e-12
ZERO_DECISION = 710e-12
Q_DELAY = 120e-12
CLOCK_RISE = 360e-12
COLUMNS = ["tx", "xlanerx.sae", "xlanerx.pc", "data_rx", "xlanerx.xdata.n3", "xlanerx.xdata.sa_p",
           "xlanerx.xdata.sa_n", "xlanerx.xdata.set", "xlanerx.xdata.reset", "xlanetx.en",
           "xlanetx.d_out", "expected"]
REGISTER_COLUMNS = ["q", "rx_clk"]


def ramp(t, start, width):
    """0 before start, 1 after start + width, linear between."""
    return min(1.0, max(0.0, (t - start) / width))


def pulse(t, start, stop, width):
    return ramp(t, start, width) - ramp(t, stop, width)


def lane_waves(amplitudes=None, decisions=None, flip_expected=False, gate_early=False, drop_sae=None,
               releases=None, drop_pc=None, residuals=None, shallow=(), wrong_side=(), release_kick=0.0, pc_fall=20e-12,
               q_moves=None, q_stuck=(), drop_clock=None, register=False):
    """Ideal lane: bit k is sent in [k T, (k + 1) T), its transmit phase in the second half.

    residuals sets N2 - N3 at the precharge release of a bit (2 mV, alternating in sign, unless
    given). release_kick moves N2 during pc's fall only. A shallow bit dips its losing sense node to 0.33 V for 110 ps and lifts the latch
    input to 0.45 V only. A wrong-side bit sets the SR latch where it should reset it. q_moves sets
    when q passes VDD/2 after a bit's transmit rise, and a bit in q_stuck leaves q where it was.
    register adds q and rx_clk, as the lane benches write them.
    """
    columns = COLUMNS + REGISTER_COLUMNS if register else COLUMNS
    q_moves = q_moves or {}
    held = []
    for k in range(BITS + 1):
        held.append(held[-1] if k in q_stuck and k else PATTERN[k] and k not in q_stuck)
    amplitudes = amplitudes or {}
    decisions = decisions or {}
    releases = releases or {}
    residuals = residuals or {}
    move = 50e-12 if gate_early else 400e-12
    rows = []
    for index in range(int(BITS * PERIOD / STEP)):
        t = index * STEP
        now = int(t // PERIOD)
        values = {"q": VDD * (now >= 2 and held[now - 2]), "rx_clk": 0.0, "tx": 0.0, "xlanerx.sae": 0.0, "xlanerx.pc": VDD, "data_rx": 0.6, "xlanerx.xdata.n3": 0.6,
                  "xlanerx.xdata.sa_p": VDD, "xlanerx.xdata.sa_n": VDD, "xlanerx.xdata.set": 0.0,
                  "xlanerx.xdata.reset": 0.0, "xlanetx.en": 0.0}
        for k in (now - 1, now):
            if k < 0:
                continue
            rise = k * PERIOD + PERIOD / 2
            sign = 1 if PATTERN[k] else -1
            values["tx"] += VDD * pulse(t, rise, rise + PERIOD / 2, 1e-12)
            if k != drop_sae:
                values["xlanerx.sae"] += VDD * pulse(t, rise + 500e-12, rise + 1200e-12, 50e-12)
            if k != drop_pc:
                values["xlanerx.pc"] -= VDD * (ramp(t, rise + releases.get(k, 200e-12), pc_fall)
                                              - ramp(t, rise + 1250e-12, 20e-12))
            residual = residuals.get(k, 0.002 if k % 2 else -0.002)
            values["data_rx"] += residual * pulse(t, rise - 100e-12, rise + 260e-12, 20e-12)
            values["data_rx"] += release_kick * pulse(t, rise + 212e-12, rise + 260e-12, 2e-12)
            values["data_rx"] += sign * amplitudes.get(k, 0.2) * pulse(t, rise + 300e-12, rise + 1200e-12, 20e-12)
            values["xlanetx.en"] += VDD * pulse(t, rise + 300e-12, rise + 1300e-12, 10e-12)
            if k != drop_clock:
                values["rx_clk"] += VDD * pulse(t, rise + CLOCK_RISE - 10e-12, rise + CLOCK_RISE + 990e-12, 20e-12)
            default_move = (ONE_DECISION if PATTERN[k] else ZERO_DECISION) + Q_DELAY
            step = held[k] - (held[k - 1] if k else False)
            values["q"] += VDD * step * ramp(t, rise + q_moves.get(k, default_move) - 10e-12, 20e-12)

            # Regenerate, then set or reset the SR latch through the output inverters
            one = PATTERN[k] != (k in wrong_side)
            decision = decisions.get(k, ONE_DECISION if PATTERN[k] else ZERO_DECISION)
            losing, latch = ("sa_p", "set") if one else ("sa_n", "reset")
            if k in shallow:
                values[f"xlanerx.xdata.{losing}"] -= (VDD - 0.33) * pulse(t, rise + 640e-12, rise + 730e-12, 20e-12)
                values[f"xlanerx.xdata.{latch}"] += 0.45 * pulse(t, rise + 650e-12, rise + 740e-12, 20e-12)
            else:
                values[f"xlanerx.xdata.{losing}"] -= VDD * pulse(t, rise + decision - 30e-12, rise + 1210e-12, 20e-12)
                values[f"xlanerx.xdata.{latch}"] += VDD * pulse(t, rise + decision - 10e-12, rise + 1220e-12, 20e-12)
        sent = now if t - now * PERIOD >= move else now - 1
        values["xlanetx.d_out"] = VDD if sent >= 0 and PATTERN[sent] else 0.0
        values["expected"] = 1.0 if PATTERN[now] != flip_expected else 0.0
        rows.append([t] + [values[name] for name in columns])
    return list(columns), rows


def write(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, **options):
    path = write(tmp_path / "lane.dat", *lane_waves(**options))
    return lane_measure.measure(lane_measure.read_waveforms(path), VDD, VDD)


def run_main(tmp_path, monkeypatch, names, rows):
    write(tmp_path / "lane.dat", names, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    return lane_measure.main()


def test_known_lane_gives_known_figures(tmp_path):
    figures = run(tmp_path)
    print(figures)
    assert figures["diff_mv"] == pytest.approx(200, abs=1)
    assert figures["decision_one_ps"] == pytest.approx(660 - 525, abs=2)
    assert figures["decision_zero_ps"] == pytest.approx(710 - 525, abs=2)
    assert figures["late_margin_ps"] == pytest.approx(1225 - 710, abs=2)
    assert figures["release_margin_ps"] == pytest.approx(1305 - 710, abs=2)
    assert figures["gate_margin_ps"] == pytest.approx(95, abs=6)
    assert figures["early_margin_ps"] == pytest.approx(305 - 210, abs=6)
    assert figures["precharge_residual_mv"] == pytest.approx(2, abs=0.05)


@pytest.mark.parametrize("small, large", [(3, 90), (90, 3)])
def test_worst_bit_wins_in_either_order(tmp_path, small, large):
    figures = run(tmp_path, amplitudes={small: 0.09, large: 0.15}, decisions={small: 800e-12, large: 910e-12})
    assert figures["diff_mv"] == pytest.approx(90, abs=1)
    assert figures["late_margin_ps"] == pytest.approx(1225 - 910, abs=2)
    assert figures["release_margin_ps"] == pytest.approx(1305 - 910, abs=2)


@pytest.mark.parametrize("polarity", ["one", "zero"])
@pytest.mark.parametrize("order", [0, 1])
def test_slowest_decision_of_each_polarity_wins_in_either_order(tmp_path, polarity, order):
    bits = ONES if polarity == "one" else ZEROS
    first, second = bits[10], bits[40]
    slow, slower = (first, second) if order == 0 else (second, first)
    figures = run(tmp_path, decisions={slow: 800e-12, slower: 910e-12})
    other = "zero" if polarity == "one" else "one"
    other_default = (ZERO_DECISION if polarity == "one" else ONE_DECISION) * 1e12
    assert figures[f"decision_{polarity}_ps"] == pytest.approx(910 - 525, abs=2)
    assert figures[f"decision_{other}_ps"] == pytest.approx(other_default - 525, abs=2)


@pytest.mark.parametrize("small, large", [(14, 101), (101, 14)])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_precharge_residual_wins_in_either_order(tmp_path, small, large, sign):
    figures = run(tmp_path, residuals={small: sign * 0.005, large: -sign * 0.009})
    assert figures["precharge_residual_mv"] == pytest.approx(9, abs=0.1)


def test_shallow_short_sense_pulse_has_no_decision(tmp_path, monkeypatch, capsys):
    bit = ZEROS[40]
    names, rows = lane_waves(shallow={bit}, register=True)

    # Check that the losing sense node passes VDD/2, which the old measure took for a decision
    start = bit * PERIOD + PERIOD / 2
    within = [row for row in rows if start <= row[0] < start + PERIOD]
    assert min(row[1 + names.index("xlanerx.xdata.sa_n")] for row in within) == pytest.approx(0.33, abs=0.005)
    assert max(row[1 + names.index("xlanerx.xdata.reset")] for row in within) == pytest.approx(0.45, abs=0.005)

    with pytest.raises(lane_measure.NotMeasured, match=f"bit {bit}:"):
        run(tmp_path, shallow={bit})
    assert run_main(tmp_path, monkeypatch, names, rows) == 0
    assert " = " not in capsys.readouterr().out


def test_latch_set_in_a_zero_bit_has_no_decision(tmp_path, monkeypatch, capsys):
    bit = ZEROS[25]
    with pytest.raises(lane_measure.NotMeasured, match=f"bit {bit}:"):
        run(tmp_path, wrong_side={bit})
    assert run_main(tmp_path, monkeypatch, *lane_waves(register=True, wrong_side={bit})) == 0
    assert " = " not in capsys.readouterr().out


def test_swapped_expected_pattern_has_no_decision(tmp_path):
    with pytest.raises(lane_measure.NotMeasured):
        run(tmp_path, flip_expected=True)


@pytest.mark.parametrize("early, late", [(7, 77), (77, 7)])
def test_latest_precharge_release_wins_in_either_order(tmp_path, early, late):
    figures = run(tmp_path, releases={early: 250e-12, late: 280e-12})
    assert figures["early_margin_ps"] == pytest.approx(305 - 290, abs=6)


def test_precharge_released_after_the_gate_is_negative(tmp_path):
    figures = run(tmp_path, releases={33: 420e-12})
    assert figures["early_margin_ps"] == pytest.approx(305 - 430, abs=6)


def test_missing_precharge_release_fails(tmp_path):
    with pytest.raises(lane_measure.MeasureError):
        run(tmp_path, drop_pc=60)


def test_one_inverted_bit_gives_negative_margin(tmp_path):
    figures = run(tmp_path, amplitudes={20: -0.05})
    assert figures["diff_mv"] == pytest.approx(-50, abs=1)


def test_data_moving_under_an_open_gate_is_negative(tmp_path):
    figures = run(tmp_path, gate_early=True)
    assert figures["gate_margin_ps"] < 0


def test_missing_sense_edge_fails(tmp_path):
    with pytest.raises(lane_measure.MeasureError):
        run(tmp_path, drop_sae=40)


def test_missing_file_fails(tmp_path):
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.read_waveforms(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    names, rows = lane_waves()
    path = write(tmp_path / "lane.dat", names, rows[:50])
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.read_waveforms(path)


@pytest.mark.parametrize("column", ["expected", "xlanerx.xdata.set", "xlanerx.xdata.reset"])
def test_missing_column_fails(tmp_path, monkeypatch, column):
    names, rows = lane_waves(register=True)
    names = ["other" if name == column else name for name in names]
    path = write(tmp_path / "lane.dat", names, rows[:50])
    with pytest.raises(lane_measure.MeasureError) as raised:
        lane_measure.read_waveforms(path)
    assert not isinstance(raised.value, lane_measure.NotMeasured)
    assert run_main(tmp_path, monkeypatch, names, rows[:50]) == 1


def test_lane_without_sense_edges_prints_no_figure(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, *lane_waves(register=True, drop_sae=40)) == 0
    assert " = " not in capsys.readouterr().out


def test_garbled_file_exits_non_zero(tmp_path, monkeypatch):
    names, rows = lane_waves(register=True)
    path = write(tmp_path / "lane.dat", names, rows[:50])
    path.write_text(path.read_text().replace("e-", "x-", 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    assert lane_measure.main() == 1


def test_residual_is_read_before_the_release_edge_moves_n2(tmp_path):
    figures = run(tmp_path, release_kick=0.006, pc_fall=60e-12)
    assert figures["precharge_residual_mv"] == pytest.approx(2, abs=0.05)


def run_setup(tmp_path, **options):
    path = write(tmp_path / "lane.dat", *lane_waves(register=True, **options))
    return lane_measure.setup_margin(lane_measure.read_waveforms(path, lane_measure.LANE_COLUMNS), VDD, VDD)


def test_known_lane_gives_known_setup(tmp_path):
    # The slowest q is a zero after a one, registered on the next bit's rx_clk.
    figures = run_setup(tmp_path)
    print(figures)
    assert figures["setup_margin_ps"] == pytest.approx(1e12 * (PERIOD + CLOCK_RISE - ZERO_DECISION - Q_DELAY), abs=2)


@pytest.mark.parametrize("bits", [RISES, FALLS], ids=["one", "zero"])
@pytest.mark.parametrize("order", [0, 1])
def test_slowest_q_wins_in_either_order_and_polarity(tmp_path, bits, order):
    first, second = bits[5], bits[20]
    slow, slower = (first, second) if order == 0 else (second, first)
    figures = run_setup(tmp_path, q_moves={slow: 1200e-12, slower: 1500e-12})
    assert figures["setup_margin_ps"] == pytest.approx(2360 - 1500, abs=2)


def test_q_moving_after_the_edge_is_negative(tmp_path):
    figures = run_setup(tmp_path, q_moves={FALLS[12]: 2450e-12})
    assert figures["setup_margin_ps"] == pytest.approx(2360 - 2450, abs=2)


def test_q_still_wrong_at_the_next_sense_enable_has_no_setup(tmp_path, monkeypatch, capsys):
    bit = RISES[9]
    with pytest.raises(lane_measure.NotMeasured, match=f"bit {bit}:"):
        run_setup(tmp_path, q_moves={bit: 2600e-12})
    assert run_main(tmp_path, monkeypatch, *lane_waves(register=True, q_moves={bit: 2600e-12})) == 0
    assert " = " not in capsys.readouterr().out


def test_q_that_never_takes_its_bit_has_no_setup(tmp_path):
    bit = FALLS[30]
    with pytest.raises(lane_measure.NotMeasured, match=f"bit {bit}:"):
        run_setup(tmp_path, q_stuck={bit})


def test_missing_registering_edge_has_no_setup(tmp_path):
    with pytest.raises(lane_measure.NotMeasured, match="bit 49:"):
        run_setup(tmp_path, drop_clock=50)


def test_main_prints_setup_beside_the_window_figures(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, *lane_waves(register=True)) == 0
    printed = capsys.readouterr().out
    assert "setup_margin_ps = 1530." in printed
    assert "late_margin_ps = " in printed


@pytest.mark.parametrize("column", ["q", "rx_clk"])
def test_missing_register_column_fails(tmp_path, monkeypatch, column):
    names, rows = lane_waves(register=True)
    names = ["other" if name == column else name for name in names]
    assert run_main(tmp_path, monkeypatch, names, rows[:50]) == 1
