# afslice

Hand-drawn, pitch-matched arithmetic cells for SKY130, abutting `sky130_fd_sc_hd`, signed
off with the kit's own decks and measured beside the kit's cells on the same bench, so
teams building multiplier reduction trees can see whether hand-tiled slices pay.

The cells, each drawn at its minimum-PDP sizing (`reports/CELL_sizing.md`, `make size`),
with a datasheet (`docs/CELL.md`) and its sign-off and comparison beside the kit's cells
(delay, own power, power drawn from the drivers, met1 tracks left free: `reports/CELL.md`):

| Cell | What | Beside the kit's |
|---|---|---|
| **af_xnx2_1** | the full-swing dual-output XOR-XNOR cell of Amini Valashani & Mirzakuchaki (2016, Fig. 3) | xor2_1 + xnor2_1 |
| **af_mux2_1** | the 2:1 mux of the paper's 4:2 compressor (Fig. 8(b)): transmission-gate stage and output inverter, the least-PDP form of the two the sweep benches | mux2_1, mux2i_1 |

## Set-up and use (a fresh machine of this kind)

    make          # creates .venv/ if missing, draws, signs off and reports every cell (tt),
                  # routes the blocks that place them all, times them at their corners and
                  # compares cmp16's STA with ngspice on its extraction (reports/cmp16_e2e.md)
    make test     # the test suite (what .ci/run calls), on every core this process may use

Both need the process kit in `$PDK_ROOT` (sky130A) and the tools of the shared toolchain
notes, "Toolchain facts for SKY130 cell work on these machines" (Magic, netgen, KLayout,
ngspice, OpenROAD-flow-scripts in `$FLOW_HOME`, Icarus, OpenSTA).
Without the kit the tests that need it report `nokit`.

