# OBRIN: time the line with OpenSTA. Sourced by a run script that sets the
# array `obrin` (liberty verilog top sdc spef sdf dcalc pins ports arrivals
# log capture).
#
# OpenSTA has no warnings-as-errors switch, so every step's output is
# captured with sta::redirect_string_begin/end and appended to $obrin(log)
# under a "@@obrin <step>" marker; the Python side fails on any line starting
# with Warning or Error. Steps are logged one by one because a Critical
# message (arnoldi on a two-driver net) exits the process at once: the log
# then ends at the step that died. With obrin(capture) 0 nothing is
# captured, so such a message reaches stdout.

proc obrin_log {text} {
  global obrin
  set f [open $obrin(log) a]
  puts -nonewline $f $text
  close $f
}

proc obrin_step {name body} {
  global obrin
  obrin_log "@@obrin $name\n"
  if {$obrin(capture)} {
    sta::redirect_string_begin
  }
  set rc [catch {uplevel #0 $body} msg]
  if {$obrin(capture)} {
    obrin_log [sta::redirect_string_end]
  }
  if {$rc} {
    # a thrown error (a SPEF syntax error, a missing file) ends the run
    obrin_log "Error: $msg\n"
    exit 1
  }
}

obrin_step read {
  read_liberty $obrin(liberty)
  read_verilog $obrin(verilog)
  link_design $obrin(top)
  # SDC numbers are in library units: read them before set_cmd_units
  read_sdc $obrin(sdc)
  set_cmd_units -time ps -capacitance fF
  set_delay_calculator $obrin(dcalc)
  if {$obrin(spef) ne ""} {
    read_spef $obrin(spef)
  }
  if {$obrin(sdf) ne ""} {
    read_sdf $obrin(sdf)
  }
}

# wrong or missing RC is accepted silently: this report is the only sign
obrin_step parasitic_annotation {
  report_parasitic_annotation -report_unannotated
}

# a ladder joining a cell's input and output net is a loop, cut silently
obrin_step disabled_edges {
  report_disabled_edges
}

obrin_step check_setup {
  check_setup -verbose
}

obrin_step annotated_delay {
  report_annotated_delay -report_unannotated
}

# what OpenSTA made of set_load: the SDC is in library units, a unit slip
# shows here as a factor of 1000
obrin_step port_loads {
  foreach port $obrin(ports) {
    report_net $port
  }
}

obrin_step arrivals {
  # get_property arrival crashes before a timing update
  sta::find_timing 1
  set f [open $obrin(arrivals) w]
  puts $f "pin\tproperty\tvalue_ps"
  foreach name $obrin(pins) {
    set pin [get_pins $name]
    foreach prop {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall
                  slew_max_rise slew_max_fall slew_min_rise slew_min_fall} {
      puts $f "$name\t$prop\t[get_property $pin $prop]"
    }
  }
  close $f
}

obrin_log "@@obrin end\n"
exit 0
