# deveddy: eddy-current displacement front end on SKY130.
#
#   make tables          gm/ID, switch and inverter-delay tables in ngspice (build/tables)
#   make sizing          first-cut sizes from the tables (sizing/size.py)
#   make typ RANGE=A     the whole circuit at typical: both baseband outputs and the ratio at the
#                        five inductance steps (RANGE=B for range B)
#   make corners [MC=1]  the benches at tt, ss_cold and ff_hot (MC=1: with the 8 mismatch seeds
#                        where a row has samples); reports in build/corners
#   make gapseeds        the gap-charge bench over the 8 mismatch seeds at tt, ss_cold and ff_hot
#                        (row gap_seeded; about 75 core-minutes, not part of CI; build/gapseeds)
#   make layout          GDS of the drawn blocks (build/gds)
#   make pex             their Magic extraction, matched by netgen, fingers merged (build/extracted)
#   make layout-png      doc/CELL_layout.png of each drawn block (needs KLayout)
#   make test            the measurement code's tests (pytest)
#   make check           layout, then the tests and `signoff run` on each configuration in signoff/,
#                        side by side
#   make plots           doc/*.png from the last `signoff run` (needs matplotlib)
#   make model [MC=1]    the Verilog-A model fitted at tt, ss_cold and ff_hot and held against the
#                        transistors (build/model/CORNER.model, deveddy_va.osdi); MC=1: cards at
#                        the 8 mismatch seeds from the fit alone (build/model/CORNER_sample_N.model)
#   make records         model records (41-step INL, codes, bias tone, seeds) in doc/records.md,
#                        each held against a transistor point of the last `signoff run`
#   make datasheet       doc/datasheet.md from the last `signoff run` and the model records
#                        (RUN=folder of that run, COMMIT= and DATE= of the run when known)
#
# Tools: ngspice, OpenVAF, signoff, Python 3 with numpy and pytest (.ci/run builds a venv for them).

PYTHON ?= python3
SIGNOFF ?= signoff
RANGE ?= A
MC ?= 0
JOBS ?= 8
RUN ?= build/signoff
COMMIT ?=
DATE ?=

comma := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := mixsw caps comp
BENCHES := startup quad residual ratiometric lin_a lin_b noise power stab comp_start dac_codes \
           opamp_dc

.PHONY: all tables sizing typ corners gapseeds crossed layout pex layout-png test check plots model \
        records datasheet clean

all: check

tables:
	$(PYTHON) sizing/tables.py build/tables

sizing: build/tables/gmid_nfet_01v8_tt.csv
	$(PYTHON) sizing/size.py --tables build/tables

build/tables/gmid_nfet_01v8_tt.csv:
	$(PYTHON) sizing/tables.py build/tables

typ: pex
	@case "$(RANGE)" in A) b=lin_a ;; B) b=lin_b ;; *) echo "RANGE is A or B"; exit 2 ;; esac; \
	$(SIGNOFF) sim signoff/deveddy.toml $$b --corner tt -j 1 --out build/typ/$$b; \
	$(PYTHON) -m meas.typ build/typ/$$b/spec/$$b/tt/post.log

corners: pex
	@set -e; mkdir -p build; samples=$$( [ "$(MC)" = 1 ] && echo 8 || echo 0 ); \
	for b in $(BENCHES); do \
	  $(SIGNOFF) sim corners/seeded.toml $$b --corner tt,ss_cold,ff_hot --samples $$samples \
	    -j $(JOBS) --out build/corners/$$b > build/corners.$$b.log 2>&1 \
	    || echo "corners: $$b failed (build/corners.$$b.log)"; \
	  tail -n 1 build/corners.$$b.log; \
	done

gapseeds: pex
	@mkdir -p build; $(SIGNOFF) sim corners/seeded.toml gap_charge --corner tt,ss_cold,ff_hot \
	  --samples 8 -j $(JOBS) --out build/gapseeds > build/gapseeds.log 2>&1 \
	  || echo "gapseeds: see build/gapseeds.log"; tail -n 3 build/gapseeds.log

CROSSED := ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high

