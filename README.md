# Volinv

Volinv sizes bias and amplifier blocks for the IHP SG13G2 process at 3.3 V with the EKV inversion-factor
method, and carries them to views that the sign-off command judges. The first block is volinv_betaref, a
trimmed 10 uA beta-multiplier reference built from sg13_hv devices. A PMOS-input five-transistor OTA that the
reference biases comes next.

## Set up and run

You need a machine with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice, xschem, KLayout, Magic, patch, openvaf
and the sign-off command `signoff` on the PATH. Two commands set up a fresh machine and run the main job:

```
make install
make design
```

`make install` checks the tools and the kit first and stops before pip when one is missing. It then names
the Python that it installs the package into (`python3`, or the one set in `PYTHON`), installs the package
and its dependencies with pip, and makes two Python 3.12 virtual environments: `.venv-cace` with CACE 2.13.0
for the characterisation and `.venv-pex` with klayout-pex 0.11.1 for the extraction. Python 3.12 is taken
from `PYTHON312` when you set it, else from `python3.12` on the PATH, else the newest 3.12 that pyenv holds,
and `scripts/python312.sh` prints the one that it finds. A `PYTHON312` that is not a working 3.12 is
reported and no other is tried. The last lines say of each environment whether it was built, was already
present, or could not be built and why. Where either cannot be made, the install goes on and the target
that needs it takes its stand-in path.

`make design` fits the EKV parameters to the kit's PSP models, sizes the block, writes the schematic,
netlist and testbenches, draws the layout into `build/gds/`, extracts it, and checks the sizing equations
against ngspice operating points of the schematic. It ends with a summary of the block and the path of
every report that it wrote. `make summary` prints the summary again.

| figure | source |
|---|---|
| Iout at tt_typ, with its trim code and error | the trim table `data/trim/codes.csv` |
| Rs and how it was chosen | `[sizing]` of the design record |
| R* bound, the condition that sets it, and the drawn R* | `[sizing]` and the RSTAR entry of the design record |
| area, width times height | the bounding box of the top cell of `build/gds/volinv_betaref.gds` |
| prediction misses | the pending rows of `doc/prediction_report.md` |
| extractor, with its wiring total | `build/pex/extractor.txt` |

The summary fails on a missing or unreadable input rather than print a figure without it. A report older
than the design record, and older than the start of the last `make design` (the stamp
`build/design.start`), is named stale in place of its figure, and the summary then exits with 1.

Every per-block target takes the block from `BLOCK` (default `betaref`), and the design record
`designs/BLOCK.toml`, the cell `volinv_BLOCK` and the sign-off configuration `signoff/BLOCK.toml` follow
from it. `RECORD` overrides the record alone, as in `make write RECORD=designs/other.toml`. `WORKERS` sets
how many ngspice runs go at once and defaults to the number of cores.

One command runs the tests:

```
make test
```

`make test` spreads the tests over every core with pytest-xdist (`pytest -n` with the core count and
`--dist loadgroup`), and it fails when the plugin is missing. Tests that share a costly fixture, such as a
sizing or a drawn layout, carry one `xdist_group` mark, so that one worker builds the fixture and runs them
all. Every worker has a temp folder of its own, because the kit's PCell library writes a fixed file in the
temp folder as KLayout loads it. You can run a single file serially with `python3 -m pytest tests/test_fit.py`.

## Sign-off

The project needs the sign-off command `signoff`. `make signoff` runs `signoff run signoff/betaref.toml`,
which checks the layout (DRC and LVS) and simulates every row of the specification on the extracted netlist
`build/pex/volinv_betaref.spice`, so run `make pex` first. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, the list of rows and parts that are not met or not
built yet, each with its reason. No release is cut while that list holds a row.

Run `make datasheet` after a sign-off run. The datasheets (`doc/datasheet.md` for the reference and
`doc/datasheet_ota5t.md` for the OTA) name the run, take HEAD as its commit only when every input that
signoff hashed is unchanged, and say so when the run is older than the last change of the layout's sources.

The limits belong to the specification. They are locked in `signoff/betaref.limits.toml` and
`signoff/ota5t.limits.toml`, which are copies of the project's shared lock, and are never edited here.

## Flow

