# sentrim

sentrim sizes a constant-gm bias reference with a 5-bit trim DAC on SKY130 at 1.2 V, lays it out,
calibrates the trim code per die, and proves both on the extracted layout. The first block is
`bias_core`: eight NMOS sink outputs, IOUT0 to IOUT7, specified at 1 uA each. The next release adds
`gmc_bpf`, a Gm-C band-pass cell at 1.575 MHz biased from it. The netlist `netlist/bias_core.spice`
is the one source of every size; the layout is written from it.

## Requirements

1. ngspice, Magic, netgen and KLayout on PATH.
2. The sky130A kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`).
3. Python 3.11 or newer as `python3`.
4. `signoff`, the sign-off command this project needs. It is installed on the machine; the project
   never edits it.

## Set-up and use

Two commands do all set-up on a fresh machine, from the repository root:

```
make          # installs the Python environment (.venv), builds the layout, runs the sign-off
make test     # the tests: pytest on tests/
```

Single steps:

```
make design                        # build/layout/bias_core.gds from the netlist and layout/bias_core_plan.toml
make signoff                       # signoff run signoff/bias_core.toml, then signoff/pending
PYTHONPATH=src .venv/bin/python -m sentrim --help
signoff extract signoff/bias_core.toml      # build/extracted/bias_core.spice, for --netlist extracted
PYTHONPATH=src .venv/bin/python -m sentrim corners --corners tt,ss_rhigh --temps -40,27,85 --netlist extracted   # results/corners.json
bash .ci/run                       # what CI runs
```

Sign-off:

1. Only a last line of `SIGNOFF PASS` from `signoff run signoff/bias_core.toml` is signed off.
2. `SIGNOFF OPEN` means every failing item is on `signoff/pending`. CI passes on it; it is not a
   sign-off.
3. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

`sentrim` exits 0 on a good run, 1 on a failed run or row, 2 on bad input.

## What is built

| item | now |
|---|---|
| `sentrim layout NETLIST PLAN OUTDIR` | command in place; runs the layout writer in `src/sentrim/layout/` |
| `netlist/bias_core.spice` | first cut, hand-sized, no trim DAC |
| benches `supply`, `line`, `startup` (the table's rows) | in `benches/`; run by `signoff run` on the extracted layout. `startup.sp` writes waveforms and `startup_post.py` prints its figures |
| project rows: start-up settling, forced zero state and rail excursion, gm*R drift over temperature (`benches/gmr.py`) | in `signoff/bias_core.toml`; run by `signoff run` |
| characterisation benches `headroom`, `line_stages`, `startup_budget` | in `benches/`; no row reads them; run with `signoff sim signoff/bias_core.toml BENCH --schematic` |
| layout writer (Magic generators, rows, guard ring, labels) | `make design` writes `build/layout/bias_core.gds` |
| `make venv`, `make design`, `make test`, `make signoff`, `.ci/run` | in place |
| `sentrim corners` | runs the benches at corners and temperatures with headers from the kit's ngspice library, on the schematic or the extracted netlist, judges the rows and writes `results/corners.json` |
| `sentrim tables`, `size`, `trim`, `mc`, `check` | not built: each prints `not built yet: COMMAND` and exits 2 |
| trim DAC; extraction, LEF, symbol and Verilog-A in `make design`; `make mc-full`, `make datasheet`; `gmc_bpf` | not built |

The full list of what is not met or not built, each item with its reason, is `signoff/pending`.

## Documents

1. The design notes (`doc/design.md`): the topology, headroom, line shares, start-up budget, the
   start-up bench and its grid runs, the two model libraries, and the runs behind every figure.
2. The review table (`doc/design_review.rst`): each finding, its severity, its fix and the test
   or run that covers it.

## Status

See signoff/pending for every row, fault and view not met or not built yet.
