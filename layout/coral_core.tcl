# HELPERS
proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc at {x1 y1 x2 y2} {
	box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
	at $x1 $y1 $x2 $y2
	paint $layer
}

# Contact over a box, lower metal grown by lx and ly, upper metal by ux and uy
proc cut {type x1 y1 x2 y2 {lx 0.05} {ly 0.05} {ux 0.05} {uy 0.05}} {
	set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} mcon {li m1}}
	lassign [dict get $metals $type] lower upper
	set left [expr {min($x1, $x2)}]
	set right [expr {max($x1, $x2)}]
	set bottom [expr {min($y1, $y2)}]
	set top [expr {max($y1, $y2)}]
	rect $lower [expr {$left - $lx}] [expr {$bottom - $ly}] [expr {$right + $lx}] [expr {$top + $ly}]
	rect $upper [expr {$left - $ux}] [expr {$bottom - $uy}] [expr {$right + $ux}] [expr {$top + $uy}]
	rect $type $left $bottom $right $top
}

# Horizontal and vertical wires by centre line
proc hwire {layer x1 x2 y width} {
	rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
	rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Metal 2 drop from y1 to the centre of a metal 3 track at y2, via 2 reaching up and down by reach
proc drop {x y1 y2 {width 0.26} {reach 0.14}} {
	set up [expr {$y2 > $y1 ? 1 : -1}]
	vwire m2 $x $y1 [expr {$y2 + $up * ($reach + 0.05)}] $width
	cut via2 [expr {$x - 0.14}] [expr {$y2 - $reach}] [expr {$x + 0.14}] [expr {$y2 + $reach}] 0 0.05 0.05 0.05
}

proc pin {name layer x1 y1 x2 y2} {
	at $x1 $y1 $x2 $y2
	label $name c $layer
	port make
}

# DEVICES
proc device {kind args} {
	box 0um 0um 1um 1um
	set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $args]
	return [magic::gencell_makecell sky130::sky130_fd_pr__${kind} {*}$parameters]
}

proc place {cell name x y} {
	box [q $x]um [q $y]um [q $x]um [q $y]um
	getcell $cell child 0 0
	identify $name
}

proc finger_pitch {l} { expr {$l < 0.2 ? 0.48 : $l + 0.29} }

proc strip_x {cx l nf k} { expr {$cx + ($k - $nf / 2.0) * [finger_pitch $l]} }

proc gate_x {cx l nf i} { expr {$cx + ($i + 0.5 - $nf / 2.0) * [finger_pitch $l]} }

proc pad_half {l} { expr {$l < 0.2 ? 0.145 : $l / 2.0 - 0.02} }

# Via 1 along every source or drain strip of one parity, metal 2 on top, and a drop to a track
proc strips {cx cy w l nf parity target {via2 1}} {
	for {set k $parity} {$k <= $nf} {incr k 2} {
		set x [strip_x $cx $l $nf $k]
		set bottom [expr {$cy - $w / 2.0 + 0.1}]
		set top [expr {$cy + $w / 2.0 - 0.1}]
		rect m1 [expr {$x - 0.13}] [expr {$bottom - 0.05}] [expr {$x + 0.13}] [expr {$top + 0.05}]
		rect m2 [expr {$x - 0.13}] [expr {$bottom - 0.05}] [expr {$x + 0.13}] [expr {$top + 0.05}]
		rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
		if {$target eq ""} continue
		if {$target > $cy} { set start $bottom } else { set start $top }
		if {$via2} {
			drop $x $start $target
		} else {
			vwire m2 $x $start $target 0.26
		}
	}
}

# Metal 1 bar over the gate pads on one side (1 top, -1 bottom) of a device
proc gate_bar {cx cy w l nf side {from ""} {to ""}} {
	set xs {}
	for {set i 0} {$i < $nf} {incr i} {
		if {$l < 0.2 && ($i % 2 == 0) != ($side < 0)} continue
		lappend xs [gate_x $cx $l $nf $i]
	}
	set left [expr {[lindex $xs 0] - [pad_half $l]}]
	set right [expr {[lindex $xs end] + [pad_half $l]}]
	if {$from ne ""} { set left [expr {min($left, $from)}] }
	if {$to ne ""} { set right [expr {max($right, $to)}] }
	set inner [expr {$cy + $side * ($w / 2.0 + 0.16)}]
	set outer [expr {$cy + $side * ($w / 2.0 + 0.39)}]
	rect m1 $left $inner $right $outer
}

