"""Tests of sentrim.judge: figures against a row's limits, and the verdict tables."""

import math

import pytest

from sentrim import judge, spec

def row(low=None, high=None, **more):
    return spec.Row(name="r", figure="b.x_ua", min=low, max=high, **more)


@pytest.mark.parametrize("limits, value, status", [
    ((None, 5.0), 5.0 + 1e-9, "miss"),
    ((None, 5.0), 5.0 - 1e-9, "met"),
    ((None, 5.0), 5.0, "met"),
    ((31.0, None), 31.0 - 1e-9, "miss"),
    ((31.0, None), 31.0 + 1e-9, "met"),
    ((0.97, 1.03), 0.97 - 1e-9, "miss"),
    ((0.97, 1.03), 1.03 + 1e-9, "miss"),
    ((0.97, 1.03), 0.97 + 1e-9, "met"),
    ((0.97, 1.03), 1.03 - 1e-9, "met"),
    ((None, 5.0), -0.1, "miss"),
    ((None, 5.0), math.nan, "miss"),
])
def test_a_value_just_past_a_limit_fails(limits, value, status):
    assert judge.judge(row(*limits), [value])[1] == status


def test_a_negative_value_under_a_lone_max_passes_when_the_bench_prints_it_so():
    assert judge.judge(row(None, 5.0), [-0.1], ("x_ua",))[1] == "met"


@pytest.mark.parametrize("limits, values, worst", [
    ((None, 5.0), [1.0, 4.0, 2.0], 4.0),
    ((None, 5.0), [1.0, 6.0, 2.0], 6.0),
    ((31.0, None), [33.0, 31.5, 40.0], 31.5),
    ((0.97, 1.03), [0.98, 1.025], 1.025),
    ((0.97, 1.03), [0.975, 1.02], 0.975),
    ((0.97, 1.03), [0.5, 1.2], 0.5),
    ((0.97, 1.03), [0.98, 1.02], None),
    ((None, None), [3.0, 1.0], 3.0),
])
def test_the_worst_value_does_not_depend_on_the_order(limits, values, worst):
    forward = judge.worst_of(row(*limits), values)
    backward = judge.worst_of(row(*limits), list(reversed(values)))
    assert forward == backward
    if worst is not None:
        assert forward == worst


def test_no_value_is_no_figure():
    assert judge.judge(row(None, 5.0), []) == (None, "no figure")


# ---- a row over samples ----

def samples_row(low=None, high=None, count=3, **more):
    return spec.Row(name="r", figure="b.x_ua", min=low, max=high, samples=count, **more)


@pytest.mark.parametrize("values, worst, owner", [([0.1, 0.6, 0.2], 0.6, 2), ([0.2, 0.6, 0.1], 0.6, 2),
                                                   ([0.6, 0.1, 0.2], 0.6, 1), ([0.2, 0.1, 0.6], 0.6, 3)])
def test_samples_name_the_worst_sample_in_either_order(values, worst, owner):
    judged = judge.samples(samples_row(None, 0.5), values, [1, 2, 3], 3)
    assert (judged.worst, judged.worst_sample, judged.status) == (worst, owner, "miss")


def test_samples_just_inside_a_limit_hold():
    judged = judge.samples(samples_row(None, 0.5), [0.5, 0.1, 0.2], [1, 2, 3], 3)
    assert judged.status == "met" and not judged.fails


def test_samples_without_a_value_are_no_figure():
    judged = judge.samples(samples_row(None, 0.5), [], [], 3)
    assert judged.status == "no figure" and judged.fails


def test_samples_and_owners_of_unequal_length_are_refused():
    with pytest.raises(ValueError, match="2 values and 1 owners"):
        judge.samples(samples_row(None, 0.5), [0.1, 0.2], [1], 2)


def test_an_unknown_statistic_is_not_judged():
    judged = judge.samples(samples_row(None, 0.5, statistic="sigma"), [0.1, 0.2, 0.3], [1, 2, 3], 3)
    assert judged.status == "not built" and judged.fails


def test_a_stretch_miss_is_printed_but_does_not_fail():
    judged = judge.samples(samples_row(None, 0.5, stretch=True), [0.9, 0.1, 0.2], [1, 2, 3], 3)
    assert judged.status == "miss" and not judged.fails
    assert judge.status_text(judged.binding, judged.status) == "miss (stretch)"


# ---- tables ----

@pytest.mark.parametrize("limits, text", [((None, 5.0), "<= 5 uA"), ((31.0, None), ">= 31 uA"),
                                          ((0.97, 1.03), "0.97 to 1.03 uA"), ((0.0, 0.0), "= 0 uA"),
                                          ((None, None), "none")])
def test_limit_text(limits, text):
    assert judge.limit_text(spec.Row(name="r", figure="b.x_ua", min=limits[0], max=limits[1], unit="uA")) == text


def test_columns_line_up_and_end_without_spaces():
    assert judge.columns([("a", "bb"), ("ccc", "d")]) == "a    bb\nccc  d"


def test_a_samples_table_shows_the_worst_sample_and_the_verdict():
    judged = judge.samples(samples_row(None, 0.5), [0.1, 0.6, 0.2], [1, 2, 3], 3)
    text = judge.samples_table([judged])
    assert "0.6 (sample 2)" in text and "MISS" in text and "<= 0.5" in text
