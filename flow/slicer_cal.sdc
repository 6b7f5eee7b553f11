# ----------------------------------------------------------------------------
# slicer_cal.sdc    Timing constraints of the calibration controller
# ----------------------------------------------------------------------------

set period 2.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set link_inputs [get_ports {start load load_code[*]}]
set async_inputs [get_ports {reset pd}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $link_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs

# q comes straight from the slice's load flip-flop, so that cell drives it
# and its clock-to-Q counts in the arrival.
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q [get_ports q]

set_load 0.010 [get_ports {trim[*] trimh}]
set_load 0.010 [get_ports busy]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# start, load and load_code come from the link logic on clk
set_input_delay {*}$outside -max 0.80 $link_inputs
set_input_delay {*}$outside -min 0.05 $link_inputs

# q leaves the load flip-flop (dfxtp_1) on the rising edge of clk. The
# driving cell adds only the load's share of its delay, so the delays hold
# its unloaded clock-to-Q, 0.57 ns at the slow corner and 0.17 ns at the fast.
set_input_delay {*}$outside -max 0.60 [get_ports q]
set_input_delay {*}$outside -min 0.15 [get_ports q]

# busy goes to the link logic on clk
set_output_delay {*}$outside -max 0.80 [get_ports busy]
set_output_delay {*}$outside -min 0.00 [get_ports busy]

# trim and trimh leave code and half at a step. The threshold at a new code
# is read from the second window after the change, which opens 3 ns after the
# step, so they must be settled 0.2 ns before that, for the slice's bit
# buffers ahead of its side switches. That is 1.2 ns ahead of the second edge.
set_output_delay {*}$outside -max 1.20 [get_ports {trim[*] trimh}]
set_output_delay {*}$outside -min 0.00 [get_ports {trim[*] trimh}]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# reset is released while pd holds the clock gate closed, so it is a reset
# recovery path with no clock relation at the port. pd sets the catch flip-flop
# ahead of the two-stage synchroniser, which resolves the catch's release at
# any phase of the clock. Both keep a one-period bound on their wiring, which
# also bounds the recovery of the catch's set, and no hold or removal check.
# The zero input delay only gives the bound a start.
set_input_delay 0 -clock clk $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Half-rate datapath
# ----------------------------------------------------------------------------

# The copies of step (step_enable[*].toggle) load these registers at every
# other gated edge only, so a path between two of them, and from code and half
# to trim and trimh, has two cycles. Synthesis names code and half after the
# ports that they drive, and each register name$_DFF... or name[bit]$_DFF...,
# so the patterns match no copy such as running_link. They must match the 57
# registers that the step multiplexers feed.
set datapath_bits {awake_seen request_seen load_seen decision trimh running trial
                   final_phase zero_phase last_step wait_end above_half at_half
                   lower_clear}
set datapath_words {load_value count ones trim saved mask code_up}
set datapath {}
foreach name $datapath_bits {
    set cells [get_cells -quiet "$name\$*"]
    if {[llength $cells] != 1} { error "slicer_cal.sdc: $name matches [llength $cells] registers" }
    lappend datapath {*}$cells
}
foreach name $datapath_words {
    set cells [get_cells -quiet "$name\[*"]
    if {![llength $cells]} { error "slicer_cal.sdc: no register matches $name" }
    lappend datapath {*}$cells
}
if {[llength $datapath] != 57} { error "slicer_cal.sdc: [llength $datapath] step registers, not 57" }
if {![llength [get_cells -quiet step_enable*]]} { error "slicer_cal.sdc: no step_enable register" }

set_multicycle_path 2 -setup -from $datapath -to $datapath
set_multicycle_path 1 -hold  -from $datapath -to $datapath

set code_cells [get_cells -quiet {trim[* trimh$*}]
set_multicycle_path 2 -setup -from $code_cells -to [get_ports {trim[*] trimh}]
set_multicycle_path 1 -hold  -from $code_cells -to [get_ports {trim[*] trimh}]
