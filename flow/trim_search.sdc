# ----------------------------------------------------------------------------
# trim_search.sdc                           search timing on the receiver clock
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Every pin meets an analog block or the chip's control logic a few tens of
# microns away. A buf_2 stands for each driver, as in the channel netlist. The
# 20 fF load holds the 6 fF of wire estimated there and the input gates behind
# each pin, such as a level shifter's 3 um input pair, with margin.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ---------------------------------------------------------------- outputs
# Outputs settle within 6 ns of the clock edge, which leaves 14 ns for the
# level shifters and the analog blocks.
set data_outputs [get_ports {code[*] cal_done spad_block rx_enable comp_enable
                             rst_early rst_late autozero strobe}]
set_output_delay -clock clk -max 14.0 $data_outputs
set_output_delay -clock clk -min  0.0 $data_outputs

# ---------------------------------------------------------------- inputs
# The decision follows strobe, which leaves in the cycle before within the
# output budget, and 4 ns are left for the level shifter and the StrongARM.
# The comparator's output latch holds the result until the next strobe.
set_input_delay -clock clk -max 10.0 [get_ports decision]
set_input_delay -clock clk -min  1.0 [get_ports decision]

# Reset and cal_start come from the chip's control logic, taken to keep to
# the same 6 ns budget. Both are asynchronous in use, and the window below only
# bounds them. Reset gets recovery and removal checks on every flop that it
# sets or clears. A release that misses the window delays the search by a
# cycle and loses no state, because each of those flops still loads its reset
# value while the synchroniser holds.
set_input_delay -clock clk -max 6.0 [get_ports {reset cal_start}]
set_input_delay -clock clk -min 1.0 [get_ports {reset cal_start}]

# ---------------------------------------------------------------- inject gate
# Inject is clk gated by burst, which a falling-edge flop launches, so it
# carries no output delay. OpenSTA infers no clock-gating check on a gate that
# drives only a port, so the same check is set as a data check on the AND
# gate: burst settles before clk rises there and holds until clk has fallen.
# The gate is found through the netlist, because the flow renames cells.

# Steps back over buffers from a net to the input port or the cell output
# that drives it, and returns {port NAME} or {pin PIN}.
proc net_source {net} {
    while 1 {
        set port [get_ports -quiet -of_objects $net]
        if {$port ne {} && [get_property $port direction] eq "input"} {
            return [list port [get_full_name $port]]
        }
        set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            error "inject gate: net [get_full_name $net] has no single driver"
        }
        set cell [get_cells -of_objects $driver]
        if {![regexp {__(buf|clkbuf|dlygate|dlymetal|clkdlybuf)} [get_property $cell ref_name]]} {
            return [list pin $driver]
        }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
}

proc inject_gate_pins {} {
    lassign [net_source [get_nets inject]] kind gate_output
    set gate [get_cells -quiet -of_objects $gate_output]
    if {$kind ne "pin" || ![regexp {__and2_[0-9]+$} [get_property $gate ref_name]]} {
        error "inject gate: inject is not driven by one AND gate"
    }
    set clock_pin  {}
    set enable_pin {}
    foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
        lassign [net_source [get_nets -of_objects $pin]] kind source
        if {$kind eq "port" && $source eq "clk"} {
            set clock_pin $pin
        } elseif {$kind eq "pin" && [regexp {__dfrtn_[0-9]+$} [get_property [get_cells -of_objects $source] ref_name]]} {
            set enable_pin $pin
        }
    }
    if {$clock_pin eq {} || $enable_pin eq {}} {
        error "inject gate: [get_full_name $gate] is not clk AND the burst flop"
    }
    return [list $clock_pin $enable_pin]
}

lassign [inject_gate_pins] gate_clock gate_enable
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.1
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0.1

# A data check is zero-cycle. These move its setup to the next rising edge
# and its hold to the falling edge that launches burst, as in a gating check.
set_multicycle_path -setup  1 -through $gate_enable
set_multicycle_path -hold  -1 -through $gate_enable
