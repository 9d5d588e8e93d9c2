# liclayout

liclayout is a Python library of SKY130 layout primitives, drawn with `klayout.db` from our own geometry, and an asynchronous sigma-delta modulator (ASDM) built from them. The modulator is a PWM-output ADC front end for mixed-signal teams that place it beside noisy digital logic.

Each primitive generator writes one GDS and one SPICE file per cell. The kit's KLayout PCells do not load here, so none are used. The note Primitives, in doc, describes every generator and gives its figures after extraction.

Sign-off does not compare resistor bodies and knows nothing of guard rings, so `make test` also runs two checks of our own on the built cells. One simulates each resistor and MiM array's extracted netlist and compares the value with its generator's, and the other checks that every guard ring is closed around what it encloses.

The OTA of the integrator is the first block of the modulator: a rail-to-rail class-AB amplifier drawn in xschem from the primitives' symbols, sized by a hand analysis written as code on gm/Id tables of the kit's models, and placed and routed from the primitive cells by the placer that every block shares. Sign-off runs its three benches on the extracted cell at every locked corner. The note OTA, in doc, gives its sizing, the predicted and extracted figures per corner, the crossings, and every miss. The note Placer, in doc, describes the shared placer and router and how a block is added to it.

The decision path follows it. The Schmitt trigger is two comparators on the taps of a 7:4:7 xhigh_po string and a NAND latch, the feedback DAC a PMOS switch to VREFP in its own n-well on VREFP and an NMOS switch to VREFN driven break-before-make from VDDA, and the output buffer two inverters that copy the latch output onto OUT from VDDD. All three are drawn in xschem from the primitives, sized by hand analysis as code, placed and routed by the shared placer, and benched by sign-off on their extracted cells at every locked corner. The notes Schmitt trigger and DAC and output buffer, in doc, give the designs, the figures per corner, the loop window with the simulated delays, the crossings and the power-up runs, and every miss.

The behavioural reference in `liclayout/model` simulates the modulator's loop event by event, with the loop filter advanced exactly between switching instants, and computes spectra from the edge times. `python -m liclayout.model.paper` recomputes the figures of both reference papers and exits non-zero when a check fails. The note Behavioural model, in doc, gives the table and what the model leaves out.

## Commands

    make           # builds every layout, netlist and bench deck into build/, and the model table into build/model/paper.txt
    make test      # pytest, signoff run on every configuration, then our own layout checks
    make asdm      # every block's layout and netlist from xschem/NAME.sch, into build/asdm (make asdm-ota for one)
    make benches   # the testbench decks from xschem/tb, into build/asdm/benches
    make crossings # the OTA's benches at the five crossings, outside CI (signoff sim, not a sign-off)
    make tables    # regenerates the committed gm/Id and on-resistance tables in liclayout/sizing/tables (ngspice, about 15 s)
    make passives  # regenerates the committed R, C and Cff of the integrator in liclayout/sizing/tables/passives.csv
    make loop      # prints the loop table per corner into build/loop/table.md, and fails on a missed row
    make decision  # the Schmitt trigger, DAC and buffer benches at the crossings and the DAC's power-up, outside CI (signoff sim)
    make symbols   # rewrites the xschem symbols of the primitives in xschem/

`python -m liclayout.sizing.ota`, `python -m liclayout.sizing.schmitt` and `python -m liclayout.sizing.dac` print the sizes and hand predictions of the OTA, the Schmitt trigger and the DAC with the output buffer per corner, and `python -m liclayout.checks.bins` regenerates the table of kit model bins that ngspice refuses, which the MOS generators read.

Both commands set up a virtual environment in `.venv` on first use (numpy, scipy, klayout and pytest from PyPI).

## Tools

The project needs these on PATH, with the sky130A kit under `$PDK_ROOT`:

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC, LVS, extraction and the benches against the specification table |
| Magic 8.3, Netgen | extraction and LVS, run by signoff |
| KLayout 0.30 | the kit's DRC deck, run by signoff |
| ngspice 45 | benches, and the passive value check |
| xschem 3.4 | schematics, netlisted in batch |
| python3 3.11 | the library, with `venv` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| liclayout/layout | technology numbers, the primitive generators, the placer and router that every block shares, and each block's placement table |
| liclayout/sizing | gm/Id, on-resistance and passive tables with their generators, the hand analyses of the OTA, the Schmitt trigger and the DAC with the buffer, and the loop table with its delay file |
| liclayout/benches.py | netlists the OTA's testbenches, and the output-current command bench |
| liclayout/model | event-exact behavioural model, closed forms of both references, edge-time spectrum |
| liclayout/checks | our own layout checks: guard-ring closure, passive values after extraction, the scan of the kit's model bins, and the comparison of a block's build before and after a change |
| xschem | a symbol for each kind of primitive, generated by `make symbols`; the schematics and symbols of the OTA, the Schmitt trigger, the DAC and the output buffer; their testbenches in xschem/tb |
| signoff | sign-off configurations, the locked limits and the pending list |
| benches | ngspice benches of the primitives that sign-off runs, the OTA's crossings configuration, and in benches/decision the decision path's crossings configuration and the DAC's power-up deck |
| tests | pytest; tests/cases for inputs we write, tests/fixtures for files from elsewhere, tests/faults for planted faults |
| doc | design notes and the review table |
