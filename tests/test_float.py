import pytest

from lipari_meas import floating, post
from lipari_meas.codes import MeasurementError, after_step, parse_log

SLOT_PS = 380000.0


def float_log(conversions):
    """conversions: (kind, interval_ps, code or None, flagged). One slot each, the photon
    200 ns into it and the code 100 ns after the stop."""
    lines = []
    for index, (kind, interval, code, flagged) in enumerate(conversions):
        photon = index * SLOT_PS + 200010.0
        stop = photon + interval
        lines.append(f"lipari_conv {kind} {photon} {stop} {interval}")
        if code is not None:
            lines.append(f"lipari_code {stop + 100000.0:.0f} {code // 32} {code % 32} {int(flagged)} 0 0")
    return "\n".join(lines) + "\n"


# references on the line code = -0.857 + interval / 26.02 ps (ff_hot-like)
REFS = [("ref", 2000.0, 76, False), ("ref", 9000.0, 345, False)]


def test_after_step_uses_the_fine_part():
    assert after_step(193) and after_step(194) and after_step(225)
    assert not after_step(192) and not after_step(191) and not after_step(224)
    assert not after_step(0) and after_step(1)


def test_clean_edge_has_no_wrong_code():
    steps = [("step", 5030.0, 192, False), ("step", 5040.0, 193, False), ("step", 5050.0, 193, False)]
    figures = post.float_figures(parse_log(float_log(steps + REFS)))
    assert figures["float_wrong"] == 0
    assert figures["float_flagged"] == 0
    assert figures["float_far_lsb"] < 1.0
    assert figures["float_lsb_ps"] == pytest.approx(7000.0 / 269.0)


def test_a_period_high_is_wrong_and_far():
    steps = [("step", 5030.0, 192, False), ("step", 5040.0, 225, False), ("step", 5050.0, 193, False)]
    figures = post.float_figures(parse_log(float_log(steps + REFS)))
    assert figures["float_wrong"] == 1
    assert figures["float_far_lsb"] == pytest.approx(225 - (76 + 269 * 3040 / 7000), abs=1e-6)


@pytest.mark.parametrize("order", [(225, 161), (161, 225)])
def test_far_is_the_worst_in_either_order(order):
    steps = [("step", 5030.0, 192, False), ("step", 5040.0, order[0], False),
             ("step", 5045.0, order[1], False), ("step", 5050.0, 193, False)]
    figures = post.float_figures(parse_log(float_log(steps + REFS)))
    assert figures["float_wrong"] == 2
    line = 76 + 269 * 3040 / 7000
    assert figures["float_far_lsb"] == pytest.approx(225 - line, abs=0.2)


def test_a_flagged_code_is_counted_apart():
    steps = [("step", 5030.0, 192, False), ("step", 5040.0, 1023 * 32 + 31, True),
             ("step", 5050.0, 193, False)]
    figures = post.float_figures(parse_log(float_log(steps + REFS)))
    assert figures["float_flagged"] == 1
    assert figures["float_wrong"] == 0


@pytest.mark.parametrize("conversions", [
    # every stop on one side of the step
    [("step", 5030.0, 192, False), ("step", 5035.0, 191, False)] + REFS,
    # one reference only
    [("step", 5030.0, 192, False), ("step", 5050.0, 193, False), REFS[0]],
    # a stop without a code
    [("step", 5030.0, 192, False), ("step", 5040.0, None, False), ("step", 5050.0, 193, False)] + REFS,
    # no stepped stop
    REFS,
])
def test_a_record_that_cannot_be_judged_fails(conversions):
    with pytest.raises(MeasurementError):
        post.float_figures(parse_log(float_log(conversions)))


def test_locate_inside_and_outside_the_probe():
    inside = [(5040.0, 193), (5020.0, 192), (5030.0, 192), (5050.0, 194)]
    assert floating.locate(inside, 26.0) == (pytest.approx(5035.0), True)
    # every code past the step: it lies earlier by the fine part and half an LSB
    point, held = floating.locate([(5050.0, 196), (5040.0, 195)], 26.0)
    assert not held and point == pytest.approx(5040.0 - 2.5 * 26.0)
    # every code under it: later, by the codes still to go
    point, held = floating.locate([(5000.0, 189), (5010.0, 190)], 26.0)
    assert not held and point == pytest.approx(5010.0 + 2.5 * 26.0)
    with pytest.raises(MeasurementError):
        floating.locate([(5000.0, 189)], 26.0)