# Short-channel unit: gate pads alternate, so both bars are joined by a frame on one side
proc gate_frame {cx cy w l nf {side left}} {
	if {$side eq "left"} {
		set x0 [strip_x $cx $l $nf 0]
		set left [expr {$x0 - 0.59}]
		set right [expr {$x0 - 0.29}]
		set from $left
		set to ""
	} else {
		set x0 [strip_x $cx $l $nf $nf]
		set left [expr {$x0 + 0.29}]
		set right [expr {$x0 + 0.59}]
		set from ""
		set to $right
	}
	if {$nf > 1} { gate_bar $cx $cy $w $l $nf 1 $from $to }
	gate_bar $cx $cy $w $l $nf -1 $from $to
	rect m1 $left [expr {$cy - $w / 2.0 - 0.39}] $right [expr {$cy + $w / 2.0 + 0.39}]
	return [expr {($left + $right) / 2.0}]
}

# Gate contacts at both ends of every finger of a short-channel unit. The generator contacts each
# finger at one end only, so a poly bar along each end takes a licon and an mcon on every finger
# that lacks them. This quarters the gate resistance of a finger and its thermal noise.
proc gate_ties {cx cy w l nf} {
	set left [expr {[gate_x $cx $l $nf 0] - 0.165}]
	set right [expr {[gate_x $cx $l $nf [expr {$nf - 1}]] + 0.165}]
	foreach side {-1 1} {
		set y [expr {$cy + $side * ($w / 2.0 + 0.275)}]
		rect poly $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
		rect li $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
		rect m1 [expr {$left + 0.02}] [expr {$y - 0.115}] [expr {$right - 0.02}] [expr {$y + 0.115}]
		for {set i [expr {$side < 0 ? 1 : 0}]} {$i < $nf} {incr i 2} {
			set x [gate_x $cx $l $nf $i]
			rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
			rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
		}
	}
}

# Dummy with gate, source and drain on metal 1 down to the ring (a single finger has its gate pad on top)
proc dummy {cell name cx cy w ring} {
	place $cell $name $cx $cy
	rect m1 [expr {$cx - 0.355}] [expr {$cy + $w / 2.0 - 0.2}] [expr {$cx + 0.355}] [expr {$cy + $w / 2.0 + 0.39}]
	rect m1 [expr {$cx - 0.355}] [expr {$ring - 0.1}] [expr {$cx + 0.355}] [expr {$cy - $w / 2.0}]
}

# P-tap ring on the centre line box, with metal 1 over its contacts
proc ring {x1 y1 x2 y2} {
	at $x1 $y1 $x2 $y2
	sky130::subconn_guard_draw
	foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
		rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
		rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
	}
	foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
		rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
		rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
	}
}

