# The library's Liberty views: how they are characterised

`afslice lib` characterises every cell of the library (`src/afslice/cells/`) from its
Magic extraction with parasitic capacitance and writes one file per corner, named as the
kit names its corners (a cell whose module lists `liberty` in `NOT_YET` is left out and
named by its UNMET line, held by a row of UNMET.md, or the command fails):

| File | Models | Temperature | Supply |
|---|---|---|---|
| `views/lib/afslice__tt_025C_1v80.lib` | tt | 25 C | 1.80 V |
| `views/lib/afslice__ss_100C_1v60.lib` | ss | 100 C | 1.60 V |
| `views/lib/afslice__ff_n40C_1v95.lib` | ff | -40 C | 1.95 V |

The conventions are the kit's (`sky130_fd_sc_hd__tt_025C_1v80.lib`), so a tool mixing the
two libraries sees the same thresholds, slews, units and arc structure. A test bench
written separately from the characteriser, with a Liberty reader of its own
(`tests/indep_lib.py`, `tests/test_lib_independent.py`), re-simulates nine points of every
table of every arc (the four corners, the centre and the middles of the four edges), three
of every input pin's power table, every pin capacitance, leakage state and limit, in every
file, against these rules.

## Units and thresholds

ns, pF, V, nW (leakage), pJ (internal energy: pF x V^2). Delay from the input's 50 % to the
output's 50 %. Transition: the output's 20 %-80 % time, stored as measured
(`slew_derate_from_library : 1.0`). The input is an ideal linear ramp between the rails
whose 20 %-80 % time is the table's `input_net_transition` (full swing in transition /
0.6, the kit's `normalized_driver_waveform` "ramp").

## What the cell's Verilog model decides

Pins, each output's `function`, the arcs and their senses come from the cell's Verilog
model (`views/verilog/CELL.v`; for a kit cell, the kit's `sky130_fd_sc_hd.v`), simulated in
Icarus over every input state. The function is written as a minimal sum of products in
the kit's syntax (`(A&!B) | (!A&B)`). For an output O and an input I, each state of the
other inputs (a *side state*) where flipping I flips O is an arc event; its sense is
positive when O moves with I. One `timing` group is written per sense found: an output
whose sense toward I depends on the side state gets a `positive_unate` and a
`negative_unate` group, with no `when`, as the kit writes xor2, mux2 (S to X) and fa (SUM).

## Bench

Every input is driven by its own ideal source; VPWR = VPB = the corner's supply, VGND =
VNB = 0 (a cell that ties its wells to the rails through its own taps, as af_cmp42_1 does,
has no VPB or VNB pin, and its Liberty no VPB or VNB pg_pin). The output whose tables are
measured carries the table's load; every other output carries the smallest load of the
table's index. One input moves at a time. The tables of an output come from a walk through
the input states that takes every (input, edge, side state) that switches that output once
(for the first output also those that switch no output, for the input pins' power), joined
by the fewest other moves found; where every event switches the output it is the Euler
circuit of the input states. af_cmp42_1's SUM switches in all 160 events, CARRY in 80 (a
walk of 82) and COUT in 48 (a walk of 56). Each event lasts the input ramp plus a settling
time (8 ns, doubled until every output ends the event within 1 % of the supply of its
rail; a run's next copy, at a larger load, starts at the time the one before needed, or
longer where the delays and transitions of the two copies before, extrapolated along the
load, call for it: an output's 50 % crossing plus 2.82 transitions). Each
ngspice run holds one copy of the cell at one table load and one input
transition and walks all of its output's events; it loads the corner's FET models (the
kit's combined model lib, its section for the corner without the legacy discrete devices
no standard cell uses). A run with seven copies, one per load, took 1.5x the time of the
seven runs of one: ngspice steps the whole circuit at the pace of its fastest node. The
pin capacitances are measured on a copy at the middle input transition with every output
at its own table's middle load, walking every event. Where a table run's copy at the middle
load is such a copy (af_cmp42_1, whose outputs are loaded together, and a one-output cell
such as af_mux2_1: the first output's run at the middle input transition), that copy
measures them too, each input source's charge integrated in the deck as the supplies' are
(below); there they were within 0.36 % (af_cmp42_1, at tt, ss and ff) and 0.12 %
(af_mux2_1) of a run of their own, which cost af_cmp42_1 24 to 26 core-s a corner. Any
other cell (af_xnx2_1, whose table copies hold the other output at the smallest load: read
from its middle copy, A's and B's fall_capacitance would be 32 to 43 % low) takes one more
run per cell and corner for them: every event at the middle input transition on a single
copy with every output at its middle load.

A cell whose outputs each have a driver of their own declares it (`LOADS_TOGETHER` in its
module: af_cmp42_1, whose SUM, CARRY and COUT each come from an inverter): its table runs
load every output at the same index position of its own table and measure all of them in
one copy walking every event, one run per load and input transition instead of one per
output. With CARRY and COUT at their largest load instead of their smallest, SUM's delays
at its largest load moved by 1.4 % at most (tt, input transition 0.12 ns, all 160 events).
The entries are defined so: the independent Liberty bench simulates them with every output
at the point's index position too.

ngspice's step control is reltol 1e-4, trtol 0.005 and a 100 ps step cap (`views/char.py`
gives the measurements behind it); a cell may name its own for its table runs where it
was measured to hold (`CHAR_STEP`): af_cmp42_1 takes reltol 1e-3, ngspice's bypass and a
1 ns cap (reltol 1e-3 halved its cost; bypass and the cap took 1.1x to 1.5x less again on
single decks), and keeps its delays within 0.19 %,
transitions within 1.3 % and events' energies within 0.24 fJ of reltol 1e-5 runs. Each
supply source's charge is integrated in the deck on a 1 F node fed by a current-controlled
source, so ngspice's step control covers the integral too (its `INTEG` over the accepted
points was 5 fJ off with the 1 ns cap). A run of its own for the pin capacitances always
takes the default; a table run measuring them takes the step control of its tables.

## Table entries

- **Indices:** the 7 x 7 `index_1` (input transition) and `index_2` (load) of the kit cell
  the cell's module names as its drive reference (`KIT_INDEX`, for af_xnx2_1
  `sky130_fd_sc_hd__xor2_1`), read from the kit's Liberty of the same corner when the
  library is characterised: for each output, the kit cell's output of the same name, else
  its first (the kit sizes the loads per output: fa_1's SUM and COUT differ).
- **cell_rise, rise_transition (cell_fall, fall_transition):** of the group's events that
  make the output rise (fall), the worst (largest) over side states.
- **internal_power** (one group per output and related pin, both senses, as the kit):
  `rise_power` (`fall_power`) is the mean, over the related pin's events that make the
  output rise (fall), of the event's internal energy. Input pins whose events can leave
  every output still get a `power_inputs_1` group: the mean energy of those events, by
  input transition.
- **Internal energy of an event** = the energy the cell's supply pins deliver during it,
  the integral of V x I over VPWR and VPB from the start of the input ramp to the end of
  the event, minus 1/2 x C x V^2 for the load C of each output that switched (the share a
  power tool books as that net's switching power: with it, one rise and one fall of an
  output add up to what the supply delivered). This is the kit's convention for a single
  output (its `fall_power` is about -1/2 C V^2 at large loads).
- **An event that switches n outputs** (af_xnx2_1's X and XN always switch together)
  books on each output an equal share, 1/n, of its internal energy with every output at
  the smallest load, plus all the change its own load makes (its table load against the
  smallest, the other outputs held at the smallest). A power tool adds the internal power
  of every output that toggled: with one output loaded that sum is the event's energy
  exactly, with several it is the first-order (additive) estimate, and the event is never
  counted n times. For a cell measured with its outputs loaded together (see "Bench"),
  every output at the point's index position, each toggled output books its own load's
  term, +1/2 x C x V^2 for a rise and -1/2 x C x V^2 for a fall (the part of the internal
  energy its load sets, as for a single output), plus 1/n of what is left once every
  toggled output's term is taken off (the supply's energy beyond charging the rising
  loads: short-circuit current and inner nodes). The shares add up to the event's energy
  exactly, and a falling SUM's -1/2 C V^2 is not booked on a CARRY that rose in the same
  event.
- **Pass-transistor inputs.** The energy an input like af_xnx2_1's A or B passes from its
  driver to the load is not the cell's: it comes from the driver's supply, which a power
  tool books only as the input net's switching power, from the pin capacitance below.
  Such an output's `rise_power` can be negative (about -1/2 C V^2 at large loads, as
  every `fall_power`). The cell's report measures the power drawn from the drivers.
