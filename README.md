# KHORIL

KHORIL is a layout library of matched SKY130 primitives, generated as Magic Tcl from
Python, with xschem symbols and schematics and ngspice testbenches for each family.
A differential Gaussian monocycle impulse-radio transmitter, a ring oscillator clock
and the transmitter's hand-over views are to be built from these primitives.

## Set-up

The SKY130 PDK must be installed under `$PDK_ROOT`, and magic, netgen, klayout,
xschem, ngspice and `signoff` must be on the PATH. `signoff` is the project's sign-off
tool and is needed for `make test`. The rest of the set-up is done by make:

    make          # build every layout, netlist and view into build/
    make test     # run pytest, the layout rule script and every signoff run

Both targets first install the Python package with its test extras
(`python3 -m pip install -e ".[test]"`) into the current Python environment,
so that environment imports KHORIL from this checkout afterwards. The install
is recorded in `build/.installed` and is repeated when `pyproject.toml`
changes or after `make clean`.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, with its reason.

A single cell can be built with its own sizes, for example
`python3 -m khoril.build --family inv --cell my_inv wn=1.0 wp=2.0 fingers=2`.
The pulse generator's blocks are netlisted from their cell tables in
`khoril/blocks/` by `make`, or alone by `python3 -m khoril.build --blocks`.
`make` also lays out the blocks that have a layout (so far uwb_driver) and prints
their area, the number of MOS devices in Magic's flat extraction of the GDS and the
wiring capacitance on each output (netlist in `build/parasitics/`, read by
`khoril/parasitics.py`), and `python3 -m khoril.build --block uwb_driver` lays out
one of them and prints the current load of its straps and vias.

The reference manual is in `doc/`: `doc/primitives.rst` for the library,
`doc/uwb_tx.rst` for the pulse generator's blocks and benches,
`doc/pulse.rst` for the pulse analysis of the generator's benches and
`doc/design_review.rst` for the review findings and the tests that cover them.
