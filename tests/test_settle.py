import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from menos import ROOT, corners, settle

VCM = 1.65
SLOT_NS = 500.0
LEAD_NS = 100.0
END_NS = settle.PHASE_END_NS + settle.STRETCH_NS
# the OTA's swing from vcm at 3.135 V, as ota_swing finds it
SWING_V = 0.82

PROJECT = ROOT / "signoff/channel.toml"
ROWS = {"integrator_settling": corners.row_limit("integrator_settling"),
        "integrator_settling_in_phase": corners.row_limit("integrator_settling_in_phase", path=PROJECT)}


def approach(settle_ns, up=True, step_v=1.0, tau_ns=6.0, tail_v=0.1, slew_v_ns=0.1):
    """A step that waits, slews and then settles with one time constant. Its error falls to 1 mV
    exactly settle_ns after the half period starts."""
    sign = 1.0 if up else -1.0
    start = VCM - sign * step_v / 2
    final = start + sign * step_v
    knee = settle_ns - tau_ns * math.log(tail_v / 1e-3)
    begin = knee - (step_v - tail_v) / slew_v_ns
    assert begin > 0

    def output(x):
        ramp = start + sign * slew_v_ns * np.clip(x - begin, 0.0, None)
        return np.where(x < knee, ramp, final - sign * tail_v * np.exp(-(x - knee) / tau_ns))
    return output


def lines(*points):
    """An output through (ns, V) points, straight between them and flat beyond."""
    times, volts = zip(*points)
    return lambda x: np.interp(x, times, volts)


def plus(output, extra):
    return lambda x: output(x) + extra(x)


def drift(uv):
    """A creep of uv over the last 50 ns of the stretched phase."""
    return lambda x: uv * 1e-6 * np.clip((x - (END_NS - settle.DRIFT_NS)) / settle.DRIFT_NS, 0.0, 1.0)


def write_run(folder, steps, spacing_ns=0.1):
    """settle.dat and settle.win of a run. steps are (modulator, name, output), each output a function
    of ns after its half period starts. Every step has a slot of its own, in which the other
    modulator sits at vcm."""
    count = round(SLOT_NS * len(steps) / spacing_ns)
    time = np.round(np.arange(count + 1) * spacing_ns, 6)
    outputs = {"hg": np.full(len(time), VCM), "lg": np.full(len(time), VCM)}
    windows = ["# windows of benches/settle.sp in ns"]
    for index, (modulator, name, output) in enumerate(steps):
        start = index * SLOT_NS + LEAD_NS
        slot = (time >= index * SLOT_NS) & (time < (index + 1) * SLOT_NS)
        outputs[modulator][slot] = output(time[slot] - start)
        windows.append(f"step {modulator} {name} {start:.2f} {start + settle.PHASE_END_NS:.2f} "
                       f"{start + END_NS:.2f}")
    data = [" time            v(vo_hg)        v(vo_lg)       "]
    data += [f" {t * 1e-9:.8e}  {hg:.8e}  {lg:.8e} " for t, hg, lg in zip(time, outputs["hg"], outputs["lg"])]
    (folder / settle.DATA).write_text("\n".join(data) + "\n")
    (folder / settle.WINDOWS).write_text("\n".join(windows) + "\n")
    return folder


