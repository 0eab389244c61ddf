"""The flow specification (flow/spec.csv) against what each block's flow uses: the block's
SDC as tclsh runs it, the flow's configuration as ORFS's make prints it, the corner/RC
pairs STA read, and the slack gate at every corner. Each item of each block's SDC one step
(1 ps, 0.001, one fanout) either side of the specification fails alone; the committed files
pass. Every block of afslice.block.BLOCKS is covered."""
import re

import pytest

from afslice import block, sta
from afslice.tools import ToolError

BLOCKS = block.BLOCKS
SDC = {b: block.FLOW / b / "constraint.sdc" for b in BLOCKS}
SPEC = {b: sta.spec(b) for b in BLOCKS}
# each block's ports, as the flow's SDC names them
PORTS = {"cmp16": (["clk", "rst_n"] + [f"{p}[{i}]" for p in "ab" for i in range(16)],
                   ["eq", "gt", "lt"]),
         "cmp42r": (["clk", "rst_n", "cin"] + [f"x{k}[{i}]" for k in range(1, 5) for i in range(8)],
                    ["cout"] + [f"{p}[{i}]" for p in ("carry", "sum") for i in range(8)])}


def facts(text, tmp_path, name="x.sdc"):
    f = tmp_path / name
    f.write_text(text)
    return sta.sdc_facts(sta.read_sdc(f, tmp_path / "read"))


@pytest.mark.parametrize("b", BLOCKS)
def test_the_specification_has_every_item_and_the_kits_corners(b):
    assert [(c.name, c.lib, c.rc) for c in sta.corners(SPEC[b])] == [
        ("tt", "tt_025C_1v80", "nom"), ("ss", "ss_100C_1v60", "max"), ("ff", "ff_n40C_1v95", "min")]
    for item in ("clock_period", "input_delay", "output_delay", "input_transition",
                 *sta.LIMITS, "derate_early", "derate_late"):
        float(SPEC[b][item])


@pytest.mark.parametrize("b", BLOCKS)
def test_the_block_sdc_is_the_specification(tmp_path, b):
    assert sta.sdc_mismatches(SPEC[b], facts(SDC[b].read_text(), tmp_path)) == []


def items(b):
    """(SDC line as committed, its value's name in a mismatch, one step) for every value
    block B's SDC sets, each line written with the specification's value."""
    s = SPEC[b]
    return [(f"set clk_period {s['clock_period']}", "clock period", 0.001),
            (f"set_input_delay  {s['input_delay']}", "input_delay", 0.001),
            (f"set_output_delay {s['output_delay']}", "output_delay", 0.001),
            (f"set_input_transition {s['input_transition']}", "input_transition", 0.001),
            (f"set_max_transition  {s['max_transition']}", "max_transition", 0.001),
            (f"set_max_capacitance {s['max_capacitance']}", "max_capacitance", 0.001),
            (f"set_max_fanout      {s['max_fanout']}", "max_fanout", 1),
            (f"set_timing_derate -early {s['derate_early']}", "early derate", 0.001),
            (f"set_timing_derate -late  {s['derate_late']}", "late derate", 0.001)]


@pytest.mark.parametrize("b,i", [(b, i) for b in BLOCKS for i in range(len(items(b)))])
@pytest.mark.parametrize("side", (+1, -1))
def test_one_item_one_step_off_fails_alone(tmp_path, b, i, side):
    line, what, step = items(b)[i]
    text = SDC[b].read_text()
    assert text.count(line) == 1, line
    value = float(line.split()[-1])
    bad = text.replace(line, f"{line.rsplit(' ', 1)[0]} {value + side * step:.3f}")
    got = sta.sdc_mismatches(SPEC[b], facts(bad, tmp_path))
    assert len(got) == 1 and what in got[0], got


@pytest.mark.parametrize("b", BLOCKS)
@pytest.mark.parametrize("line", ["set_timing_derate -early 0.950", "set_timing_derate -late  1.050",
                                  "set_max_fanout      10    [current_design]"])
def test_a_missing_line_fails(tmp_path, b, line):
    text = SDC[b].read_text()
    assert line in text
    got = sta.sdc_mismatches(SPEC[b], facts(text.replace(line, ""), tmp_path))
    assert len(got) == 1 and ("derate" in got[0] or "max_fanout" in got[0]), got


