# conversion control and its model: logic benches and the d_cosim build (targets rtl-test, cosim)
.PHONY: rtl-test cosim

IVERILOG := iverilog -g2012 -Wall
RTL_BUILD := $(BUILD)/rtl
COSIM_BUILD := $(BUILD)/cosim
SAR_CTRL_RTL := rtl/sar_ctrl.sv
MODEL_RTL := model/bansar_rnm.sv
RTL_BENCHES := tb_sar_ctrl tb_bansar_rnm tb_reset tb_model_cal

$(RTL_BUILD)/tb_sar_ctrl.vvp: $(SAR_CTRL_RTL) tests/rtl/tb_sar_ctrl.sv
$(RTL_BUILD)/tb_bansar_rnm.vvp: $(SAR_CTRL_RTL) $(MODEL_RTL) tests/rtl/tb_bansar_rnm.sv
$(RTL_BUILD)/tb_reset.vvp: $(SAR_CTRL_RTL) $(MODEL_RTL) tests/rtl/tb_reset.sv
$(RTL_BUILD)/tb_model_cal.vvp: $(SAR_CTRL_RTL) $(MODEL_RTL) tests/rtl/tb_model_cal.sv

$(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp):
	@mkdir -p $(@D)
	$(IVERILOG) -s $(basename $(@F)) -o $@ $^

# Each bench prints its figures and ends with failures = N, shown here as NAME_failures; the
# last line is their sum. A bench that cannot run, or stops before that line, fails the target
# and leaves no sum.
rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	@total=0; broken=0; \
	for bench in $(RTL_BENCHES); do \
	  log=$(RTL_BUILD)/$$bench.log; \
	  timeout 600 vvp -n $(RTL_BUILD)/$$bench.vvp > $$log 2>&1; status=$$?; \
	  last=$$(tail -n 1 $$log); \
	  if [ $$status -ne 0 ]; then \
	    cat $$log; echo "ERROR: $$bench exited with $$status"; broken=1; \
	  elif ! grep -q '^failures = [0-9][0-9]*$$' <<< "$$last"; then \
	    cat $$log; echo "ERROR: $$bench ended without its failures figure"; broken=1; \
	  else \
	    sed '$$d' $$log; \
	    echo "$${bench#tb_}_failures = $${last#failures = }"; \
	    total=$$((total + $${last#failures = })); \
	  fi; \
	done; \
	if [ $$broken -ne 0 ]; then exit 1; fi; \
	echo "failures = $$total"

# d_cosim loads this with ivlng; benches/lib/sar_ctrl_cosim.sp names the path.
cosim: $(COSIM_BUILD)/sar_ctrl.vvp

$(COSIM_BUILD)/sar_ctrl.vvp: $(SAR_CTRL_RTL) tests/rtl/sar_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s sar_ctrl_cosim -o $@ $^
