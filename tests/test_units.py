"""Values with SI suffixes and the boot capacitor's 'cmim:WxL' form."""
import pytest

from gunwale import units


@pytest.mark.parametrize('text,value', [
    ('20u', 20e-6), ('36k', 36e3), ('10p', 10e-12), ('0.4u', 0.4e-6), ('1meg', 1e6),
    ('1.5e-6', 1.5e-6), ('2', 2.0), (3e-6, 3e-6), ('100f', 100e-15),
])
def test_si_reads(text, value):
    assert units.si(text, 'w') == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize('text', ['20uu', 'abc', '', '-1u', '0', '0u', 'u', '1e3x', '20 u m',
                                  None, True, [20e-6], float('nan'), float('inf')])
def test_si_garbled_raises_naming_the_argument(text):
    with pytest.raises(ValueError, match=r'^w: .*accepts'):
        units.si(text, 'w')


def test_si_bounds_just_past_each_end():
    assert units.si('1u', 'w', 1e-6, 200e-6) == pytest.approx(1e-6)
    assert units.si('200u', 'w', 1e-6, 200e-6) == pytest.approx(200e-6)
    with pytest.raises(ValueError, match='w: .*1u to 200u'):
        units.si('0.99u', 'w', 1e-6, 200e-6)
    with pytest.raises(ValueError, match='w: .*1u to 200u'):
        units.si('200.1u', 'w', 1e-6, 200e-6)


def test_mim_size():
    assert units.mim_size('cmim:26x26') == (26.0, 26.0)
    assert units.mim_size(' cmim: 12 x 10.5 ') == (12.0, 10.5)
    assert units.mim_size('cmim:1.14x75') == (1.14, 75.0)


@pytest.mark.parametrize('text', ['cmim:1.13x20', 'cmim:75.1x20', 'cmim:0x26', 'mim:26x26',
                                  'cmim:26', 'cmim:26x', '26x26', 'cmim:-26x26', '', None, 26])
def test_mim_size_rejects(text):
    with pytest.raises(ValueError, match='^boot_cap: '):
        units.mim_size(text)


def test_fmt_round_trip():
    for v in (50e-6, 0.4e-6, 36e3, 10e-12, 1.0):
        assert units.si(units.fmt(v), 'x') == pytest.approx(v, rel=1e-9)
