# Datasheet: the table of figures and the plots, from the run folders of a whole sign-off run.
# make datasheet DATASHEET_RUN="the CI run of commit abc1234" after `signoff run` on both configurations

DATASHEET_SPEC   ?= build/signoff/adc4/spec
DATASHEET_VALUES ?= $(DATASHEET_SPEC)/values.csv
DATASHEET_GROUP  ?= build/signoff/code_group/spec/values.csv
DATASHEET_RUN    ?= the last whole sign-off run in this tree

.PHONY: datasheet datasheet-plots
datasheet: datasheet-plots
	tclsh doc/datasheet/generate.tcl "$(DATASHEET_RUN)" $(DATASHEET_SPEC) doc/datasheet/template.rst doc/datasheet.rst \
	  signoff/adc4.toml $(DATASHEET_VALUES) signoff/code_group.toml $(DATASHEET_GROUP)

# matplotlib comes from PyPI, and the plots are made outside CI
datasheet-plots:
	python3 -c "import matplotlib" 2>/dev/null || pip install matplotlib
	python3 doc/plots/plots.py $(DATASHEET_SPEC) doc/plots
