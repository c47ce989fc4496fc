import json

import numpy as np
import pytest

from nansteer import switchpath
from nansteer.switchpath import (capacitors, equalize_capacitors, net_totals, remove_capacitors, resize,
                                 set_mismatch)

NETLIST = """* cells
* array, extracted by Magic
.subckt array outp outn s_t0 s_t1 gp_t0 avdd
X0 outp gp_t0 s_t0 avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
Cw0 s_t0 avdd 3e-14
Cw1 s_t0 s_t1 1e-14
Cw2 a_t0 s_t0 1e-14
Cw3 s_t1 avdd 2e-14
Cw4 outp s_t1 5e-15
Cw5 gp_t0 avdd 2.4e-15
Cw6 outp avdd 9e-14
.ends array
.subckt load outp outn agnd avdd
C1 outp s_t0 1e-12
.ends load
"""


def values(text):
    return {name: (first, second, value) for name, first, second, value in
            ((text.splitlines()[index].split()[0], first, second, value)
             for index, first, second, value in capacitors(text))}


# CAPACITORS

def test_removal_takes_exactly_the_capacitors_on_the_nets():
    result = values(remove_capacitors(NETLIST, ["s_t0", "s_t1"]))
    assert set(result) == {"Cw5", "Cw6"}
    assert result["Cw6"] == ("outp", "avdd", 9e-14)


def test_removal_leaves_other_subcircuits_and_devices_alone():
    text = remove_capacitors(NETLIST, ["s_t0"])
    assert "C1 outp s_t0 1e-12" in text
    assert "X0 outp gp_t0 s_t0 avdd" in text
    assert "Cw1" not in text and "Cw3 s_t1 avdd 2e-14" in text


def test_totals_count_every_capacitor_on_a_net():
    totals = net_totals(NETLIST, ["s_t0", "s_t1", "outp"])
    assert totals["s_t0"] == pytest.approx(5e-14)
    assert totals["s_t1"] == pytest.approx(3.5e-14)
    assert totals["outp"] == pytest.approx(9.5e-14)


def test_missing_net_raises():
    with pytest.raises(ValueError, match="no capacitor on s_t2"):
        remove_capacitors(NETLIST, ["s_t0", "s_t2"])
    with pytest.raises(ValueError, match="no capacitor on s_t3"):
        equalize_capacitors(NETLIST, [["s_t0", "s_t3"]])


@pytest.mark.parametrize("line", ["Cw9 s_t0 avdd 2f", "Cw9 s_t0 avdd", "Cw9 s_t0 avdd 1e-15 m=2", "Cw9 s_t0 avdd nan",
                                  "Cw9 s_t0 avdd -1e-15"])
def test_garbled_capacitor_raises(line):
    with pytest.raises(ValueError, match="Cw9"):
        capacitors(NETLIST.replace(".ends array", f"{line}\n.ends array"))


def test_continued_capacitor_line_raises():
    with pytest.raises(ValueError, match="unreadable capacitor line"):
        capacitors(NETLIST.replace("Cw6 outp avdd 9e-14", "Cw6 outp avdd 9e-14\n+ m=1"))


def test_missing_or_doubled_subcircuit_raises():
    with pytest.raises(ValueError, match="array 0 times"):
        capacitors(NETLIST.replace(".subckt array", ".subckt other"))
    with pytest.raises(ValueError, match="array 2 times"):
        capacitors(NETLIST + ".subckt array a\n.ends array\n")
    with pytest.raises(ValueError, match="no .ends"):
        capacitors(NETLIST.replace(".ends array", ""))


# EQUALIZED CAPACITANCE