| target | what it does | writes |
|---|---|---|
| `make fit` | ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos at tt, ss, ff, sf and fs, at -40, 27 and 125 C, over L 0.5 to 8 um, the kit's least L and every L drawn in any record of `designs/`, fitted on gm/ID against ID and merged into the table | `data/ekv/sg13_hv.csv`, `doc/fit_report.md`, `doc/fit_gm_id_*.svg` |
| `make fit-timing` | the whole fit on every core and then on one, with the time of each | `build/fit-timing/` |
| `make size` | the sizing of volinv_betaref from the fitted table, with ngspice runs that find the Rs for 10 uA, split the gap between it and the EKV Rs, and sweep R* at the condition that sets its bound | `designs/betaref.toml`, `doc/sizing_report.md` |
| `make write` | the xschem schematic and symbol from the design record, netlisted by xschem | `xschem/`, `netlist/volinv_betaref.spice` |
| `make cace` | the CACE datasheet and testbenches, from the design record, the locked limits and the trim table; every file is rendered before the first is written, so a bad trim table or limit leaves the old set whole | `cace/` |
| `make trim` | the 27 C trim code of each of the fifteen corners, picked from ngspice runs of every code | `data/trim/codes.csv` |
| `make benches` | the ngspice testbenches from the design record, with the mc deck at the code of tt_typ | `benches/` |
| `make layout` | the layout, drawn with klayout.db from the kit's PCells | `build/gds/volinv_betaref.gds` |
| `make predict` | predicted IF, gm/ID and gm of every saturated device, Ron of the ON trim switches and the start-up leakage against the ngspice operating point of the schematic netlist at every MOS corner and -40, 27 and 125 C | `doc/prediction_report.md` |
| `make summary` | the summary that ends `make design`, read from the files that it wrote; it fails on a missing or garbled input and names a stale one | (prints only) |
| `make pex` | `make write` and `make layout`, then the extraction with klayout-pex in 2.5D mode and with the project's Magic script `pex/extract.tcl`; the klayout-pex netlist is kept unless klayout-pex cannot run, loses a device or holds under half of Magic's wiring capacitance, which signoff refuses; the elements are written in a sorted order, so two extractions of one layout give the same netlist | `build/pex/volinv_betaref.spice`, `build/pex/extractor.txt`, `build/pex/nets.csv` |
| `make pex-again` | `make pex` with the extractor that `build/pex/extractor.txt` says the last `make pex` chose, for the copies of the planted faults | as `make pex` |
| `make layout-rules` | the project's layout rules on the built layout: a closed tap ring around every device group, the common centroids of M1:M2 and M3:M4, a dummy at each row end, LU.b and the wide-line spaces; one line per rule with its worst value and place, and a non-zero exit on a violation or a missing input | (prints only) |
| `make lvs-klayout` | the kit's KLayout LVS deck on the layout against a CDL netlist written from the design record; it prints the deck's match line and fails on a mismatch | `build/lvs/` |
| `make signoff` | the sign-off run | `build/signoff/` |
| `make lef` | the LEF of the layout, with each port as a PIN on Metal1 and OBS as the merged metal less every pin grown by one spacing; copy it to `lef/` when the layout changes, since signoff's rebuilt check holds the committed LEF to the one built | `build/lef/volinv_betaref.lef` |
| `make veriloga` | the Verilog-A model compiled with openvaf | `build/veriloga/volinv_betaref.osdi` |
| `make datasheet` | the datasheet of the block from its sign-off run (`build/signoff/BLOCK`: `spec/values.csv`, `report.json`) and `build/pex/extractor.txt`, with every row of the specification, its worst value and place, the layout picture, plots from the generator's own ngspice runs on the extracted netlist, and every row of `signoff/pending` as open; it fails on a missing or garbled input and writes nothing then | `doc/datasheet.md` and its pictures (`BLOCK=ota5t`: `doc/datasheet_ota5t.md`) |
| `make extraction-report` | the capacitance of the ten largest nets from both extractors and signoff's wiring_fF, after a sign-off run on the same layout | `doc/extraction.md` |
| `make characterize` | every simulated row of the specification through CACE from `cace/volinv_betaref.yaml`, or through plain ngspice where CACE cannot start; the report names the path | `doc/characterization.md`, `doc/characterization_*.svg` |
| `make crossings` | the op bench on the extracted netlist at the crossings of the corner ranges (ss -40 C 3.0 V, ff 125 C 3.0 V, ss_bcs and ff_wcs at both temperature extremes), run outside CI | `doc/crossings.md` |
| `make temperature-study` | the drift, trim and hot op benches on the starting rppd design and on its three attempts (rsil in the fixed part, rsil in every piece, M1 and M2 at IF 1 with rsil in every piece), run outside CI | `doc/temperature_study.md` |