- **rise_capacitance (fall_capacitance):** the charge the input's source delivers
  (takes back) during its rising (falling) event, divided by the supply voltage, at the
  table's middle input transition (index 4 of 7) with every output at its own table's
  middle load (index_2 position 4 of 7); the worst (largest) over side states.
  `capacitance` is the mean of the two, as the kit's. The middle load, not the smallest,
  because a pass-transistor input's driver charges part of the output load through the
  cell: af_xnx2_1's A and B draw 58 % (tt) to 86 % (ss) more charge at the middle load
  than at the smallest, and in a routed block its outputs carry loads of that order (the
  middle load stands for a loaded output). Taken at the smallest load, the pin
  capacitance left that charge out of the driving gate's load (its delay) and out of the
  input net's switching power. For an input that only drives gates (af_mux2_1's, the
  kit's cells) the load moves the figure by 0.1 % or less.
- **leakage_power:** for each input state, the DC operating point (`.op`, gmin 1e-18 S)
  with the inputs held: the power delivered by every source held above ground (VPWR, VPB
  and each input at 1). `cell_leakage_power` is the mean over the states, as the kit's.
- **max_capacitance:** the load at which the worst output transition of the pin, over
  every arc and the input transitions up to the middle of the table (index 1 to 4:
  0.01-0.1224745 ns), reaches the kit's `default_max_transition` (1.5 ns), interpolated
  linearly in the table; the table's largest load if it never does. Slower inputs are
  left out because a pass-transistor output follows its input: af_xnx2_1 at ss with a
  1.5 ns input is past 1.5 ns at every load, which STA reports as that pin's transition,
  not as a load limit.
  `max_transition` of every pin is the kit's `default_max_transition`.

## The Verilog view's delays

`views/verilog/CELL.v` carries a `specify` block written from the tt Liberty at the
table's middle point (index 4 of 7 on both axes: 0.1224745 ns input transition and the
fourth load): `(I => O) = (rise, fall);` with the worst `cell_rise` and `cell_fall` over
the arc's timing groups, in ns.