# each block's shortest bench at the corners that cross the locked ones (not part of CI)
crossed: pex
	@set -e; mkdir -p build; \
	$(SIGNOFF) sim corners/crossed.toml bias_out dac_codes opamp_dc stab noise \
	  comp_start power quad --corner $(CROSSED) -j $(JOBS) --out build/crossed/deveddy \
	  > build/crossed.deveddy.log 2>&1 || echo "crossed: see build/crossed.deveddy.log"; \
	for c in mixsw:ron caps:caps_match comp:comp_phase; do b=$${c#*:}; c=$${c%%:*}; \
	  $(SIGNOFF) sim corners/crossed_$$c.toml $$b \
	    --corner $(CROSSED) -j $(JOBS) --out build/crossed/$$c > build/crossed.$$c.log 2>&1 \
	    || echo "crossed: see build/crossed.$$c.log"; \
	done

layout:
	$(PYTHON) layout/draw.py build/gds $(DRAWN)

pex: layout
	@set -e; $(SIGNOFF) extract layout/extract.toml $(DRAWN); for c in $(DRAWN); do \
	  $(PYTHON) layout/merge.py build/extracted/$$c.spice build/extracted/$$c.merged.spice; done

layout-png: layout
	@set -e; for c in $(DRAWN); do \
	  klayout -zz -r doc/layout_png.py -rd gds=build/gds/$$c.gds -rd png=doc/$${c}_layout.png; done

test:
	$(PYTHON) -m pytest -q tests

# The tests and the drawn blocks' configurations run beside the whole circuit's, which leaves
# cores idle at its end; each log is printed whole once all are done.
BLOCK_CONFIGS := $(filter-out signoff/deveddy.toml,$(CONFIGS))

check: pex
	@mkdir -p build; status=0; rm -f build/check.*.rc; \
	[ -n "$(BLOCK_CONFIGS)" ] || { echo "check: no block configuration in signoff/"; exit 1; }; \
	( $(PYTHON) -m pytest -q -p no:cacheprovider tests > build/check.test.log 2>&1; \
	  echo $$? > build/check.test.rc ) & \
	for c in $(BLOCK_CONFIGS); do n=$$(basename $$c .toml); \
	  ( $(SIGNOFF) run $$c > build/check.$$n.log 2>&1; echo $$? > build/check.$$n.rc ) & \
	done; \
	echo "== signoff run signoff/deveddy.toml"; $(SIGNOFF) run signoff/deveddy.toml || status=1; \
	wait; \
	echo "== make test"; cat build/check.test.log; \
	[ "$$(cat build/check.test.rc 2>/dev/null)" = 0 ] || status=1; \
	for c in $(BLOCK_CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/check.$$n.log; [ "$$(cat build/check.$$n.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_JOBS ?= 3

# Each corner's bench runs up to three ngspice processes of its own. signoff writes into folders of
# its own under build/model, and the cards are copied up.
model: pex
	@set -e; mkdir -p build/model; \
	if [ "$(MC)" = 1 ]; then \
	  status=0; rm -f build/model/*_sample_*.model; \
	  $(SIGNOFF) sim corners/model_fit.toml model_fit --corner $(MODEL_CORNERS) --samples 8 \
	    -j $(MODEL_JOBS) --out build/model/seeded > build/model.seeded.log 2>&1 || status=1; \
	  for d in build/model/seeded/spec/model_fit/*_sample_*; do [ -f $$d/deveddy.model ] && \
	    cp $$d/deveddy.model build/model/$$(basename $$d).model; done; \
	  $(PYTHON) -m model.cards build/model/*_sample_*.model; \
	  grep -h "runs failed" build/model.seeded.log || true; exit $$status; \
	else \
	  $(SIGNOFF) sim signoff/deveddy.toml model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) \
	    --out build/model/run > build/model.log 2>&1 || { tail -n 5 build/model.log; exit 1; }; \
	  for c in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	    cp build/model/run/spec/model/$$c/deveddy.model build/model/$$c.model; done; \
	  cp build/model/run/spec/model/tt/deveddy_va.osdi build/model/deveddy_va.osdi; \
	  $(PYTHON) -m model.cards $$(for c in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	    echo build/model/$$c.model; done); \
	  grep -h "^row" build/model.log; \
	fi

plots:
	$(PYTHON) doc/plots.py $(RUN)/deveddy/spec doc

# CARDS= says where the cards in build/model came from, when another tree fitted them
records:
	$(PYTHON) model/records.py --run $(RUN) \
	  $(if $(COMMIT),--run-name "signoff run of commit $(COMMIT)$(if $(DATE),$(comma) $(DATE))") \
	  $(if $(CARDS),--model-name "$(CARDS)")

datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) $(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date $(DATE))

clean:
	rm -rf build
