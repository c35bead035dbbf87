# Tresk

Tresk builds cell, wire and driver models for the IHP SG13G2 kit and proves them
against ngspice. This release characterises six cells (sg13g2_inv_4,
sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_buf_8)
at the nine corners of `signoff/sg13g2.limits.toml` (tt, ss and ff at -40, 25
and 125 C) from the project's own ngspice runs into Liberty that OpenSTA and
Yosys read, with side-state arcs, internal power and leakage. It also draws 64
wire cases as GDS, extracts their R and C with the Magic nominal values of the
kit's extraction technology, writes them as SPEF that OpenSTA reads, and holds
the Elmore, two-moment, pi and stage models of every case against its
distributed RC ladder in ngspice. It fits a ramp-plus-resistance driver model
to every ring arc and edge of the six cells at every corner and plays it back,
with the stage model, on held-out wires against the cells' transistor netlists.
The tables take the mean edge of the cells' own outputs as their input waveform,
each input pin carries the one capacitance per edge that best gives the
two-stage arrival (driver input to receiver output) of a fixed fit set of real
driver and receiver pairs, and zero-wire chains of the cells are timed in
OpenSTA against ngspice at every corner. Five 11-stage ring oscillators, each on a routing of
short hops and on one of 500 um wires, are timed at every corner by OpenSTA,
opened at stage 1 with the project's SPEF, against the period of the closed
ring in ngspice.
The method, the figures and the open items are in `doc/datasheet.rst`.

## Commands

Both commands set up everything they need on a fresh machine (a virtual
environment in `.venv` with NumPy, SciPy, matplotlib, the `klayout` module, tqdm and
pytest, and one in `.venv-kpex` with klayout-pex, all from PyPI).

| command     | does                                                                                   |
|-------------|----------------------------------------------------------------------------------------|
| `make run`  | characterises the six cells at the nine corners into `build/lib`, extracts the wire cases into `build/wires`, runs the ladder benches into `build/ladder` and `build/stage`, runs the driver bench at every corner into `build/drivers`, the timed-path bench into `build/paths` and the 11-stage rings into `build/rings`, and prints what was written |
| `make test` | unit tests, the two-cell sample (sg13g2_inv_4 and sg13g2_nand3_1) at `tt_25C_1p20V`, the ladder benches, the driver sample (sg13g2_buf_8 at `tt_25C_1p20V`), the timed-path sample, OpenSTA and Yosys on every library and SPEF, then `signoff run`, which also runs `ring11_mix` and `ring11_sg13g2_inv_4` afresh at every corner |

`make run CORNER=NAME` takes one corner of `signoff/sg13g2.limits.toml`. Each
finished ngspice run's measured points are recorded in `build/runs/records`
under a key of its deck, every kit file it reads, the measuring code and the
ngspice version, so an interrupted run, started again, makes only the runs it
lacks, and a changed kit file or measuring module measures afresh.
`.venv/bin/tresk characterise --corner all --out lib` renews the nine committed
libraries, and
`.venv/bin/tresk characterise --corner tt_25C_1p20V --cells sg13g2_inv_4 sg13g2_nand3_1 --out lib/sample`
the committed sample that sign-off compares with the one CI builds.
`.venv/bin/tresk spread lib/*.lib` prints one arc's delay and slew, interpolated
in each library. While standard error is a terminal, `tresk characterise`,
`receivers`, `drivers`, `paths` and `rings` show the ngspice runs done of the
runs planned and the time left there; a log receives nothing extra. The cell
commands are listed in the following table.

| command                     | does                                                              |
|-----------------------------|-------------------------------------------------------------------|
| `tresk characterise`        | characterises the cells of one corner (or `all`) into Liberty, each input pin's capacitance fitted over the two-stage arrivals of `tests/cases/receivers.toml`; a driver of that fit set that is not among `--cells` takes its tables from the corner's library in `lib/` |
| `tresk shape --write`       | finds the input waveform of the tables from `tests/cases/receivers.toml` at `tt_25C_1p20V` and writes it into `tresk/cells.toml` |
| `tresk receivers --corner NAME --write` | characterises the corner (`all` for every corner) from its run records, fits every input pin, renews the input pins of `lib/` and `lib/sample/`, failing where a table differs from the committed one, and writes `doc/results/receivers_NAME.rst` |
| `tresk paths --corner NAME --write` | times the chains of `tests/cases/paths.toml` in OpenSTA and ngspice, writes `doc/results/paths_NAME.rst`, and fails when a path misses 10% |
| `tresk paths --sample`      | the CI sample of that bench at `tt_25C_1p20V`                     |
| `tresk rings --corner NAME --write` | runs the rings of `tests/cases/rings.toml` on both routings in ngspice, times them opened in OpenSTA with every delay calculator, writes `doc/results/rings_NAME.rst` and `.toml`, and fails when a ring misses 10% with the gated calculator |
| `tresk rings --spec`        | the sign-off rows: `ring11_mix` and `ring11_sg13g2_inv_4` on the base routing at `$SIGNOFF_CORNER`, printed as `name = value` |

