# The jitter budget (budget/): its tests on known spectra, and its plot. Included by the project's Makefile;
# every path is from the project's root.
#
#   make test-budget   the budget's equations against known spectra and a known loop (budget/tests/), no
#                      simulator; CI's make test calls it
#   make jitter-plot RUN=<folder>
#                      docs/phase_noise_by_source.png from a model bench's run folder (its
#                      jitter_spectra.csv and jitter_budget.json, written by budget/jitter.py), e.g. the
#                      worst corner's: make jitter-plot RUN=build/signoff/model_ss
#
# The budget itself runs inside the model bench at every corner (benches/model.py), or by hand at one:
#   python3 budget/jitter.py --corner ss --params tests/cases/model_params_ss.txt --out build/budget/ss
.PHONY: test-budget jitter-plot
test-budget:
	$(PYTHON) -m unittest discover -s budget/tests -v

jitter-plot:
	@test -n "$(RUN)" || { echo "jitter-plot: name the model bench's run folder: make jitter-plot RUN=<folder>"; exit 1; }
	$(PYTHON) budget/plot.py $(RUN) docs/phase_noise_by_source.png
