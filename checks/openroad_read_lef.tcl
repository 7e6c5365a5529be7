# openroad -exit -no_init checks/openroad_read_lef.tcl
#
# Reads the kit's tech LEF and the Otadia LEF with OpenROAD's own LEF reader
# and fails (exit 1) if reading produced any error: a Tcl error from
# read_lef, an [ERROR ...] line in OpenROAD's log, or a [WARNING ...] line
# whose text says "error" (the LEF reader reports an undefined layer that
# way). Other LEF warnings are counted and listed, not fatal. It then reads
# every Liberty file of OTADIA_LIBS (space separated; none when unset) with
# read_liberty: any warning or error while reading a Liberty file fails.
# Paths from the environment:
#   OTADIA_LEF       the Otadia LEF (default build/views/otadia.lef)
#   OTADIA_LIBS      the Otadia Liberty files (default none)
#   OTADIA_TECH_LEF  the kit tech LEF (default
#                    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef)
# Ends with "openroad_read_lef: N macros, E errors, W warnings".

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
proc die {msg} {
  puts stderr "openroad_read_lef: $msg"
  exit 1
}

set pdk [env_or PDK_ROOT ""]
set tech_lef [env_or OTADIA_TECH_LEF [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]]
set lef [env_or OTADIA_LEF build/views/otadia.lef]
foreach f [list $tech_lef $lef] {
  if {![file readable $f]} { die "$f: not readable (set OTADIA_TECH_LEF / OTADIA_LEF / PDK_ROOT)" }
}

# Everything OpenROAD logs while reading goes to the terminal and into a string.
utl::teeStringBegin
set tcl_errors {}
if {[catch {read_lef -tech $tech_lef} msg]} { lappend tcl_errors "read_lef -tech $tech_lef: $msg" }
if {[catch {read_lef -library $lef} msg]} { lappend tcl_errors "read_lef -library $lef: $msg" }
set log [utl::teeStringEnd]

set errors {}
set warnings {}
foreach line [split $log "\n"] {
  if {[regexp {^\[(ERROR|CRITICAL)} $line]} { lappend errors $line }
  # OpenROAD's LEF reader reports some errors as warnings ("[WARNING ODB-0176]
  # error: undefined layer", "[WARNING ODB-0219] Error: ERROR (LEFPARS-...)"):
  # the LEF data they name is dropped, so they count as errors.
  if {[regexp {^\[WARNING} $line]} {
    if {[regexp -nocase {\merror\M} $line]} { lappend errors $line } else { lappend warnings $line }
  }
}
set errors [concat $errors $tcl_errors]

# The Liberty files: a warning is an error here (the views must read clean).
set libs [env_or OTADIA_LIBS ""]
foreach f $libs {
  if {![file readable $f]} { die "$f: not readable (OTADIA_LIBS)" }
  utl::teeStringBegin
  if {[catch {read_liberty $f} msg]} { lappend errors "read_liberty $f: $msg" }
  set liblog [utl::teeStringEnd]
  foreach line [split $liblog "\n"] {
    if {[regexp -nocase {warning|error} $line]} { lappend errors "$f: $line" }
  }
  puts "openroad_read_lef: read $f"
}

# What the reader made of it: the library's macros, each with its size and pins.
set macros 0
set db [ord::get_db]
foreach lib [$db getLibs] {
  if {[file tail [$lib getName]] eq [file tail $tech_lef]} { continue }
  foreach m [$lib getMasters] {
    incr macros
    set pins {}
    foreach t [$m getMTerms] { lappend pins "[$t getName]:[$t getSigType]" }
    puts [format "macro %-9s %-12s %.3f x %.3f  %s" [$m getName] [$m getType] \
      [ord::dbu_to_microns [$m getWidth]] [ord::dbu_to_microns [$m getHeight]] [join $pins " "]]
  }
}
if {$macros == 0 && [llength $errors] == 0} { lappend errors "no macro read from $lef" }

foreach w $warnings { puts "openroad_read_lef: warning: $w" }
foreach e $errors { puts stderr "openroad_read_lef: error: $e" }
puts "openroad_read_lef: $macros macros, [llength $libs] Liberty files, [llength $errors] errors, [llength $warnings] warnings"
if {[llength $errors] > 0} { exit 1 }
exit 0
