# block/flow.tcl: OpenROAD place and route of gobi_block (block/gobi_block.v) on SITE
# gobi_slice. Run from the project root by block/block.mk:
#
#   openroad -no_init -exit block/flow.tcl
#
# Environment: FLOW_HOME (the IHP SG13G2 platform of OpenROAD-flow-scripts); BLOCK_V, the
# netlist (default block/gobi_block.v); BLOCK_OUT, the run folder (default build/block).
# Writes BLOCK_OUT/gobi_block.odb, gobi_block.def, drt.rpt (the detailed router's
# violations), wirelength.csv and figures.txt (the block's figures, one `name = value` a
# line, quoted in docs/block.md). One thread count (2, as CI has 2 cores) and fixed
# seeds, so a run on the same inputs gives the same block.
#
# Any [ERROR] that a tool prints stops the script (OpenROAD raises it as a Tcl error and
# -exit gives a nonzero status); block.mk also refuses a log with an [ERROR] line. A
# check of this script that fails calls `fail`, which prints [ERROR GOBI-...] and exits 1.

proc fail {msg} {
  puts "\[ERROR GOBI-0001\] $msg"
  exit 1
}

set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
set netlist [expr {[info exists ::env(BLOCK_V)] ? $::env(BLOCK_V) : "block/gobi_block.v"}]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
file mkdir $out

set_thread_count 2

# ---- libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef build/site/gobi_slice_site.lef
foreach cell {gobi_tail_1 gobi_cs_1 gobi_sink_1 gobi_ef_1 gobi_rlatch_1 gobi_tislatch_1
    gobi_rlatch_lp1 gobi_tislatch_lp1 gobi_msr_1 gobi_mstis_1 gobi_ckbuf_1 gobi_cs_lp1
    gobi_ef_lp1} {
  read_lef build/lef/$cell.lef
}
read_verilog $netlist
link_design gobi_block

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc dbu {um} { return [expr {round($um * $::dbu)}] }

# ---- floorplan (um). Eight rows of SITE gobi_slice (15.12 um), 480 sites long, alternately
# R0 and MX so that neighbouring rows share their VCC or VEE rail. The rows start
# MARGIN above the die's bottom edge: initialize_floorplan puts a core's lower edge on a
# multiple of the site's height, so the rows are made again there with odb.
# The first STRAP_W um of every row (the strap column) holds no cell: the VB_EF, VB,
# VEE and VCC straps run there; the last END_W um hold a second VEE / VCC pair.
set SITE_W 0.48
set ROW_H 15.12
set NROWS 8
set NSITES 480
set MARGIN 4.8
set STRAP_W 15.36
set END_W 6.72
set core_x0 $MARGIN
set core_y0 $MARGIN
set core_x1 [expr {$core_x0 + $NSITES * $SITE_W}]
set core_y1 [expr {$core_y0 + $NROWS * $ROW_H}]
set die_x1 [expr {$core_x1 + $MARGIN}]
set die_y1 [expr {$core_y1 + $MARGIN}]

