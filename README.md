# Tresk

Tresk builds cell, wire and driver models for the IHP SG13G2 kit and proves them
against ngspice. This release characterises sg13g2_inv_4 and sg13g2_nand3_1 at
`tt_25C_1p20V` from the project's own ngspice runs into Liberty that OpenSTA and
Yosys read. The method, the figures and the open items are in `doc/datasheet.rst`.

## Commands

Both commands set up everything they need on a fresh machine (a virtual
environment in `.venv` with NumPy, SciPy, matplotlib, the `klayout` module and
pytest, all from PyPI).

| command     | does                                                                                   |
|-------------|----------------------------------------------------------------------------------------|
| `make run`  | characterises the sample at `tt_25C_1p20V` into `build/lib` and prints what was written |
| `make test` | unit tests, the sample, OpenSTA and Yosys on every library, then `signoff run`          |

`make run CORNER=NAME` takes another corner of `signoff/sg13g2.limits.toml`, and
`.venv/bin/tresk characterise --out lib` renews the committed library.

## Tools

The tools below must be on the path. None is installed by `pip`, and no package
had to be replaced by a near one.

| tool        | used for                                                         |
|-------------|------------------------------------------------------------------|
| Python 3.11 | the `tresk` package                                              |
| ngspice 45  | every characterisation run                                       |
| OpenSTA     | reading every Liberty written (`sta`)                            |
| Yosys       | mapping a small design with every Liberty written                |
| `signoff`   | the project's sign-off, run by `make test`                       |

The IHP SG13G2 kit must lie in `$PDK_ROOT/ihp-sg13g2`.

`signoff run signoff/sg13g2.toml` judges the library, and its last line is the
verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, the list of what is not built or not met
yet, which CI prints.

## Layout

| path            | holds                                                        |
|-----------------|--------------------------------------------------------------|
| `tresk/`        | the package, with deck templates in `tresk/decks/`           |
| `lib/`          | the committed Liberty                                        |
| `signoff/`      | the sign-off configuration, the locked limits and the pending list |
| `tests/`        | unit and flow tests, inputs in `tests/cases/`                |
| `doc/`          | the datasheet and the design review table                    |
