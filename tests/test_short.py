import pytest

from lipari_meas import short
from lipari_meas.codes import MeasurementError


def probe_log(steps):
    return "".join(f"lipari_probe {interval} {running}\n" for interval, running in steps)


def test_last_caught_known_answer():
    log = probe_log([(100.2, 0), (80.1, 0), (60.3, 0), (40.0, 1)])
    assert short.last_caught("noise\n" + log) == pytest.approx(60.3)
    assert short.last_caught(probe_log([(100.2, 0), (80.1, 1)])) == pytest.approx(100.2)


@pytest.mark.parametrize("steps", [
    [],
    [(100, 0), (80, 0), (60, 0)],
    [(100, 1)],
    [(100, 0), (80, 1), (60, 0)],
    [(100, 0), (120, 0), (60, 1)],
])
def test_last_caught_needs_a_caught_then_a_missed_stop(steps):
    with pytest.raises(MeasurementError):
        short.last_caught(probe_log(steps))


@pytest.mark.parametrize("line", ["lipari_probe 40.0 2", "lipari_probe 40.0", "lipari_probe x 1"])
def test_garbled_probe_line_fails(line):
    with pytest.raises(MeasurementError):
        short.last_caught("lipari_probe 100 0\n" + line + "\n")