# Common-centroid pair: dummy, A, B, B, A, dummy, inside a p-tap ring
# Each net list is drain track, gate track, source track of that half. With shield set, a metal 1
# line from the ring runs between each two units. Every gate frame and every outer drain strip
# then faces the ring's potential, as the end units do toward their dummies.
proc pair {prefix x y w nf pitch margin unit dummy_cell a b {shield 0}} {
	set l 0.15
	set ring_y [expr {$w / 2.0 + 1.0}]
	set xs [list $x [expr {$x + $pitch}] [expr {$x + 2 * $pitch}] [expr {$x + 3 * $pitch}]]
	set halves [list $a $b $b $a]
	set names [list ${prefix}a1 ${prefix}b1 ${prefix}b2 ${prefix}a2]
	foreach cx $xs half $halves name $names {
		place $unit $name $cx $y
		lassign $half drain gate source
		strips $cx $y $w $l $nf 1 $drain
		strips $cx $y $w $l $nf 0 $source
		set gx [gate_frame $cx $y $w $l $nf]
		gate_ties $cx $y $w $l $nf
		# Two cuts each of via 1 and via 2, because the drop is in series with the unit's gates
		cut via1 [expr {$gx - 0.13}] [expr {$y - $w / 2.0 - 0.36}] [expr {$gx + 0.13}] [expr {$y - $w / 2.0 + 0.24}] 0 0.03 0 0.05
		drop $gx [expr {$y - $w / 2.0 - 0.36}] $gate 0.26 0.34
	}
	if {$shield} {
		foreach cx [lrange $xs 0 2] {
			set sx [expr {([strip_x $cx $l $nf $nf] + [strip_x [expr {$cx + $pitch}] $l $nf 0] - 0.44) / 2.0}]
			vwire m1 $sx [expr {$y - $ring_y}] [expr {$y + $ring_y}] 0.3
		}
	}
	set left [expr {$x - $margin}]
	set right [expr {$x + 3 * $pitch + $margin}]
	dummy $dummy_cell ${prefix}d1 $left $y $w [expr {$y - $ring_y}]
	dummy $dummy_cell ${prefix}d2 $right $y $w [expr {$y - $ring_y}]
	ring [expr {$left - 1.0}] [expr {$y - $ring_y}] [expr {$right + 1.0}] [expr {$y + $ring_y}]
	return [list [expr {$left - 1.0}] [expr {$right + 1.0}]]
}

# Metal 2 from a resistor pad to a track, via 1 array on the pad
proc pad_drop {x y1 y2 target half} {
	cut via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 0 0.05 0 0.05
	vwire m2 $x [expr {min($y1, $target - 0.19)}] [expr {max($y2, $target + 0.19)}] [expr {2 * $half}]
	set half [expr {max($half, 0.14)}]
	cut via2 [expr {$x - $half}] [expr {$target - 0.14}] [expr {$x + $half}] [expr {$target + 0.14}] 0 0.05 0.05 0.05
}

# Metal 4 from a resistor pad to a track, vias stacked on the pad
proc pad_rise {x y1 y2 target half} {
	cut via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 0 0.05 0 0.05
	cut via2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 0 0.05 0.05 0.05
	cut via3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 0.05 0.05 0.005 0.005
	vwire m4 $x [expr {min($y1, $target - 0.2)}] [expr {max($y2, $target + 0.2)}] [expr {2 * $half + 0.01}]
	cut via3 [expr {$x - $half}] [expr {$target - 0.2}] [expr {$x + $half}] [expr {$target + 0.2}] 0.05 0.05 0.005 0.005
}

# Resistor pads (metal 1) of a bar of length l centred at y
proc pad_low {y l} { list [expr {$y - ($l - 0.16) / 2.0 - 2.1}] [expr {$y - ($l - 0.16) / 2.0 - 0.06}] }
proc pad_high {y l} { list [expr {$y + ($l - 0.16) / 2.0 + 0.06}] [expr {$y + ($l - 0.16) / 2.0 + 2.1}] }

# Tap strip under a metal 3 supply bar, joined through metal 1 and metal 2
proc supply_bar {x1 x2 y} {
	at $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
	sky130::subconn_draw
	rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
	rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.145}] [expr {$x2 + 0.06}] [expr {$y + 0.145}]
	rect m2 [expr {$x1 - 0.06}] [expr {$y - 0.3}] [expr {$x2 + 0.06}] [expr {$y + 0.3}]
	rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
	rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.14}] [expr {$x2 - 0.1}] [expr {$y + 0.14}]
}

# Metal 4 strap between two metal 3 tracks, with two rows of via 3 on each
proc strap {x y1 y2 width} {
	vwire m4 $x [expr {min($y1, $y2) - 0.4}] [expr {max($y1, $y2) + 0.4}] $width
	foreach y [list $y1 $y2] {
		cut via3 [expr {$x - $width / 2.0 + 0.01}] [expr {$y - 0.36}] [expr {$x + $width / 2.0 - 0.01}] [expr {$y + 0.36}] 0.06 0.06 0.005 0.005
	}
}

# Long-channel row: drains to a track, sources into a supply bar, gates on the bottom bar out to gate_to
proc tail_row {cell name cx cy w l nf drain source gate_to} {
	place $cell $name $cx $cy
	strips $cx $cy $w $l $nf 1 $drain
	strips $cx $cy $w $l $nf 0 $source 0
	gate_bar $cx $cy $w $l $nf -1 $gate_to $gate_to
}

