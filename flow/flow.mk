FLOW_WORK ?= $(CURDIR)/build/flow
FLOW_CORES ?= 2

.PHONY: flow flow-check

# every run starts afresh, because the stock flow does not rebuild on a changed config.mk or SDC.
# MAKEFLAGS is dropped so that variables given to this make do not reach the stock flow's own.
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	@scratch=$$(mktemp -d /tmp/qf.XXXXXX); \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=$$scratch \
		make -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish > $(FLOW_WORK)/flow.log 2>&1; \
	status=$$?; rm -rf $$scratch; \
	if [ $$status -ne 0 ]; then tail -30 $(FLOW_WORK)/flow.log >&2; echo "the flow failed, see $(FLOW_WORK)/flow.log" >&2; fi; \
	exit $$status

flow-check: flow
	$(PYTHON) -m quefold.flow_report $(FLOW_WORK)
