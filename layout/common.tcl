# Shared procedures of the layout generators

proc um {value} { return "${value}um" }

proc draw {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Places an instance of celldef with its origin at (x, y), turned by angle.
proc place {celldef name x y {angle 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $celldef $angle child 0 0 parent [um $x] [um $y]
    identify $name
}

proc start_cell {name} {
    drc off
    snap internal
    load $name -silent
    box 0um 0um 0um 0um
}

# Runs a kit device generator once and returns the cell it drew, so the
# caller can place as many copies as it needs.
proc device_cell {generator args} {
    magic::gencell $generator device_probe {*}$args
    set celldef [instance list celldef device_probe]
    select cell device_probe
    delete
    return $celldef
}

proc finish_cell {name} {
    file mkdir build/gds
    select top cell
    gds write build/gds/$name.gds
}
