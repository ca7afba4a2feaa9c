# ============================================================================
# test_hold.py   hold bench against a hand RC estimate
# ============================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from char import spice
from char.characterise import read_corners
from char.figures import FigureError, parse_figures

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "benches" / "hold.sp"
SCHEMATIC = ROOT / "cells" / "tiskew_a21oilc_1.spice"
LIMITS    = ROOT / "signoff" / "tiskew.limits.toml"

CORNERS  = ("tt", "ss", "ff")
HOT_TEMP = 125
SIDES    = ("high", "low")
DROOP    = 0.1

# ---------------------------------------------------------------- band
# The estimate takes the output capacitance from a 1 ns ramp, which the stack
# nodes behind the off devices do not follow, and averages 1/I between the
# rail and the 10% point, which misses the curvature between them. Both make
# the real droop slower, by 5% to 8% at ss on the schematic. A figure twice
# or half as long falls outside the band, and so does a swapped rail, because
# the low hold is twice the high hold at ss.
HOLD_BAND = (0.8, 1.25)
CORNER    = "ss"


def corner(name, temp=None):
    found = read_corners(LIMITS)[name]
    return found if temp is None else dataclasses.replace(found, temp=temp)


def names():
    return [f"a21oilc_1_hold_{side}_us" for side in SIDES]


def bench_output(work, at, deck_text=None):
    deck = spice.bench_deck(deck_text or DECK.read_text(), [SCHEMATIC], at)
    return spice.run(deck, work, "hold")


# ============================================================================
# Hand estimate
# ============================================================================
# The output is held by a plain source at each rail and at the 10% point for
# the leakage, and swept across the same 10% in 1 ns for its charge.
ESTIMATE_DECK = """\
Tiskew a21oilc_1 output capacitance and leakage with the driver off
{header}
VDD vdd 0 {{vdd}}

VRAIL_HIGH y_rail_high 0 {{vdd}}
XRAIL_HIGH y_rail_high vdd 0 0 vdd 0 tiskew_a21oilc_1
VMARK_HIGH y_mark_high 0 {{(1 - {droop}) * vdd}}
XMARK_HIGH y_mark_high vdd 0 0 vdd 0 tiskew_a21oilc_1
VRAMP_HIGH y_ramp_high 0 PWL(0 {{vdd}} 1n {{vdd}} 2n {{(1 - {droop}) * vdd}})
XRAMP_HIGH y_ramp_high vdd 0 0 vdd 0 tiskew_a21oilc_1

VRAIL_LOW  y_rail_low  0 0
XRAIL_LOW  y_rail_low  vdd 0 0 vdd 0 tiskew_a21oilc_1
VMARK_LOW  y_mark_low  0 {{{droop} * vdd}}
XMARK_LOW  y_mark_low  vdd 0 0 vdd 0 tiskew_a21oilc_1
VRAMP_LOW  y_ramp_low  0 PWL(0 0 1n 0 2n {{{droop} * vdd}})
XRAMP_LOW  y_ramp_low  vdd 0 0 vdd 0 tiskew_a21oilc_1

.control
set num_threads=1
op
let high_rail_pa = -i(vrail_high) * 1e12
let high_mark_pa = -i(vmark_high) * 1e12
let low_rail_pa  =  i(vrail_low) * 1e12
let low_mark_pa  =  i(vmark_low) * 1e12
print high_rail_pa high_mark_pa low_rail_pa low_mark_pa

tran 1p 3n 0 1p
meas tran high_charge integ i(vramp_high) from=0.5n to=3n
meas tran low_charge  integ i(vramp_low) from=0.5n to=3n
let high_cap_ff = high_charge / ({droop} * v(vdd)[0]) * 1e15
let low_cap_ff  = -low_charge / ({droop} * v(vdd)[0]) * 1e15
print high_cap_ff low_cap_ff
.endc
.end
"""


