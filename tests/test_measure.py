import cmath
import math

import pytest


def has_error(output, may_fail=()):
    """Whether ngspice reported an error, other than a failed measure that the bench lists in may_fail."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("Error")]
    return any(not any(line.startswith(f"Error: measure  {name} ") for name in may_fail) for line in lines)


# settling

@pytest.mark.parametrize("direction", ["1", "-1"])
def test_settle_known_ramp(deck, direction):
    # a 0.1 V step decaying linearly over 2 us crosses the 18 mV band after 1.64 us
    output, figures = deck("settle_known.sp", [(".param dir=1", f".param dir={direction}")])
    assert not has_error(output)
    assert figures["settle_us"] == pytest.approx(1.64, abs=0.02)


def test_settle_counts_from_the_edge(deck):
    output, figures = deck("settle_known.sp", [("let settle_from = 1u", "let settle_from = 0.5u")])
    assert figures["settle_us"] == pytest.approx(2.14, abs=0.02)


def test_settle_inside_band_is_zero(deck):
    output, figures = deck("settle_known.sp", [(".param dir=1", ".param dir=0.1")])
    assert has_error(output)
    assert not has_error(output, may_fail=["settle_at"])
    assert figures["settle_us"] == 0


def test_settle_missing_signal_fails(deck):
    output, figures = deck("settle_known.sp", [("let settle_sig = v(sig)", "let settle_other = v(sig)")])
    assert has_error(output)


# upward crossings

@pytest.mark.parametrize("pulses", [1, 2, 3])
def test_rises_counts_pulses(deck, pulses):
    output, figures = deck("rises_known.sp", [(".param pulses=2", f".param pulses={pulses}")])
    assert not has_error(output)
    assert figures["rises_count"] == pulses


def test_rises_ignores_pulses_below_level(deck):
    output, figures = deck("rises_known.sp", [("pulse(0 1.8", "pulse(0 0.8")])
    assert figures["rises_count"] == 0


@pytest.mark.parametrize("pulses", [1, 3])
def test_rises_of_the_negative_count_falls(deck, pulses):
    # the enable benches count power-good's falls as rises of its negative; the train starts high
    # and dips once a pulse
    output, figures = deck("rises_known.sp", [(".param pulses=2", f".param pulses={pulses}"),
                                              ("pulse(0 1.8", "pulse(1.8 0"),
                                              ("let rises_sig = v(sig)", "let rises_sig = -v(sig)"),
                                              ("let rises_level = 0.9", "let rises_level = -0.9")])
    assert not has_error(output)
    assert figures["rises_count"] == pulses


def test_rises_missing_signal_fails(deck):
    output, figures = deck("rises_known.sp", [("let rises_sig = v(sig)", "let rises_other = v(sig)")])
    assert has_error(output)


# upward crossings inside a window

@pytest.mark.parametrize("window, count", [(("4u", "20u"), 3), (("0", "20u"), 4), (("0", "4u"), 1), (("7u", "10u"), 0)])
def test_rises_between_counts_pulses_in_window(deck, window, count):
    # pulses rise at 1, 6, 11 and 16 us and stay high for 2 us
    start, stop = window
    output, figures = deck("rises_between_known.sp", [("let rises_from = 4u", f"let rises_from = {start}"),
                                                      ("let rises_to = 20u", f"let rises_to = {stop}")])
    assert not has_error(output)
    assert figures["rises_count"] == count


def test_rises_between_ignores_a_high_window_start(deck):
    # the window opens at 6.5 us, while the second pulse is high
    output, figures = deck("rises_between_known.sp", [("let rises_from = 4u", "let rises_from = 6.5u")])
    assert figures["rises_count"] == 2


def test_rises_between_empty_window_counts_nothing(deck):
    output, figures = deck("rises_between_known.sp", [("let rises_from = 4u", "let rises_from = 15u"),
                                                      ("let rises_to = 20u", "let rises_to = 5u")])
    assert figures["rises_count"] == 0


def test_rises_between_missing_window_fails(deck):
    output, figures = deck("rises_between_known.sp", [("let rises_from = 4u", "let rises_start = 4u")])
    assert has_error(output)


# loop margins by Tian's method

def margins(poles):
    """Phase margin, gain margin and crossover of 1000 over a product of real poles, by brute force."""
    def loop(f):
        return 1000 / math.prod(1 + 2j * math.pi * f / p for p in poles)
    freqs = [10 ** (k / 20000) for k in range(0, 12 * 20000)]
    gains = [loop(f) for f in freqs]
    cross = next(i for i, g in enumerate(gains) if abs(g) < 1)
    phase = sum(-math.atan(freqs[cross] * 2 * math.pi / p) for p in poles)
    flip = next(i for i, f in enumerate(freqs) if sum(math.atan(2 * math.pi * f / p) for p in poles) > math.pi)
    return 180 + math.degrees(phase), -20 * math.log10(abs(gains[flip])), freqs[cross]


def poles_of(r1, c1, r2, c2, r3, c3):
    return [1 / (r * c) for r, c in ((r1, c1), (r2, c2), (r3, c3))]


@pytest.mark.parametrize("cross", ["last", "1"])
@pytest.mark.parametrize("swap", [False, True])
def test_margins_known_loop(deck, swap, cross):
    # the same three poles in either order of the last two stages give the same margins,
    # and a loop with one unity-gain crossing gives it whichever crossing is asked for
    values = dict(r1=100e3, c1=10e-12, r2=10e3, c2=1e-12, r3=1e3, c3=0.1e-12)
    replace = [("set margin_cross = last", f"set margin_cross = {cross}")]
    if swap:
        replace.append((".param gain1=1m r1=100k c1=10p r2=10k c2=1p r3=1k c3=0.1p",
                        ".param gain1=1m r1=100k c1=10p r2=10k c2=0.01p r3=1k c3=10p"))
        values.update(c2=0.01e-12, c3=10e-12)
    output, figures = deck("margins_known.sp", replace)
    assert not has_error(output)
    pm, gm, fc = margins(poles_of(**values))
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.3)
    assert figures["fc_hz"] == pytest.approx(fc, rel=0.03)


def test_margins_see_a_wider_pole_split(deck):
    output, figures = deck("margins_known.sp", [("c3=0.1p", "c3=0.01p"), ("c2=1p", "c2=0.1p")])
    pm, gm, fc = margins(poles_of(100e3, 10e-12, 10e3, 0.1e-12, 1e3, 0.01e-12))
    assert pm > 40
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_margins_missing_run_fails(deck):
    output, figures = deck("margins_known.sp", [("let tv2 = v(x)", "let tvx = v(x)")])
    assert has_error(output)


def test_margins_without_crossing_choice_fails(deck):
    output, figures = deck("margins_known.sp", [("set margin_cross = last", "set margin_other = last")])
    assert has_error(output, may_fail=["loop_g180"])


# servo margin by Blackman's formula

def blackman_margin(gain, rx, cx, rs, ch):
    """Phase margin and crossover of (free admittance)/(held admittance) - 1 at x, as the bench forms it."""
    def loop(f):
        s = 2j * math.pi * f
        free = 1 / rx + s * cx + s * ch / (1 + s * rs * ch) + gain / (1 + s * rs * ch)
        held = 1 / rx + s * cx + 1 / rs
        return free / held - 1
    freqs = [10 ** (k / 20000) for k in range(0, 9 * 20000)]
    phase, last = 0.0, None
    for f in freqs:
        value = loop(f)
        angle = cmath.phase(value)
        if last is not None:
            step = angle - last
            phase += step - 2 * math.pi * round(step / (2 * math.pi))
        else:
            phase = angle
        last = angle
        if abs(value) < 1:
            return 180 + math.degrees(phase), f


@pytest.mark.parametrize("values", [
    dict(gain=100e-6, rx=1e6, cx=5e-12, rs=100e3, ch=10e-12),
    dict(gain=300e-6, rx=1e6, cx=5e-12, rs=100e3, ch=2e-12),
])
def test_blackman_known_servo(deck, values):
    text = ".param gain={gain} rx={rx} cx={cx} rs={rs} ch={ch}".format(**values)
    output, figures = deck("blackman_known.sp", [(".param gain=100u rx=1meg cx=5p rs=100k ch=10p", text)])
    assert not has_error(output, may_fail=["loop_g180"])
    pm, fc = blackman_margin(**values)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["fc_hz"] == pytest.approx(fc, rel=0.03)


def test_blackman_missing_held_run_fails(deck):
    output, figures = deck("blackman_known.sp", [("let zheld = v(x)", "let zother = v(x)")])
    assert has_error(output, may_fail=["loop_g180"])


# step overshoot

@pytest.mark.parametrize("direction", ["1", "-1"])
def test_overshoot_known_rlc(deck, direction):
    output, figures = deck("overshoot_known.sp", [(".param dir=1", f".param dir={direction}")])
    assert not has_error(output)
    assert figures["overshoot_pct"] == pytest.approx(16.3, abs=0.3)


def test_overshoot_damped_rlc_is_zero(deck):
    # zeta = 1.2 never passes the final value
    output, figures = deck("overshoot_known.sp", [("r=31.62", "r=75.9")])
    assert not has_error(output)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("direction", ["1", "-1"])
@pytest.mark.parametrize("first, second", [("0.3", "0.1"), ("0.1", "0.3")])
def test_overshoot_takes_the_larger_peak(deck, direction, first, second):
    output, figures = deck("overshoot_peaks.sp", [(".param dir=1 first=0.3 second=0.1",
                                                   f".param dir={direction} first={first} second={second}")])
    assert not has_error(output)
    assert figures["overshoot_pct"] == pytest.approx(30, abs=0.3)


def test_overshoot_ignores_peaks_outside_the_window(deck):
    output, figures = deck("overshoot_peaks.sp", [("let step_to = 5.9u", "let step_to = 3u")])
    assert figures["overshoot_pct"] == pytest.approx(30, abs=0.3)
    output, figures = deck("overshoot_peaks.sp", [("let step_from = 1u", "let step_from = 3u")])
    assert figures["overshoot_pct"] == pytest.approx(10, abs=0.3)


def test_overshoot_of_no_step_fails(deck):
    output, figures = deck("overshoot_peaks.sp", [("let step_before = 1", "let step_before = step_final")])
    assert has_error(output)


def test_overshoot_missing_signal_fails(deck):
    output, figures = deck("overshoot_peaks.sp", [("let step_sig = v(sig)", "let step_other = v(sig)")])
    assert has_error(output)


# phase margin reduced to one turn

@pytest.mark.parametrize("margin, wrapped", [("428.31", 68.31), ("67.77", 67.77), ("-30", -30), ("200", -160),
                                             ("-250", 110), ("788.31", 68.31)])
def test_wrap_known_margins(deck, margin, wrapped):
    output, figures = deck("wrap_known.sp", [("let wrap_deg = 428.31", f"let wrap_deg = {margin}")])
    assert not has_error(output)
    assert figures["wrapped_deg"] == pytest.approx(wrapped, abs=1e-6)


def test_wrap_missing_margin_fails(deck):
    output, figures = deck("wrap_known.sp", [("let wrap_deg = 428.31", "let wrap_other = 428.31")])
    assert has_error(output)
