# A row of five nushift cells in a small block, routed as the kit's OpenROAD platform does.
# Run by tests/test_block.py (BLOCK_LEF_DIR, and BLOCK_EXTRA for a planted fault).

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach lef [lsort [glob $::env(BLOCK_LEF_DIR)/*.lef]] {
  read_lef $lef
}

set db [ord::get_db]
set tech [$db getTech]
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] row]

# die and row
# The die is the row's width, so a net from below to above the row has to cross it. The row
# starts on the track origin, so the cells sit in the first five slots of a ring. The two
# clock buffers at the end make a chain, OUT of one to IN of the next across the row.
set pitch 80000
set row_y 16800
$block setDieArea [odb::new_Rect 0 0 [expr {5 * $pitch}] 63840]
set slot 0
foreach {name master orient} {c0 nu_lc_tcm R0 c1 nu_lc_pccm4 MY c2 nu_lc_ptsm R0 c3 nu_clkbuf_x8 MY c4 nu_clkbuf_x8 R0} {
  set inst [odb::dbInst_create $block [$db findMaster $master] $name]
  $inst setOrient $orient
  $inst setLocation [expr {$slot * $pitch}] $row_y
  $inst setPlacementStatus FIRM
  incr slot
}

# nets and ports
# Ports are 0.20 um Metal2 stubs on the die edge, on the platform's 0.42 um Metal2 tracks.
proc add_net {name terms} {
  global block
  set net [odb::dbNet_create $block $name]
  foreach {inst term} $terms {
    [[$block findInst $inst] findITerm $term] connect $net
  }
  return $net
}

proc add_port {net name side x} {
  global block tech
  set bterm [odb::dbBTerm_create $net $name]
  set top [[$block getDieArea] yMax]
  if {$side eq "bottom"} {
    $bterm setIoType INPUT
    set y1 0
    set y2 400
  } else {
    $bterm setIoType OUTPUT
    set y1 [expr {$top - 400}]
    set y2 $top
  }
  set pin [odb::dbBPin_create $bterm]
  odb::dbBox_create $pin [$tech findLayer Metal2] [expr {$x - 100}] $y1 [expr {$x + 100}] $y2
  $pin setPlacementStatus FIRM
}

add_port [add_net a {c0 IN}] a bottom 6720
add_net n01 {c0 OUT c1 IN}
add_net n12 {c1 OUT c2 IN}
add_net n23 {c2 OUT c3 IN}
add_net n34 {c3 OUT c4 IN}
add_port [add_net y {c4 OUT}] y top 336840

# Each crossing net has its ports in line with a device region, so the straight way runs over
# it: x 13.02 um lies inside c0's rings and 144.90 um inside c1's.
foreach {name x} {cross0 13020 cross1 144900} {
  set net [add_net $name {}]
  add_port $net ${name}_below bottom $x
  add_port $net ${name}_above top $x
}

if {[info exists ::env(BLOCK_EXTRA)]} {
  source $::env(BLOCK_EXTRA)
}

# supplies
# The straps join by abutment only, and nothing routes them.
foreach {supply type} {VSS GROUND VDDL POWER VDDH POWER} {
  set net [odb::dbNet_create $block $supply]
  $net setSpecial
  $net setSigType $type
  foreach inst [$block getInsts] {
    [$inst findITerm $supply] connect $net
  }
}

# routing
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/fastroute.tcl
set_thread_count 1
global_route -verbose
# We stop after iteration 3, because the clean block is done after the first and the planted
# fault would spend another 12 s in the stubborn-tiles pass.
detailed_route -droute_end_iter 3 -verbose 1 -output_drc drc.rpt
check_antennas

# check_ip ends in an error whenever it warns, so its verdict is caught and printed.
set failed [catch {check_ip -all -verbose} message]
puts "block check_ip $failed [string map {\n " "} $message]"

# what was built
# odb writes each library back as it was read, antenna data included.
foreach lib [$db getLibs] {
  odb::write_lef $lib [$lib getName].readback.lef
}

proc rect_text {rect} {
  return "[$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]"
}

puts "block die [rect_text [$block getDieArea]]"
foreach inst [$block getInsts] {
  puts "block inst [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [rect_text [$inst getBBox]]"
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    set net_name [expr {$net eq "NULL" ? "-" : [$net getName]}]
    foreach shape [$iterm getGeometries] {
      lassign $shape layer rect
      puts "block term [$inst getName]/[[$iterm getMTerm] getName] $net_name [$layer getName] [rect_text $rect]"
    }
  }
}
foreach bterm [$block getBTerms] {
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      puts "block term [$bterm getName] [[$bterm getNet] getName] [[$box getTechLayer] getName] [rect_text $box]"
    }
  }
}

set path [odb::dbWirePath]
set path_shape [odb::dbWirePathShape]
foreach net [$block getNets] {
  if {[$net isSpecial]} {
    continue
  }
  puts "block net [$net getName]"
  set wire [$net getWire]
  if {$wire eq "NULL"} {
    continue
  }
  set paths [odb::dbWirePathItr]
  $paths begin $wire
  while {[$paths getNextPath $path]} {
    while {[$paths getNextShape $path_shape]} {
      set shape [$path_shape cget -shape]
      if {![$shape isVia]} {
        puts "block wire [$net getName] [[$shape getTechLayer] getName] [rect_text $shape]"
        continue
      }
      set via [$shape getTechVia]
      if {$via eq "NULL"} {
        set via [$shape getVia]
      }
      lassign [$shape getViaXY] x y
      foreach box [$via getBoxes] {
        puts "block wire [$net getName] [[$box getTechLayer] getName] [expr {$x + [$box xMin]}]\
          [expr {$y + [$box yMin]}] [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]"
      }
    }
  }
}
puts "block end"