# Diode-connected reference: gate and drain on the bottom bar out to gate_to, source dropped to a supply bar
proc reference {cell name cx cy w l gate_to source} {
	place $cell $name $cx $cy
	set x0 [strip_x $cx $l 1 0]
	set x1 [strip_x $cx $l 1 1]
	gate_bar $cx $cy $w $l 1 -1 [expr {min($x1 - 0.115, $gate_to)}] [expr {max($x1 + 0.115, $gate_to)}]
	rect m1 [expr {$x1 - 0.115}] [expr {$cy - $w / 2.0 - 0.3}] [expr {$x1 + 0.115}] [expr {$cy - $w / 2.0 + 0.1}]
	strips $cx $cy $w $l 1 0 $source
}

# TOP CELL
# Every path that carries milliamperes is held to half of the kit's DC limit (Iavg_max at
# Tj = 90 C) in the technology LEF of sky130_fd_sc_hd, LAYER sections, DCCURRENTDENSITY
# AVERAGE. Half, because the hot corner sits close to that temperature and current crowds
# into the first cuts of an array.
#   metal 1 and 2   1.4 mA/um
#   metal 3 and 4   3.4 mA/um
#   via 1           0.145 mA a cut
#   via 2 and 3     0.24 mA a cut
load coral_core
snap internal
drc off

# Tracks (metal 3 centre lines) above and below the pair rows
set track_a 4.6
set track_b 5.9
set track_c -4.6
set track_d -5.9
set track_e -8.7
set track_f -7.2
set track_width 1.0
set wide_track 1.4

# PAIRS
set tia_unit [device nfet_01v8 w 5 l 0.15 nf 9 guard 0]
set eq_unit [device nfet_01v8 w 5 l 0.15 nf 8 guard 0]
set pair_dummy [device nfet_01v8 w 5 l 0.15 nf 1 guard 0]

# The TIA pair is shielded. Without the lines, B1's gate faced A1's tn drain, B2's gate B1's tp
# drain and A2's gate B2's tp drain, while A1's gate faced the dummy, which put 0.4 fF more of tp
# and tn on inn than on iin.
set tia_x 28.4
set tia_pitch 5.7
lassign [pair xtia_m $tia_x 0 5 9 $tia_pitch 3.4 $tia_unit $pair_dummy \
	[list $track_a $track_c [expr {$track_e + 0.3}]] [list $track_b $track_d [expr {$track_e + 0.3}]] 1] tia_left tia_right

set eq_x [expr {$tia_right + 10.0}]
lassign [pair xeq_m $eq_x 0 5 8 4.9 3.1 $eq_unit $pair_dummy \
	[list $track_a $track_c $track_f] [list $track_b $track_d [expr {$track_e + 0.3}]]] eq_left eq_right

# TRACKS
set tn_link [expr {$tia_right + 1.4}]
set tp_link [expr {$tia_right + 3.0}]
set eq_start [expr {$eq_left - 0.5}]
set bank_end 192.7
hwire m3 [expr {$tia_left - 6.0}] [expr {$tn_link + 0.5}] $track_a $track_width
hwire m3 [expr {$tia_left - 6.0}] [expr {$tp_link + 0.5}] $track_b $track_width
# Input tracks end past the last gate drop of their half. The inn track starts 2.4 um further
# left, so that it carries as much capacitance to the substrate as the longer iin track.
hwire m3 16.5 [expr {$tia_x + 3 * $tia_pitch - 2.1}] $track_c $track_width
hwire m3 14.1 [expr {$tia_x + 2 * $tia_pitch - 2.1}] $track_d $track_width
hwire m3 [expr {$tia_left - 1}] [expr {$tia_right + 1.0}] $track_e $wide_track
hwire m3 $eq_start [expr {$eq_right + 1}] $track_a $track_width
hwire m3 $eq_start [expr {$eq_right + 1}] $track_b $track_width
hwire m3 [expr {$tp_link - 0.5}] [expr {$eq_right + 1}] $track_c $track_width
hwire m3 [expr {$tn_link - 0.5}] [expr {$eq_right + 1}] $track_d $track_width
hwire m3 [expr {$tia_right + 1.5}] $bank_end $track_e $track_width
hwire m3 $eq_start $bank_end $track_f $track_width

