"""The ngspice wrapper: a .meas that finds no crossing is a missing figure (ngspice goes on),
any other ngspice error is a one-line ToolError naming the log. Plain R-C decks: no kit."""
import pytest

from afslice.tools import ToolError
from afslice.tools.ngspice import simulate

RC = """* RC step
v1 in 0 PWL(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n
.meas tran t_half TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
{extra}
.end
"""


def test_found_measure_is_returned(tmp_path):
    m = simulate(RC.format(extra=""), tmp_path)
    assert m["t_half"] == pytest.approx(1e3 * 1e-12 * 0.693, rel=0.05)


def test_measure_without_crossing_is_missing_not_fatal(tmp_path):
    # v(out) never reaches 2 V: ngspice prints "Error: measure ... out of interval" and goes on
    m = simulate(RC.format(extra=".meas tran t_never TRIG v(in) VAL=0.5 RISE=1 "
                                 "TARG v(out) VAL=2 RISE=1"), tmp_path)
    assert "t_never" not in m and "t_half" in m
    assert "Error: measure" in (tmp_path / "deck.log").read_text()


@pytest.mark.parametrize("extra", [
    # ngspice exits 1 here: the tool wrapper's failure
    "x1 out 0 no_such_subckt",
    # ngspice exits 0 here, printing "Error: RHS ... invalid": only the log shows it
    ".control\nrun\nlet x = v(nowhere)\n.endc"])
def test_other_ngspice_error_is_one_line(tmp_path, extra):
    with pytest.raises(ToolError) as e:
        simulate(RC.format(extra=extra), tmp_path)
    msg = str(e.value)
    assert "\n" not in msg and str(tmp_path / "deck.log") in msg


# A switch that closes on its own output once the source steps past its threshold: the
# transient cannot find a step that converges at 1 ns (a circuit found by trying).
STUCK = """* a transient that stops early
v1 in 0 PWL(0 0 1n 0 1.000000001n 1)
s1 out 0 out 0 sw1
.model sw1 sw vt=0.5 vh=0 ron=1e-6 roff=1e12
r1 in out 1
c1 out 0 1e-30
.tran 1p 5n
.meas tran v_end FIND v(out) AT=4n
.end
"""


def test_transient_stopped_early_names_its_cause(tmp_path):
    """ngspice gives up ("Timestep too small", "run simulation(s) aborted") and exits 1 with
    memory statistics on its last lines: the error names the log and ngspice's cause, not
    the last line. An earlier run's log in the folder does not speak for a later one."""
    with pytest.raises(ToolError) as e:
        simulate(STUCK, tmp_path)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{tmp_path / 'deck.log'}: ngspice: ")
    assert "Timestep too small" in msg and "pages" not in msg
    # the same folder, a deck that runs: its figures, not the old log's error
    assert "t_half" in simulate(RC.format(extra=""), tmp_path)
