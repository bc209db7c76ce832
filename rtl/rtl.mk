# conversion control: RTL bench and the d_cosim build (targets rtl-test, cosim)
.PHONY: rtl-test cosim

IVERILOG := iverilog -g2012 -Wall
RTL_BUILD := $(BUILD)/rtl
COSIM_BUILD := $(BUILD)/cosim
SAR_CTRL_RTL := rtl/sar_ctrl.sv

$(RTL_BUILD)/tb_sar_ctrl.vvp: $(SAR_CTRL_RTL) tests/rtl/tb_sar_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_sar_ctrl -o $@ $^

# The bench prints its figures and ends with failures = N; a bench that cannot
# run, or stops before that line, fails the target.
rtl-test: $(RTL_BUILD)/tb_sar_ctrl.vvp
	@timeout 600 vvp -n $< > $(RTL_BUILD)/tb_sar_ctrl.log 2>&1; status=$$?; \
	cat $(RTL_BUILD)/tb_sar_ctrl.log; \
	if [ $$status -ne 0 ]; then echo "ERROR: RTL bench exited with $$status"; exit 1; fi; \
	if ! tail -n 1 $(RTL_BUILD)/tb_sar_ctrl.log | grep -q '^failures = [0-9][0-9]*$$'; then \
	  echo "ERROR: RTL bench ended without its failures figure"; exit 1; fi

# d_cosim loads this with ivlng; benches/lib/sar_ctrl_cosim.sp names the path.
cosim: $(COSIM_BUILD)/sar_ctrl.vvp

$(COSIM_BUILD)/sar_ctrl.vvp: $(SAR_CTRL_RTL) tests/rtl/sar_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s sar_ctrl_cosim -o $@ $^
