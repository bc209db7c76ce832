# conversion control through the stock OpenROAD flow (target logic-flow)
.PHONY: logic-flow

# prints setup_slack_ns, hold_slack_ns and route_violations; fails when the flow does
logic-flow:
	bash flow/run.sh $(BUILD)/flow
