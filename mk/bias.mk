# Bias block characterisation: every bias bench at every corner

BIAS_BENCHES := bias_currents bias_release bias_powerdown startup
BIAS_CORNERS := tt ss_hot ss_cold ff_hot

.PHONY: bias

# a missed row is printed and the loop goes on; the target fails at the end
bias:
	@status=0; \
	for bench in $(BIAS_BENCHES); do \
		for corner in $(BIAS_CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || status=1; \
		done; \
	done; \
	exit $$status
