set_thread_count 1

set results $::env(TALLY_RESULTS)
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(TALLY_SDC)

# Every figure is printed as `tally-flow SECTION KEY VALUE`; the bench reads nothing else from this session.
proc figure {section key value} {
  puts "tally-flow $section $key $value"
}

# SLACK
foreach corner {slow fast} {
  figure slack setup_$corner [format %.4f [worst_slack -max -corner $corner]]
  figure slack hold_$corner [format %.4f [worst_slack -min -corner $corner]]
}

# UNCONSTRAINED
# A path that the SDC leaves untimed passes with any slack, so every endpoint without a check, register without a
# clock, input without a delay and combinational loop that check_setup finds is counted. It prints nothing when
# there is none.
set checks [file join [pwd] check_setup.rpt]
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks > $checks
set handle [open $checks]
set unconstrained 0
foreach count [regexp -all -inline -line {^Warning: There (?:are|is) (\d+) } [read $handle]] {
  if {[string is integer -strict $count]} { incr unconstrained $count }
}
close $handle
figure checks unconstrained $unconstrained

# SIZE
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  if {[string match sg13g2_fill_* [$master getName]] || [string match sg13g2_decap_* [$master getName]]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
figure size cells $cells
figure size cell_area_um2 [format %.1f [expr {$area / double($micron * $micron)}]]
figure size die_area_um2 [format %.1f [expr {[$die dx] * [$die dy] / double($micron * $micron)}]]

# ANTENNAS
figure route antenna_nets [check_antennas]

# WORST PATHS
# For the reader of the log only; nothing here is a figure.
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -corner $corner -fields {slew cap fanout} -digits 3
}

# ASYNCHRONOUS SET AND CLEAR
# OpenSTA leaves the arcs from a flop's asynchronous set or clear to its output untimed, and REF_LOST reaches the
# gated enables only through such an arc, as RST_N reaches every output. The arcs are timed here alone, from those
# two ports to the outputs. From a clocked start they would time the reset's release as if it moved Q, and into a
# flop's D they would time a flop that the same reset holds.
set ::sta_preset_clear_arcs_enabled 1
set asynchronous [get_ports {ref_lost rst_n}]
foreach corner {slow fast} {
  foreach output {en_ss en_fll pfd_en cnt_en lock} {
    if {[llength [find_timing_paths -from [get_ports ref_lost] -to [get_ports $output] -corner $corner]] == 0} {
      error "no timed path from REF_LOST to $output at the $corner corner"
    }
  }

  # A search frees the paths of the one before, so the slacks are read before anything else runs.
  set worst {}
  foreach path [find_timing_paths -from $asynchronous -to [all_outputs] -path_delay max -corner $corner \
                  -group_path_count 1000 -endpoint_path_count 1] {
    set slack [get_property $path slack]
    if {$worst eq {} || $slack < $worst} { set worst $slack }
  }
  figure slack asynchronous_$corner [format %.4f $worst]
  report_checks -from $asynchronous -to [all_outputs] -path_delay max -corner $corner -digits 3
}
