BEHAVIOURAL_CASES := n8 mismatch advance
BEHAVIOURAL_DECKS := benches/behavioural/loop.sp benches/behavioural/offset.sp
BEHAVIOURAL_FIGURES := ^(case|vctrl_end|offset_ps|tau_mis_ps|agreement_ps|settle_ns|settled|up_width_ps|error|miss)

# offset check cases as name:exit, where exit 1 must come with the deck's own error line
BEHAVIOURAL_CHECKS := default:0 lag:0 flat:1 gap:1

.PHONY: behavioural behavioural-check

behavioural: build/behavioural/loop.txt $(BEHAVIOURAL_CASES:%=build/behavioural/loop-%.txt)
	@grep -hE '$(BEHAVIOURAL_FIGURES)' build/behavioural/loop.log $(BEHAVIOURAL_CASES:%=build/behavioural/loop-%.log) > build/behavioural/figures.txt
	@cat build/behavioural/figures.txt

# ngspice runs the deck from its own folder, so offset.sp is found beside it
build/behavioural/loop.txt: $(BEHAVIOURAL_DECKS) build/behavioural/check/passed
	@rm -f $@
	cd build/behavioural && ngspice -b $(CURDIR)/benches/behavioural/loop.sp > loop.log 2>&1 \
	  || { grep -hE '$(BEHAVIOURAL_FIGURES)' loop.log; rm -f loop.txt; exit 1; }

build/behavioural/loop-%.txt: $(BEHAVIOURAL_DECKS) build/behavioural/check/passed
	@rm -f $@
	cd build/behavioural && ngspice -b -D case=$* $(CURDIR)/benches/behavioural/loop.sp > loop-$*.log 2>&1 \
	  || { grep -hE '$(BEHAVIOURAL_FIGURES)' loop-$*.log; rm -f loop-$*.txt; exit 1; }

behavioural-check: build/behavioural/check/passed

build/behavioural/check/passed: $(BEHAVIOURAL_DECKS) tests/cases/offset_check.sp
	@mkdir -p $(@D); rm -f $@
	@cd $(@D) && failed=; for entry in $(BEHAVIOURAL_CHECKS); do \
	  name=$${entry%:*}; want=$${entry#*:}; define=; \
	  [ $$name = default ] || define="-D case=$$name"; \
	  ngspice -b $$define $(CURDIR)/tests/cases/offset_check.sp > $$name.log 2>&1; got=$$?; \
	  if [ $$want = 1 ] && ! grep -q '^error: no ref and fb rise pair' $$name.log; then got="$$got without the error line"; fi; \
	  if [ "$$got" = $$want ]; then echo "offset check $$name: exit $$got as expected"; \
	  else echo "offset check $$name: exit $$got, expected $$want"; failed=1; fi; \
	done; [ -z "$$failed" ]
	@touch $@