def test_equalized_nets_reach_the_mean_with_shared_capacitor_kept():
    text = equalize_capacitors(NETLIST, [["s_t0", "s_t1"]])
    totals = net_totals(text, ["s_t0", "s_t1"])
    assert totals["s_t0"] == pytest.approx(4.25e-14, rel=1e-6)
    assert totals["s_t1"] == pytest.approx(4.25e-14, rel=1e-6)
    result = values(text)
    assert result["Cw1"][2] == 1e-14
    # s_t0 has 4e-14 of its own, scaled to 3.25e-14; s_t1 has 2.5e-14, scaled to 3.25e-14
    assert result["Cw0"][2] == pytest.approx(3e-14 * 3.25 / 4, rel=1e-6)
    assert result["Cw2"][2] == pytest.approx(1e-14 * 3.25 / 4, rel=1e-6)
    assert result["Cw3"][2] == pytest.approx(2e-14 * 3.25 / 2.5, rel=1e-6)
    assert result["Cw4"][2] == pytest.approx(5e-15 * 3.25 / 2.5, rel=1e-6)
    assert result["Cw5"][2] == 2.4e-15 and result["Cw6"][2] == 9e-14


def test_equalized_mean_is_the_same_in_either_order():
    swapped = NETLIST.replace("Cw0 s_t0 avdd 3e-14", "Cw0 s_t0 avdd 1.5e-14").replace(
        "Cw3 s_t1 avdd 2e-14", "Cw3 s_t1 avdd 3.5e-14")
    for text, group in ((NETLIST, ["s_t0", "s_t1"]), (NETLIST, ["s_t1", "s_t0"]), (swapped, ["s_t0", "s_t1"])):
        totals = net_totals(equalize_capacitors(text, [group]), group)
        assert totals["s_t0"] == pytest.approx(4.25e-14, rel=1e-6)
        assert totals["s_t1"] == pytest.approx(4.25e-14, rel=1e-6)


def test_groups_are_equalized_apart():
    text = equalize_capacitors(NETLIST, [["s_t0", "s_t1"], ["gp_t0"]])
    assert net_totals(text, ["gp_t0"])["gp_t0"] == pytest.approx(2.4e-15)


def test_unreachable_mean_raises():
    heavy = NETLIST.replace("Cw1 s_t0 s_t1 1e-14", "Cw1 s_t0 s_t1 9e-14")
    with pytest.raises(ValueError, match="can't reach the mean"):
        equalize_capacitors(heavy, [["s_t0", "s_t1", "gp_t0"]])


def test_net_named_twice_raises():
    with pytest.raises(ValueError, match="named twice"):
        equalize_capacitors(NETLIST, [["s_t0", "s_t1"], ["s_t1"]])


def test_spread_is_the_same_in_either_order():
    for totals in ({"a": 2.0, "b": 6.0, "c": 4.0}, {"a": 6.0, "b": 2.0, "c": 4.0}):
        assert switchpath.spread_of(totals) == pytest.approx((4.0, 1.0))
    with pytest.raises(ValueError):
        switchpath.spread_of({})


# DEVICES AND HEADER

DRIVER = """.subckt latch_driver d ck gp gn vddl vssl vlow vhigh
XM15 gp gp_pre vhigh vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145
+ sa=0 sd=0 mult=1 m=1
XM16 gp gp_pre vlow vlow sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
"""


def test_resize_sets_width_and_junctions_and_joins_continuations():
    text = resize(DRIVER, "latch_driver", "XM15", 12)
    lines = text.splitlines()
    assert lines[1] == ("XM15 gp gp_pre vhigh vddl sky130_fd_pr__pfet_01v8 L=0.15 w=12 nf=1 ad=3.48 as=3.48 "
                        "pd=24.58 ps=24.58 nrd=0.145  sa=0 sd=0 mult=1 m=1")
    assert lines[2] == DRIVER.splitlines()[3]
    assert len(lines) == len(DRIVER.splitlines()) - 1


def test_resize_of_a_missing_device_or_entry_raises():
    with pytest.raises(ValueError, match="XM17 found 0 times"):
        resize(DRIVER, "latch_driver", "XM17", 12)
    with pytest.raises(ValueError, match="0 'pd=' entries"):
        resize(DRIVER.replace(" pd=6.58", ""), "latch_driver", "XM16", 4)