def hand_estimate(work, at):
    """Hold time of each side in us, C * 0.1 * VDD / I with 1/I averaged over the droop."""
    deck = ESTIMATE_DECK.format(header=spice.header(at, [SCHEMATIC]), droop=DROOP)
    found = parse_figures(spice.run(deck, work, "estimate"),
                          [f"{side}_{kind}" for side in SIDES
                           for kind in ("rail_pa", "mark_pa", "cap_ff")])
    estimate = {}
    for side in SIDES:
        rail, mark = found[f"{side}_rail_pa"], found[f"{side}_mark_pa"]
        assert rail > 0 and mark > 0, f"{side}: leakage {rail:g} pA at the rail, {mark:g} pA at 10%"
        inverse = (1 / rail + 1 / mark) / 2 * 1e12
        estimate[side] = found[f"{side}_cap_ff"] * 1e-15 * DROOP * at.vdd * inverse * 1e6
    return estimate


def check_hold(bench, estimate):
    low, high = HOLD_BAND
    for side in SIDES:
        ratio = bench[f"a21oilc_1_hold_{side}_us"] / estimate[side]
        assert low <= ratio <= high, \
            f"{side}: bench {bench[f'a21oilc_1_hold_{side}_us']:.4g} us, hand {estimate[side]:.4g} us"


# ============================================================================
# Tests
# ============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    output = bench_output(tmp_path_factory.mktemp("hold"), corner(CORNER))
    return parse_figures(output, names())


@pytest.fixture(scope="module")
def estimate(tmp_path_factory):
    return hand_estimate(tmp_path_factory.mktemp("estimate"), corner(CORNER))


def test_hold_against_the_hand_estimate(bench, estimate):
    check_hold(bench, estimate)


@pytest.mark.parametrize("change", [
    lambda figures: {name: 2 * value for name, value in figures.items()},
    lambda figures: {name: value / 2 for name, value in figures.items()},
    lambda figures: dict(zip(names(), reversed(list(figures.values())))),
], ids=["doubled", "halved", "swapped"])
def test_band_catches_a_wrong_figure(bench, estimate, change):
    with pytest.raises(AssertionError):
        check_hold(change(bench), estimate)


def test_hot_run_holds_shortest(tmp_path):
    runs = {name: parse_figures(bench_output(tmp_path / name, corner(name)), names()) for name in CORNERS}
    hot = parse_figures(bench_output(tmp_path / "hot", corner("ff", HOT_TEMP)), names())
    for name in names():
        assert hot[name] < min(run[name] for run in runs.values()), name


# ---------------------------------------------------------------- figures that must fail
def test_droop_past_the_stop_fails_the_run(tmp_path):
    short = re.sub(r"^\.param estimates\s*=\s*\S+", ".param estimates = 0.2", DECK.read_text(), flags=re.M)
    assert short != DECK.read_text()
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        bench_output(tmp_path, corner(CORNER), short)
    log = (tmp_path / "hold.log").read_text()
    assert "high_droop" in log and not re.search(r"^a21oilc_1_hold_\w+_us\s*=", log, re.M)


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"^a21oilc_1_hold_low_us = .*$", "", text, flags=re.M),
     "no line 'a21oilc_1_hold_low_us = number'"),
    (lambda text: re.sub(r"^(a21oilc_1_hold_high_us = )\S+", r"\g<1>1.69x", text, flags=re.M),
     "garbled figure line"),
    (lambda text: re.sub(r"^(a21oilc_1_hold_high_us = )\S+", r"\g<1>nan", text, flags=re.M),
     "garbled figure line"),
])
def test_garbled_or_missing_figure(change, words):
    text = "a21oilc_1_hold_high_us = 1.690\na21oilc_1_hold_low_us = 3.443\n"
    assert parse_figures(text, names()) == {"a21oilc_1_hold_high_us": 1.69, "a21oilc_1_hold_low_us": 3.443}
    with pytest.raises(FigureError, match=re.escape(words)):
        parse_figures(change(text), names())
