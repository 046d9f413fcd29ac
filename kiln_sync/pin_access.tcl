source config.tcl

proc fail {message} {
  puts stderr $message
  exit 1
}

proc masters {db} {
  set names {}
  foreach lib [$db getLibs] {
    foreach master [$lib getMasters] {
      lappend names [$master getName]
    }
  }
  return $names
}

proc handle {address type} {
  return "_[binary encode hex [binary format w $address]]_p_$type"
}

proc peek {address} {
  set rect [handle $address odb__Rect]
  return [expr {([odb::Rect_yMin $rect] << 32) | ([odb::Rect_xMin $rect] & 0xffffffff)}]
}

# begin and end of a std::vector whose elements are size bytes long
proc span {address size mpin} {
  set begin [peek $address]
  set end [peek [expr {$address + 8}]]
  if {$end < $begin || ($end - $begin) % $size} {
    fail "[[$mpin getMTerm] getName]: pin access list of unexpected layout"
  }
  return [list $begin $end]
}

# this build's Tcl SWIG returns getPinAccess as a bare pointer to the vector
# of vectors, so it is read in the libstdc++ layout (begin, end, capacity)
# through odb::Rect accessors on handles made from the addresses, and the
# lists are checked against the block below
proc access {mpin} {
  set lists [$mpin getPinAccess]
  if {![regexp {^_([0-9a-f]{16})_p_std__vectorT_std__vectorT_odb__dbAccessPoint_p_t_t$} $lists -> hex]} {
    return $lists
  }
  binary scan [binary decode hex $hex] w outer
  lassign [span $outer 24 $mpin] begin end
  set found {}
  for {set item $begin} {$item < $end} {incr item 24} {
    lassign [span $item 8 $mpin] first last
    set points {}
    for {set slot $first} {$slot < $last} {incr slot 8} {
      lappend points [handle [peek $slot] odb__dbAccessPoint]
    }
    lappend found $points
  }
  return $found
}

# libraries
read_lef $config(tech)
read_lef $config(kit)
set db [ord::get_db]

set known [masters $db]
if {$config(kit_cell) ni $known} {
  fail "$config(kit_cell) is not in $config(kit)"
}
set cells {}
foreach path $config(lefs) {
  read_lef $path
  set found [masters $db]
  set added [lmap name $found {if {$name in $known} continue; set name}]
  if {![llength $added]} {
    fail "$path: no new macro read"
  }
  lappend cells {*}[lsort $added]
  set known $found
}

set site NULL
foreach lib [$db getLibs] {
  if {$site eq "NULL"} {
    set site [$lib findSite $config(site_name)]
  }
}
if {$site eq "NULL" || [$site getWidth] != $config(site) || [$site getHeight] != $config(height)} {
  fail "no site $config(site_name) of $config(site) by $config(height)"
}
set site_width [$site getWidth]

# one cell a row, rows far enough apart that no two cells interact
set rows {}
set components {}
set nets {}
set placed {}
set pins [dict create]
set width 0
set count [llength $config(offsets)]
foreach cell [list $config(kit_cell) {*}$cells] {
  set master [$db findMaster $cell]
  if {[$master getWidth] % $site_width} {
    fail "$cell: width [$master getWidth] is not a whole number of sites"
  }
  set names {}
  foreach term [$master getMTerms] {
    if {[$term getSigType] ni {POWER GROUND}} {
      lappend names [$term getName]
    }
  }
  if {![llength $names]} {
    fail "$cell: no signal pin"
  }
  dict set pins $cell $names
  foreach flip $config(flips) {
    foreach offset $config(offsets) {
      set index [llength $placed]
      set y [expr {$index * $config(row_pitch)}]
      set sites [expr {2 * $count + [$master getWidth] / $site_width + 7}]
      set width [expr {max($width, $sites * $site_width)}]
      set x [expr {($count + $offset) * $site_width}]
      set orient [dict get {R0 N MY FN} $flip]
      lappend rows "ROW row$index $config(site_name) 0 $y N DO $sites BY 1 STEP $site_width 0 ;"
      lappend components "- u$index $cell + PLACED ( $x $y ) $orient ;"
      set number 0
      foreach pin $names {
        lappend nets "- n${index}_$number ( u$index $pin ) ;"
        incr number
      }
      lappend placed [list u$index $cell $offset $flip]
    }
  }
}

