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

On a fresh machine with the tools of the chip image (ngspice, xschem, KLayout,
Magic, netgen, the IHP SG13G2 kit in `$PDK_ROOT`), two commands do everything:

```
make        # schematics, netlist and layout of the converter core
make test   # unit tests, then signoff run on every block
```

`make` installs nothing. CI runs `bash .ci/run`, which installs the Python
package and its dependencies (numpy, scipy, spicelib, pytest) with pip and then
calls `make test`.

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
here.

## Repository

| path | contents |
|---|---|
| `avelo_vernier/` | the sizing tool: sizing file, circuit, schematic writer, netlist reader and checks, ngspice runner |
| `sizing/vernier_core.toml` | the sizes of the converter core (chosen by hand in this release) |
| `xschem/` | schematics and symbols, written by `python3 -m avelo_vernier.schematic` (do not edit them by hand) |
| `layout/` | klayout.db scripts: the project's own primitives and the core's layout writer |
| `benches/` | benches that `signoff` runs |
| `signoff/` | sign-off configurations, the locked specification copies and the pending list |
| `tests/` | unit tests, `tests/cases/` (own inputs), `tests/fixtures/`, `tests/faults/` |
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
| `start`, `stop` | in | launch the slow and the fast ring, rising edge |
| `enable` | in | low holds both rings with all taps low |
| `tap_s0` to `tap_s7` | out | buffered taps of the slow (START) ring |
| `tap_f0` to `tap_f7` | out | buffered taps of the fast (STOP) ring |
| `vdda`, `vssa` | supply | 1.2 V analog supply and ground |
