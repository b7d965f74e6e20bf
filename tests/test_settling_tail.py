import math

import pytest

from menos import ROOT, netlist, settling_tail
from menos.spec import Spec


def output(step_mv=75.0, tau_ns=10.0, final_mv=220.0, share=1.0, swap=False):
    """Echo lines of a run: both pixels' HG output at the end of each cycle, and cycle 2's
    approach to its final value with one time constant."""
    lines = []
    for pixel in (0, 1):
        scale = pixel * share * step_mv
        lines += [f"cycle {pixel} {cycle} {(cycle + 1) * scale - 40:.6f}" for cycle in range(settling_tail.CYCLES)]
    end = final_mv - 100 * math.exp(-(settling_tail.END_NS - 60) / tau_ns)
    for ns in settling_tail.TAIL_NS:
        difference = final_mv - 100 * math.exp(-(ns - 60) / tau_ns)
        lines.append(f"tail {ns} {(difference - end) * 1e3:.6g}")
    if swap:
        lines.reverse()
    return "\n".join(["ngspice noise", *lines, "Note: done"])


def test_a_full_step_every_cycle_is_the_whole_charge():
    tail = settling_tail.derive(output(), 75.0)
    assert tail.increments == pytest.approx([75.0] * settling_tail.CYCLES)
    assert tail.share == pytest.approx(1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_the_tail_time_constant_is_found(swap):
    for tau in (6.0, 11.0):
        tail = settling_tail.derive(output(tau_ns=tau, swap=swap), 75.0)
        assert tail.tau_ns == pytest.approx(tau, rel=1e-3)
        assert tail.left_mv == pytest.approx(100 * math.exp(-(121 - 60) / tau), rel=1e-3)


def test_a_fast_tail_is_fitted_above_the_floor():
    """With a 3 ns tail the last samples sit at the floor, so the fit takes earlier ones, and
    almost nothing is left at the end of the phase."""
    tail = settling_tail.derive(output(tau_ns=3.0), 75.0)
    assert tail.tau_ns == pytest.approx(3.0, rel=1e-3)
    assert tail.left_mv == pytest.approx(100 * math.exp(-(121 - 60) / 3.0), rel=1e-2)


def from_steps(steps):
    """Echo lines whose tail rises by the given steps, in mV, between the samples."""
    lines = [f"cycle {pixel} {cycle} {cycle * pixel}" for pixel in (0, 1) for cycle in range(8)]
    values = [0.0]
    for step in reversed(steps):
        values.insert(0, values[0] - step)
    return "\n".join(lines + [f"tail {ns} {value * 1e3:.6g}" for ns, value in zip(settling_tail.TAIL_NS, values)])


def test_steps_just_above_and_below_the_floor():
    """Falling steps whose last is 0.0201 mV are fitted on the last three. When the last is 0.0199
    mV the fit moves one step earlier, and steps all below the floor give no tail."""
    head = [5.12, 2.56, 1.28, 0.64, 0.32, 0.16, 0.08, 0.09, 0.06, 0.04]
    found = settling_tail.derive(from_steps(head + [0.0201]), 1.0)
    assert found.tau_ns == pytest.approx(5 / math.log(math.sqrt(0.06 / 0.0201)), rel=1e-3)
    found = settling_tail.derive(from_steps(head + [0.0199]), 1.0)
    assert found.tau_ns == pytest.approx(5 / math.log(math.sqrt(0.09 / 0.04)), rel=1e-3)
    with pytest.raises(settling_tail.TailError, match="no settling tail"):
        settling_tail.derive(from_steps([0.0199] * 11), 1.0)


def test_a_short_step_is_a_share_below_one():
    tail = settling_tail.derive(output(share=0.99), 75.0)
    assert tail.share == pytest.approx(0.99)


def test_an_output_without_a_tail_fails():
    text = "\n".join(line for line in output(tau_ns=1e-3).splitlines())
    with pytest.raises(settling_tail.TailError, match="no settling tail"):
        settling_tail.derive(text, 75.0)


def test_missing_or_garbled_lines_fail():
    text = output()
    with pytest.raises(settling_tail.TailError, match="no value for"):
        settling_tail.derive(text.replace("cycle 1 7 ", "cycle 1 9 "), 75.0)
    with pytest.raises(settling_tail.TailError, match="no value for"):
        settling_tail.derive("\n".join(line for line in text.splitlines() if not line.startswith("tail 121")), 75.0)
    with pytest.raises(settling_tail.TailError, match="unread line"):
        settling_tail.derive(text.replace("cycle 0 3 ", "cycle 0 3 x"), 75.0)
    with pytest.raises(settling_tail.TailError, match="unread line"):
        settling_tail.derive(text.replace("cycle 0 3 ", "cycle 0 3 nan "), 75.0)
    with pytest.raises(settling_tail.TailError, match="no value for"):
        settling_tail.derive("", 75.0)


def test_ideal_step_by_hand():
    """Six 147.11 fF units and eight 2.1497 fF trim units over six 150 fF units, times 75 mV."""
    spec = Spec.read(ROOT / "specs" / "channel.toml")
    trim = netlist.trim_table(ROOT / "cells" / "channel_sizes.toml")
    assert settling_tail.ideal_mv(spec, trim) == pytest.approx((6 * 147.1097 + 8 * 2.1497) / 900 * 75, rel=1e-6)


def test_deck_holds_the_flops_and_the_nominal_code():
    text = settling_tail.deck(1.65, 8)
    assert "vclock clock 0 pulse(0 0 " in text and ".param search=0 code0=0 code1=0 code2=0 code3=1" in text
    assert "let pixels" not in text.split(".control")[1]
    with pytest.raises(settling_tail.TailError, match="holds trim code 8, not 9"):
        settling_tail.deck(1.65, 9)
    source = (ROOT / "benches" / "conversion.sp").read_text()
    with pytest.raises(settling_tail.TailError, match="vclock"):
        settling_tail.deck(1.65, 8, source.replace("vclock clock 0 pulse(0 {vdd}", "vclock clock 0 pulse(0 3.3"))


@pytest.mark.slow
# Listed miss: with the switches sized for the settle bench, HG at tt rings once and is within
# 0.02 mV of its final value by 25 ns into the phase, so the tool finds no tail to fit and stops
@pytest.mark.xfail(strict=True, raises=settling_tail.TailError,
                   reason="the sized channel leaves no tail at tt for menos.settling_tail to fit")
def test_at_tt_each_cycle_takes_the_charge_of_the_capacitor_ratio(tmp_path, needs_ngspice):
    """The hand calculation at one point: at tt HG settles, so each cycle's step is the capacitor
    ratio times the 75 mV between the two inputs, within 0.2%."""
    tail = settling_tail.run(tmp_path, "tt")
    assert tail.share == pytest.approx(1.0, abs=0.002)
    assert 3 < tail.tau_ns < 9