@pytest.mark.parametrize("b", BLOCKS)
def test_a_derate_on_cell_delays_only_fails(tmp_path, b):
    text = SDC[b].read_text().replace("set_timing_derate -late  1.050",
                                      "set_timing_derate -late -cell_delay 1.050")
    got = sta.sdc_mismatches(SPEC[b], facts(text, tmp_path))
    assert any("limited" in g for g in got) and any("no late derate" in g for g in got), got


@pytest.mark.parametrize("b", BLOCKS)
def test_clock_on_another_port_or_a_second_clock_fails(tmp_path, b):
    text = SDC[b].read_text()
    got = sta.sdc_mismatches(SPEC[b], facts(text.replace("[get_ports clk]", "[get_ports rst_n]"), tmp_path))
    assert len(got) == 1 and "clock core_clock on ['rst_n']" in got[0], got
    got = sta.sdc_mismatches(SPEC[b], facts(text + f"create_clock -name two -period "
                                                   f"{SPEC[b]['clock_period']} [get_ports clk]\n", tmp_path))
    assert got == ["2 clocks (the specification has one, on clk)"], got


def test_an_sdc_command_the_specification_does_not_cover_is_an_error(tmp_path):
    f = tmp_path / "x.sdc"
    f.write_text(SDC["cmp16"].read_text() + "set_foo 1\n")
    with pytest.raises(ToolError, match=rf"{re.escape(str(f))}: 'set_foo' is not an SDC command"):
        sta.read_sdc(f, tmp_path / "read")
    with pytest.raises(ToolError, match="SDC not found"):
        sta.read_sdc(tmp_path / "none.sdc", tmp_path / "read")
    f.write_text("create_clock -period {8\n")
    with pytest.raises(ToolError, match="tclsh could not read it"):
        sta.read_sdc(f, tmp_path / "read")


def flow_sdc(b, value_of=lambda port, v: v, skip=()):
    """An SDC of block B as the flow writes it, every port named on its own line."""
    s, (inputs, outputs) = SPEC[b], PORTS[b]
    period, din, dout = (float(s[k]) for k in ("clock_period", "input_delay", "output_delay"))
    lines = [f"current_design {b}",
             f"create_clock -name core_clock -period {period:.4f} [get_ports {{clk}}]",
             "set_propagated_clock [get_clocks {core_clock}]"]
    for p in inputs[1:]:
        if ("input_delay", p) not in skip:
            lines.append(f"set_input_delay {value_of(p, din):.4f} -clock [get_clocks {{core_clock}}] "
                         f"-add_delay [get_ports {{{p}}}]")
    for p in outputs:
        lines.append(f"set_output_delay {dout:.4f} -clock [get_clocks {{core_clock}}] -add_delay "
                     f"[get_ports {{{p}}}]")
    for p in inputs:
        lines.append(f"set_input_transition 0.1000 [get_ports {{{p}}}]")
    lines += ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
              "set_max_transition 1.5000 [current_design]", "set_max_capacitance 0.1000 [current_design]",
              "set_max_fanout 10.0000 [current_design]"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("b,port", [("cmp16", "b[7]"), ("cmp42r", "x3[5]")])
def test_a_flow_sdc_naming_every_port(tmp_path, b, port):
    inputs, outputs = PORTS[b]

    def check(text):
        return sta.sdc_mismatches(SPEC[b], facts(text, tmp_path), inputs, outputs)
    assert check(flow_sdc(b)) == []
    # one port of them all one step off, either way, fails alone and is named
    for d in (0.001, -0.001):
        got = check(flow_sdc(b, lambda p, v: v + d if p == port else v))
        assert len(got) == 1 and f"on PORT:{port}" in got[0], got
    # one port without its input delay
    got = check(flow_sdc(b, skip={("input_delay", port)}))
    assert got == [f"input_delay not set on {port}"], got


@pytest.mark.parametrize("b", BLOCKS)
def test_the_flow_uses_the_specification(tmp_path, b):
    cfg = sta.flow_config(b, tmp_path)
    assert sta.config_mismatches(SPEC[b], cfg, SDC[b]) == []
    bad = {"PLATFORM": "nokit", "OR_SEED": "8", "RCX_RULES": str(sta.rc_rules("max")),
           "SDC_FILE": str(tmp_path / "other.sdc")}
    for k, v in bad.items():
        got = sta.config_mismatches(SPEC[b], {**cfg, k: v}, SDC[b])
        assert len(got) == 1 and (k.lower() in got[0].lower()), (k, got)
    # another block's SDC is not this one's
    other = next(o for o in BLOCKS if o != b)
    got = sta.config_mismatches(SPEC[b], {**cfg, "SDC_FILE": str(SDC[other])}, SDC[b])
    assert len(got) == 1 and "SDC_FILE" in got[0], got