Python: gdsfactory **9.51.0** on CPython 3.12 (pyenv's 3.12.1). gdsfactory 9.46 and later
need Python >= 3.12 (on 3.11 pip silently stops at 9.45.0); 9.51.0 is the newest that
installs here. `pyproject.toml` pins the direct dependencies, `requirements.lock` every
transitive one.

## Commands

    afslice cells                  the registered cells
    afslice cells --circuits       the circuits sized and benched but not drawn yet (none now)
    afslice cells --step STEP      the registered cells a sign-off step covers; the others
                                   named on stderr
    afslice cells --block NAME     the cells block flow/NAME places (its RTL's af_* instances;
                                   flow/views.mk reads it)
    afslice gds CELL -o FILE.gds   draw a cell
    afslice signoff [CELL ...]     every check of each cell (default all) and the block once,
                                   one line each with its figure; exit 1 on a failure
    afslice report CELL            reports/CELL.md beside the kit's cells the cell registers
                                   (a circuit: beside its references, reports/CELL.md, .json)
    afslice lef | lib | contacts CELL    regenerate the committed views (lef and lib: every cell)
    afslice size CELL              transistor sizing for minimum PDP (a circuit: the least
                                   energy x delay) -> reports/CELL_sizing.md
    afslice kitchar                the characteriser on kit cells against the kit's Liberty
    afslice bench-char [CELL ...]  core-seconds of the characterisation per cell per corner
    python -m afslice.block run [NAME ...]  the blocks alone (cmp16, cmp42r): flow, power
                                   check, sign-off, simulation, STA (make block)
    python -m afslice.e2e run      cmp16's STA against ngspice on its extraction (make e2e)
    python -m afslice.bench.references   af_cmp42_1's three reference netlists (make refs)

`afslice lib` (`make lib`) characterises every cell from its Magic extraction at tt, ss and
ff into `views/lib/afslice__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`: 7 x 7 delay,
transition and internal-power tables on the kit's own indices, pin capacitances, leakage
per input state, and max_capacitance, with the kit's thresholds and arc conventions; the
Verilog views' `specify` delays come from the tt file. How each figure is made, and how
internal power is booked when one input event switches two outputs: `docs/liberty.md`.
Its speed (`make bench-char`, ngspice core-seconds per cell and corner, on 4 cores of this
8-core machine with other runs beside it, load about 6): af_xnx2_1 (2 inputs, 2 outputs)
46 at tt, 55 at ss and 49 at ff, af_mux2_1 (3 inputs) 48, 57 and 49 (target 60 per 2-input
cell per corner; the same commands on a busier machine have read up to 1.3x more),
af_cmp42_1 (5 inputs, 3 outputs) 468, 462 and 480, the middle of three runs on 2 cores
beside other runs, which spread from 443 to 581 (target 300: UNMET.md says why it is not
met). Each run of the characterisation is made once per key in the store (`afslice lib`,
the sign-off's re-simulated row and the tests share it); `bench-char` runs every one
afresh. `afslice kitchar` (`make kitchar`)
characterises the kit's xor2_1, xnor2_1, mux2_1, fa_1, xor3_1 and maj3_1 the same way and
compares them with the kit's Liberty: `reports/characteriser_vs_kit.md`.

`afslice signoff CELL` runs on each cell: Magic DRC (drc(full)), the kit's KLayout deck
(feol, beol, offgrid) and the project's own KLayout deck (`src/afslice/tech/afslice.drc`: the
rules of the table that neither of the others tests on a cell, at their drawn values, the
kit cells' own faults subtracted) on the cell between kit `tapvpwrvgnd_1` taps and in an
abutment array (mirrored neighbours, a flipped second row); which tool tests each rule is
`docs/rules.md`, written by `afslice rules` (`make rules`) from a planted case past each
rule's limit; the kit's KLayout deck on the cell beside every
single-row kit cell (each kit cell against each edge with each of its sides; the kit cells'
own faults subtracted), which caught af_xnx2_1 carrying npc to its edge where the kit's
conb_1 and and2_0 step theirs in; for a cell whose module declares ABUT (af_cmp42_1: COUT at
its right edge meets the next slice's CIN at its left edge), two copies abutted
(`afslice.chain`): netgen LVS of their extraction against two instances of the hand
schematic chained, and their extraction with parasitic C simulated at tt over every input
state of the pair (a Gray-code walk: 512 states, about 100 core-seconds) against two
instances of the Verilog model chained; netgen LVS against the hand-written schematic, with
every device's W and L equal; the single-contact list against `reports/CELL_contacts.md`;
the paper's bench (every ordered pair of distinct input states: 12 transitions for two
inputs, 56 for three; beyond three inputs every single-input toggle from every state, 160
for af_cmp42_1's five, in chunks of at most 56, at the module's STATE_TIME) on the
Magic-extracted netlist with parasitic C at the corners the datasheet lists (tt, ss, ff,
sf, fs), against the Verilog model in every input state and the datasheet's swing margin
(af_cmp42_1's five corners: about 320 ngspice core-seconds, 50 to 108 a corner, ss the
most); its MACRO in the library LEF against a regeneration; each corner's Liberty read by
OpenSTA and the cell's middle row re-simulated; a KLayout XOR against every kit cell. Then,
once for all the cells asked for, each block that places one of them (`flow/cmp16`,
`flow/cmp42r`, `afslice.block`): OpenROAD on sky130hd, the power check (every supply pin of
every placed instance on its own net's rail alone), Magic/KLayout DRC and Magic+netgen LVS
of the merged GDS, Icarus against the RTL, STA at every corner of the flow specification;
each cell's instances must survive synthesis to the routed netlist, and every cell the
block step covers must be placed by a block. The tool runs go in parallel, one per core, and each
check's line is printed as it finishes. The cell-level sign-off (`afslice signoff
af_xnx2_1 --skip block`, 19 checks) took about 59 s of wall time on this 8-core machine and
about 79 s when limited to 2 cores with `taskset -c 0,1` (medians of three runs, 2026-12-19),
most of it the kit-neighbour deck, which runs on one core (`make bench-signoff` measures it).

A step a cell's module lists in `NOT_YET` (no cell lists one today) is not run on
it: its line reads, for a cell CELL left out of the Liberty, `UNMET liberty  CELL: not in
the Liberty yet (UNMET.md: ...)`,
neither a pass nor a failure, while a row of UNMET.md's mission table holds the step
(`holds` of its item in `src/afslice/mission.py`), and FAIL without one. `afslice lib`,
`bench-char`, the block's cell list, e2e and the tests over every cell name such a cell by
that line instead of leaving it out.

Every gate of the project (each check's limit, and the tests holding it just inside and
just past on each side) is listed in `docs/gates.md`.

## The blocks

Each block is a folder of `flow/` (its RTL, bench, SDC and `config.mk`); `flow/Makefile`
(`BLOCK=NAME`), `views.mk` (the block's cells: the af_* masters its RTL instantiates, and
their views), `block.mk` (the ORFS settings every block shares) and the hooks
(`dont_touch.tcl`, `pre_pdn.tcl`, `post_pdn.tcl`) serve them all. `make block` runs every
block into `build/block/NAME`.

`flow/cmp42r` is a registered 8-bit row of af_cmp42_1 (x1..x4[7:0] and cin in flops, each
slice's COUT routed to the next one's CIN, sum, carry and cout to flops), placed where the
placer likes among the kit's single-height cells: the floorplan adds rows of the library
LEF's SITE afslice_dbl (`ADDITIONAL_SITES`); `pre_pdn.tcl` hides them from the PDN step
(pdngen would draw a 5.44 um row's top rail as VPWR where the unithd rows need VGND) and
`post_pdn.tcl` puts them back as segments clear of the power grid's via stacks on their
middle rail (a stack there would meet the slice's met2), with the kit's taps in the columns
cut out (the platform's tapcell checkerboard leaves no gap a slice fits in). Its bench
checks sum + 2 carry + 256 cout against the inputs' sum besides RTL against netlist.
`python -m afslice.block run cmp42r` (18 December 2026, 8 cores with other runs beside it):
8 af_cmp42_1 among 122 kit cells (50 dfrtp_1, 51 clkdlybuf4s50_1 the hold repair added,
15 clkbuf, 6 buf) and 96 taps in 3 columns, 51.8 % utilisation; the 12 double-height rows
came back as 36 segments; every one of 1290 supply pins on its own net's rail; 0 Magic and
0 KLayout DRC errors on the merged GDS; LVS match; RTL, synthesised and routed netlists
agree over 2000 seeded cycles; setup/hold slack (6 ns clock) tt +3.574/+0.502 ns, ss
+2.586/+0.735, ff +3.991/+0.322; the flow took 222 s, LVS 72 s, DRC 18 s.

`flow/cmp16` is a registered 16-bit unsigned
comparator built on every row cell: per bit an af_xnx2_1 gives a^b and its complement, an
af_mux2_1 ripples "greater" from the LSB, eq is the AND of the complements in kit cells.
OpenROAD-flow-scripts takes it to a routed, merged GDS on sky130hd (fixed OR_SEED; the
routed DEF is the same on 2 and 8 cores): 16 af_xnx2_1 and 16 af_mux2_1 placed and routed,
56 % utilisation, 0 Magic and 0 KLayout DRC errors, LVS match (Magic extraction + netgen
against openroad's netlist), and the RTL, the synthesised and the routed netlists agree
with each other and with the bench's own comparison on 2000 seeded random cycles. The flow
takes about 1.5 minutes on 8 cores.

**The flow specification** (`flow/spec.csv`) gives per block the clock (8 ns), input and
output delays (1.6 ns), input transition (0.1 ns), max transition (1.5 ns), capacitance
(0.1 pF) and fanout (10), the derates (0.95 early, 1.05 late) and the corner/RC pairs: tt
with the kit's nominal OpenRCX rules, ss with maximum, ff with minimum (the kit's
`*.calibre` rule files). The block's SDC carries them; the block's sign-off reads the SDC
(and the one the flow ended with) in tclsh with every SDC command recorded, asks the flow's
make for its platform, seed, RC rules and SDC file, and times the routed block in OpenSTA
at each corner with its RC, checking that the libraries and rule files openroad read are
the specification's. Slack (`reports/cmp16_e2e.md`): tt setup +3.692 ns, hold +0.619; ss
+0.596, +1.185; ff +5.040, +0.417.

**The Liberty end to end** (`make e2e`, `python -m afslice.e2e run`, about 5 minutes on
8 cores; `python -m afslice.e2e run --work build/test_block/main/cmp16` made the
committed report on 18 December 2026, 6.6 minutes on 6 cores): OpenSTA with the library's Liberty and the block's routed parasitics against
ngspice on Magic's flat extraction of the same routed GDS with parasitic C (kit cells from
their layout, every side load in place). The three worst register-to-register paths
through the library's cells that a vector can exercise (OpenSTA lists two worse ones
first: a mux select and its data input switching from the one flop, which no vector makes
switch as timed) are found by a seeded search over the block's logic (the Liberty
functions) and simulated at tt and ss, each on its cone of the flat extraction (the
path's cells, every other cell on the path's nets and on the nets those cells drive, the
drivers of inputs that reach it through a channel, every element on those nodes, every
other net held at its exercised level: within 0.031 % of the whole block on every
committed path, where a test holds 1 %; the power runs stay on the whole block): STA /
ngspice is 0.951, 0.944, 0.947 at tt and
0.969, 0.967, 0.975 at ss (limit 1 +- 0.10). STA is early where af_xnx2_1 passes its input
flop's drive to its outputs: the next mux's select-to-output delay is 0.24 ns in STA and
0.34 ns simulated (`docs/af_xnx2_1.md`). Power at tt over 16 seeded cycles (Icarus VCD of
the routed netlist in OpenSTA's `report_power`, against the energy ngspice's supply
delivers): 478.1 uW against 544.3 uW, 0.878 (limit 1 +- 0.15); the library's cells draw
8 % of it. af_xnx2_1's A and B capacitance is characterised with its outputs at the
table's middle load for this (it was 15 % short of the simulated power with the outputs at
the smallest load): `docs/liberty.md`.

## Adding the library to a team's flow (OpenROAD-flow-scripts, sky130hd)

The worked example is `flow/cmp42r/config.mk` with `flow/block.mk` and `flow/views.mk`,
which it includes; a team's own `config.mk` can set the same variables directly.

Files to copy beside the design (the GDS is not committed: `make gds` draws every cell into
`build/CELL/CELL.gds`):

| file | for |
|---|---|
| `views/lef/afslice.lef` | every cell's MACRO and the slice's SITE afslice_dbl |
| `views/lib/afslice__tt_025C_1v80.lib` (and the ss, ff files for other corners) | synthesis, the resizer, STA |
| `build/CELL/CELL.gds` | the merged GDS |
| `views/spice/CELL.spice` | LVS of the merged GDS |
| `views/verilog/CELL.v` | gate-level simulation |
| `flow/dont_touch.tcl`, `flow/pre_pdn.tcl`, `flow/post_pdn.tcl` | the hooks below |

The config variables:

    export ADDITIONAL_LEFS = .../afslice.lef
    export ADDITIONAL_LIBS = .../afslice__tt_025C_1v80.lib
    export ADDITIONAL_GDS  = .../af_cmp42_1.gds ...
    # the kit's own cell GDS (the platform's copy gives licon.8a errors in Magic), then ours;
    # `override`: the platform config sets GDS_FILES after the design config is read
    override GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds .../af_cmp42_1.gds
    export GDS_FILES
    # synthesis maps no logic onto the library's cells: the RTL instantiates them
    export DONT_USE_CELLS += af_*
    # the hooks; dont_touch.tcl checks that each cell named in AF_CELLS is still there
    export AF_CELLS          = af_cmp42_1
    export PRE_FLOORPLAN_TCL = .../dont_touch.tcl
    export PRE_PDN_TCL       = .../pre_pdn.tcl
    export POST_PDN_TCL      = .../post_pdn.tcl
    # only where the design places af_cmp42_1 (two unithd rows high):
    export ADDITIONAL_SITES  = afslice_dbl
    export TAPCELL_TCL       =

What each hook does and why:

- `dont_touch.tcl` (before floorplan, and again after PDN) marks every af_* instance
  dont-touch, so the resizer neither resizes, clones nor removes one; instantiate the cells
  in the RTL with `(* keep *)` so synthesis keeps them too.
- `pre_pdn.tcl` lifts dont-touch for the PDN step (global power connection skips
  dont-touched instances) and removes every row of a site other than unithd: pdngen draws
  a followpins rail along both edges of every row and takes each row as VGND at its bottom
  and VPWR at its top, so a 5.44 um afslice_dbl row would put VPWR where the unithd row
  above its middle needs VGND.
- `post_pdn.tcl` puts those rows back as segments clear of the power grid's via stacks
  (a stack on a slice's middle rail would meet its met2), places the kit's tapvpwrvgnd_1
  taps in the columns cut out and at row ends (every point of a row within 14 um of a tap),
  and sets dont-touch again. That is why `TAPCELL_TCL` is empty: the platform's tapcell
  checkerboard leaves no gap a 34-site slice fits in both of its rows. A design without
  the slice has no other rows, and the hook places no taps then; keep the platform's
  tapcell step.

For LVS, extract the merged GDS with Magic and compare it in netgen with a netlist openroad
writes from the final ODB, reading the kit's cell SPICE and `views/spice/CELL.spice`
(`afslice.block.lvs`); the flow's own `make lvs` fails as installed (shared toolchain
notes).

## The 4:2 slice

af_cmp42_1, the paper's 4:2 compressor (Fig. 8(a): two XOR-XNOR stages, four 2:1 muxes;
X1+X2+X3+X4+CIN = SUM + 2(CARRY+COUT), COUT independent of CIN) is sized as one circuit and
drawn as one double-height cell: 34 sites x 2 rows (15.64 x 5.44 um, 85.08 um²) on the
library's own site `afslice_dbl` (0.46 x 5.44 um, declared in the library LEF), VGND on
both outer rails and VPWR shared in the middle, the kit's row template in each row. Its
Verilog model, hand schematic (50 transistors) and datasheet (`docs/af_cmp42_1.md`: the
polarity plan, which drops every select inverter and takes SUM and CARRY from their mux's
inner node, and the floorplan) are in the usual places; `src/afslice/cells/af_cmp42_1.py`
draws it from the library's own drawn stages and registers it. CIN enters at its left edge
and COUT leaves at its right edge on met1 stubs at one height (0.85 um), so slices abutted
in a row chain COUT to CIN with no routing; the slice carries its own well taps (its last
two sites), so such a chain needs no kit tap between slices, and it has no VPB or VNB pin.
Its place in a routed block is `flow/cmp42r` (The blocks).

**The five-input bench**: every ordered pair of the 32 states (992 transitions), extracted
kit buf_1 drive and load, 2 ns a state (4 ns at ss), in chunks of at most 56 transitions
each from its first state's DC point, one ngspice thread a chunk, the chunks of a netlist
in parallel on the cores there are. Delays run to an output's last crossing in the state
(a glitch settles there) and only from the inputs the output depends on; every output is
sampled a quarter state early too, and a state too short for a netlist fails the verdict.

**The references** (`make refs`, `src/afslice/bench/references.py`): (A) the slice's RTL
(`flow/cmp42`) through the flow's own synthesis for sky130hd, which maps it to two kit fa_1
and eight inv_1 (one on each input and output); (B) two chained kit fa_1; (C) today's drawn
cells composed (2 af_xnx2_1, 4 af_mux2_1, a kit inv_1), all extracted, every net joining two
cells with the same 1.0 fF route the slice's estimate gives its nets between stages.

**Sizing** (`afslice size af_cmp42_1`, `reports/af_cmp42_1_sizing.md`): 32 grid points and
two rounds of group moves on a seeded walk of 224 transitions (every single-input toggle
from every state, and 32 multi-input pairs each way), parasitics estimated from the row
template and the drawn cells' wiring; each candidate checked at tt, ss, ff, sf and fs; the
least energy x delay chosen and confirmed on the whole bench (ranking walk 782.1 ps, whole
bench 785.9 ps at tt). About 25 minutes on 8 cores.

**Against the synthesised slice** (`afslice report af_cmp42_1`, `reports/af_cmp42_1.md`,
about 8200 ngspice core-seconds: 20 minutes on 6 cores), at tt:

| Netlist | Area (um²) | Worst delay (ps) | Energy own + drivers (fJ) |
|---|---|---|---|
| af_cmp42_1 drawn, extracted (Magic, parasitic C) | 85.08 | 891.7 | 72.2 + 45.6 |
| af_cmp42_1, schematic with estimated parasitics | 70.07 (estimated) | 785.9 | 65.1 + 43.3 |
| (A) the flow's synthesis | 70.07 | 1160.5 | 109.1 + 11.0 |
| (B) two kit fa_1 | 40.04 | 1130.4 | 54.0 + 26.2 |
| (C) today's cells composed | 86.33 | 948.6 | 80.7 + 63.4 |

The drawn slice against (A): worst delay 0.77x, energy 0.98x (own 0.66x), area 1.21x, at
ss 0.76x and 0.98x; its targets (0.75x, 0.85x, 1.00x) are not met, nor the schematic's
(0.65x, 0.75x): UNMET.md. Against (B): 0.79x the delay, 1.47x the energy, 2.12x the area.
From its bare schematic to its extraction the slice slows 2.27x (kit fa_1 alone 1.63x);
from the sizing's estimate 1.13x. A test re-simulates every output's worst arc of each
netlist at tt and ss, and the first chunk's energies, in a deck of its own
(`tests/test_cmp42_independent.py`).

## Adding a cell

Write its layout (`src/afslice/cells/CELL.py`: `build()`, `width()`, `area()`, the widths
it draws and holds, its sizing grid, its kit index and comparison cells, its targets),
its hand schematic (`views/spice/CELL.spice`), its Verilog model (`views/verilog/CELL.v`)
and its datasheet (`docs/CELL.md`), and register it in `src/afslice/cells/__init__.py`.
Then `make size` (reports/CELL_sizing.md), `afslice contacts CELL`, `make lef lib` (the
library LEF and Liberty files gain its MACRO and cell) and `make` (sign-off, block,
reports/CELL.md). Sign-off, views, reports, the tests run over every cell and the block's
machinery pick it up; a block's RTL (`flow/cmp16/cmp16.v`, or a new block's) must place
it, since the sign-off checks that every registered cell is in a block. A view or the block not ready yet: list the
step in the module's `NOT_YET` and give UNMET.md's mission table a row holding it.

## Layout of the project

| Path | What |
|---|---|
| `src/afslice/tech/` | layer map (`layers.py`), relaxed-rule table (`rules.csv`: kit rule, minimum, margin, drawn), the own KLayout deck for the table's rules no other tool tests on a cell (`afslice.drc`), li1/met1/met2 cross-sections (`xsections.py`) |
| `src/afslice/cells/` | row template (`row.py`, every height from the rule table), the drawing parts every cell uses (`parts.py`: strips, gates, poly contacts, li1 pads, met1 landings and lanes) and the cells |
| `src/afslice/tools/` | one wrapper per tool (Magic, netgen, KLayout DRC, ngspice), each returning a result; the core budget every tool run holds and what each run costs (`make bench-ci`'s ledger) |
| `src/afslice/views/` | LEF writer (pins, OBS, antenna areas from the connectivity in `nets.py`), the cells' logic from their Verilog models (`logic.py`), Liberty characterisation (`char.py`, own ngspice benches) and files (`liberty.py`), the Verilog views' delays (`verilog.py`) |
| `src/afslice/bench/`, `qa/` | the paper's bench for any number of inputs (several DUT copies per ngspice run), kit-cell extraction, single-contact QA, met1 tracks left free, kit-copy XOR, fault injection, the characteriser against the kit's Liberty (`charvskit.py`), each rule's probe and which tool tests it (`coverage.py`) |
| `src/afslice/sizing.py` | `afslice size`: the bench on the hand schematic over the cell's grid of widths (its `SIZING`), with estimated parasitics, corners checked, local refinement; the cell's alternative forms (its `FORMS`) compared first |
| `studies/` | schematics of forms benched but not drawn (af_mux2_1's complementary stage) |
| `views/{lef,lib,spice,verilog}` | the library's views, one folder per view as the kit's `libs.ref` |
| `flow/spec.csv` | the flow specification: per block its clock, delays, limits, derates and corner/RC pairs |
| `flow/Makefile`, `views.mk`, `block.mk`, `*.tcl` | the blocks' flow (`BLOCK=NAME`), views, shared ORFS settings and hooks |
| `flow/cmp16/`, `flow/cmp42r/` | the OpenROAD blocks: a registered 16-bit comparator (the row cells), a registered 8-bit 4:2 compressor row (the slice on double-height rows) |
| `src/afslice/circuit.py`, `bench/references.py`, `flow/cmp42/` | a circuit of many stages beside its references: the slice's comparison, (A) (B) (C) built by command |
| `src/afslice/mission.py` | the mission's items and what shows each built: UNMET.md's table of what is not |
| `src/afslice/block.py`, `sta.py`, `e2e.py` | the block's flow, sign-off and simulation; the specification and STA at its corners; the Liberty end to end (paths and power against ngspice) |
| `docs/gates.md` | every gate of the project, its limit and the tests holding it on each side |
| `tests/cases/`, `tests/fixtures/` | inputs we write / copied from elsewhere (`make fixtures`) |

| `src/afslice/store.py` | a cell's files (views, datasheet, build folder) and the artefact store every step reads (below) |
| `src/afslice/qa/cicost.py` | `make bench-ci`: what the test suite costs, per file, test and step (`reports/ci_cost.md`) |

Build products (GDS, extraction, DEF, logs) go to `build/` and are never committed.
Figures not yet met: `UNMET.md`.

## The store, the core budget and the test run

`afslice.store` is the low module every step reads for a cell's files and for what is made
from them. An expensive artefact (a cell's drawing, its extractions, each sign-off
simulation run, a kit cell's extraction, the slice's references, a block's whole flow with
its sign-off) is made once and kept in `build/store` (`AFSLICE_STORE` moves it), in a
folder keyed by the hash of everything that makes it: its kind, name and parameters, every
input file's content, every file of `src/afslice`, the kit and the tools. Whoever asks next
(the same process, another pytest-xdist worker, `afslice signoff` started by a test) waits
on the key's file lock while the first makes it, then is served; a folder is served only
while every file has the bytes its manifest lists, and an artefact made from a file that is
not the project's own (a test's damaged copy) or while a test has patched the project (a
planted fault) is made in the caller's folder and never stored. A fresh clone starts with
an empty store, so CI regenerates every view and compares it with the committed one.

Every tool process (ngspice, Magic, KLayout, netgen, OpenROAD, the flow's make) holds a
slot of one core budget while it runs, one per thread it runs (`afslice.tools.slots`; the
flow's NUM_CORES slots for ORFS): N cores never run more than N of them, however many
threads and workers ask. `make test` runs the suite on pytest-xdist, one worker per core
of the process's CPU affinity (`taskset` sets it), the costliest tests started first
(`tests/conftest.py`), each worker building in its own folder (`build/test/...`) and all
sharing one budget and one store. A clean-ci (`../shared/tools/clean-ci`, empty HOME, the
machine otherwise idle) took 942 s and 1,101 s under `taskset -c 0-7` (52b1cd4, cbefaf5)
and 3,134 s under `taskset -c 0,1` (6e39925), 1828 tests passed each time
(`reports/ci_cost.md`). `make bench-ci CPUS=0,1` (or `CPUS=0-7`) runs the suite
the same way under `taskset` and writes that core count's section of `reports/ci_cost.md`:
wall and core-seconds per test file, per costly test and per store step, and what an added
cell or block costs.
