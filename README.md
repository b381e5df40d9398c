# avelo-vernier

avelo-vernier sizes cyclic Vernier time-to-digital converters on IHP SG13G2.
A START edge enters a slow ring of eight current-starved cells and a later
STOP edge enters a fast ring of the same cells, whose starving devices are
wider by the ring ratio. The STOP edge gains delta = tau_s - tau_f at every
stage, so the stage at which it overtakes START, counted over laps, measures
the interval in steps of delta (70 ps nominal, 256 codes).

The tool writes the sizes of the converter core into one sizing file. The
xschem schematics and the KLayout layout are both written from that file, and
`signoff` judges the result after extraction at every corner and temperature
of the specification.

## Set-up and use

You need the tools of the chip image (ngspice, xschem, KLayout, Magic,
netgen, Icarus Verilog, `signoff`) and `PDK_ROOT` set to the folder that
holds the IHP SG13G2 kit (`ihp-sg13g2`). Every make target stops with a message when
`PDK_ROOT` is not set. On a fresh machine two commands do everything:

```
make        # Python environment, sizing check, schematics, netlist and layout of the converter core
make test   # the same, then unit tests, the tool against ngspice, and signoff run on every block
```

The first `make` creates `.venv` with `python3 -m venv` (without the
machine's site packages) and installs the package into it with the pinned
versions of `pyproject.toml` and `constraints.txt`, the whole set of
packages that pip resolved for those pins. Every target then runs that
environment's Python, and the benches that `signoff` starts find it first
on `PATH`. CI runs `bash .ci/run`, which makes the environment, prints what
it holds and calls `make test`.

Other targets:

| target | what it does |
|---|---|
| `make venv` | creates or renews `.venv` after a change of `pyproject.toml` or `constraints.txt` |
| `make size` | runs `avelo-vernier size` on the release's sizing targets and rewrites `sizing/vernier_core.toml` and its table of predictions |
| `make check-model` | compares the tool's tau_s, tau_f, delta, S and even-odd figure with ngspice at the ten sizings in `tests/cases/` (see [The tool against ngspice](#the-tool-against-ngspice)) |
| `make check-mismatch` | compares the tool's mismatch figures with 40 fixed-seed Monte Carlo samples of the two rings' schematic |
| `make tables` | regenerates the committed device tables of sg13_lv_nmos and sg13_lv_pmos (not timed in this release) |

`make` runs the sizing search into `build/sizing/` and stops if the sizing
file that it writes differs from the committed one in any byte, or if its
table of predicted figures differs from the committed
`sizing/vernier_core.predicted.md` by more than a few units of the printed
last digit (`python3 -m avelo_vernier.predicted`, whose tolerances are
listed in `avelo_vernier/predicted.py`). The table is compared figure by
figure because numpy and scipy releases move its last digit. One 5 nm
step of any starving width moves the LSB by at least 0.7 ps, fourteen times
its tolerance (the tool's prediction at tt, 27 C with each of the four
widths one step wider; `tests/test_predicted.py` repeats it for two of
them), so a real change of the sizing still fails there.

## The sizing tool

`avelo-vernier size` sizes the starving devices of both rings. It scales the
slow ring's starving NMOS and PMOS together until tau_s meets its target, and
makes the fast ring's starving devices wider by one ring ratio, in NMOS and
PMOS alike, until delta meets its target. The other devices come from the
sizing file given with `--base`. The tool then predicts every figure at the
three corners and three temperatures and judges the rows of the
specification. When every row is met it writes the sizing file and a table of
predicted figures beside it (`sizing/vernier_core.predicted.md`). When a row
is not met it names the row and the point that misses it, with its figure
(the lowest point for a `min` bound, the highest for a `max` bound, and both
when a row misses both), exits with status 1 and leaves the sizing file as
it was.

| option | meaning |
|---|---|
| `--spec FILE` | a specification file instead of the built-in one |
| `--base FILE` | the sizing file that gives the devices that are not searched |
| `--out FILE` | the sizing file to write (default `sizing/vernier_core.toml`) |
| `--jobs N` | corner and temperature points predicted side by side |

A specification file is TOML with the tables below. A key that is not in
this list, such as `corner` for `corners` in a row, is refused with the
file, the table and the key, so a misspelt key never falls back to its
default.

| table | key | meaning |
|---|---|---|
| `[target]` | `tau_s_ns`, `lsb_ps` | targets of the search, both required |
| `[target]` | `corner`, `temp` | point of the search (default tt, 27 C) |
| `[converter]` | `lap_bits` | bits of the lap count, a whole number from 1 to 12 (default 5). The converter has 8 x 2^lap_bits codes (256 for 5 bits), which set the full scale, the lap-time margin and the drawn chips of the mismatch budget |
| `[[row]]` | `name`, `figure` | name of the row and the predicted figure it judges (`lsb_ps`, `full_scale_ns`, `current_ma`, `lsb_change_pct`, `lap_margin`, `even_odd_ps`, `tau_s_ns`, `sensitivity`) |
| `[[row]]` | `min`, `max` | bounds of the figure, at least one required |
| `[[row]]` | `corners`, `temps` | points the row is judged at (default every corner and temperature) |

The lap bits reach the tool's predictions, its mismatch budget and the race
model. The conversion bench of `signoff` measures the product of the locked
specification, so its full scale is always that of 256 codes.

The built-in specification holds the rows of the locked specification that
the model predicts (lsb, full_scale, current, lsb_supply) with the lap-time
margin and the polarity bound of the architecture plan. In this release it is
not met, because the trim legs do not exist yet and the LSB follows tau_s
over corners and temperature. `avelo-vernier size --base
sizing/vernier_core.toml --out /tmp/spec_builtin/vernier_core.toml --jobs 2`
(at commit 9093e7c, with the pinned packages) exits 1 and prints:

```
avelo-vernier size: row not met: lsb: lsb_ps 45.91 at ff, 85 C, needs min 63, and lsb_ps 104.8 at ss, -20 C, needs max 77
avelo-vernier size: row not met: full_scale: full_scale_ns 11.75 at ff, 85 C, needs min 16
```

`make size` therefore sizes against `sizing/targets.toml`, which places the
LSB at the typical corner and 27 C only. signoff still judges every row at
every corner and temperature, and those rows stay in `signoff/pending`.

The search itself is judged as the row `target`: at the target corner and
temperature, tau_s must lie within 1 % and the LSB within 2 % of their
targets. The LSB tolerance is one 5 nm step of the fast ring's width, which
moved delta by 1.45 ps between the last two steps of the search that
`make size` logs, and the search ends when the next step would give a
sizing that it has already tried. A search that misses the row, or runs
out of steps outside it, exits 1 like any other unmet row.

The model behind the tool:

| module | contents |
|---|---|
| `avelo_vernier.devices` | device tables of sg13_lv_nmos and sg13_lv_pmos against VGS, VDS, L and finger width at tt, ss and ff and -20, 27 and 85 C, with Pelgrom coefficients from a fixed-seed Monte Carlo run of the kit's mismatch models |
| `avelo_vernier.delay` | the starved node's charge over its swing, the stack current, the restoring inverter driven by the slow ramp, the tap load, both edge polarities |
| `avelo_vernier.bias` | the constant-gm reference from the tables and the rppd formula, the mirrored starving currents, the supply sensitivity S |
| `avelo_vernier.vernier` | tau_s, tau_f, delta, range, quantisation noise, lap-time margin and converting current |
| `avelo_vernier.mismatch` | the spread of every edge from every device of the cell, the code widths and the LSB it gives, and the share of chips beyond the DNL or INL limit |
| `avelo_vernier.kick` | the step that one transition puts on the bias lines vbn and vbp, and the capacitance that would hold it |
| `avelo_vernier.race` | behavioural race of the START and STOP edges through both rings, with per-stage delays of each tap and polarity, mismatch, jitter and arbiter offsets; code edges, DNL, end-point INL and the linearity check; the Icarus harness of the counter |

## The tool against ngspice

`make check-model` writes the netlist of each of the ten pinned sizings in
`tests/cases/` with xschem and runs it in ngspice at tt, 27 C at 1.14, 1.2
and 1.26 V, and at ss and ff, 27 C at 1.2 V. Both rings start from a 0 V
supply, are enabled once the bias has settled and are launched together.
Every tap rises in lap 0 and falls in lap 1, and the run stops once START
tap 7 has fallen. The stage delay of a polarity is the mean over the seven
stages from tap 0 to tap 7 of its lap. The closing stage is left out,
because it holds the ring's inverter and the tool's stage delays do not.

| figure | corners | limit |
|---|---|---|
| tau_s, tau_f, delta | tt | 15 % |
| S | tt | 0.1 |
| even-odd figure, \|delta_rising - delta_falling\| | tt, ss, ff | 2 ps |

The even-odd limit is absolute because the figure can be near zero. It
allows the tool 1 ps, which is 15 % of the 7 ps polarity bound (as delta is
allowed 15 % of itself), and ngspice's own figure 0.9 ps more. At the
check's reltol of 1e-5, ngspice's figure lay up to 0.88 ps from runs with a
reltol of 1e-7 at the same commit (`python3 -m avelo_vernier.check_model --skip-extracted
--reltol 1e-7`) over the ten sizings at the three corners. A tool figure
three times too high therefore fails from 1 ps up.

`make check-model JOBS=4` at commit 3051959 gave the even-odd figures below,
in ps. The tool misses the limit at sizing 02 at ss (+2.43 ps) and at
sizing 03 at tt (-2.15 ps), and both misses remain against the runs with a
reltol of 1e-7, which give 0.34 ps and 3.23 ps. tau_s, tau_f, delta and S
are within their limits at every sizing, with the worst delta error -4.7 %
at sizing 07.

A miss of the tool that is not mended yet is listed in `signoff/pending` as
a row `model:FIGURE:SIZING` with its reason, such as `model:even_odd_ss:02`.
The check prints every listed miss and does not fail on it, and it names a
listed miss that has come back within its limit so that its row can be
removed. Every other miss fails, and so does a figure that could not be
worked out, listed or not.

| sizing | tt, tool | tt, ngspice | ss, tool | ss, ngspice | ff, tool | ff, ngspice |
|---|---|---|---|---|---|---|
| 01 | 3.26 | 2.96 | 0.06 | 0.52 | 1.99 | 1.42 |
| 02 | 2.30 | 3.09 | 2.43 | 0.00 | 2.59 | 3.60 |
| 03 | 1.07 | 3.22 | 0.41 | 2.11 | 0.21 | 1.63 |
| 04 | 2.47 | 2.60 | 0.05 | 0.73 | 1.55 | 1.53 |
| 05 | 4.05 | 3.34 | 0.05 | 0.12 | 2.42 | 1.73 |
| 06 | 5.53 | 3.86 | 0.70 | 0.97 | 3.59 | 2.23 |
| 07 | 1.96 | 2.74 | 0.17 | 1.05 | 1.16 | 1.86 |
| 08 | 4.77 | 4.16 | 1.05 | 1.54 | 2.81 | 2.38 |
| 09 | 1.94 | 2.07 | 1.13 | 0.68 | 1.36 | 1.02 |
| 10 | 3.75 | 3.35 | 0.27 | 0.21 | 2.78 | 2.24 |

## Mismatch

`avelo-vernier mismatch` (or `make size`, which writes the same budget to
`sizing/vernier_core.mismatch.md`) gives the spread of every edge of the
committed sizing at tt, 27 C, device by device. Each device of a cell gets
its own threshold and current-factor offset from the kit's Pelgrom
coefficients. The tool's edge model is run with that one device moved by
5 mV of threshold either way, and by 2 % of current factor either way, on
the output of an unmoved cell before it, and the central differences give
the slopes. These runs integrate the edge a hundred times tighter than the
sizing does, because a small device moves a 3 ns edge by only some 100 fs,
and the solver's step sequence left 10 to 200 fs of noise at the sizing's
own accuracy. This takes in
the starving devices through their current, the restoring inverter through
its threshold against the starved node's ramp, the input and gating devices,
the load capacitors, and the tap buffer's threshold against the cell's
output edge. A code width holds both rings' edges and four tap-buffer
offsets, so the tool gives sigma of a code width for each polarity, sigma of
the LSB (with the bias devices, which move both rings alike), and the share
of 20000 drawn chips whose largest |DNL| passes 0.5 LSB or whose INL passes
1 LSB. The budget allows 1 chip in 100. `--jobs N` works the differences
out in N processes with the same result.

`make sizing-check` compares every number of the budget with the committed
one within 0.1 % or 0.02 in its last places (`avelo_vernier/predicted.py`).
`tests/test_mismatch.py` moves every width, length and the supply by one part
in 1e9 and requires every figure to hold within a tenth of that, and it
requires one 5 nm step of the restoring NMOS width to fail the compare.

`make check-mismatch` runs 40 fixed-seed samples (seeds 1 to 40, the kit's
mismatch sections and `.option seed`) of the two rings' schematic at tt,
27 C and fails when the tool's sigma of a code width of either polarity,
its sigma of the LSB, or the ratio of its even-lap to its odd-lap width
sigma lies more than 25 % from the samples'. The ratio is gated because the
two polarities differ by less than the bound, so a tool that swapped them
would pass on each sigma alone. A tool figure twice too large fails
(`tests/faults/mismatch_sigma.patch`). For the committed sizing,
`make check-mismatch` at commit 6dc8b89 gave:

| figure | tool | samples |
|---|---|---|
| sigma of a code width, even laps (NMOS-timed) | 119.4 ps | 126.7 ps |
| sigma of a code width, odd laps (PMOS-timed) | 102.5 ps | 106.2 ps |
| even over odd sigma of a code width | 1.165 | 1.193 |
| sigma of the LSB | 27.7 ps | 25.4 ps |
| chips beyond 0.5 LSB DNL or 1 LSB INL | 100 % | 40 of 40 |

With the two polarities of the samples swapped in a copy of commit 96b5de6
(whose tool figures were 120.2, 102.7 and 27.8 ps), each width sigma still
passed (ratios 1.13 and 0.81) and the even-to-odd
row failed at 1.40.

The present cell is about ten times short of its budget (about 9.4 ps per
code width), so the DNL and INL rows stay open; see `signoff/pending`.

`python3 -m avelo_vernier.check_mismatch --netlist FILE` runs the same
samples on a netlist of `vernier_core` written by hand and prints their
figures without the tool's; `--held-supply` starts each sample from the
operating point at the full supply, for a bias that takes microseconds to
start. `doc/delay_cell_study.rst` uses it on the study netlists in
`study/delay_cell/`, and gives the bounds that set the cell's size and the
four cells tried against the budget. The fourth shares one starving current
per ring, and its 40 samples stay within the DNL and INL limits. The tool
models and sizes it (next section), but the core's schematic and layout
still carry the present cell.

## The shared-current core

`avelo_vernier/shared.py` is the tool's model of the shared-current cell, and
`sizing/shared_core.toml` holds its sizes. The model works out one edge of a
cell from the device tables, stage by stage:

| part | how it is modelled |
|---|---|
| input to act | each logic stage integrated on its output node, driven by the stage before as a ramp; loads are gate capacitances with the gate-drain part counted twice, and drain junctions |
| ramp | sn, the switch node a, the ring node tn and the sensing output dn integrated together; the ring's current against tn from the starving device and its cascode; the bridge of the cell before feeding tn until the handover; the channel charge of the opening switch; the sensing PMOS's gate-drain capacitance coupling sn into dn |
| trip to tap | the clock inverters, the latch with its keeper (two-device stacks tabled against gate and output) and the tap inverter |
| state between edges | a charged through the switch from sn over the idle part of a lap, and the bridge level from the diode, the bleed and the share of the current it carries |

The mismatch budget moves each device of a cell by 5 mV of threshold and by
2 % of current factor either way and takes central differences of the edge,
as the present cell's budget does. Where one entry of the sizing file sizes
several devices of the cell, each device is moved on its own. Each ring's own
devices (starving device, cascode, bridge diode and bleed, dump) move every
edge of that ring and so only the LSB.

`make size-shared` (`python3 -m avelo_vernier.shared size`) searches the load
capacitor's length for tau_s = 3.3 ns and then the fast ring's starving width
for an LSB of 70 ps at tt, 27 C, rewrites the sizing file, and writes
`sizing/shared_core.predicted.md` (the nine corners and temperatures) and
`sizing/shared_core.mismatch.md` (the budget, device by device). `report`
writes the two tables for the sizing file as it stands. The other sizes were
chosen by hand in the study.

`make schematics-shared` (`python3 -m avelo_vernier.schematic --core shared`)
writes the core's xschem schematics and symbols from the sizing file to
`xschem/shared_core/`. `tests/test_shared.py` netlists them with xschem and
requires every device, net and size to equal those of the study netlist (620
devices). The layout of this core is not drawn yet.

Each ring takes vbn and vcn through an rppd filter of its own (vbnr and
vcnr), so that its handovers reach the other ring only through both filters.
The budget file ends with the step of each line at one handover. The tool
takes the change of tn between the end of one cell's ramp and the start of the
next (about 62 mV) and the change of ns that follows. On a ring's own side
this gives 0.42 to 0.46 mV on vbnr and 0.49 to 0.51 mV on vcnr, the same at
every handover of that ring. The other ring's side takes the share that
spreads over the whole line, and within one of its stages only
1 - exp(-stage / RC) of that: 0.023 mV on vbn and 0.046 mV on vcn, against
0.05 mV. `--record` measured 0.61 and 0.50 mV on the slow ring's vbnr and
vcnr across its handovers, and 0.20 and 0.12 mV on the shared vbn and vcn.
The model leaves out the dip of tn in the gap between dnb cutting sn off and
dn2 opening the bridge.

`python3 study/delay_cell/shared_current.py` writes the study netlist of the
core from the sizing file through `avelo_vernier/circuit.py`, and runs it at
corners (`--points`), with STOP delayed (`--stop-delays`), across handovers
(`--steps`) and with one device group mismatched at a time (`--breakdown`).
`--size cell.sense_p=40/0.4/4` changes one device for a run and leaves the
committed netlist alone. `--record tests/cases/shared_core_ngspice.toml`
runs the nine points and the 40 Monte Carlo samples and writes their figures,
which `tests/test_shared.py` compares with the tool:

| figure at tt, 27 C | tool | ngspice | bound |
|---|---|---|---|
| tau_s | 3.303 ns | 3.359 ns | 10 % |
| tau_f | 3.233 ns | 3.289 ns | 10 % |
| LSB | 70.05 ps | 69.62 ps | 15 % |
| delta_even, delta_odd | 70.15, 69.95 ps | 69.62, 69.62 ps | 15 % |
| supply current | 0.642 mA | 0.645 mA | 10 % |
| sigma of an edge from cell to cell, slow ring, even and odd laps | 5.44, 5.36 ps | 6.68, 6.54 ps (40 samples) | 25 % |
| sigma of an edge from cell to cell, fast ring, even and odd laps | 5.33, 5.26 ps | 5.94, 6.25 ps | 25 % |
| sigma of the LSB | 5.34 ps | 6.10 ps | 25 % |
| step of the slow ring's own vbnr and vcnr at its handover | 0.42, 0.49 mV | 0.61, 0.50 mV | 40 % |

The test also runs an inverter pair in ngspice against the model's stages
(`tests/cases/shared_inverter.cir`, within 15 %), works one row of the
committed budget out again, and applies `tests/faults/shared_sigma.patch`
(every sigma twice too large) to a copy of the module, whose row must then
miss the committed one. The tool's edge sigmas lie 10 to 19 % under the
samples'; the cause is not found yet.

## The race model and the counter

`avelo-vernier race` races the two rings of the committed sizing (or
`--sizing FILE`) at tt, 27 C. The stage delays of each polarity come from
the tool's prediction, and the per-stage mismatch of each edge is sqrt(2)
times the tool's sigma of a stage's two-edge mean, unless `--mismatch-s`
and `--mismatch-f` give it in ps. It prints the LSB, the DNL and INL of one
chip drawn with `--seed`, delta_even and delta_odd, the spread of the
crossing stage of one interval (`--interval`, in ns) over `--shots` chips,
and the verdict of the linearity check, and writes a plot of the
crossing-stage histogram and of DNL and INL against code (`--png`, default
`build/race/race.png`). `--spec FILE` takes the lap bits of a
specification file, so that the counter has its code count and overflow
(default: the built-in specification, 5 bits). A failed linearity check is
printed as FAILED without failing the command, because the model is a study.

The linearity check judges DNL (0.5 LSB), end-point INL (1 LSB) and the
polarity bound |delta_even - delta_odd| (7 ps). The bound is judged on its
own, because 7 ps of alternation between laps alone gives an end-point INL
of only about 0.4 LSB at 70 ps.

The crossing stage follows the textbook convention of the explanatory
article on the Vernier time-to-digital converter (sections "Understand" and
"The useful equation"): stage 0 is the launch, and the crossing stage is the
first at which STOP is no longer behind START. The code is 8 L + i of the
first tap whose arbiter sees STOP strictly first, tap i of lap L being
stage 8 L + i + 1, so that ideal rings read floor(dt / delta).

The digital part that turns the race into a code is behavioural Verilog in
`verilog/vernier_counter.v` (timescale 1 ps), ready for ngspice d_cosim with
Icarus. `tests/test_counter.py` drives it through `iverilog -g2005` and
`vvp` from the race model's edge times, with 300 ps of arbiter delay and
200 ps on the start_lap path, in one simulation of some 600 conversions.

| port | direction | function |
|---|---|---|
| `enable` | in | low resets the count, the tap-3 sample, the hit and the overflow latch |
| `stop` | in | STOP launch; its copy delayed by `STOP_DELAY` (700 ps) disarms the overflow latch |
| `start_lap` | in | START tap 7 |
| `lap`, `lap_mid` | in | STOP tap 7 and tap 3 |
| `arb[7:0]` | in | STOP-first decision of each tap; the first rise is the hit |
| `code[7:0]` | out | lap (5 bits) and cell (3 bits), or 255 on overflow |
| `overflow` | out | the overflow latch, or bit 5 of the selected count |
| `done` | out | hit or overflow |

The count is 6 bits wide and saturates at 63. Cells 4 to 7 take the count
sampled at the last tap-3 transition and cells 0 to 3 the live count, and
the lap and the overflow bit both come from that selected copy, so code 255
reads with overflow clear. The transfer function is that of the
architecture plan:

| case | code | overflow |
|---|---|---|
| dt within full scale | floor(dt / delta) | clear |
| full scale <= dt < START lap | 255 | set |
| dt >= START lap, or no STOP | 255 | set |
| STOP before START | 0 | clear |

The first row holds only while one START lap exceeds the full scale; the
present extracted core does not meet this, so from one START lap on it reads
255 with overflow.

## Sign-off

The project needs the `signoff` command, which is installed on the chip image
and is not part of this repository. `make test` runs `signoff run` on
`signoff/vernier_tdc.toml` (the converter core) and
`signoff/stop_comparator.toml` (the STOP discriminator). Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`, each with its reason, and CI prints that
list.

The specification is the pair of locked files
`signoff/vernier_tdc.limits.toml` and `signoff/stop_comparator.limits.toml`,
which are copies of the project's locked specification and are never edited
here. `signoff/vernier_tdc.toml` adds the project's own polarity bound of the
architecture plan, |delta_even - delta_odd| within 7 ps at every corner and
temperature: a stretch row `even_odd` carries the conversion bench's
`even_odd_ps` to a `[[goal]]` on its worst value, which gates, because
signoff passes a bench's figures to goals only through a row.

| bench | what one run does | figures |
|---|---|---|
| conversion (`benches/conversion.py`) | both rings launched together, four laps, at every corner and temperature | lsb_ps, full_scale_ns, current_ma, delta per tap and per polarity, tap spread, and the largest excursion of vbn and vbp while it measures |
| mismatch (`benches/mismatch.py`) | one fixed-seed mismatch sample at tt, 27 C, two laps (one of each polarity), 40 samples for the stretch row lsb_sigma | lsb_ps, delta_even_ps, delta_odd_ps, the DNL and INL of each lap, the width of every tap of each polarity |

Both benches set their accuracy by reltol alone (5e-7, no maximum time
step). `doc/timestep.rst` shows that a tenfold tighter reltol moves the LSB
and both polarity deltas by less than 0.2 ps on the extracted core at tt, 27 C (the other corners were not rerun).

## Repository

| path | contents |
|---|---|
| `avelo_vernier/` | the sizing tool: sizing file, circuit, schematic writer, netlist reader and checks, ngspice runner |
| `sizing/vernier_core.toml` | the sizes of the converter core, written by `avelo-vernier size` from `sizing/targets.toml`; the devices that the search does not size were chosen by hand |
| `sizing/shared_core.toml` | the sizes of the shared-current core, written by `python3 -m avelo_vernier.shared size`; not yet drawn as schematic or layout |
| `study/` | netlists and scripts of the delay cell study (`doc/delay_cell_study.rst`) |
| `xschem/` | schematics and symbols, written by `python3 -m avelo_vernier.schematic` (do not edit them by hand); `xschem/shared_core/` holds those of the shared-current core |
| `layout/` | klayout.db scripts: the project's own primitives and the core's layout writer |
| `verilog/` | behavioural Verilog of the lap counter, encoder and overflow latch |
| `benches/` | benches that `signoff` runs |
| `signoff/` | sign-off configurations, the locked specification copies and the pending list |
| `tests/` | unit tests, `tests/cases/` (the project's own test inputs) and `tests/faults/` (planted faults that `signoff` applies to a copy) |
| `pyproject.toml`, `constraints.txt` | the package, its pinned dependencies and every package of its environment |
| `doc/` | design review table, timing report and other reports |

## Circuit

| block | contents |
|---|---|
| `vdl_cell_s`, `vdl_cell_f` | starved NAND (starving PMOS and NMOS, input pair, gating pair), NMOS and PMOS load capacitors, restoring inverter, two-stage tap buffer |
| `vdl_ring_s`, `vdl_ring_f` | launch gate (launch AND enable into cell 0), eight cells, closing inverter sized like a cell input |
| `vdl_bias` | rppd-referenced constant-gm reference with start-up, one vbn and vbp pair for both rings |
| `vernier_core` | bias and both rings |

| port | direction | function |
|---|---|---|
| `start`, `stop` | in | high launches the slow (fast) ring and keeps it running; hold it high until the code is read, because a low ends the run within that lap and a pulse shorter than one stage launches nothing |
| `enable` | in | low holds both rings with all taps low |
| `tap_s0` to `tap_s7` | out | buffered taps of the slow (START) ring |
| `tap_f0` to `tap_f7` | out | buffered taps of the fast (STOP) ring |
| `vdda`, `vssa` | supply | 1.2 V analog supply and ground |

## Run times

| run | time | where it was measured |
|---|---|---|
| `make size JOBS=3` | 55 s wall, 2.1 core-minutes | the run that wrote the committed prediction table and mismatch budget (commit c658775), on an 8-core machine shared with other simulations |
| `make check-mismatch JOBS=4`, 40 samples | 10.1 core-minutes, 160 s wall | commit 6dc8b89 with an empty cache, on an 8-core machine shared with other simulations |
| `make check-model`, all 50 ngspice runs | 10.6 core-minutes, 162 s wall with 4 jobs | `make check-model JOBS=4` with an empty cache at commit 3051959, on an 8-core machine shared with other simulations |
| the search of `python3 -m avelo_vernier.shared size` (`shared.search`, run alone) | 159 s wall, one core | the search that wrote the committed `sizing/shared_core.toml`, on an 8-core machine shared with other simulations |
| `python3 -m avelo_vernier.shared size --jobs 2` | 13.0 min wall, 22.0 core-minutes, with the search settled at its start | the run that wrote the committed sizing file and tables, on an 8-core machine shared with a 7-job Monte Carlo run |
| `python3 study/delay_cell/shared_current.py --record ... --jobs 7` | 21.9 min wall, 114.8 core-minutes | the run that wrote `tests/cases/shared_core_ngspice.toml`, all nine points and 40 samples simulated |
| `make all unit check-model check-mismatch` | 30.7 core-minutes, 10.4 minutes wall with 8 jobs | the set-up of the timing report (commit 96988fd), with an empty cache |
| conversion bench, one corner on the extracted core | 3.7 core-minutes on average | the nine runs of the signoff run in `doc/timing.rst` (commit 96988fd) |
| mismatch bench, one sample on the extracted core | 2.1 core-minutes on average | the 40 samples of the same run |

The timing report `doc/timing.rst` gives the whole sign-off run and the
projection for a 2-core machine.