Every target runs a command of `volinv` (`python3 -m volinv`), and `volinv --help` lists them. A
command names its block with `--block NAME` (betaref when none is given) or takes it from the record
given with `--record PATH`, and `volinv COMMAND --help` gives its options, for example
`volinv predict --block betaref --corners tt --temps 27 --report build/prediction.md`. Their `--workers`,
like `WORKERS` in the Makefile, defaults to the number of cores (`make fit WORKERS=2`). Every run has its own folder under `build/` and one ngspice thread. The first line of a
generated file names the command that wrote it without the worker count, which changes nothing in the file.

## EKV table

The sizing and the prediction check read the fitted parameters from `data/ekv/sg13_hv.csv` at any length
and temperature inside the fitted ranges. A point between the fitted rows is interpolated from its
neighbours, linearly in temperature and in log L for the length. n, VT0 and the residual are interpolated
linearly, Ispec and Ua in log, and kp follows from Ispec, n and UT at the point. A point outside the
ranges, or a corner or device that the table does not hold, stops the step with a message that names the
table and the point, and the fit command that adds it.

A fit merges its rows into the table named by `--out`. It replaces only the rows of the cases that it ran,
keeps every other line as it was, and adds a comment line that names its command. For example,
`volinv fit --corners ss --temps 75 --lengths 3` adds one case per device to the committed table. The
table is written to a temporary file and renamed, so a run that fails or is interrupted leaves the old
table whole. Ctrl-C (SIGINT) or SIGTERM during `volinv fit` or `volinv trim` ends every ngspice
run that the command started and prints one line that says what was interrupted and that the table is
unchanged. The command then exits with 130 or 143 and leaves no temporary file beside the table. A run that covers every row of the table writes it afresh under its own command, as
`make fit` does. The fit report (`--report`) covers only the cases of the run that writes it.

Every generated file says so in its first line and names its generator, and a committed one names the
command that wrote it (a bench deck names the module). The tests regenerate the committed files and
compare, and they run every named command with `--help` to check that it still exists and takes the
options that the line gives. Edit the generators, the sizing choices in `volinv/betaref/size.py` or the
`[input]` table of `designs/ota5t.toml`, never the generated files.

The design record `designs/betaref.toml` is the single source of the block. The schematic, the layout
and the testbenches all read their sizes and connections from it.

## volinv_ota5t

The second block is a PMOS-input five-transistor OTA with an nMOS mirror load, biased by volinv_betaref.
The reference's IOUT sinks its 10 uA from the diode M6 at pin IBIAS, and the tail M5 is a whole number
of units of M6. The pair sits in an n-well of its own on TAIL.

| port | direction | use |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | |
| INP, INN | input | non-inverting and inverting inputs |
| OUT | output | single-ended output, 1 pF load |
| IBIAS | input | drain of the diode M6, fed by the reference's IOUT |

`make size BLOCK=ota5t` sizes it in the order of the worked example (I/gm Design Methodology, sizing of
the OTA) and writes `designs/ota5t.toml` and `doc/ota5t_sizing_report.md`. The rows it must meet (gain,
GBW and phase margin) and their corners come from `signoff/ota5t.limits.toml`. What the specification
leaves open (the load, slew rate, IF of the tail and of the mirror, L of the tail, the input common mode
and the margin kept on each row) is the `[input]` table of the record, which the sizer reads and writes
back unchanged. Each pass runs one ngspice operating point of the sized OTA at every corner and
temperature, with the reference's schematic at its 27 C code feeding IBIAS, and raises the gm and gain
targets until the worst case keeps its margin. gm comes from the fitted table at the reference's current,
while gds of M2 and M4 and the capacitance at N1 and OUT come from the operating point, where the devices
sit at their own drain voltages. The sizer stops with the row and corner named when no size in its range
meets a row. `make write BLOCK=ota5t` draws the schematic with the tail on top, the pair below it and the
mirror at the bottom, and `make predict BLOCK=ota5t` writes `doc/ota5t_prediction_report.md`.