pin tn m3 [expr {$tia_left - 5.0}] [expr {$track_a - 0.5}] [expr {$tia_left - 4.0}] [expr {$track_a + 0.5}]
pin tp m3 [expr {$tia_left - 5.0}] [expr {$track_b - 0.5}] [expr {$tia_left - 4.0}] [expr {$track_b + 0.5}]
pin en m3 [expr {$eq_right - 0.5}] [expr {$track_a - 0.5}] [expr {$eq_right + 0.5}] [expr {$track_a + 0.5}]
pin ep m3 [expr {$eq_right - 0.5}] [expr {$track_b - 0.5}] [expr {$eq_right + 0.5}] [expr {$track_b + 0.5}]

# TP AND TN LINKS
vwire m2 $tn_link [expr {$track_d - 0.4}] [expr {$track_a + 0.4}] 1.0
vwire m2 $tp_link [expr {$track_c - 0.4}] [expr {$track_b + 0.4}] 1.0
foreach {x y} [list $tn_link $track_a $tn_link $track_d $tp_link $track_b $tp_link $track_c] {
	cut via2 [expr {$x - 0.36}] [expr {$y - 0.3}] [expr {$x + 0.36}] [expr {$y + 0.3}] 0 0.05 0.05 0.05
}

# RING STRAPS
foreach y {-3.5 3.5} {
	hwire m1 $tia_right $eq_left $y 0.4
}
hwire m1 [expr {$tia_left - 1.0}] $tia_left -3.5 0.4

# LOADS
# Each load is two 2.85 um strips in parallel, placed ABBA with its twin, and vdd joins the top pads
set load_l 6.78
set load_y 12.41
set load [device res_high_po_2p85 l $load_l nx 4 guard 0]
set bar_pitch 3.33
proc loads {name x y l a b} {
	global load bar_pitch
	place $load $name $x $y
	lassign [pad_low $y $l] low high
	foreach i {0 1 2 3} track [list $a $b $b $a] {
		set bx [expr {$x + ($i - 1.5) * $bar_pitch}]
		pad_rise $bx [expr {$low + 0.3}] [expr {$high - 0.3}] $track 0.9
	}
}
set tia_center [expr {$tia_x + 1.5 * $tia_pitch}]
set eq_center [expr {$eq_x + 7.35}]
loads xtia_rl $tia_center $load_y $load_l $track_a $track_b
loads xeq_rl $eq_center $load_y $load_l $track_b $track_a
# vdd bar on metal 1 to 3, 4.4 mA at the pin end
lassign [pad_high $load_y $load_l] vdd_low vdd_high
set vdd_left [expr {$tia_center - 6.4}]
set vdd_right [expr {$eq_center + 6.4}]
set vdd_bottom [expr {$vdd_low + 0.1}]
set vdd_top [expr {$vdd_high - 0.1}]
foreach type {via1 via2} {
	cut $type [expr {$vdd_left + 0.1}] [expr {$vdd_bottom + 0.1}] [expr {$vdd_right - 0.1}] [expr {$vdd_top - 0.1}] 0.1 0.1 0.1 0.1
}
pin vdd m3 $vdd_left $vdd_bottom [expr {$vdd_left + 2.0}] $vdd_top

# FEEDBACK
# RF is two 0.69 um strips in parallel, placed ABBA with its twin between the output and input tracks.
# The outer strips go to inn. Their pads see more substrate, and that evens out the longer iin track.
set feedback_l 10.94
set feedback [device res_high_po_0p69 l $feedback_l nx 4 guard 0]
set rf_x 20.5
place $feedback xtia_rf $rf_x 0
lassign [pad_high 0 $feedback_l] top_low top_high
lassign [pad_low 0 $feedback_l] bottom_low bottom_high
foreach i {0 1 2 3} output [list $track_b $track_a $track_a $track_b] input [list $track_d $track_c $track_c $track_d] {
	set bx [expr {$rf_x + ($i - 1.5) * 1.17}]
	pad_drop $bx [expr {$top_low + 0.2}] [expr {$top_high - 0.2}] $output 0.2
	pad_drop $bx [expr {$bottom_low + 0.2}] [expr {$bottom_high - 0.2}] $input 0.2
}

