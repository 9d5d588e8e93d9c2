# liclayout

liclayout is a Python library of SKY130 layout primitives, drawn with `klayout.db` from our own geometry, and an asynchronous sigma-delta modulator (ASDM) built from them. The modulator is a PWM-output ADC front end for mixed-signal teams that place it beside noisy digital logic.

Each primitive generator writes one GDS and one SPICE file per cell. The kit's KLayout PCells do not load here, so none are used.

The behavioural reference in `liclayout/model` simulates the modulator's loop event by event, with the loop filter advanced exactly between switching instants, and computes spectra from the edge times. `python -m liclayout.model.paper` recomputes the figures of both reference papers and exits non-zero when a check fails. The note Behavioural model, in doc, gives the table and what the model leaves out.

## Commands

    make         # builds every layout and netlist into build/, and the model table into build/model/paper.txt
    make test    # pytest, then signoff run on every configuration

Both commands set up a virtual environment in `.venv` on first use (numpy, scipy, klayout and pytest from PyPI).

## Tools

The project needs these on PATH, with the sky130A kit under `$PDK_ROOT`:

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC, LVS, extraction and the benches against the specification table |
| Magic 8.3, Netgen | extraction and LVS, run by signoff |
| KLayout 0.30 | the kit's DRC deck, run by signoff |
| ngspice 45 | benches |
| python3 3.11 | the library, with `venv` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| liclayout/layout | technology numbers and the primitive generators |
| liclayout/model | event-exact behavioural model, closed forms of both references, edge-time spectrum |
| signoff | sign-off configurations, the locked limits and the pending list |
| benches | ngspice benches that sign-off runs |
| tests | pytest; tests/cases for inputs we write, tests/fixtures for files from elsewhere, tests/faults for planted faults |
| doc | design notes and the review table |