The OTA's testbenches are written from its record by `make benches BLOCK=ota5t`. In each of them the
reference sits at its 27 C code, found by the same trim search as the reference's own decks, and sinks
its Iout from IBIAS, so the OTA's bias moves with the reference over temperature as it does in use. The
decks leave the reference's netlist to their runner: signoff includes the one that `make pex` extracted
from its layout (`[spice] include` in `signoff/ota5t.toml`), and the tests include its schematic.

| deck | figures |
|---|---|
| `benches/ota5t_ac.sp` | gain_db, gbw_mhz, pm_deg, fp2_mhz, idd_ua, iref_ua (INP carries the ac source at 1.2 V, OUT is closed to INN at DC only through 1e12 H and 1e12 F, 1 pF load; fp2_mhz is where the phase of v(N1)/v(INP) has fallen 45 degrees) |
| `benches/ota5t_op.sp` | idd_ua, offset_mv (follower at 1.2 V) |
| `benches/ota5t_tran.sp` | slew_rise_v_per_us, slew_fall_v_per_us (20 to 80 % of a 1 V step in the follower), settle_rise_ns, settle_fall_ns (to within 1 % of the step) |
| `benches/ota5t_cmir.sp` | cmir_low_v, cmir_high_v (the input common mode at which the gain at 1 MHz, which follows GBW, has fallen 1 dB from its value at 1.2 V) |

`signoff run signoff/ota5t.toml` judges the OTA on its schematic, since it has no layout yet. Every row of
its specification is a stretch row, and signoff's spec check stops when no row is binding, so the check
stands open in `signoff/pending` and its run ends in SIGNOFF OPEN. The rows are still measured at every
corner and printed in the check's notes. `make crossings BLOCK=ota5t` runs the ac bench once, outside CI,
at ss -40 C and ff 125 C at 3.0 V, at ss 125 C, and at tt 27 C, each with the trimmed reference and with
the reference forced to both ends of its trim range, and writes `doc/ota5t_crossings.md`.

## Package

The flow modules in `volinv/` serve every block. Each reads a design record, or the description of a block
that the command line passes it, and none imports a block's package. The command line (`volinv/cli.py`) is
the one module that names the blocks. What belongs to one block only sits in a package of its own, so a
second block is an added package and a record.

| module | role |
|---|---|
| `ekv`, `fit` | EKV relations, and the fit of the sg13_hv devices over the drawn lengths of every record |
| `spice`, `records`, `block` | ngspice runs, design records, and the description of a block (pins, hooks) |
| `write`, `cdl` | xschem schematic, symbol and netlist, and the CDL netlist for the kit's LVS |
| `predict` | the prediction check against ngspice operating points, with the block's own bench |
| `cace`, `characterize` | the CACE datasheet and testbench writer, and the run of it through CACE or plain ngspice |
| `layout`, `layout_rules` | layout primitives (device groups, rings, rows, routing), and the project's layout rules |
| `packing` | the floorplan packer, which arranges the groups of a floorplan in columns of shelves above and below the routing bus for the least area within a width over height limit |
| `pex`, `plot` | the extraction with klayout-pex or Magic, and line plots |
| `lef`, `datasheet` | the LEF of a layout, and the datasheet of a block from its sign-off run with the block's plots and pins |
| `betaref/` | volinv_betaref: sizing, trim search, bench decks, floorplan, prediction bench, characterisation hooks, temperature study, crossings and summary |
| `ota5t/` | volinv_ota5t: sizing over every corner, the schematic drawing and the prediction bench |

A floorplan (`volinv/betaref/floorplan.py`) lists the block's groups: a matched pair in its ring, a set of
resistor chains or a row of devices. A pair may list several row counts and a set of chains several fold
heights. `make layout` draws every such variant, and the packer searches the arrangements of the groups in
columns above and below the routing bus. A column stacks shelves, and a shelf holds one group or two side by
side, each leaving by its outer edge into a channel of lanes that one net shares. The arrangement of least
area whose width over height is at most the floorplan's limit (1.6 for the reference) is drawn, unless its
lanes cannot be routed, in which case the next one is. The layout log lists the area of each group, the
channels, the bus and the empty remainder.