# INPUT PINS
pin iin m3 16.5 [expr {$track_c - 0.5}] 17.5 [expr {$track_c + 0.5}]
pin inn m3 16.5 [expr {$track_d - 0.5}] 17.5 [expr {$track_d + 0.5}]

# TAILS
set row_1 -14.6
set row_2 -25.9
set row_3 -37.5
set supply_1 -20.6
set supply_2 -43.6
set track_g -31.8
set tail_track 1.6
set tail_w 9

set tia_tail [device nfet_01v8 w $tail_w l 0.5 nf 32 guard 0]
set tia_tail_x $tia_center
set tia_gate_x 22.7
tail_row $tia_tail xtia_mtail1 $tia_tail_x $row_1 $tail_w 0.5 32 [expr {$track_e - 0.3}] $supply_1 $tia_gate_x
tail_row $tia_tail xtia_mtail2 $tia_tail_x $row_2 $tail_w 0.5 32 $track_g $supply_1 $tia_gate_x
tail_row $tia_tail xtia_mtail3 $tia_tail_x $row_3 $tail_w 0.5 32 $track_g $supply_2 $tia_gate_x
set tia_tail_half [expr {32 * 0.79 / 2.0 + 0.145}]
set tia_tail_left [expr {$tia_tail_x - $tia_tail_half}]
set tia_tail_right [expr {$tia_tail_x + $tia_tail_half}]
supply_bar $tia_tail_left $tia_tail_right $supply_1
supply_bar $tia_tail_left $tia_tail_right $supply_2
# Rows 2 and 3 (1.6 mA) reach track e through two straps of 10 cuts at each end
hwire m3 [expr {$tia_tail_left - 0.2}] [expr {$tia_tail_right + 0.2}] $track_g $tail_track
foreach side {-1 1} {
	strap [expr {$tia_tail_x + $side * 6.4}] $track_g $track_e 2.0
}
vwire m1 $tia_gate_x [expr {$row_3 - $tail_w / 2.0 - 0.39}] [expr {$row_1 - 3.6 - 0.16}] 0.4
set tia_ref [device nfet_01v8 w 7.2 l 0.5 nf 1 guard 0]
reference $tia_ref xtia_mref 21.2 $row_1 7.2 0.5 $tia_gate_x $supply_1
pin ib_tia m1 [expr {$tia_gate_x - 0.2}] [expr {$row_2 - 1}] [expr {$tia_gate_x + 0.2}] [expr {$row_2 + 1}]

set eq_tail [device nfet_01v8 w $tail_w l 1 nf 25 guard 0]
set eq_tail_x 67.5
set eq_tail_half [expr {25 * 1.29 / 2.0 + 0.145}]
set eq_tail_left [expr {$eq_tail_x - $eq_tail_half}]
set eq_tail_right [expr {$eq_tail_x + $eq_tail_half}]
set eq_gate_x [expr {$eq_tail_right + 0.8}]
# sn takes the tail next to its track (e) and sp the lower one, with three straps up to track f.
# sn already carries the bottom plates of Ce and of the two n-side bank capacitors (about 20 fF
# to the substrate), so the longer route goes to sp to even out the two source nodes.
tail_row $eq_tail xeq_mtailn $eq_tail_x $row_1 $tail_w 1 25 [expr {$track_e - 0.3}] $supply_1 $eq_gate_x
tail_row $eq_tail xeq_mtailp $eq_tail_x $row_2 $tail_w 1 25 $track_g $supply_1 $eq_gate_x
supply_bar $eq_tail_left $eq_tail_right $supply_1
hwire m3 [expr {$eq_tail_left + 0.2}] [expr {$eq_tail_right - 0.2}] $track_g $tail_track
foreach side {-1 0 1} {
	strap [expr {$eq_tail_x + $side * 10.8}] $track_g $track_f 2.0
}
vwire m1 $eq_gate_x [expr {$row_2 - $tail_w / 2.0 - 0.39}] [expr {$row_1 - 2.25 - 0.16}] 0.4
set eq_ref [device nfet_01v8 w 4.5 l 1 nf 1 guard 0]
reference $eq_ref xeq_mref [expr {$eq_gate_x + 3.0}] $row_1 4.5 1 $eq_gate_x $supply_1
pin ib_eq m1 [expr {$eq_gate_x - 0.2}] [expr {$row_2 - 1}] [expr {$eq_gate_x + 0.2}] [expr {$row_2 + 1}]

