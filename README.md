# intoc

intoc is a sizing tool for analog stages on SKY130. It tells the designer which node of a stage owns its bandwidth. The repository also holds the block that proves it, `colamp`, a capacitive-feedback column amplifier for a CMOS image sensor, driven by a 3T pixel source follower into a 2 pF column line.

The tool's analysis core is in `intoc/`: `intoc analyse` takes a netlist, its input source and output node, and prints every node's time constant, the Miller estimate, the time-constant sum, the poles with their weights, the delay estimate, the dominant node and the bandwidth, each beside ngspice AC, and exits with status 1 where its network and ngspice AC disagree by more than 0.5%. It starts ngspice once for an analysis. `intoc paper` rebuilds the common-emitter stage of the essay "The node the bandwidth belongs to" and prints its figures beside the essay's, and `intoc lesson` does the same for the SKY130 stage of the lesson "Poles, zeros and the Miller effect". `intoc gmid` builds gm/ID tables of the kit's nfet_01v8 and pfet_01v8 at tt, ss and ff, and `intoc size` suggests a sizing from them for a common-source stage or for the column amplifier and re-analyses the sized netlist. The repository also builds the column amplifier's schematics, testbenches and layouts (the whole column, `colamp`, and its OTA, bias, capacitor stack and reset switch), and signs them off with the machine's `signoff` command on the extracted column.

```
build/venv/bin/intoc analyse tests/cases/stages/lesson_drain.spice --input vin --output out --control g
```

doc/intoc.md is the tool's manual.

## Commands

| Command | What it does |
|---|---|
| `make run` | runs `intoc paper` on its embedded default, the essay's stage (`intoc/paper_stage.spice`), and prints each figure beside the essay's; exit status 1 if one misses by more than 1% |
| `make test` | everything CI runs: the same build, the project's own tests (pytest), the open items in `signoff/pending`, and the whole sign-off run |
| `make across` | extracts the capacitor stack and prints its wiring capacitance from `x` to `fb` outside Cf; exit status 1 above 1 fF (`make test` runs it) |
| `make gmid` | builds the gm/ID tables into `build/gmid` (`make test` does this first) |
| `make lesson` | runs `intoc lesson`, the lesson's stage beside its three bandwidths |
| `make size` | runs `intoc size colamp` and prints the suggestion beside the drawn design |
| `make signoff` | netlists the column amplifier, draws its layouts and runs `signoff run signoff/colamp.toml` |
| `make study-paper` | remakes `studies/paper/fig2_fig3.png`, the essay's Figs. 2 and 3 from intoc's sweep, and prints Fig. 5 as a table |
| `make bench` | times `intoc analyse` against one ngspice AC sweep of the colamp noise bench and prints the median ratio of five paired runs (a benchmark, not a test) |

`.ci/run` installs make, patch and python3-venv from Debian where they are missing, checks the other tools and calls `make test`. The tests read the bench decks of that build in `build/bench`. `make test` also sets up a Python environment in `build/venv` and installs intoc into it in place, with numpy, scipy, matplotlib and pytest from PyPI (`pyproject.toml`). The tools come with the machine: xschem, Magic, Netgen, ngspice, KLayout, `signoff`, and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).

`signoff` is the project's sign-off, and the project needs it. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `intoc/` | the Python package and its command line |
| `blocks/colamp/` | xschem schematics and symbols of the column amplifier and its cells |
| `blocks/colamp/bench/` | the testbenches that sign-off runs (`op`, `step`, `loop`, `noise`, `startup`, `ramp`, `offset`, and `predict`, which runs intoc), and `limits.spice` with the operating-point limit that `op`, `loop`, `noise` and `predict` share |
| `blocks/colamp/layout/` | Magic Tcl layout scripts, one a cell (`colamp.tcl` places the other cells in one column and wires them), the procedures they share (`draw.tcl`), the three-column array of any cell (`colamp_x3.tcl`), and `across.py`, which reads the capacitance between two nets of an extracted netlist |
| `blocks/pixel3t/` | the 3T pixel and its column current source, bench parts only |
| `studies/colamp_sizing/` | ngspice decks behind the design note's hand calculations and the tail's Monte Carlo, run by `make study-sizing` |
| `studies/paper/` | the essay stage's parameter set and figures, the script behind `make study-paper` and the parameter search |
| `studies/lesson/` | the lesson's stage beside its published figures |
| `studies/sizing/` | intoc's suggested sizing of the column amplifier against the drawn design |
| `studies/intoc_speed/` | the script behind `make bench` |
| `studies/gmid/` | the comparison of the gm/ID tables' terminal values with ngspice's raw ones, quoted in the manual |
| `signoff/` | `colamp.toml`, the locked specification `colamp.limits.toml`, and `pending`, the list of open items |
| `tests/` | the project's own tests (`test_*.py`) and their shared helpers (`benchtools.py` for the bench decks, `stagetools.py` for the stage cases, `polekinds.py` for the pole kinds under a chosen BLAS kernel) |
| `tests/cases/` | inputs that the project writes: the stages intoc is tested on (`stages/`), bad netlists (`bad/`), netlists for the reader (`netlist/`) and linear decks with hand figures that run under the benches' control blocks |
| `tests/faults/` | the planted faults as patches, which sign-off applies |
| `doc/` | the column amplifier's design note, intoc's manual and the design review table |

Everything under `build/` is generated.