def test_reference_lsb_known_answer_and_failures():
    assert floating.reference_lsb(parse_log(float_log(REFS))) == pytest.approx(7000.0 / 269.0)
    with pytest.raises(MeasurementError):
        floating.reference_lsb(parse_log(float_log([REFS[0]])))
    with pytest.raises(MeasurementError):
        floating.reference_lsb(parse_log(float_log([REFS[0], ("ref", 9000.0, 345, True)])))


def test_garbled_code_line_fails():
    with pytest.raises(MeasurementError):
        parse_log(float_log(REFS) + "lipari_code 1 2 3\n")


class FakeRunner(floating.Runner):
    """A channel whose code is floor((interval - offset) / lsb) + 1, its deck's first stop at
    base + shift."""

    def __init__(self, base_ps, offset_ps, lsb_ps):
        self.base, self.offset, self.lsb, self.shifts = base_ps, offset_ps, lsb_ps, []
        self.centers = []

    def code(self, interval):
        return int((interval - self.offset) // self.lsb) + 1

    def probe(self, index, shift_ps):
        self.shifts.append(shift_ps)
        steps = [self.base + shift_ps + k * floating.PROBE_STEP_PS for k in range(floating.PROBE_STOPS)]
        conversions = [("step", x, self.code(x), False) for x in steps]
        conversions += [("ref", x, self.code(x), False) for x in (2000.0, 9000.0)]
        return parse_log(float_log(conversions))

    def fine(self, center_ps):
        self.centers.append(center_ps)
        steps = [self.base + start + k * floating.FINE_STEP_PS
                 for start in self.starts(center_ps) for k in range(floating.FINE_STOPS)]
        conversions = [("step", x, self.code(x), False) for x in steps]
        conversions += [("ref", x, self.code(x), False) for x in (2000.0, 3500.0, 7000.0, 9000.0)]
        return parse_log(float_log(conversions))


@pytest.mark.parametrize("base", [4140.0, 4200.0, 4260.0, 4300.0])
def test_search_finds_the_step_from_either_side(base):
    # the step to 97 = 3 * 32 + 1 lies at offset + 96 lsb = 4212.8 ps
    runner = FakeRunner(base, 4212.8 - 96 * 46.4, 46.4)
    shift = runner.search()
    assert base + shift == pytest.approx(4212.8, abs=0.5 * floating.PROBE_STEP_PS)


def test_fine_point_known_answer_and_failures():
    # stops 1 ps apart from shift -9.5 ps, the first measured at 4200.5 ps, the step to 97
    # between 4212.5 and 4213.5 ps, so at shift 3.0 ps
    steps = [("step", 4200.5 + k, 96 if k < 13 else 97, False) for k in range(20)]
    refs = [("ref", 2000.0, 44, False), ("ref", 9000.0, 195, False)]
    point, held = floating.fine_point(parse_log(float_log(steps + refs)), -9.5)
    assert held and point == pytest.approx(3.0)
    point, held = floating.fine_point(parse_log(float_log(steps[:10] + refs)), -9.5)
    assert not held and point > 0.0
    with pytest.raises(MeasurementError):
        floating.fine_point(parse_log(float_log(steps + refs[:1])), -9.5)
    with pytest.raises(MeasurementError):
        floating.fine_point(parse_log(float_log(steps + [refs[0], ("ref", 9000.0, 195, True)])), -9.5)


@pytest.mark.parametrize("offset_ps, runs, probed", [
    # the step 2 ps above the guess: one pair of runs
    (2.0, [0.0], False),
    # 8 ps below it: held, off the middle, so once more about it
    (-8.0, [0.0, -8.0], False),
    # 30 ps above it: not held, so the probe looks for it first
    (30.0, [0.0, 30.0], True),
])
def test_centered_runs_hold_the_step_near_their_middle(offset_ps, runs, probed):
    base = 4210.0
    runner = FakeRunner(base, base + offset_ps - 96 * 46.4, 46.4)
    record, center = runner.centered()
    assert runner.centers == pytest.approx(runs, abs=0.5 * floating.PROBE_STEP_PS)
    assert bool(runner.shifts) == probed
    assert abs(center - offset_ps) <= floating.CENTER_TOLERANCE_PS
    assert post.float_figures(record)["float_wrong"] == 0