def test_faster_off_edge_touches_only_the_drivers():
    base = DRIVER.replace(".ends", "\n".join(
        f"XM{number} a b c d sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        for number in (11, 12, 13, 14, 17)) + "\n.ends")
    text = switchpath.faster_off_edge(base)
    widths = {line.split()[0]: float(line.split("w=")[1].split()[0]) for line in text.splitlines()[1:-1]
              if "w=" in line}
    assert widths == {"XM15": 12, "XM17": 12, "XM11": 4, "XM13": 4, "XM12": 1, "XM14": 1}
    assert "XM16 gp gp_pre vlow vlow sky130_fd_pr__nfet_01v8 L=0.15 W=3" in text


def test_mismatch_switch_is_read_and_set_once():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n"
    assert not switchpath.mismatch_switch(header)
    switched = set_mismatch(header, True)
    assert switchpath.mismatch_switch(switched)
    assert ".option seed=1" in switched and ".param MC_PR_SWITCH=0" in switched
    with pytest.raises(ValueError, match="0 times"):
        set_mismatch("* tt\n", False)
    with pytest.raises(ValueError, match="2 times"):
        switchpath.mismatch_switch(header + ".param MC_MM_SWITCH=1\n")


# DECK LINES

DECK = ["xload outp outn agnd avdd load", "xvlow ivlow vlow vddl vssl avdd vhigh vlow_buffer",
        "cloadp outp agnd 1p", "cloadn outn agnd 1p", ".save v(outp) v(outn) v(clk)", "tran 50p 692n",
        "wrdata sfdr.txt vdiff clk"]


def test_load_return_moves_both_loads_down():
    lines = switchpath.lower_load_return(DECK)
    assert lines[:2] == ["xload outp outn load_return avdd load", "vload_return load_return agnd dc -0.3"]
    assert lines[2:] == DECK[1:]


def test_output_load_and_rails():
    assert switchpath.remove_output_load(DECK) == [line for line in DECK if not line.startswith("cload")]
    lines = switchpath.ideal_rails(DECK, 0.106, 1.8)
    assert lines[1:4] == ["xvlow ivlow vlow_unused vddl vssl avdd vhigh_unused vlow_buffer",
                          "vvlow_ideal vlow 0 dc 0.10600", "vvhigh_ideal vhigh 0 dc 1.80000"]
    with pytest.raises(ValueError, match="not a low and a high"):
        switchpath.ideal_rails(DECK, 1.8, 0.1)


def test_missing_or_doubled_deck_line_raises():
    with pytest.raises(ValueError, match="0 times"):
        switchpath.lower_load_return(DECK[1:])
    with pytest.raises(ValueError, match="2 times"):
        switchpath.remove_output_load(DECK + ["cloadp  outp agnd 1p"])


def test_instrument_adds_the_gates():
    lines = switchpath.instrument(DECK)
    assert ".save v(outp) v(outn) v(clk) v(xdut.xcore.gp_t7) v(xdut.xcore.gn_t7)" in lines
    assert lines[-1] == "wrdata gates.txt gp_t7 gn_t7"


# LOGS AND WAVEFORMS

LOG = """Total iterations = 812345

Transient iterations = 812300

Transient timepoints = 301234
cpu_seconds = 201.55
"""


def test_work_counts_are_read_once_each():
    assert switchpath.work_counts(LOG) == {"iterations": 812345, "time_points": 301234, "record_cpu_seconds": 201.55}
    with pytest.raises(ValueError, match="Transient timepoints"):
        switchpath.work_counts(LOG.replace("Transient timepoints", "Timepoints"))
    with pytest.raises(ValueError, match="'cpu_seconds' 2 times"):
        switchpath.work_counts(LOG + "cpu_seconds = 3.1\n")


def trapezoid(time, start, rise, fall, period, low=0.1, high=1.8):
    phase = np.mod(time - start, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return low + (high - low) * (up - down)


def test_gate_edges_of_known_trapezoids(tmp_path):
    time = np.arange(0, 200e-9, 1e-12)
    gp = trapezoid(time, 41e-9, 200e-12, 50e-12, 10e-9)
    gn = trapezoid(time, 46e-9, 250e-12, 60e-12, 10e-9)
    rows = "\n".join(f"{t:.6e} {p:.6f} {n:.6f}" for t, p, n in zip(time, gp, gn))
    (tmp_path / "gates.txt").write_text("time gp_t7 gn_t7\n" + rows + "\n")
    edges = switchpath.gate_edges(tmp_path / "gates.txt")
    assert edges["gate_rise_worst_ps"] == pytest.approx(0.8 * 250, abs=2)
    assert 0.8 * 200 - 2 < edges["gate_rise_ps"] < 0.8 * 250 + 2
    assert edges["gate_fall_worst_ps"] == pytest.approx(0.8 * 60, abs=2)


def test_gate_that_never_switches_raises(tmp_path):
    (tmp_path / "gates.txt").write_text("time gp_t7 gn_t7\n" + "\n".join(
        f"{index * 1e-9:.3e} 0.1 1.8" for index in range(100)) + "\n")
    with pytest.raises(ValueError, match="never switched"):
        switchpath.gate_edges(tmp_path / "gates.txt")


# TABLE

def write_point(root, mechanism, corner, spur, mismatch_on=0.0, drop=None):
    folder = root / f"{mechanism}_{corner}" / "spec" / f"switchpath_{mechanism}" / corner
    folder.mkdir(parents=True)
    figures = {name: 1.0 for name in switchpath.NEEDED}
    figures.update(own_spur_dbc=spur, mismatch_on=mismatch_on, delay_spread_ps=2.0)
    if drop:
        del figures[drop]
    (folder / switchpath.POINT_FILE).write_text(json.dumps(
        {"mechanism": mechanism, "corner": corner, "tone_bin": 19, "figures": figures}))


def test_ranking_orders_by_mean_improvement_and_turns_an_added_mechanism_round(tmp_path):
    spurs = {"baseline": (-61.5, -58.9), "s_node": (-64.8, -62.0), "triode": (-61.4, -59.0),
             "mismatch": (-60.7, -58.5)}
    for mechanism, (tt, slow) in spurs.items():
        write_point(tmp_path, mechanism, "tt", tt, mismatch_on=float(mechanism == "mismatch"))
        write_point(tmp_path, mechanism, "slow", slow, mismatch_on=float(mechanism == "mismatch"))
    points = switchpath.read_points(tmp_path, mechanisms=tuple(spurs))
    rows = switchpath.ranking(points)
    assert [row["mechanism"] for row in rows] == ["s_node", "mismatch", "triode"]
    assert rows[0]["improvement_db"] == pytest.approx({"tt": 3.3, "slow": 3.1})
    assert rows[1]["added"] and rows[1]["improvement_db"] == pytest.approx({"tt": 0.8, "slow": 0.4})
    assert rows[2]["improvement_db"] == pytest.approx({"tt": -0.1, "slow": 0.1})


def test_missing_run_or_figure_fails_the_table(tmp_path):
    write_point(tmp_path, "baseline", "tt", -61.5)
    with pytest.raises(ValueError, match="baseline_slow: 0"):
        switchpath.read_points(tmp_path, mechanisms=("baseline",))
    write_point(tmp_path, "baseline", "slow", -58.9, drop="time_points")
    with pytest.raises(ValueError, match="time_points is missing"):
        switchpath.read_points(tmp_path, mechanisms=("baseline",))


def test_point_of_another_corner_fails_the_table(tmp_path):
    write_point(tmp_path, "baseline", "tt", -61.5)
    write_point(tmp_path, "baseline", "slow", -58.9)
    point = tmp_path / "baseline_slow/spec/switchpath_baseline/slow" / switchpath.POINT_FILE
    point.write_text(point.read_text().replace('"corner": "slow"', '"corner": "tt"'))
    with pytest.raises(ValueError, match="holds baseline at tt"):
        switchpath.read_points(tmp_path, mechanisms=("baseline",))
