import pytest

from lipari_meas import edge, post
from lipari_meas.codes import MeasurementError, parse_log


def test_nearest_boundary():
    assert edge.nearest_boundary(95) == 97
    assert edge.nearest_boundary(96.5) == 97
    assert edge.nearest_boundary(112) == 97
    assert edge.nearest_boundary(114) == 129
    assert edge.nearest_boundary(3) == 1


def ideal_code(shift_ps, widths=(26.0, 40.0), start=96, phase_ps=5.0):
    """A staircase whose codes alternate between two widths, as odd and even codes may. The
    code at shift 0 is start, entered phase_ps before it."""
    position = phase_ps + shift_ps
    code = start
    k = 0
    while position >= widths[(start + k) % 2]:
        position -= widths[(start + k) % 2]
        code += 1
        k += 1
    while position < 0:
        k -= 1
        position += widths[(start + k) % 2]
        code -= 1
    return code


def step_to(boundary, **options):
    """The shift at which ideal_code first reaches boundary, to 0.01 ps."""
    shift = -700.0
    while ideal_code(shift, **options) < boundary:
        shift += 0.01
    return shift


def run_search(code, **options):
    rounds = []

    def codes_at(shifts, whole):
        rounds.append((list(shifts), whole))
        return [code(shift) for shift in shifts]

    shift, bracket = edge.search(codes_at, **options)
    return shift, bracket, rounds


@pytest.mark.parametrize("phase", [0.5, 8.0, 16.0, 24.0, 30.0, 38.0])
@pytest.mark.parametrize("start", [96, 97])
def test_search_lands_within_2_ps(start, phase):
    code = lambda s: ideal_code(s, start=start, phase_ps=phase)
    shift, bracket, rounds = run_search(code)
    assert bracket <= 2.0
    assert abs(shift - step_to(97, start=start, phase_ps=phase)) <= 2.0 + 0.01
    # the judged run is a whole one, and no round runs more than two channels
    assert any(shift in shifts and whole for shifts, whole in rounds)
    assert all(len(shifts) <= 2 for shifts, _ in rounds)
    assert sum(len(shifts) for shifts, _ in rounds) <= edge.MAX_RUNS


def test_step_near_the_first_stop_takes_three_rounds():
    for phase in (-8.0, -4.0, 0.0, 4.0, 8.0):
        code = lambda s: 96 + (s + phase >= 0)
        shift, _, rounds = run_search(code)
        assert abs(shift + phase) <= 2.0
        assert [whole for _, whole in rounds] == [False, False, True]


@pytest.mark.parametrize("start", [90, 104, 111])
def test_search_walks_to_a_far_step(start):
    code = lambda s: ideal_code(s, start=start)
    shift, _, _ = run_search(code)
    assert abs(shift - step_to(97, start=start)) <= 2.0 + 0.01


def test_search_rejects_falling_codes():
    with pytest.raises(MeasurementError):
        run_search(lambda s: 97 if -30 < s < 0 else 96)


def test_short_deck_cuts_run_and_loop():
    text = "title\ntran 20p 1030n 0 1n uic\nwhile k <= 5\nend\n"
    short = edge.short_deck(text)
    assert "tran 20p 320n 0 1n uic" in short and "while k <= 1" in short
    with pytest.raises(MeasurementError):
        edge.short_deck("title\n.end\n")


def edge_log(codes, flag=0):
    lines = []
    t = 200000.0
    for k, (interval, code) in enumerate(codes):
        kind = "edge" if k == 0 else "line"
        lines.append(f"lipari_conv {kind} {t:.0f} {t + interval:.0f}")
        lines.append(f"lipari_code {t + 110000:.0f} {code // 32} {code % 32} 0 {flag if k == 2 else 0} 0")
        t += 170700
    return "\n".join(lines) + "\n"


def test_edge_figures_on_and_off_the_line():
    good = [(3000, 65), (2000, 39), (9000, 221), (4500, 104), (7000, 169)]
    figures = post.edge_figures(parse_log(edge_log(good)))
    assert figures["edge_fit_err_lsb"] < 1.0
    assert figures["edge_lsb_ps"] == pytest.approx(38.5, rel=0.02)
    # a count one period off after the edge shows 32 codes away from the line
    bad = [(3000, 65), (2000, 39 + 32), (9000, 221), (4500, 104 + 32), (7000, 169)]
    assert post.edge_figures(parse_log(edge_log(bad)))["edge_fit_err_lsb"] > 10


