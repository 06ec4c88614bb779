"""Hand-over views of every block (`make views`): xschem symbol and schematic, LEF abstract,
Verilog-A models, CACE datasheets; generated from the blocks' specs, Hdl21 netlists, layouts and
records, never edited by hand."""
