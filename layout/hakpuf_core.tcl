# ---------------------------------------------------------------------------
# hakpuf_core.tcl    Magic drawing of the 16 x 16 keeper array
# ---------------------------------------------------------------------------

# Keeper pair size, in um
set keeper_w 0.42
set keeper_l 0.15

set rows    16
set columns 16
set out     build/layout

drc off
snap internal

# ---------------------------------------------------------------------------
# Helpers (internal units of 5 nm)
# ---------------------------------------------------------------------------

proc u {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Painted on both halves of a cell that is symmetric about x = cx
proc mrect {layer x1 y1 x2 y2} {
    global cx
    rect $layer [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
    rect $layer [expr {$cx - $x2}] $y1 [expr {$cx - $x1}] $y2
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# The metal 1 pad is stretched along x, the metal 2 line is horizontal
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.225}] [expr {$y - 0.14}] [expr {$x + 0.225}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc note {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

# Substrate or well tap: diffusion, contact, local interconnect and metal 1
proc tap {diff contact x y} {
    rect $diff    [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li       [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    mcon $x $y
}

# One device from the kit's generator, drawn in a cell of its own whose gate
# centre is recorded so that instances can be placed by it
proc device {name kind params} {
    global gate_centre
    load $name
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    box values -4000 -4000 4000 4000
    select area [expr {[string match *pfet* $kind] ? "pmos" : "nmos"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set gate_centre($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc place {name id x y} {
    global gate_centre
    lassign $gate_centre($name) gx gy
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child $gx $gy
    identify $id
    select clear
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

set kw $keeper_w
set kl $keeper_l
set plain {guard 0 viasrc 100 viadrn 100}

device keeper_n_gate  sky130_fd_pr__nfet_01v8 [dict merge $plain [list w $kw l $kl topc 1 botc 0 viagate 0]]
device keeper_n       sky130_fd_pr__nfet_01v8 [dict merge $plain [list w $kw l $kl topc 0 botc 0]]
device keeper_p       sky130_fd_pr__pfet_01v8 [dict merge $plain [list w $kw l $kl topc 0 botc 0]]
device keeper_p_gate  sky130_fd_pr__pfet_01v8 [dict merge $plain [list w $kw l $kl topc 0 botc 1 viagate 0]]
device small_n_top    sky130_fd_pr__nfet_01v8 [dict merge $plain {w 0.42 l 0.15 topc 1 botc 0 viagate 100}]
device small_n_bottom sky130_fd_pr__nfet_01v8 [dict merge $plain {w 0.42 l 0.15 topc 0 botc 1 viagate 100}]

# ---------------------------------------------------------------------------
# Cell geometry
# ---------------------------------------------------------------------------

# Columns, left half, from the cell centre
set k_contact [expr {$kl / 2 + 0.145}]
set x_keeper  [expr {-(0.135 + 0.29 + $kl / 2)}]
set x_q       [expr {$x_keeper - $k_contact}]
set x_read    -0.5
set x_outer   [expr {$x_keeper - $kl / 2 - 0.29 - 0.27 - 0.29 - 0.075}]
set cell_w    [expr {2 * (0.5 - $x_outer)}]
set cx        [expr {$cell_w / 2}]

# Rows, from the cell bottom
set wide      [expr {$kw > 0.42 ? $kw : 0.42}]
set y_clr_low 0.275
set y_c       0.76
set y_b       [expr {$y_c + 0.21 + 0.47 + 0.21}]
set y_wl      [expr {$y_b + 0.21 + 0.275}]
set y_a       [expr {$y_b + 0.21 + ($kw / 2 + 0.78 > 0.99 ? $kw / 2 + 0.78 : 0.99)}]
set y_clr_top [expr {$y_a + 0.21 + 0.275}]
set y_gate_qb [expr {$y_a + $kw / 2 + 0.275}]
set p_bottom  [expr {$y_a + $kw / 2 + 1.0}]
set y_gate_q  [expr {$p_bottom - 0.32}]
set y_p       [expr {$p_bottom + $kw / 2}]
set y_tap     [expr {$y_p + $kw / 2 + 0.475}]
set cell_h    [expr {$y_tap + 0.385}]
set nwell_low [expr {$y_a + $wide / 2 + 0.34}]

puts "cell $cell_w x $cell_h um"

# Metal 2 lines across the cell
proc line {y} {
    global cell_w
    rect m2 0 [expr {$y - 0.13}] $cell_w [expr {$y + 0.13}]
}

# Keeper pair, shared by the cell and the dummy
proc keeper_pair {} {
    global cx x_keeper y_a y_p kw kl p_bottom y_gate_qb y_gate_q
    place keeper_n_gate MN1 [expr {$cx + $x_keeper}] $y_a
    place keeper_n      MN2 [expr {$cx - $x_keeper}] $y_a
    place keeper_p      MP1 [expr {$cx + $x_keeper}] $y_p
    place keeper_p_gate MP2 [expr {$cx - $x_keeper}] $y_p

    # Inverter gates joined in poly
    mrect poly [expr {$x_keeper - $kl / 2}] [expr {$y_a + $kw / 2}] [expr {$x_keeper + $kl / 2}] $p_bottom

    # Keeper n-well, tapped to VDD
    global cell_w cell_h nwell_low y_tap
    rect nwell 0 $nwell_low $cell_w $cell_h
    tap nsd nsc $cx $y_tap
    via1 $cx $y_tap
    line $y_tap
}

# ---------------------------------------------------------------------------
# Keeper cell
# ---------------------------------------------------------------------------

load hakpuf_cell
keeper_pair

# Clamps and read ports
place small_n_top    MC1 [expr {$cx + $x_outer}] $y_a
place small_n_top    MC2 [expr {$cx - $x_outer}] $y_a
place small_n_top    MR1 [expr {$cx + $x_outer}] $y_b
place small_n_top    MD1 [expr {$cx - $x_outer}] $y_b
place small_n_top    MR2 [expr {$cx + $x_read}]  $y_b
place small_n_top    MD2 [expr {$cx - $x_read}]  $y_b
place small_n_bottom MC3 [expr {$cx + $x_outer}] $y_c
place small_n_bottom MC4 [expr {$cx - $x_outer}] $y_c

# VSS: outer strips, centre bridge and substrate tap
mrect m1 [expr {$x_outer - 0.5}] [expr {$y_c - 0.21}] [expr {$x_outer - 0.285}] [expr {$y_a + 0.21}]
mrect m1 [expr {$x_outer - 0.5}] [expr {$y_a - 0.215}] [expr {$x_outer - 0.105}] [expr {$y_a + 0.215}]
via1 [expr {$cx + $x_outer - 0.3}] $y_a
via1 [expr {$cx - $x_outer + 0.3}] $y_a
rect m1 [expr {$cx - 0.395}] [expr {$y_a - $kw / 2}] [expr {$cx + 0.395}] [expr {$y_a + $kw / 2}]
via1 $cx $y_a
line $y_a
tap psd psc $cx $y_c
via1 $cx $y_c
line $y_c

# MD2 gate held at VSS
rect m1 [expr {$cx + 0.325}] $y_wl [expr {$cx + 0.465}] [expr {$y_a + $kw / 2}]

# Q and QB: drains, clamp, read port gate
mrect m1 [expr {$x_outer + 0.105}] [expr {$y_a - 0.21}] [expr {$x_q + 0.115}] [expr {$y_a + 0.21}]
mrect m1 [expr {$x_q - 0.115}] [expr {$y_a - $kw / 2}] [expr {$x_q + 0.115}] [expr {$y_p + $kw / 2}]
mrect m1 [expr {$x_outer + 0.105}] [expr {$y_wl - 0.115}] [expr {$x_outer + 0.335}] [expr {$y_a - 0.21}]

# Cross coupling in local interconnect
rect li [expr {$cx + $x_keeper}] [expr {$y_gate_qb - 0.085}] [expr {$cx - $x_q + 0.085}] [expr {$y_gate_qb + 0.085}]
mcon [expr {$cx - $x_q}] $y_gate_qb
rect li [expr {$cx + $x_q - 0.085}] [expr {$y_gate_q - 0.085}] [expr {$cx - $x_keeper}] [expr {$y_gate_q + 0.085}]
mcon [expr {$cx + $x_q}] $y_gate_q
note Q  m1 [expr {$cx + $x_q}] [expr {($y_gate_q + $y_gate_qb) / 2}]
note QB m1 [expr {$cx - $x_q}] [expr {($y_gate_q + $y_gate_qb) / 2}]

# RN and DN
mrect m1 [expr {$x_outer + 0.105}] [expr {$y_b - 0.21}] [expr {$x_read - 0.105}] [expr {$y_b + 0.21}]
mrect m1 [expr {$x_outer + 0.105}] $y_c [expr {$x_outer + 0.335}] $y_b
note RN m1 [expr {$cx + $x_outer + 0.22}] [expr {($y_c + $y_b) / 2}]
note DN m1 [expr {$cx - $x_outer - 0.22}] [expr {($y_c + $y_b) / 2}]

# RBL
rect m1 [expr {$cx - 0.395}] [expr {$y_b - 0.21}] [expr {$cx + 0.395}] [expr {$y_b + 0.21}]
via1 $cx $y_b
via2 $cx $y_b
rect m3 [expr {$cx - 0.2}] 0 [expr {$cx + 0.2}] $cell_h

# WL
via1 [expr {$cx + $x_read}] $y_wl
line $y_wl

# CLR
foreach y [list $y_clr_top $y_clr_low] {
    via1 [expr {$cx + $x_outer}] $y
    via1 [expr {$cx - $x_outer}] $y
    line $y
}

# VPUF
rect m1 [expr {$cx - 0.395}] [expr {$y_p - $kw / 2}] [expr {$cx + 0.395}] [expr {$y_p + $kw / 2}]
via1 $cx $y_p
line $y_p

# Balance stubs
# The Q crossing runs beside the PMOS and the QB crossing beside the NMOS, so
# Q couples more to VPUF and QB more to CLR, and both the ramp and the clamp
# release pushed every cell of the extracted core towards 1 (9.6 mV at tt).
# A QB pad under a locally widened VPUF line and a Q pad on its clamp strap
# under the CLR line balance those couplings. The Q drain strap runs on under
# the VDD line to carry QB's static load, and the taller QB pad matches the
# VPUF coupling that the strap adds. Q and QB then differ by under 4 aF in
# their loads to VPUF, to CLR and to static nets.
set x_qb [expr {$cx - $x_q}]
rect m1 [expr {$x_qb + 0.115}] [expr {$y_p - 0.3}] [expr {$x_qb + 0.715}] [expr {$y_p + 0.3}]
rect m2 [expr {$x_qb - 0.115}] [expr {$y_p - 0.3}] [expr {$x_qb + 0.715}] [expr {$y_p + 0.3}]
rect m1 [expr {$cx + $x_q - 0.48}] [expr {$y_a + 0.21}] [expr {$cx + $x_q - 0.115}] [expr {$y_clr_top + 0.2}]
rect m1 [expr {$cx + $x_q - 0.115}] [expr {$y_p + $kw / 2}] [expr {$cx + $x_q + 0.115}] [expr {$y_tap}]

# ---------------------------------------------------------------------------
# Dummy: keeper pair only, every terminal on a rail
# ---------------------------------------------------------------------------

load hakpuf_dummy
keeper_pair

# NMOS on VSS, gates through their contact columns
rect m1 [expr {$cx - 0.395}] [expr {$y_a - $kw / 2}] [expr {$cx + 0.395}] [expr {$y_a + $kw / 2}]
via1 $cx $y_a
via1 [expr {$cx + $x_q}] $y_a
via1 [expr {$cx - $x_q}] $y_a
line $y_a
mrect li [expr {$x_q - 0.085}] [expr {$y_a + $kw / 2 - 0.1}] [expr {$x_q + 0.085}] $y_gate_qb
rect li [expr {$cx + $x_q - 0.085}] [expr {$y_gate_qb - 0.085}] [expr {$cx + $x_keeper}] [expr {$y_gate_qb + 0.085}]
rect li [expr {$cx - $x_keeper}] [expr {$y_gate_q - 0.085}] [expr {$cx - $x_q + 0.085}] [expr {$y_gate_q + 0.085}]
rect li [expr {$cx - $x_q - 0.085}] [expr {$y_a + $kw / 2 - 0.1}] [expr {$cx - $x_q + 0.085}] $y_gate_q

# PMOS on VDD
rect m1 [expr {$cx - 0.395}] [expr {$y_p - $kw / 2}] [expr {$cx + 0.395}] [expr {$y_p + $kw / 2}]
rect m1 [expr {$cx - 0.115}] $y_p [expr {$cx + 0.115}] $y_tap
mrect m1 [expr {$x_q - 0.115}] [expr {$y_p - $kw / 2}] [expr {$x_q + 0.115}] $y_tap
via1 [expr {$cx + $x_q}] $y_tap
via1 [expr {$cx - $x_q}] $y_tap

tap psd psc $cx $y_c
via1 $cx $y_c
line $y_c

# ---------------------------------------------------------------------------
# Header and rail discharge
# ---------------------------------------------------------------------------

device header    sky130_fd_pr__pfet_01v8 [dict merge $plain {w 2 l 0.5 nf 4 topc 1 botc 0 viagate 100}]
device discharge sky130_fd_pr__nfet_01v8 [dict merge $plain {w 1 l 0.15 nf 2 topc 1 botc 0 viagate 100}]

# ---------------------------------------------------------------------------
# Array with its dummy ring
# ---------------------------------------------------------------------------

load hakpuf_core

proc cell_at {name id row col} {
    global cell_w cell_h
    box values [u [expr {($col + 1) * $cell_w}]] [u [expr {($row + 1) * $cell_h}]] \
        [u [expr {($col + 1) * $cell_w}]] [u [expr {($row + 1) * $cell_h}]]
    getcell $name child 0 0
    if {$col % 2} { sideways }
    identify $id
    select clear
}

for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        cell_at hakpuf_cell xr${row}c${col} $row $col
    }
    cell_at hakpuf_dummy xdl${row} $row -1
    cell_at hakpuf_dummy xdr${row} $row $columns
}
for {set col 0} {$col < $columns} {incr col} {
    cell_at hakpuf_dummy xdb${col} -1 $col
    cell_at hakpuf_dummy xdt${col} $rows $col
}

set array_w [expr {($columns + 2) * $cell_w}]
set array_h [expr {($rows + 2) * $cell_h}]

# ---------------------------------------------------------------------------
# Straps on the right: CLR, DIS, VPUF, VSS, VDD
# ---------------------------------------------------------------------------

set strap_w 0.6
foreach net {CLR DIS VPUF VSS VDD} k {0 1 2 3 4} {
    set strap($net) [expr {$array_w + 0.8 + $k * 1.1}]
}
set device_x [expr {$array_w - 4.0}]
set header_y -3.2
set discharge_y -7.0
set strap_low [expr {$discharge_y - 1.5}]

# DIS reaches MND alone, so its strap stops above the device
foreach net {CLR DIS VPUF VSS VDD} {
    set top [expr {$net eq "DIS" ? $discharge_y + 1.0 : $array_h}]
    rect m3 [expr {$strap($net) - $strap_w / 2}] $strap_low [expr {$strap($net) + $strap_w / 2}] $top
    note $net m3 $strap($net) [expr {$strap_low + 0.2}]
}

# A row's line runs from the array edge to its strap
proc feed {net y x_from} {
    global strap
    rect m2 $x_from [expr {$y - 0.13}] $strap($net) [expr {$y + 0.13}]
    via2 $strap($net) $y
}

for {set row -1} {$row <= $rows} {incr row} {
    set base [expr {($row + 1) * $cell_h}]
    feed VSS [expr {$base + $y_a}]   [expr {$array_w - $cell_w}]
    feed VSS [expr {$base + $y_c}]   [expr {$array_w - $cell_w}]
    feed VDD [expr {$base + $y_tap}] [expr {$array_w - $cell_w}]
    if {$row < 0 || $row == $rows} continue
    feed CLR  [expr {$base + $y_clr_low}] [expr {$array_w - $cell_w}]
    feed CLR  [expr {$base + $y_clr_top}] [expr {$array_w - $cell_w}]
    feed VPUF [expr {$base + $y_p}]       [expr {$array_w - $cell_w}]

    # Word line out to the left edge
    rect m2 0 [expr {$base + $y_wl - 0.13}] $cell_w [expr {$base + $y_wl + 0.13}]
    note WL$row m2 0.2 [expr {$base + $y_wl}]
}

# Bitlines down to the bottom edge
for {set col 0} {$col < $columns} {incr col} {
    set x [expr {($col + 1.5) * $cell_w}]
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $cell_h
    note RBL$col m3 $x 0.3
}

# ---------------------------------------------------------------------------
# Header MPH: sources on VDD, drains on VPUF, gate HG
# ---------------------------------------------------------------------------

place header MPH $device_x $header_y
set pitch 0.79
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$device_x + ($k - 2) * $pitch}]
    if {$k % 2} { via1 $x [expr {$header_y - 0.5}] } else { via1 $x [expr {$header_y + 0.5}] }
}
set x_tap [expr {$device_x + 2.25}]
tap nsd nsc $x_tap [expr {$header_y + 0.5}]
via1 $x_tap [expr {$header_y + 0.5}]
rect nwell [expr {$device_x - 2.1}] [expr {$header_y - 1.45}] [expr {$device_x + 2.7}] [expr {$header_y + 1.8}]
rect m2 [expr {$device_x - 1.75}] [expr {$header_y + 0.37}] $strap(VDD) [expr {$header_y + 0.63}]
via2 $strap(VDD) [expr {$header_y + 0.5}]
rect m2 [expr {$device_x - 0.95}] [expr {$header_y - 0.63}] $strap(VPUF) [expr {$header_y - 0.37}]
via2 $strap(VPUF) [expr {$header_y - 0.5}]
set y_gate [expr {$header_y + 1.0 + 0.32}]
rect m1 [expr {$device_x - 1.415}] [expr {$y_gate - 0.115}] [expr {$device_x + 1.415}] [expr {$y_gate + 0.115}]
note HG m1 [expr {$device_x - 1.3}] $y_gate

# ---------------------------------------------------------------------------
# Rail discharge MND: sources on VSS, drain on VPUF, gate DIS
# ---------------------------------------------------------------------------

place discharge MND $device_x $discharge_y
via1 [expr {$device_x - 0.44}] [expr {$discharge_y + 0.25}]
via1 [expr {$device_x + 0.44}] [expr {$discharge_y + 0.25}]
via1 $device_x [expr {$discharge_y - 0.25}]
set x_tap [expr {$device_x + 1.1}]
tap psd psc $x_tap [expr {$discharge_y + 0.25}]
via1 $x_tap [expr {$discharge_y + 0.25}]
rect m2 [expr {$device_x - 0.6}] [expr {$discharge_y + 0.12}] $strap(VSS) [expr {$discharge_y + 0.38}]
via2 $strap(VSS) [expr {$discharge_y + 0.25}]
rect m2 [expr {$device_x - 0.16}] [expr {$discharge_y - 0.38}] $strap(VPUF) [expr {$discharge_y - 0.12}]
via2 $strap(VPUF) [expr {$discharge_y - 0.25}]
set y_gate [expr {$discharge_y + 0.5 + 0.275}]
rect m1 [expr {$device_x - 0.365}] [expr {$y_gate - 0.115}] [expr {$device_x + 0.365}] [expr {$y_gate + 0.115}]
via1 $device_x $y_gate
rect m2 [expr {$device_x - 0.16}] [expr {$y_gate - 0.13}] $strap(DIS) [expr {$y_gate + 0.13}]
via2 $strap(DIS) $y_gate

# At L = 0.15 the generator alternates the gate contacts, so the left finger's is below
set y_gate [expr {$discharge_y - 0.5 - 0.275}]
via1 [expr {$device_x - 0.22}] $y_gate
rect m2 [expr {$device_x - 0.38}] [expr {$y_gate - 0.13}] $strap(DIS) [expr {$y_gate + 0.13}]
via2 $strap(DIS) $y_gate

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

load hakpuf_core
select top cell
puts "core [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
file mkdir $out
gds write $out/hakpuf_core.gds
quit -noprompt