The wire commands are listed in the following table.

| command                     | does                                                              |
|-----------------------------|-------------------------------------------------------------------|
| `tresk draw`                | draws the cases of `tests/cases/wires.toml` into `tests/cases/wires/`, and refuses a case narrower than its layer's least width in the technology LEF |
| `tresk wires --sta`         | extracts every case, writes `tresk_wires.v` and the `rc`, `lumped` and `c_only` SPEF into `build/wires`, and reads them into OpenSTA |
| `--values lef\|magic\|hrhc\|lrlc` | the wire value set of every extracting command: `magic` (Magic nominal, the default of `tresk/kit.toml`), its corners `hrhc` and `lrlc`, or `lef`, the router's set |
| `tresk values --write`      | prints every wire value set of the kit per layer (LEF, Magic nominal and corners, `setRC.tcl`, a closed form from the stack file) and writes `doc/results/wire_values.rst` |
| `tresk peers --write`       | extracts every case with Magic and klayout-pex, compares both with the project's extraction and writes `doc/results/peers.rst` (`tresk magic`: Magic alone) |
| `tresk sections`            | runs the ladder segment-count rule and compares it with `tests/cases/sections.toml`, failing on a case the file lacks (`--write` renews that file) |
| `tresk stage`               | drives every case's ladder and its reduced models with the ideal sources of `tests/cases/ladder.toml` and fails when the stage model misses its bound |
| `tresk drivers --corner NAME --write` | fits the driver models of one corner (or `all`), plays them back on `tests/cases/heldout.toml`, writes `lib/drivers/NAME.toml` without the arcs that miss and `doc/results/drivers_NAME.rst`, and fails when an arc misses |
| `tresk drivers --sample`    | the CI sample: sg13g2_buf_8 at `tt_25C_1p20V` on the 2 um and 5000 um wires at 5 ps and on the 10% branch sink |
| `tresk drivers --points tests/cases/driver_dev.toml --level L` | a development run on wires outside the held-out set, written under `--out` only |

`tresk drivers` keeps a record of each finished fit and playback run under
`--runs` (default `build/runs`), so a stopped run, started again, makes only
the runs it lacks. Its `--cases`, `--gds`, `--record` and `--values` choose the
wire cases, their GDS folder, the section-count record and the wire value set,
as they do for `tresk stage`.

`tresk rings` records each ring's ngspice figures under `--runs` in the same
way, keyed by the ring's first deck, so a stopped run makes only the rings it
lacks. Its gated delay calculator is the `gate` of `tests/cases/rings.toml`,
chosen once at `tt_25C_1p20V`; every ring must lie within 10% with it.

## Tools

The tools below must be on the path. None is installed by `pip`, and no package
had to be replaced by a near one.

| tool        | used for                                                         |
|-------------|------------------------------------------------------------------|
| Python 3.11 | the `tresk` package                                              |
| ngspice 45  | every characterisation, ladder and ring run                      |
| OpenSTA     | reading every Liberty and SPEF written, timing paths and rings (`sta`) |
| Yosys       | mapping a small design with every Liberty written                |
| Magic       | the peer extraction of the wire cases                            |
| KLayout     | klayout-pex's runs, which use the system's `klayout`             |
| `signoff`   | the project's sign-off, run by `make test`                       |

klayout-pex 0.6.12 is installed from PyPI by `make setup` into `.venv-kpex`, from
the Python 3.12 or later named by `KPEX_PYTHON` (default `/usr/bin/python3.13`).
The IHP SG13G2 kit must lie in `$PDK_ROOT/ihp-sg13g2`, and OpenROAD-flow-scripts
in `$FLOW_HOME`, whose `platforms/ihp-sg13g2/setRC.tcl` is printed beside the
kit's wire values.

`signoff run signoff/sg13g2.toml` judges the nine libraries, and its last line
is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, the list of what is not
built or not met yet, which CI prints. No release is cut while the list holds a
row.

## Layout

| path            | holds                                                        |
|-----------------|--------------------------------------------------------------|
| `tresk/`        | the package, with deck templates in `tresk/decks/`           |
| `lib/`          | the committed Liberty, and in `lib/sample/` the two-cell sample |
| `signoff/`      | the sign-off configuration, the locked limits and the pending list |
| `tests/`        | unit and flow tests, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/`          | the datasheet and the design review table                    |
