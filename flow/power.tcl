# sar_ctrl's power in the flow's final database with the switching activity of a VCD
define_corners slow fast
read_liberty -corner slow $::env(POWER_LIB_SLOW)
read_liberty -corner fast $::env(POWER_LIB_FAST)
read_db $::env(POWER_RESULTS)/6_final.odb
read_sdc $::env(POWER_RESULTS)/6_final.sdc
read_spef $::env(POWER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope tb_power/dut $::env(POWER_VCD)
puts "power activity annotation"
report_activity_annotation
foreach corner {slow fast} {
    puts "power report corner $corner"
    report_power -corner $corner
}
