import pytest

from liclayout.layout import contacts


def test_span_just_short_of_one_cut_fails():
    with pytest.raises(ValueError, match="licon does not fit"):
        contacts.fit(0.0, 0.165, "licon")


def test_one_cut_centred():
    assert contacts.fit(0.0, 0.30, "licon") == [0.065]


def test_second_cut_needs_a_whole_pitch():
    assert len(contacts.fit(0.0, 0.505, "licon")) == 1
    assert contacts.fit(0.0, 0.51, "licon") == [0.0, 0.34]


def test_mcon_spacing():
    cuts = contacts.fit(0.0, 1.0, "mcon")
    assert [round(b - a, 4) for a, b in zip(cuts, cuts[1:])] == [0.36, 0.36]