initialize_floorplan -site gobi_slice -die_area [list 0 0 $die_x1 [expr {$die_y1 + $ROW_H}]] \
  -core_area [list $core_x0 $ROW_H $core_x1 [expr {$ROW_H + $NROWS * $ROW_H}]]
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] { odb::dbRow_destroy $row }
for {set i 0} {$i < $NROWS} {incr i} {
  set orient [expr {$i % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block ROW_$i $site [dbu $core_x0] [dbu [expr {$core_y0 + $i * $ROW_H}]] \
    $orient HORIZONTAL $NSITES [dbu $SITE_W]
}
$block setDieArea [odb::new_Rect 0 0 [dbu $die_x1] [dbu $die_y1]]
$block setCoreArea [odb::new_Rect [dbu $core_x0] [dbu $core_y0] [dbu $core_x1] [dbu $core_y1]]
puts [format "gobi_block: die 0 0 %.2f %.2f, core %.2f %.2f %.2f %.2f, %d rows of %d sites (remade)" \
  $die_x1 $die_y1 $core_x0 $core_y0 $core_x1 $core_y1 $NROWS $NSITES]

# The platform's tracks, sourced where it lies: Metal1 and Metal3 at 0.48 um (the site's
# width), Metal2 and Metal4 at 0.42 um, from the die's origin.
source $platform/make_tracks.tcl

# No cell in the strap columns.
create_blockage -region [list $core_x0 $core_y0 [expr {$core_x0 + $STRAP_W}] $core_y1]
create_blockage -region [list [expr {$core_x1 - $END_W}] $core_y0 $core_x1 $core_y1]

# ---- supplies and bias nets
# VCC / VEE: the cells' Metal1 rails join by abutment; pdngen lays a Metal1 rail along
# every row boundary (followpins, 1.5 um: the two 0.75 um halves of abutted rows), which
# also bridges the gaps between cells, and joins the rails by Metal4 straps in the strap
# columns (via stacks Metal1 to Metal4), which are the block's VCC and VEE pins.
# VB / VB_EF are the bias nets: special nets, not routed by the router. The cells'
# Metal3 tracks join along a row by abutment; the flow lays the same 0.4 um track on
# Metal3 along the whole row (bridging the gaps between cells) and joins the rows' tracks
# by one Metal4 strap each in the strap column, with Via3 cuts where they cross. Those
# straps are the block's VB and VB_EF pins, where the reference currents enter.
foreach n {VB VB_EF} {
  set net [$block findNet $n]
  if {$net == "NULL"} { fail "gobi_block has no net $n" }
  $net setSpecial
  $net setSigType ANALOG
}
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect

set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4 -starts_with GROUND
add_pdn_stripe -grid grid -layer Metal1 -width 1.5 -followpins
set strap_w 1.8
set strap_s 1.08
# VEE, VCC pair at 8.16 um into the strap column, and again END_W um from the core's end.
set pair_x [expr {8.16 + $strap_w / 2.0}]
set pair_pitch [expr {($core_x1 - $END_W + 0.96 + $strap_w / 2.0) - ($core_x0 + $pair_x)}]
add_pdn_stripe -grid grid -layer Metal4 -width $strap_w -spacing $strap_s -offset $pair_x \
  -pitch $pair_pitch -number_of_straps 2 -starts_with GROUND
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# The bias tracks, from gobi_slice.floorplan: VB y 1.2 .. 1.6, VB_EF y 2.0 .. 2.4 um
# above a R0 row's bottom edge (mirrored in a MX row).
set tracks {VB {1.2 1.6} VB_EF {2.0 2.4}}
# Straps: VB_EF at x 0.96 .. 2.76 and VB at 3.84 .. 5.64 um into the strap column.
set straps {VB_EF 0.96 VB 3.84}
set m3 [[ord::get_db_tech] findLayer Metal3]
set m4 [[ord::get_db_tech] findLayer Metal4]
set via3 [[ord::get_db_tech] findVia Via3_XX]
if {$via3 == "NULL"} { fail "the tech LEF has no via Via3_XX" }
foreach {n x} $straps {
  set net [$block findNet $n]
  set swire [odb::dbSWire_create $net ROUTED]
  set sx0 [expr {$core_x0 + $x}]
  set sx1 [expr {$sx0 + $strap_w}]
  # The strap, from the die's bottom edge to its top edge; it is the block's pin.
  odb::dbSBox_create $swire $m4 [dbu $sx0] 0 [dbu $sx1] [dbu $die_y1] STRIPE
  set bterm [$block findBTerm $n]
  if {$bterm == "NULL"} { fail "gobi_block has no port $n" }
  $bterm setSpecial
  set bpin [odb::dbBPin_create $bterm]
  odb::dbBox_create $bpin $m4 [dbu $sx0] 0 [dbu $sx1] [dbu $die_y1]
  $bpin setPlacementStatus FIRM
  foreach {y0 y1} [dict get $tracks $n] break
  for {set i 0} {$i < $NROWS} {incr i} {
    set base [expr {$core_y0 + $i * $ROW_H}]
    if {$i % 2} {
      set ty0 [expr {$base + $ROW_H - $y1}]
      set ty1 [expr {$base + $ROW_H - $y0}]
    } else {
      set ty0 [expr {$base + $y0}]
      set ty1 [expr {$base + $y1}]
    }
    odb::dbSBox_create $swire $m3 [dbu $sx0] [dbu $ty0] [dbu $core_x1] [dbu $ty1] STRIPE
    # Three Via3 cuts, 0.48 um apart, in the middle of the crossing.
    set cy [dbu [expr {($ty0 + $ty1) / 2.0}]]
    foreach dx {0.4 0.9 1.4} {
      odb::dbSBox_create $swire $via3 [dbu [expr {$sx0 + $dx}]] $cy STRIPE
    }
  }
}

# The bias references: the diode-connected gobi_tail_1 (xref) and gobi_sink_1 (xrefef)
# stand fixed at the strap column's side, xref in row 0 (R0) and xrefef in row 1 (MX).
# Each one's OUT pin (Metal2, 3.3 .. 3.9 x 11.6 .. 12.2 um in the cell) is joined to its
# bias strap by a Metal3 wire of the flow's own (Via2 at the pin, Via3 cuts at the strap),
# since the router does not route the special nets VB and VB_EF.
set via2 [[ord::get_db_tech] findVia Via2_XX]
if {$via2 == "NULL"} { fail "the tech LEF has no via Via2_XX" }
set ref_x [expr {$core_x0 + $STRAP_W}]
foreach {iname master row n} {xref gobi_tail_1 0 VB xrefef gobi_sink_1 1 VB_EF} {
  set inst [$block findInst $iname]
  if {$inst == "NULL"} { fail "gobi_block has no instance $iname" }
  if {[[$inst getMaster] getName] != $master} { fail "instance $iname is not a $master" }
  set base [expr {$core_y0 + $row * $ROW_H}]
  $inst setOrient [expr {$row % 2 ? "MX" : "R0"}]
  $inst setLocation [dbu $ref_x] [dbu $base]
  $inst setPlacementStatus FIRM
  set px [expr {$ref_x + 3.6}]
  set py [expr {$row % 2 ? $base + $ROW_H - 11.9 : $base + 11.9}]
  set sx0 [expr {$core_x0 + [dict get $straps $n]}]
  set swire [lindex [[$block findNet $n] getSWires] 0]
  odb::dbSBox_create $swire $via2 [dbu $px] [dbu $py] STRIPE
  odb::dbSBox_create $swire $m3 [dbu $sx0] [dbu [expr {$py - 0.2}]] [dbu [expr {$px + 0.3}]] \
    [dbu [expr {$py + 0.2}]] STRIPE
  foreach dx {0.4 0.9 1.4} {
    odb::dbSBox_create $swire $via3 [dbu [expr {$sx0 + $dx}]] [dbu $py] STRIPE
  }
}

# ---- pins and placement
set_routing_layers -signal Metal2-Metal5
# Spacing to the cells' metal: their OBS carry DESIGNRULEWIDTH 0.4 (gobi_slice/lef.py),
# so the router keeps the kit's 0.24 um (M2.e .. M5.e) from wide cell metal.
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 2 \
  -exclude bottom:0-[expr {$core_x0 + $STRAP_W}] -exclude top:0-[expr {$core_x0 + $STRAP_W}]
global_placement -density 0.85 -skip_io
detailed_placement
if {[catch {check_placement -verbose} msg]} { fail "check_placement: $msg" }
puts "gobi_block: check_placement found no violation"

# ---- routing
global_route -congestion_iterations 50
set drt_rpt $out/drt.rpt
detailed_route -output_drc $drt_rpt -or_seed 7 -droute_end_iter 64 -verbose 1

# Zero violations: the router's report lists each as a 'violation type' entry.
if {![file exists $drt_rpt]} { fail "detailed_route wrote no report $drt_rpt" }
set nviol 0
set fh [open $drt_rpt]
foreach line [split [read $fh] "\n"] {
  if {[string match "*violation type*" $line]} { incr nviol }
}
close $fh

# ---- figures and outputs
set die [$block getDieArea]
set die_area [expr {[$die dx] * [$die dy] / double($dbu * $dbu)}]
set core [$block getCoreArea]
set cell_area 0.0
set ninst 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set cell_area [expr {$cell_area + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
  incr ninst
}
set row_area [expr {$NROWS * $NSITES * $SITE_W * $ROW_H}]
set open_area [expr {$row_area - ($STRAP_W + $END_W) * $NROWS * $ROW_H}]
# Wirelength of the detailed routes, net by net (the routed signal nets; VB, VB_EF, VCC
# and VEE are special nets and not in it).
set wl_csv $out/wirelength.csv
report_wire_length -net * -detailed_route -file $wl_csv
set wl 0.0
set nrouted 0
set fh [open $wl_csv]
foreach line [split [read $fh] "\n"] {
  if {![string match "drt:*" $line]} { continue }
  set f [regexp -all -inline {\S+} $line]
  if {[llength $f] != 4 || ![string is double -strict [lindex $f 2]]} {
    fail "unread line in $wl_csv: $line"
  }
  if {[lindex $f 2] <= 0} { fail "net [lindex $f 1] has no detailed route ($wl_csv)" }
  incr nrouted
  set wl [expr {$wl + [lindex $f 2]}]
}
close $fh
set nsignal 0
foreach net [$block getNets] { if {![$net isSpecial]} { incr nsignal } }
if {$nrouted != $nsignal} { fail "$nrouted routed nets in $wl_csv, $nsignal signal nets in the block" }
set fig [open $out/figures.txt w]
puts $fig "# Generated by block/flow.tcl: figures of the routed gobi_block, one name = value a line."
puts $fig [format "die_um = %.2f x %.2f" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts $fig [format "die_area_um2 = %.1f" $die_area]
puts $fig "rows = $NROWS"
puts $fig [format "row_area_um2 = %.1f" $row_area]
puts $fig [format "placeable_area_um2 = %.1f" $open_area]
puts $fig [format "cell_area_um2 = %.1f" $cell_area]
puts $fig [format "utilisation_rows_pct = %.1f" [expr {100.0 * $cell_area / $row_area}]]
puts $fig [format "utilisation_placeable_pct = %.1f" [expr {100.0 * $cell_area / $open_area}]]
puts $fig "instances = $ninst"
puts $fig "routed_nets = $nrouted"
puts $fig [format "wirelength_um = %.1f" $wl]
puts $fig "drt_violations = $nviol"
close $fig

write_db $out/gobi_block.odb
write_def $out/gobi_block.def
if {$nviol != 0} { fail "detailed_route left $nviol violations (see $drt_rpt)" }
puts "gobi_block: routed, $nrouted nets, 0 DRT violations; $out/gobi_block.odb, $out/gobi_block.def"