def timings(b="cmp16", **change):
    """A planted STA result of block B as sta.sta returns it, every corner as the
    specification pairs it and met by 1 ps; CHANGE replaces fields of one corner."""
    out = {}
    for c in sta.corners(SPEC[b]):
        t = sta.CornerTiming(0.001, 0.001, [f"sky130_fd_sc_hd__{c.lib}", f"afslice__{c.lib}"],
                             str(sta.rc_rules(c.rc)))
        for k, v in change.get(c.name, {}).items():
            setattr(t, k, v)
        out[c.name] = t
    return out


@pytest.mark.parametrize("b", BLOCKS)
def test_sta_pairs_as_the_specification(b):
    S = SPEC[b]
    assert sta.sta_mismatches(S, timings(b)) == []
    # ss and ff RC swapped: each corner named
    got = sta.sta_mismatches(S, timings(b, ss={"rules": str(sta.rc_rules("min"))},
                                           ff={"rules": str(sta.rc_rules("max"))}))
    assert len(got) == 2 and got[0].startswith("ss:") and got[1].startswith("ff:"), got
    # one corner with the nominal RC
    got = sta.sta_mismatches(S, timings(b, ss={"rules": str(sta.rc_rules("nom"))}))
    assert len(got) == 1 and got[0].startswith("ss:"), got
    # one corner with another corner's Liberty
    got = sta.sta_mismatches(S, timings(b, tt={"libs": ["sky130_fd_sc_hd__ss_100C_1v60",
                                                        "afslice__tt_025C_1v80"]}))
    assert len(got) == 1 and got[0].startswith("tt: Liberty"), got
    t = timings(b)
    del t["ff"]
    assert sta.sta_mismatches(S, t) == ["STA at ['ss', 'tt'], the specification's corners are "
                                           "['ff', 'ss', 'tt']"]


@pytest.mark.parametrize("corner", ("tt", "ss", "ff"))
@pytest.mark.parametrize("kind", ("setup", "hold"))
def test_slack_gate_one_corner(corner, kind):
    ok = timings()
    assert block.BlockResult(timing=ok).timing_met
    assert block.BlockResult(timing=timings(**{corner: {kind: 0.0}})).timing_met      # at 0
    # -1 ps at this corner, every other corner and kind met
    assert not block.BlockResult(timing=timings(**{corner: {kind: -0.001}})).timing_met


def test_slack_gate_needs_sta_and_the_specification():
    assert not block.BlockResult(timing={}).timing_met
    assert not block.BlockResult(timing=timings(), spec=["one difference"]).timing_met


def test_a_bad_specification_is_one_line(tmp_path):
    with pytest.raises(ToolError, match=rf"{tmp_path / 'none.csv'}: cannot read"):
        sta.spec("cmp16", tmp_path / "none.csv")
    good = sta.SPEC.read_text()
    f = tmp_path / "spec.csv"
    f.write_text(good)
    with pytest.raises(ToolError, match=f"{f}: no block nokit"):
        sta.spec("nokit", f)
    f.write_text(good.replace("cmp16,derate_late,", "cmp16,derate_lat,"))
    with pytest.raises(ToolError, match=f"{f}: cmp16 has no derate_late"):
        sta.spec("cmp16", f)
    # one block's row damaged: that block's error alone, the other reads as committed
    f.write_text(good.replace("cmp42r,derate_late,", "cmp42r,derate_lat,"))
    with pytest.raises(ToolError, match=f"{f}: cmp42r has no derate_late"):
        sta.spec("cmp42r", f)
    assert sta.spec("cmp16", f) == SPEC["cmp16"]
    f.write_text(good + "cmp16,or_seed,8,,\n")
    with pytest.raises(ToolError, match=f"{f}: cmp16 or_seed given twice"):
        sta.spec("cmp16", f)
    f.write_text("a,b\n1,2\n")
    with pytest.raises(ToolError, match="not a specification"):
        sta.spec("cmp16", f)
    with pytest.raises(ToolError, match="no OpenRCX rules for RC 'nokit'"):
        sta.rc_rules("nokit")