# TRIM BANKS
# Each branch has its resistors on the sp and sn tracks, its switch above them and two local
# tracks (metal 3) between, and its capacitors below the tracks, reached on metal 4.
set local_p 19.0
set local_n 20.3
set switch_y 26.8
set bar_bottom -6.2
# Each switch is drawn as three fingers of 6.67 um for the schematic's two of 10 um, with a gate
# frame on each side. With two fingers both outer strips fell on the n side (6.2 um2 of junction
# against 3.3 um2), and an open switch loaded its n-side node more than its p-side node.
set switch_w 6.67
set switch_nf 3
set switch [device nfet_01v8 w $switch_w l 0.15 nf $switch_nf guard 1]

proc bar {kind l name x half target_low target_high} {
	global bar_bottom
	set y [expr {$bar_bottom + 2.1 + ($l - 0.16) / 2.0}]
	place [device res_high_po_$kind l $l guard 0] $name $x $y
	lassign [pad_low $y $l] low high
	pad_drop $x [expr {$low + 0.2}] [expr {$high - 0.2}] $target_low $half
	lassign [pad_high $y $l] low high
	pad_drop $x [expr {$low + 0.2}] [expr {$high - 0.2}] $target_high $half
}

proc branch {prefix gate kind l xp xn xs p_span n_span} {
	global switch switch_w switch_nf switch_y local_p local_n track_e track_f
	bar $kind $l ${prefix}p $xp 0.13 $track_f $local_p
	bar $kind $l ${prefix}n $xn 0.13 $track_e $local_n
	hwire m3 {*}$p_span $local_p 1.0
	hwire m3 {*}$n_span $local_n 1.0
	place $switch x[string range $prefix 1 end]_switch $xs $switch_y
	strips $xs $switch_y $switch_w 0.15 $switch_nf 0 $local_p
	strips $xs $switch_y $switch_w 0.15 $switch_nf 1 $local_n
	set gx [gate_frame $xs $switch_y $switch_w 0.15 $switch_nf left]
	gate_frame $xs $switch_y $switch_w 0.15 $switch_nf right
	pin $gate m1 [expr {$gx - 0.15}] [expr {$switch_y - 1}] [expr {$gx + 0.15}] [expr {$switch_y + 1}]
}

# Re, alone between the tracks: bottom pad to sp on its left half, top pad to sn on its right half
set re_x 93.0
set re_l 1.29
set re_y [expr {$bar_bottom + 2.1 + ($re_l - 0.16) / 2.0}]
place [device res_high_po_2p85 l $re_l guard 0] xeq_re $re_x $re_y
lassign [pad_low $re_y $re_l] low high
cut via1 [expr {$re_x - 1.2}] [expr {$low + 0.2}] [expr {$re_x - 0.3}] [expr {$high - 0.2}] 0 0.05 0 0.05
vwire m2 [expr {$re_x - 0.75}] [expr {$track_f - 0.19}] [expr {$high - 0.15}] 0.9
cut via2 [expr {$re_x - 1.2}] [expr {$track_f - 0.14}] [expr {$re_x - 0.3}] [expr {$track_f + 0.14}] 0 0.05 0.05 0.05
lassign [pad_high $re_y $re_l] low high
cut via1 [expr {$re_x + 0.3}] [expr {$low + 0.2}] [expr {$re_x + 1.2}] [expr {$high - 0.2}] 0 0.05 0 0.05
vwire m2 [expr {$re_x + 0.75}] [expr {$track_e - 0.19}] [expr {$high - 0.15}] 0.9
cut via2 [expr {$re_x + 0.3}] [expr {$track_e - 0.14}] [expr {$re_x + 1.2}] [expr {$track_e + 0.14}] 0 0.05 0.05 0.05