set height [expr {[llength $placed] * $config(row_pitch)}]
set units [[$db getTech] getDbUnitsPerMicron]
set lines [list "VERSION 5.8 ;" {DIVIDERCHAR "/" ;} {BUSBITCHARS "[]" ;} "DESIGN top ;" \
  "UNITS DISTANCE MICRONS $units ;" "DIEAREA ( 0 0 ) ( $width $height ) ;" {*}$rows \
  "COMPONENTS [llength $components] ;" {*}$components "END COMPONENTS" \
  "NETS [llength $nets] ;" {*}$nets "END NETS" "END DESIGN"]
set out [open top.def w]
puts $out [join $lines \n]
close $out

read_def top.def
source $config(tracks)
set_routing_layers -signal $config(layers)
set_thread_count $config(threads)
set block [ord::get_db_block]

# pin_access stops at the first pin of an instance with no access point
# (DRT-0073), so such a pin is recorded, taken off its net and the run repeated
set unreached [dict create]
set most 0
dict for {cell names} $pins {
  set most [expr {max($most, [llength $names])}]
}
set done 0
for {set round 0} {$round <= $most} {incr round} {
  utl::teeStringBegin
  set failed [catch {pin_access} message]
  set output [utl::teeStringEnd]
  if {!$failed} {
    set done 1
    break
  }
  set found [dict create]
  foreach {line name pin} [regexp -all -inline -line \
      {^\[ERROR DRT-0073\] No access point for (u\d+)/(\S+) \(\S+\)\.$} $output] {
    dict set found [list $name $pin] 1
  }
  if {$message ne "DRT-0073" || ![dict size $found]} {
    fail "pin_access failed: $message"
  }
  foreach key [dict keys $found] {
    if {[dict exists $unreached $key]} {
      fail "pin_access failed: $message"
    }
  }
  foreach key [dict keys $found] {
    lassign $key name pin
    [[$block findInst $name] findITerm $pin] disconnect
    dict set unreached $key 1
  }
}
if {!$done} {
  fail "pin_access still fails with every pin taken off"
}

set grid [$block findTrackGrid [[$db getTech] findLayer Metal2]]
set tracks [$grid getGridX]
set origin [lindex $tracks 0]
set pitch [expr {[lindex $tracks 1] - $origin}]

# every access point of the block must be in exactly one list of its pin
set listed [dict create]
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin ne "NULL"} {
    dict set listed $mpin $point 1
  }
}

set report [list $config(header) "tracks Metal2 $origin $pitch"]
dict for {cell names} $pins {
  set kind [expr {$cell eq $config(kit_cell) ? "kit" : "test"}]
  lappend report "cell $kind $cell [join $names]"
  set lists [dict create]
  foreach term [[$db findMaster $cell] getMTerms] {
    foreach mpin [$term getMPins] {
      dict set lists $mpin [list [$term getName] [access $mpin]]
    }
  }
  dict for {key value} $lists {
    lassign $value name found
    set flat [concat {*}$found]
    set points [dict create]
    foreach point $flat {
      dict set points $point 1
    }
    set expected {}
    if {[dict exists $listed $key]} {
      set expected [dict keys [dict get $listed $key]]
    }
    if {[llength $flat] != [dict size $points] || [lsort [dict keys $points]] ne [lsort $expected]} {
      fail "$cell/$name: access point lists disagree with the block"
    }
  }

  foreach entry $placed {
    lassign $entry name owner offset flip
    if {$owner ne $cell} {
      continue
    }
    set inst [$block findInst $name]
    set index [$inst getPinAccessIdx]
    if {$index < 0} {
      fail "$name: no pin access index"
    }
    set shift [expr {([lindex [$inst getLocation] 0] - $origin) % $pitch}]
    lappend report "inst $name $cell $offset $flip $shift"
    foreach pin $names {
      if {[dict exists $unreached [list $name $pin]]} {
        lappend report "point $cell $offset $flip $pin 0"
        continue
      }
      set term [$inst findITerm $pin]
      set points [dict create]
      foreach mpin [[$term getMTerm] getMPins] {
        foreach point [lindex [dict get $lists $mpin] 1 $index] {
          dict set points $point 1
        }
      }
      if {![dict size $points]} {
        fail "$name/$pin: no access point, yet pin_access went through"
      }
      foreach point [$term getPrefAccessPoints] {
        if {![dict exists $points $point]} {
          fail "$name/$pin: preferred access point not among the pin's points"
        }
      }
      lappend report "point $cell $offset $flip $pin [dict size $points]"
    }
  }
}

lappend report "end [expr {[llength $report] + 1}]"
set out [open report.txt w]
puts $out [join $report \n]
close $out
