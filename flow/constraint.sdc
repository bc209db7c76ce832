# sar_ctrl: timing constraints for the stock flow (ns, pF)

# 26 MHz conversion clock; the flow reads synthesis's target from this name
set clk_period 38.461538
create_clock -name CLK -period $clk_period [get_ports CLK]

# CLKC = CLK & converting & ~PDI. Behind a gate OpenSTA can trace a clock's late latency
# through the enable's register, so the clock is made on the gate's output with -combinational,
# and the port's clock takes that as its master. Buffers between gate and port are stepped over.
proc clkc_gate {} {
    set net [get_nets CLKC]
    while {1} {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} { error "CLKC: no single driver" }
        set cell [get_cells -of_objects $driver]
        if {![string match "sg13g2_buf_*" [get_property $cell ref_name]]} { return $cell }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
}
set gate [clkc_gate]
set gate_out [get_pins -of_objects $gate -filter "direction == output"]
# gated comparator clock, on the gate
create_generated_clock -name CLKC_GATE -combinational -source [get_ports CLK] $gate_out
# forwarded to the comparator: COMP's delay counts from the port
create_generated_clock -name CLKC -source $gate_out -master_clock CLKC_GATE -divide_by 1 \
    [get_ports CLKC]

# OpenSTA infers no gating check on this gate. converting rises at a CLK fall, and must reach
# the gate after that fall does, or CLKC glitches high and the comparator takes a false
# decision. The check compares both on one edge (multicycle -1 for hold). Synthesis makes the
# gate a NOR3 of ~CLK, ~converting and PDI or an AND3 of CLK, converting and ~PDI, so each input
# is traced back over buffers and inverters, and the check's edges follow the inversions met.
# PDI's input is left out: PDI changes only while it holds converting low.
proc traced_source {pin} {
    # driver pin and the number of inversions between it and pin
    set inversions 0
    while {1} {
        set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
        if {[llength $driver] != 1} { return [list {} 0] }
        set cell [get_cells -of_objects $driver]
        set ref [get_property $cell ref_name]
        if {[string match "sg13g2_inv_*" $ref]} {
            incr inversions
        } elseif {![string match "sg13g2_buf_*" $ref]} {
            if {[get_property $driver lib_pin_name] eq "Q_N"} { incr inversions }
            return [list $driver $inversions]
        }
        set pin [get_pins -of_objects $cell -filter "direction == input"]
    }
}
set gate_ref [get_property $gate ref_name]
if {![string match "sg13g2_nor3_*" $gate_ref] && ![string match "sg13g2_and3_*" $gate_ref]} {
    error "CLKC gate: $gate_ref in place of a NOR3 or an AND3"
}
set enable_flop [get_cells -of_objects \
    [get_pins -of_objects [get_nets converting] -filter "direction == output"]]
set gate_clock {}
set gate_enable {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    lassign [traced_source $pin] driver inversions
    if {[sta::is_clock $pin]} {
        lappend gate_clock $pin
        set clock_edge [expr {$inversions % 2 ? "rise" : "fall"}]
    } elseif {$driver ne {} && [get_full_name [get_cells -of_objects $driver]] eq \
              [get_full_name $enable_flop]} {
        lappend gate_enable $pin
        set enable_edge [expr {$inversions % 2 ? "fall" : "rise"}]
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "CLKC gate: expected one clock input and one input from converting"
}
# converting after CLK's fall
set_data_check -${clock_edge}_from $gate_clock -${enable_edge}_to $gate_enable -hold 0
set_multicycle_path -hold -1 -through $gate_enable

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PD RSTN CAL}]
# the level shifter's output inverter, 1.0/0.5 um, about an inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports COMP]

# COMP: CLKC port to COMP port through the phase level shifter, comparator, SR latch and the
# shifter back, over twelve 2 mV decisions. Bench decision_hold at a0d7f75 with its delay
# figures added, run alone at each corner: comp_path_ns 3.4624 at ss_cold for -max,
# comp_path_min_ns 0.86874 at ff_hot for -min (tt 1.281 to 1.388, ss_hot 2.686 to 2.854).
# Rounded outwards. The comparator alone takes 0.49 (ff_hot) to 2.56 ns (ss_cold) at 1 mV
# (comp_delay).
set_input_delay -clock CLKC -max 3.47 [get_ports COMP]
set_input_delay -clock CLKC -min 0.86 [get_ports COMP]

# PD is asynchronous: it sets the synchroniser and forces the outputs at once, and its fall
# reaches the registers only through the synchroniser (PDI stays high until pd_sync[1] falls).
# clocked only so that the false path has paths to cut
set_input_delay -clock CLK 0 [get_ports PD]
set_false_path -from [get_ports PD]

# RSTN is asynchronous as PD is: it acts with PD on the synchroniser and the registers, and
# alone clears the kept trim; its release reaches the registers only through the synchroniser.
set_input_delay -clock CLK 0 [get_ports RSTN]
set_false_path -from [get_ports RSTN]

# CAL is taken at the CLK rise on which PDI falls and is otherwise held (Conversion control,
# section Calibration). Timed from a chip register on CLK, with the quarter period of the
# results' budget for the chip's wiring.
set_input_delay -clock CLK -max 9.6 [get_ports CAL]
set_input_delay -clock CLK -min 0 [get_ports CAL]

# control phases and the trim to the level shifters
set phases [get_ports {PDI TRST SMP DP[*] DN[*] TRIM[*]}]
# shifter input, 2 fF, and about 100 um of wire
set_load 0.015 $phases
# The DAC settles to 0.25 LSB in 8.6 ns at ss_cold (alpha, settle_ns), timed from the CLK edge
# though the comparator strobes on CLKC, which comes later. 3 ns more cover the shifter, SMP's
# break-before-make (0.94 ns at ss_cold) and a margin, which leaves 7.6 ns of the half cycle
# after each edge. The shifters have no hold need.
set_output_delay -clock CLK -max 11.6 $phases
set_output_delay -clock CLK -clock_fall -max 11.6 -add_delay $phases

# result to a chip register on CLK
set results [get_ports {DOUT[*] DRDY}]
# chip wiring
set_load 0.020 $results
# A quarter period for the chip's wiring and the register's setup. DOUT is timed from the fall
# that loads it to the next rise, though it stays 11.5 cycles.
set_output_delay -clock CLK -max 9.6 $results
# the chip register's hold, 0.05 ns, with its clock up to 0.25 ns after this CLK port
set_output_delay -clock CLK -min -0.3 -add_delay $results
