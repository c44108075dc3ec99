# ============================================================================
#  test_timing.py         Synthesis and timing report parsing
# ============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from timing import (TimingError, cell_figures, check_annotation, logic_cells, paths, paths_or_none, section, sections,
                    setup_problems, slacks, tool_messages, total_power_w, worst, worst_by_register,
                    worst_endpoints)

CASES = ROOT / "tests" / "cases"
KNOWN = (CASES / "timing_report.rpt").read_text()
GARBLED = (CASES / "timing_garbled.rpt").read_text()


@pytest.fixture
def known():
    return sections(KNOWN)


@pytest.fixture
def garbled():
    return sections(GARBLED)


def reversed_paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    return blocks[0] + "".join(reversed(blocks[1:]))


# ----------------------------------------------------------------------------
#  Known report
# ----------------------------------------------------------------------------

def test_cells_and_area(known):
    assert cell_figures(section(known, "cells")) == (1234, pytest.approx(5678.5))


def test_setup_and_hold_take_the_clock_groups_only(known):
    found = slacks(section(known, "slack"))
    clocks = {"ckr", "fref"}
    assert worst(found, "setup", clocks) == pytest.approx(-3.5)
    assert worst(found, "hold", clocks) == pytest.approx(0.15)
    assert worst(found, "setup", {"asynchronous"}) == pytest.approx(-9.0)
    assert worst(found, "hold", {"asynchronous"}) == pytest.approx(0.05)


def test_worst_slack_in_either_order(known):
    text = section(known, "slack")
    swapped = text.replace("ckr -3.500", "ckr -1.250").replace("fref -1.250", "fref -3.500")
    assert worst(slacks(text), "setup", {"ckr", "fref"}) == pytest.approx(-3.5)
    assert worst(slacks(swapped), "setup", {"ckr", "fref"}) == pytest.approx(-3.5)
    assert worst(slacks(swapped), "setup", {"ckr"}) == pytest.approx(-1.25)


def test_path_through_submodules(known):
    path = next(path for path in paths(section(known, "setup paths")) if path["end"] == "u_dsm/count[2]_reg")
    assert path["start"] == "u_decode/recip[1]_reg"
    assert path["group"] == "ckr"
    assert path["slack"] == pytest.approx(-1.25)
    assert path["delay"] == pytest.approx(11.0)
    assert path["depth"] == 6
    assert path["modules"] == [("u_decode", pytest.approx(1.5)), ("u_phase", pytest.approx(2.0)),
                               ("u_filter", pytest.approx(3.0)), ("u_dsm", pytest.approx(3.5))]


def test_falling_edge_launch_counts_from_its_edge(known):
    [path] = paths(section(known, "half-cycle paths"))
    assert path["launch"] == "fall"
    assert path["delay"] == pytest.approx(2.5)
    assert path["depth"] == 1
    assert path["slack"] == pytest.approx(2.25)


def test_port_to_port_path(known):
    [path] = paths(section(known, "hold paths"))
    assert (path["start"], path["end"]) == ("preset_acq[1]", "acq[1]")
    assert path["depth"] == 2
    assert path["delay"] == pytest.approx(0.4)


def test_worst_distinct_endpoints_in_either_order(known):
    text = section(known, "setup paths")
    for report in (text, reversed_paths(text)):
        chosen = worst_endpoints(paths(report), 5, {"ckr", "fref"})
        assert [(path["end"], path["slack"]) for path in chosen] == [
            ("trk_count[1]_reg", pytest.approx(-3.5)), ("u_dsm/count[2]_reg", pytest.approx(-1.25))]
        assert chosen[0]["depth"] == 2
        assert chosen[0]["delay"] == pytest.approx(13.25)


def test_worst_path_into_each_register(known):
    text = section(known, "setup paths")
    for report in (text, reversed_paths(text)):
        chosen = worst_by_register(paths(report), {"ckr"})
        assert [(path["end"], path["slack"]) for path in chosen] == [
            ("trk_count[1]_reg", pytest.approx(-3.5)), ("u_dsm/count[2]_reg", pytest.approx(-1.25))]


def test_power_and_annotation(known):
    assert total_power_w(section(known, "power")) == pytest.approx(6.00001e-3, rel=1e-6)
    assert check_annotation(section(known, "activity")) == 2000
    setup_problems(section(known, "setup checks"))


# ----------------------------------------------------------------------------
#  Missing and garbled input
# ----------------------------------------------------------------------------

def test_report_cut_short_fails():
    with pytest.raises(TimingError):
        sections(KNOWN.split("==== power")[0])
    with pytest.raises(TimingError):
        sections("")


def test_missing_section_fails(known):
    del known["power"]
    with pytest.raises(TimingError):
        section(known, "power")


def test_no_slack_for_a_group_fails(known):
    with pytest.raises(TimingError):
        worst(slacks(section(known, "slack")), "setup", {"ckv32"})


@pytest.mark.parametrize("name, parse", [
    ("cells", cell_figures),
    ("slack", slacks),
    ("half-cycle paths", paths),
    ("setup checks", setup_problems),
    ("activity", check_annotation),
    ("power", total_power_w),
])
def test_garbled_section_fails(garbled, name, parse):
    with pytest.raises(TimingError):
        parse(section(garbled, name))


def test_tool_warning_fails():
    tool_messages(KNOWN)
    with pytest.raises(TimingError):
        tool_messages(KNOWN + "Warning 349: knipl_logic.sdc line 45, port 'q[*]' not found.\n")


def test_power_parts_must_add_up(known):
    text = section(known, "power").replace("6.000010e-03 100.0%", "3.000010e-03 100.0%")
    with pytest.raises(TimingError):
        total_power_w(text)


# ----------------------------------------------------------------------------
#  Half-cycle and crossing paths
# ----------------------------------------------------------------------------

CROSSING = (CASES / "timing_crossing.rpt").read_text()


def test_no_half_cycle_path_is_read_as_none():
    assert paths_or_none(section(sections(CROSSING), "half-cycle paths")) == []


def test_crossing_logic_counts_no_buffer_or_inverter():
    text = section(sections(CROSSING), "crossing paths")
    for report in (text, reversed_paths(text)):
        found = paths_or_none(report)
        assert [(path["start"], path["logic"]) for path in found] == [
            ("u_regs.fcw_register[3]_reg", 1), ("locked_reg", 0)] or \
            [(path["start"], path["logic"]) for path in found] == [
            ("locked_reg", 0), ("u_regs.fcw_register[3]_reg", 1)]
        assert logic_cells(found) == 1
        assert min(path["slack"] for path in found) == pytest.approx(2.55)


def test_unreadable_path_section_fails():
    with pytest.raises(TimingError):
        paths_or_none("No paths found.\nsomething else\n")
    with pytest.raises(TimingError):
        paths_or_none("")
