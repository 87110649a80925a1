import pytest

from studies.logic_power import RecordError, read_power, record


def test_the_printed_power_is_read_in_milliwatts():
    text = "slack_slow_ns = 0.0542\nlogic_power_mw = 0.21100\nlogic_power_internal_mw = 0.10000\n"
    assert read_power(text) == pytest.approx(0.211)
    assert record(text, "flow bench at revision x")["logic_power_mw"] == pytest.approx(0.211)


@pytest.mark.parametrize("text", ["", "logic_power_mw = \n", "logic_power_mw = fast\n",
                                  "logic_power_mw = 0.2\nlogic_power_mw = 0.3\n", "logic_power_mw = -0.2\n",
                                  "logic_power_mw = nan\n"])
def test_a_missing_doubled_or_garbled_power_fails(text):
    with pytest.raises(RecordError):
        read_power(text)
