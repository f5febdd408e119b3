# Datasheet tables and curves

DATASHEET_RUN ?= build/signoff/telemetry_sar

.PHONY: datasheet datasheet-plots

# Name the run in the tables, for example DATASHEET_NAME="CI run of commit abc1234"
datasheet:
	@test -n "$(DATASHEET_NAME)" || { echo "datasheet: set DATASHEET_NAME to the run of $(DATASHEET_RUN)" >&2; exit 1; }
	python3 doc/datasheet_tables.py $(DATASHEET_RUN) --run "$(DATASHEET_NAME)" $(DATASHEET_OPTIONS)

# Redraw the comparator curves, which need matplotlib
datasheet-plots:
	@test -n "$(DATASHEET_NAME)" || { echo "datasheet-plots: set DATASHEET_NAME to the run of $(DATASHEET_RUN)" >&2; exit 1; }
	python3 doc/plot_datasheet.py $(DATASHEET_RUN) --run "$(DATASHEET_NAME)" $(DATASHEET_PLOT_OPTIONS)
