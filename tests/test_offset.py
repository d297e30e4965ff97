import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from girth import offset
from girth.measure import MeasureError, crossings
from girth.offset import (BAND_6G, CHAIN_CELLS, ICP_CODE, TOUT, TREF, Cycle, Device, alter_lines,
                          capacitor_nodes, chain_deck, cycle_figures, dead_zone, devices, edge_times,
                          end_slope_ratio, expected_spread, find_balance, held_case,
                          held_requests, mismatch_check,
                          relative_difference, rising_pulses, seed_guess, spice_number,
                          spur_dbc, threshold_offsets, transfer_errors, worst)

CASES = Path(__file__).parent / "cases"
VDD = 0.7
RAMP = 1e-12


# NETLIST READER

@pytest.mark.parametrize("text, value", [("80n", 80e-9), ("12", 12.0), ("1.5u", 1.5e-6),
                                         ("2meg", 2e6), ("0.15fF", 0.15e-15), ("3e-9", 3e-9),
                                         ("20N", 20e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{fins}", "", "n80", "1.2.3", "12*2"])
def test_spice_number_rejects(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_devices_flattened_names_and_sizes():
    text = (CASES / "offset_cells.spice").read_text()
    found = devices(text, [("xpump", "mirror")])
    assert [device.path for device in found] == [
        "n.xpump.n1", "n.xpump.n2", "n.xpump.xbuffer.np", "n.xpump.xbuffer.nn"]
    assert found[0] == Device("n.xpump.n1", 12.0, 80e-9)
    assert found[2] == Device("n.xpump.xbuffer.np", 2.0, 20e-9)


def test_devices_under_two_instances():
    text = (CASES / "offset_cells.spice").read_text()
    found = devices(text, [("xa", "inverter"), ("xb", "inverter")])
    assert [device.path for device in found] == ["n.xa.np", "n.xa.nn", "n.xb.np", "n.xb.nn"]


@pytest.mark.parametrize("name, cell", [("offset_cells_no_fins.spice", "mirror"),
                                        ("offset_cells_open.spice", "mirror"),
                                        ("offset_cells_garbled.spice", "mirror"),
                                        ("offset_cells.spice", "nokit_mirror")])
def test_devices_rejects(name, cell):
    with pytest.raises(MeasureError):
        devices((CASES / name).read_text(), [("xpump", cell)])


def test_devices_rejects_a_cell_without_finfets():
    with pytest.raises(MeasureError):
        devices(".subckt empty A B\nR1 A B 1k\n.ends\n", [("x1", "empty")])


@pytest.mark.parametrize("nfin, length, sigma", [(1, 20e-9, 30e-3), (4, 20e-9, 15e-3),
                                                 (12, 80e-9, 30e-3 / math.sqrt(48)),
                                                 (2, 40e-9, 15e-3)])
def test_device_sigma(nfin, length, sigma):
    assert Device("n.x.n1", nfin, length).sigma == pytest.approx(sigma, rel=1e-12)


def test_capacitor_nodes_map_ports():
    text = (CASES / "offset_cells.spice").read_text()
    nodes = capacitor_nodes(text, "mirror", "xpump", ["bias", "vctrl", "vdd", "0"])
    assert nodes == ["vctrl", "xpump.buf"]


def test_capacitor_nodes_read_a_continued_header():
    text = ".subckt hold A\n+ B VSS\nC1 A X 1p\nC2 B VSS 1p\n.ends\n"
    assert capacitor_nodes(text, "hold", "xh", ["top", "bottom", "0"]) == ["top", "xh.x", "bottom"]


def test_capacitor_nodes_reject_a_port_count():
    text = (CASES / "offset_cells.spice").read_text()
    with pytest.raises(MeasureError):
        capacitor_nodes(text, "mirror", "xpump", ["bias", "vctrl", "0"])


# THRESHOLD OFFSETS

def many(count, nfin=4, length=20e-9):
    return [Device(f"n.x.n{index}", nfin, length) for index in range(count)]


def test_nominal_seed_has_no_offset():
    assert set(threshold_offsets(many(20), 0).values()) == {0.0}


def test_offsets_repeat_and_differ_between_seeds():
    first = threshold_offsets(many(50), 3)
    assert threshold_offsets(many(50), 3) == first
    other = threshold_offsets(many(50), 4)
    assert all(first[path] != other[path] for path in first)


def test_offsets_have_the_stated_sigma():
    values = np.array(list(threshold_offsets(many(4000), 1).values()))
    assert abs(np.mean(values)) < 0.1 * 15e-3
    assert np.std(values) == pytest.approx(15e-3, rel=0.05)
    values = np.array(list(threshold_offsets(many(4000, nfin=48, length=80e-9), 1).values()))
    assert np.std(values) == pytest.approx(30e-3 / math.sqrt(192), rel=0.05)


def test_offsets_keep_their_device_when_one_is_added():
    base = threshold_offsets(many(10), 7)
    grown = threshold_offsets([Device("n.x.new", 2, 20e-9)] + many(10), 7)
    assert all(grown[path] == value for path, value in base.items())


def test_alter_lines():
    assert alter_lines({"n.xpump.n9": 1.5e-3, "n.xpfd.n1": -2e-3}).splitlines() == [
        "alter @n.xpump.n9[delvtrand]=1.500000e-03", "alter @n.xpfd.n1[delvtrand]=-2.000000e-03"]


# DECKS

def pwl_crossings(points, edge):
    values = [float(word) if not word.startswith("{") else float(word[1]) * VDD
              for word in points.split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    return crossings(time, level, VDD / 2, edge)


def test_rising_pulses_cross_at_mid_level():
    points = rising_pulses([1e-9, 2e-9], 0.3e-9)
    np.testing.assert_allclose(pwl_crossings(points, "rise"), [1e-9, 2e-9], atol=1e-18)
    np.testing.assert_allclose(pwl_crossings(points, "fall"), [1.3e-9, 2.3e-9], atol=1e-18)


def test_rising_pulses_reject_overlap():
    with pytest.raises(MeasureError):
        rising_pulses([1e-9, 1.1e-9], 0.2e-9)


def test_rising_pulses_take_a_width_for_each_pulse_and_invert():
    points = rising_pulses([2e-9, 1e-9], [0.4e-9, 0.3e-9], inverted=True)
    np.testing.assert_allclose(pwl_crossings(points, "fall"), [1e-9, 2e-9], atol=1e-18)
    np.testing.assert_allclose(pwl_crossings(points, "rise"), [1.3e-9, 2.4e-9], atol=1e-18)
    assert points.split()[1] == "{1*vdd}"
    with pytest.raises(ValueError):
        rising_pulses([1e-9, 2e-9], [0.3e-9, 0.3e-9, 0.3e-9])


def test_chain_deck_drives_every_port_and_offset(tmp_path):
    text = """.subckt pulse_gen REF EN INJ VBNR VBPR BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS
N1 PULSE REF VSS VSS nmos_rvt l=20n nfin=2
.ends
.subckt loop_filter CPOUT VCTRL TRACK PRESET VPRE VSS
R1 VCTRL ZERO 11k
C1 ZERO VSS 70p
C2 VCTRL VSS 5p
.ends
"""
    corner = SimpleNamespace(header=tmp_path / "header.sp", netlist=tmp_path / "cells.spice")
    offsets = {"n.xpulse.n1": 2e-3}
    deck = chain_deck(corner, text, 0.45, [10e-12, 20e-12], offsets, tap_fins=3)
    assert "xpulse ref en inj vbnr vbpr band0 band1 band2 band3 band4 pulse pref vdd 0 pulse_gen" \
        in deck
    assert "alter @n.xpulse.n1[delvtrand]=2.000000e-03" in deck
    initial = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert sorted(initial.split()[1:]) == ["v(vctrl)=0.4500", "v(xfilter.zero)=0.4500"]
    for bit in range(5):
        assert f"eband{bit} band{bit}_drive 0 vdd 0 {(BAND_6G >> bit) & 1}" in deck
    for bit in range(3):
        assert f"eicp{bit} icp{bit}_drive 0 vdd 0 {(ICP_CODE >> bit) & 1}" in deck
    assert "efast fast_drive 0 vdd 0 0" in deck
    assert "Nn y a vss vss nmos_rvt l=20n nfin=3" in deck
    assert ".options method=trap chgtol=1e-17" in deck
    lines = deck.splitlines()
    saved = lines.index("save all @n.xpump.n8[ideff] @n.xpump.n10[ideff] "
                        "@n.xfilter.npreset_vctrl[iseff] @n.xfilter.npreset_c1[iseff]")
    assert saved < lines.index(next(line for line in lines if line.startswith("tran ")))
    assert next(line for line in lines if line.startswith("wrdata ")).split()[2:] == \
        offset.CHAIN_PROBES
    node = next(line for line in deck.splitlines() if line.startswith("vnode "))
    rises = pwl_crossings(node[node.index("(") + 1:-1], "rise")
    targets = offset.FIRST_EDGE + np.array([0, 1, 2]) * TREF + np.array([10e-12 + TOUT / 2, 10e-12,
                                                                         20e-12])
    np.testing.assert_allclose(rises.reshape(3, -1)[:, 2], targets, atol=1e-15)


FILTER = """.subckt loop_filter CPOUT VCTRL TRACK PRESET VPRE VSS
R1 VCTRL ZERO 11k
C1 ZERO VSS 70p
C2 VCTRL VSS 5p
.ends
"""


def test_chain_deck_from_a_state(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.sp", netlist=tmp_path / "cells.spice")
    state = {"pref": 0.0, "xpfd.stack": 0.3125, "vctrl": 0.2031}
    deck = chain_deck(corner, FILTER, 0.2, [10e-12, 20e-12], {}, step=40e-12, state=state)
    lines = deck.splitlines()
    assert "vdd vdd 0 {vdd}" in lines
    assert next(line for line in lines if line.startswith("tran ")).split()[-1] == "4.0e-11"
    start = lines.index(next(line for line in lines if line.startswith(".ic ")))
    assert lines[start:start + 3] == [".ic v(xfilter.zero)=0.2000 v(vctrl)=0.2000",
                                      "+ v(pref)=0.000000", "+ v(xpfd.stack)=0.312500"]
    node = next(line for line in lines if line.startswith("vnode "))
    rises = pwl_crossings(node[node.index("(") + 1:-1], "rise").reshape(3, -1)[:, 2]
    targets = offset.STATE_FIRST_EDGE + np.arange(3) * TREF + np.array(
        [10e-12 + TOUT / 2, 10e-12, 20e-12])
    np.testing.assert_allclose(rises, targets, atol=1e-15)
    reference = next(line for line in lines if line.startswith("vref "))
    np.testing.assert_allclose(pwl_crossings(reference[reference.index("(") + 1:-1], "rise"),
                               offset.STATE_FIRST_EDGE + np.arange(3) * TREF, atol=1e-15)


def test_chain_deck_from_the_ramp_records_its_state(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.sp", netlist=tmp_path / "cells.spice")
    deck = chain_deck(corner, FILTER, 0.45, [0.0], {}, step=10e-12, record=["pref", "xpfd.stack"])
    lines = deck.splitlines()
    at = offset.FIRST_EDGE + TREF + offset.STATE_PHASE
    assert f"meas tran state1 find v(xpfd.stack) at={at:.6e}" in lines
    assert next(line for line in lines if line.startswith("tran ")).split()[-1] == "uic"
    assert float(next(line for line in lines if line.startswith("tran ")).split()[2]) > at
    assert lines.index("echo DONE") > lines.index(f"meas tran state0 find v(pref) at={at:.6e}")
    with pytest.raises(MeasureError):
        chain_deck(corner, FILTER, 0.45, [0.0], {}, state={"pref": 0.0}, record=["pref"])


DECK = """title line, r1 is not an element
.include cells.spice
.subckt stage a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends stage
vdd vdd 0 0.7
een en_drive 0 vdd 0 1
ren en_drive en 1k
xa en mid vdd 0 stage
xb mid OUT vdd 0 mirror
cw out 0 1f
.control
alter @n.xa.nn[delvtrand]=1e-3
.endc
"""


def test_deck_nodes_flatten_every_level():
    cells = (CASES / "offset_cells.spice").read_text()
    assert offset.deck_nodes(cells, DECK) == ["en", "mid", "out", "xb.buf"]


@pytest.mark.parametrize("line", ["Q1 a b c npn", "xc en mid vdd stage", "xc en mid vdd 0 nokit"])
def test_deck_nodes_reject_what_they_cannot_place(line):
    cells = (CASES / "offset_cells.spice").read_text()
    with pytest.raises(MeasureError):
        offset.deck_nodes(cells, DECK.replace(".control", line + "\n.control"))


def test_recorded_state_reads_every_node():
    log = "state0 = 7.000000e-01\nstate10 = 2.0e-01\nstate1 = -1.5e-03\n"
    assert offset.recorded_state(log, ["en", "xpfd.arm"]) == {"en": 0.7, "xpfd.arm": -1.5e-3}
    with pytest.raises(offset.spice.SimulationError):
        offset.recorded_state("state0 = 7.0e-01\nstate1 = nan(ind)x\n", ["en", "xpfd.arm"])
    with pytest.raises(offset.spice.SimulationError):
        offset.recorded_state("state0 = 7.0e-01\n", ["en", "xpfd.arm"])


def test_held_case_sets_level_state_and_offsets():
    lines = held_case("i_up", 0.2, "up", 1, {"n.xpump.n1": 1e-3}).splitlines()
    assert lines[0] == "alter @n.xpump.n1[delvtrand]=1.000000e-03"
    assert "alter vhold dc=0.2000" in lines and "alter vctrl dc=0.2000" in lines
    assert "alter efast gain=1" in lines
    assert "alter eupb gain=0" in lines and "alter edn gain=0" in lines
    assert lines[-1].startswith("meas tran i_up avg i(vhold)")
    assert lines[-2] == f"tran 1p {offset.HELD_STOP:.3e} 0 1.0e-11 uic"
    down = held_case("i_dn", 0.45, "down", 0, {})
    assert "alter eupb gain=1" in down and "alter edn gain=1" in down


def test_held_requests_cover_seeds_fast_and_each_pump_device():
    pump = [Device("n.xpump.n1", 32, 80e-9)]
    held = pump + [Device("n.xbias.n1", 2, 20e-9)]
    offsets = {0: {"n.xpump.n1": 0.0, "n.xbias.n1": 0.0},
               3: {"n.xpump.n1": 1e-3, "n.xbias.n1": -2e-3, "n.xpfd.n1": 5e-3}}
    requests = held_requests(offsets, held, pump)
    assert len(requests) == 2 * 2 * 2 + 4 + 4
    assert requests["i_up_s3_l1"] == (0.45, "up", 0, {"n.xpump.n1": 1e-3, "n.xbias.n1": -2e-3})
    assert requests["i_down_fast_l0"][2] == 1
    level, state, fast, chosen = requests["i_down_d0_l0"]
    assert (level, state, fast) == (0.20, "down", 0)
    assert chosen == {"n.xpump.n1": pytest.approx(30e-3 / math.sqrt(128)), "n.xbias.n1": 0.0}


def test_held_case_holds_the_output_apart_and_averages_probes():
    lines = held_case("i_up_above", 0.45, "up", 0, {}, 0.46,
                      {"vds_up": "v(xpump.psource)-v(cpout)"}).splitlines()
    assert "alter vhold dc=0.4600" in lines and "alter vctrl dc=0.4500" in lines
    assert lines[-3] == "let vds_up_wave = v(xpump.psource)-v(cpout)"
    assert lines[-2].startswith("meas tran i_up_above avg i(vhold) from=")
    assert lines[-1].startswith("meas tran vds_up avg vds_up_wave from=")


def test_saved_vectors_name_each_device_quantity_once():
    cases = ["let a_wave = abs(@n.xpump.n9[vdssat])", "let b_wave = @n.xpump.n7[vdssat]",
             "let c_wave = abs(@n.xpump.n9[vdssat])", "meas tran i avg i(vhold)"]
    assert offset.saved_vectors(cases) == "save all @n.xpump.n7[vdssat] @n.xpump.n9[vdssat]"
    assert offset.saved_vectors(["meas tran i avg i(vhold)"]) == ""


def test_operating_requests_cover_both_mirrors_and_ends():
    held = [Device("n.xpump.n9", 32, 80e-9), Device("n.xbias.n1", 16, 60e-9)]
    requests = offset.operating_requests(held)
    assert len(requests) == 2 * 2 * 4
    level, state, fast, chosen, output, probes = requests["i_down_op_fast_l0"]
    assert (level, state, fast, output) == (0.20, "down", 1, None)
    assert chosen == {"n.xpump.n9": 0.0, "n.xbias.n1": 0.0}
    assert probes == {"vds_down_fast_l0": "v(cpout)-v(xpump.nsource)",
                      "vdsat_down_fast_l0": "abs(@n.xpump.n9[vdssat])"}
    assert requests["i_up_above_l1"][4] == pytest.approx(0.46)
    assert requests["i_up_below_l1"][4] == pytest.approx(0.44)


def test_held_currents_read_every_current_and_probe(monkeypatch, tmp_path):
    log = ("i_down_op_l0 = -2.2e-06\nvds_down_l0 = 1.95e-01\nvdsat_down_l0 = 1.2e-01\n"
           "i_up_s0_l0 = 2.5e-06\nDONE\n")
    monkeypatch.setattr(offset.spice, "run_deck", lambda folder, name, text: (tmp_path, log))
    corner = SimpleNamespace(folder=tmp_path, header="header.spice", netlist="cells.spice")
    requests = {"i_up_s0_l0": (0.2, "up", 0, {}),
                "i_down_op_l0": (0.2, "down", 0, {}, None,
                                 {"vds_down_l0": "v(cpout)-v(xpump.nsource)",
                                  "vdsat_down_l0": "abs(@n.xpump.n9[vdssat])"})}
    assert offset.held_currents(corner, "held", requests) == {
        "i_up_s0_l0": 2.5e-6, "i_down_op_l0": -2.2e-6, "vds_down_l0": 0.195,
        "vdsat_down_l0": 0.12}
    monkeypatch.setattr(offset.spice, "run_deck",
                        lambda folder, name, text: (tmp_path, log.replace("vdsat", "vsat")))
    with pytest.raises(offset.spice.SimulationError):
        offset.held_currents(corner, "held", requests)


def test_saturation_margin_known_answer():
    values = {"vds_up_l1": 0.21, "vdsat_up_l1": 0.06, "vds_up_fast_l1": 0.20,
              "vdsat_up_fast_l1": 0.12}
    assert offset.saturation_margin(values, "up", 1) == pytest.approx(0.15)
    assert offset.saturation_margin(values, "up", 1, fast=True) == pytest.approx(0.08)
    with pytest.raises(KeyError):
        offset.saturation_margin(values, "down", 1)


@pytest.mark.parametrize("state, below, above", [("up", 2.51e-6, 2.49e-6),
                                                 ("down", -2.49e-6, -2.51e-6)])
def test_output_resistance_known_answer(state, below, above):
    values = {f"i_{state}_below_l0": below, f"i_{state}_above_l0": above}
    assert offset.output_resistance(values, state, 0) == pytest.approx(1e6)


@pytest.mark.parametrize("below, above", [(2.49e-6, 2.51e-6), (2.5e-6, 2.5e-6)])
def test_output_resistance_rejects_a_current_that_does_not_fall(below, above):
    with pytest.raises(MeasureError):
        offset.output_resistance({"i_up_below_l0": below, "i_up_above_l0": above}, "up", 0)


def test_expected_spread_sums_in_power():
    currents = {"i_up_s0_l0": 5e-6, "i_down_s0_l0": -5e-6,
                "i_up_d0_l0": 5.3e-6, "i_down_d0_l0": -5e-6,
                "i_up_d1_l0": 5e-6, "i_down_d1_l0": -5.4e-6}
    first = relative_difference(5.3e-6, 5e-6)
    second = relative_difference(5e-6, 5.4e-6)
    assert expected_spread(currents, 0, 2) == pytest.approx(math.hypot(first, second))
    assert expected_spread(currents, 0, 1) == pytest.approx(abs(first))


def test_expected_spread_rejects_a_missing_run():
    with pytest.raises(KeyError):
        expected_spread({"i_up_s0_l0": 5e-6, "i_down_s0_l0": -5e-6}, 0, 1)


# HELD PUMP PULSES

def test_pulse_widths_settle_then_step_either_side():
    assert offset.pulse_widths(30e-12) == pytest.approx([30e-12, 26e-12, 34e-12])
    assert offset.pulse_widths(42e-12, 2e-12) == pytest.approx([42e-12, 40e-12, 44e-12])
    with pytest.raises(MeasureError):
        offset.pulse_widths(3e-12)
    with pytest.raises(MeasureError):
        offset.pulse_widths(math.nan)


def test_pulse_case_sets_level_offsets_and_writes_its_waves():
    lines = offset.pulse_case("pulses_s3_l1", 0.45, {"n.xpump.n7": 1e-3}).splitlines()
    assert lines[:3] == ["alter @n.xpump.n7[delvtrand]=1.000000e-03", "alter vhold dc=0.4500",
                         "alter vctrl dc=0.4500"]
    tran = lines[3].split()
    assert tran[0] == "tran" and tran[-2:] == ["4.0e-11", "uic"]
    assert float(tran[2]) == pytest.approx(offset.PULSE_FIRST + 2.5 * TREF + 0.1e-9)
    assert lines[4].split() == ["wrdata", "pulses_s3_l1.dat", *offset.PULSE_PROBES]


def test_pulse_deck_drives_both_switches_through_inverters(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.sp", netlist=tmp_path / "cells.spice")
    cases = [offset.pulse_case("pulses_s0_l0", 0.2, {})]
    lines = offset.pulse_deck(corner, cases, 30e-12).splitlines()
    assert "xpump up upb dn dnb iref cpout vdd 0 charge_pump" in lines
    assert "eup up_drive 0 vdd 0 0" in lines and "ednb dnb_drive 0 vdd 0 1" in lines
    for name in ("upb", "dn"):
        assert f"r{name} {name}_drive {name}_source 1k" in lines
        assert f"x{name}1 {name}_source {name}_inverted vdd 0 bench_inverter" in lines
        assert f"x{name}2 {name}_inverted {name} vdd 0 bench_inverter" in lines
        for net in (f"{name}_source", f"{name}_inverted", name):
            assert f"cw_{net} {net} 0 {{1f*cscale*wirescale}}" in lines
    upb = next(line for line in lines if line.startswith("vupb "))
    dn = next(line for line in lines if line.startswith("vdn "))
    rises = offset.pulse_rises()
    np.testing.assert_allclose(pwl_crossings(upb[upb.index("(") + 1:-1], "fall"), rises,
                               atol=1e-18)
    np.testing.assert_allclose(pwl_crossings(dn[dn.index("(") + 1:-1], "fall") - rises,
                               [30e-12, 26e-12, 34e-12], atol=1e-18)
    saved = next(line for line in lines if line.startswith("save all"))
    assert set(saved.split()[2:]) == {probe for probe in offset.PULSE_PROBES if "@" in probe}
    tran = next(line for line in lines if line.startswith("tran "))
    assert lines.index(saved) < lines.index(tran)
    assert ".options method=trap chgtol=1e-17" in lines


def logic_pulses(rises, widths, stop, low=False):
    time, value = edges_wave(rises, np.asarray(rises) + np.asarray(widths), stop)
    return time, VDD - value if low else value


def pulse_waves(widths=(30e-12, 26e-12, 34e-12), up=2.5e-6, down=2.0e-6, up_tail=90e-18,
                down_tail=100e-18, up_leak=3e-9, down_leak=1e-9, decay=200e-12,
                upb_low=True):
    """UPB and DN pulses with each mirror's current: its DC current while its switch is on, a
    tail that decays after it opens, and its switch's leakage."""
    rises = offset.pulse_rises()
    stop = rises[-1] + TREF / 2 + 0.1e-9
    logic = {"v(upb)": logic_pulses(rises, widths, stop, low=upb_low),
             "v(dn)": logic_pulses(rises, widths, stop)}
    # the tail starts where the switch is fully off, with a point just before its step
    starts = rises + np.asarray(widths) + RAMP / 2
    corners = np.concatenate([t for t, _ in logic.values()] + [starts - 1e-18])
    time = np.unique(np.concatenate([corners, np.arange(0, stop, 0.5e-12), [stop]]))
    waves = {name: np.interp(time, t, v) for name, (t, v) in logic.items()}
    on = np.interp(time, *edges_wave(rises, rises + np.asarray(widths), stop)) / VDD
    after = np.zeros_like(time)
    for start in starts:
        late = time >= start
        after[late] = np.exp(-(time[late] - start) / decay) / decay
    waves[offset.OUTPUT_PROBES["up"]] = -(up * on + up_tail * after + up_leak)
    waves[offset.SWITCH_PROBES["up"]] = -(up * on + up_leak)
    waves[offset.OUTPUT_PROBES["down"]] = down * on + down_tail * after + down_leak
    waves[offset.SWITCH_PROBES["down"]] = down * on + down_leak
    waves["time"] = time
    return waves


@pytest.mark.parametrize("up_leak, down_leak", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_pulse_charges_known_answer(up_leak, down_leak):
    waves = pulse_waves(up_leak=up_leak, down_leak=down_leak)
    found = offset.pulse_charges(waves, VDD, offset.pulse_rises())
    for state, current, tail in (("up", 2.5e-6, 90e-18), ("down", 2.0e-6, 100e-18)):
        assert found[state].widths == pytest.approx((26e-12, 34e-12), abs=1e-16)
        assert found[state].charges == pytest.approx(
            (current * 26e-12 + tail, current * 34e-12 + tail), abs=0.01e-18)
        assert found[state].slope == pytest.approx(current, rel=1e-4)


def test_pulse_charges_follow_each_current_and_tail():
    found = offset.pulse_charges(pulse_waves(up=5e-6, down_tail=200e-18), VDD,
                                 offset.pulse_rises())
    assert found["up"].slope == pytest.approx(5e-6, rel=1e-4)
    assert found["down"].at(30e-12) == pytest.approx(2e-6 * 30e-12 + 200e-18, abs=0.01e-18)


def test_pulse_charges_reject_an_up_pulse_of_the_wrong_sense():
    with pytest.raises(MeasureError):
        offset.pulse_charges(pulse_waves(upb_low=False), VDD, offset.pulse_rises())


def test_pulse_charges_reject_pulses_that_do_not_widen():
    with pytest.raises(offset.spurterms.TermError):
        offset.pulse_charges(pulse_waves(widths=(30e-12, 34e-12, 26e-12)), VDD,
                             offset.pulse_rises())


def test_pulse_charges_reject_a_short_run_or_a_missing_probe():
    waves = pulse_waves()
    short = {name: value[waves["time"] < offset.pulse_rises()[-1] + 1e-9]
             for name, value in waves.items()}
    with pytest.raises(MeasureError):
        offset.pulse_charges(short, VDD, offset.pulse_rises())
    del waves[offset.SWITCH_PROBES["down"]]
    with pytest.raises(KeyError):
        offset.pulse_charges(waves, VDD, offset.pulse_rises())


def test_pulse_requests_cover_every_seed_and_level():
    held = [Device("n.xpump.n7", 48, 80e-9), Device("n.xbias.n1", 16, 60e-9)]
    offsets = {0: {"n.xpump.n7": 0.0, "n.xbias.n1": 0.0, "n.xpfd.n1": 0.0},
               5: {"n.xpump.n7": 1e-3, "n.xbias.n1": -2e-3, "n.xpfd.n1": 4e-3}}
    requests = offset.pulse_requests(offsets, held)
    assert list(requests) == ["pulses_s0_l0", "pulses_s0_l1", "pulses_s5_l0", "pulses_s5_l1"]
    assert requests["pulses_s5_l1"] == (0.45, {"n.xpump.n7": 1e-3, "n.xbias.n1": -2e-3})


def write_wrdata(path, waves, names):
    columns = ["time", *names]
    rows = np.column_stack([waves[name] for name in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(
        " ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_held_pulses_read_every_request(monkeypatch, tmp_path):
    requests = {"pulses_s0_l0": (0.2, {}), "pulses_s0_l1": (0.45, {})}
    write_wrdata(tmp_path / "pulses_s0_l0.dat", pulse_waves(), offset.PULSE_PROBES)
    write_wrdata(tmp_path / "pulses_s0_l1.dat", pulse_waves(up=3e-6), offset.PULSE_PROBES)
    decks = []
    monkeypatch.setattr(offset.spice, "run_deck",
                        lambda folder, name, text: decks.append(text) or (tmp_path, "DONE"))
    corner = SimpleNamespace(folder=tmp_path, header="header.spice", netlist="cells.spice",
                             vdd=VDD)
    found = offset.held_pulses(corner, "held_pulses", requests, 30e-12)
    assert found["pulses_s0_l0"]["up"].slope == pytest.approx(2.5e-6, rel=1e-4)
    assert found["pulses_s0_l1"]["up"].slope == pytest.approx(3e-6, rel=1e-4)
    assert "alter vhold dc=0.4500" in decks[0]
    (tmp_path / "pulses_s0_l1.dat").unlink()
    with pytest.raises(MeasureError):
        offset.held_pulses(corner, "held_pulses", requests, 30e-12)


# CYCLE FIGURES

def edges_wave(rises, falls, stop):
    """Logic wave with 1 ps edges crossing mid-level at the given times."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                   (fall - RAMP / 2, VDD), (fall + RAMP / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points).T


def chain_waves(reference, delta, up_current=5e-6, down_current=5e-6, reset=30e-12,
                pref_delay=60e-12, drop_pref=None, extra_window=False):
    """PREF, NODE burst, WIN, UP, DN and the pump current of a few cycles."""
    stop = reference[-1] + TREF
    pref = reference + pref_delay
    node = pref + delta
    late = np.maximum(pref, node)
    up = (pref, late + reset)
    dn = (node, late + reset)
    burst = (node[:, None] + np.array([-2, -1, 0, 1]) * TOUT).ravel()
    window = node - TOUT / 4
    if extra_window:
        window = np.append(window, node[1] + 3 * TOUT / 2 - TOUT / 4)
    shown_pref = pref if drop_pref is None else np.delete(pref, drop_pref)
    signals = {
        "v(pref)": edges_wave(shown_pref, shown_pref + TREF / 2, stop),
        "v(node)": edges_wave(burst, burst + TOUT / 2, stop),
        "v(win)": edges_wave(np.sort(window), np.sort(window) + TOUT, stop),
        "v(up)": edges_wave(*up, stop),
        "v(dn)": edges_wave(*dn, stop),
    }
    time = np.unique(np.concatenate([t for t, _ in signals.values()]))
    waves = {name: np.interp(time, t, v) for name, (t, v) in signals.items()}
    fine = np.unique(np.concatenate([time, np.arange(0, stop, 0.05e-12)]))
    waves = {name: np.interp(fine, time, value) for name, value in waves.items()}
    waves["i(vsense)"] = np.zeros_like(fine)
    for opened, closed in zip(*up):
        waves["i(vsense)"] += up_current * ((fine >= opened) & (fine < closed))
    for opened, closed in zip(*dn):
        waves["i(vsense)"] -= down_current * ((fine >= opened) & (fine < closed))
    waves["time"] = fine
    return waves


REFERENCE = 1e-9 + np.arange(1, 4) * TREF


@pytest.mark.parametrize("delta", [7e-12, -7e-12, 0.0])
def test_cycle_figures_known_answer(delta):
    waves = chain_waves(np.concatenate([[1e-9], REFERENCE]), delta)
    cycles = cycle_figures(waves, VDD, REFERENCE)
    assert len(cycles) == 3
    for cycle in cycles:
        assert cycle.delta == pytest.approx(delta, abs=0.01e-12)
        assert cycle.up_time == pytest.approx(30e-12 + max(delta, 0), abs=0.01e-12)
        assert cycle.down_time == pytest.approx(30e-12 + max(-delta, 0), abs=0.01e-12)
        assert cycle.on_difference == pytest.approx(delta, abs=0.02e-12)
        assert cycle.charge == pytest.approx(5e-6 * delta, abs=0.5e-18)


def test_cycle_figures_charge_follows_each_current():
    waves = chain_waves(np.concatenate([[1e-9], REFERENCE]), 0.0, up_current=6e-6,
                        down_current=3e-6)
    for cycle in cycle_figures(waves, VDD, REFERENCE):
        assert cycle.charge == pytest.approx(3e-6 * 30e-12, rel=0.01)


def test_cycle_figures_without_on_times():
    waves = chain_waves(np.concatenate([[1e-9], REFERENCE]), 5e-12)
    cycle = cycle_figures(waves, VDD, REFERENCE, on_times=False)[0]
    assert math.isnan(cycle.up_time) and cycle.delta == pytest.approx(5e-12, abs=0.01e-12)


@pytest.mark.parametrize("options", [{"drop_pref": 2}, {"extra_window": True}])
def test_cycle_figures_rejects_missing_or_extra_edges(options):
    waves = chain_waves(np.concatenate([[1e-9], REFERENCE]), 5e-12, **options)
    with pytest.raises(MeasureError):
        cycle_figures(waves, VDD, REFERENCE)


def test_cycle_figures_rejects_a_short_run():
    waves = chain_waves(np.concatenate([[1e-9], REFERENCE]), 5e-12)
    with pytest.raises(MeasureError):
        cycle_figures(waves, VDD, np.append(REFERENCE, REFERENCE[-1] + TREF))


def test_cycle_figures_rejects_a_missing_probe():
    waves = chain_waves(np.concatenate([[1e-9], REFERENCE]), 5e-12)
    del waves["v(dn)"]
    with pytest.raises(KeyError):
        cycle_figures(waves, VDD, REFERENCE)


def with_switch_currents(waves, up_leak, down_leak, preset_vctrl, preset_c1, on=5e-6):
    """Switch probes that leak steadily and carry the pump current while UP or DN is high."""
    up, down = waves["v(up)"] > VDD / 2, waves["v(dn)"] > VDD / 2
    waves["@n.xpump.n8[ideff]"] = np.where(up, -on, -up_leak)
    waves["@n.xpump.n10[ideff]"] = np.where(down, on, down_leak)
    waves["@n.xfilter.npreset_vctrl[iseff]"] = np.full_like(waves["time"], -preset_vctrl)
    waves["@n.xfilter.npreset_c1[iseff]"] = np.full_like(waves["time"], -preset_c1)
    return waves


@pytest.mark.parametrize("up_leak, down_leak", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_cycle_figures_read_the_leakage_into_each_node(up_leak, down_leak):
    waves = with_switch_currents(chain_waves(np.concatenate([[1e-9], REFERENCE]), 5e-12),
                                 up_leak, down_leak, 2e-12, 3e-12)
    for cycle in cycle_figures(waves, VDD, REFERENCE, leakage=True):
        assert cycle.leak == pytest.approx(up_leak - down_leak, rel=1e-9)
        assert cycle.preset == pytest.approx(5e-12, rel=1e-9)
    assert math.isnan(cycle_figures(waves, VDD, REFERENCE)[0].leak)


def test_cycle_figures_leakage_needs_its_probes():
    waves = with_switch_currents(chain_waves(np.concatenate([[1e-9], REFERENCE]), 5e-12),
                                 50e-12, 20e-12, 2e-12, 3e-12)
    del waves["@n.xfilter.npreset_c1[iseff]"]
    with pytest.raises(KeyError):
        cycle_figures(waves, VDD, REFERENCE, leakage=True)


def test_quiet_mean_leaves_out_the_pulse():
    time = np.linspace(0, 8e-9, 80001)
    value = np.where(np.abs(time - 4e-9) < 0.2e-9, 1e-6, 1e-11)
    value[time > 5e-9] = 3e-11
    expected = (1e-11 * 1.5e-9 + 1e-11 * 0.5e-9 + 3e-11 * 1e-9) / 3e-9
    assert offset.quiet_mean(time, value, 4e-9) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        offset.quiet_mean(time, value, 6.5e-9)


# EDGE TIMES

def ramp_wave(rise, fall, stop=2e-9):
    time = np.array([0.0, 0.2e-9, 0.2e-9 + rise, 1e-9, 1e-9 + fall, stop])
    return time, np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])


@pytest.mark.parametrize("rise, fall", [(20e-12, 10e-12), (10e-12, 20e-12)])
def test_edge_times_known_answer(rise, fall):
    measured = edge_times(*ramp_wave(rise, fall), VDD)
    assert measured == pytest.approx((0.8 * rise, 0.8 * fall), rel=1e-9)


def test_edge_times_rejects_a_wave_without_edges():
    with pytest.raises(MeasureError):
        edge_times(np.array([0.0, 1e-9]), np.array([0.0, 0.0]), VDD)


# BALANCE SEARCH

class Chain:
    """Charge per cycle that is linear in the error, with a small bend and a fixed lag."""

    def __init__(self, root, slope=5e-6, lag=15e-12, bend=0.0, on_slope=1.2):
        self.root, self.slope, self.lag, self.bend, self.on_slope = root, slope, lag, bend, on_slope
        self.calls = []

    def __call__(self, shifts):
        self.calls.append(list(shifts))
        cycles = []
        for shift in shifts:
            delta = shift - self.lag
            error = delta - self.root
            charge = self.slope * (error + self.bend * error * abs(error) / 1e-12 * 1e-12 / 1e-11)
            cycles.append(Cycle(delta, charge, 30e-12 + self.on_slope * error + 2e-12, 30e-12))
        return cycles


@pytest.mark.parametrize("root", [1e-12, -3e-12, 7.5e-12])
def test_find_balance_inside_the_first_bracket(root):
    chain = Chain(root)
    found = find_balance(chain, 15e-12)
    assert found.delta == pytest.approx(root, abs=1e-16)
    assert found.on_difference == pytest.approx(2e-12, abs=1e-16)
    assert found.on_time == pytest.approx(31e-12, abs=1e-16)
    assert found.slope == pytest.approx(5e-6)
    assert found.shift == pytest.approx(root + 15e-12, abs=1e-16)
    assert found.rounds == 1 and len(chain.calls) == 1


@pytest.mark.parametrize("root", [40e-12, -40e-12, 20e-12])
def test_find_balance_steps_out_of_the_bracket(root):
    chain = Chain(root, bend=0.05)
    found = find_balance(chain, 15e-12)
    assert found.delta == pytest.approx(root, abs=0.05e-12)
    assert 2 <= found.rounds <= offset.SEARCH_ROUNDS
    assert len(chain.calls) == found.rounds


def test_find_balance_interpolates_the_leakage():
    def leaky(shifts):
        return [Cycle(shift, 5e-6 * (shift - 2e-12), 30e-12, 30e-12, leak=1e-11 * shift / 1e-12,
                      preset=-2e-12) for shift in shifts]
    found = find_balance(leaky, 0.0)
    assert found.leak == pytest.approx(2e-11, rel=1e-9)
    assert found.preset == pytest.approx(-2e-12, rel=1e-9)


def test_find_balance_with_a_bend_stays_close():
    found = find_balance(Chain(3e-12, bend=0.05), 15e-12)
    assert found.delta == pytest.approx(3e-12, abs=0.1e-12)


def test_find_balance_is_limited_by_its_count():
    chain = Chain(1e-9)
    with pytest.raises(MeasureError):
        find_balance(chain, 15e-12, rounds=3)
    assert len(chain.calls) == 3


def test_find_balance_rejects_the_wrong_sign():
    with pytest.raises(MeasureError):
        find_balance(Chain(2e-12, slope=-5e-6), 15e-12)


def test_find_balance_rejects_a_charge_that_never_moves():
    with pytest.raises(MeasureError):
        find_balance(Chain(2e-12, slope=0.0), 15e-12)


def test_find_balance_rejects_two_sign_changes():
    def folded(shifts):
        return [Cycle(shift, 5e-6 * (abs(shift) - 4e-12), 0.0, 0.0) for shift in shifts]
    with pytest.raises(MeasureError):
        find_balance(folded, 0.0)


def test_find_balance_rejects_a_lost_cycle():
    with pytest.raises(MeasureError):
        find_balance(lambda shifts: Chain(0.0)(shifts)[:-1], 15e-12)


@pytest.mark.parametrize("root", [3.5e-12, -3.5e-12, 0.0])
def test_find_balance_from_a_pair(root):
    chain = Chain(root)
    found = find_balance(chain, 15e-12, first_round=2)
    assert chain.calls == [[11e-12, 19e-12]]
    assert found.delta == pytest.approx(root, abs=1e-16)
    assert found.slope == pytest.approx(5e-6)
    assert found.rounds == 1


@pytest.mark.parametrize("root", [6e-12, -6e-12, 25e-12])
def test_find_balance_from_a_pair_steps_out(root):
    chain = Chain(root, bend=0.05)
    found = find_balance(chain, 15e-12, first_round=2)
    assert found.delta == pytest.approx(root, abs=0.05e-12)
    assert found.rounds == 2 and len(chain.calls[1]) == 2


def test_find_balance_from_a_pair_rejects_the_wrong_sign():
    with pytest.raises(MeasureError):
        find_balance(Chain(2e-12, slope=-5e-6), 15e-12, first_round=2)


@pytest.mark.parametrize("first", [1, 4])
def test_find_balance_rejects_a_first_round_of_other_sizes(first):
    with pytest.raises(MeasureError):
        find_balance(Chain(0.0), 15e-12, first_round=first)


# TRANSFER

def sweep():
    return np.sort(np.concatenate(transfer_errors()))


def test_transfer_errors_cover_the_period_and_the_fine_grid():
    coarse, fine = transfer_errors()
    errors = sweep()
    assert errors[0] == pytest.approx(-TOUT / 2) and errors[-1] == pytest.approx(TOUT / 2)
    assert np.all(np.diff(errors) > 0.9e-12)
    assert fine.size == 13 and fine[6] == pytest.approx(0.0, abs=1e-20)
    assert coarse.size == 16 and np.all(np.abs(coarse) > 8e-12)


def test_transfer_errors_keep_only_the_points_that_a_figure_reads():
    coarse, _ = transfer_errors()
    unread = (np.abs(coarse) > TOUT / 4 + 1e-18) & (np.abs(coarse) < 0.4 * TOUT - 1e-18)
    assert not np.any(unread)
    ends = np.sort(coarse)[[0, 1, 2, -3, -2, -1]]
    np.testing.assert_allclose(ends, np.array([-0.5, -0.45, -0.4, 0.4, 0.45, 0.5]) * TOUT,
                               rtol=1e-9)
    assert np.count_nonzero(np.abs(coarse) <= TOUT / 4 + 1e-18) == 10
    wider, _ = transfer_errors(segments=3)
    assert wider.size == 18 and np.any(np.isclose(np.abs(wider), 0.35 * TOUT))


def linear(errors, slope=5e-6):
    return slope * np.asarray(errors)


def test_linear_transfer_has_no_dead_zone_and_full_ends():
    errors = sweep()
    assert dead_zone(errors, linear(errors)) == 0.0
    assert end_slope_ratio(errors, linear(errors)) == pytest.approx(1.0)


@pytest.mark.parametrize("width", [2e-12, 4e-12])
def test_dead_zone_width(width):
    errors = sweep()
    flat = np.sign(errors) * np.maximum(np.abs(errors) - width / 2, 0)
    assert dead_zone(errors, linear(flat)) == pytest.approx(width, abs=1e-16)


def test_dead_zone_order_does_not_matter():
    errors = sweep()
    flat = np.sign(errors) * np.maximum(np.abs(errors) - 2e-12, 0)
    assert dead_zone(errors[::-1], linear(flat)[::-1]) == pytest.approx(4e-12, abs=1e-16)


@pytest.mark.parametrize("side", [0, -1])
def test_end_slope_ratio_sees_a_missing_edge(side):
    errors = sweep()
    charges = linear(errors)
    charges[side] = charges[side - 1 if side == -1 else 1]
    assert end_slope_ratio(errors, charges) == pytest.approx(0.0, abs=1e-12)


def test_end_slope_ratio_catches_half_the_slope():
    errors = sweep()
    bent = np.where(errors > TOUT / 4, TOUT / 4 + (errors - TOUT / 4) / 2, errors)
    assert end_slope_ratio(errors, linear(bent)) == pytest.approx(0.5, rel=1e-6)


def test_transfer_figures_reject_a_short_sweep():
    errors = sweep()[5:]
    with pytest.raises(MeasureError):
        end_slope_ratio(errors, linear(errors))
    with pytest.raises(MeasureError):
        dead_zone(errors[np.abs(errors) > 7e-12], linear(errors[np.abs(errors) > 7e-12]))


def test_transfer_rejects_a_falling_slope():
    errors = sweep()
    with pytest.raises(MeasureError):
        dead_zone(errors, linear(errors, -5e-6))


# MISMATCH FIGURES

def test_worst_in_both_orders():
    small = {"seed": 1, "delta": 3e-12}
    large = {"seed": 2, "delta": -9e-12}
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_rejects_nothing():
    with pytest.raises(MeasureError):
        worst([])


@pytest.mark.parametrize("delta, beta, spur", [
    (4.2e-12, 0.5, 20 * math.log10(6e9 * 4.2e-12)),
    (-4.2e-12, 0.5, 20 * math.log10(6e9 * 4.2e-12)),
    (4.2e-12, 0.25, 20 * math.log10(6e9 * 1.4e-12)),
    (30e-12, 0.5, 20 * math.log10(0.18)),
])
def test_spur_known_answers(delta, beta, spur):
    assert spur_dbc(delta, beta) == pytest.approx(spur, abs=1e-9)


def test_spur_at_the_specification_edge():
    assert spur_dbc(4.2e-12) == pytest.approx(-31.97, abs=0.01)
    assert spur_dbc(8.4e-12) == pytest.approx(-31.97 + 6.02, abs=0.01)
    assert spur_dbc(0.0) == -math.inf


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.2])
def test_spur_rejects_beta(beta):
    with pytest.raises(MeasureError):
        spur_dbc(4e-12, beta)


def nominal_balance(shift=20e-12, on_time=30e-12):
    return offset.Balance(1e-12, 2e-12, shift, 5e-6, 1, on_time)


@pytest.mark.parametrize("mismatch, guess", [(0.15, 17e-12), (-0.15, 26e-12), (0.05, 20e-12)])
def test_seed_guess_moves_a_stronger_up_current_earlier(mismatch, guess):
    assert seed_guess(nominal_balance(), mismatch, 0.05) == pytest.approx(guess, abs=1e-18)


def test_seed_guess_scales_with_the_on_time():
    assert seed_guess(nominal_balance(on_time=60e-12), 0.15, 0.05) == pytest.approx(14e-12)


def test_seed_guess_rejects_a_missing_current():
    with pytest.raises(MeasureError):
        seed_guess(nominal_balance(), math.nan, 0.05)


def balance_at(shift, delta):
    return offset.Balance(delta, 0.0, shift, 5e-6, 1, 30e-12)


def test_path_shift_is_the_change_of_shift_less_delta():
    nominal = balance_at(100e-12, -3e-12)
    assert offset.path_shift(balance_at(110e-12, 1e-12), nominal) == pytest.approx(6e-12)
    assert offset.path_shift(balance_at(90e-12, 1e-12), nominal) == pytest.approx(-14e-12)


def test_carried_guess_keeps_the_error_and_scales_the_path():
    first, second = balance_at(100e-12, -1e-12), balance_at(80e-12, -4e-12)
    found = balance_at(112e-12, -3e-12)
    guess = offset.carried_guess(found, first, second, 1.5)
    assert guess == pytest.approx(80e-12 - 2e-12 + 1.5 * 14e-12)
    assert offset.carried_guess(balance_at(86e-12, -3e-12), first, second, 1.5) == \
        pytest.approx(80e-12 - 2e-12 - 1.5 * 12e-12)
    with pytest.raises(MeasureError):
        offset.carried_guess(balance_at(math.nan, -3e-12), first, second, 1.5)


def test_path_ratio_fits_through_zero_once_three_seeds_ran():
    assert offset.path_ratio([]) == offset.PATH_RATIO
    assert offset.path_ratio([(4e-12, 6e-12), (-2e-12, -3e-12)]) == offset.PATH_RATIO
    pairs = [(4e-12, 7e-12), (-2e-12, -3e-12), (1e-12, 1e-12)]
    assert offset.path_ratio(pairs) == pytest.approx((28 + 6 + 1) / (16 + 4 + 1))
    assert offset.path_ratio([(b, a) for a, b in pairs]) == pytest.approx(35 / 59)
    assert offset.path_ratio([(0.0, 3e-12)] * 4) == offset.PATH_RATIO


@pytest.mark.parametrize("carried, chosen", [(22.5e-12, 20e-12), (17.5e-12, 20e-12),
                                             (23.5e-12, 23.5e-12), (15e-12, 15e-12)])
def test_second_guess_keeps_the_held_pair_unless_it_would_miss(carried, chosen):
    assert offset.second_guess(20e-12, carried, spacing=8e-12, margin=1e-12) == chosen


def test_second_guess_rejects_a_missing_guess():
    with pytest.raises(MeasureError):
        offset.second_guess(math.nan, 20e-12)
    with pytest.raises(MeasureError):
        offset.second_guess(20e-12, math.nan)


@pytest.mark.parametrize("shift, delta, aligned", [(0.0, -90e-12, 90e-12), (0.0, 35e-12, -35e-12),
                                                    (10e-12, 4e-12, 6e-12)])
def test_aligned_shift_puts_node_on_pref(shift, delta, aligned):
    cycle = Cycle(delta, 0.0, math.nan, math.nan)
    assert offset.aligned_shift(shift, cycle) == pytest.approx(aligned, abs=1e-18)


def test_aligned_shift_rejects_a_missing_phase_error():
    with pytest.raises(MeasureError):
        offset.aligned_shift(0.0, Cycle(math.nan, 0.0, math.nan, math.nan))


def test_relative_difference():
    assert relative_difference(5.5e-6, 4.5e-6) == pytest.approx(0.2)
    assert relative_difference(4.5e-6, 5.5e-6) == pytest.approx(-0.2)


def test_mismatch_check_passes_the_expected_spread():
    values = np.random.default_rng(5).normal(0.0, 0.08, 20)
    assert mismatch_check(values, 0.08) == pytest.approx(np.std(values, ddof=1) / 0.08)


@pytest.mark.parametrize("values, expected", [
    (np.zeros(20), 0.08),
    (np.full(20, 0.05), 0.08),
    (np.random.default_rng(5).normal(0.0, 0.24, 20), 0.08),
    (np.random.default_rng(5).normal(0.0, 0.02, 20), 0.08),
    (np.random.default_rng(5).normal(0.0, 0.08, 20), 0.0),
    (np.random.default_rng(5).normal(0.0, 0.08, 4), 0.08),
])
def test_mismatch_check_catches_a_mismatch_that_does_not_act(values, expected):
    with pytest.raises(MeasureError):
        mismatch_check(values, expected)


def test_chain_cells_name_the_ip_blocks():
    assert [cell for _, cell in CHAIN_CELLS] == ["pulse_gen", "pfd", "charge_pump",
                                                 "loop_filter", "bias"]


# CHAIN STEP

def stalling_chain(monkeypatch, tmp_path, step, stall_at, states=None, log="DONE"):
    """A Chain whose simulator stalls at every step in stall_at, and the runs it was given."""
    calls = []

    def run_deck(folder, name, text):
        calls.append((name, text))
        if text in stall_at:
            raise offset.spice.StepError(f"{name}: timestep too small")
        return tmp_path / name, log

    def deck(*args, step, state, record, **kw):
        return f"step {step:.0e}" + (" from state" if state else "") + (" records" if record else "")

    monkeypatch.setattr(offset.spice, "run_deck", run_deck)
    monkeypatch.setattr(offset, "chain_deck", deck)
    monkeypatch.setattr(offset.measure, "read_wrdata", lambda path, probes: path)
    monkeypatch.setattr(offset, "cycle_figures", lambda waves, *args: waves)
    chain = offset.Chain.__new__(offset.Chain)
    chain.corner = SimpleNamespace(folder=tmp_path, vdd=0.7)
    chain.netlist, chain.tap_fins, chain.ramp_step, chain.step = "", 2, step, 40e-12
    chain.states = {} if states is None else states
    chain.folders, chain.reruns = {}, []
    return chain, calls


def test_chain_runs_again_at_5_ps_where_10_ps_stalls(monkeypatch, tmp_path):
    chain, calls = stalling_chain(monkeypatch, tmp_path, 10e-12, {"step 1e-11"})
    assert chain.run("seed04_200mv_round0", 0.2, [0.0, 1e-12], {}) == \
        tmp_path / "seed04_200mv_round0_5ps" / "waves.dat"
    assert calls == [("seed04_200mv_round0", "step 1e-11"),
                     ("seed04_200mv_round0_5ps", "step 5e-12")]
    assert chain.reruns == ["seed04_200mv_round0"]
    assert chain.folders == {"seed04_200mv_round0": tmp_path / "seed04_200mv_round0_5ps"}


def test_chain_that_runs_through_is_run_once(monkeypatch, tmp_path):
    chain, calls = stalling_chain(monkeypatch, tmp_path, 10e-12, set())
    assert chain.run("seed01_450mv_round0", 0.45, [0.0, 1e-12], {}) == \
        tmp_path / "seed01_450mv_round0" / "waves.dat"
    assert calls == [("seed01_450mv_round0", "step 1e-11")] and chain.reruns == []


def test_chain_stall_at_5_ps_fails(monkeypatch, tmp_path):
    chain, calls = stalling_chain(monkeypatch, tmp_path, 5e-12, {"step 5e-12"})
    with pytest.raises(offset.spice.StepError):
        chain.run("seed02_200mv_round0", 0.2, [0.0, 1e-12], {})
    assert len(calls) == 1


def test_chain_from_a_state_runs_at_its_own_step(monkeypatch, tmp_path):
    chain, calls = stalling_chain(monkeypatch, tmp_path, 10e-12, {"step 4e-11 from state"},
                                  states={0.45: {"pref": 0.0}})
    chain.run("seed03_450mv_round0", 0.45, [0.0, 1e-12], {})
    chain.run("seed03_200mv_round0", 0.2, [0.0, 1e-12], {})
    assert calls == [("seed03_450mv_round0", "step 4e-11 from state"),
                     ("seed03_450mv_round0_5ps", "step 5e-12 from state"),
                     ("seed03_200mv_round0", "step 1e-11")]


def test_placement_records_the_state_of_its_level(monkeypatch, tmp_path):
    chain, calls = stalling_chain(monkeypatch, tmp_path, 10e-12, set(),
                                  log="state0 = 7.000000e-01\nstate1 = 1.250000e-01\nDONE")
    monkeypatch.setattr(offset, "deck_nodes", lambda netlist, deck: ["en", "xpfd.stack"])
    monkeypatch.setattr(offset, "cycle_figures",
                        lambda *args, **kw: [Cycle(35e-12, 0.0, math.nan, math.nan)])
    assert chain.placement(0.2, {}) == pytest.approx(-35e-12)
    assert calls == [("placement_200mv", "step 1e-11 records")]
    assert chain.states == {0.2: {"en": 0.7, "xpfd.stack": 0.125}}
    with pytest.raises(MeasureError):
        chain.placement(0.2, {})


def test_placement_fails_without_its_state(monkeypatch, tmp_path):
    chain, _ = stalling_chain(monkeypatch, tmp_path, 10e-12, set(), log="state0 = 0.7\nDONE")
    monkeypatch.setattr(offset, "deck_nodes", lambda netlist, deck: ["en", "xpfd.stack"])
    monkeypatch.setattr(offset, "cycle_figures",
                        lambda *args, **kw: [Cycle(35e-12, 0.0, math.nan, math.nan)])
    with pytest.raises(offset.spice.SimulationError):
        chain.placement(0.2, {})
    assert chain.states == {}


def test_ramp_steps_for_every_process():
    assert set(offset.RAMP_STEPS) == set(offset.TAP_FINS)
    assert offset.RAMP_STEPS["ff"] == offset.MAX_STEP
    assert offset.STATE_STEP > max(offset.RAMP_STEPS.values())


# WORST SEED BY GROUP

def group_devices():
    return [Device(path, 4, 20e-9) for path in (
        "n.xpump.n1", "n.xpump.n10", "n.xpump.n9", "n.xpump.n11", "n.xpfd.xup_and.nn1",
        "n.xpfd.xdn_and.np3", "n.xpfd.xup.nn1", "n.xbias.n1", "n.xbias.n3", "n.xbias.n6",
        "n.xbias.n41", "n.xbias.n27", "n.xpulse.n1")]


def test_device_groups_known_answer():
    groups = offset.device_groups(group_devices())
    assert groups == {"mirrors": ["n.xpump.n1", "n.xpump.n9"],
                      "switches": ["n.xpump.n10"],
                      "gate_pair": ["n.xpfd.xup_and.nn1", "n.xpfd.xdn_and.np3"],
                      "flops": ["n.xpfd.xup.nn1"],
                      "iref": ["n.xbias.n1", "n.xbias.n3", "n.xbias.n41", "n.xbias.n27"],
                      "rest": ["n.xpump.n11", "n.xbias.n6", "n.xpulse.n1"]}


def test_device_groups_of_the_chain_netlist():
    found = devices((CASES / "offset_chain.spice").read_text(), CHAIN_CELLS)
    groups = offset.device_groups(found)
    assert groups["mirrors"] == [f"n.xpump.n{number}" for number in (5, 3, 1, 7, 9)]
    assert groups["switches"] == [f"n.xpump.n{number}" for number in (6, 4, 2, 8, 10)]
    assert groups["gate_pair"] == [f"n.xpfd.x{side}_and.{device}" for side in ("up", "dn")
                                   for device in ("np1", "np2", "nn1", "nn2", "np3", "nn3")]
    assert groups["flops"] == [f"n.xpfd.x{side}.{device}" for side in ("up", "dn") for device in
                               ("np1", "np2", "nn1", "np3", "nn2", "nn3", "np5", "nn5", "np4",
                                "nn4")]
    assert groups["iref"] == [f"n.xbias.n{number}" for number in (1, 2, 3, 4, 5, *range(27, 42))]
    rest = groups["rest"]
    assert len(rest) == len(found) - 5 - 5 - 12 - 20 - 20
    assert {"n.xbias.n6", "n.xbias.n12", "n.xbias.n42", "n.xpfd.n14n", "n.xpfd.n25",
            "n.xfilter.npreset_vctrl", "n.xpulse.n1p"} <= set(rest)
    assert not any(path.startswith("n.xpump.") for path in rest)


def test_device_groups_reject_an_empty_group():
    found = [device for device in group_devices() if "_and" not in device.path]
    with pytest.raises(MeasureError):
        offset.device_groups(found)


def test_device_groups_reject_an_empty_rest():
    with pytest.raises(MeasureError):
        offset.device_groups(group_devices(), (("all", r"n\..+"),))


def test_device_groups_reject_a_device_in_two_groups():
    with pytest.raises(MeasureError):
        offset.device_groups(group_devices(), (("pump", r"n\.xpump\..+"),
                                               ("mirrors", r"n\.xpump\.n1")))


def test_group_offsets_keep_the_members_only():
    drawn = {"n.xpump.n1": 2e-3, "n.xpump.n9": -1e-3, "n.xbias.n1": 3e-3}
    assert offset.group_offsets(drawn, ["n.xpump.n9", "n.xbias.n1"]) == {
        "n.xpump.n1": 0.0, "n.xpump.n9": -1e-3, "n.xbias.n1": 3e-3}
    assert offset.group_offsets(drawn, ["n.xpump.n1"]) == {
        "n.xpump.n1": 2e-3, "n.xpump.n9": 0.0, "n.xbias.n1": 0.0}
    with pytest.raises(MeasureError):
        offset.group_offsets(drawn, ["n.xpump.n3"])


LOG = """worst_seed = 4
worst_vctrl_v = 0.2
worst_delta_ps = -16.58
offset_ps = 16.58
"""


def test_logged_worst_reads_the_seed_level_and_offset():
    assert offset.logged_worst(LOG) == (4, 0.20, pytest.approx(-16.58e-12))
    assert offset.logged_worst(LOG.replace("0.2\n", "0.45\n"))[1] == 0.45


@pytest.mark.parametrize("old, new", [("worst_seed = 4", "worst_seed = 21"),
                                      ("worst_seed = 4", "worst_seed = 0"),
                                      ("worst_vctrl_v = 0.2", "worst_vctrl_v = 0.325")])
def test_logged_worst_rejects_a_seed_or_level_the_bench_does_not_run(old, new):
    with pytest.raises(MeasureError):
        offset.logged_worst(LOG.replace(old, new))


@pytest.mark.parametrize("old, new", [("worst_seed = 4\n", ""),
                                      ("worst_delta_ps = -16.58", "worst_delta_ps = nan ps"),
                                      ("worst_vctrl_v = 0.2", "worst_vctrl_v = low")])
def test_logged_worst_rejects_a_missing_or_garbled_figure(old, new):
    with pytest.raises((offset.spice.SimulationError, MeasureError)):
        offset.logged_worst(LOG.replace(old, new))


def test_group_study_fails_without_its_log(tmp_path):
    with pytest.raises(MeasureError):
        offset.group_study(tmp_path / "command.log")


@pytest.mark.parametrize("arguments", [["groups"], ["nokit"], ["groups", "a.log", "b.log"]])
def test_main_rejects_other_command_lines(arguments, capsys):
    assert offset.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


# RUN CPU

def test_runs_are_counted_by_kind():
    runs = [("held", 10.0), ("placement_200mv", 3.0), ("nominal_200mv_round0", 4.0),
            ("transfer_450mv", 40.0), ("seed01_450mv_round0", 5.0),
            ("seed01_450mv_round1", 5.5), ("seed01_200mv_round0", 4.5),
            ("seed12_200mv_round0_5ps", 8.0), ("transfer_200mv", 41.0),
            ("held_groups", 1.0), ("worst_gate_pair_200mv_round0", 3.5),
            ("worst_rest_200mv_round1", 3.0), ("held_pulses", 25.0)]
    assert offset.cpu_by_kind(runs) == {
        "held currents": (2, 11.0), "held pulses": (1, 25.0), "placement": (1, 3.0),
        "nominal balance": (1, 4.0),
        "transfer": (2, 81.0), "seed first round": (2, 9.5), "seed later rounds": (1, 5.5),
        "stall rerun": (1, 8.0), "worst seed by group": (2, 6.5)}


@pytest.mark.parametrize("name", ["seed1_200mv", "drift_run", "transfer", "",
                                  "worst_200mv_round0", "held_seeds"])
def test_a_run_of_no_known_kind_fails(name):
    with pytest.raises(MeasureError):
        offset.run_kind(name)


def test_held_pulses_fit_the_shortest_balance_on_time():
    # ff balances with an on-time near 20 ps, so the shortened pulse is about 16 ps wide
    widths = offset.pulse_widths(20e-12)
    points = offset.rising_pulses(offset.pulse_rises(), widths, edge=offset.PULSE_EDGE)
    assert points.count("{1*vdd}") == 6
    with pytest.raises(MeasureError):
        offset.rising_pulses(offset.pulse_rises(), widths, edge=2 * offset.PULSE_EDGE)
