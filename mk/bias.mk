# Bias block characterisation: every bias bench at every corner

BIAS_BENCHES := bias_currents bias_release bias_powerdown startup
BIAS_CORNERS := tt ss_hot ss_cold ff_hot

.PHONY: bias

bias:
	@for bench in $(BIAS_BENCHES); do \
		for corner in $(BIAS_CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done
