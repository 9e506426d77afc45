# Records of the Verilog-A model too long for CI, written to doc/model_records.rst

MODEL_RECORD_SAMPLES ?= 30
MODEL_RECORD_JOBS ?= 4

.PHONY: model-records
model-records: build
	$(PYTHON) doc/model_records.py --samples $(MODEL_RECORD_SAMPLES) --jobs $(MODEL_RECORD_JOBS)
