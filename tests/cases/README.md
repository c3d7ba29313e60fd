The record files here are written by tests/make_cases.py from the behavioural model in
tests/pipeline_model.py (stage gains 7.6 and 8.3, fixed seed 11). Rerun it after a change to the
record format; the damaged copies are the calibration record with one fault each.