A block whose package is not written yet can still go through `volinv write` and `volinv predict` on its
record alone. Such a record describes its pins in a `[pins]` table (each port `in`, `out` or `inout`),
gives each device meant to be in saturation its drain current in units of `ibias_a` as `ibias_ratio`, and
drives every port of the prediction bench with a `[[drive]]` table (`port` and `volts`, or `amps` driven
into the port). `tests/cases/volinv_mirror.toml`, a two-device current mirror, is such a record. A record
of a block that has neither a package nor a `[pins]` table stops the command with a message that names the
block, and so does a block command such as `volinv trim` on a block without a package.

## Testbenches

Each testbench is a plain ngspice deck that instantiates the block by port order, loads IOUT with a
diode-connected sg13_hv_pmos from VDD, and prints its figures as `name = value`. The part keeps the trim
code that it gets at 27 C and 3.3 V, so every deck finds that code first, in the same way, through
`benches/trim_search.inc`. The search sets the codes with `alter` on the trim sources and never resets
the circuit, because a reset would restore the deck's temperature. It then returns to the run's own
temperature and supply. The run's temperature is read from `.temp`, so a deck without that line runs at
27 C.

The trim deck prints the largest step between adjacent codes, so its search runs an op at every code. The
op, line, startup and drift decks need only the code, and they include
`benches/code_search.inc` in place of the trim search. It sweeps all 32 codes in one dc analysis through
a code source in series with each trim source (`vcode` and `bcode0` to `bcode4`, at 0 V outside the
search), keeps every code whose swept error lies within 0.05 uA (0.5 % of the target) of the least, and
judges those codes by an op each, in the order of the trim search. A swept point starts from the one
before and can settle slightly apart from the op at its code. A comparison deck that is not kept in the
repository ran both searches on the extracted netlist at the 15 corners, at the 30 mismatch samples and on
the startup_stuck and rstar_half designs (75 searches), and the swept and op currents of every code stayed
within 0.91 nA of each other, so both searches picked the same code in each. The tests hold the code search
to the trim search only on a stand-in block.

The mc deck and its CACE template keep the code of tt_typ from the trim table `data/trim/codes.csv`. Every
reader of that table (the bench and CACE writers, the characterisation and the summary) takes the code
count from the TRIM pins of the design record and stops, with one line that names the file, the line and
the value, on a code outside 0 to 31 or a garbled row. Nothing is written in that case.

| deck | figures |
|---|---|
| `benches/trim.sp` | trim_code, iout_ua, iout_err_pct, step_max_pct |
| `benches/op.sp` | trim_code, iout_ua, idd_ua, startup_leg_pct |
| `benches/line.sp` | trim_code, iout_low_ua, iout_high_ua, line_sens_pct_per_v (VDD 3.0 and 3.6 V against 3.3 V, trim pins at the supply) |
| `benches/startup.sp` | trim_code, t90_us, settle_pct (VDD and the high trim pins ramp from 0 V in 10 us; the transient halts at 22 us, a tenth past the 20 us limit of startup_time, and a block whose op lies below half of 10 uA, or whose Iout has not reached 90 % of the op value by then, gets the simulated time as its t90_us; any other run goes on to 60 us, and its t90_us is printed only when the transient ends within 1 % of the op value) |
| `benches/drift.sp` | trim_code, iout_ua, iout_cold_ua, iout_hot_ua, iout_drift_pct (temperature swept from -40 to 125 C at the 27 C code, the worst change against the 27 C value, with its sign) |
| `benches/mc.sp` | iout_ua at the fixed code of tt_typ, for the mismatch samples of signoff |
| `benches/codes.sp` | iout_min_ua, iout_max_ua over every code at 27 C, the trim pins decoded from one swept source (characterisation only) |

To run a deck yourself at one corner, use `signoff sim signoff/betaref.toml op --schematic --corner tt_typ`.

## Verilog-A model

`veriloga/volinv_betaref.va` is a behavioural model of the reference for system simulation. Iout is
I27(code) (1 + kv (VDD - 3.3)) (1 + tc1 dT + tc2 dT^2), with I27 cubic in code / 31 and tc1, tc2 linear in
code. The trim pins are read against half the supply, and IOUT's current falls smoothly to zero as IOUT nears
VSS. At power-up the current follows a turn-on in VDD through a first-order lag whose time constant is fitted
to the t90 of the startup bench.

