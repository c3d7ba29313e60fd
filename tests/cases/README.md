The record files here are written by tests/make_cases.py from the behavioural model in
tests/pipeline_model.py (stage gains 7.6 and 8.3, fixed seed 11). Rerun it after a change to the
record format; the damaged copies are the calibration record with one fault each.

The files values_*.csv are hand-written cases for the reader of signoff's values.csv in
bauvik/datasheet_plots.py, and the model_*.params files are parameter files of the real-number
model: the ideal chain (gains 8 and 8) and the same with both gains at 8.5.
