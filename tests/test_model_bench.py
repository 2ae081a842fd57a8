import math

import pytest

from chott.model_bench import ModelBenchError, agreement

TRANSISTORS = {0: 80.0, 1: 80.4, 2: 79.6, 3: 80.1}


@pytest.mark.parametrize("model, sensor, pct", [
    # sensor 1 reads 1.25% low, sensor 2 0.75% high
    ({0: 80.1, 1: 79.395, 2: 80.197, 3: 80.1}, 1, 1.25),
    # the same errors on sensors 2 and 1: the other order
    ({0: 80.1, 1: 81.003, 2: 78.605, 3: 80.1}, 2, 1.25),
    # a high error beating a low one
    ({0: 81.2, 1: 79.998, 2: 79.6, 3: 80.1}, 0, 1.5),
])
def test_agreement_worst_sensor(model, sensor, pct):
    figures = agreement(model, TRANSISTORS)
    assert figures["agree_worst_sensor"] == sensor
    assert figures["agree_pct"] == pytest.approx(pct, abs=1e-3)
    for index in range(4):
        expected = 100 * abs(model[index] / TRANSISTORS[index] - 1)
        assert figures[f"agree{index}_pct"] == pytest.approx(expected, rel=1e-9)


def test_agreement_factor_of_two_seen():
    figures = agreement({0: 40.0, 1: 80.4, 2: 79.6, 3: 80.1}, TRANSISTORS)
    assert figures["agree_pct"] == pytest.approx(50.0)
    assert figures["agree_worst_sensor"] == 0


@pytest.mark.parametrize("model, transistors", [
    ({0: 80.0, 1: 80.4, 2: 79.6}, TRANSISTORS),                        # a sensor missing
    ({0: 80.0, 1: 80.4, 2: 79.6, 3: math.nan}, TRANSISTORS),           # a failed tone
    ({0: 80.0, 1: "80.4", 2: 79.6, 3: 80.1}, TRANSISTORS),             # garbled
    (TRANSISTORS, {0: 80.0, 1: 0.0, 2: 79.6, 3: 80.1}),                # nothing to divide by
    (TRANSISTORS, [80.0, 80.4, 79.6, 80.1]),                           # not keyed by sensor
])
def test_agreement_rejects(model, transistors):
    with pytest.raises(ModelBenchError):
        agreement(model, transistors)