`python3 -m volinv veriloga --block betaref` runs the code sweeps and the startup bench at tt_typ, fits the
coefficients and writes the model, the points it was fitted to and the model's decks into `veriloga/`. Codes
5, 13, 21 and 29 are kept out of the fit. `make veriloga` compiles the model with openvaf into
`build/veriloga/volinv_betaref.osdi`, which the decks load with `pre_osdi`.

| deck | figures |
|---|---|
| `veriloga/model_points.sp` | iout_ua_N and idd_ua_N at every code, v10_v and v50_v against a rising supply |
| `veriloga/model_op.sp` | as `benches/op.sp`, on the model |
| `veriloga/model_startup.sp` | as `benches/startup.sp`, on the model |

The tests hold the model to 1 % of the transistor level in Iout at the fitted codes, 3 % at a held-out code,
1 % in supply current and 3 % in t90. The model is fitted at tt_typ only and always starts, so it stands in
for the reference in a system bench, not in a corner or fault study.

## Characterisation

`make characterize` runs every simulated row of the specification over its corners, temperatures and
supplies on the schematic netlist, and writes `doc/characterization.md`. The datasheet
`cace/volinv_betaref.yaml` and the xschem testbenches in `cace/templates/` are generated from the design
record, the locked limits and the same deck templates as `benches/`, so you never edit them. The run goes
through CACE in `.venv-cace`. Where CACE is missing or cannot start, the same decks run in plain ngspice
over the conditions of the same datasheet, and the first lines of the report say which path ran and why.
CACE's exit status 2 means a limit of the datasheet failed, which the report shows row by row (the
stretch rows fail today). Any other failure, a missing result or a garbled line stops the target. The
report gates nothing, because signoff's spec check on the extracted netlist is the gate.

`make characterize BLOCK=ota5t` does the same for the OTA from `cace/volinv_ota5t.yaml`, whose
testbenches sit in `cace/templates/volinv_ota5t/`. Its datasheet holds the locked rows and the project's
own stretch rows of `signoff/ota5t.toml`, and every testbench includes the reference's schematic netlist,
so the report (`doc/ota5t_characterization.md`) is a schematic-level one for both blocks.

## Planted faults

Each planted fault is a patch in `tests/faults/` that changes the design record or the layout primitives in
`volinv/layout.py`. signoff applies it to a copy of the project, remakes the schematic, netlist, layout and
extraction with `make pex-again` (a layout fault with `make layout`), and must see the named row or check
fail. `make pex-again` is `make pex` with the extractor that the clean run's `make pex` chose, as
`build/pex/extractor.txt` in the copy names it, so a fault is judged on the same extractor and klayout-pex is
not run again where its netlist was refused. A failed extraction leaves no netlist behind, so a fault is never
judged on the clean one.

| patch | change | row that must fail |
|---|---|---|
| `m3_half.patch` | M3 cut from sixteen units to eight, so k = 2 | spec trim_accuracy |
| `rstar_half.patch` | R* cut to half its drawn bound | spec startup_leg_off |
| `switch_tenth.patch` | SW0 cut to a tenth of its width | spec trim_step |
| `startup_stuck.patch` | the gate of the start-up device S3 tied to VSS, so it never injects its current | spec startup_time |
| `rs_segment_short.patch` | a Metal1 strap across the trim segment RSEG2 | lvs |
| `guard_ring_deleted.patch` | the p-tap guard rings of the nMOS groups left out | `make layout-rules` says guard ring: FAIL |

## Documents

| document | subject |
|---|---|
| `doc/design_review.rst` | the findings on the plan and what covers each |
| `doc/sizing_report.md` | every sized number with the equation it came from |
| `doc/fit_report.md` | the fitted EKV parameters, their residuals and the gm/ID check at IF 10 and 40 |
| `doc/prediction_report.md` | the sizing equations against ngspice operating points, with every miss |
| `doc/crossings.md` | the op bench at the crossings of the corner ranges |
| `doc/extraction.md` | the net capacitance from klayout-pex and Magic side by side, with the causes of the larger gaps |
| `doc/characterization.md` | minimum, typical and maximum of every simulated row, with plots of Iout against trim code and temperature |
| `doc/temperature_study.md` | the drift at a fixed code and the attempts to reduce it |
