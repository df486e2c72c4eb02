# kabel-octa: the two commands of the README, and the parts they build.
#
#   make run    sets up and runs the main job: the locked run of the whole
#               transistor deck at the typical corner, then prints its table
#   make test   the unit tests (measurements, logic bench) and the sign-off,
#               signoff run signoff/kabel_octa.toml (only SIGNOFF PASS is
#               signed off; SIGNOFF OPEN lists what is pending)
#   make plots  the PNG plots of doc/ from the runs' tables (tools/plots.py)

SIGNOFF ?= signoff
CONFIG  := signoff/kabel_octa.toml

.PHONY: run test meas meas-test logic signoff plots clean

meas:
	$(MAKE) -C meas

meas-test:
	$(MAKE) -C meas test

logic:
	$(MAKE) -s -C tb check

RUN_OUT := build/signoff/kabel_octa.sim.loop

# The locked run at tt, then its table; a failed run says so and where its
# log is, and make stops with an error.
run: meas
	@$(SIGNOFF) sim $(CONFIG) loop --corner tt; status=$$?; \
	log=$(RUN_OUT)/spec/loop/tt/run.log; \
	if [ $$status -ne 0 ] || grep -q "bench failed" $$log 2>/dev/null || [ ! -f $(RUN_OUT)/spec/table.md ]; then \
	  echo "---- the locked run at tt FAILED; its log: $$log ----"; grep "bench failed" $$log 2>/dev/null; exit 1; fi; \
	echo "---- results at tt ($(RUN_OUT)/spec/table.md) ----"; cat $(RUN_OUT)/spec/table.md

signoff: meas
	$(SIGNOFF) run $(CONFIG)

test: meas-test logic signoff

plots:
	python3 tools/plots.py

clean:
	$(MAKE) -C meas clean
	rm -rf build