def post(folder):
    """benches/settle.py as signoff runs it: its result and the figures it printed."""
    result = subprocess.run([sys.executable, str(ROOT / "benches/settle.py")], capture_output=True,
                            text=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def passed(folder):
    result, figures = post(folder)
    assert result.returncode == 0, result.stderr
    return figures


def refused(folder, message):
    result, _ = post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    return result


# the rows

def test_both_rows_judge_settle_ns():
    assert ROWS == {"integrator_settling": 62.5, "integrator_settling_in_phase": 59.0}
    for path, row in ((corners.LIMITS, "integrator_settling"), (PROJECT, "integrator_settling_in_phase")):
        entries = {entry["name"]: entry for entry in tomllib.loads(path.read_text())["spec"]}
        assert entries[row]["figure"] == "settle.settle_ns"
    assert settle.PHASE_END_NS == 59.0 and settle.HALF_NS == 62.5


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("settle_ns,in_phase,in_half", [
    (58.8, True, True), (59.2, False, True), (62.3, False, True), (62.7, False, False)])
def test_settle_time_just_inside_and_past_each_row(tmp_path, up, settle_ns, in_phase, in_half):
    write_run(tmp_path, [("hg", "hg_step", approach(settle_ns, up)), ("lg", "lg_step", approach(45.0, up))])
    figures = passed(tmp_path)
    assert figures["settle_ns"] == pytest.approx(settle_ns, abs=0.05)
    assert (figures["settle_ns"] <= ROWS["integrator_settling_in_phase"]) == in_phase
    assert (figures["settle_ns"] <= ROWS["integrator_settling"]) == in_half


# the worse of the two modulators, and of each modulator's steps

@pytest.mark.parametrize("hg_ns,lg_ns", [(46.0, 57.0), (57.0, 46.0)])
def test_the_worse_modulator_sets_settle_ns(tmp_path, hg_ns, lg_ns):
    write_run(tmp_path, [("hg", "hg_up", approach(hg_ns)), ("lg", "lg_up", approach(lg_ns))])
    figures = passed(tmp_path)
    assert figures["settle_hg_ns"] == pytest.approx(hg_ns, abs=0.05)
    assert figures["settle_lg_ns"] == pytest.approx(lg_ns, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(max(hg_ns, lg_ns), abs=0.05)


@pytest.mark.parametrize("up_ns,back_ns", [(44.0, 52.0), (52.0, 44.0)])
def test_the_worse_step_of_a_modulator_counts(tmp_path, up_ns, back_ns):
    write_run(tmp_path, [("lg", "lg_up", approach(up_ns)), ("lg", "lg_back", approach(back_ns, up=False)),
                         ("hg", "hg_up", approach(41.0))])
    figures = passed(tmp_path)
    assert figures["settle_lg_up_ns"] == pytest.approx(up_ns, abs=0.05)
    assert figures["settle_lg_back_ns"] == pytest.approx(back_ns, abs=0.05)
    assert figures["settle_lg_ns"] == pytest.approx(max(up_ns, back_ns), abs=0.05)
    assert figures["settle_ns"] == figures["settle_lg_ns"]


# the band and the final value

@pytest.mark.parametrize("output", [
    lambda x: VCM + 0.5 - np.exp(-np.clip(x, 0.0, None) / 100.0),
    plus(lambda x: np.full(len(x), VCM + 0.5), lambda x: 3e-3 * np.sin(2 * math.pi * x / 25.0)),
], ids=["slow", "ringing"])
def test_an_output_that_never_enters_the_band_fails(tmp_path, output):
    write_run(tmp_path, [("hg", "hg_up", output), ("lg", "lg_up", approach(45.0))])
    refused(tmp_path, "hg_up")


@pytest.mark.parametrize("uv", [9.95, -9.95])
def test_a_drift_just_under_10_uv_passes(tmp_path, uv):
    write_run(tmp_path, [("hg", "hg_up", plus(approach(50.0), drift(uv))), ("lg", "lg_up", approach(45.0))])
    # the band follows the final value by 10 uV, which moves the entry by 0.06 ns
    assert passed(tmp_path)["settle_ns"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("uv", [10.05, -10.05, 200.0])
def test_a_stretched_phase_still_moving_fails(tmp_path, uv):
    write_run(tmp_path, [("hg", "hg_up", approach(45.0)), ("lg", "lg_up", plus(approach(50.0), drift(uv)))])
    refused(tmp_path, "lg_up: the output still moves")


def test_a_ripple_whose_ends_agree_still_moves(tmp_path):
    ripple = lambda x: 6e-6 * np.sin(2 * math.pi * (x - END_NS) / 25.0)
    write_run(tmp_path, [("hg", "hg_up", plus(approach(50.0), ripple)), ("lg", "lg_up", approach(45.0))])
    refused(tmp_path, "hg_up: the output still moves")


def test_an_overshoot_gives_the_last_entry(tmp_path):
    """Up through the band at 29.89 ns to 3 mV over, back into it at 43.0 ns."""
    overshoot = lines((0, VCM - 0.5), (2, VCM - 0.5), (30, VCM + 0.503), (35, VCM + 0.503),
                      (45, VCM + 0.5005), (55, VCM + 0.5))
    write_run(tmp_path, [("hg", "hg_up", overshoot), ("lg", "lg_up", approach(45.0))])
    figures = passed(tmp_path)
    assert figures["settle_hg_up_ns"] == pytest.approx(43.0, abs=0.05)


def test_a_crossing_of_the_final_value_between_two_points(tmp_path):
    """From 2 mV over at 40 ns to 0.5 mV under at 40.5 ns, so it enters the band at 40.2 ns."""
    crossing = lines((0, VCM - 0.5), (2, VCM - 0.5), (40, VCM + 0.502), (40.5, VCM + 0.4995),
                     (60, VCM + 0.5))
    write_run(tmp_path, [("hg", "hg_up", crossing), ("lg", "lg_up", approach(45.0))], spacing_ns=0.5)
    assert passed(tmp_path)["settle_hg_up_ns"] == pytest.approx(40.2, abs=0.05)


# the window's end at phi2e and the held value

def kick(at_ns, mv):
    """A kick that rises for 0.45 ns from at_ns and decays in 1.5 ns."""
    return lines((at_ns, 0.0), (at_ns + 0.45, mv * 1e-3), (at_ns + 1.95, 0.0))


@pytest.mark.parametrize("mv", [0.5, 5.0])
def test_a_kick_after_the_phase_end_leaves_held_alone(tmp_path, mv):
    clean, kicked = tmp_path / "clean", tmp_path / "kicked"
    for folder, extra in ((clean, lambda x: 0.0 * x), (kicked, kick(59.05, mv))):
        folder.mkdir()
        write_run(folder, [("hg", "hg_up", plus(approach(40.0), extra)),
                           ("lg", "lg_down", plus(approach(40.0, up=False), extra))])
    before, after = passed(clean), passed(kicked)
    for name in ("hg_up", "lg_down"):
        assert after[f"held_{name}_mv"] == before[f"held_{name}_mv"]
    # 1 mV at 40 ns, 19 ns of 6 ns later
    assert before["held_hg_up_mv"] == pytest.approx(-math.exp(-19 / 6), abs=1e-4)
    assert before["held_lg_down_mv"] == pytest.approx(math.exp(-19 / 6), abs=1e-4)
    if mv < 1:
        assert after["settle_ns"] == before["settle_ns"]


def test_a_kick_before_the_phase_end_moves_held(tmp_path):
    write_run(tmp_path, [("hg", "hg_up", plus(approach(40.0), kick(58.5, 0.5))),
                         ("lg", "lg_up", approach(40.0))])
    figures = passed(tmp_path)
    assert figures["held_hg_up_mv"] == pytest.approx(-math.exp(-19 / 6) + 0.5 * 1.45 / 1.5, abs=1e-4)


# the step amplitude of every step

def test_every_step_prints_its_amplitude_with_its_sign(tmp_path):
    steps = [("hg", "hg_up", approach(45.0)), ("hg", "hg_back", approach(46.0, up=False)),
             ("lg", "lg_up", approach(47.0)), ("lg", "lg_clipped", approach(48.0, up=False, step_v=0.82))]
    write_run(tmp_path, steps)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    for _, name, _ in steps:
        assert {f"settle_{name}_ns", f"step_{name}_v", f"held_{name}_mv"} <= figures.keys()
    assert "step_hg_up_v = 1.0000" in result.stdout
    assert "step_hg_back_v = -1.0000" in result.stdout
    assert figures["step_lg_up_v"] == pytest.approx(1.0, abs=5e-4)
    assert figures["step_lg_clipped_v"] == pytest.approx(-0.82, abs=5e-4)


# missing and garbled inputs

def edit(name, old, new, count=1):
    def change(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, count))
    return change


def backwards(folder):
    path = folder / settle.DATA
    rows = path.read_text().splitlines()
    rows[100], rows[101] = rows[101], rows[100]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("change,message", [
    (lambda folder: (folder / settle.DATA).unlink(), "settle.dat is missing"),
    (lambda folder: (folder / settle.WINDOWS).unlink(), "settle.win is missing"),
    (lambda folder: (folder / settle.DATA).write_text(""), "settle.dat is empty"),
    (lambda folder: (folder / settle.DATA).write_text(" time v(vo_hg) v(vo_lg)\n"), "does not reach"),
    (lambda folder: (folder / settle.WINDOWS).write_text(""), "names no step"),
    (lambda folder: (folder / settle.WINDOWS).write_text("# windows\n"), "names no step"),
    (edit(settle.DATA, "1.00000000e-08  1.15000000e+00", "1.00000000e-08  1.15x00000e+00"), "unread line"),
    (edit(settle.DATA, "1.00000000e-08  1.15000000e+00", "1.00000000e-08  nan"), "unread line"),
    (edit(settle.DATA, "v(vo_hg)        v(vo_lg)", "v(vo_lg)        v(vo_hg)"), "header"),
    (edit(settle.DATA, " time ", " "), "header"),
    (backwards, "time runs backwards"),
    (edit(settle.WINDOWS, "step hg ", "step mg "), "unread line"),
    (edit(settle.WINDOWS, "100.00 159.00", "159.00 100.00"), "unread line"),
    (edit(settle.WINDOWS, "159.00 459.00", "459.00 159.00"), "unread line"),
    (edit(settle.WINDOWS, " 459.00", ""), "unread line"),
    (edit(settle.WINDOWS, " 100.00 ", " 1OO.00 "), "unread line"),
    (edit(settle.WINDOWS, "lg_up", "hg_up"), "named twice"),
    (edit(settle.WINDOWS, "step lg lg_up", "step hg lg_up"), "no step of lg"),
    (edit(settle.WINDOWS, "959.00", "1259.00"), "does not reach"),
], ids=["no_data", "no_windows", "empty_data", "only_header", "empty_windows", "only_comment",
        "garbled_number", "nan", "swapped_header", "no_time_column", "backwards", "unknown_modulator",
        "start_after_phase_end", "phase_end_after_end", "short_window", "garbled_window", "named_twice",
        "one_modulator", "past_data"])
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    write_run(tmp_path, [("hg", "hg_up", approach(45.0)), ("lg", "lg_up", approach(45.0))])
    assert passed(tmp_path)["settle_ns"] == pytest.approx(45.0, abs=0.05)
    change(tmp_path)
    refused(tmp_path, message)


# the schedule of steps

def design():
    gains, _ = settle.design_gains()
    return gains, settle.schedule(gains)


def test_the_schedule_holds_for_the_design_gains():
    gains, pixels = design()
    assert settle.check_schedule(pixels, gains) == []


def test_every_step_is_exactly_1_v():
    gains, pixels = design()
    for pixel in pixels:
        trace = pixel.states(gains)[pixel.stepper]
        assert abs(trace[-1] - trace[-2]) == pytest.approx(1.0, abs=1e-12)
        assert abs(trace[-2]) == pytest.approx(0.5, abs=1e-12)


def test_each_modulator_steps_up_back_and_from_a_far_residue():
    gains, pixels = design()
    states = [pixel.states(gains) for pixel in pixels]
    far = {}
    for index, pixel in enumerate(pixels):
        trace = states[index][pixel.stepper]
        held = states[index - 1][pixel.stepper][-1] if index else 0.0
        # the hold keeps what the OTA's swing allowed of the previous residue
        restore = abs(trace[-2] - max(-SWING_V, min(SWING_V, held)))
        if restore >= 1.2:
            far[pixel.stepper] = (pixel, held, pixels[index - 1].stepper)
    for modulator in ("hg", "lg"):
        steps = [states[i][modulator][-1] - states[i][modulator][-2]
                 for i, pixel in enumerate(pixels) if pixel.stepper == modulator]
        assert any(step > 0 for step in steps) and any(step < 0 for step in steps)
    assert far.keys() == {"hg", "lg"}
    hg_pixel, hg_held, hg_before = far["hg"]
    assert abs(hg_held) > SWING_V and hg_before == "lg"
    lg_pixel, lg_held, _ = far["lg"]
    assert lg_held == pytest.approx(-0.78, abs=0.01)
    assert (hg_pixel.name, lg_pixel.name) == ("hg_far", "lg_far")


def test_the_committed_deck_is_the_generators():
    text = (ROOT / "benches/settle.sp").read_text()
    made = subprocess.run([sys.executable, "-m", "menos.settle"], capture_output=True, text=True, cwd=ROOT)
    assert made.returncode == 0, made.stderr
    assert made.stdout == text
    assert "generated by python3 -m menos.settle" in text.splitlines()[0]


# the deck's clocks against the conversion bench

def pwl_edges(text, name):
    """(start ns, rising) of every edge of a pwl source of the settle deck, and its level at t = 0."""
    found = re.search(rf"^v{name} {name} 0 pwl\(\n((?:\+.*\n)+)", text, re.M)
    words = found.group(1).replace("+", " ").replace(")", " ").split()
    points = [(nanoseconds(t), level != "0") for t, level in zip(words[0::2], words[1::2])]
    edges = []
    for (t0, high0), (t1, high1) in zip(points, points[1:]):
        if high0 != high1:
            assert t1 - t0 == settle.EDGE
            edges.append((t0, high1))
    return edges, points[0][1]


def nanoseconds(word):
    scale = {"n": 1.0, "u": 1000.0}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) * 1e9


def conversion_edges(name):
    """(start ns within one period, rising) of a pulse of the conversion bench, and its period."""
    text = (ROOT / "benches/conversion.sp").read_text()
    found = re.search(rf"^v{name} {name} 0 pulse\((.*)\)$", text, re.M)
    first, _, *times = found.group(1).split()
    delay, rise, fall, width, period = (nanoseconds(word) for word in times)
    rising = first == "0"
    assert rise == fall == settle.EDGE
    return {(delay % period, rising), ((delay + rise + width) % period, not rising)}, period


def conversion_hold():
    text = (ROOT / "benches/conversion.sp").read_text()
    body = re.search(r"^vhold hold 0 pwl\((.*?)\) r=998n", text, re.M | re.S).group(1)
    words = body.replace("+", " ").split()
    points = [(nanoseconds(t), level != "0") for t, level in zip(words[0::2], words[1::2])]
    return [(t0, high1) for (t0, high0), (_, high1) in zip(points, points[1:]) if high0 != high1]


CLOCKS = ("phi1e", "phi2e", "phia", "phib", "latch", "rst", "hold")


def deck_edges():
    text = (ROOT / "benches/settle.sp").read_text()
    return text, {name: pwl_edges(text, name) for name in CLOCKS}


def within(edges, low, high):
    return {(round(t - low, 6), rising) for t, rising in edges if low <= t < high}


def expected_cycle(inverted):
    """Edges of one cycle of the conversion bench, phia and phib through the INV swap."""
    phases = {name: conversion_edges(name)[0] for name in ("phi1e", "phi2e", "phi1d", "phi2d", "latch")}
    phases["phia"] = phases["phi2d" if inverted else "phi1d"]
    phases["phib"] = phases["phi1d" if inverted else "phi2d"]
    return phases


def test_a_normal_cycle_keeps_the_conversion_edges():
    _, edges = deck_edges()
    starts, _, _ = settle.timeline(design()[1])
    for cycle in (2, 5):
        wanted = expected_cycle(cycle >= 4)
        for start in starts:
            base = start + cycle * settle.CYCLE_NS
            for name in ("phi1e", "phi2e", "phia", "phib", "latch"):
                found = within(edges[name][0], base, base + settle.CYCLE_NS)
                assert found == wanted[name], (name, start, cycle)


def test_pixel_edges_and_levels_at_the_start_keep_the_conversion_bench():
    _, edges = deck_edges()
    starts, _, _ = settle.timeline(design()[1])
    rst, period = conversion_edges("rst")
    assert period == 1000.0
    for start in starts[1:]:
        assert within(edges["rst"][0], start, start + settle.CYCLE_NS) == rst
    hold = conversion_hold()
    assert edges["hold"][0][0] == hold[0] == (59.5, False)
    assert edges["rst"][0][0] == (59.5, False)
    levels = {name: level for name, (_, level) in edges.items()}
    assert levels == {"phi1e": True, "phi2e": False, "phia": True, "phib": False, "latch": False,
                      "rst": True, "hold": True}


def test_the_stretched_cycle_moves_only_the_edges_of_phase_2():
    text, edges = deck_edges()
    starts, _, windows = settle.timeline(design()[1])
    wanted = expected_cycle(True)
    wanted["rst"] = set()
    hold = conversion_hold()
    phi2e, period = conversion_edges("phi2e")
    (phi2e_falls,) = [t for t, rising in phi2e if not rising]

    # the second pixel's cycle 7
    base = 1000 + 7 * settle.CYCLE_NS
    wanted["hold"] = {(t - base, rising) for t, rising in hold if base <= t < base + settle.CYCLE_NS}
    assert wanted["hold"] == {(0.5, True), (122.5, False)}
    for start, window in zip(starts, windows):
        base = start + 7 * settle.CYCLE_NS
        for name in CLOCKS:
            moved = {(t + settle.STRETCH_NS if t > settle.PHI2E[0] else t, rising)
                     for t, rising in wanted[name]}
            found = within(edges[name][0], base, base + settle.CYCLE_NS + settle.STRETCH_NS)
            assert found == moved, (name, start)

        # the window: from the half period to where phi2e falls in a normal cycle and in the stretched one
        assert (window.start, window.phase_end) == (base + period / 2, base + phi2e_falls)
        assert (window.end, False) in edges["phi2e"][0]
        times = f"{window.start:.2f} {window.phase_end:.2f} {window.end:.2f}"
        assert f"step {window.modulator} {window.name} {times}" in text


def test_no_latch_edge_lies_inside_a_window():
    _, edges = deck_edges()
    _, _, windows = settle.timeline(design()[1])
    for t, _ in edges["latch"][0]:
        for window in windows:
            assert t + settle.EDGE < window.start or t > window.end


# the halved-tail fault's own check

def test_the_check_passes_at_the_limit_and_fails_just_past_it():
    assert settle.judge({"tt": 62.5, "ss_hot": 40.0}, 62.5) == []
    assert settle.judge({"tt": 40.0, "ss_hot": 62.51}, 62.5) == ["ss_hot: settle_ns 62.510 ns past 62.5 ns"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_names_the_worst_corner_first_in_both_orders(order):
    results = dict([("tt", 70.0), ("ss_hot", 80.0), ("ff_cold", 50.0)][::order])
    assert settle.judge(results, 62.5) == ["ss_hot: settle_ns 80.000 ns past 62.5 ns",
                                           "tt: settle_ns 70.000 ns past 62.5 ns"]


def test_the_check_fails_a_corner_without_a_figure_and_an_empty_run():
    assert settle.judge({"tt": 40.0, "ss_hot": None}, 62.5) == ["ss_hot: no figure"]
    assert settle.judge({"tt": float("nan")}, 62.5) == ["tt: no figure"]
    assert settle.judge({}, 62.5) == ["no corner was run"]
