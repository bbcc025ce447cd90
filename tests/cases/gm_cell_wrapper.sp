* ---------------------------------------------------------------------------
* gm_cell_wrapper.sp   Transistor gm_cell under the model cell's name
* ---------------------------------------------------------------------------
* Stands in for the model file of SWEEP_MODEL, so that the model wiring of
* the sweeps can be run before the model exists. Its figures equal the
* transistor runs.

.subckt gm_cell_model inp inn outp outn cmc vtune vbn vbp vdd vss
xcell inp inn outp outn cmc vtune vbn vbp vdd vss gm_cell
.ends gm_cell_model
