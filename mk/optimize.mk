# Optimiser targets (arquel optimize). Included by the top Makefile (-include mk/*.mk).
#   make bench       candidates/s: one ngspice process for N candidates vs one process per
#                    candidate (smallsig at typ), printed as a ratio from one run
#   make optimize    full run of both modes + control, Pareto CSV, report, selection
BENCH_N         ?= 16
OPT_SEED        ?= 1
OPT_BUDGET      ?= 30
OPT_POP         ?= 32

.PHONY: bench optimize

bench: $(VENV_STAMP)
	$(VENV)/bin/arquel optimize designs/lna_nc --bench $(BENCH_N)

optimize: $(VENV_STAMP)
	$(VENV)/bin/arquel optimize designs/lna_nc --mode all --seed $(OPT_SEED) --budget $(OPT_BUDGET) \
	  --pop $(OPT_POP) --select
