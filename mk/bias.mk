# Bias block characterisation: every bias bench at every corner

BIAS_BENCHES := bias_currents bias_release bias_powerdown startup
BIAS_CORNERS := tt ss_hot ss_cold ff_hot

.PHONY: bias bias-wakeup

# a missed row is printed and the loop goes on; the target fails at the end
bias:
	@status=0; \
	for bench in $(BIAS_BENCHES); do \
		for corner in $(BIAS_CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || status=1; \
		done; \
	done; \
	exit $$status

# the OTA's bias lines when precharge ends (bias_lines_settled) come from the
# whole-macro wakeup bench, about 20 minutes a corner with the OTA extracted
bias-wakeup:
	@status=0; \
	for corner in $(BIAS_CORNERS); do \
		signoff sim $(CONFIG) wakeup --corner $$corner --samples 0 --out build/bias_wakeup/$$corner || status=1; \
	done; \
	exit $$status