def test_edge_flagged_code_fails():
    with pytest.raises(MeasurementError):
        post.edge_figures(parse_log(edge_log([(3000, 65), (2000, 39), (9000, 221)], flag=1)))


def test_first_code_needs_the_edge_conversion():
    with pytest.raises(MeasurementError):
        edge.first_code("lipari_conv line 1 2\nlipari_code 3 0 5 0 0 0\n")
    assert edge.first_code("lipari_conv edge 1 2\nlipari_code 3 2 1 0 0 0\n") == 65


def short_log(shorts, lsb=40.0, offset=20):
    """References at 5 and 2 ns around short conversions given as (interval, code or None,
    flag) or (interval, code or None, flag, kind)."""
    events = ([("ref", 5000, None, 0)] + [(s[3] if len(s) > 3 else "short", *s[:3]) for s in shorts]
              + [("ref", 2000, None, 0)])
    lines = []
    t = 200000.0
    for kind, interval, code, flag in events:
        lines.append(f"lipari_conv {kind} {t:.0f} {t + interval:.0f}")
        if code is None and kind == "ref":
            code = offset + round(interval / lsb)
        if code is not None:
            lines.append(f"lipari_code {t + 150000:.0f} {code // 32} {code % 32} {flag} 0 0")
        t += 240000
    return "\n".join(lines) + "\n"


def on(interval_ps):
    return 20 + round(interval_ps / 40.0)


OVERFLOW = 31 * 32 + 31


def test_short_figures_known_answer():
    record = parse_log(short_log([(900, on(900), 0), (700, on(700), 0), (500, None, 0), (300, OVERFLOW, 1)]))
    figures = post.short_figures(record)
    assert figures["short_min_ns"] == pytest.approx(0.7)
    assert figures["short_wrong"] == 0
    assert figures["short_rises"] == 0
    # codes 42, 38 against the line 42.5, 37.5
    assert figures["short_far_lsb"] == pytest.approx(0.5)


def test_short_wrong_unflagged_code_counts():
    record = parse_log(short_log([(900, on(900), 0), (700, on(700) + 9, 0), (500, on(500), 0)]))
    figures = post.short_figures(record)
    assert figures["short_wrong"] == 1
    assert figures["short_far_lsb"] == pytest.approx(9.5)
    # 0.5 ns converts, but 0.7 ns above it does not, so 0.9 ns is the shortest
    assert figures["short_min_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("codes, rises", [
    # a code above that of a longer interval, within 2 LSB of the line or not
    ([42, 43, 37], 1),
    ([42, 38, 39], 1),
    ([42, 44, 46], 2),
    # equal codes and falling codes do not count
    ([42, 42, 37], 0),
    ([42, 38, 37], 0),
])
def test_short_rises_in_either_order(codes, rises):
    shorts = [(interval, code, 0) for interval, code in zip((900, 700, 500), codes)]
    assert post.short_figures(parse_log(short_log(shorts)))["short_rises"] == rises


def test_short_rises_ignore_flagged_codes():
    shorts = [(900, on(900), 0), (700, OVERFLOW, 1), (500, on(500), 0)]
    assert post.short_figures(parse_log(short_log(shorts)))["short_rises"] == 0


def test_short_race_steps_must_straddle():
    # codes 20 and 21 against the line 20.6 and 20.55
    straddle = [(24, 20, 0, "race"), (22, 21, 0, "race"), (20, OVERFLOW, 1, "race")]
    figures = post.short_figures(parse_log(short_log(straddle)))
    assert figures["short_rises"] == 1 and figures["short_far_lsb"] == pytest.approx(0.6)
    for steps in (straddle[:2], [(20, OVERFLOW, 1, "race"), (18, None, 0, "race")]):
        with pytest.raises(MeasurementError):
            post.short_figures(parse_log(short_log(steps + [(500, on(500), 0)])))


def test_short_hang_fails():
    text = short_log([(900, 43, 0)])
    cut = "\n".join(text.splitlines()[:-1]) + "\n"
    with pytest.raises(MeasurementError):
        post.short_figures(parse_log(cut))