branch xre0 re0 1p41 3.21 95.8 97.9 96.52 {95.2 97.3} {96.0 98.4}
branch xre1 re1 2p85 3.21 101.0 104.6 102.8 {100.5 103.3} {102.0 105.1}
branch xrce1 ce1 0p35 20 111.0 112.2 111.48 {110.5 128.5} {110.7 141.7}
branch xrce0 ce0 0p35 20 146.0 147.2 146.48 {145.5 173.2} {145.7 183.1}

# Capacitors hang below the tracks, top plate on the left, bottom plate strip on the right
set cap_top -10.8
proc capacitor {name size x top_target bottom_target} {
	global cap_top
	set y [expr {$cap_top - $size / 2.0}]
	place [device cap_mim_m3_1 w $size l $size] $name $x $y
	set plate [expr {$x - 0.73}]
	vwire m4 $plate [expr {$y + $size / 2.0 - 1.2}] [expr {$top_target + 0.2}] 2.0
	cut via3 [expr {$plate - 0.9}] [expr {$top_target - 0.2}] [expr {$plate + 0.9}] [expr {$top_target + 0.2}] 0.05 0.05 0.005 0.005
	set strip [expr {$x + $size / 2.0 + 0.67}]
	vwire m4 $strip [expr {$y + $size / 2.0 - 0.86}] [expr {$bottom_target + 0.2}] 0.48
	cut via3 [expr {$strip - 0.16}] [expr {$bottom_target - 0.2}] [expr {$strip + 0.16}] [expr {$bottom_target + 0.2}] 0.05 0.05 0.005 0.005
}
capacitor xeq_ce 11 96.3 $track_f $track_e
capacitor xeq_ce1p 22.2 116.3 $track_f $local_p
capacitor xeq_ce1n 22.2 141.9 $local_n $track_e
capacitor xeq_ce0p 15.7 164.25 $track_f $local_p
capacitor xeq_ce0n 15.7 183.35 $local_n $track_e

# Metal 1 plates on the top plate risers of the n-side capacitors, ca1n and ca0n. The bottom plate
# of each p-side capacitor lies on its local node and that of each n-side capacitor on sn. Without
# the plates an open switch left ca1p 5.6 fF and ca0p 2.4 fF heavier to the substrate than their
# twins.
proc plate {riser y width height} {
	rect m1 [expr {$riser + 0.5 - $width}] $y [expr {$riser + 0.5}] [expr {$y + $height}]
	set mid [expr {$y + $height / 2.0}]
	foreach type {via1 via2 via3} {
		cut $type [expr {$riser - 0.4}] [expr {$mid - 0.4}] [expr {$riser + 0.4}] [expr {$mid + 0.4}] 0.06 0.06 0.06 0.06
	}
}
plate [expr {141.9 - 0.73}] 0.0 9.5 15.6
plate [expr {183.35 - 0.73}] 0.0 6.5 8.1

# SUPPLY
# vss bars, 4.4 mA at the pin
hwire m3 2.3 88.5 $supply_1 2.0
hwire m3 2.3 88.5 $supply_2 2.0
vwire m3 3.3 [expr {$supply_2 - 1.0}] [expr {$supply_1 + 1.0}] 2.0
# Ring tap on the ring itself, clear of the iin feedback drops and in line with the first tail strip
set ring_drop [strip_x $tia_tail_x 0.5 32 0]
cut via1 [expr {$ring_drop - 0.13}] -3.63 [expr {$ring_drop + 0.13}] -3.37 0.35 0.03 0 0.05
drop $ring_drop -3.5 $supply_1
pin vss m3 4.0 [expr {$supply_2 - 0.5}] 6.0 [expr {$supply_2 + 0.5}]

# WRITE AND CHECK
# The GDS is written before the DRC style is loaded, because that style drops the resistor
# implant (RPM) from the written cells and the resistors then read back as res_generic_po.
select top cell
gds write coral_core.gds
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "Magic DRC errors: $errors"
if {$errors > 0} {
	foreach {why boxes} [drc listall why] { puts "  $why ([llength $boxes]), first at [lindex $boxes 0]" }
}
quit -noprompt
