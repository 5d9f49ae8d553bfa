"""The bench generators' shared parts: the pattern, PWL text and the hub around the macro."""
import benchgen
import pytest


def test_pwl_ramps_only_where_the_level_changes():
    text = benchgen.pwl([(0.0, 0), (10.0, 1), (20.0, 1), (30.0, 0)])
    assert text == "0 0 10.000n 0 10.100n {vdd} 30.000n {vdd} 30.100n 0"
    assert benchgen.pwl([(0.0, 1), (5.0, 0)]) == "0 {vdd} 5.000n {vdd} 5.100n 0"


def test_pwl_takes_changes_in_time_order():
    assert benchgen.pwl([(0.0, 0), (9.0, 0), (5.0, 1)]) == "0 0 5.000n 0 5.100n {vdd} 9.000n {vdd} 9.100n 0"


def test_pwl_refuses_a_garbled_level():
    with pytest.raises(ValueError):
        benchgen.pwl([(0.0, 0), (5.0, 2)])


def test_checkerboard_and_its_inverse():
    assert benchgen.pattern(0)[:4] == [0, 1, 0, 1]
    assert benchgen.pattern(3, inverse=True) == [1 - bit for bit in benchgen.pattern(3)]


def test_every_source_reaches_its_pin_through_a_kit_buffer():
    lines = benchgen.hub_and_macro("title", "gen.py", ["* note"], [(0.0, 0), (20.0, 1)],
                                   [("en_src", "en_buf", "en", [(0.0, 0), (1.0, 1)], ["* launched late"])])
    assert lines[0] == "title"
    assert "* note" in lines and "* launched late" in lines
    assert "ven_src en_src 0 pwl(0 0 1.000n 0 1.100n {vdd})" in lines
    assert "xen_buf en_src 0 0 vhub vhub en sky130_fd_sc_hd__buf_2" in lines
    assert sum(line.startswith("cq") and line.endswith(" 10f") for line in lines) == benchgen.BITS
    macro = [line for line in lines if line.startswith("xm ")]
    assert macro and macro[0].split()[-1] == "agoram"


def test_read_checks_count_each_bit_against_its_own_threshold():
    lines = benchgen.read_checks("total", "r3_", [1, 0], 35.0, 0.2, 0.8)
    assert lines == [
        "meas tran r3_0 find v(q0) at=35.0n",
        "let total = total + (r3_0 gt 0.8 * rail)",
        "meas tran r3_1 find v(q1) at=35.0n",
        "let total = total + (r3_1 lt 0.2 * rail)",
    ]


def control_of(lines):
    text = next(line for line in lines if line.startswith("vpreset "))
    values = text[text.index("pwl(") + 4:-1].split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(values[::2], values[1::2])]


def test_preset_is_off_outside_its_windows_and_full_inside():
    lines = benchgen.sleep_preset([(100.0, 200.0), (400.0, 450.0)])
    points = control_of(lines)
    assert points[0] == (0.0, 0.0)
    assert (100.0, 0.0) in points and (100.0 + benchgen.RAMP, 1.0) in points and (200.0, 1.0) in points
    assert (200.0 + benchgen.RAMP, 0.0) in points and (400.0, 0.0) in points and points[-1] == (450.0 + benchgen.RAMP, 0.0)
    assert [time for time, _ in points] == sorted(time for time, _ in points)


def test_preset_pulls_each_net_towards_its_own_sample():
    lines = benchgen.sleep_preset([(100.0, 200.0)])
    for net in ("vssa", "vddp"):
        pull = next(line for line in lines if line.startswith(f"bpreset_{net} "))
        assert pull.split()[1:3] == ["0", f"xm.{net}"]
        assert f"(v({net}_solved)-v(xm.{net}))" in pull
        sample = next(line for line in lines if line.startswith(f"bsample_{net} "))
        assert f"(v(xm.{net})-v({net}_solved))" in sample and sample.split()[2] == f"{net}_solved"


@pytest.mark.parametrize("windows", [[(200.0, 100.0)], [(100.0, 300.0), (305.0, 400.0)], [(0.5, 100.0)]])
def test_preset_refuses_garbled_windows(windows):
    with pytest.raises(ValueError):
        benchgen.sleep_preset(windows)
