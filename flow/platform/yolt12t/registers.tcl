# ---------------------------------------------------------------------------
# registers.tcl: refuse registers that tspcff_1 cannot hold
# ---------------------------------------------------------------------------

# yolt__tspcff_1 is the platform's only flip-flop and has no set or reset.
# Yosys would stop later in dfflibmap on such a register under an automatic
# name, so a copy of the design is elaborated and flattened here, and each
# register with an asynchronous set, reset or load is named with its reason.
# A set or reset tied to a constant is folded away first, as synthesis does.
set yolt_async_kinds {
  $adff   {an asynchronous set or reset}
  $adffe  {an asynchronous set or reset}
  $dffsr  {an asynchronous set and reset}
  $dffsre {an asynchronous set and reset}
  $aldff  {an asynchronous load}
  $aldffe {an asynchronous load}
}

design -save yolt_registers
yosys proc
yosys flatten
yosys opt_expr
yosys opt_dff -nodffe -nosdff

set yolt_refused {}
foreach {kind reason} $yolt_async_kinds {
  set cells [tee -q -s result.string select -list t:$kind]
  foreach cell [split [string trim $cells] "\n"] {
    if { $cell eq "" } {
      continue
    }
    set wires [tee -q -s result.string select -list $cell %co w:* %i]
    set names {}
    foreach wire [split [string trim $wires] "\n"] {
      lappend names [string map [list / .] $wire]
    }
    if { $names eq {} } {
      set names [list [string map [list / .] $cell]]
    }
    lappend yolt_refused "register [join $names {, }] has $reason"
  }
}

# Synthesis would drop an initial value without a word, and tspcff_1 powers up
# in either state.
set yolt_initial {}
set wires [tee -q -s result.string select -list w:* a:init %i]
foreach wire [split [string trim $wires] "\n"] {
  if { $wire ne "" } {
    lappend yolt_initial "register [string map [list / .] $wire] has an initial value"
  }
}

design -load yolt_registers
design -delete yolt_registers

if { $yolt_initial ne {} } {
  foreach line $yolt_initial {
    puts "yolt12t: $line"
  }
  error "yolt12t: yolt__tspcff_1 powers up in either state, so [llength $yolt_initial] register(s) with an initial\
    value cannot be mapped; give them a synchronous reset"
}
if { $yolt_refused ne {} } {
  foreach line $yolt_refused {
    puts "yolt12t: $line"
  }
  error "yolt12t: yolt__tspcff_1 has no set or reset, so [llength $yolt_refused] register(s) with an asynchronous\
    set, reset or load cannot be mapped; give them a synchronous reset"
}
puts "yolt12t: no register has an asynchronous set, reset or load"
